# cp: pump mismatch read 13-26% from back-to-back single pulses

What failed: the first cp_match deck ran UP alone and DN alone pulses of 500 ps (and later
100 ps) in successive REF cycles of one transient, and read |I_up - I_dn|/I up to 26%.
Cause: with the currents steered, a single UP (or DN) pulse leaves the other current alone in the
dummy node VR1/VR2 (10 uA into 50 fF for 500 ps = 100 mV), and the replica amplifier was still
recovering at the next measurement. In lock UP and DN pulse together and the dummy node stays
balanced; the error was the bench's, not the pump's.
Fix: one short transient a pulse, each from the idle (balanced) operating point; currents from
the difference of a 100 ps and a 50 ps pulse (edge charges cancel); dummy-node capacitors raised
to 200 fF (main) and 1 pF (resistor pump). Mismatch now below 1% at tt over 0.15 .. 0.48 V.
