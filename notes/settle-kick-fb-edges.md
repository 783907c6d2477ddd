# settle: a three-cycle injection run failed on its FB edge count

What failed: the settle bench at ff, N = 16 (`signoff sim signoff/godwit.toml settle --corner ff
--at ndiv=16`, commit b74ef0f, 2026-12-21) ended with "too few REF (4) or FB (3) edges" after
every whole-deck run had run through; every row at ff then read "not measured".

Cause (bench): the phase-error reader asked for four REF and four FB edges, a floor set for the
ten-cycle runs. The +1 ns run lasts three REF cycles, and its FB edge after the fourth REF edge
came after its end (tt and ss had it inside by chance).

Fix (bench): a run of k cycles asks for k edges of each (at most four). The rerun at ff (commit
24c7801, same command and date) met every row it judges: lock_check 0, counts 16 in every FB
period.
