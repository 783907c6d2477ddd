* Stand-in of ring (behavioural): a quadrature oscillator whose frequency is the band's
* preset frequency times (1 + K_V/f (V_PRE - VBP)); K_V/f = 4.7 /V as the tt ring bench gives. Amplitude is held by a soft limiter.
.subckt ring VBP VBN B0 B1 B2 OP ON VDD VSS
.param vpre=0.2437 kvrel=4.7 f0=2.5125e9 r=1.133
Bband b 0 V = (v(B0)>vdd/2) + 2*(v(B1)>vdd/2) + 4*(v(B2)>vdd/2)
Bf f 0 V = max(0.2e9, f0*pow(r, v(b))*(1 + kvrel*(vpre - v(VBP))))
* x' = -w y + a(1-x^2-y^2) x ; y' = w x + a(1-x^2-y^2) y   (time in ns units: C = 1n)
Bx 0 x I = 1e-9*(-6.2831853*v(f)*v(y) + 1e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
By 0 y I = 1e-9*( 6.2831853*v(f)*v(x) + 1e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
Cx x 0 1n
Cy y 0 1n
.ic v(x)=1 v(y)=0
Bop OP 0 V = (vdd + v(VBP))/2 + (vdd - v(VBP))/2*tanh(3*v(x))
Bon ON 0 V = (vdd + v(VBP))/2 - (vdd - v(VBP))/2*tanh(3*v(x))
.ends ring
