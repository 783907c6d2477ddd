# ngrun test: the stop case assumed the slots' order

What failed: `test_stopped_while_waiting_kills_every_ngspice` (bench/tests/test_ngrun.py) failed 3 of
5 times on a loaded machine (`python3 -m pytest -q bench/tests/test_ngrun.py`, 2026-12-23, beside
the settle bench runs): it stopped the group after a fixed 1 s and then read the pid files of
long0 and long1.

Cause: side_by_side's threads take ngrun's NPAR slots in no set order; long2 at times started
before long1, so long1 had no pid file, and under load the two stand-ins had not always started
within 1 s.

Fix (test): the stop comes once two of the three stand-ins have started, whichever two (a 0.1 s
tick, 100 ticks at most); the test then asserts that exactly two started, neither is alive, and no
run starts after the stop. Assertions kept: every started ngspice killed, the third never started,
no file claim or live process left. 6 runs of the file and 3 of model/tests and bench/tests passed
after it (82 passed); the sign-off run S12 ran it too.
