# Model: a loop past the sampled-loop limit simulated without a word

What failed: only `step_fit` refused a loop whose limit sum 2π·ζ·x + π²·x² (x = fN/fref) is 1
or more (K9). With ωN/ωref = 0.08, ζ 0.7 and injection m = 4 (limit sum 1.66 injecting, 0.415
without), `closed_form` reported the sum without a flag and the lock simulation either swung
±83 ps a cycle, reporting only `locked_all = False`, or locked from a 5 % preset with nothing
said (the design review, section Review of the logic and margins landing, L10).

Cause: the limit was judged where a fit needs it, not where the model leaves its domain. The
continuous-time fN and ζ that the rows quote stop describing the sampled loop there, whatever
entry point runs it.

Fix (model/loop.py):

| entry | check |
|---|---|
| `closed_form` | `past_limit` beside `limit_sum` |
| `within_limit` | ValueError naming the sum, VCTRL, ζ, x and whether injecting |
| `simulate` / `events` | at the start VCTRL and at the lock point (`lock_point`, the ring at N·fref), injecting when FL_EN may be up |
| `lock_time`, `relock_time`, `disturbance_peak` | through `simulate` |
| `step_fit` | as before, through `within_limit` |
| the logic's stepping form (the logic bench's plant) | each loop it closes (PFD_EN up, PRESET off) at that loop's lock point, injecting when FL_EN is up |

A loop with no type-II closed form (a pump of the wrong sign, no pump current) is not judged:
its run shows what it does, as the model's tests of those cases expect.

Test: `test_every_entry_refuses_a_loop_past_the_sampled_limit_when_injecting` in model/tests
(`python3 -m pytest -q model/tests`, 2026-12-22: 56 passed). The product's loops stay inside:
limit sum injecting at N = 16 at most 0.68 (sign-off run S10); the logic bench (run logic-l10,
`signoff sim signoff/godwit.toml logic --corner tt`, 2026-12-22) 0 failures.
