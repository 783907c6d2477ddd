* bias: replica bias of the ring
.subckt bias VCTRL EN VBP VBN VDD VSS
* replica 1: two ring half-stages in parallel (x4 for noise, R9)
Nr1d X X VDD VDD pmos_slvt nfin=8 l=21n
Nr1c X VCTRL VDD VDD pmos_slvt nfin=8 l=21n
Nr1i X VDD S1 VSS nmos_slvt nfin=64 l=21n
Nr1t S1 VBN VSS VSS nmos_lvt nfin=12 l=42n
* VBF from VCTRL, not from VBP: the amplifier never sees a kick on VBP
Nr1f S1 VBF VSS VSS nmos_lvt nfin=36 l=42n
* replica 2: loads merged into one diode, gm_b
Nr2d VBP VBP VDD VDD pmos_slvt nfin=4 l=21n
Nr2i VBP VDD S2 VSS nmos_slvt nfin=16 l=21n
Nr2t S2 VBN VSS VSS nmos_lvt nfin=3 l=42n
* VBF from VCTRL: at the ring's VBP-made VBF this tail would close a loop of gain 1
Nr2f S2 VBF VSS VSS nmos_lvt nfin=9 l=42n
* VBF generator as the ring's, gate at VCTRL (x4 for noise, R9)
Ngs gs ENB VDD VDD pmos_lvt nfin=32 l=21n
Ngp VBF VCTRL gs VDD pmos_lvt nfin=12 l=21n
Ngn VBF VBF VSS VSS nmos_lvt nfin=16 l=42n
Ngd VBF ENB VSS VSS nmos_lvt nfin=4 l=21n
* amplifier stage 1: PMOS pair, 16 first-cut stages in parallel (26 uA a side, tt); its input
* noise reaches VBN without C1 and gave most of the jitter at 1.7 uA a side (R9)
Rt VDD SA {5k*rscale}
Na1 D1 VCTRL SA VDD pmos_slvt nfin=64 l=42n
Na2 Y X SA VDD pmos_slvt nfin=64 l=42n
Nm1 D1 D1 SM VSS nmos_lvt nfin=32 l=42n
Nm2 Y D1 SM VSS nmos_lvt nfin=32 l=42n
Nme SM EN VSS VSS nmos_lvt nfin=32 l=21n
* stage 2: small, so Y stays below SA at every corner; x4 lost the jitter deck's op at ff
Ns2 VBN Y VDD VDD pmos_lvt nfin=16 l=42n
Nd VBN VBN VSS VSS nmos_lvt nfin=8 l=42n
* dominant pole at Y; returned to VDD, Ns2's source (K2)
Cc Y VDD {800f*cscale}
* enable
Npy Y EN VDD VDD pmos_lvt nfin=1 l=21n
Npb VBP EN VDD VDD pmos_lvt nfin=2 l=21n
Nib ENB EN VSS VSS nmos_lvt nfin=1 l=21n
Npib ENB EN VDD VDD pmos_lvt nfin=1 l=21n
Nnb VBN ENB VSS VSS nmos_lvt nfin=1 l=21n
* ---- VBP window (A1): load current j(VBP) against 2 j(X) + I_RH on each side.
* The ring turns faster once its loads carry ~0.2 of the replica current at V_PRE, ~0.25 at the
* slow end; I_RH tightens the window where j(X) is small. l = 42n: less DIBL between branches.
Nws DS VBP VDD VDD pmos_slvt nfin=1 l=42n
Nwd DS DS VSS VSS nmos_lvt nfin=2 l=42n
* high side: trips at 6.5 j(VBP) = 2 j(X) + I_RH (+0.09..+0.14 V at V_PRE, +0.03 V at the clamp)
Nwhr ZH X VDD VDD pmos_slvt nfin=2 l=42n
Nwhm ZH DS VSS VSS nmos_lvt nfin=13 l=42n
Nwho ZH RH VDD VDD pmos_slvt nfin=1 l=21n
* >= 1 mA at ss_cold, ZH = 0.5 V; rvt: an lvt leaked 5x more (gm_b +3 % at ss)
Nwhc VBP ZH VSS VSS nmos_rvt nfin=160 l=21n
Nwhz ZH ENB VSS VSS nmos_lvt nfin=1 l=21n
* lifts ZH at once: on the comparator alone a 1 mA step overshot to 1.27 V
Cwh VBP ZH {2f*cscale}
* low side: trips at j(VBP) = 2 j(X) + I_RH
Nwlr ZL X VDD VDD pmos_slvt nfin=2 l=42n
Nwlm ZL DS VSS VSS nmos_lvt nfin=2 l=42n
Nwlo ZL RH VDD VDD pmos_slvt nfin=1 l=21n
* ~0.9 mA at VDD - VBP = 0.2 V, ss. rvt: ZL sits ~0.1 V under VDD inside the window (pull-up in
* triode), where an lvt leaked 9 uA at ss
Nwlc VBP ZL VDD VDD pmos_rvt nfin=80 l=21n
Nwlz ZL EN VDD VDD pmos_lvt nfin=1 l=21n
Cwl VBP ZL {2f*cscale}
CDS DS 0 {cwire}
CZH ZH 0 {cwire}
CZL ZL 0 {cwire}
* ---- VCTRL clamps (F3, R5)
* RH = VDD - Vsg of a load-type diode at 3.0..5.4 uA: band 0 still runs 0.2..0.6 GHz there at
* every corner (a fixed share of VDD left it at 0.07 GHz at ss_cold)
Nrh RH RH VDD VDD pmos_slvt nfin=1 l=21n
Rrh RH FH {100k*rscale}
* own foot: through Nfe its 3 uA lifted RL by 7 mV
Nfh FH EN VSS VSS nmos_lvt nfin=1 l=21n
* RL = 0.575 x an nmos_lvt diode at ~0.4 uA: highest at ff, cold, where the stages need it
Rrf VDD ND {1000k*rscale}
Nnd ND ND FT VSS nmos_lvt nfin=1 l=42n
Rx1 ND RL {850k*rscale}
Rx2 RL FT {1150k*rscale}
* holds RL (0.5 Mohm) against charge kicks: at a uic start the fast pair's gate lifted it 0.16 V
Crf RL VSS {20f*cscale}
Nfe FT EN VSS VSS nmos_lvt nfin=2 l=21n
* EN = 0: FT drawn up through 2 Mohm (afloat it leaked 0.5 uA more at ff, a bare switch 6 uA at ss)
Nft FU EN VDD VDD pmos_lvt nfin=1 l=21n
Rft FU FT {2000k*rscale}
* Each clamp is proportional: a pair's difference current, k (I1 - I2), feeds a diode that the
* clamp device mirrors. Hazard: a comparator driving a switch here cycled as a bang-bang loop
* under a pump's 100 uA; the diode node is low-impedance, so the loop crosses over below its pole.
* slow end: sinks from VCTRL past RH; off with EN = 0 (RH at VDD, OHB held low)
Nhb NB RH VDD VDD pmos_slvt nfin=1 l=21n
Nhn NB NB VSS VSS nmos_lvt nfin=1 l=42n
* tail 2 I_RH
Nht TH NB VSS VSS nmos_lvt nfin=2 l=42n
* pair 3:2: balance nVt ln 1.5 under RH, so 100 uA is held near RH
Nh1 MH1 VCTRL TH VSS nmos_lvt nfin=12 l=42n
Nh2 OH RH TH VSS nmos_lvt nfin=8 l=42n
* k = 2: I1 into OHB
Nh3 MH1 MH1 VDD VDD pmos_lvt nfin=4 l=42n
Nh4 OHB MH1 VDD VDD pmos_lvt nfin=8 l=42n
* k = 2: I2 out of OHB; wide, for a small drop in triode once I1 < I2
Nh5 OH OH VDD VDD pmos_lvt nfin=4 l=42n
Nh6 MH2 OH VDD VDD pmos_lvt nfin=8 l=42n
Nh7 MH2 MH2 VSS VSS nmos_lvt nfin=32 l=42n
Nh8 OHB MH2 VSS VSS nmos_lvt nfin=32 l=42n
* M ~ 50; rvt: 8 nA off at ss, 125 C; 0.3 mA at ss_cold with VCTRL 0.40 V
Nhd OHB OHB VSS VSS nmos_rvt nfin=1 l=42n
Nhc VCTRL OHB VSS VSS nmos_rvt nfin=32 l=21n
Nhz OHB ENB VSS VSS nmos_lvt nfin=1 l=21n
* keeper: OHB at VSS while I1 < 0.75 I2. Hazard: the pair's tail at 125 C (~100 mV a decade)
* keeps OHB off VSS far inside the balance; without the keeper the clamps leaked 11 nA at
* VCTRL = 0.35 V and 16 nA at 0.20 V at ss. It releases before the balance, never the clamp.
Nhq1 QH MH1 VDD VDD pmos_lvt nfin=1 l=42n
Nhq2 QH MH2 VSS VSS nmos_lvt nfin=3 l=42n
Nhq3 QH ENB VSS VSS nmos_lvt nfin=1 l=21n
Nhi1 KH QH VDD VDD pmos_lvt nfin=1 l=21n
Nhi2 KH QH VSS VSS nmos_lvt nfin=1 l=21n
Nhk OHB KH VSS VSS nmos_lvt nfin=1 l=21n
* fast end: sources into VCTRL under RL; tail 2 I_RH
Nlt TL RH VDD VDD pmos_slvt nfin=2 l=21n
* pair 3:2: balance nVt ln 1.5 over RL
Nl1 ML1 VCTRL TL VDD pmos_lvt nfin=12 l=42n
Nl2 OL RL TL VDD pmos_lvt nfin=8 l=42n
* k = 2: I1 out of OLB
Nl3 ML1 ML1 VSS VSS nmos_lvt nfin=4 l=42n
Nl4 OLB ML1 VSS VSS nmos_lvt nfin=8 l=42n
* k = 2: I2 into OLB; wide, for a small drop in triode (at 8 fins OLB sat 45 mV under VDD at ss)
Nl5 OL OL VSS VSS nmos_lvt nfin=4 l=42n
Nl6 ML2 OL VSS VSS nmos_lvt nfin=8 l=42n
Nl7 ML2 ML2 VDD VDD pmos_lvt nfin=64 l=42n
Nl8 OLB ML2 VDD VDD pmos_lvt nfin=64 l=42n
* M = 32. sram, the kit's highest-Vt PMOS: least leakage per uA at ss (0.28 nA a fin off, 125 C;
* rvt 0.9); 0.19 mA at ss with VCTRL at 0 V
Nld OLB OLB VDD VDD pmos_sram nfin=1 l=21n
Nlc VCTRL OLB VDD VDD pmos_sram nfin=32 l=21n
Nlz OLB EN VDD VDD pmos_lvt nfin=1 l=21n
* keeper: OLB at VDD while I1 < 0.75 I2, as the slow side's
Nlq1 QL ML1 VSS VSS nmos_lvt nfin=1 l=42n
Nlq2 QL ML2 VDD VDD pmos_lvt nfin=6 l=42n
Nlq3 QL EN VDD VDD pmos_lvt nfin=1 l=21n
Nli1 KL QL VDD VDD pmos_lvt nfin=1 l=21n
Nli2 KL QL VSS VSS nmos_lvt nfin=1 l=21n
Nlk OLB KL VDD VDD pmos_lvt nfin=1 l=21n
CRH RH 0 {cwire}
CRL RL 0 {cwire}
CND ND 0 {cwire}
CFT FT 0 {cwire}
CFH FH 0 {cwire}
CFU FU 0 {cwire}
CNB NB 0 {cwire}
CTH TH 0 {cwire}
CMH1 MH1 0 {cwire}
CMH2 MH2 0 {cwire}
COH OH 0 {cwire}
COHB OHB 0 {cwire}
CTL TL 0 {cwire}
CML1 ML1 0 {cwire}
CML2 ML2 0 {cwire}
COL OL 0 {cwire}
COLB OLB 0 {cwire}
CQH QH 0 {cwire}
CKH KH 0 {cwire}
CQL QL 0 {cwire}
CKL KL 0 {cwire}
Cgs gs 0 {cwire}
CVBF VBF 0 {cwire}
CX X 0 {cwire}
CS1 S1 0 {cwire}
CS2 S2 0 {cwire}
CSA SA 0 {cwire}
CD1 D1 0 {cwire}
CY Y 0 {cwire}
CSM SM 0 {cwire}
CENB ENB 0 {cwire}
.ends
