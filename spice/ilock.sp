* ilock: fast-lock current injection onto VCTRL and VBP (F1)
* Technique: "A 0.9 V Wideband SPLL With an Adaptive Fast-Locking Circuit", section Proposed AFLCC
* loop and circuit.
.subckt ilock SPU SPD FL_EN VBP VBN VCTRL VDD VSS
* ---- switch gating: FL_EN gates the switch legs only; reference and amplifier run with the
* bias (off with it: VBN = 0, VBP = VDD), so both directions inject from the first pulse (K5)
Nei ENB FL_EN VSS VSS nmos_lvt nfin=1 l=21n
Nep ENB FL_EN VDD VDD pmos_lvt nfin=1 l=21n
* SPU through a pass gate: no gate delay added, SPU's timing against SPD kept
Ntn SPU FL_EN SPUG VSS nmos_lvt nfin=2 l=21n
Ntp SPU ENB SPUG VDD pmos_lvt nfin=2 l=21n
Ntz SPUG ENB VSS VSS nmos_lvt nfin=1 l=21n
* SPDB = not (SPD and FL_EN): one gate, as the inverter it replaces
Nsp1 SPDB SPD VDD VDD pmos_lvt nfin=3 l=21n
Nsp2 SPDB FL_EN VDD VDD pmos_lvt nfin=3 l=21n
Nsn1 SPDB SPD sn VSS nmos_lvt nfin=6 l=21n
Nsn2 sn FL_EN VSS VSS nmos_lvt nfin=6 l=21n
* ---- reference at the ring's tail density (as in cp): 1 fin at VBN + 3 fins at VBFI, VBFI made
* from VBP through a 20 ns low-pass; 2I_D/3 -> /8 -> 2I_D/6 into 2 fins: VBI at 2I_D/12 a fin
Rf VBP VBPS {100k*rscale}
* VBP is VDD-referred (K2)
Cf VBPS VDD {0.2p*cscale}
* series device held on, as cp's
Ngs gs VSS VDD VDD pmos_lvt nfin=8 l=21n
Ngp VBFI VBPS gs VDD pmos_lvt nfin=3 l=21n
Ngn VBFI VBFI VSS VSS nmos_lvt nfin=4 l=42n
Nc1 pc VBN VSS VSS nmos_lvt nfin=1 l=42n
Nc1f pc VBFI VSS VSS nmos_lvt nfin=3 l=42n
Ncp pc pc VDD VDD pmos_lvt nfin=16 l=42n
Ncm VBI pc VDD VDD pmos_lvt nfin=8 l=42n
Ncd VBI VBI VSS VSS nmos_lvt nfin=2 l=42n
* ---- replica branch (one VCTRL leg with its switches held on); switches in every leg are
* sized in proportion to its current (1 : 12), so the VBP leg sees the same drops. Switches lvt:
* with the reference left on, slvt leaked 15 nA into VCTRL at ss with FL_EN = 0
Nr1 xn VBI VSS VSS nmos_lvt nfin=1 l=42n
Nr2 XR VDD xn VSS nmos_lvt nfin=1 l=21n
Nr3 XR VSS xp VDD pmos_lvt nfin=1 l=21n
Nr4 xp VPL VDD VDD pmos_lvt nfin=4 l=42n
* ---- amplifier: VPL rises when XR > VCTRL (less source current)
Na1 oa XR ta VSS nmos_slvt nfin=2 l=42n
Na2 VPL VCTRL ta VSS nmos_slvt nfin=2 l=42n
Na3 oa oa VDD VDD pmos_lvt nfin=2 l=42n
Na4 VPL oa VDD VDD pmos_lvt nfin=2 l=42n
* tail at VBN: on with the bias
Na5 ta VBN VSS VSS nmos_lvt nfin=1 l=42n
* dominant pole; VPL and XR follow VDD as VCTRL does (C1 to VDD, K2)
Cc VPL VDD {1p*cscale}
Cx XR VDD {20f*cscale}
* ---- VCTRL leg: k1 = nfin/12 = 1/12 (I_LOCK = main pump at CPC = 16: m = 2 at N = 16);
* the PMOS source is 4x the sink in fins, as in the replica
Nk1 kn1 VBI VSS VSS nmos_lvt nfin=1 l=42n
Nk2 kn1 SPUG VCTRL VSS nmos_lvt nfin=1 l=21n
Nk3 VCTRL SPDB kp1 VDD pmos_lvt nfin=1 l=21n
Nk4 kp1 VPL VDD VDD pmos_lvt nfin=4 l=42n
* ---- VBP leg: k2 = nfin/12 = 12/12 (I_LOCK2 = resistor pump, y = 12/12); source 4x in fins
Nm1 mn1 VBI VSS VSS nmos_lvt nfin=12 l=42n
Nm2 mn1 SPUG VBP VSS nmos_lvt nfin=12 l=21n
Nm3 VBP SPDB mp1 VDD pmos_lvt nfin=12 l=21n
Nm4 mp1 VPL VDD VDD pmos_lvt nfin=48 l=42n
* ---- wire loads of the local nets
CENB ENB 0 {cwire}
CSPUG SPUG 0 {cwire}
Csn sn 0 {cwire}
Cgs gs 0 {cwire}
CVBPS VBPS 0 {cwire}
CVBFI VBFI 0 {cwire}
Cpc pc 0 {cwire}
CVBI VBI 0 {cwire}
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
