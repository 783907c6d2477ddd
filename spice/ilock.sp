* ilock: fast-lock current injection (the adaptive fast-locking current of "A 0.9 V Wideband SPLL
* With an Adaptive Fast-Locking Circuit", section Proposed AFLCC loop and circuit; the
* architecture, sections Loop equations and Blocks; the design review, finding F1).
* Ports: SPU SPD FL_EN VBP VBN VCTRL VDD VSS
* SPU sinks, SPD sources (same polarity as the pumps): I_LOCK = k1*2I_D onto VCTRL and
* I_LOCK2 = k2*2I_D into VBP. Sinks mirror VBN (nmos_lvt l=42n, as the ring tail, nfin=12 = 2I_D).
* Sources: a replica branch (sink nfin=1 at VBN, source PMOS at VPL, on-switch replicas) is held at
* VCTRL by an amplifier that sets VPL, so the PMOS sources match the sinks at the output voltage
* (VBP tracks VCTRL through the bias, so the VBP leg shares VPL). FL_EN = 0: the sink gate line VBL
* is grounded and VPL pulled to VDD; nothing conducts, no static current.
.subckt ilock SPU SPD FL_EN VBP VBN VCTRL VDD VSS
* ---- enable: VBL = VBN when FL_EN = 1, else VSS; VPL to VDD when FL_EN = 0
Nei ENB FL_EN VSS VSS nmos_lvt nfin=1 l=21n
Nep ENB FL_EN VDD VDD pmos_lvt nfin=1 l=21n
Nen1 VBL FL_EN VBN VSS nmos_lvt nfin=2 l=21n
Nen2 VBL ENB VSS VSS nmos_lvt nfin=1 l=21n
Nen3 VPL FL_EN VDD VDD pmos_lvt nfin=1 l=21n
* ---- SPD inverted for the PMOS switches
Nsi1 SPDB SPD VDD VDD pmos_lvt nfin=3 l=21n
Nsi2 SPDB SPD VSS VSS nmos_lvt nfin=3 l=21n
* ---- replica branch (one VCTRL leg with its switches held on); switches in every leg are
* sized in proportion to its current (1 : 8), so the VBP leg sees the same drops
Nr1 xn VBL VSS VSS nmos_lvt nfin=1 l=42n
Nr2 XR VDD xn VSS nmos_slvt nfin=1 l=21n
Nr3 XR VSS xp VDD pmos_slvt nfin=1 l=21n
Nr4 xp VPL VDD VDD pmos_lvt nfin=4 l=42n
* ---- amplifier: VPL rises when XR > VCTRL (less source current)
Na1 oa XR ta VSS nmos_slvt nfin=2 l=42n
Na2 VPL VCTRL ta VSS nmos_slvt nfin=2 l=42n
Na3 oa oa VDD VDD pmos_lvt nfin=2 l=42n
Na4 VPL oa VDD VDD pmos_lvt nfin=2 l=42n
Na5 ta VBL VSS VSS nmos_lvt nfin=1 l=42n
Cc VPL VDD {1p*cscale}
Cx XR VSS {20f*cscale}
* ---- VCTRL leg: k1 = nfin/12 = 1/12 (loop sizing: I_LOCK = main pump at CPC = 16, K = 192);
* the PMOS source is 4x the sink in fins, as in the replica
Nk1 kn1 VBL VSS VSS nmos_lvt nfin=1 l=42n
Nk2 kn1 SPU VCTRL VSS nmos_slvt nfin=1 l=21n
Nk3 VCTRL SPDB kp1 VDD pmos_slvt nfin=1 l=21n
Nk4 kp1 VPL VDD VDD pmos_lvt nfin=4 l=42n
* ---- VBP leg: k2 = nfin/12 = 8/12 (loop sizing: I_LOCK2 = resistor pump, y = 8/12); source 4x in fins
Nm1 mn1 VBL VSS VSS nmos_lvt nfin=8 l=42n
Nm2 mn1 SPU VBP VSS nmos_slvt nfin=8 l=21n
Nm3 VBP SPDB mp1 VDD pmos_slvt nfin=8 l=21n
Nm4 mp1 VPL VDD VDD pmos_lvt nfin=32 l=42n
* ---- wire loads of the local nets
CENB ENB 0 {cwire}
CVBL VBL 0 {cwire}
CVPL VPL 0 {cwire}
CSPDB SPDB 0 {cwire}
Cxn xn 0 {cwire}
CXR XR 0 {cwire}
Cxp xp 0 {cwire}
Coa oa 0 {cwire}
Cta ta 0 {cwire}
Ckn1 kn1 0 {cwire}
Ckp1 kp1 0 {cwire}
Cmn1 mn1 0 {cwire}
Cmp1 mp1 0 {cwire}
.ends
