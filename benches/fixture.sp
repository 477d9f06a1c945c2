* ==============================================================================
* fixture.sp           microphone model and reference source of the benches
* ==============================================================================

* Differential microphone model. The source voltage on D is split around VMID
* and each side drives its pin through 2.2 kohm with 20 pF to VSS.
.subckt mic_source D VMID INP INN VSS
Ep  srcp VMID D   VSS 0.5
En  srcn VMID D   VSS -0.5
Rp  srcp INP      2.2k
Rn  srcn INN      2.2k
Cp  INP  VSS      20p
Cn  INN  VSS      20p
.ends mic_source

* Reference current, 20 nA unless a row sets iref, with 10 Gohm output resistance
.param iref = 20n

* Settings: mcode is MODE1 MODE0 (3 for 4:1, 1 for 2:1), gcode is GAIN1 GAIN0
* (2 for 26 dB), unless a row sets them
.param mcode = 3
.param gcode = 2

* A real reference's output device leaves saturation as its drain nears VDD.
* The diode stands for that, so that a pin which takes no current (PD high)
* leaves the current inside the source instead of lifting the pin to any
* voltage. At the pin's working level it is reverse biased by over 1 V and
* passes its saturation current, 10 fA. Its temperature terms are off, because
* a real junction's would pass 0.3 nA at 70 C and move IREF by 1.6 %.
.subckt iref_source VDD OUT
Iref   VDD  OUT   DC {iref}
Rout   VDD  OUT   10G
Dsat   OUT  VDD   dsat
.model dsat D(is=1e-14 n=1 xti=0 eg=0.01)
.ends iref_source
