* Stand-in of ilock (behavioural): I_LOCK onto VCTRL, I_LOCK2 into VBP, gated by FL_EN.
.subckt ilock SPU SPD FL_EN VBP VBN VCTRL VDD VSS
.param i2d=73u k1=0.0833 k2=0.667
Bi1 0 VCTRL I = (v(FL_EN)>vdd/2)*k1*i2d*(v(SPD)-v(SPU))/vdd
Bi2 0 VBP   I = (v(FL_EN)>vdd/2)*k2*i2d*(v(SPD)-v(SPU))/vdd
.ends ilock
