* Stand-in of div (behavioural): XSPICE frequency divider by the deck's .param ndiv. The N pins
* are not read by this stand-in (the transistor cell decodes them).
.subckt div CK N0 N1 N2 N3 N4 FB VDD VSS
aad [CK] [ckd] div_adc
adv ckd fbd div_fdiv
ada [fbd] [FB] div_dac
.model div_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
.model div_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.model div_fdiv d_fdiv(div_factor={ndiv} high_cycles={floor(ndiv/2)} i_count=0 rise_delay=20p fall_delay=20p)
.ends div
