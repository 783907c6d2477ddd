# ring and bias: the proportional path was weak and turned over for large DN kicks

What failed: the whole transistor loop at tt, N = 16 (scratch run of bench/loop.py, 2026-12-20)
acquired with a ringing phase error that decayed by only about 0.6 each half period and ended in a
limit cycle of about +-46 ps around the edge of the 50 ps window; at N = 8 it never settled (sign-off
run of 2026-12-20: VCTRL swinging 0.27..0.48 V, cycle slips). Design review finding R1.

Cause, measured (scratch decks: ring in band 3 with both obuf loads, VBP and VBN from sources, tt,
2026-12-20): with VBN held at the replica's value for VCTRL = 0.244 V, the ring moved by 5.7 GHz/V
for -50 mV on VBP and 1.9 GHz/V for +50 mV, and turned faster beyond +0.1 V, against K_V = 18 GHz/V
along VCTRL (where VBN follows). The tail, set by VBN through the slow replica amplifier, carried
most of the tuning; the resistor pump's kick on VBP alone moved only the loads, and a large DN kick
starved the loads' upper level, collapsed the swing and sped the ring up.

Fix: the ring's tail is split, 3 fins at VBN (the amplifier's trim) and 9 fins at VBF, a node the
ring makes from VBP itself (pmos_lvt 3 fins at VBP into an nmos_lvt 4-fin diode, l = 42n). VBF
follows VBP within the diode's own pole, so a kick on VBP moves the tail as VCTRL would. bias builds
the same VBF from VCTRL for its two replicas (so the amplifier never sees a kick, and replica 2 keeps
its 1/gm_b output), and cp and ilock mirror a reference with the same split (VBF from VBP through a
20 ns low-pass), so the pumps keep 2I_D's density. The generator follows the replica's VBN(VCTRL)
within -26..+13 mV over 0.17..0.46 V at tt, ss, ss_cold and ff (scratch DC sweeps, 2026-12-20).
The resistor pump is sized from the VBP-only gain: y = 10/12 (was 8/12), I_LOCK2 alike.

After the fix (same scratch decks, tt, 2026-12-20): band 3 at VCTRL = 0.244 V, VBP-only gain
13 GHz/V (0.7 K_V), monotonic from -0.2 to +0.2 V (5.94 to 1.81 GHz); band 0 at VCTRL = 0.30 V,
9.8 GHz/V, monotonic to +0.15 V. Whole transistor loop (bench/loop.py on the new cells, tt, scratch
runs of 2026-12-20, band and CPC from the tt table): N = 8 locks, lock flag 0.219 us after the PFD's
enable, 10.5 ps over the last 32 cycles; N = 16 locks, 0.231 us, 6.1 ps. The phase error now
overshoots once (N = 16: -1.89 ns, +0.50 ns, -0.15 ns, then settles).
Sign-off run of 2026-12-21 (make test on a clean clone of commit 08a3af1; the loop bench now stops
at the lock flag, band and CPC from the new tt table): N = 8 locks at 0.219 us, N = 16 at 0.235 us,
38.7 and 42.6 ps over the 32 cycles that set the flag (row locks_tt met); K_VBP at least 0.73 K_V in
every band at every corner.
Left: the VBP-only window ends at +0.15..+0.2 V, inside the kick that injection doubles at large
phase errors; the ring bench's VBP sweep and the settle bench's +-1 ns runs (a later issue) judge it.
