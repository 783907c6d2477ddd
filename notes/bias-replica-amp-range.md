# bias: replica amplifier ran out of output range at the ends of VCTRL

What failed: with a single-stage PMOS-pair amplifier driving VBN, the replica output X could not follow
VCTRL below ~0.25 V (VBN must exceed the pair's source node SA) nor, with a strong second stage, in
mid range at ss (Y pinned just below SA, X 40 mV under VCTRL). DC sweeps of bias, tt/ss/ff, 2026-12-20.
Cause: at 0.7 V the pair's common mode (0.15..0.5 V) leaves Y a window of only ~0.1 V .. SA - 0.05 V,
and SA itself moves with VCTRL.
Fix: two stages (PMOS pair, l = 42n, into a PMOS lvt nfin=2 l=42n driving a diode nmos_lvt nfin=1
l=42n at VBN), sized so Y stays inside its window at every corner; VBP tracks VCTRL within ~5 mV
over 0.2..0.5 V (ss: 12 mV at 0.15 V, where the replica's input + tail run in triode).
