# flow: OpenROAD crashed counting fanout violations

What failed: flow/sta.tcl stopped with signal 11 (in sta::CheckFanouts::check) at its call of
sta::max_fanout_violation_count on the routed logic (6_final.odb with its SPEF, slow corner,
2026-12-22); the flow exited 139 and no slack was reported.
Cause: the asap7 libraries and the SDC set no fanout limit (the flow's own max_fanout_limit is 0),
and the count crashed on nets with none.
Fix: sta.tcl counts slew and capacitance violations only; fanout has no limit to judge.
