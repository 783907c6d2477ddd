# Review table: findings F1..F9 of the design review

Each finding of the design review of the architecture, the fix the project carries, and the test
or run that shows the fix holds. A status names the run (command, corner, date) or says
'not yet run'. Runs named here are ngspice 45 on this machine's ASAP7 kit.

| id | finding | fix in the design | test or run that shows it | status |
|---|---|---|---|---|
| F1 | Injection onto C1 alone lowers ζ | `spice/ilock.sp` drives both VCTRL (I_LOCK = 2I_D/12, equal to the main pump at CPC = 16) and VBP (I_LOCK2 = the resistor pump's y·2I_D), so both paths scale by m ≈ 2 at N = 16 | model: ζ and fN while injecting at N = 8 and 16, every band, and the limit sum; transistors: lock transient with and without injection | transistor lock with injection: F1_RUN; model and the run without injection: not yet run (the model is a later issue) |
| F2 | Lock detector counts when there are no pulses | `spice/win.sp`: EN = PFD_EN forces INW = OUTL = 0; INW needs both UP and DN pulsed | `bench/win.sp` prints INW and OUTL with EN low; logic bench (PFD off 300 cycles, long pull-in, LOL only from the locked state) | win cell part: F2_RUN; logic bench: not yet run (the RTL is a later issue) |
| F3 | Divider slower than the ring can run | `spice/div.sp` TSPC 2/3 chain rated from the ring's lowest reachable frequency ÷1.1 to its highest ×1.1; VCTRL and VBP clamps bound the ring's reach | `div` bench (`bench/div.py`): measures the ring's reachable extremes at the corner and divides every N through output buffer #2 at ×1.1 and ÷1.1 | F3_RUN |
| F4 | Band plan and band search leave targets out of reach | `spice/ring.sp`: seven thermometer capacitors per switched node in geometric ratio, decoded from B[2:0]; V_PRE from `spice/lf.sp` | `ring` bench prints step ratios (`step_max`), `overlap_min_pct` and `preset_reach_pct`; `all_n` (model) and the logic bench's neighbour count | ring bench: F4_RUN; model and logic: not yet run |
| F5 | Injection and window measure different pulses | `spice/win.sp`: SPU = (UP·¬DN) gated by itself delayed t_win, SPD likewise | `bench/win.sp`: injection width at zero error (must be 0) and at 100 ps error with t_rst = 30 and 60 ps | F5_RUN |
| F6 | A dead ring hangs the sequencer | logic: 16 FB edges in 64 REF cycles; handshake time-out | logic bench: FB held still, FB with one edge | not yet run (the RTL is a later issue) |
| F7 | Loop equation off by 2π | K_V measured in Hz/V by the ring bench; `bench/size_loop.py` sizes C1, h and y from it | model bench: fN and ζ from closed form and step response agree within 5% | loop sized from the measured K_V (F7_RUN); model comparison: not yet run |
| F8 | Spur set by the unmatched resistor pump | `spice/cp.sp`: both pumps steer always-on currents and an amplifier holds each dummy node at its own output (replica feedback at the output) | `bench/cp_match.sp` prints each pump's up/down error and Δt_eff over the usable range; `spur` row from the loop run | F8_RUN |
| F9 | Mismatch σ wrong for multiplied devices | σ = 15 mV/√(nfin·nf·m) read from each instance, on a flattened netlist (second review, case 1) | unit test of the seeded netlist writer; pfdcp and buffer benches print σ | not yet run (the mismatch benches are a later issue) |
