# loop: cut_us read at t = 0 once FL_EN rose with the PFD's enable

What failed: once the lock-detect stand-in raised FL_EN with the PFD's enable (K5), FL_EN is low
from t = 0 to the enable, and the bench took the injection cut as the first time FL_EN was low:
cut_us would read -0.024 us (t = 0 less the enable at 24.06 ns). Found in reading the bench before
any run with the stand-in's change; the datasheet's 0.151 us (S4) predates it.
Cause: the cut was found as the first point with FL_EN below VDD/2, which held only while FL_EN
started high.
Fix (bench): the cut is FL_EN's first falling edge after the PFD's enable, in the final analysis
and in the progress lines.
