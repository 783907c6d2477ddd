win bench: t_win, t_lol and the injection widths (design review, finding F5)
* Godwit-clock. REF 250 MHz; UP/DN are PWL pulses as the PFD makes them: the leading one rises
* 15 ps after a REF rising edge (or the error earlier, when FB leads), both fall t_rst after the
* lagging one. One cycle per case; win samples on the REF falling edge, so the flags of the event at
* a REF rising edge are read just before the next REF rising edge.
* t_win_ps, t_lol_ps: delay of one and of three delay cells, from the delay line's input
* Xb = UP xnor DN falling to T1 / T3 rising (vdd/2), in the 100 ps and 200 ps cycles.
* t_win_spu_ps = 100 ps - SPU width at 100 ps: the window as the injection gate sees it.
* spu_ps_*: width of SPU + SPD above vdd/2.
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 1000p 10p 10p 1990p 4000p)
Ven en 0 pwl(0 0 1100p 0 1110p {vdd} 28900p {vdd} 28910p 0)
Vup up 0 pwl(0 0 5015p 0 5025p {vdd} 5045p {vdd} 5055p 0 9015p 0 9025p {vdd} 9145p {vdd} 9155p 0 13015p 0 13025p {vdd} 13175p {vdd} 13185p 0 17015p 0 17025p {vdd} 17075p {vdd} 17085p 0 21015p 0 21025p {vdd} 21045p {vdd} 21055p 0 25015p 0 25025p {vdd} 25245p {vdd} 25255p 0)
Vdn dn 0 pwl(0 0 5015p 0 5025p {vdd} 5045p {vdd} 5055p 0 9115p 0 9125p {vdd} 9145p {vdd} 9155p 0 13115p 0 13125p {vdd} 13175p {vdd} 13185p 0 17015p 0 17025p {vdd} 17075p {vdd} 17085p 0 20915p 0 20925p {vdd} 21045p {vdd} 21055p 0 25215p 0 25225p {vdd} 25245p {vdd} 25255p 0)
Xw ref up dn en inw outl spu spd vdd 0 win
* loads: controller inputs and the ilock switch gates
Ci inw 0 1f
Co outl 0 1f
Cu spu 0 2f
Cd spd 0 2f
.option method=trap
.control
tran 1.5p 32900p uic
let vh = v(vdd)[0]/2
let sp = (v(spu) gt vh) + (v(spd) gt vh)

meas tran inw_0 FIND v(inw) AT=8800.0p
meas tran outl_0 FIND v(outl) AT=8800.0p
meas tran spw_0 INTEG sp from=4400.0p to=5900.0p
meas tran inw_100 FIND v(inw) AT=12800.0p
meas tran outl_100 FIND v(outl) AT=12800.0p
meas tran spw_100 INTEG sp from=8400.0p to=9900.0p
meas tran inw_100_trst60 FIND v(inw) AT=16800.0p
meas tran outl_100_trst60 FIND v(outl) AT=16800.0p
meas tran spw_100_trst60 INTEG sp from=12400.0p to=13900.0p
meas tran inw_0_trst60 FIND v(inw) AT=20800.0p
meas tran outl_0_trst60 FIND v(outl) AT=20800.0p
meas tran spw_0_trst60 INTEG sp from=16400.0p to=17900.0p
meas tran inw_m100 FIND v(inw) AT=24800.0p
meas tran outl_m100 FIND v(outl) AT=24800.0p
meas tran spw_m100 INTEG sp from=20400.0p to=21900.0p
meas tran inw_200 FIND v(inw) AT=28800.0p
meas tran outl_200 FIND v(outl) AT=28800.0p
meas tran spw_200 INTEG sp from=24400.0p to=25900.0p
meas tran inw_en0 FIND v(inw) AT=32800.0p
meas tran outl_en0 FIND v(outl) AT=32800.0p
meas tran tw TRIG v(xw.xb) VAL=$&vh FALL=1 TD=9000.0p TARG v(xw.t1) VAL=$&vh RISE=1 TD=9000.0p
meas tran tl TRIG v(xw.xb) VAL=$&vh FALL=1 TD=25000.0p TARG v(xw.t3) VAL=$&vh RISE=1 TD=25000.0p
let t_win_ps = tw*1e12
let t_lol_ps = tl*1e12
echo t_win_ps = $&t_win_ps
echo t_lol_ps = $&t_lol_ps
let x = spw_0*1e12
echo spu_ps_at_0 = $&x
let x = spw_100*1e12
echo spu_ps_at_100 = $&x
let x = spw_100_trst60*1e12
echo spu_ps_at_100_trst60 = $&x
let x = spw_0_trst60*1e12
echo spu_ps_at_0_trst60 = $&x
let x = spw_m100*1e12
echo spu_ps_at_m100 = $&x
let x = spw_200*1e12
echo spu_ps_at_200 = $&x
let t_win_spu_ps = 100 - spw_100*1e12
echo t_win_spu_ps = $&t_win_spu_ps
let x = inw_0 gt vh
echo inw_at_0 = $&x
let x = outl_0 gt vh
echo outl_at_0 = $&x
let x = inw_100 gt vh
echo inw_at_100 = $&x
let x = outl_100 gt vh
echo outl_at_100 = $&x
let x = inw_100_trst60 gt vh
echo inw_at_100_trst60 = $&x
let x = outl_100_trst60 gt vh
echo outl_at_100_trst60 = $&x
let x = inw_0_trst60 gt vh
echo inw_at_0_trst60 = $&x
let x = outl_0_trst60 gt vh
echo outl_at_0_trst60 = $&x
let x = inw_m100 gt vh
echo inw_at_m100 = $&x
let x = outl_m100 gt vh
echo outl_at_m100 = $&x
let x = inw_200 gt vh
echo inw_at_200 = $&x
let x = outl_200 gt vh
echo outl_at_200 = $&x
let x = inw_en0 gt vh
echo inw_at_en0 = $&x
let x = outl_en0 gt vh
echo outl_at_en0 = $&x
.endc
.end
