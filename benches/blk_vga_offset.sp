blk_vga_offset: output DC offset of the VGA at maximum gain
* ------------------------------------------------------------------------------
* blk_vga_offset.sp    VGA output offset, inputs at VMID
* ------------------------------------------------------------------------------

.include circuits/vga.sp
.include circuits/bias.sp

* ------------------------------------------------------------------------------
* Supplies, bias and inputs
* ------------------------------------------------------------------------------
* ICTL comes from IMAX, as at maximum gain in the channel. The input offset of
* the core times that gain is the output's DC offset, which the next stage's
* coupling must take.

Vdd     VDD   0    {vdd}
Vmid    VMID  0    {vdd/2}
XBIAS   VDD   0    IMAX   ISCL   IBED   IBGC   VDD    0      0      bias
XDISCL  ISCL  ISCL 0      0      sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDIBED  IBED  IBED 0      0      sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XDIBGC  IBGC  IBGC 0      0      sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1

Rmicp   VMID  INP  2.2k
Rmicn   VMID  INN  2.2k
XVGA    INP   INN  OUTP   OUTN   VMID   IMAX   VDD    0      vga
Coutp   OUTP  0    2p
Coutn   OUTN  0    2p

.control
set num_threads=1
let out_offset_mv = 1e9
op
if length(v(OUTP)) > 0
  let out_offset_mv = (v(OUTP) - v(OUTN))*1e3
end
echo "out_offset_mv = $&out_offset_mv"
.endc
.end
