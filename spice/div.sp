* div: programmable divider N = 8..16 for the Godwit-clock feedback path.
* Ports (architecture, section Blocks): CK N0 N1 N2 N3 N4 FB VDD VSS.
* Vaucher-style chain of 2/3 cells built from true single-phase clocked (TSPC) flip-flops;
* cells 3 and 4 (clocked at CK/4 and below) from static master-slave flip-flops: at the ring's
* slowest their clocks stand still for 4 input periods and more, longer than a TSPC node holds
* at ss, 125 C.
* Cell i (clock C = output of cell i-1, CK for cell 1), state A (output to the next cell) and
* M (modulus pulse to the previous cell), program bit p, modulus input MI = M of cell i+1:
*     A+ = not A or (M and p)       M+ = MI and not A
* A toggles (divide by 2); once a division cycle M is high for one C period (M implies A) and
* with p = 1 holds A high one more C period (divide by 3). Period of FB = 8 + 4*N2 + 2*N1 + N0
* clock periods with three cells (N4 = 0, cell 3 sees MI = 1), 16 with N4 = 1 (cell 4, a toggle
* flip-flop, drives MI of cell 3; N2..N0 are 0 for N = 16). N3 is not needed by the decoding
* (N = 8..15 has N3 = 1, N = 16 has N3 = 0); the port is kept for the common bus.
* Every flip-flop samples its inputs at the rising edge of its clock and its output becomes the
* value of the stage-1 gate: O+ = G(inputs). Polarities: cells 1 and 3 store notA and M, cell 2
* stores A and notM, so every gate is a single inverting stage.
* FB = M of cell 1, one CK period high every N CK periods, retimed by CK: steady delay.
* Start-up: the dynamic nodes are rewritten every clock; M is cleared whenever A = 1, so any
* power-up state enters the division cycle within one cycle of each cell (checked in bench div).
.subckt div CK N0 N1 N2 N3 N4 FB VDD VSS
* ---- cell 1, clock CK (the fastest: 2 fins on the loop devices)
* OA1 = notA1:  notA1+ = not(notA1 or (M1 and N0))
Xa1 OA1 M1 N0 CK OA1 VDD VSS div_ff_aoi nf=2 nc=2
* A1 = clock of cell 2 and input of the M1 gate
Nai1 A1 OA1 VSS VSS nmos_lvt nfin=2 l=21n
Npi1 A1 OA1 VDD VDD pmos_lvt nfin=2 l=21n
* M1+ = M2 and notA1 = not(OM2 or A1)
Xm1 OM2 A1 CK M1 VDD VSS div_ff_nor nf=2 nc=2
* ---- cell 2, clock A1 (at most CK/2)
* OA2 = A2:  A2+ = not(A2 and (notM2 or notN1))
Xa2 OA2 OM2 N1B A1 OA2 VDD VSS div_ff_oai nf=1 nc=1
Nai2 A2B OA2 VSS VSS nmos_lvt nfin=1 l=21n
Npi2 A2B OA2 VDD VDD pmos_lvt nfin=1 l=21n
* OM2 = notM2:  notM2+ = not(M3 and notA2)
Xm2 M3 A2B A1 OM2 VDD VSS div_ff_nand nf=1 nc=1
* ---- cell 3, clock A2 (= OA2)
Xa3 OA3 M3 N2 OA2 OA3 VDD VSS div_sff_aoi
Nai3 A3 OA3 VSS VSS nmos_lvt nfin=1 l=21n
Npi3 A3 OA3 VDD VDD pmos_lvt nfin=1 l=21n
* M3+ = MI3 and notA3, MI3 = M4 or not N4, O4 = notM4: M3+ = not(A3 or (N4 and O4))
Xm3 A3 O4 N4 OA2 M3 VDD VSS div_sff_aoi
* ---- cell 4, clock A3: toggle (p = 0 always, its M is its own state)
Xt4 O4 A3 O4 VDD VSS div_sff_inv
* ---- decoding: cell 2 takes not N1
Nd1 N1B N1 VSS VSS nmos_lvt nfin=1 l=21n
Npd1 N1B N1 VDD VDD pmos_lvt nfin=1 l=21n
* ---- FB buffer from M1 (keeps the PFD load off the cell-1 flip-flop)
Nb1 FBB M1 VSS VSS nmos_lvt nfin=1 l=21n
Npb1 FBB M1 VDD VDD pmos_lvt nfin=1 l=21n
Nb2 FB FBB VSS VSS nmos_lvt nfin=3 l=21n
Npb2 FB FBB VDD VDD pmos_lvt nfin=3 l=21n
COA1 OA1 0 {cwire}
CA1 A1 0 {cwire}
CM1 M1 0 {cwire}
COA2 OA2 0 {cwire}
CA2B A2B 0 {cwire}
COM2 OM2 0 {cwire}
COA3 OA3 0 {cwire}
CA3 A3 0 {cwire}
CM3 M3 0 {cwire}
CO4 O4 0 {cwire}
CN1B N1B 0 {cwire}
CFBB FBB 0 {cwire}
.ends div

* TSPC back end shared by every flip-flop below (written out in each): stage 2 precharges Y
* while CK = 0 and evaluates Y = not X at the rising edge; stage 3 drives O = not Y while
* CK = 1 and holds while CK = 0. Stage 1 (the gate) is precharged through a PMOS clocked by CK,
* so X can rise only while CK = 0: the flip-flop is edge-triggered, O+ = X at the rising edge.

* O+ = not(a or (b and c))
.subckt div_ff_aoi a b c CK O VDD VSS nf=1 nc=1
Npa p1 a VDD VDD pmos_lvt nfin={nf} l=21n
Npb p2 b p1 VDD pmos_lvt nfin={nf} l=21n
Npc p2 c p1 VDD pmos_lvt nfin={nf} l=21n
Npk X CK p2 VDD pmos_lvt nfin={nc} l=21n
Nna X a VSS VSS nmos_lvt nfin={nf} l=21n
Nnc X c n1 VSS nmos_lvt nfin={nf} l=21n
Nnb n1 b VSS VSS nmos_lvt nfin={nf} l=21n
Np2 Y CK VDD VDD pmos_lvt nfin={nc} l=21n
Nn2 Y X n2 VSS nmos_lvt nfin={nc} l=21n
Nk2 n2 CK VSS VSS nmos_lvt nfin={nc} l=21n
Np3 O Y VDD VDD pmos_lvt nfin={nc} l=21n
Nk3 O CK n3 VSS nmos_lvt nfin={nc} l=21n
Nn3 n3 Y VSS VSS nmos_lvt nfin={nc} l=21n
Cp1 p1 0 {cwire}
Cp2 p2 0 {cwire}
Cn1 n1 0 {cwire}
CX X 0 {cwire}
CY Y 0 {cwire}
Cn2 n2 0 {cwire}
Cn3 n3 0 {cwire}
.ends div_ff_aoi

* O+ = not(a and (b or c))
.subckt div_ff_oai a b c CK O VDD VSS nf=1 nc=1
Npa p2 a VDD VDD pmos_lvt nfin={nf} l=21n
Npb p1 b VDD VDD pmos_lvt nfin={nf} l=21n
Npc p2 c p1 VDD pmos_lvt nfin={nf} l=21n
Npk X CK p2 VDD pmos_lvt nfin={nc} l=21n
Nnb X b n1 VSS nmos_lvt nfin={nf} l=21n
Nnc X c n1 VSS nmos_lvt nfin={nf} l=21n
Nna n1 a VSS VSS nmos_lvt nfin={nf} l=21n
Np2 Y CK VDD VDD pmos_lvt nfin={nc} l=21n
Nn2 Y X n2 VSS nmos_lvt nfin={nc} l=21n
Nk2 n2 CK VSS VSS nmos_lvt nfin={nc} l=21n
Np3 O Y VDD VDD pmos_lvt nfin={nc} l=21n
Nk3 O CK n3 VSS nmos_lvt nfin={nc} l=21n
Nn3 n3 Y VSS VSS nmos_lvt nfin={nc} l=21n
Cp1 p1 0 {cwire}
Cp2 p2 0 {cwire}
Cn1 n1 0 {cwire}
CX X 0 {cwire}
CY Y 0 {cwire}
Cn2 n2 0 {cwire}
Cn3 n3 0 {cwire}
.ends div_ff_oai

* O+ = not(a or b)
.subckt div_ff_nor a b CK O VDD VSS nf=1 nc=1
Npa p1 a VDD VDD pmos_lvt nfin={nf} l=21n
Npb p2 b p1 VDD pmos_lvt nfin={nf} l=21n
Npk X CK p2 VDD pmos_lvt nfin={nc} l=21n
Nna X a VSS VSS nmos_lvt nfin={nf} l=21n
Nnb X b VSS VSS nmos_lvt nfin={nf} l=21n
Np2 Y CK VDD VDD pmos_lvt nfin={nc} l=21n
Nn2 Y X n2 VSS nmos_lvt nfin={nc} l=21n
Nk2 n2 CK VSS VSS nmos_lvt nfin={nc} l=21n
Np3 O Y VDD VDD pmos_lvt nfin={nc} l=21n
Nk3 O CK n3 VSS nmos_lvt nfin={nc} l=21n
Nn3 n3 Y VSS VSS nmos_lvt nfin={nc} l=21n
Cp1 p1 0 {cwire}
Cp2 p2 0 {cwire}
CX X 0 {cwire}
CY Y 0 {cwire}
Cn2 n2 0 {cwire}
Cn3 n3 0 {cwire}
.ends div_ff_nor

* O+ = not(a and b)
.subckt div_ff_nand a b CK O VDD VSS nf=1 nc=1
Npa p1 a VDD VDD pmos_lvt nfin={nf} l=21n
Npb p1 b VDD VDD pmos_lvt nfin={nf} l=21n
Npk X CK p1 VDD pmos_lvt nfin={nc} l=21n
Nna X a n1 VSS nmos_lvt nfin={nf} l=21n
Nnb n1 b VSS VSS nmos_lvt nfin={nf} l=21n
Np2 Y CK VDD VDD pmos_lvt nfin={nc} l=21n
Nn2 Y X n2 VSS nmos_lvt nfin={nc} l=21n
Nk2 n2 CK VSS VSS nmos_lvt nfin={nc} l=21n
Np3 O Y VDD VDD pmos_lvt nfin={nc} l=21n
Nk3 O CK n3 VSS nmos_lvt nfin={nc} l=21n
Nn3 n3 Y VSS VSS nmos_lvt nfin={nc} l=21n
Cp1 p1 0 {cwire}
Cn1 n1 0 {cwire}
CX X 0 {cwire}
CY Y 0 {cwire}
Cn2 n2 0 {cwire}
Cn3 n3 0 {cwire}
.ends div_ff_nand

* O+ = not a (toggle when a = O)
.subckt div_ff_inv a CK O VDD VSS nf=1 nc=1
Npa p1 a VDD VDD pmos_lvt nfin={nf} l=21n
Npk X CK p1 VDD pmos_lvt nfin={nc} l=21n
Nna X a VSS VSS nmos_lvt nfin={nf} l=21n
Np2 Y CK VDD VDD pmos_lvt nfin={nc} l=21n
Nn2 Y X n2 VSS nmos_lvt nfin={nc} l=21n
Nk2 n2 CK VSS VSS nmos_lvt nfin={nc} l=21n
Np3 O Y VDD VDD pmos_lvt nfin={nc} l=21n
Nk3 O CK n3 VSS nmos_lvt nfin={nc} l=21n
Nn3 n3 Y VSS VSS nmos_lvt nfin={nc} l=21n
Cp1 p1 0 {cwire}
CX X 0 {cwire}
CY Y 0 {cwire}
Cn2 n2 0 {cwire}
Cn3 n3 0 {cwire}
.ends div_ff_inv

* static O+ = not(a or (b and c)): the gate, then a master-slave flip-flop
.subckt div_sff_aoi a b c CK O VDD VSS
Npa p1 a VDD VDD pmos_lvt nfin=1 l=21n
Npb G b p1 VDD pmos_lvt nfin=1 l=21n
Npc G c p1 VDD pmos_lvt nfin=1 l=21n
Nna G a VSS VSS nmos_lvt nfin=1 l=21n
Nnc G c n1 VSS nmos_lvt nfin=1 l=21n
Nnb n1 b VSS VSS nmos_lvt nfin=1 l=21n
Xf G CK O VDD VSS div_dff
Cp1 p1 0 {cwire}
Cn1 n1 0 {cwire}
CG G 0 {cwire}
.ends div_sff_aoi

* static O+ = not a (toggle when a = O)
.subckt div_sff_inv a CK O VDD VSS
Npa G a VDD VDD pmos_lvt nfin=1 l=21n
Nna G a VSS VSS nmos_lvt nfin=1 l=21n
Xf G CK O VDD VSS div_dff
CG G 0 {cwire}
.ends div_sff_inv

* Q = D at the rising edge of CK; both latches hold through clocked feedback, so a stopped
* clock loses nothing
.subckt div_dff D CK Q VDD VSS
Npi CKB CK VDD VDD pmos_lvt nfin=1 l=21n
Nni CKB CK VSS VSS nmos_lvt nfin=1 l=21n
* master, open while CK is low
Nmt MN CKB D VSS nmos_lvt nfin=1 l=21n
Npmt MN CK D VDD pmos_lvt nfin=1 l=21n
Npm MB MN VDD VDD pmos_lvt nfin=1 l=21n
Nnm MB MN VSS VSS nmos_lvt nfin=1 l=21n
* master feedback, on while CK is high
Npk1 mk1 MB VDD VDD pmos_lvt nfin=1 l=21n
Npk2 MN CKB mk1 VDD pmos_lvt nfin=1 l=21n
Nnk2 MN CK mk2 VSS nmos_lvt nfin=1 l=21n
Nnk1 mk2 MB VSS VSS nmos_lvt nfin=1 l=21n
* slave, open while CK is high
Nst SN CK MB VSS nmos_lvt nfin=1 l=21n
Npst SN CKB MB VDD pmos_lvt nfin=1 l=21n
Nps Q SN VDD VDD pmos_lvt nfin=1 l=21n
Nns Q SN VSS VSS nmos_lvt nfin=1 l=21n
* slave feedback, on while CK is low
Npq1 sk1 Q VDD VDD pmos_lvt nfin=1 l=21n
Npq2 SN CK sk1 VDD pmos_lvt nfin=1 l=21n
Nnq2 SN CKB sk2 VSS nmos_lvt nfin=1 l=21n
Nnq1 sk2 Q VSS VSS nmos_lvt nfin=1 l=21n
CCKB CKB 0 {cwire}
CMN MN 0 {cwire}
CMB MB 0 {cwire}
Cmk1 mk1 0 {cwire}
Cmk2 mk2 0 {cwire}
CSN SN 0 {cwire}
Csk1 sk1 0 {cwire}
Csk2 sk2 0 {cwire}
.ends div_dff
