# loop: the reference spur rose with the stronger proportional path

What was seen: the whole transistor loop at tt, N = 16, after the proportional-path fix
(notes/ring-proportional-path.md; scratch run of bench/loop.py, 2026-12-20) settled with a steady
phase offset of -5.6 ps (FB ahead of REF) and a reference spur of -35.2 dBc over 32 cycles after lock,
against -45.9 dBc before the fix.
Cause: with the main pump at CPC = 16 carrying only 6 uA, a 5.6 ps offset cancels about 8 nA of net
current onto VCTRL (inferred as I_CP1 x offset / T_REF; the leakage of the devices on VCTRL was not
measured on its own); over that
offset the resistor pump leaves I_CP2 x 5.6 ps on VBP every cycle, which decays with C2/gm_b = 130 ps,
well inside a reference period. The same offset costs 11 dB more now because the resistor pump is 1.25x
larger and its kick now moves the ring with 0.7 K_V instead of 0.25 K_V.
In the sign-off run of 2026-12-21 (commit 08a3af1) the loop bench, which now stops at the lock flag,
prints -36.4 dBc over the 32 cycles that set it (still settling by a few ps).
Fix: open. The spur row is judged by the settle bench (a later issue); ways: more main-pump current with
C1 scaled alike (the offset falls with I_CP1), less leakage on VCTRL, or a larger C2 where the loop's
phase margin allows.
