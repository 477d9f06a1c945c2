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

.subckt iref_source VDD OUT
Iref   VDD  OUT   DC {iref}
Rout   VDD  OUT   10G
.ends iref_source
