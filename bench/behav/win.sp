* Stand-in of win (behavioural, XSPICE): window t_win, loss threshold 3*t_win, injection gates.
* Flags are latched on REF's falling edge (mid-cycle, after the edge's pulses) and held.
.subckt win REF UP DN EN INW OUTL SPU SPD VDD VSS
.param twin=50p
aad [REF UP DN EN] [r u d e] win_adc
ainv1 u un win_inv
ainv2 d dn win_inv
ainv3 r rn win_inv
aa1 [u dn] a_up win_and
aa2 [d un] a_dn win_and
ad1 a_up a_upd win_dly1
ad2 a_dn a_dnd win_dly1
as1 [a_up a_upd] spu_d win_and
as2 [a_dn a_dnd] spd_d win_and
ax [u d] x win_xor
ax1 x xd1 win_dly1
ax3 x xd3 win_dly3
aw1 [x xd1] w1 win_and
aw3 [x xd3] w3 win_and
* clear pulse just after REF falls
arn rn rnd win_dly1
aclr [rn rnd_n] clr win_and
arni rnd rnd_n win_inv1
azero zero win_zero
al1 zero zero w1 clr w1q null win_latch
al3 zero zero w3 clr w3q null win_latch
alu zero zero u clr useen null win_latch
ald zero zero d clr dseen null win_latch
aw1n w1q w1qn win_inv1
ain [useen dseen w1qn e] inw_d win_and
aot [w3q e] outl_d win_and
afi inw_d rn null null inwq null win_ff
afo outl_d rn null null outlq null win_ff
ada [inwq outlq spu_d spd_d] [INW OUTL SPU SPD] win_dac
.model win_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
.model win_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=8p t_fall=8p)
.model win_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model win_inv1 d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model win_and d_and(rise_delay=1e-13 fall_delay=1e-13)
.model win_xor d_xor(rise_delay=1e-13 fall_delay=1e-13)
.model win_dly1 d_buffer(rise_delay={twin} fall_delay={twin})
.model win_dly3 d_buffer(rise_delay={3*twin} fall_delay={3*twin})
.model win_zero d_pulldown(load=0)
.model win_latch d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13)
.model win_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.ends win
