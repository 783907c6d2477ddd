# Review table: findings F1..F9 of the design review

Each finding of the design review of the architecture, the fix the project carries, and the test
or run that shows the fix holds. A status names the run (command, corner, date) or says
'not yet run'. Runs named here are ngspice 45 on this machine's ASAP7 kit.

| id | finding | fix in the design | test or run that shows it | status |
|---|---|---|---|---|
| F1 | Injection onto C1 alone lowers ζ | `spice/ilock.sp` drives both VCTRL (I_LOCK = 2I_D/12, equal to the main pump at CPC = 16) and VBP (I_LOCK2 = the resistor pump's y·2I_D), so both paths scale by m ≈ 2 at N = 16 | model: ζ and fN while injecting at N = 8 and 16, every band, and the limit sum; transistors: lock transient with and without injection | transistor lock with injection, loop bench, tt, N = 16, sign-off run of 2026-12-20 (`make test` from `.ci/run` on a clean clone, commit b5f4bd3): injection cut 0.22 us and lock flag 0.32 us after the PFD's enable, 17.9 ps over the last 32 cycles; N = 8 at tt did not settle (signoff/pending). Model, and the transistor run without injection: not yet run |
| F2 | Lock detector counts when there are no pulses | `spice/win.sp`: EN = PFD_EN forces INW = OUTL = 0; INW needs both UP and DN pulsed | `bench/win.sp` prints INW and OUTL with EN low; logic bench (PFD off 300 cycles, long pull-in, LOL only from the locked state) | win cell part: win bench (`inw_en0`, `outl_en0`), every corner, sign-off run of 2026-12-20 (`make test` from `.ci/run` on a clean clone, commit b5f4bd3); logic bench: not yet run (the RTL is a later issue) |
| F3 | Divider slower than the ring can run | `spice/div.sp` TSPC 2/3 chain rated from the ring's lowest reachable frequency ÷1.1 to its highest ×1.1; VCTRL and VBP clamps bound the ring's reach | `div` bench (`bench/div.py`): measures the ring's reachable extremes at the corner and divides every N through output buffer #2 at ×1.1 and ÷1.1 | div bench, every corner, sign-off run of 2026-12-20 (`make test` from `.ci/run` on a clean clone, commit b5f4bd3): every N divides at 1.1x the highest reachable frequency (9.95, 6.42 and 15.5 GHz at tt, ss, ff); the runs at the lowest divided by 1.1 stop on 'timestep too small', so the row is open (signoff/pending) |
| F4 | Band plan and band search leave targets out of reach | `spice/ring.sp`: seven thermometer capacitors per switched node in geometric ratio, decoded from B[2:0]; V_PRE from `spice/lf.sp` | `ring` bench prints step ratios (`step_max`), `overlap_min_pct` and `preset_reach_pct`; `all_n` (model) and the logic bench's neighbour count | ring bench, every corner, sign-off run of 2026-12-20 (`make test` from `.ci/run` on a clean clone, commit b5f4bd3) (tt and ss complete; ff lost one run: signoff/pending); model and logic: not yet run |
| F5 | Injection and window measure different pulses | `spice/win.sp`: SPU = (UP·¬DN) gated by itself delayed t_win, SPD likewise | `bench/win.sp`: injection width at zero error (must be 0) and at 100 ps error with t_rst = 30 and 60 ps | win bench, every corner, sign-off run of 2026-12-20 (`make test` from `.ci/run` on a clean clone, commit b5f4bd3): zero width at zero error with t_rst as built and at 60 ps; widths at 100 ps error agree within 3 ps between the two t_rst (doc/datasheet.md) |
| F6 | A dead ring hangs the sequencer | logic: 16 FB edges in 64 REF cycles; handshake time-out | logic bench: FB held still, FB with one edge | not yet run (the RTL is a later issue) |
| F7 | Loop equation off by 2π | K_V measured in Hz/V by the ring bench; `bench/size_loop.py` sizes C1, h and y from it | model bench: fN and ζ from closed form and step response agree within 5% | loop sized from the ring bench's K_V in Hz/V (bench/size_loop.py on `signoff sim signoff/godwit.toml ring --corner tt`, 2026-12-20); model comparison: not yet run |
| F8 | Spur set by the unmatched resistor pump | `spice/cp.sp`: both pumps steer always-on currents and an amplifier holds each dummy node at its own output (replica feedback at the output) | `bench/cp_match.sp` prints each pump's up/down error and Δt_eff over the usable range; `spur` row from the loop run | `bench/cp_match.sp` at tt, ss and ff (scratch runs of 2026-12-20 with VBN from a 0.45 V stand-in): up/down error <= 0.8 % (main) and <= 1.1 % (resistor pump) over 0.15 V..VDD - 0.22 V, Δt_eff <= 0.72 ps; spur row, loop bench tt N = 16, sign-off run of 2026-12-20 (`make test` from `.ci/run` on a clean clone, commit b5f4bd3): -45.9 dBc |
| F9 | Mismatch σ wrong for multiplied devices | σ = 15 mV/√(nfin·nf·m) read from each instance, on a flattened netlist (second review, case 1) | unit test of the seeded netlist writer; pfdcp and buffer benches print σ | not yet run (the mismatch benches are a later issue) |
