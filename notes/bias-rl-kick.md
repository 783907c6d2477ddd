# bias: the fast clamp's reference RL jumped at the div bench's start

What failed: with the proportional clamps the div bench's run at the fast clamp (100 uA pulled
out of VCTRL, uic from bias's operating point at 0.16 V) ended with VCTRL at 0.187 V at tt, not
at the clamp's 0.137 V, and the bench took the ring's highest reachable frequency there (8.274
against 8.376 GHz in sign-off run S4; ff 13.49 against 13.64), so it tested the divider lower
than the ring can run (`signoff sim signoff/godwit.toml div --corner C --out
build/signoff/bias.div.C`, 2026-12-21, on the first build of the proportional clamps, not
committed; the row divider was met).

Cause: RL is a 0.5 Mohm node (the divider on an nmos_lvt diode) with only its wiring on it. At
the uic start the fast pair's gate charge (8 fins) is out of step with the ICs and lifted RL from
0.141 to 0.300 V; it recovered over about 1 ns, and meanwhile the clamp held VCTRL up near it.

Fix: Crf, 20 fF x cscale from RL to VSS (e8ba41c). Same deck rerun (scratch): RL stays at
0.143..0.144 V and VCTRL reaches 0.141 V within 0.4 ns; the bench's run at tt then read VCTRL
0.143 V and 8.368 GHz (ss: 0.129 V, 5.196 GHz; S4 8.376 and 5.197).
