# settle: the spur at tt read from a run off the loop's rest

What failed: row spur at tt, N = 16: -40.71 dBc in sign-off run S4, -34.53 dBc once the settle
bench's offset-free run starts at the loop's rest (`signoff sim signoff/godwit.toml settle
--corner tt --at ndiv=16`, 2026-12-21, the cells of this branch), against -35.

Cause (bench): the offset-free run replayed the trim pass's start state, in which VCTRL had just
been moved by the trim while VBN and the filters' low-passes still sat at the hold's level. Its
ring drifted as they settled, so the loop ran up to 12 ps off its rest (-9.5 ps) over the cycles
the spur is read from; nearer the resistor pump's own balance point its net charge a cycle is
smaller (the design review, section Review of the corners landing, K1), and so is the spur.
Phase error at the PFD, cycle by cycle (scratch runs of both benches' offset-free run at tt,
N = 16, band 5, CPC 15, from the same locked VCTRL 0.2391 V and rest -9 ps, 2026-12-21):

| bench | cells | errors, cycles 0..9 (ps) | spur (dBc) |
|---|---|---|---|
| before (replayed start, pre-roll 3.9 ns) | ilock before K5 | -8.9 -1.8 1.6 2.4 1.3 -0.8 -2.8 -4.3 -5.9 -6.7 | -40.63 |
| now (start 0.6 ns before the first edge) | ilock before K5 | -8.9 -5.7 -4.4 -4.9 -5.7 -6.1 -6.5 -7.3 -8.2 -8.7 | -34.82 |
| now | ilock now | -8.9 -6.0 -5.1 -5.6 -6.2 -6.5 -7.0 -7.8 -8.4 -8.8 | -34.44 |

The ring's period rises 3.6 ps and 1.3 ps in the two periods after each REF edge (VBP's kick),
with either ilock; the cell change moves the figure by 0.4 dB.

Fix: none in the bench beyond the start (runs now start from a point of the trimmed pass, where
the ring has run free for a few ns, 0.6 ns before their first edge). The row is the pumps' (K1,
matched switch drive).

Left: the figure still moves with the start by more than its margin. Bench runs of this branch
(`signoff sim signoff/godwit.toml settle --corner C --at ndiv=16`, 2026-12-21):

| corner | S4 | commit b74ef0f | commit 24c7801 |
|---|---|---|---|
| tt | -40.71 | -34.65 (one trim pass) | -34.61 (one pass) |
| ss | -30.84 | -32.43 (two passes, VCTRL 0.25672 V) | -35.07 (one pass, 0.25695 V) |
| ss_cold | -48.86 | - | -38.93 (one pass) |
| ff | -38.68 | -36.18 (one pass) | -36.20 (one pass) |

A spur read at the loop's rest needs the run started there: VBN and the filters' low-passes
settled at the trimmed VCTRL, which the 5.8 ns trim pass does not give (not done).

Then: the start settled and the run held on until the phase error stops drifting
(notes/settle-spur-at-rest.md).
