* Stand-in of obuf (behavioural): a steep comparator to CMOS levels.
.subckt obuf INP INN OUT VDD VSS
Bo OUT VSS V = vdd/2*(1 + tanh(40*(v(INP) - v(INN))))
.ends obuf
