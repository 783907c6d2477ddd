* Stand-in of lf (behavioural preset): C1, C2 as in the cell; preset as an ideal switch to V_PRE.
.subckt lf VCTRL VBP PRESET VDD VSS
.param c1=1.2p vpre=0.2437
C1 VCTRL VSS {c1*cscale}
C2 VBP VSS {c1/20*cscale}
Vpre pre VSS {vpre}
S1 VCTRL pre PRESET VSS lf_sw
.model lf_sw sw(vt={vdd/2} vh=0.01 ron=500 roff=1e12)
.ends lf
