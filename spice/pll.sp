* pll: the whole loop, blocks wired (not a listed cell)
.subckt pll REF N0 N1 N2 N3 N4 B0 B1 B2 CPC0 CPC1 CPC2 CPC3 CPC4 CPC5
+ PRESET PFD_EN FL_EN BIAS_EN CKOUT FB INW OUTL VCTRL VBP VDD VSS
xpfd  REF FB PFD_EN UP UPB DN DNB VDD VSS pfd
xcp   UP UPB DN DNB CPC0 CPC1 CPC2 CPC3 CPC4 CPC5 VBN VCTRL VBP VDD VSS cp
xlf   VCTRL VBP PRESET VDD VSS lf
xbias VCTRL BIAS_EN VBP VBN VDD VSS bias
xring VBP VBN B0 B1 B2 OP ON VDD VSS ring
* obuf #1 drives the link clock; obuf #2 clocks the divider (both load the ring alike)
xob1  OP ON CKOUT VDD VSS obuf
xob2  OP ON CKDIV VDD VSS obuf
xdiv  CKDIV N0 N1 N2 N3 N4 FB VDD VSS div
xwin  REF UP DN PFD_EN INW OUTL SPU SPD VDD VSS win
xil   SPU SPD FL_EN VBP VBN VCTRL VDD VSS ilock
* wiring between blocks
Cw_up    UP    0 {cwire}
Cw_upb   UPB   0 {cwire}
Cw_dn    DN    0 {cwire}
Cw_dnb   DNB   0 {cwire}
Cw_vbn   VBN   0 {cwire}
Cw_vctrl VCTRL 0 {cwire}
Cw_vbp   VBP   0 {cwire}
Cw_op    OP    0 {cwire}
Cw_on    ON    0 {cwire}
Cw_ckdiv CKDIV 0 {cwire}
Cw_fb    FB    0 {cwire}
Cw_spu   SPU   0 {cwire}
Cw_spd   SPD   0 {cwire}
Cw_ckout CKOUT 0 {cwire}
.ends pll
