* lf: loop filter capacitors and the VCTRL preset
* ports: VCTRL VBP PRESET VDD VSS (order of the architecture, section Blocks)
* C1 on VCTRL and C2 = C1/20 on VBP (values: loop sizing). While PRESET = 1 a self-biased
* inverter (gates tied to its output VPR) makes V_PRE and a wide NMOS switch ties VCTRL to it.
* The inverter is ratioed so that V_PRE sits where the ring's bands are near 3/4 of their top
* frequency: slvt NMOS against a weak rvt PMOS. It pulls both ways with gm_n + gm_p and grows
* its current with the error, so C1 (1.2 pF) settles in well under 50 ns. PRESET = 0: the
* inverter's foot switch is open, no static current, the switch is off.
.subckt lf VCTRL VBP PRESET VDD VSS
* loop sizing (bench/size_loop.py on the tt ring bench): C1 for fN = 12.5 MHz with CPC = 16 at
* N = 16; C2 = C1/20, the ripple capacitor on the bias output
C1 VCTRL VSS {1.2p*cscale}
C2 VBP VSS {0.06p*cscale}
* V_PRE generator (on only while PRESET = 1)
Npp VPR VPR VDD VDD pmos_rvt nfin=2 l=42n
Npn VPR VPR FT VSS nmos_slvt nfin=6 l=42n
Npf FT PRESET VSS VSS nmos_lvt nfin=4 l=21n
* preset switch
Nsw VCTRL PRESET VPR VSS nmos_lvt nfin=8 l=21n
CVPR VPR 0 {cwire}
CFT FT 0 {cwire}
.ends
