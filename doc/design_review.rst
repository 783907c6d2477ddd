Design review: findings and the runs that show their fixes
==========================================================

Every finding of the design reviews (F1..F9 of the plan, the second review's cases 1..5, R1..R9
of the first transistor loop, A1..A5 of the amended plan, K1..K10 of the corners landing, L1..L13
of the logic and margins landing; the design review, all sections) and of the project's own
reviews (P1..P19), with its failing case, severity, the fix the design carries or why there is
none yet, and the test or run that shows it.
Runs named here:

- **S13**: the sign-off run ``signoff run signoff/godwit.toml`` (``make test`` from ``.ci/run`` on a
  clean clone of commit 98b8403, with an empty HOME, 2026-12-23, the machine to itself): SIGNOFF
  OPEN, rc 0, 35 of 39 items (duty_low, duty_high, static_phase with no figure at ss, and
  startup_crossings 5, as pending says), faults 5 of 5, 79 min wall, 508 CPU-minutes of user time;
  every analog deck's simulated time and Newton iterations equal S12's; ``doc/datasheet.md``, the
  README's table and the plots are generated from it (``make docs``).
- **S12**: the sign-off run ``signoff run signoff/godwit.toml`` (``make test`` from ``.ci/run`` on a
  clean clone of commit 75059c4, with an empty HOME, 2026-12-23; three settle bench runs shared the
  8 cores for its first 11 to 19 minutes): SIGNOFF OPEN, rc 0, 35 of 38 items (duty_low,
  duty_high, and static_phase with no figure at ss, as pending says), faults 5 of 5, 102 min wall,
  601 CPU-minutes of user time; ``doc/datasheet.md``, the README's table and the plots are
  generated from it (``make docs``).
- **logic-x4**: ``signoff sim signoff/godwit.toml logic`` on code equal to 98b8403's RTL, benches
  and plants (2026-12-23): logic 0 failures of 37; startup_crossings 5 of 99, each a near tie of
  two bands' counts that the RTL breaks the other way from the model (pending); ff_hot_hv N = 8
  and ss_cold_w2 N = 16 keep their end band for its reach and lock.
- **settle, ff, 125 °C, N = 8**: ``signoff sim signoff/godwit.toml settle --corner ff --at
  temp=125 --at ndiv=8`` on 2baa824 (2026-12-23): band 0 at CPC 10 from its preset (2.572 GHz),
  lock flag 0.284 us after the PFD's enable, row locks 1.845 ps (at most 50), lock_check 0.
- **X5**: ``python3 doc/crossings.py run 5 build/crossings`` (the run that ``make crossings JOBS=5``
  makes) on 2baa824 (2026-12-23); ``doc/crossings.md`` is written from it.
- **S11**: the sign-off run ``signoff run signoff/godwit.toml`` (``make test`` from ``.ci/run`` on a
  clean clone of commit 245acb1, with an empty HOME, 2026-12-23, the machine to itself): SIGNOFF
  OPEN, rc 0, 35 of 38 items (duty_low, duty_high, and static_phase with no figure at ss, as
  pending says), faults 5 of 5, 89 min wall, 486 CPU-minutes of user time; ``doc/datasheet.md``,
  the README's table and the plots are generated from it (``make docs``).
- **R2**: ``signoff run signoff/godwit.toml --release`` on a clean clone of commit abff425, after
  S10, with the machine to itself (2026-12-22): SIGNOFF FAIL, rc 1, 99 min wall; spec 36 of 38,
  only duty_low (44.54 % at ss) and duty_high (54.98 % at ss_cold) failed, the rows that three
  recorded attempts leave out of reach; no bench timed out; faults 4 of 4.
- **S10**: the sign-off run ``signoff run signoff/godwit.toml`` (``make test`` from ``.ci/run`` on a
  clean clone of commit abff425, with an empty HOME, 2026-12-22, the machine to itself): SIGNOFF
  OPEN, rc 0, 36 of 38 items (duty_low and duty_high failed, as pending says), faults 4 of 4, 92
  min wall, 583.5 CPU-minutes; every analog figure equal to S9's; ``doc/datasheet.md`` and the
  README's table are generated from it.

- **S9**: the sign-off run ``signoff run signoff/godwit.toml`` (``make test`` from ``.ci/run`` on a
  clean clone of commit c91a3ed, with an empty HOME, 2026-12-22): SIGNOFF OPEN, rc 0, 67 min wall,
  405 CPU-minutes; faults 4 of 4; open only what signoff/pending lists.
- **R1**: ``signoff run signoff/godwit.toml --release`` on the same commit, started with S9 at
  lower priority (2026-12-22): SIGNOFF FAIL; duty_low, duty_high and drc failed as pending says,
  and the ring and model benches passed their 30 and 40 minute time-outs with the machine shared,
  so their rows had no value; faults 4 of 4. A release run with the machine to itself was not made.
- **S8**: the sign-off run ``signoff run signoff/godwit.toml`` (``make test`` from ``.ci/run`` on a
  clean clone of commit f8c90b3, with an empty HOME, 2026-12-22), corners tt, ss, ss_cold, ff;
  figures in ``doc/datasheet.md``, generated from it. It differs from S7 only in the win bench's
  maximum step.
- **S7**: the same on commit 30189d1 (2026-12-22): SIGNOFF FAIL, the win bench at ff stopped on
  "timestep too small" (P13); every other row as in S8.
- **W**: the runs of ``make wire2`` (``signoff sim signoff/godwit.toml BENCH --corner C --at
  cwire=0.3e-15 --out build/wire2/BENCH.C``), 2026-12-22, on code equal to f8c90b3 for every bench
  (ring, drift, model and loop from ``make wire2`` started on c72d48b, which differs only in
  bench/win.sp; win, pump, logic, div, pfdcp and buffer the same command by hand, after S8; settle
  the same command at the four corners on c4a8b7d, whose cells, benches and logic equal
  f8c90b3's); ``doc/wire_load.md``, generated from it against S8, holds every row.
- **S5**: the sign-off run ``signoff run signoff/godwit.toml`` (``make test`` from ``.ci/run`` on a
  clean clone of commit 9718ade, with an empty HOME, 2026-12-21), corners tt, ss, ss_cold, ff:
  SIGNOFF OPEN, every built row met, 37 min wall and 264 CPU-minutes on 8 cores; figures in
  ``doc/datasheet.md``, generated from it.
- **S4**: the sign-off run ``signoff run signoff/godwit.toml`` (``make test`` from ``.ci/run`` on a
  clean clone of commit 6e1911e, 2026-12-21), corners tt, ss, ss_cold, ff; figures in
  ``doc/datasheet.md``, generated from it.
- **S3**: the same on commit 029840e (2026-12-21): the same figures; it failed on row ``locks_tt``,
  then not on the pending list.
- **S2**: the sign-off run of commit 6a2747c (clean clone, 2026-12-21).
- **S**: the sign-off run of issue 2 (clean clone of commit 08a3af1, 2026-12-21).
- **D**: scratch decks of 2026-12-20 and 2026-12-21, each named in the note cited.
- **M**: ``signoff sim signoff/godwit.toml BENCH --corner C`` runs of 2026-12-21 on the branch that
  built the mismatch benches (pfdcp and buffer at tt, ss, ss_cold, ff; ring, div at every corner,
  drift at tt, model at tt and ss after K3's obuf), each named in the note cited.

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
     - model bench at every corner (S4): injecting, N = 16, fN 12.6..21.9 MHz and ζ 1.10..1.33
       against 10.0..13.9 MHz and 0.77..0.86 plain, limit sum 0.45..0.68 (under 1); the model's
       worst lock from V_PRE, N = 16: 0.180..0.204 us with injection, 0.184..0.200 us without (S4)
   * - F2
     - lock detector counts when there are no pulses
     - high
     - win: EN = PFD_EN forces INW = OUTL = 0; INW needs both UP and DN pulsed
     - win bench ``inw_en0``, ``outl_en0`` at every corner: at most 86 uV (S); logic bench (S7: 37
       cases, 0 failed): case
       ``pfd_off`` (PFD off 300 cycles with INW and OUTL forced high: no lock, no LOL, no FL_EN),
       no LOL in any pull-in of ``startup_lock``, LOL only from the locked state in ``loss_of_lock``
   * - F3
     - divider slower than the ring can run
     - high
     - divider rated from the ring's reachable extremes; VCTRL clamps bound them (the slow clamp
       at a load-type diode's Vsg under VDD, R5); cells 3 and 4 static (R7)
     - div bench at every corner (S4): every N divides at 1.1 x the highest reachable frequency
       and at the lowest reachable over 1.1, errors 0 at tt, ss, ss_cold, ff
   * - F4
     - band plan and band search leave targets out of reach
     - high
     - seven thermometer capacitors on all eight stage outputs in steps of about 1.25; band
       search's stand-in (``model/band_search.py``) counts MSB-first, then the neighbour
     - ring bench at every corner (S4): rows ``band_overlap`` (least 88.5 %, ss), ``preset_reach``,
       ``band_cover`` (at most 12.1 %, ss), ``band_margin`` (least 9.6 %, ss) met, the usable
       range ending at each corner's measured clamps; model row ``all_n``: every N locks at every
       corner (S4); the logic's neighbour count: logic bench (S7: 37 cases, 0 failed), case ``startup_lock`` at every N on the
       tt, ss and ff plants: band and CPC equal to the stand-in's
   * - F5
     - injection and window measure different pulses
     - medium
     - win: SPU = UP·¬DN gated by itself delayed t_win, SPD likewise
     - win bench: zero injection at zero error with t_rst as built and 60 ps, every corner (S)
   * - F6
     - a dead ring hangs the sequencer
     - high
     - in the logic (oscillation check in band 7, handshake time-out of 8 REF cycles: count 0)
     - logic bench (S7: 37 cases, 0 failed): cases ``fb_still``, ``fb_single_edge``, ``fb_stops``:
       no-oscillation flagged, no count
       longer than its window and handshakes, the check retried
   * - F7
     - loop equation off by 2π
     - high
     - K_V measured in Hz/V; ``bench/size_loop.py`` sizes h from the ring bench; the model's
       closed form and its own step response
     - model bench at every corner (S4): fN and ζ from the step response within 0.6 % of the
       closed form; model tests (pytest): closed form against a hand-worked case, a factor of 2 in
       K_V and a swapped pump sign caught
   * - F8
     - spur set by the unmatched resistor pump
     - medium
     - both pumps matched at their own output by replica feedback
     - pump matching, ``bench/cp_match.sp`` at tt on the cp as changed for R1 (D, 2026-12-21, VBN
       from
       a 0.45 V source): up/down error at most 0.72 % (main) and 0.70 % (resistor pump) over
       0.15..0.48 V, Δt_eff at most 0.17 ps from the currents and 3.1 ps from the charge at 0.48 V;
       the deck is now part of the pump bench (``bench/pump.py``): up/down mismatch at most 1.2 %
       (main, CPC 5, ss) and 0.53 % (resistor pump) over the usable range (S5); the dynamic balance
       points, K1
   * - F9
     - mismatch σ wrong for multiplied devices
     - medium
     - σ = 15 mV/√(nfin·nf·m) read from each instance
     - the writer's unit test (``bench/tests``, pytest): σ read from nfin, nf and m of the line,
       1-fin against 16-fin draws 4x apart, an unread line fails; pfdcp and buffer benches print σ
       of their figure (M)
   * - case 1
     - one mismatch draw per netlist line: instances of a subcircuit shift alike
     - medium
     - flattened netlist, one draw a device instance
     - four-line deck (D, 2026-12-20): two instances drew the same offset; the writer's unit test
       (``bench/tests``): two instances of one subcircuit draw apart, nested instances under
       hierarchical names; flattened with every draw zero the pump bench's balance deck gives
       its figures to every digit (M)
   * - case 2
     - buffer feeding the divider at pull-in frequencies
     - high
     - the div bench drives the divider through obuf #2 at the ring's real swing
     - div bench at every corner (S4), both ends: errors 0
   * - case 3
     - a band chosen at one temperature runs out of range at the other
     - high
     - V_PRE tracks temperature and supply; bands span about 11:1; the usable range ends at each
       extreme's own measured clamps
     - drift bench, row ``band_drift``: met at every corner, least margin 2.88 % (ss, ss_cold) (S4)
   * - case 4
     - an acquisition that cannot lock is never retried
     - high
     - in the logic: auto re-lock reruns start-up with band search; acquisition time-out of 512
       REF cycles (2.048 us) reruns start-up
     - logic bench (S7: 37 cases, 0 failed): cases ``acquisition_timeout`` (TIMEOUT after 512
       cycles, start-up rerun, then lock),
       ``loss_of_lock`` (a 2 ns REF step: LOL, start-up rerun with band search, lock), and
       ``no_band_reaches`` (calibration failure, four searches, halt)
   * - case 5
     - a long DN pulse with injection drives VBP far enough to stop the ring
     - high
     - VBP window clamp referred to the replica (``notes/vbp-window-clamp.md``); slow VCTRL clamp
       where band 0 still runs 0.2..0.6 GHz
     - ring bench, row ``kick_runs``: met at every corner, 0.206 (ss_cold) to 0.447 GHz (ff) (S4)
   * - R1
     - loop damping about a quarter of the design's; N = 8 in a limit cycle at tt
     - high
     - ring tail split onto VBF (``notes/ring-proportional-path.md``); y = 12/12 from the model
       bench's ζ at every corner (was 10/12: ζ 0.52..0.70)
     - model rows ``zeta_n8``, ``zeta_n16`` met at every corner, 0.77..0.88 (S5); row ``locks`` met
       at every corner; the whole loop at tt (``locks_tt``) locks at N = 8 and 16 with no limit
       cycle: 3.9 and 7.9 ps over its last 32 cycles, eight past the lock flag (S5; K6)
   * - R2
     - bands at the preset miss the targets over process
     - high
     - band caps on all eight stage outputs in steps of about 1.25 (8 bands span 4.8x;
       ``notes/lf-vpre-tracking.md``, ``notes/ring-band-caps-half-stages.md``)
     - row ``band_cover`` met at every corner, at most 12.1 % (ss) (S4)
   * - R3
     - CI time
     - high
     - the settle bench at every corner (ring and divider fitted, ten-cycle whole-deck runs started
       at the loop's rest), the loop bench at tt only, eight REF cycles past the lock flag; ring
       and drift benches stepped through bands in one transient; the cuts of K7
       (``notes/ci-budget.md``)
     - S5: 264 CPU-minutes (user) and 37 min wall on 8 cores, under the 90 min of the
       architecture (S4: 533 and 77); a 2-core machine would need at least 132 min
   * - R4
     - band search stand-in uses the typical corner's curve at every corner
     - high
     - the settle, loop and model benches measure this corner's ring in the same run and choose
       band and V_PRE from it (``model/band_search.py``); CPC from the register defaults
     - rows ``locks`` and ``lock_check`` met at every corner (S4): 6.1..16.8 ps over the 32 cycles
       after the lock flag at N = 8 and 16, no miscount, stop or wrong-sign cycle in the whole
       deck; at ff the whole-deck runs had stopped on a REF fall (``notes/settle-ff-ref-edge.md``)
   * - R5
     - the ring stops at the slow end when cold
     - high
     - corner ss_cold in the lock; every bench runs there; a VBP window clamp and a slow VCTRL
       clamp at a load-type diode's Vsg under VDD (``notes/vbp-window-clamp.md``,
       ``notes/bias-slow-clamp-cold.md``); the benches take the usable range's ends from the
       measured clamps (``notes/ring-bench-slow-end.md``, ``notes/model-grid-clamps.md``)
     - rows ``band_drift`` and ``kick_runs`` met at every corner (S4); band 0 at the slow clamp
       0.208 GHz at ss_cold (S4)
   * - R6
     - window flags are dynamic
     - medium
     - static master-slave registers on INW and OUTL, capturing on REF's falling edge
       (``notes/win-inw-hold.md``)
     - win bench reads the flags 100 ps after REF rises and through a kit flip-flop, every corner
       (S4): INW read 1 after the rise and captured by the flip-flop in every case; rows window
       (44.6..56.7 ps) and window_lol (120..155 ps) met
   * - R7
     - divider's low end never measured
     - medium
     - a bench that runs the low end (breakpoints at the clock's edges, judged by the divider's
       state recurrence) with cells 3 and 4 made static (``notes/div-low-end-runs.md``,
       ``notes/div-ss-slow-end-leakage.md``)
     - row ``divider`` met at every corner, errors 0 (S4)
   * - R8
     - ring bench loses a run at ff
     - medium
     - full nodesets on every ring deck (``notes/ring-bench-lost-run.md``); a lost run still fails
       the bench
     - ring bench at ff completes every run; every ring row met there (S4)
   * - R9
     - ring power far under its budget
     - medium
     - the jitter estimate by source (``model/noise.py``) found the bias amplifier dominant: its
       first stage x16, second x8, replica 1 and the VBF generator x4 (+0.28 mW at tt;
       ``notes/jitter-bias-amplifier.md``)
     - model row ``jitter`` met at every corner, 3.07..4.69 ps (the stretch 4 ps missed at ss) (S4)
   * - A1
     - y sized from a weak K_VBP swings VBP out of the ring's working region
     - high
     - K_VBP about 0.76..0.88 K_V from the split tail; the ring bench sweeps VBP alone over the
       pumps' whole excursion; the VBP window clamp holds VBP where the ring still slows as VBP
       rises; the model and the settle fit hold VBP inside the measured window and the pumps' reach
     - ring bench window -0.26..-0.22 V to +0.10..+0.30 V at the four corners (S4); settle bench
       +-1 ns runs with injection armed at N = 16: no ring stop, no miscount, no wrong-sign
       correction at every corner (S4)
   * - A2
     - the chosen band must reach further than ``preset_reach`` asks
     - high
     - a direct row
     - row ``band_margin`` met at every corner, least 9.6 % (ss) (S4)
   * - A3
     - a per-band range of 1.32:1 gives under 5 % overlap at ss
     - medium
     - bands span several times over the usable VCTRL range
     - row ``band_overlap`` met at every corner, least 88.5 % (ss, the range ending at the slow
       clamp) (S4)
   * - A4
     - ten-cycle transistor checks cannot see what they are for
     - medium
     - the settle bench judges sign and agreement on the difference of the +-30 ps runs, from a
       start trimmed to 0.05 %, REF placed at the loop's rest (the settling run's static offset
       and the REF buffer's delay, measured in the run)
     - rows ``lock_check`` and ``agree_short`` (at most 9.1 %, ff) met at every corner (S5); row
       ``spur`` met at every corner, -37.9 dBc at ss (S5; K1)
   * - A5
     - the CPU budget does not hold as planned
     - high
     - the loop bench's length is a count of REF cycles from the model's lock time (+32, +20 %,
       at most 80); every command bench prints its CPU time
     - loop bench at tt (S5): N = 8 13.7 CPU-min, N = 16 17.5 CPU-min (206 and 258 ns of whole
       deck); the whole run 264 CPU-minutes (``doc/datasheet.md``, section Bench times)
   * - P1
     - the settle bench's whole-deck runs stop at ff on a REF fall, and the bench then printed no
       figure (S2)
     - high
     - a run stopped early reruns once at half the step; REF source edges 30 ps; figures printed
       as they come (``notes/settle-ff-ref-edge.md``)
     - settle bench at ff, N = 8 and 16: every row judged (S4)
   * - P2
     - C on VCTRL negative at ff: the model's grid ran inside the fast VCTRL clamp
     - high
     - the blocks' grid measured 10 mV inside both clamps' edges (``notes/model-grid-clamps.md``)
     - model bench at every corner (S4)
   * - P3
     - the model and the settling run disagree after the phase step (S2: 25 % and 40 %)
     - medium
     - the model started from the transistor loop's static offset; the 2 % settling time read
       between samples (``notes/settle-model-offset.md``)
     - rows ``agree_settle`` (at most 12.8 %) and ``agree_overshoot`` (at most 14.3 %) met at every
       corner (S4); the bias amplifier's lag, not in the model, measured and left
   * - P4
     - the VCTRL clamps cycle under a pump's 100 uA (a comparator and a switch)
     - medium
     - proportional clamps: the pair's difference current mirrored into the clamp device through
       a diode, no high-impedance node, a keeper on each diode node against leakage inside the
       range (``notes/bias-vctrl-clamp-cycle.md``)
     - scratch decks of bias and lf, 100 uA in and out of VCTRL at the four corners (D, named in
       the note): VCTRL settles within 1.6..3.5 ns, no cycling; rows of ring, drift and div met at
       every corner (S5)
   * - P5
     - reference spur at ss: the loop rests 6..12 ps off and the resistor pump kicks VBP every
       cycle
     - high
     - leakage onto VCTRL cut from 61 to 13 nA at ss (the fast clamp's device rvt); the pumps'
       balance points measured; local drivers for the main pump tried and not kept; the cause
       named in K1 and fixed there (``notes/loop-spur-static-offset.md``, attempt 4)
     - row ``spur`` met at every corner: -46.2 / -37.9 / -71.5 / -53.2 dBc at tt / ss / ss_cold /
       ff (S5)
   * - K1
     - each pump's complementary switches driven one inverter apart: main pump balanced near
       -10 ps and the resistor pump near +4 ps at ss; 0.7 fC on VBP a cycle, spur -30.8 dBc at ss
       (S4)
     - high
     - one matched-complement generator each for UP and DN (an inverter against a pass gate, a
       weak cross-coupled pair, equal buffers), fed from UPB and DNB, drives the switches of both
       pumps (``notes/cp-switch-skew.md``)
     - pump bench at every corner (S5): main pump's balance -0.19..+0.50 ps (row ``pump_balance``,
       within ±2 ps), the two pumps 0.90..1.73 ps apart (row ``pump_gap``, at most 3 ps; before:
       -7.1..-9.5 ps and 9.3..12.9 ps on the cell as landed, D in the note); row ``spur`` met at
       every corner, settling run's static offset -1.62..+1.68 ps (S5)
   * - K2
     - C1, C2 and the bias amplifier's Cc returned to VSS while the ring runs on VDD - VCTRL: a
       10 mV VDD step leaves t_lol
     - high
     - C1 and C2 (lf), Cc (bias), the VBP low-pass Cf (cp, ilock), cp's Cc1, Cc2, Cr1, Cr2 and
       ilock's Cx returned to VDD (``notes/lf-supply-return.md``)
     - model bench, row ``supply_step`` (the ring's pushing by a 10 mV step in the loop's own
       configuration, the model's peak phase error): 12.9 / 48.7 / 29.0 / 25.1 ps at ff / ss /
       ss_cold / tt, below 105 ps (S5); 277..321 ps with the capacitors on VSS (model bench runs
       of 2026-12-21, ``notes/model-supply-step.md``)
   * - K3
     - obuf's single-fin inputs cannot hold the duty cycle under mismatch (mean ± 3σ 45.6..55.0 %
       at tt, obuf alone)
     - high
     - inputs 8 fins, mirrors 24 fins, 1.35 fF off the ring's OP and ON
       (``notes/ring-obuf-load-band-tie.md``); not enough: the ring's own output offset sets most
       of the spread; inputs AC-coupled at the ring's common mode (attempt 2, scratch cell) met at
       tt and missed duty_low at ss, and its coupling caps' start broke the div bench: not landed
       (``notes/obuf-duty-mismatch.md``)
     - buffer bench, rows ``duty_low``, ``duty_high`` at every corner (S7): 44.54..45.49 % and
       53.98..54.98 % (missed, pending; σ 1.53..1.59 %, against 2.66 % with 1-fin inputs); ring
       and bias alone σ 1.49 %, obufs alone 0.74 % (M)
   * - K4
     - the pumps' replica loops had 2.3..24 degrees of phase margin; a lone 1 ns UP rang VR1 for
       over 200 ns
     - high
     - 20 kohm in series with Cc1 and Cc2 (``notes/cp-replica-loop-margin.md``)
     - pump bench, row ``replica_pm`` (loop broken at each PMOS source's gate, double injection, at
       CPC 5 and 51): least margin 55.8° (ss) to 73.9° (ff) (S5); the lone pulse settles within
       1 mV in 18 ns at tt (D, in the note)
   * - K5
     - fast lock sourced almost nothing for its first 110..600 ns (the first 1 uA): ilock's
       reference and amplifier were powered by FL_EN
     - high
     - reference and amplifier run with the bias; FL_EN gates the switch legs only; lvt switches
       against leakage (``notes/ilock-arming.md``)
     - scratch arming decks at tt, ss, ss_cold (D, in the note): SPD sources 3.9..6.0 uA 1 ns
       after FL_EN rises, against at most 0.10 uA at 50 ns before; the settle and loop benches raise
       FL_EN with the PFD's enable from the powered-up state: rows ``locks``, ``lock_check`` and
       ``locks_tt`` met (S5)
   * - K6
     - row ``locks_tt`` judged on the cycles that set the lock flag: 51.9 ps at the window's edge
       (S4)
     - high
     - the loop bench runs eight REF cycles past the flag and judges the last 32
       (``notes/loop-locks-tt-window-edge.md``)
     - row ``locks_tt`` met: 7.9 ps at N = 16, 3.9 ps at N = 8 (S5)
   * - K7
     - the sign-off's cost is simulated time times devices
     - medium
     - ±1 ns runs over three cycles, N = 8 untrimmed, the settling run 26 cycles after the step,
       whole-deck restarts from a settled point of a pass, ``reltol=5e-3 vntol=1e-4`` where a 1.5 ns
       rerun keeps every edge within 0.5 ps (``notes/ci-budget.md``)
     - S5: 264 CPU-minutes and 37 min wall (S4: 533 and 77); whole deck 255.5 ns a corner at ss and
       ss_cold, 261.3 ns at tt and ff against the 260 ns target (pending
       ``settle-whole-deck-time``); every row met in S4 still met
   * - K8
     - fast lock buys almost nothing where the rows measure it
     - low
     - none for the rows; the model bench prints lock from the far end of the chosen band's usable
       range and re-lock after a loss of lock, with and without injection
     - model bench (S5): from the far end 0.20..0.22 us with injection against 0.244..0.264 us
       without; re-lock 0.14..0.19 against 0.15..0.18 us; from a preset 0.188..0.204 against
       0.184..0.204 us; the datasheet's sentence
   * - K9
     - the step fit accepted a loop past the sampled-loop limit
     - medium
     - ``step_fit`` refuses a loop whose limit sum is at least 1 (``notes/model-step-fit-limit.md``)
     - model tests (pytest, ``model/tests/test_loop.py``), in ``make test`` (S5: 55 passed)
   * - K10
     - power-down leaves the buffers drawing about 0.1 mA (1.63 mA at tt with K3's 8-fin inputs)
     - medium
     - open: a buffer gated by BIAS_EN (attempt 1, scratch) took the loop to 56 uA at tt but broke
       the buffer and div benches' operating points, not landed
       (``notes/obuf-power-down-current.md``)
     - scratch decks of the whole loop with BIAS_EN = 0 at tt, ss, ff (2026-12-22); pending
       ``power-down-current``
   * - L1
     - band search refused an end band for its preset's gap; start-up halted (ff, 125 °C, 0.735 V,
       N = 8; ss_cold, 0.3 fF, N = 16)
     - high
     - end bands judged by reach (``notes/startup-end-band-reach.md``)
     - logic-x4; settle, ff, 125 °C, N = 8 (2026-12-23); S13
   * - L2
     - obuf's duty-cycle-balancing stage is not a loop: the ring's OP - ON offset passes 1:1
     - high
     - none yet: open issue "Margin for the analog loop: a duty-cycle corrector, and a core sized
       for
       noise, mismatch and wire loads", part 1; pending ``duty_low``, ``duty_high``
     - buffer bench (S9): duty_low 44.5 %, duty_high 55.0 %, missed
   * - L3
     - the spur is read from a loop not at rest (about 6 dB with the start alone, against 1.45 dB of
       margin at ss)
     - medium
     - the settle bench's run at rest: trim passes settled at their VCTRL (the ring's floating
       plates lifted), moved by the ring stand-in's in-lock shift; the offset-free run goes on in
       4-cycle parts until the phase error's spread over the last 8 REF cycles is at most 0.2 ps,
       and fails past 33 cycles; spur, drift and cycles printed (``notes/settle-spur-at-rest.md``)
     - S12 at N = 16: -54.87 / -49.35 / -71.55 / -44.11 dBc at tt / ss / ss_cold / ff, drift 0.177 /
       0.102 / 0.160 / 0.180 ps after 13 / 17 / 13 / 9 cycles (S11, not at rest: -46.0 / -36.45 /
       -63.93 / -67.23, no drift); at 0.3 fF (settle runs s16w-C, ``signoff sim
       signoff/godwit.toml settle --corner C --at ndiv=16 --at cwire=0.3e-15``, 2026-12-23):
       -70.86 / -49.56 / -68.42 dBc at tt / ss / ss_cold (run W: -41.19 / -24.54 / -30.53); ff at
       0.3 fF not run
   * - L4
     - static phase error leaves out leakage and the CPC the logic writes (up to 10 ps at ss, 125
       °C)
     - high
     - the pfdcp bench balances at every N's lock point with band search's band and CPC on this
       corner's ring, lf and bias on VCTRL as in the loop, the idle current over the rest of the
       REF cycle included, nothing subtracted; 30 seeds at the worst N. At ss it now misses: seed 3's
       fast VCTRL clamp (bias, Nl1..Nl6 in weak inversion) moves its edge about 50 mV and sources
       22.35 uA at N = 12's lock point; the clamp is not mended yet: pending ``static_phase``
     - pfdcp bench runs spe-C-5 (``signoff sim signoff/godwit.toml pfdcp --corner C``,
       2026-12-22): tt 8.65 ps (N = 13), ss_cold 10.28 (N = 15), ff 9.15 (N = 15), met; ss not
       measured (seed 3 unbalanced; the other 29: 23.97 ps); S10 before: 6.95 / 8.93 / 10.56 /
       5.47 ps at tt / ss / ss_cold / ff; S11 and S12 the same figures (static_phase open at ss)
   * - L5
     - the flow's DRC deck marks the kit's DFFASRHQNx1 and tie cells as drawn, and V1 that the
       technology LEF lets sit 18 nm apart
     - medium
     - a synchronous reset: every register on DFFLQNx1, no tie cells, the outputs held at their
       reset levels at once through one gate (the logic's README); a run-time copy of the technology
       LEF with V1 spacing by overlap, 27 nm apart and 18 nm overlapping (flow/tech_lef.py); an even
       row count (flow/rows.tcl); AO31x2 and AOI211x1 held out of use; no spacing rule on the clock
       roots (``notes/flow-drc-attempt-4-study-settings.md``, ``notes/flow-reset-gate-timing.md``)
     - flow bench run flow-a4c (``signoff sim signoff/godwit.toml flow --corner tt``, 2026-12-22):
       drc 0 (router 0, deck 0), setup 119.10 ps, hold 24.06 ps, 623.73 um2, the same in S10; logic bench (logic-sr,
       same day): 37 passed, 0 failed, case ``reset_outputs`` with outputs at their reset levels 10
       ps after rst_n falls and the sequencer off three REF edges on; loop bench at tt, N = 8 (loop-sr): 1.108 ps, lock 0.212 us, as S9
   * - L6
     - the logic cannot meet the plan's 800 cells on this kit (about 8 placed cells a stored bit);
       the architecture's budget is now 2000
     - low
     - none yet: open issue "Start-up and re-lock that hold at every corner and load, a clean and
       lean logic, and the views an integrator needs", part 3; pending ``logic-cell-budget``
     - S13: 2621 placed cells, 284 registers (2498 and 280 in flow-a4c, 2026-12-22, before the
       end bands' reach count); missed
   * - L7
     - the power row leaves out the logic
     - low
     - the flow bench prints the routed logic's estimate (flow/power.tcl: OpenSTA's report_power on
       the routed design with its extracted parasitics, the kit's typical library at 0.70 V, REF
       and FB at 250 MHz, every data input at activity 0.1, a stated default); the datasheet's
       power table gives it beside the loop's figure and their sum
     - flow bench run flowpow-v1 (``signoff sim signoff/godwit.toml flow --corner tt``,
       FLOW_CORES=1, 2026-12-22): 252.12 uW (internal 169.89, switching 81.95, leakage 0.28;
       212.4 and 307.8 uW at activity 0.01 and 0.3 on the same routed design), every other flow
       figure equal to flow-a4c's; S11 and S12: 252.12 uW beside the loop's 1.236 mW, 1.488 mW in all
   * - L8
     - auto re-lock reruns the whole start-up (501..590 REF cycles) while the model's re-lock figure
       assumes reacquisition in the band
     - medium
     - none yet: open issue "Start-up and re-lock that hold at every corner and load, a clean and
       lean logic, and the views an integrator needs", part 2
     - not built yet
   * - L9
     - a transient stopped by ngspice is rerun and replaced, and signoff never sees the stop
     - high
     - no bench reruns a stopped transient; a stop fails its bench. Ring, drift and div: the ring
       bench's longest step 2.7 ps at band 7's 6.2 GHz (``notes/bench-reruns-of-stopped-transients.md``).
       Buffer: every node of a seeded deck but the bias's held at the ideal deck's point until
       15 ps, one operating point a run (``notes/buffer-seeded-op.md``). Model: its decks' own step
       bounds, no at_step. Settle and loop: the largest step no divisor of the logic's 50 ps clock
       to output (1.2 / 2.4 ps settle, 2.4 ps loop), the cause of the stops at a logic output; the
       rerun at 51 ps gone (``notes/settle-logic-output-stop.md``, ``notes/loop-timestep.md``)
     - S12: every bench at every corner with no stop and no rerun (ring, drift, div, buffer,
       model, settle at N = 16 and 8, loop at N = 16 and 8); duty within 0.02 % of S11, model
       Newton iterations equal to the one-at-a-time runs; buffer at four corners beforehand
       (``GODWIT_NPAR=2 signoff sim signoff/godwit.toml buffer --corner C``, 2026-12-23): 0 failed
       operating points
   * - L10
     - the model flags a loop past the sampled-loop limit only in its step fit
     - medium
     - ``within_limit``: simulate (and so lock_time, relock_time, disturbance_peak, step_fit)
       refuses a loop whose limit sum, injecting when FL_EN may be up, is at least 1 at its start
       VCTRL or its lock point; the logic's stepping form checks each loop it closes at its lock
       point; ``closed_form`` flags ``past_limit``
     - model test ``test_every_entry_refuses_a_loop_past_the_sampled_limit_when_injecting``
       (ωN/ωref = 0.08, ζ 0.7, m = 4: sum 1.66 refused by every entry, run without injection;
       ``python3 -m pytest -q model/tests``, 2026-12-22: 56 passed); logic bench (logic-l10,
       ``signoff sim signoff/godwit.toml logic --corner tt``, 2026-12-22): 0 failures
   * - L11
     - no planted circuit fault moves a row of the model
     - low
     - fault ``cp_dac_mirror`` (tests/faults/cp_dac_mirror.patch): Nb3 of the main pump's reference
       at 8 fins for 4, I_CP1 twice at every CPC; ``fails = "spec:fn_n8"``
     - ``signoff sim signoff/godwit.toml model --corner C`` on a patched copy (2026-12-22): fn_n8
       17.97 / 14.31 / 19.81 / 19.45 MHz at tt / ss / ss_cold / ff (3 of 4 outside 9..16), zeta_n8
       0.552 / 0.595 at tt / ss; the pump bench's rows met with the patch; signoff's faults check
       on a copy holding only this fault: "fail fn_n8 ... 3 outside"; S11: faults 5 of 5, this one
       failing fn_n8 at 19.81 MHz (ss_cold), 3 of 4 outside, and fn_n8 met without it; S12 the
       same
   * - L12
     - a new user meets a silent PDK_ROOT fallback, a traceback without ngspice, and figures from
       different runs
     - low
     - ``make lock`` and ``make test`` check the kit and tools first (bench/need.sh), one line and
       exit 2; the benches raise one line for PDK_ROOT unset, ngspice or iverilog off PATH (no
       fallback path); ``make docs`` writes the datasheet, the README's table with ``make lock``'s
       bench time and the benches' CPU, and the plots from one run folder, each naming that run
     - ``env -u PDK_ROOT make lock`` and ``make lock`` with ngspice off PATH (2026-12-22): "godwit:
       PDK_ROOT is not set: ..." and "godwit: 'ngspice' is not on PATH", exit 2; README and
       datasheet from the one run named in them
   * - L13
     - the window's passives' crossings were left unrun on a false reason (the cell's delay is set
       by
       {rscale})
     - medium
     - a 'tool:' row saying what signoff sim printed, and the own check standing in: ``make
       crossings ONLY=win`` runs the win deck signoff writes at the base corner with rscale and
       cscale set to the crossing's, judged against the rows' limits (doc/crossings.py); at ss with
       passives 0.8 the cell misses (OUTL at a 95 ps error): pending ``crossings-win-lol``; no
       resistor value meets both ends (``notes/crossings-win-lol-ss-small-passives.md``)
     - ``make crossings JOBS=1 ONLY=win`` on 62afa4a (2026-12-22, ``doc/crossings.md``): ff with
       passives 1.2 met (t_win 61.575 ps, t_lol 189.06 ps); ss with passives 0.8 void (OUTL rises
       in the ±100 ps cases); open
   * - P18
     - the window cell's flags act at phase errors away from the delays the rows judge: INW stays
       set at +62.5 ps at tt and +67.5 ps at ss, ss_cold and ff with passives 1.2 (row window: at
       most 65 ps); OUTL rises 1..21 ps before t_lol; the win bench judges the delays only
     - high
     - none yet: pending ``win-flag-thresholds`` (``notes/win-flag-thresholds.md``)
     - scratch bisection of the win decks signoff wrote at each corner and crossing (2026-12-22);
       no committed bench yet
   * - P19
     - the drift section and the crossings document claimed conditions their benches never ran
     - low
     - both narrowed; the crossings document lists those not run
     - ``doc/datasheet.md`` (S13); ``doc/crossings.md`` (X5)
   * - P6
     - the div bench read the ring's highest frequency off the soft clamp's level (0.3..1.2 % low;
       early periods at ff)
     - medium
     - each ring run starts from the clamp's own operating point; VCTRL over the read periods
       printed against the clamp's DC level, the bench fails beyond 3 mV
       (``notes/div-fast-end-start.md``)
     - div bench at every corner (S5): errors 0, VCTRL within 0.1 mV of the clamp's level
   * - P7
     - the model's edge decks found no operating point at tt with cp's drivers and ilock's gating
       together: model, settle and loop exited 1 there
     - high
     - the logic nets' idle levels as nodesets (``notes/model-edge-deck-op.md``)
     - model, settle and loop at tt (S5)
   * - P8
     - the settling run rested 1.9 ps apart before and after the phase step at ff: agree rows
       missed (50.4 %, 29.5 %)
     - high
     - the settling run with the step at 1.25 ps a step; at 2.5 ps the pump's charge near zero
       error wandered by about 1 ps of phase (``notes/settle-fine-step.md``)
     - rows ``agree_settle`` (at most 16.4 %, ff) and ``agree_overshoot`` (at most 12.2 %, ss) met
       at every corner (S5)
   * - P9
     - the window cell's delays grew with the wire load: at ss with 0.3 fF, t_win 75.0 ps and
       t_lol 206.1 ps, both rows missed
     - medium
     - each delay cell 30 or 37 kohm into a 12-fin gate (was 100 kohm into 3 fins), so the gate,
       not the wire, sets the delay (``notes/win-wire-load.md``)
     - win bench at every corner at 0.15 and 0.3 fF (``notes/win-ff-timestep.md``, 2026-12-22):
       t_win 44.0..59.2 ps, t_lol 130.5..175.6 ps; S8; W
   * - P10
     - static phase error under mismatch missed at ss_cold (30.3 ps): one seed's main pump at
       0.57 uA, cp's reference chain in weak inversion, and replica amplifier 1's offset
     - high
     - cp: Nb3 4 fins and Nb4 16 (ratios kept), Na1..Na4 8 fins (``notes/pfdcp-static-phase.md``)
     - pfdcp bench, row ``static_phase`` at every corner (S7): 5.47 (ff) to 10.56 ps (ss_cold);
       pump rows met (S7: balance within 0.29 ps, gap at most 1.49 ps, replica margin at least
       66.2°)
   * - P11
     - cutting 1.6 fF off the ring's OP and ON for obuf's larger inputs made band 7 1 % faster at
       ss: band search tied bands 6 and 7 at N = 16, and fN, ζ, jitter and supply_step missed there
     - high
     - 1.35 fF cut, set at ss (``notes/ring-obuf-load-band-tie.md``); 0.4 % from the tie
     - model bench at every corner (S7): fN 10.22..14.03 MHz, ζ 0.75..0.88, every N locks,
       supply_step at most 43.5 ps (ss)
   * - P12
     - the settling run stopped ("timestep too small") at the instant the logic's lock flag left
       d_cosim, at tt (N = 16) and in S7 also at ss_cold (N = 16) and ff (N = 8)
     - low
     - the bench reruns that settling run once with the logic's clock-to-output at 51 ps, and says
       so; cause not found (``notes/settle-logic-output-stop.md``); it costs about 9 CPU-minutes a
       rerun
     - settle bench at every corner (S7): every row met after the rerun
   * - P13
     - the win bench at ff stopped on "timestep too small" in the REF buffer after cp's change
       (P10): rows window and window_lol without figures (S7)
     - high
     - maximum step 10 ps in bench/win.sp (``notes/win-ff-timestep.md``)
     - win bench at every corner at 0.15 and 0.3 fF (2026-12-22); S8
   * - P14
     - the model bench's PFD deck found no operating point at ff with passives 1.2 (a crossing):
       source stepping alone missed it in a narrow band of the held VBN, and none of the model's
       rows had a figure there
     - medium
     - an edge deck whose operating point fails by source stepping runs once more with gmin
       stepping, and the bench says so (``notes/crossings-model-pfd-op-ff-large-passives.md``)
     - ``make crossings`` (2026-12-22): model at ff with passives 1.2, every row met; model
       bench at every corner in S9
   * - P15
     - the routed logic broke the flow's DRC deck 78 times: the kit's cells as drawn, common
       cells' pins, M4 rules the technology LEF does not give the router, the grid's via arrays
     - medium
     - dont-use cells, a supply grid of M1/M2 rails and M3 stripes, routing on M2..M3: 24 left
       (18 inside TIEHIx1 and DFFASRHQNx1, 6 at pins); a synchronous reset (scratch) cleared the
       cells but failed the logic bench's reset case and the loop deck
       (``notes/flow-drc-attempt-1-flow.md`` and attempts 2, 3); then the settings of L5: 0
     - flow bench (S9: 24); flow bench run flow-a4c (2026-12-22) and S10: 0
   * - P16
     - at crossings outside the four corners the model misses zeta_n8 (0.94 at ss, -40 C,
       0.735 V), zeta_n16 (0.599) and jitter (5.24 ps) at ss with passives 0.8: the CPC table from
       tt does not follow the corner
     - medium
     - none yet: pending ``crossings-zeta-n8``, ``crossings-zeta-n16``, ``crossings-jitter``
     - ``make crossings`` (2026-12-22, ``doc/crossings.md``)
   * - P17
     - a bench that reruns a transient stopped by ngspice says so in its own words, not
       ngspice's, so signoff's voiding of runs with an ngspice error does not see the stop
     - medium
     - none yet: the reruns' figures are complete runs' and the stopped runs' logs stay in the
       run folders; pending ``rerun-wording``
     - pending ``rerun-wording``
