* Stand-in of cp (behavioural): main pump CPC*2I_D/K into VCTRL, resistor pump y*2I_D into VBP.
* UP sinks, DN sources (the ring is faster at lower VCTRL). 2I_D is a parameter here.
.subckt cp UP UPB DN DNB CPC0 CPC1 CPC2 CPC3 CPC4 CPC5 VBN VCTRL VBP VDD VSS
.param i2d=73u kdac=192 y=0.667
Bcpc code 0 V = (v(CPC0)>vdd/2) + 2*(v(CPC1)>vdd/2) + 4*(v(CPC2)>vdd/2)
+ + 8*(v(CPC3)>vdd/2) + 16*(v(CPC4)>vdd/2) + 32*(v(CPC5)>vdd/2)
Bmain 0 VCTRL I = v(code)*i2d/kdac*(v(DN)-v(UP))/vdd
Bres  0 VBP   I = y*i2d*(v(DN)-v(UP))/vdd
.ends cp
