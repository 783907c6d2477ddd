# settle: the whole-deck runs "started in lock" ran away

What failed: the settle bench's ten-cycle runs of the whole transistor deck at tt, N = 8 (scratch
runs of bench/settle.py, 2026-12-21). Started with VCTRL and VBP at the settling run's locked levels
(uic, VDD ramped in 1 ns), the free-running ring read 4.58 GHz against 4.04 GHz from the ring's own
measurement; once the bias was left to settle for 12 ns with VCTRL held, the start frequency could
be trimmed to 0.0001 %, but after the PFD's enable the phase error still grew by 60..190 ps a cycle
(to -1.2 ns in ten cycles) while VCTRL fell 0.6 mV a cycle, and VBP dropped 50 mV at the first pulse.
Causes:
- with uic, nodes without an IC start at 0 V: the bias's amplifier, replica and VBF nodes took
  over 10 ns to settle, and the pumps' dummy nodes VR1 and VR2 (200 fF and 1 pF, charged by their
  replica amplifiers) over 100 ns; the first pulses then shared the dummy nodes' charge with
  VCTRL and VBP;
- uic also takes a capacitor's start from the ICs alone: VDD, not in the ICs, counted as 0 V for
  Cc1 (VPC to VDD), so VPC started at V(VPC) + VDD = 1.19 V and the DN pump was off for nanoseconds.
Fix (bench): an .op of bias, cp, ilock and lf with VCTRL held and the pumps idle gives the ICs of
every node of those cells, VDD included (the settling run starts from the same point at V_PRE); the
whole deck then settles 8 ns with VCTRL held by the bench, and every node's voltage at the end of
that pass (an ascii raw file of its last point) starts the trim passes and the runs. After the fix
(same scratch runs): the +-30 ps runs start at +10.5 and -49.3 ps (the REF buffer's delay shifts
both alike) and their difference falls from 59.8 to -8.8 ps in five cycles; the start frequency is
trimmed to 0.0001 %.
