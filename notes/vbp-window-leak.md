# bias: the VBP window's clamp devices leaked into VBP at ss

What failed (scratch DC and .ac of bias alone, ss, V_PRE, 2026-12-21): with a pmos_lvt low-side
device VBP sat 35 mV above its replica (0.256 against 0.221 V), the device sourcing 8.8 uA. With it
made rvt, the high side still nmos_lvt, gm_b read +7 % against the first cut (0.324 against 0.302 mS),
half from each side.

Cause: a ratio comparator's output does not reach the rail inside the window, since its pull-up
runs in triode: ZL sat 0.10..0.13 V under VDD and ZH 0.05 V over VSS. At 125 C an lvt device of 80
to 128 fins conducts microamps at that gate drive, and the current follows VBP (a conductance).

Fix: rvt clamp devices on both sides (nmos_rvt 160 fins: >= 1 mA at ss_cold with ZH = 0.5 V; pmos_rvt
80 fins: ~0.9 mA at VDD - VBP = 0.2 V, ss), the low side tripping at 2 j(X) + I_RH. gm_b now +2 % at
ss and < 0.2 % at tt, ss_cold, ff; clamp current inside the window <= 0.8 uA at the replica level and
<= 2.9 uA at half an edge (ss). A low side tripping at 1.5 j(X) + 0.67 I_RH (-0.1 V at V_PRE) cost
+9.6 % of gm_b at ss and was not kept.
