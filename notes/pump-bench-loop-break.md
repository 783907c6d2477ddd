# pump bench: the replica loop's return ratio rose above 1 at 10 GHz

What failed: with a series voltage source at the PMOS source's gate and T = -v(out)/v(gate), the
main loop with its zero resistor read |T| = 1.0 again at 10 GHz and 3 at 100 GHz (tt, CPC 5).
Cause: one injection reads T + Z_out/Z_in; with 20 kOhm at the amplifier's output and a few fF
of gate, Z_out/Z_in reaches 1 in the GHz range.
Fix: Middlebrook's double injection (a voltage in series, then a current into the node):
T = (T_v T_i - 1)/(T_v + T_i + 2), exact for any Z_out/Z_in.
