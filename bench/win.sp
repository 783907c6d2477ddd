win bench: t_win, t_lol, injection widths and held flags (design review, findings F5 and R6)
Vdd vdd 0 {vdd}
* win on its own supply, for its power
Vdw vdw 0 {vdd}
* ---- drive: ideal edges (inverted) through a kit inverter each, as signoff supplies the kit cells
* REF: 250 MHz, rising R0..R4 at 1..17 ns; one fall before R0, so the registers start from EN = 0
Vrs refn 0 pwl(0 0 190p 0 210p {vdd} 990p {vdd} 1010p 0 2990p 0 3010p {vdd} 4990p {vdd}) r=990p
* FB: error 0, +100, -100, +200 ps at R0..R3, then 0; it falls with REF, sharing the fine steps
Vfs fbn 0 pwl(0 {vdd} 990p {vdd} 1010p 0 2990p 0 3010p {vdd}
+ 5090p {vdd} 5110p 0 6990p 0 7010p {vdd} 8890p {vdd} 8910p 0 10990p 0 11010p {vdd}
+ 13190p {vdd} 13210p 0 14990p 0 15010p {vdd} 16990p {vdd} 17010p 0 18990p 0 19010p {vdd})
* PFD_EN: on before R0; off 60 ps after R4, as the REF-clocked logic sets it
Ven en 0 pwl(0 0 500p 0 510p {vdd} 17060p {vdd} 17070p 0)
Vhi hi 0 {vdd}
* VCTRL and VBP at the preset level, VBN as bias makes it there (within 21 mV at every corner).
* With lf and bias in the deck instead: t_win, t_lol within 0.1 ps, injection widths within 1 ps.
Vct vctrl 0 0.24
Vbp vbp 0 0.24
Vbn vbn 0 0.39
* REF drives pfd, win and the lock detector's clock
xr 0 vdd refn ref INVx2_ASAP7_75t_R
xf 0 vdd fbn fb INVx1_ASAP7_75t_R
* ---- the previous block and the pumps it drives (CPC = 16)
xp ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb 0 0 0 0 hi 0 vbn vctrl vbp vdd 0 cp
* ---- the cell
Xw ref up dn en inw outl spu spd vdw 0 win
* ---- loads: ilock (fast lock on), the lock detector's first flip-flops
xil spu spd hi vbp vbn vctrl vdd 0 ilock
xdi 0 vdd ref inw qi DFFHQNx1_ASAP7_75t_R
xdo 0 vdd ref outl qo DFFHQNx1_ASAP7_75t_R
* ---- wiring between blocks
Cw_ref ref 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_en en 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_spu spu 0 {cwire}
Cw_spd spd 0 {cwire}
Cw_inw inw 0 {cwire}
Cw_outl outl 0 {cwire}
* pump and ilock bias nodes near their operating point; uic: the dynamic nodes have none (pfd at ff)
* uic takes a capacitor's starting voltage against 0 V, so nodes with a capacitor to VDD get V - vdd
.ic v(xil.vbps)={0.24-vdd} v(xcp.vbps)={0.24-vdd} v(xil.vbi)=0.39
+ v(xcp.vr1)={0.24-vdd} v(xcp.vr2)={0.24-vdd} v(xil.vpl)={0.37-vdd}
+ v(xcp.vpc)=0.45 v(xcp.vpcz)={0.45-vdd} v(xcp.vpb2)=0.39 v(xcp.vpbz)={0.39-vdd}
* chgtol: the default 1e-14 C exceeds a fin's whole gate charge, so the step ran unchecked into
* edges and stopped on "timestep too small"; at 1e-18 C the truncation error sets the step.
.option method=trap chgtol=1e-18
.control
* max step 10 ps: at 25 ps the run at ff stopped on "timestep too small" at 13.2 ns, in the REF
* buffer, once cp's reference chain and replica amplifier had more fins (notes/win-ff-timestep.md)
tran 1.5p 19600p 0 10p uic
let vh = v(vdd)[0]/2
let sp = (v(spu) gt vh) + (v(spd) gt vh)
* REF rising edges at the cell, R1..R4
meas tran r1 WHEN v(ref)=$&vh RISE=1 TD=4500p
meas tran r2 WHEN v(ref)=$&vh RISE=1 TD=8500p
meas tran r3 WHEN v(ref)=$&vh RISE=1 TD=12500p
meas tran r4 WHEN v(ref)=$&vh RISE=1 TD=16500p
let a1 = r1 + 100p
let a2 = r2 + 100p
let a3 = r3 + 100p
let a4 = r4 + 100p
let d1 = r1 + 1n
let d2 = r2 + 1n
let d3 = r3 + 1n
let d4 = r4 + 1n
* each case's flags 100 ps after the next REF rising edge; the flip-flops' capture 1 ns after it
meas tran inw_0 FIND v(inw) AT=$&a1
meas tran outl_0 FIND v(outl) AT=$&a1
meas tran qi_0 FIND v(qi) AT=$&d1
meas tran qo_0 FIND v(qo) AT=$&d1
meas tran inw_100 FIND v(inw) AT=$&a2
meas tran outl_100 FIND v(outl) AT=$&a2
meas tran qi_100 FIND v(qi) AT=$&d2
meas tran qo_100 FIND v(qo) AT=$&d2
meas tran inw_m100 FIND v(inw) AT=$&a3
meas tran outl_m100 FIND v(outl) AT=$&a3
meas tran qi_m100 FIND v(qi) AT=$&d3
meas tran qo_m100 FIND v(qo) AT=$&d3
meas tran inw_200 FIND v(inw) AT=$&a4
meas tran outl_200 FIND v(outl) AT=$&a4
meas tran qi_200 FIND v(qi) AT=$&d4
meas tran qo_200 FIND v(qo) AT=$&d4
* EN = 0: 500 ps after the next REF falling edge
meas tran inw_en0 FIND v(inw) AT=19500p
meas tran outl_en0 FIND v(outl) AT=19500p
* held levels over a whole REF period, across its rising edge
meas tran inw_hold_v MIN v(inw) from=3300p to=6990p
meas tran outl_hold_v MIN v(outl) from=15300p to=18990p
meas tran inw_low_max_v MAX v(inw) from=7300p to=14990p
meas tran outl_low_max_v MAX v(outl) from=3300p to=14990p
* REF falling to INW (case 0) and to OUTL (case +200)
meas tran tqi TRIG v(ref) VAL=$&vh FALL=1 TD=2500p TARG v(inw) VAL=$&vh RISE=1 TD=2900p
meas tran tqo TRIG v(ref) VAL=$&vh FALL=1 TD=14500p TARG v(outl) VAL=$&vh RISE=1 TD=14900p
* injection widths (SPD at -100 ps), UP width, delay cells, power
meas tran spw_0 INTEG sp from=500p to=1900p
meas tran spw_100 TRIG v(spu) VAL=$&vh RISE=1 TD=4500p TARG v(spu) VAL=$&vh FALL=1 TD=4500p
meas tran spw_m100 TRIG v(spd) VAL=$&vh RISE=1 TD=8500p TARG v(spd) VAL=$&vh FALL=1 TD=8500p
meas tran spw_200 TRIG v(spu) VAL=$&vh RISE=1 TD=12500p TARG v(spu) VAL=$&vh FALL=1 TD=12500p
meas tran upw_0 TRIG v(up) VAL=$&vh RISE=1 TD=500p TARG v(up) VAL=$&vh FALL=1 TD=500p
meas tran tw TRIG v(xw.xb) VAL=$&vh FALL=1 TD=4500p TARG v(xw.t1) VAL=$&vh RISE=1 TD=4500p
meas tran tl TRIG v(xw.xb) VAL=$&vh FALL=1 TD=12500p TARG v(xw.t3) VAL=$&vh RISE=1 TD=12500p
meas tran iw AVG i(vdw) from=1000p to=17000p
let t_win_ps = tw*1e12
let t_lol_ps = tl*1e12
echo t_win_ps = $&t_win_ps
echo t_lol_ps = $&t_lol_ps
let x = spw_0*1e12
echo spu_ps_at_0 = $&x
let x = spw_100*1e12
echo spu_ps_at_100 = $&x
let x = spw_m100*1e12
echo spu_ps_at_m100 = $&x
let x = spw_200*1e12
echo spu_ps_at_200 = $&x
let t_win_spu_ps = 100 - spw_100*1e12
echo t_win_spu_ps = $&t_win_spu_ps
let x = upw_0*1e12
echo up_ps_at_0 = $&x
let x = inw_0 gt vh
echo inw_after_rise_0 = $&x
let x = outl_0 gt vh
echo outl_after_rise_0 = $&x
let x = qi_0 lt vh
echo inw_ff_0 = $&x
let x = qo_0 lt vh
echo outl_ff_0 = $&x
let x = inw_100 gt vh
echo inw_after_rise_100 = $&x
let x = outl_100 gt vh
echo outl_after_rise_100 = $&x
let x = qi_100 lt vh
echo inw_ff_100 = $&x
let x = qo_100 lt vh
echo outl_ff_100 = $&x
let x = inw_m100 gt vh
echo inw_after_rise_m100 = $&x
let x = outl_m100 gt vh
echo outl_after_rise_m100 = $&x
let x = qi_m100 lt vh
echo inw_ff_m100 = $&x
let x = qo_m100 lt vh
echo outl_ff_m100 = $&x
let x = inw_200 gt vh
echo inw_after_rise_200 = $&x
let x = outl_200 gt vh
echo outl_after_rise_200 = $&x
let x = qi_200 lt vh
echo inw_ff_200 = $&x
let x = qo_200 lt vh
echo outl_ff_200 = $&x
let x = inw_en0 gt vh
echo inw_at_en0 = $&x
let x = outl_en0 gt vh
echo outl_at_en0 = $&x
let x = tqi*1e12
echo tcq_inw_ps = $&x
let x = tqo*1e12
echo tcq_outl_ps = $&x
let x = -iw*v(vdd)[0]*1e6
echo power_win_uw = $&x
.endc
.end
