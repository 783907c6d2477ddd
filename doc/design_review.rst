Design review: findings and the runs that show their fixes
==========================================================

Every finding of the design reviews (F1..F9 of the plan, the second review's cases 1..5, R1..R9
of the first transistor loop, A1..A5 of the amended plan; the design review, all sections), with
its failing case, severity, the fix the design carries or why there is none yet, and the test or
run that shows it. Runs named here:

- **S2**: the sign-off run ``signoff run signoff/godwit.toml`` (``make test`` from ``.ci/run`` on a
  clean clone of commit 6a2747c, 2026-12-21), corners tt, ss, ss_cold, ff; figures in
  ``doc/datasheet.md``, generated from it.
- **S**: the sign-off run of issue 2 (clean clone of commit 08a3af1, 2026-12-21).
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
     - ilock drives VCTRL (I_LOCK = 2I_D/12) and VBP (I_LOCK2 = (12/12)·2I_D, as the resistor pump)
     - model bench at every corner (S2): fN and ζ while injecting, N = 16, injecting 12.6..21.9 MHz and ζ 1.09..1.37 against 10.0..14.0 MHz and 0.77..0.86 plain, limit sum 0.46..0.67 (under 1); lock with and
       without injection, N = 16: the model's worst lock from V_PRE 0.176..0.196 us with injection, 0.184..0.200 us without (S2)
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
     - seven thermometer capacitors on all eight stage outputs in steps of about 1.25; band
       search's stand-in (``model/band_search.py``) counts MSB-first, then the neighbour
     - ring bench at every corner (S2): rows ``band_overlap``, ``preset_reach``, ``band_cover``,
       ``band_margin`` met; model row ``all_n``: every N locks at every corner (S2); the logic's
       neighbour count: not built yet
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
     - K_V measured in Hz/V; ``bench/size_loop.py`` sizes h from the ring bench; the model's
       closed form and its own step response
     - model bench at every corner (S2): fN and ζ from the step response within 0.6 % of the
       closed form; model tests (pytest): closed form against a hand-worked case, a factor of 2 in
       K_V and a swapped pump sign caught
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
     - ring tail split onto VBF (``notes/ring-proportional-path.md``); y = 12/12 from the model
       bench's ζ at every corner (was 10/12: ζ 0.52..0.70)
     - model rows ``zeta_n8``, ``zeta_n16`` met at every corner, 0.77..0.88 (S2); rows ``locks`` and
       ``locks_tt`` (S2)
   * - R2
     - bands at the preset miss the targets over process
     - high
     - band caps on all eight stage outputs in steps of about 1.25 (8 bands span 4.8x;
       ``notes/lf-vpre-tracking.md``, ``notes/ring-band-caps-half-stages.md``)
     - row ``band_cover`` met at every corner, at most 12.3 % (ss) (S2)
   * - R3
     - CI time
     - high
     - the settle bench at every corner (ring and divider fitted, ten-cycle whole-deck runs started
       in lock), the loop bench at tt only, stopping at the lock flag; ring and drift benches
       stepped through bands in one transient
     - about 440 CPU-minutes for the whole sign-off run, the settle bench about two thirds of it (S2; ``doc/datasheet.md``, section Bench times); over the 200 CPU-minute budget:
       pending row ``ci-budget``
   * - R4
     - band search stand-in uses the typical corner's curve at every corner
     - high
     - the settle, loop and model benches measure this corner's ring in the same run and choose
       band and V_PRE from it (``model/band_search.py``); CPC from the register defaults
     - rows ``locks`` and ``lock_check`` at every corner (S2): locks met at tt, ss, ss_cold (8.0..17.1 ps, N = 8 and 16 where measured) and lock_check 0 there; at ff the whole-deck runs stopped on 'timestep too small' and the bench printed nothing (pending)
   * - R5
     - the ring stops at the slow end when cold
     - high
     - corner ss_cold in the lock; every bench runs there; a VBP window clamp and a lower slow VCTRL
       clamp kept on branch wip/issue6-unintegrated (not in S2)
     - row ``band_drift`` met at every corner (S2); row ``kick_runs`` missed at ss_cold (0.035 GHz)
       and ff (0.098 GHz) with the new band plan (S2)
   * - R6
     - window flags are dynamic
     - medium
     - static master-slave registers on INW and OUTL, capturing on REF's falling edge
       (``notes/win-inw-hold.md``)
     - win bench reads the flags 100 ps after REF rises and through a kit flip-flop, every corner
       (S2): INW read 1 after the rise and captured by the flip-flop in every case; rows window (44.6..56.7 ps) and window_lol (120..155 ps) met
   * - R7
     - divider's low end never measured
     - medium
     - a bench that runs the low end (breakpoints at the clock's edges, judged by the divider's state recurrence) with cells 3 and 4 made static: on branch wip/issue6-unintegrated, not in S2
     - row ``divider`` (S2): 9 failing pairs at tt, ss, ff (the old bench's low end) and a stop at ss_cold; pending
   * - R8
     - ring bench loses a run at ff
     - medium
     - full nodesets on every ring deck (``notes/ring-bench-lost-run.md``); a lost run still fails
       the bench
     - ring bench at ff completes every run; the range rows are met there (S)
   * - R9
     - ring power far under its budget
     - medium
     - the jitter estimate by source (``model/noise.py``) found the bias amplifier dominant: its
       first stage x16, second x8, replica 1 and the VBF generator x4 (+0.28 mW at tt;
       ``notes/jitter-bias-amplifier.md``)
     - model row ``jitter`` met at every corner, 3.08..4.62 ps (the stretch 4 ps missed at ss) (S2)
   * - A1
     - y sized from a weak K_VBP swings VBP out of the ring's working region
     - high
     - K_VBP about 0.76..0.88 K_V from the split tail; the ring bench sweeps VBP alone over the
       pumps' whole excursion (-0.35..+0.35 V); the model and the settle fit hold VBP inside the
       ring's monotonic window and the pumps' reach
     - ring bench ``vbp_win_lo_v``, ``vbp_win_hi_v`` (S2); settle bench ±1 ns runs with injection
       armed at N = 16: no ring stop, no miscount, no wrong-sign correction at tt and ss; ring bench window -0.26..-0.22 V to +0.10..+0.30 V (S2)
   * - A2
     - the chosen band must reach further than ``preset_reach`` asks
     - high
     - a direct row
     - row ``band_margin`` met at every corner, least 9.72 % (ss) (S2)
   * - A3
     - a per-band range of 1.32:1 gives under 5 % overlap at ss
     - medium
     - bands span several times over the usable VCTRL range
     - row ``band_overlap`` met at every corner, least 117 % (ss) (S2)
   * - A4
     - ten-cycle transistor checks cannot see what they are for
     - medium
     - the settle bench judges sign and agreement on the difference of the ±30 ps runs, from a
       start trimmed to 0.05 % (REF edges placed from a free-running pass of the same deck, which
       starts from the idle operating point of bias, pumps and filter)
     - rows ``lock_check``, ``agree_short`` and ``spur`` at every corner (S2): lock_check 0 at tt, ss, ss_cold; agree_short 3.9 % (tt) and 4.6 % (ss); spur -47.1 dBc (tt) and -34.2 dBc (ss, missed); ff not measured
   * - A5
     - the CPU budget does not hold as planned
     - high
     - the loop bench's length is a count of REF cycles from the model's lock time (+32, +20 %,
       at most 80); every command bench prints its CPU time
     - loop bench: at most 80 REF cycles from the model's lock time; settle bench about 24 (N = 8) and 48 (N = 16) CPU-minutes a corner; the whole run about 440 CPU-minutes, over budget (pending ``ci-budget``) (S2; ``doc/datasheet.md``, section Bench times)
