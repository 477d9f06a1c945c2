* ------------------------------------------------------------------------------
* vga.sp    variable-gain transconductor with poly loads
* ------------------------------------------------------------------------------

.include circuits/vga_core.sp

.subckt vga INP INN OUTP OUTN VMID ICTL VDD VSS

* core, with the ICTL diode of its tail
XCORE   INP INN DRAINP DRAINN ICTL VDD VSS vga_core

* ------------------------------------------------------------------------------
* PMOS mirrors
* ------------------------------------------------------------------------------
* Every PMOS sits in its own n-well tied to its source, so the 0.2 V across its
* degeneration resistor costs no body effect.

* drain current of INP side
XPDP    DRAINP  DRAINP  SPDP    SPDP    sky130_fd_pr__pfet_01v8_lvt w=24 l=12 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1  $ lvt for headroom at 1.62 V
XPOP    OUTP    DRAINP  SPOP    SPOP    sky130_fd_pr__pfet_01v8_lvt w=24 l=12 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1  $ 1:1 into OUTP
XPIP    MIRRORP DRAINP  SPIP    SPIP    sky130_fd_pr__pfet_01v8_lvt w=24 l=12 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1  $ 1:1 into the inverting mirror
XRDP    VDD     SPDP    VSS     sky130_fd_pr__res_high_po w=0.35 l=444 m=1  $ 0.2 V degeneration for noise and matching
XROP    VDD     SPOP    VSS     sky130_fd_pr__res_high_po w=0.35 l=444 m=1  $ 0.2 V degeneration
XRIP    VDD     SPIP    VSS     sky130_fd_pr__res_high_po w=0.35 l=444 m=1  $ 0.2 V degeneration

* drain current of INN side
XPDN    DRAINN  DRAINN  SPDN    SPDN    sky130_fd_pr__pfet_01v8_lvt w=24 l=12 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1  $ lvt for headroom at 1.62 V
XPON    OUTN    DRAINN  SPON    SPON    sky130_fd_pr__pfet_01v8_lvt w=24 l=12 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1  $ 1:1 into OUTN
XPIN    MIRRORN DRAINN  SPIN    SPIN    sky130_fd_pr__pfet_01v8_lvt w=24 l=12 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1  $ 1:1 into the inverting mirror
XRDN    VDD     SPDN    VSS     sky130_fd_pr__res_high_po w=0.35 l=444 m=1  $ 0.2 V degeneration for noise and matching
XRON    VDD     SPON    VSS     sky130_fd_pr__res_high_po w=0.35 l=444 m=1  $ 0.2 V degeneration
XRIN    VDD     SPIN    VSS     sky130_fd_pr__res_high_po w=0.35 l=444 m=1  $ 0.2 V degeneration

* ------------------------------------------------------------------------------
* NMOS inverting mirrors
* ------------------------------------------------------------------------------

XNDP    MIRRORP MIRRORP SNDP    VSS     sky130_fd_pr__nfet_01v8     w=8  l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ L=8 for matching
XNON    OUTN    MIRRORP SNON    VSS     sky130_fd_pr__nfet_01v8     w=8  l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ sinks the INP current from OUTN
XRNDP   SNDP    VSS     VSS     sky130_fd_pr__res_high_po w=0.35 l=444 m=1  $ 0.2 V degeneration
XRNON   SNON    VSS     VSS     sky130_fd_pr__res_high_po w=0.35 l=444 m=1  $ 0.2 V degeneration

XNDN    MIRRORN MIRRORN SNDN    VSS     sky130_fd_pr__nfet_01v8     w=8  l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ L=8 for matching
XNOP    OUTP    MIRRORN SNOP    VSS     sky130_fd_pr__nfet_01v8     w=8  l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ sinks the INN current from OUTP
XRNDN   SNDN    VSS     VSS     sky130_fd_pr__res_high_po w=0.35 l=444 m=1  $ 0.2 V degeneration
XRNOP   SNOP    VSS     VSS     sky130_fd_pr__res_high_po w=0.35 l=444 m=1  $ 0.2 V degeneration

* ------------------------------------------------------------------------------
* output loads
* ------------------------------------------------------------------------------

XRLP    OUTP    VMID    VSS     sky130_fd_pr__res_high_po w=0.35 l=1600 m=1  $ RL, same width as the bias resistor
XRLN    OUTN    VMID    VSS     sky130_fd_pr__res_high_po w=0.35 l=1600 m=1  $ RL, same width as the bias resistor

* wire loads
Cw_DRAINP  DRAINP  VSS 3f
Cw_DRAINN  DRAINN  VSS 3f
Cw_MIRRORP MIRRORP VSS 3f
Cw_MIRRORN MIRRORN VSS 3f
Cw_SPDP    SPDP    VSS 2f
Cw_SPOP    SPOP    VSS 2f
Cw_SPIP    SPIP    VSS 2f
Cw_SPDN    SPDN    VSS 2f
Cw_SPON    SPON    VSS 2f
Cw_SPIN    SPIN    VSS 2f
Cw_SNDP    SNDP    VSS 2f
Cw_SNON    SNON    VSS 2f
Cw_SNDN    SNDN    VSS 2f
Cw_SNOP    SNOP    VSS 2f

.ends vga
