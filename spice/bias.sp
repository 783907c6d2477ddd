* bias: replica bias of the ring (VBP follows VCTRL, VBN trims the tail)
* Replica 1 (half buffer, load gate at VCTRL) is held at output VCTRL by a two-stage amplifier that
* drives VBN; replica 2 (loads as one diode) gives VBP = VCTRL with output conductance gm_b. The
* amplifier has its own resistor tail, so there is no zero-current rest state (start-up: with VBN = 0
* the replica output sits above VCTRL, Y falls, Ns2 lifts VBN). EN = 0: no static current.
* VBP window (A1): VBP is held where the ring still slows as VBP rises (+0.09..+0.14 V at V_PRE,
* +0.03..+0.04 V at the slow clamp) and, below, where the loads carry twice their replica current.
* VCTRL clamps (F3, R5): slow end where band 0 still runs 0.2..0.6 GHz (a load-type diode's Vsg
* under VDD), fast end 0.575 of an NMOS diode voltage (below it, at ff, the stages lose gain).
* Each is a comparator and a clamp device (>= 100 uA).
.subckt bias VCTRL EN VBP VBN VDD VSS
* replica 1: two ring half-stages in parallel (see ring.sp), same density, so the same levels;
* four times the first cut for noise: X's noise reads as noise on VCTRL and reaches VBN without C1
* (R9). Tail split as the ring's: 12 fins at VBN, 36 at VBF (here made from VCTRL, so the amplifier
* never sees a kick on VBP)
Nr1d X X VDD VDD pmos_slvt nfin=8 l=21n
Nr1c X VCTRL VDD VDD pmos_slvt nfin=8 l=21n
Nr1i X VDD S1 VSS nmos_slvt nfin=64 l=21n
Nr1t S1 VBN VSS VSS nmos_lvt nfin=12 l=42n
Nr1f S1 VBF VSS VSS nmos_lvt nfin=36 l=42n
* replica 2: half a ring half-stage, its two loads merged into one diode (nfin = 2 x 2); gm_b = gm of
* this diode; its tail at replica 1's density (VBF from VCTRL: a tail at the ring's VBP-made VBF would
* close a loop of gain 1)
Nr2d VBP VBP VDD VDD pmos_slvt nfin=4 l=21n
Nr2i VBP VDD S2 VSS nmos_slvt nfin=16 l=21n
Nr2t S2 VBN VSS VSS nmos_lvt nfin=3 l=42n
Nr2f S2 VBF VSS VSS nmos_lvt nfin=9 l=42n
* VBF from VCTRL: the ring's generator (ring.sp) with its gate at VCTRL (four times the first cut
* for noise: it sets both replicas' tails, R9); Ngs opens it with EN = 0
Ngs gs ENB VDD VDD pmos_lvt nfin=32 l=21n
Ngp VBF VCTRL gs VDD pmos_lvt nfin=12 l=21n
Ngn VBF VBF VSS VSS nmos_lvt nfin=16 l=42n
Ngd VBF ENB VSS VSS nmos_lvt nfin=4 l=21n
* amplifier stage 1: PMOS pair (inputs at 0.15..0.5 V), resistor tail, NMOS mirror; Y falls as X rises.
* 16 first-cut stages in parallel (26 uA a side at tt): its input noise reads as noise on VCTRL and
* reaches VBN without C1; it gave most of the jitter at 1.7 uA a side (R9)
Rt VDD SA {5k*rscale}
Na1 D1 VCTRL SA VDD pmos_slvt nfin=64 l=42n
Na2 Y X SA VDD pmos_slvt nfin=64 l=42n
Nm1 D1 D1 SM VSS nmos_lvt nfin=32 l=42n
Nm2 Y D1 SM VSS nmos_lvt nfin=32 l=42n
Nme SM EN VSS VSS nmos_lvt nfin=32 l=21n
* stage 2: PMOS into a diode at VBN (VBN low impedance; Ns2 small so Y stays below SA at every corner);
* x8, not x16: its noise is negligible, and x4 left the jitter deck's operating point failing at ff
Ns2 VBN Y VDD VDD pmos_lvt nfin=16 l=42n
Nd VBN VBN VSS VSS nmos_lvt nfin=8 l=42n
* compensation: dominant pole at Y (x16 with stage 1, so the pole stays)
Cc Y VSS {800f*cscale}
* enable
Npy Y EN VDD VDD pmos_lvt nfin=1 l=21n
Npb VBP EN VDD VDD pmos_lvt nfin=2 l=21n
Nib ENB EN VSS VSS nmos_lvt nfin=1 l=21n
Npib ENB EN VDD VDD pmos_lvt nfin=1 l=21n
Nnb VBN ENB VSS VSS nmos_lvt nfin=1 l=21n
* VBP window: each side weighs VBP's load current j(VBP) (Nws, the loads' pmos_slvt) against the
* replica's j(X) plus I_RH, a copy of the slow-end reference's ~3 uA. With VBN held the ring turns
* faster once its loads carry ~0.2 of their replica current at V_PRE and ~0.25 at the slow end
* (VBN's fixed share of the tail dominates there): I_RH tightens the window where j(X) is small.
* l = 42n: half the loads' current, less DIBL between the branches.
Nws DS VBP VDD VDD pmos_slvt nfin=1 l=42n
Nwd DS DS VSS VSS nmos_lvt nfin=2 l=42n
* high side: ZH rises once 6.5 j(VBP) < 2 j(X) + I_RH (+0.09..+0.14 V at V_PRE, +0.03 V at clamp)
Nwhr ZH X VDD VDD pmos_slvt nfin=2 l=42n
Nwhm ZH DS VSS VSS nmos_lvt nfin=13 l=42n
Nwho ZH RH VDD VDD pmos_slvt nfin=1 l=21n
* sink: >= 1 mA at ss_cold with ZH = 0.5 V (rvt 9.8 uA a fin); lvt leaked 5x more (ss: gm_b +3 %)
Nwhc VBP ZH VSS VSS nmos_rvt nfin=160 l=21n
Nwhz ZH ENB VSS VSS nmos_lvt nfin=1 l=21n
* a fast rise of VBP lifts ZH at once (on the comparator's few uA a 1 mA step overshot to 1.27 V)
Cwh VBP ZH {2f*cscale}
* low side: ZL falls once j(VBP) > 2 j(X) + I_RH (-0.10..-0.16 V at the slow clamp, < 0 V at V_PRE)
Nwlr ZL X VDD VDD pmos_slvt nfin=2 l=42n
Nwlm ZL DS VSS VSS nmos_lvt nfin=2 l=42n
Nwlo ZL RH VDD VDD pmos_slvt nfin=1 l=21n
* source: ~0.9 mA at VDD - VBP = 0.2 V (ss, rvt 11.5 uA a fin); rvt because ZL sits ~0.1 V under
* VDD inside the window (its pull-up in triode): lvt leaked 9 uA there at ss
Nwlc VBP ZL VDD VDD pmos_rvt nfin=80 l=21n
Nwlz ZL EN VDD VDD pmos_lvt nfin=1 l=21n
Cwl VBP ZL {2f*cscale}
CDS DS 0 {cwire}
CZH ZH 0 {cwire}
CZL ZL 0 {cwire}
* ---- VCTRL clamps (off with EN = 0: foot Nfe open, OH pulled high, OL pulled low)
* references: RH = VDD - Vsg of a load-type pmos_slvt diode at 3.0..5.4 uA, where band 0 still runs
* 0.2..0.6 GHz (0.41 V at tt, 0.36 V at ss_cold): a 1 mA kick on VBP leaves it >= 0.19 GHz.
* 0.714 VDD (the first cut) sat where band 0 ran 0.07 GHz at ss_cold (R5).
* RL = 0.575 x the voltage of an nmos_lvt diode at ~0.4 uA (0.14/0.13/0.155 V at tt/ss/ff: the
* ring's fast-end limit is highest at ff, cold)
Nrh RH RH VDD VDD pmos_slvt nfin=1 l=21n
Rrh RH FH {100k*rscale}
* own foot: through Nfe its 3 uA lifted FT and RL by 7 mV
Nfh FH EN VSS VSS nmos_lvt nfin=1 l=21n
Rrf VDD ND {1000k*rscale}
Nnd ND ND FT VSS nmos_lvt nfin=1 l=42n
Rx1 ND RL {850k*rscale}
Rx2 RL FT {1150k*rscale}
Nfe FT EN VSS VSS nmos_lvt nfin=2 l=21n
* EN = 0: FT drawn up through 2 Mohm (afloat it leaked 0.5 uA more at ff; a bare switch 6 uA at ss)
Nft FU EN VDD VDD pmos_lvt nfin=1 l=21n
Rft FU FT {2000k*rscale}
* slow end: NMOS pair (l = 42n for offset) VCTRL against RH, PMOS mirror; OH falls once
* VCTRL > RH, the inverter raises OHB and Nhc sinks from VCTRL (>= 100 uA within ~10 mV)
Nh1 OH VCTRL TH VSS nmos_lvt nfin=2 l=42n
Nh2 MH RH TH VSS nmos_lvt nfin=2 l=42n
Nh3 MH MH VDD VDD pmos_lvt nfin=1 l=42n
Nh4 OH MH VDD VDD pmos_lvt nfin=1 l=42n
Rth TH FT {500k*rscale}
Nhi1 OHB OH VDD VDD pmos_lvt nfin=1 l=21n
Nhi2 OHB OH VSS VSS nmos_lvt nfin=1 l=42n
Nhc VCTRL OHB VSS VSS nmos_lvt nfin=8 l=21n
Nho OH EN VDD VDD pmos_lvt nfin=1 l=21n
* fast end: PMOS pair VCTRL against RL, NMOS mirror; OL rises once VCTRL < RL, the inverter
* pulls OLB low and Nlc sources into VCTRL
Rtl VDD TL {500k*rscale}
Nl1 OL VCTRL TL VDD pmos_lvt nfin=2 l=42n
Nl2 ML RL TL VDD pmos_lvt nfin=2 l=42n
Nl3 ML ML FT VSS nmos_lvt nfin=1 l=42n
Nl4 OL ML FT VSS nmos_lvt nfin=1 l=42n
Nli1 OLB OL VDD VDD pmos_lvt nfin=1 l=42n
Nli2 OLB OL VSS VSS nmos_lvt nfin=4 l=21n
* rvt: off, the lvt leaked 48 nA into VCTRL at ss (static offset, spur); on, >= 206 uA at ss
Nlc VCTRL OLB VDD VDD pmos_rvt nfin=12 l=21n
Nlo OL ENB VSS VSS nmos_lvt nfin=1 l=21n
CRH RH 0 {cwire}
CRL RL 0 {cwire}
CND ND 0 {cwire}
CFT FT 0 {cwire}
CFH FH 0 {cwire}
CFU FU 0 {cwire}
CTH TH 0 {cwire}
CMH MH 0 {cwire}
COH OH 0 {cwire}
COHB OHB 0 {cwire}
CTL TL 0 {cwire}
CML ML 0 {cwire}
COL OL 0 {cwire}
COLB OLB 0 {cwire}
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
