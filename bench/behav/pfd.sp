* Stand-in of pfd (behavioural; not a product cell): two XSPICE D flip-flops and a reset AND.
.subckt pfd REF FB EN UP UPB DN DNB VDD VSS
.param trst=30p
aad [REF FB EN] [r f e] pfd_adc
aone one pfd_one
aen e en_n pfd_inv
aupf one r null rst upd null pfd_dff
adnf one f null rst dnd null pfd_dff
aand [upd dnd] both pfd_and_rst
aor [both en_n] rst pfd_or
ainv1 upd upn pfd_inv
ainv2 dnd dnn pfd_inv
ada [upd upn dnd dnn] [UP UPB DN DNB] pfd_dac
.model pfd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=8p t_fall=8p)
.model pfd_one d_pullup(load=0)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model pfd_and_rst d_and(rise_delay={trst} fall_delay=1p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.ends pfd
