# settle: a whole-deck run restarted with uic moved the ring's edges by 5..8 ps

What failed: a whole-deck run started, with uic, from every node voltage of another run at one
of its points did not continue that run: at tt, N = 8, from 6.0 ns of the hold pass, CKOUT's
edges came 5.4, 6.7, 7.6, 8.3 ps early over the next 2 ns and FB's 8.3 ps (scratch runs of
bench/settle.py's decks, 2026-12-21). The first check of the relaxed options read 8.5 ps, while
the options alone moved the edges by 0.03..0.36 ps.

Cause: the kit's BSIM-CMG gives each device two internal nodes (`#di`, `#t`; 1162 in the whole
deck), which a raw file lists but `.ic` cannot set ("IC on non-existent node"). With uic they
start at 0 V, up to 0.77 V away, and the devices' charges start wrong. Linear interpolation of
the state between points was not the cause (0.02 ps against a saved point).

Fix (bench): restarts from a state run without uic: the operating point holds every listed node
at its value and settles the internal nodes. The same restart then follows the source run within
0.02 ps over 2 ns. The power-up (hold) pass keeps uic.

Then (the design review, section Review of the logic and margins landing, L9): a restart whose
operating point failed was rerun with uic, in the bench's own words. That fallback is removed: an
operating point that fails fails the bench.
