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

## Settle bench, row spur (attempt 2, 2026-12-21)

Seen: S2 read -34.2 dBc at ss (missed, limit -35), -47.1 at tt, -50.1 at ss_cold.
Leakage onto VCTRL at ss, V_PRE 0.225 V, pumps idle (scratch .op of bias, cp, ilock and lf,
VCTRL held by a source, S2's cells, 2026-12-21): 61 nA into VCTRL, of which 48 nA from the fast
clamp's off pmos_lvt (Nlc, 12 fins), 17 nA from ilock, -11 nA from the slow clamp's nmos_lvt.
Change: Nlc made pmos_rvt (13 nA in all; the clamp still sources >= 206 uA and holds 100 uA within
2 mV of its old level at every corner). The settling run's static offset at ss went from +10.5 ps
to -11.7 ps (tt -8.6, ff -5.9 ps): leakage no longer sets it; a skew in the PFD or the pumps'
switching does (not found yet; the static_phase row's bench will measure it).
Second finding: the bench's offset-free run was not at the loop's rest. REF's source edge sat on
the free-running FB edge, so the PFD saw the REF buffer's delay (about -20 ps) and the loop was
still settling over the eight cycles the spur is taken from (errors -21 .. -12 .. -17 ps at ss,
-20 .. +4 .. -6 ps at tt; VBP's kick each cycle 6.2 mV at ss, 1.6 mV at tt). With Nlc rvt the
figure at ss read -31.6 dBc (`signoff sim signoff/godwit.toml settle --corner ss --at ndiv=16`,
2026-12-21), at tt -46.8, at ff -43.1.
Bench fix: a short pass measures the REF buffer's delay, and every whole-deck run places REF
so that the PFD sees the settling run's static offset plus the run's own offset (0, +-30 ps,
+-1 ns).
With REF placed at the rest offset the figure at ss read -30.9 dBc (`signoff sim
signoff/godwit.toml settle --corner ss --at ndiv=16`, 2026-12-21): the error started at -11.4 ps
and drifted to -18.5 ps over the ten cycles, VBP's kick 6.8 mV a cycle. So the spur at ss is the
loop's own at its offset, not the start.

## Attempt 3: the pumps' balance points (2026-12-21)

Scratch decks of pfd, cp, win, ilock, bias and lf at ss (VCTRL held at the lock level, CPC 25,
REF and FB through kit buffers, charge over four cycles): the main pump's net charge is zero at
a PFD error of -10.2 ps, the resistor pump's at +3.9 ps, so at rest the resistor pump leaves about
0.7 fC on VBP every cycle. The main pump's switches took the PFD's outputs directly, the resistor
pump's through local inverters. Tried: local inverters for the main pump's switches too
(branch exp-cpdrv, not kept). Settle bench, N = 16 (`signoff sim signoff/godwit.toml settle
--corner C --at ndiv=16`, that branch, 2026-12-21):

| corner | static offset, before / with drivers | spur, before / with drivers |
|---|---|---|
| tt | -8.7 / +5.2 ps | -46.8 / -48.7 dBc |
| ss | -11.4 / +9.5 ps | -30.9 / -32.5 dBc |
| ss_cold | -11.7 / +9.5 ps | -56.4 / -36.9 dBc |
| ff | -5.9 / -0.8 ps | -43.1 / -54.4 dBc |

The offset changed sign and the spur did not follow the balance points' gap: ss_cold lost 20 dB.
Not kept. Row spur stays missed at ss after three recorded attempts; the static phase error's
bench (next issue) will separate the PFD's, the switches' and the replica loops' shares.

## Attempt 4: matched switch drive in both pumps (K1), met (2026-12-21)

Cause named by the design review, section Review of the corners landing, K1: each pump's
complementary switches were driven one inverter apart (the PFD's flip-flop node against its
inverter), the main pump's in one order and the resistor pump's local inverters in the other, so
the main pump balanced near -10 ps and the resistor pump near +4 ps at ss, and at rest the resistor
pump left about 0.7 fC on VBP every cycle. Fix: one matched-complement generator each for UP and DN
drives the switches of both pumps (notes/cp-switch-skew.md). With it, and with the whole-deck runs
started from a settled point of their start pass rather than with uic (notes/settle-restart-uic.md,
notes/settle-spur-start.md), sign-off run S5 (`.ci/run` on a clean clone of 9718ade, 2026-12-21):

| corner | main / resistor pump balance (pump bench, CPC 16, ps) | static offset, settling run (ps) | spur (dBc) | S4 spur (dBc) |
|---|---|---|---|---|
| tt | +0.39 / -0.98 | -0.22 | -46.2 | -40.7 |
| ss | +0.50 / -1.24 | +1.68 | -37.9 | -30.8 |
| ss_cold | -0.19 / -1.73 | -1.62 | -71.5 | -48.9 |
| ff | +0.11 / -0.79 | +1.16 | -53.2 | -38.7 |

Row spur met at every corner; ss keeps the least margin (2.9 dB).
