cp_match: up/down matching of both pumps over the usable VCTRL = VBP range (design review, F8)
* Godwit-clock, plain ngspice deck. Run it in a folder that holds two files:
*   header.spice  - the corner header (models, .temp, params vdd rscale cscale cwire)
*   netlist.spice - the cp cell (spice/cp.sp), and the bias cell once it is wired in
* e.g.  cp <corner header> header.spice; cp spice/cp.sp netlist.spice; ngspice -b cp_match.sp
* VBN is a DC source of 0.45 V standing in for the bias cell (about 2I_D = 115 uA at tt).
* VCTRL and VBP are ideal sources at the same voltage, stepped over 0.15 V .. VDD - 0.22 V.
* Per point, five short transients, each from the idle (balanced) operating point, one pulse each:
*   UP alone 100 ps, UP alone 50 ps, DN alone 100 ps, DN alone 50 ps, UP and DN together 30 ps.
* I_up = (Q100 - Q50)/50 ps (edge charges cancel), likewise I_dn; eps = (I_dn - I_up)/mean, the
* net sourcing error. q = net charge of the 30 ps pulse pair / mean current (ps; includes injection).
* dt_eff_ps = |eps2 - eps1| * 30 ps (F8 budget 4 ps); dt_eff_q_ps = |q2 - q1| (direct).
.include header.spice
.include netlist.spice
.param vfrac=0 cpcv=16 au=0 ad=0 wu=100p wd=100p
.param b0={floor(cpcv/1)-2*floor(cpcv/2)} b1={floor(cpcv/2)-2*floor(cpcv/4)}
.param b2={floor(cpcv/4)-2*floor(cpcv/8)} b3={floor(cpcv/8)-2*floor(cpcv/16)}
.param b4={floor(cpcv/16)-2*floor(cpcv/32)} b5={floor(cpcv/32)-2*floor(cpcv/64)}
Vdd vdd 0 {vdd}
Vbn vbn 0 0.45
Vvc vctrl 0 {0.15 + vfrac*(vdd - 0.22 - 0.15)}
Vvb vbp 0 {0.15 + vfrac*(vdd - 0.22 - 0.15)}
Vc0 c0 0 {b0*vdd}
Vc1 c1 0 {b1*vdd}
Vc2 c2 0 {b2*vdd}
Vc3 c3 0 {b3*vdd}
Vc4 c4 0 {b4*vdd}
Vc5 c5 0 {b5*vdd}
* one pulse pair a run, 1 ns after the start from the idle (balanced) operating point
Vup up 0 pwl(0 0 1000p 0 1010p {au*vdd} {1010p+wu} {au*vdd} {1020p+wu} 0)
Vupb upb 0 pwl(0 {vdd} 1000p {vdd} 1010p {vdd-au*vdd} {1010p+wu} {vdd-au*vdd} {1020p+wu} {vdd})
Vdn dn 0 pwl(0 0 1000p 0 1010p {ad*vdd} {1010p+wd} {ad*vdd} {1020p+wd} 0)
Vdnb dnb 0 pwl(0 {vdd} 1000p {vdd} 1010p {vdd-ad*vdd} {1010p+wd} {vdd-ad*vdd} {1020p+wd} {vdd})
Xcp up upb dn dnb c0 c1 c2 c3 c4 c5 vbn vctrl vbp vdd 0 cp
.option method=trap
.control
foreach f 0 0.333 0.667 1
  alterparam vfrac = $f
  alterparam au = 1
  alterparam ad = 0
  alterparam wu = 100p
  alterparam wd = 100p
  reset
  tran 1p 3000p
  meas tran q1u1 INTEG i(vvc) from=900p to=3000p
  set s_q1u1 = $&q1u1
  meas tran q2u1 INTEG i(vvb) from=900p to=3000p
  set s_q2u1 = $&q2u1
  alterparam au = 1
  alterparam ad = 0
  alterparam wu = 50p
  alterparam wd = 100p
  reset
  tran 1p 3000p
  meas tran q1u2 INTEG i(vvc) from=900p to=3000p
  set s_q1u2 = $&q1u2
  meas tran q2u2 INTEG i(vvb) from=900p to=3000p
  set s_q2u2 = $&q2u2
  alterparam au = 0
  alterparam ad = 1
  alterparam wu = 100p
  alterparam wd = 100p
  reset
  tran 1p 3000p
  meas tran q1d1 INTEG i(vvc) from=900p to=3000p
  set s_q1d1 = $&q1d1
  meas tran q2d1 INTEG i(vvb) from=900p to=3000p
  set s_q2d1 = $&q2d1
  alterparam au = 0
  alterparam ad = 1
  alterparam wu = 100p
  alterparam wd = 50p
  reset
  tran 1p 3000p
  meas tran q1d2 INTEG i(vvc) from=900p to=3000p
  set s_q1d2 = $&q1d2
  meas tran q2d2 INTEG i(vvb) from=900p to=3000p
  set s_q2d2 = $&q2d2
  alterparam au = 1
  alterparam ad = 1
  alterparam wu = 30p
  alterparam wd = 30p
  reset
  tran 1p 3000p
  meas tran q1l INTEG i(vvc) from=900p to=3000p
  set s_q1l = $&q1l
  meas tran q2l INTEG i(vvb) from=900p to=3000p
  set s_q2l = $&q2l
  meas tran pavg AVG i(vdd) from=0 to=900p
  set s_pavg = $&pavg
  let vc = v(vctrl)[0]
  let vd = v(vdd)[0]
  * charges are sourced into VCTRL / VBP when positive (the source's current flows + to - inside it)
  let q1u1 = $s_q1u1
  let q1u2 = $s_q1u2
  let q1d1 = $s_q1d1
  let q1d2 = $s_q1d2
  let q2u1 = $s_q2u1
  let q2u2 = $s_q2u2
  let q2d1 = $s_q2d1
  let q2d2 = $s_q2d2
  let q1l = $s_q1l
  let q2l = $s_q2l
  let pavg = $s_pavg
  let iup1 = -(q1u1 - q1u2)/50e-12
  let idn1 = (q1d1 - q1d2)/50e-12
  let iup2 = -(q2u1 - q2u2)/50e-12
  let idn2 = (q2d1 - q2d2)/50e-12
  let im1 = (iup1 + idn1)/2
  let im2 = (iup2 + idn2)/2
  let eps1 = (idn1 - iup1)/im1
  let eps2 = (idn2 - iup2)/im2
  let qq1 = q1l/im1*1e12
  let qq2 = q2l/im2*1e12
  let dte = abs(eps2 - eps1)*30
  let dtq = abs(qq2 - qq1)
  let iup1u = iup1*1e6
  let idn1u = idn1*1e6
  let iup2u = iup2*1e6
  let idn2u = idn2*1e6
  let e1p = eps1*100
  let e2p = eps2*100
  let pw = -pavg*vd*1e6
  echo vctrl = $&vc
  echo i_up1_ua = $&iup1u
  echo i_dn1_ua = $&idn1u
  echo eps1_pct = $&e1p
  echo i_up2_ua = $&iup2u
  echo i_dn2_ua = $&idn2u
  echo eps2_pct = $&e2p
  echo q1_ps = $&qq1
  echo q2_ps = $&qq2
  echo dt_eff_ps = $&dte
  echo dt_eff_q_ps = $&dtq
  echo power_idle_uw = $&pw
end
.endc
.end
