# cp: the switch drivers narrowed the PFD's short pulses

What failed: the first matched-complement drivers (K1) took UP and DN, one generator each, with
a cross-coupled pair of 1-fin l = 21 nm inverters and 2-fin stages. Pump bench at tt
(`signoff sim signoff/godwit.toml pump --corner tt`, scratch runs, 2026-12-21): both pumps
balanced within 0.2 ps, but the charge against error was 2.5x steeper near zero error than
beyond 8 ps (main pump 13..18 uA against 6.6 uA a ps of error).
Cause: at zero error the later of UP and DN is only 18..22 ps wide at the PFD, and it narrows by
1..3 ps as the error grows (the reset comes sooner). The latch resisted each first edge and the
2-fin stages at fan-out 5 gave slow edges, so a 19 ps DN came out of the chain 12 ps wide and a
23 ps one 22 ps wide. With UPB and DNB unloaded the PFD's reset also came sooner (pulses 21 ps
measured, against 25 ps in the PFD's own note with the former drivers).
Fix: latch l = 42 nm (weak), first stage 4 fins, middle stages 3 fins, and the generators fed
from UPB and DNB, whose load slows the reset as the former drivers did. The pump bench's gain
figure (charge slope within 5 ps of zero error over the slope beyond 8 ps), main pump: 1.07..1.16
at the four corners, against 1.08..1.12 for the cell as landed (build/signoff/post.pump.C and
pre2.pump.C, 2026-12-21); fed from UP and DN with the weak latch, the slopes between neighbouring
errors still rose about 1.4x near zero (scratch runs at the four corners).
