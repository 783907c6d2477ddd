Design review: findings and the runs that show their fixes
==========================================================

Every finding of the design reviews (F1..F9 of the plan, the second review's cases 1..5, R1..R9
of the first transistor loop, A1..A5 of the amended plan; the design review, all sections), with
its failing case, severity, the fix the design carries or why there is none yet, and the test or
run that shows it. Runs named here:

- **S**: the sign-off run ``signoff run signoff/godwit.toml`` (``make test`` from ``.ci/run`` on a
  clean clone of commit 08a3af1, 2026-12-21), corners tt, ss, ss_cold, ff; figures in
  ``doc/datasheet.md``, generated from it.
- **D**: scratch decks of 2026-12-20 and 2026-12-21, each named in the note cited.

Severity: *high*, the loop fails to lock or a binding row fails; *medium*, a row's margin or a
figure's meaning is at risk; *low*, cost or clarity.

.. list-table::
   :header-rows: 1
   :widths: 5 26 6 30 33

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - F1
     - injection onto C1 alone lowers ζ by √m
     - high
     - ilock drives VCTRL (I_LOCK = 2I_D/12) and VBP (I_LOCK2 = (10/12)·2I_D, as the resistor pump)
     - loop bench with injection, tt: both N lock, injection cut 0.12 (N = 8) and 0.14 us (N = 16)
       after the PFD's enable (S); the model's ζ and fN while injecting, and a run without
       injection: not built yet
   * - F2
     - lock detector counts when there are no pulses
     - high
     - win: EN = PFD_EN forces INW = OUTL = 0; INW needs both UP and DN pulsed
     - win bench ``inw_en0``, ``outl_en0`` at every corner: at most 86 uV (S); logic bench: not
       built yet
   * - F3
     - divider slower than the ring can run
     - high
     - divider rated from the ring's reachable extremes; VCTRL and VBP clamps bound them
     - div bench at every corner (S): every N divides at 1.1 x the highest reachable frequency
       (9.28 GHz at tt, 15.2 at ff); the low end is open (R7)
   * - F4
     - band plan and band search leave targets out of reach
     - high
     - seven thermometer capacitors in geometric ratio; V_PRE from lf
     - ring bench at every corner (S): steps at most 1.147, rows ``band_overlap`` and
       ``preset_reach`` met; the neighbour count of band search: not built yet (logic)
   * - F5
     - injection and window measure different pulses
     - medium
     - win: SPU = UP·¬DN gated by itself delayed t_win, SPD likewise
     - win bench: zero injection at zero error with t_rst as built and 60 ps, every corner (S)
   * - F6
     - a dead ring hangs the sequencer
     - high
     - in the logic (oscillation check, handshake time-out)
     - not built yet (logic bench)
   * - F7
     - loop equation off by 2π
     - high
     - K_V measured in Hz/V; ``bench/size_loop.py`` sizes C1, h and y from the ring bench
     - loop table from the ring bench at tt (``make loop_table``, 2026-12-21); closed form against
       the model's step response: not built yet
   * - F8
     - spur set by the unmatched resistor pump
     - medium
     - both pumps matched at their own output by replica feedback
     - pump matching, ``bench/cp_match.sp`` at tt on the cp as changed for R1 (D, 2026-12-21, VBN from
       a 0.45 V source): up/down error at most 0.72 % (main) and 0.70 % (resistor pump) over
       0.15..0.48 V, Δt_eff at most 0.17 ps from the currents and 3.1 ps from the charge at 0.48 V;
       ss and ff not rerun; the spur row reads the settle bench, not built yet; the loop bench's spur at tt, N = 16 (S) is over the 32
       cycles that set the lock flag (``notes/loop-spur-static-offset.md``)
   * - F9
     - mismatch σ wrong for multiplied devices
     - medium
     - σ = 15 mV/√(nfin·nf·m) read from each instance
     - not built yet (mismatch benches)
   * - case 1
     - one mismatch draw per netlist line: instances of a subcircuit shift alike
     - medium
     - flattened netlist, one draw a device instance
     - four-line deck (D, 2026-12-20): two instances drew the same offset; the writer's unit test:
       not built yet
   * - case 2
     - buffer feeding the divider at pull-in frequencies
     - high
     - the div bench drives the divider through obuf #2 at the ring's real swing
     - div bench at every corner (S), high end; low end open (R7)
   * - case 3
     - a band chosen at one temperature runs out of range at the other
     - high
     - V_PRE tracks temperature and supply; bands span about 11:1
     - drift bench, row ``band_drift``: met at every corner, least margin 6.96 % (S)
   * - case 4
     - an acquisition that cannot lock is never retried
     - high
     - in the logic: auto re-lock reruns start-up with band search; acquisition time-out
     - not built yet (logic bench)
   * - case 5
     - a long DN pulse with injection drives VBP far enough to stop the ring
     - high
     - VBP clamp near VDD - 0.15 V, VCTRL clamps at both ends of the usable range
     - ring bench, row ``kick_runs``: met at tt, ss, ff; missed at ss_cold, 0.068 GHz (S)
   * - R1
     - loop damping about a quarter of the design's; N = 8 in a limit cycle at tt
     - high
     - ring tail split onto VBF, made in the ring from VBP, so a kick on VBP moves the tail as
       VCTRL would; pumps and bias mirror the same split; y = 10/12 sized from K_VBP
       (``notes/ring-proportional-path.md``)
     - ring bench: K_VBP at least 0.73 K_V in every band at every corner (S); row ``locks_tt``
       met, 38.7 ps at N = 8 and 42.6 ps at N = 16 (S); the model's ζ: not built yet
   * - R2
     - bands at the preset miss the targets over process
     - high
     - none yet: wider steps or a preset level that band search also sets
     - row ``band_cover``: missed at tt (31.9 %) and ff (120 %), met at ss and ss_cold (S)
   * - R3
     - CI time
     - high
     - loop bench at tt only, stopping at the lock flag, at most 110 REF cycles; ring bench cut to
       five points a band; the settle bench: not built yet
     - 124 CPU-minutes for the whole sign-off run (S; ``doc/datasheet.md``, section Bench times)
   * - R4
     - band search stand-in uses the typical corner's curve at every corner
     - high
     - the loop bench runs at tt only (the lock's split of the loop rows); the settle bench, which
       chooses from its own corner's measurement, is not built yet
     - rows ``locks`` and ``lock_check``: not built yet
   * - R5
     - the ring stops at the slow end when cold
     - high
     - corner ss_cold in the lock; every bench runs there
     - rows ``band_drift`` (met at every corner) and ``kick_runs`` (missed at ss_cold) (S)
   * - R6
     - window flags are dynamic
     - medium
     - none yet: a static latch on INW and OUTL
     - not yet run (the win bench reads the flags before REF's rising edge)
   * - R7
     - divider's low end never measured
     - medium
     - none yet
     - row ``divider`` (S): void
   * - R8
     - ring bench loses a run at ff
     - medium
     - full nodesets on every ring deck (``notes/ring-bench-lost-run.md``); a lost run still fails
       the bench
     - ring bench at ff completes every run; the range rows are met there (S)
   * - R9
     - ring power far under its budget
     - medium
     - none yet: the jitter estimate comes first
     - model row ``jitter``: not built yet
   * - A1
     - y sized from a weak K_VBP swings VBP out of the ring's working region
     - high
     - K_VBP raised to about 0.7 K_V by the split tail, so the plain kick is about 0.13 V and the
       ring is monotonic to +0.15..+0.2 V on VBP (``notes/ring-proportional-path.md``); the kick
       while injecting can still pass it
     - ring bench ``kvbp_b*`` (S); VBP sweep over the whole excursion and the ±1 ns whole-deck runs:
       not built yet (settle bench)
   * - A2
     - the chosen band must reach further than ``preset_reach`` asks
     - high
     - a direct row
     - row ``band_margin``: met at every corner, least 9.81 % (S)
   * - A3
     - a per-band range of 1.32:1 gives under 5 % overlap at ss
     - medium
     - the bands span about 11:1 each
     - row ``band_overlap``: met at every corner, least 131 % (S)
   * - A4
     - ten-cycle transistor checks cannot see what they are for
     - medium
     - in the settle bench (difference of the ±30 ps runs, trimmed start)
     - not built yet
   * - A5
     - the CPU budget does not hold as planned
     - high
     - the loop bench prints ngspice's CPU minutes per simulated µs and stops at the lock flag
     - loop bench at tt: 77 and 87 CPU-minutes a simulated us, 19 and 23 CPU-minutes a run; the
       whole sign-off run 124 CPU-minutes (S; ``doc/datasheet.md``, section Bench times)
