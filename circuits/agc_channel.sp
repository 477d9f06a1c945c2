* ==============================================================================
* agc_channel.sp       AGC channel top level
* ==============================================================================

.subckt agc_channel VDD VSS VMID INP INN OUTP OUTN IREF MODE1 MODE0 GAIN1 GAIN0 PD

* signal path
Xvga   INP INN OUTP OUTN VMID ictl VDD VSS vga

* control loop
Xed    OUTP OUTN VMID ibed ied MODE1 MODE0 PD VDD VSS envelope_detector
Xgc    ied IREF iscl ibgc MODE1 MODE0 PD igain VDD VSS gain_computer
Xmg    igain imax ictl VDD VSS max_gain

* bias
Xbias  VDD VSS imax iscl ibed ibgc GAIN1 GAIN0 PD bias

* wire loads
Cw_ictl   ictl   VSS 5f
Cw_ied    ied    VSS 5f
Cw_igain  igain  VSS 3f
Cw_imax   imax   VSS 8f
Cw_iscl   iscl   VSS 8f
Cw_ibed   ibed   VSS 8f
Cw_ibgc   ibgc   VSS 8f

.ends agc_channel
