blk_ed_servo envelope detector servo loop phase margin
* ==============================================================================
* blk_ed_servo.sp    servo loop gain of the class-AB rectifier
* ==============================================================================

.include circuits/envelope_detector.sp

* ------------------------------------------------------------------------------
* Detector with its fixtures, no signal
* ------------------------------------------------------------------------------

Vdd   vdd  0 {vdd}
Vmid  vmid 0 {vdd/2}
Ibed  0 ibed 100n
Rp    vmid outp 1.5meg
Rn    vmid outn 1.5meg
Cp    outp 0 2p
Cn    outn 0 2p
Xed   outp outn vmid ibed ied vdd vdd  0    vdd  0    envelope_detector
Vsns  ied idd 0
XMD   idd idd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* ------------------------------------------------------------------------------
* Loop probe at the rectifier input
* ------------------------------------------------------------------------------

* Iprobe sets the rectified DC current (negative: drawn from X, the NMOS side
* conducts) and injects the AC test current. Cbreak grounds the servo output for
* AC in the open-loop run only, so the DC point is the same in both runs and the
* loop gain is T = Z(open)/Z(closed) - 1 at X.
Iprobe xed.x 0 DC 2n AC 1
Cbreak xed.gt 0 1e-18

.control
set num_threads=1
let servo_pm_n_deg = -1e9
let servo_pm_p_deg = -1e9
let idc = 2n

foreach side 1 2
  if $side = 1
    alter @iprobe[dc] = idc
  else
    alter @iprobe[dc] = -idc
  end

  alter cbreak = 1e-18
  ac dec 20 10 100meg
  let zc = v(xed.x)
  set closed = $curplot
  alter cbreak = 1
  ac dec 20 10 100meg
  let zo = v(xed.x)

  let loop = zo/{$closed}.zc - 1
  let loopdb = db(loop)
  let loopph = 180*cph(loop)/pi
  let pm = -1e9
  let fc = -1
  meas ac fc when loopdb=0 fall=1
  if fc > 0
    meas ac phc find loopph at=fc
    let pm = 180 + phc
  end
  meas ac dcgain find loopdb at=10
  let fc_khz = fc/1000
  if $side = 1
    let servo_pm_n_deg = pm
    echo "servo_fc_n_khz = $&fc_khz"
    echo "servo_dc_gain_n_db = $&dcgain"
  else
    let servo_pm_p_deg = pm
    echo "servo_fc_p_khz = $&fc_khz"
    echo "servo_dc_gain_p_db = $&dcgain"
  end
end

let servo_pm_deg = min(servo_pm_n_deg, servo_pm_p_deg)
echo "servo_pm_n_deg = $&servo_pm_n_deg"
echo "servo_pm_p_deg = $&servo_pm_p_deg"
echo "servo_pm_deg = $&servo_pm_deg"
.endc
.end
