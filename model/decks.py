# ==============================================================================
# decks.py             block decks that give the model its parameters
# ==============================================================================

from .spice import ROOT, assemble, fill

NFET = "sky130_fd_pr__nfet_01v8"
DIODE_8X8 = f"{NFET} w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1"
DIODE_2X4 = f"{NFET} w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1"

# ------------------------------------------------------------------------------
# Stimulus values shared with the fits
# ------------------------------------------------------------------------------
# Tail control currents of the gain points, the three DC transfer sweeps, the
# detector's staircase of crest levels (one every 10 ms) and its AC sweep. The
# detector settles to within 0.2 % in 8 ms after each step of the staircase.
VGA_CURRENTS = [1e-9, 1.5e-9, 2.2e-9, 3.3e-9, 4.7e-9, 6.8e-9, 10e-9, 15e-9,
                22e-9, 33e-9, 47e-9, 68e-9]
VGA_TRANSFER_CURRENTS = [4.7e-9, 15e-9, 47e-9]
VGA_TRANSFER_SPAN = 0.3
ED_LEVELS = [5e-3, 10e-3, 20e-3, 40e-3, 70e-3, 120e-3, 210e-3, 390e-3]
ED_HOLD = 10e-3
ED_STEP_LOW = 33.1e-3
ED_STEP_HIGH = 331e-3
ED_STEP_UP = 15e-3
ED_STEP_DOWN = 35e-3
ED_RELEASE_WINDOW = (1e-3, 45e-3)
ED_STOP = ED_HOLD * len(ED_LEVELS)
COUPLING_POINTS = 10           # per decade, 1 Hz to 100 kHz
COUPLING_FIT_TOP = 2e3         # Hz, well below the source's own pole
IED_LOW = 1e-9
IED_DECADES = 2.6
IED_STEPS = 60
IREF = 20e-9
FREQUENCY = 1e3
GAIN_REFERENCE = 2             # GAIN 10, the code of the control deck
SWEEP_MODES = {"4to1": 3, "3to1": 2, "2to1": 1}


# ------------------------------------------------------------------------------
# Gain computer and minimum
# ------------------------------------------------------------------------------
# iED is swept on a log scale, from 1 nA over 2.6 decades in 60 steps, because
# each DC point takes gmin stepping and a linear sweep of equal resolution
# would take ten times as long.
# Chain A gets 1 uA at its iMAX pin, so the minimum passes iGain and the gain
# law is read clear of the knee. Chain B is the channel's own, with iMAX from
# the bias block. Both see the same swept iED through a current copy. The
# sweep runs once per setting with a gain law, and one operating point at
# MODE 00 from the lowest iED gives the fixed-gain control current. The MODE
# pins follow the fixture's mcode, which takes effect only after a reset, so
# each alterparam is followed by one.
CONTROL = """
Vdd     vdd    0      {vdd}
Vmode1  mode1  0      {vdd*floor(mcode/2)}
Vmode0  mode0  0      {vdd*(mcode - 2*floor(mcode/2))}
Vgain1  gain1  0      {vdd*@GAIN1@}
Vgain0  gain0  0      {vdd*@GAIN0@}

XBA     vdd    0      imaxa  iscla  ibeda  ibgca  gain1  gain0  0      bias
XDIMAXA imaxa  imaxa  0      0      @DIODE_8X8@
XDIBEDA ibeda  ibeda  0      0      @DIODE_8X8@
XREFA   vdd    irefa  iref_source
Ibig    0      mgmaxa 1u
Vsweep  sweep  0      dc 0
Bied    0      iedsrc I = @IED_LOW@*exp(@IED_DECADES@*2.302585*v(sweep))
Vieda   iedsrc ieda   0
XGCA    ieda   irefa  iscla  ibgca  mode1  mode0  0      gca    vdd    0      gain_computer
Vgaina  mga    gca    0
XMGA    mga    mgmaxa ctla   vdd    0      max_gain
Vctla   ctla   dctla  0
XLOADA  dctla  dctla  0      0      @DIODE_8X8@

XBB     vdd    0      imaxb  isclb  ibedb  ibgcb  gain1  gain0  0      bias
Vimaxb  imaxb  mgmaxb 0
XDIBEDB ibedb  ibedb  0      0      @DIODE_8X8@
XREFB   vdd    irefb  iref_source
Fcopy   0      iedb   Vieda  1
XGCB    iedb   irefb  isclb  ibgcb  mode1  mode0  0      gcb    vdd    0      gain_computer
Vgainb  mgb    gcb    0
XMGB    mgb    mgmaxb ctlb   vdd    0      max_gain
Vctlb   ctlb   dctlb  0
XLOADB  dctlb  dctlb  0      0      @DIODE_8X8@

.options method=gear klu
.control
set wr_singlescale
set wr_vecnames
@SWEEPS@
alterparam mcode = 0
reset
op
let fixed = i(vctlb)
echo "fixed_point $&fixed"
.endc
"""


# ------------------------------------------------------------------------------
# Bias at each GAIN code
# ------------------------------------------------------------------------------
# One bias block per code, its IMAX and ISCL pins into diodes as in blk_bias.
BIAS = """
Vdd     vdd    0      {vdd}
@INSTANCES@

.control
op
@POINTS@
.endc
"""


# ------------------------------------------------------------------------------
# VGA
# ------------------------------------------------------------------------------
# The tail control current comes from a bench source, and the outputs carry the
# channel's 2 pF loads and about 1 pF of detector input each.
VGA = """
Vdd     vdd    0      {vdd}
Vmid    vmid   0      {vdd/2}
Vd      d      0      dc 0 ac 1
Xmic    d      vmid   inp    inn    0      mic_source
Ictl    vdd    ictl   dc 45n
XVGA    inp    inn    outp   outn   vmid   ictl   vdd    0      vga
Coutp   outp   0      2p
Coutn   outn   0      2p
Cedp    outp   0      1p
Cedn    outn   0      1p

.control
set wr_singlescale
set wr_vecnames
alter ictl = @NOISE_CURRENT@
noise v(outp, outn) vd dec 20 50 10k
setplot noise1
wrdata vga_noise.dat inoise_spectrum
foreach current @CURRENTS@
  alter ictl = $current
  ac lin 1 1k 1k
  let gain = mag(v(outp) - v(outn))
  echo "vga_point $current $&gain"
end
@TRANSFERS@
.endc
"""


# ------------------------------------------------------------------------------
# Envelope detector
# ------------------------------------------------------------------------------
# Instance S climbs a staircase of crest levels for the static curve. Instance T
# takes a 20 dB step up and, 20 ms later, one down for the hold rates. Each
# drives the detector's inputs through the VGA's load resistance.
DETECTOR = """
.subckt detector_drive AMP IED VDD VMID
XB      VDD    0      imax   iscl   ibed   ibgc   VDD    0      0      bias
XDIMAX  imax   imax   0      0      @DIODE_8X8@
XDISCL  iscl   iscl   0      0      @DIODE_8X8@
XDIBGC  ibgc   ibgc   0      0      @DIODE_8X8@
Bsig    sig    0      V = v(AMP)*sin(2*pi*@FREQUENCY@*time)
Ep      srcp   VMID   sig    0      0.5
En      srcn   VMID   sig    0      -0.5
Rp      srcp   outp   1.5meg
Rn      srcn   outn   1.5meg
Cp      outp   0      2p
Cn      outn   0      2p
XED     outp   outn   VMID   ibed   IED    VDD    VDD    0      VDD    0      envelope_detector
.ends detector_drive

Vdd     vdd    0      {vdd}
Vmid    vmid   0      {vdd/2}

Vamps   amps   0      PWL(@STAIRCASE@)
XS      amps   ieds   vdd    vmid   detector_drive
Vieds   ieds   lds    0
XLDS    lds    lds    0      0      @DIODE_2X4@

Vampt   ampt   0      PWL(@STEPS@)
XT      ampt   iedt   vdd    vmid   detector_drive
Viedt   iedt   ldt    0
XLDT    ldt    ldt    0      0      @DIODE_2X4@

.options klu
.save i(vieds) i(viedt)
.control
set wr_singlescale
set wr_vecnames
tran 10u @STOP@ 0 10u
let ied_static = i(vieds)
let ied_step = i(viedt)
wrdata detector.dat ied_static ied_step
.endc
"""


# The coupling capacitors and the bias elements alone form a high-pass into AP
# and AN. The source is that of the deck above, so its own pole sits near
# 40 kHz, and the fit stops well below it.
COUPLING = """
Vdd     vdd    0      {vdd}
Vmid    vmid   0      {vdd/2}
XB      vdd    0      imax   iscl   ibed   ibgc   vdd    0      0      bias
XDIMAX  imax   imax   0      0      @DIODE_8X8@
XDISCL  iscl   iscl   0      0      @DIODE_8X8@
XDIBGC  ibgc   ibgc   0      0      @DIODE_8X8@
Vsig    sig    0      dc 0 ac 1m
Ep      srcp   vmid   sig    0      0.5
En      srcn   vmid   sig    0      -0.5
Rp      srcp   outp   1.5meg
Rn      srcn   outn   1.5meg
Cp      outp   0      2p
Cn      outn   0      2p
XED     outp   outn   vmid   ibed   ied    vdd    vdd    0      vdd    0      envelope_detector
Vied    ied    ld     0
XLD     ld     ld     0      0      @DIODE_2X4@

.control
set wr_singlescale
set wr_vecnames
ac dec @POINTS@ 1 100k
let gain = mag(v(xed.ap) - v(xed.an)) / mag(v(sig))
wrdata coupling.dat gain
.endc
"""


def staircase():
    points = []
    for index, level in enumerate(ED_LEVELS):
        start = index * ED_HOLD
        points += [(start, level), (start + ED_HOLD - 1e-6, level)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def steps():
    points = [(0.0, ED_STEP_LOW), (ED_STEP_UP - 1e-6, ED_STEP_LOW),
              (ED_STEP_UP, ED_STEP_HIGH), (ED_STEP_DOWN - 1e-6, ED_STEP_HIGH),
              (ED_STEP_DOWN, ED_STEP_LOW), (ED_STOP, ED_STEP_LOW)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


# ------------------------------------------------------------------------------
# Channel level sweep
# ------------------------------------------------------------------------------
def channel_levels_body(mode_pins=3):
    """The levels bench's own deck, less its title, includes and end, with the
    MODE pins set to `mode_pins` (MODE1 MODE0 as 0..3) ahead of its run."""
    lines = (ROOT / "benches" / "levels.sp").read_text().splitlines()[1:]
    kept = []
    for line in lines:
        if (line.lower().startswith((".include", ".end "))
                or line.strip().lower() == ".end"):
            continue
        kept.append(line)
        if line.strip().lower() == ".control":
            kept += [f"alterparam mcode = {mode_pins}", "reset"]
    if f"alterparam mcode = {mode_pins}" not in kept:
        raise ValueError("benches/levels.sp has no .control section to set the MODE pins in")
    return "\n".join(kept)


# ------------------------------------------------------------------------------
# Deck texts
# ------------------------------------------------------------------------------
def control_deck(header, netlist):
    sweeps = []
    for name, pins in SWEEP_MODES.items():
        sweeps += [f"alterparam mcode = {pins}", "reset",
                   f"dc Vsweep 0 1 {1 / IED_STEPS:g}",
                   f"wrdata control_{name}.dat i(vieda) i(vgaina) i(vctla) i(vgainb) "
                   "i(vctlb) i(vimaxb)"]
    body = fill(CONTROL, diode_8x8=DIODE_8X8, ied_low=f"{IED_LOW:g}",
                ied_decades=f"{IED_DECADES:g}", gain1=GAIN_REFERENCE // 2,
                gain0=GAIN_REFERENCE % 2, sweeps="\n".join(sweeps))
    return assemble("model control: gain computer and minimum", body, header, netlist)


def bias_deck(header, netlist):
    instances, points = [], []
    for code in range(4):
        gain1 = "vdd" if code // 2 else "0"
        gain0 = "vdd" if code % 2 else "0"
        instances += [
            f"XB{code}      vdd    0      imax{code}  iscl{code}  ibed{code}  ibgc{code}  "
            f"{gain1}  {gain0}  0  bias",
            f"Vimax{code}   imax{code}  dimax{code} 0",
            f"Viscl{code}   iscl{code}  discl{code} 0",
            f"XDIMAX{code}  dimax{code} dimax{code} 0  0  {DIODE_8X8}",
            f"XDISCL{code}  discl{code} discl{code} 0  0  {DIODE_8X8}",
            f"XDIBED{code}  ibed{code}  ibed{code}  0  0  {DIODE_8X8}",
            f"XDIBGC{code}  ibgc{code}  ibgc{code}  0  0  {DIODE_8X8}",
            ""]
        points += [f"let imax{code} = i(vimax{code})",
                   f"let iscl{code} = i(viscl{code})",
                   f'echo "bias_point {code} $&imax{code} $&iscl{code}"']
    body = fill(BIAS, instances="\n".join(instances), points="\n".join(points))
    return assemble("model bias: iMAX and iSCALE at each GAIN code", body, header, netlist)


def vga_deck(header, netlist, noise_current):
    body = fill(VGA,
                currents=" ".join(f"{value:g}" for value in VGA_CURRENTS),
                transfers=transfers(),
                noise_current=f"{noise_current:.6g}")
    return assemble("model vga: gain law, transfer and noise", body, header, netlist)


def transfers():
    lines = []
    for index, current in enumerate(VGA_TRANSFER_CURRENTS):
        lines += [f"alter ictl = {current:g}",
                  f"dc vd -{VGA_TRANSFER_SPAN:g} {VGA_TRANSFER_SPAN:g} 5m",
                  "let vout = v(outp) - v(outn)",
                  f"wrdata vga_transfer_{index}.dat vout"]
    return "\n".join(lines)


def detector_deck(header, netlist):
    body = fill(DETECTOR, diode_8x8=DIODE_8X8, diode_2x4=DIODE_2X4,
                staircase=staircase(), steps=steps(),
                frequency=f"{FREQUENCY:g}", stop=f"{ED_STOP:.6g}")
    return assemble("model detector: static curve and hold rates", body, header, netlist)


def coupling_deck(header, netlist):
    body = fill(COUPLING, diode_8x8=DIODE_8X8, diode_2x4=DIODE_2X4, points=COUPLING_POINTS)
    return assemble("model coupling: input high-pass of the detector", body, header, netlist)


def channel_deck(header, netlist, mode="4to1"):
    ratio = mode.replace("to", ":")
    return assemble(f"model channel: {ratio} level sweep on transistors",
                    channel_levels_body(SWEEP_MODES[mode]), header, netlist)
