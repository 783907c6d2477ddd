# win bench: .ic on a node with a capacitor to VDD starts it above the supply

What failed: in the win bench (scratch runs, 2026-12-21, tt) ilock's VPL, set by `.ic` to 0.37 V,
read 0.98 V at 5 ns and 0.92 V at 17 ns; cp's VPC read 0.91 V at 5 ns. ilock's sources were off, so the
ilock load on SPD was biased wrongly.

Cause: under `uic` a capacitor starts from the `.ic` voltages of its nodes and 0 V on every other
node, the supply included. Cc from VPL to VDD started at 0.37 V, so VPL began at VDD + 0.37 V and
its amplifier slews it down at a few mV/ns. A four-line deck (1 pF from a 0.7 V source to a node
with `.ic` 0.37 V) starts that node at 1.07 V.

Fix: nodes with a capacitor to VDD (ilock VPL, cp VPC and VPB2) get `.ic` V - vdd. VPL then reads
0.368 V at 1 ns and 0.381 V at 17 ns at tt (operating point 0.381 V); VPC 0.450 / 0.469 V.
The loop deck's `.ic` nodes (VCTRL, VBP, the ring's outputs) have no capacitor to VDD.
