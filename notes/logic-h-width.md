# logic: six-bit H registers cannot give the characterised CPC table

What failed: with h held in 6 bits (the architecture's first plan) the logic's CPC = round(K·h/N)
differs from model/band_search.cpc, which uses the tt table's h (bench/loop_table_tt.csv) as
reals: 17 of the 72 band and N pairs at a step of 1/16 (h up to 3.9), 12 at 1/24 (up to 2.6),
28 at 1/8. Found by rtl/gen_defaults.py's check before any simulation (2026-12-21).
Cause: K·h/N lands within a step's rounding of a half for many pairs (e.g. band 0, N = 8:
192·0.4142/8 = 9.94, while 7/16 gives 10.5 and rounds to 11).
Fix: H is 8 bits in hundredths, the coarsest decimal step that gives all 72 codes (h up to 2.55;
CPC stays within 6 bits, 61 at most); the generator fails if a code differs.
