* ------------------------------------------------------------------------------
* vga_core.sp    degenerated lvt input pair and tail
* ------------------------------------------------------------------------------

.subckt vga_core INP INN DRAINP DRAINN TAILGATE VDD VSS

* VDD reaches only the deep n-well under the isolated p-wells.

* input pair
* Each device sits in its own isolated p-well (deep n-well) with the body tied
* to its source, so body effect drops out of Gm and of the stack headroom.
XMINP1  DRAINP  INP      SOURCEP  SOURCEP  sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58 m=1  $ half, W/L 200 total for headroom
XMINN1  DRAINN  INN      SOURCEN  SOURCEN  sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58 m=1  $ half, 800 um2 per device for offset
XMINN2  DRAINN  INN      SOURCEN  SOURCEN  sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58 m=1  $ half, cross-coupled placement
XMINP2  DRAINP  INP      SOURCEP  SOURCEP  sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58 m=1  $ half, cross-coupled placement

* degeneration diodes
XMDEGP1 SOURCEP SOURCEP  TAIL     TAIL     sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58 m=1  $ matches input half
XMDEGN1 SOURCEN SOURCEN  TAIL     TAIL     sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58 m=1  $ matches input half
XMDEGN2 SOURCEN SOURCEN  TAIL     TAIL     sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58 m=1  $ matches input half
XMDEGP2 SOURCEP SOURCEP  TAIL     TAIL     sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58 m=1  $ matches input half

* tail and its reference
* The ICTL diode is part of the core, so that the 1:20 ratio is drawn in one
* row with the tail halves, on their centroid.
XMTAILA TAIL    TAILGATE VSS      VSS      sky130_fd_pr__nfet_01v8     w=80  l=8 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1  $ half of 20x the ICTL diode
XMTAILB TAIL    TAILGATE VSS      VSS      sky130_fd_pr__nfet_01v8     w=80  l=8 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1  $ half of 20x the ICTL diode
XMREF   TAILGATE TAILGATE VSS     VSS      sky130_fd_pr__nfet_01v8     w=8   l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1    $ ICTL diode, L=8 for matching

.ends vga_core
