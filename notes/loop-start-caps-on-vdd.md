# loop: the power-up start lifts VCTRL by VDD once C1 returns to VDD

What failed: the loop deck started with `uic`, VDD ramped from 0 V in 1 ns, and `.ic` on VCTRL
and VBP at V_PRE. With C1 (VCTRL), C2 (VBP) and the bias's Cc returned to VDD (the design review,
section Review of the corners landing, K2; applied as a scratch edit of lf and bias), the ramp
carries VCTRL up with VDD until the preset switch pulls it back. Scratch run of the loop deck, tt,
N = 16, band 5, CPC 15, 2026-12-21, first 40 ns (PRESET released at 22.06 ns, PFD enabled at 24.06 ns):

| t (ns) | 0 | 0.5 | 1 | 2 | 5 | 10 | 20 | 22.06 (release) |
|---|---|---|---|---|---|---|---|---|
| VCTRL (V) | 0.244 | 0.578 | 0.833 | 0.522 | 0.316 | 0.276 | 0.250 | 0.2483 |

V_PRE is 0.2437 V: the loop started 4.7 mV off its preset, the ring faster than band search
chose it, and no figure said so. With C1 on VSS the same deck starts right, so the fault shows only
with the cells as they will be.
Cause: `uic` takes each capacitor's start from the node ICs with VDD at 0 V, so C1 holds V_PRE
across it and VCTRL rides the ramp; the preset's generator then settles C1 from 0.83 V on its
falling gm, too slowly for the six REF cycles of preset.
Fix (bench):
- the supply is on from t = 0 and every node of bias, cp, ilock and lf starts at their operating
  point with VCTRL held at V_PRE and the pumps idle (an `.op`, as the settle bench's start), VDD
  among the ICs, so that each capacitor starts right whichever rail it returns to; lf's V_PRE node
  starts at V_PRE (PRESET is on from the start). This also starts the pumps' replica loops settled,
  as the start-up sequence's long preset leaves them (from 0 V they took over 100 ns).
- the bench reads VCTRL at PRESET's release and stops with an error when it is more than 2 mV from
  V_PRE (not a preset start); `preset_err_mv` is printed.
Same scratch deck with that start (2026-12-21): VCTRL 0.2442 V at 0, at most 0.2446 V (at 0.5 ns, the
ring starting), 0.2437 V at the release: preset_err 0.03 mV, alike with the capacitors on VSS and
on VDD (with VDD held, either rail is the same node for a capacitor).
