# win: INW is not held over the REF rising edge

What failed: in the whole transistor loop (tt, N = 16, scratch run of bench/loop.py, 2026-12-20)
the loop settled inside the window from about 330 ns on, but the lock-detect stand-in, sampling
INW 1 ns after each REF rising edge, never counted a cycle: INW rose to 0.65 V 30 ps after each
REF falling edge and fell to about 0.33 V at the next REF rising edge.
Cause: INW and OUTL come out of TSPC registers clocked on REF's falling edge; their last stage is
dynamic, and its node shares charge when REF rises, so the flag is valid only from the falling
edge to the next rising edge, not "held for the next cycle" as the architecture's win row says.
Fix so far (bench): the lock-detect stand-in samples INW 1 ns after REF's falling edge. Open (cell):
a static output latch (or a keeper) on INW and OUTL so that the logic, clocked by REF's rising
edge, reads a held flag; listed in signoff/pending.
