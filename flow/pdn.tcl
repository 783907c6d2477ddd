# Godwit-clock logic godwit_ctrl: supply grid (M1, M2 rails; M3 stripes; pins on M3)
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Minimum-width M3 stripes with one V2 at each rail crossing: every via is as wide as the metal
# above it, as the deck's V*.M*.AUX.2 rules ask. The platform's grid (M1-M2-M5-M6) breaks them
# at every crossing: V5 in a horizontal M6 stripe (V5.M6.AUX.2), V4 inside a 120 nm M5 stripe
# (V4.M5.AUX.2, with or without -cut_pitch), and a 24 nm M5 stripe needs an M4 area patch
# taller than its V3 (V3.M4.AUX.2).
define_pdn_grid -name {top} -voltage_domains {CORE} -pins {M3}
add_pdn_stripe -grid {top} -layer {M1} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_stripe -grid {top} -layer {M2} -width {0.018} -pitch {0.54} -offset {0} -followpins
# on M3 tracks, a VDD-VSS pair each 5.4 um as the platform's M5 pairs: at 1.08 um the V2 of the
# crossings leave detailed placement no site for the cells with M2 of their own (DFFASRHQNx1,
# FAx1, XNOR2x1, NAND3x2: DPL-0036)
add_pdn_stripe -grid {top} -layer {M3} -width {0.018} -spacing {0.162} -pitch {5.4} -offset {0.297}
add_pdn_connect -grid {top} -layers {M1 M2}
add_pdn_connect -grid {top} -layers {M2 M3}
