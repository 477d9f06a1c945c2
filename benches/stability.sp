stability: loop-gain phase margins of the channel's feedback amplifiers
* ==============================================================================
* stability.sp    loop gains by Blackman's impedance ratio
* ==============================================================================

.include benches/channel.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd      vdd    0      {vdd}
Vmid     vmid   0      {vdd/2}
Vhigh    high   0      {vdd}
Vquiet   quiet  0      0

* ------------------------------------------------------------------------------
* Channels in six control states
* ------------------------------------------------------------------------------
* Each channel has no signal, so the AGC loop carries no small signal and every
* local loop can be taken on its own. Four channels run in silence: s4 at 4:1,
* s2 at 2:1, s3 at 3:1 and s9 at 4:1 with 29 dB of maximum gain (GAIN 11). The
* other two get a bench current into the detector output net, trimmed after a
* first operating point so that iED equals the delivered iREF.

Xmics4   quiet  vmid   s4inp  s4inn  0      mic_source
Xrefs4   vdd    s4ref  iref_source
Xs4      vdd 0 vmid s4inp s4inn s4outp s4outn s4ref high  high  high  quiet quiet agc_channel
Cs4p     s4outp 0      2p
Cs4n     s4outn 0      2p

Xmics2   quiet  vmid   s2inp  s2inn  0      mic_source
Xrefs2   vdd    s2ref  iref_source
Xs2      vdd 0 vmid s2inp s2inn s2outp s2outn s2ref 0     high  high  quiet quiet agc_channel
Cs2p     s2outp 0      2p
Cs2n     s2outn 0      2p

Xmics3   quiet  vmid   s3inp  s3inn  0      mic_source
Xrefs3   vdd    s3ref  iref_source
Xs3      vdd 0 vmid s3inp s3inn s3outp s3outn s3ref high  quiet high  quiet quiet agc_channel
Cs3p     s3outp 0      2p
Cs3n     s3outn 0      2p

Xmics9   quiet  vmid   s9inp  s9inn  0      mic_source
Xrefs9   vdd    s9ref  iref_source
Xs9      vdd 0 vmid s9inp s9inn s9outp s9outn s9ref high  high  high  high  quiet agc_channel
Cs9p     s9outp 0      2p
Cs9n     s9outn 0      2p

Xmicr4   quiet  vmid   r4inp  r4inn  0      mic_source
Xrefr4   vdd    r4ref  iref_source
Xr4      vdd 0 vmid r4inp r4inn r4outp r4outn r4ref high  high  high  quiet quiet agc_channel
Cr4p     r4outp 0      2p
Cr4n     r4outn 0      2p
Ifillr4  0      xr4.ied  DC 0

Xmicr2   quiet  vmid   r2inp  r2inn  0      mic_source
Xrefr2   vdd    r2ref  iref_source
Xr2      vdd 0 vmid r2inp r2inn r2outp r2outn r2ref 0     high  high  quiet quiet agc_channel
Cr2p     r2outp 0      2p
Cr2n     r2outn 0      2p
Ifillr2  0      xr2.ied  DC 0

* ------------------------------------------------------------------------------
* Detectors alone
* ------------------------------------------------------------------------------
* Two detectors with their own bias blocks, the VGA output resistance and the
* gain computer's input diode. One carries the servo probe, the other the
* hold probes, so that probe currents leave the channels' states
* alone.

Xbiasa   vdd    0      bamax  bascl  babed  babgc  vdd    0      0      bias
XDAMAX   bamax  bamax  0      0      sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDASCL   bascl  bascl  0      0      sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDABGC   babgc  babgc  0      0      sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
Rap      vmid   eaoutp 1.5meg
Ran      vmid   eaoutn 1.5meg
Cap      eaoutp 0      2p
Can      eaoutn 0      2p
Xeda     eaoutp eaoutn vmid   babed  eaied  vdd    vdd    0      vdd    0      envelope_detector
XDAED    eaied  eaied  0      0      sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1

Xbiasb   vdd    0      bbmax  bbscl  bbbed  bbbgc  vdd    0      0      bias
XDBMAX   bbmax  bbmax  0      0      sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDBSCL   bbscl  bbscl  0      0      sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDBBGC   bbbgc  bbbgc  0      0      sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
Rbp      vmid   eboutp 1.5meg
Rbn      vmid   eboutn 1.5meg
Cbp      eboutp 0      2p
Cbn      eboutn 0      2p
Xedb     eboutp eboutn vmid   bbbed  ebied  vdd    vdd    0      vdd    0      envelope_detector
XDBED    ebied  ebied  0      0      sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1

* ------------------------------------------------------------------------------
* max_gain alone, iGain just below iMAX
* ------------------------------------------------------------------------------
* The iGain sink is ideal because max_gain passes it unregulated here. The VGA
* is the real ICTL load.

Imaxb    0      maxb   45n
Rmaxb    maxb   0      10G
Igainb   gainb  0      DC 42.75n
Xmgb     gainb  maxb   ctlb   vdd    0      max_gain
Xvgab    vmid   vmid   vgbp   vgbn   vmid   ctlb   vdd    0      vga
Cvgbp    vgbp   0      2p
Cvgbn    vgbn   0      2p

* ------------------------------------------------------------------------------
* Loop probes
* ------------------------------------------------------------------------------
* Each loop has a port, where a current source sets the DC state and injects
* the AC test current, and a null, a capacitor on the node that carries the
* feedback. The null is 1 aF in the closed run and 1 F in the open run, so
* both runs share one operating point, and T = Z(open)/Z(closed) - 1 at the
* port. A positive probe current is drawn out of the port node.

* detector servo: port X, null GT (amplifier output)
Iservo   xeda.x          0  DC 0 AC 0
Cservo   xeda.gt         0  1e-18

* peak holds: port HP and HN, null OPG and ONG (comparator outputs)
Iholdp   xedb.hp         0  DC 0 AC 0
Choldp   xedb.opg        0  1e-18
Iholdn   xedb.hn         0  DC 0 AC 0
Choldn   xedb.ong        0  1e-18


* Wilson loop: port sense, null diode
Iwils4   xs4.xmg.sense   0  DC 0 AC 0
Cwils4   xs4.xmg.diode   0  1e-18
Iwilr4   xr4.xmg.sense   0  DC 0 AC 0
Cwilr4   xr4.xmg.diode   0  1e-18
Iwilb    xmgb.sense      0  DC 0 AC 0
Cwilb    xmgb.diode      0  1e-18
Iwils3   xs3.xmg.sense   0  DC 0 AC 0
Cwils3   xs3.xmg.diode   0  1e-18
Iwils9   xs9.xmg.sense   0  DC 0 AC 0
Cwils9   xs9.xmg.diode   0  1e-18

* translinear cells: port ISCL, in2 and in3 (tail loop nodes), null gate1 to gate3 (follower outputs)
Icel1s4  xs4.iscl        0  DC 0 AC 0
Ccel1s4  xs4.xgc.gate1   0  1e-18
Icel2s4  xs4.xgc.in2     0  DC 0 AC 0
Ccel2s4  xs4.xgc.gate2   0  1e-18
Icel3s4  xs4.xgc.in3     0  DC 0 AC 0
Ccel3s4  xs4.xgc.gate3   0  1e-18
Icel1r4  xr4.iscl        0  DC 0 AC 0
Ccel1r4  xr4.xgc.gate1   0  1e-18
Icel2r4  xr4.xgc.in2     0  DC 0 AC 0
Ccel2r4  xr4.xgc.gate2   0  1e-18
Icel3r4  xr4.xgc.in3     0  DC 0 AC 0
Ccel3r4  xr4.xgc.gate3   0  1e-18
Icel1s2  xs2.iscl        0  DC 0 AC 0
Ccel1s2  xs2.xgc.gate1   0  1e-18
Icel2s2  xs2.xgc.in2     0  DC 0 AC 0
Ccel2s2  xs2.xgc.gate2   0  1e-18
Icel3s2  xs2.xgc.in3     0  DC 0 AC 0
Ccel3s2  xs2.xgc.gate3   0  1e-18
Icel1r2  xr2.iscl        0  DC 0 AC 0
Ccel1r2  xr2.xgc.gate1   0  1e-18
Icel2r2  xr2.xgc.in2     0  DC 0 AC 0
Ccel2r2  xr2.xgc.gate2   0  1e-18
Icel3r2  xr2.xgc.in3     0  DC 0 AC 0
Ccel3r2  xr2.xgc.gate3   0  1e-18
Icel1s3  xs3.iscl        0  DC 0 AC 0
Ccel1s3  xs3.xgc.gate1   0  1e-18
Icel2s3  xs3.xgc.in2     0  DC 0 AC 0
Ccel2s3  xs3.xgc.gate2   0  1e-18
Icel3s3  xs3.xgc.in3     0  DC 0 AC 0
Ccel3s3  xs3.xgc.gate3   0  1e-18
Icel1s9  xs9.iscl        0  DC 0 AC 0
Ccel1s9  xs9.xgc.gate1   0  1e-18
Icel2s9  xs9.xgc.in2     0  DC 0 AC 0
Ccel2s9  xs9.xgc.gate2   0  1e-18
Icel3s9  xs9.xgc.in3     0  DC 0 AC 0
Ccel3s9  xs9.xgc.gate3   0  1e-18

* input floor: port floor, null IED (input diode net)
Iflrs4   xs4.xgc.floor   0  DC 0 AC 0
Cflrs4   xs4.ied         0  1e-18
Iflrr4   xr4.xgc.floor   0  DC 0 AC 0
Cflrr4   xr4.ied         0  1e-18
Iflrs2   xs2.xgc.floor   0  DC 0 AC 0
Cflrs2   xs2.ied         0  1e-18
Iflrr2   xr2.xgc.floor   0  DC 0 AC 0
Cflrr2   xr2.ied         0  1e-18
Iflrs3   xs3.xgc.floor   0  DC 0 AC 0
Cflrs3   xs3.ied         0  1e-18
Iflrs9   xs9.xgc.floor   0  DC 0 AC 0
Cflrs9   xs9.ied         0  1e-18

* beta multiplier: port NGATE, null PGATE
Ibias    xs4.xbias.ngate 0  DC 0 AC 0
Cbias    xs4.xbias.pgate 0  1e-18

* KLU is safe here because the deck runs no noise analysis.
.options klu

.control
set num_threads=1
save v(vdd) v(r4ref) v(r2ref) v(xeda.x) v(xedb.hp) v(xedb.hn)
+ v(xs4.xmg.sense) v(xr4.xmg.sense) v(xmgb.sense) v(xs4.iscl) v(xs4.xgc.in2) v(xs4.xgc.in3)
+ v(xs4.xgc.floor) v(xr4.iscl) v(xr4.xgc.in2) v(xr4.xgc.in3) v(xr4.xgc.floor) v(xs2.iscl)
+ v(xs2.xgc.in2) v(xs2.xgc.in3) v(xs2.xgc.floor) v(xr2.iscl) v(xr2.xgc.in2) v(xr2.xgc.in3)
+ v(xr2.xgc.floor) v(xs4.xbias.ngate) v(xs3.xmg.sense) v(xs3.iscl) v(xs3.xgc.in2) v(xs3.xgc.in3)
+ v(xs3.xgc.floor) v(xs9.xmg.sense) v(xs9.iscl) v(xs9.xgc.in2) v(xs9.xgc.in3) v(xs9.xgc.floor)

* ------------------------------------------------------------------------------
* iED at iREF
* ------------------------------------------------------------------------------
* The detector's idle output adds to the bench current, so it is subtracted.

op
let idle_r4 = abs(@m.xr4.xed.xmpo1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xr4.xed.xmpo2.msky130_fd_pr__pfet_01v8[id])
let idle_r2 = abs(@m.xr2.xed.xmpo1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xr2.xed.xmpo2.msky130_fd_pr__pfet_01v8[id])
let iref_r4 = 20e-9 + (v(vdd) - v(r4ref))/10e9
let iref_r2 = 20e-9 + (v(vdd) - v(r2ref))/10e9
let fill_r4 = iref_r4 - idle_r4
let fill_r2 = iref_r2 - idle_r2
set fill_r4 = $&fill_r4
set fill_r2 = $&fill_r2
alter ifillr4 dc = $fill_r4
alter ifillr2 dc = $fill_r2
let ied_idle_na = idle_r4*1e9
echo "ied_idle_na = $&ied_idle_na"
destroy all

* ------------------------------------------------------------------------------
* Loop table
* ------------------------------------------------------------------------------
* Loops in different instances are independent, so each slot probes at most
* one loop per instance and shares one pair of AC runs.
* kind 1: must cross unity gain, or its margin fails.
* kind 0: may stay below unity gain in that state. Its peak loop gain is
*         printed, and its margin only where it crosses.
* kind 2: the positive loop of the beta multiplier. Its return ratio T is
*         negative at DC, and -T must stay below 1.
* The servo probe draws current from X for the NMOS side and feeds it for the
* PMOS side. The attack cases draw 0.17 nA from a hold, a third of its attack
* source at slow_cold. Nearer that limit the source's cascode puts a pole pair
* into T, and a single-crossing margin no longer describes the loop.

set names = ( ed_servo_n ed_servo_p ed_servo_n_small ed_servo_p_small ed_servo_zero ed_hold_p_idle ed_hold_p_attack ed_hold_n_idle ed_hold_n_attack mg_wilson_regulating mg_wilson_knee mg_wilson_below gc_cell1_silence_4to1 gc_cell2_silence_4to1 gc_cell3_silence_4to1 gc_floor_silence_4to1 gc_cell1_iref_4to1 gc_cell2_iref_4to1 gc_cell3_iref_4to1 gc_floor_iref_4to1 gc_cell1_silence_2to1 gc_cell2_silence_2to1 gc_cell3_silence_2to1 gc_floor_silence_2to1 gc_cell1_iref_2to1 gc_cell2_iref_2to1 gc_cell3_iref_2to1 gc_floor_iref_2to1 mg_wilson_regulating_3to1 gc_cell1_silence_3to1 gc_cell2_silence_3to1 gc_cell3_silence_3to1 gc_floor_silence_3to1 mg_wilson_regulating_29db gc_cell1_silence_29db gc_cell2_silence_29db gc_cell3_silence_29db gc_floor_silence_29db bias )
set probes = ( iservo iservo iservo iservo iservo iholdp iholdp iholdn iholdn iwils4 iwilr4 iwilb icel1s4 icel2s4 icel3s4 iflrs4 icel1r4 icel2r4 icel3r4 iflrr4 icel1s2 icel2s2 icel3s2 iflrs2 icel1r2 icel2r2 icel3r2 iflrr2 iwils3 icel1s3 icel2s3 icel3s3 iflrs3 iwils9 icel1s9 icel2s9 icel3s9 iflrs9 ibias )
set nulls = ( cservo cservo cservo cservo cservo choldp choldp choldn choldn cwils4 cwilr4 cwilb ccel1s4 ccel2s4 ccel3s4 cflrs4 ccel1r4 ccel2r4 ccel3r4 cflrr4 ccel1s2 ccel2s2 ccel3s2 cflrs2 ccel1r2 ccel2r2 ccel3r2 cflrr2 cwils3 ccel1s3 ccel2s3 ccel3s3 cflrs3 cwils9 ccel1s9 ccel2s9 ccel3s9 cflrs9 cbias )
set ports = ( xeda.x xeda.x xeda.x xeda.x xeda.x xedb.hp xedb.hp xedb.hn xedb.hn xs4.xmg.sense xr4.xmg.sense xmgb.sense xs4.iscl xs4.xgc.in2 xs4.xgc.in3 xs4.xgc.floor xr4.iscl xr4.xgc.in2 xr4.xgc.in3 xr4.xgc.floor xs2.iscl xs2.xgc.in2 xs2.xgc.in3 xs2.xgc.floor xr2.iscl xr2.xgc.in2 xr2.xgc.in3 xr2.xgc.floor xs3.xmg.sense xs3.iscl xs3.xgc.in2 xs3.xgc.in3 xs3.xgc.floor xs9.xmg.sense xs9.iscl xs9.xgc.in2 xs9.xgc.in3 xs9.xgc.floor xs4.xbias.ngate )
set currents = ( 2n -2n 0.5n -0.5n 0 0 0.17n 0 0.17n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set kinds = ( 1 1 1 1 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1 0 1 0 0 1 1 0 0 0 1 1 1 0 1 1 1 1 1 1 2 )
set slots = ( 1 2 3 4 5 1 2 3 4 1 1 1 2 3 4 5 2 3 4 5 1 2 3 4 1 2 3 4 1 2 3 4 5 1 2 3 4 5 6 )

* ------------------------------------------------------------------------------
* Phase margins
* ------------------------------------------------------------------------------

set worst = 1e9
set bias_return_ratio = 1e9
foreach slot 1 2 3 4 5 6

  * closed run
  foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    if $slots[$index] = $slot
      set probe = $probes[$index]
      set current = $currents[$index]
      alter $probe dc = $current
      alter $probe acmag = 1
    end
  end
  ac dec 10 10m 100meg
  set closed = $curplot
  foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    if $slots[$index] = $slot
      set port = $ports[$index]
      let zclosed{$index} = v($port)
      set null = $nulls[$index]
      alter $null = 1
    end
  end

  * open run
  ac dec 10 10m 100meg
  foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    if $slots[$index] = $slot
      set name = $names[$index]
      set probe = $probes[$index]
      set null = $nulls[$index]
      set port = $ports[$index]
      set kind = $kinds[$index]
      alter $null = 1e-18
      alter $probe acmag = 0
      alter $probe dc = 0

      let pm = 1e9
      let fc = -1
      let peak = 1e9
      let ratio = 1e9
      let zopen = v($port)
      if length(zopen) > 10
        let loop = zopen/{$closed}.zclosed{$index} - 1
        let loopdb = db(loop)
        let loopph = 180*cph(loop)/pi
        let peak = vecmax(loopdb)
        let ratio = -real(loop[0])
        let above = loopdb gt 0
        let last = length(loopdb) - 1
        let falls = mean((above[0,last-1] - above[1,last]) gt 0)*last
        let rises = mean((above[1,last] - above[0,last-1]) gt 0)*last
        set edges = ( fall rise )
        foreach direction 1 2
          set edge = $edges[$direction]
          let crossings = falls
          if $direction = 2
            let crossings = rises
          end
          foreach k 1 2
            if crossings > $k - 0.5
              let fx = -1
              let phx = 1e9
              meas ac fx when loopdb=0 $edge=$k
              if fx > 0
                meas ac phx find loopph at=fx
              end
              if phx < 1e8
                let margin = 180 + phx
                if margin > 180
                  let margin = 360 - margin
                end
                if margin < pm
                  let pm = margin
                  let fc = fx
                end
              else
                let pm = -1e9
              end
            end
          end
        end
      end

      if $kind = 2
        set bias_return_ratio = $&ratio
      else
        let fc_khz = fc/1000
        if $kind = 0
          echo "peak_{$name}_db = $&peak"
        end
        if pm > 1e8
          if $kind = 1
            let pm = -1e9
          end
        end
        if pm < 1e8
          echo "fc_{$name}_khz = $&fc_khz"
          echo "pm_{$name}_deg = $&pm"
        end
        if pm < $worst
          set worst = $&pm
        end
      end
    end
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo "bias_return_ratio = $bias_return_ratio"
echo "phase_margin_deg = $worst"
.endc
.end
