* Stand-in of bias (behavioural): VBP follows VCTRL through 1/gm_b; VBN fixed; EN ignored.
.subckt bias VCTRL EN VBP VBN VDD VSS
.param gmb=0.465m vbn=0.36
Ef vf VSS VCTRL VSS 1
Rb vf VBP {1/gmb}
Vbn VBN VSS {vbn}
.ends bias
