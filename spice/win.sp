* win: lock-window detector and injection gate
* X = UP xor DN, so t_rst drops out. Delay cell: inverter, R, next inverter's gate; RC tracks
* corners better than gate delays (ss/tt 1.13, ff/tt 0.88; a starved inverter 1.34, 0.77).
*   SPU = UP.~DN.T1, SPD = DN.~UP.T1 (T1 = X delayed t_win, F5)
*   FPb low = UP and DN overlapped; FWb low = SPU or SPD fired; FLb low = X.T3
*   INW = FP.~FW.EN, OUTL = FL.EN: registered on REF falling, held a whole REF period (R6)
.subckt win REF UP DN EN INW OUTL SPU SPD VDD VSS
* ---- input inverters
Nuip UPi UP VDD VDD pmos_lvt nfin=1 l=21n
Nuin UPi UP VSS VSS nmos_lvt nfin=1 l=21n
Ndip DNi DN VDD VDD pmos_lvt nfin=1 l=21n
Ndin DNi DN VSS VSS nmos_lvt nfin=1 l=21n
* ---- Xb = UP xnor DN = not(UP.DNi + UPi.DN), a static AOI22: UP and DN each see one NMOS and
* one PMOS gate, so the PFD outputs are loaded alike (a transmission-gate XOR loaded UP more than DN
* and skewed the PFD by 3.7 ps). Xb also drives the first R of the delay line; X = not Xb.
Nxn1 Xb UP xs1 VSS nmos_lvt nfin=2 l=21n
Nxn2 xs1 DNi VSS VSS nmos_lvt nfin=2 l=21n
Nxn3 Xb UPi xs2 VSS nmos_lvt nfin=2 l=21n
Nxn4 xs2 DN VSS VSS nmos_lvt nfin=2 l=21n
Nxp1 xs3 UP VDD VDD pmos_lvt nfin=2 l=21n
Nxp2 xs3 DNi VDD VDD pmos_lvt nfin=2 l=21n
Nxp3 Xb UPi xs3 VDD pmos_lvt nfin=2 l=21n
Nxp4 Xb DN xs3 VDD pmos_lvt nfin=2 l=21n
Nxip X Xb VDD VDD pmos_lvt nfin=1 l=21n
Nxin X Xb VSS VSS nmos_lvt nfin=1 l=21n
* ---- delay line: Xb -> R -> inv2 (T1) -> R -> inv3 (T2) -> R -> inv4 (T3)
* Each cell's R against a 12-fin gate: the gate, not {cwire}, sets the delay, so doubled wire
* loads move it little (at 3 fins and 100k, 0.15 fF more moved t_win by 15 ps at tt).
* Rd1 below Rd2, Rd3: the XNOR's own delay counts once in t_win and once in t_lol.
Rd1 Xb n1 {30k*rscale}
Nd2p T1 n1 VDD VDD pmos_lvt nfin=12 l=21n
Nd2n T1 n1 VSS VSS nmos_lvt nfin=12 l=21n
Rd2 T1 n2 {37k*rscale}
Nd3p T2 n2 VDD VDD pmos_lvt nfin=12 l=21n
Nd3n T2 n2 VSS VSS nmos_lvt nfin=12 l=21n
Rd3 T2 n3 {37k*rscale}
Nd4p T3 n3 VDD VDD pmos_lvt nfin=12 l=21n
Nd4n T3 n3 VSS VSS nmos_lvt nfin=12 l=21n
* ---- injection gates: SPU = UP.DNi.T1, SPD = DN.UPi.T1 (NAND3 + inverter)
Nsu1 SPUb UP VDD VDD pmos_lvt nfin=1 l=21n
Nsu2 SPUb DNi VDD VDD pmos_lvt nfin=1 l=21n
Nsu3 SPUb T1 VDD VDD pmos_lvt nfin=1 l=21n
Nsu4 SPUb UP su1 VSS nmos_lvt nfin=3 l=21n
Nsu5 su1 DNi su2 VSS nmos_lvt nfin=3 l=21n
Nsu6 su2 T1 VSS VSS nmos_lvt nfin=3 l=21n
Nsu7 SPU SPUb VDD VDD pmos_lvt nfin=3 l=21n
Nsu8 SPU SPUb VSS VSS nmos_lvt nfin=2 l=21n
Nsd1 SPDb DN VDD VDD pmos_lvt nfin=1 l=21n
Nsd2 SPDb UPi VDD VDD pmos_lvt nfin=1 l=21n
Nsd3 SPDb T1 VDD VDD pmos_lvt nfin=1 l=21n
Nsd4 SPDb DN sd1 VSS nmos_lvt nfin=3 l=21n
Nsd5 sd1 UPi sd2 VSS nmos_lvt nfin=3 l=21n
Nsd6 sd2 T1 VSS VSS nmos_lvt nfin=3 l=21n
Nsd7 SPD SPDb VDD VDD pmos_lvt nfin=3 l=21n
Nsd8 SPD SPDb VSS VSS nmos_lvt nfin=2 l=21n
* ---- clear pulse: CLRb = NAND(CK, RD2), low 12..23 ps to 53..77 ps after REF falls (ff..ss)
* The clear follows CK: ia and la fall only after CK has cut the masters' pull-up.
Nckp CK REF VDD VDD pmos_lvt nfin=2 l=21n
Nckn CK REF VSS VSS nmos_lvt nfin=2 l=21n
Rc1 CK nc {100k*rscale}
Ncdp RD2 nc VDD VDD pmos_lvt nfin=3 l=21n
Ncdn RD2 nc VSS VSS nmos_lvt nfin=3 l=21n
Nclp1 CLRb CK VDD VDD pmos_lvt nfin=1 l=42n
Nclp2 CLRb RD2 VDD VDD pmos_lvt nfin=1 l=42n
Ncln1 CLRb CK cl1 VSS nmos_lvt nfin=1 l=42n
Ncln2 cl1 RD2 VSS VSS nmos_lvt nfin=1 l=42n
* ---- flags: precharged high, discharged by NMOS stacks, so leakage drifts them towards the
* cleared state only; a low flag drifts up by about 20 mV/ns at ss, 125 C (a flag set high by
* PMOS devices drifted to 0.3 V in one cycle there)
Nfp1 FPb CLRb VDD VDD pmos_lvt nfin=1 l=21n
Nfp2 FPb UP fp1 VSS nmos_lvt nfin=2 l=21n
Nfp3 fp1 DN VSS VSS nmos_lvt nfin=2 l=21n
Nfw1 FWb CLRb VDD VDD pmos_lvt nfin=1 l=21n
Nfw2 FWb SPU VSS VSS nmos_lvt nfin=1 l=21n
Nfw3 FWb SPD VSS VSS nmos_lvt nfin=1 l=21n
Nfw4 FW FWb VDD VDD pmos_lvt nfin=1 l=21n
Nfw5 FW FWb VSS VSS nmos_lvt nfin=1 l=21n
Nfl1 FLb CLRb VDD VDD pmos_lvt nfin=1 l=21n
Nfl2 FLb X fl1 VSS nmos_lvt nfin=2 l=21n
Nfl3 fl1 T3 VSS VSS nmos_lvt nfin=2 l=21n
* ---- flag registers: static master-slave on CK rising (R6)
* C2MOS with clocked keepers: unratioed, so nfin = 1.
* Master open while REF is high, as the flags evaluate; the slave holds over REF's rising edge.
* CKB: eight clocked gates
Nkbp CKB CK VDD VDD pmos_lvt nfin=2 l=21n
Nkbn CKB CK VSS VSS nmos_lvt nfin=2 l=21n
* INW: D = FP.~FW.EN
Nia1 ia1 FPb VDD VDD pmos_lvt nfin=1 l=21n
Nia2 ia FW ia1 VDD pmos_lvt nfin=1 l=21n
Nia3 ia FPb VSS VSS nmos_lvt nfin=1 l=21n
Nia4 ia FW VSS VSS nmos_lvt nfin=1 l=21n
* master: IM = not(ia.EN), open while CK = 0
Nim1 im1 ia VDD VDD pmos_lvt nfin=1 l=21n
Nim2 im1 EN VDD VDD pmos_lvt nfin=1 l=21n
Nim3 IM CK im1 VDD pmos_lvt nfin=1 l=21n
Nim4 IM CKB im2 VSS nmos_lvt nfin=1 l=21n
Nim5 im2 ia im3 VSS nmos_lvt nfin=1 l=21n
Nim6 im3 EN VSS VSS nmos_lvt nfin=1 l=21n
* master keeper, on while CK = 1
Nik1 IMI IM VDD VDD pmos_lvt nfin=1 l=21n
Nik2 IMI IM VSS VSS nmos_lvt nfin=1 l=21n
Nik3 ik1 IMI VDD VDD pmos_lvt nfin=1 l=21n
Nik4 IM CKB ik1 VDD pmos_lvt nfin=1 l=21n
Nik5 IM CK ik2 VSS nmos_lvt nfin=1 l=21n
Nik6 ik2 IMI VSS VSS nmos_lvt nfin=1 l=21n
* slave: IS = not IM, open while CK = 1
Nis1 is1 IM VDD VDD pmos_lvt nfin=1 l=21n
Nis2 IS CKB is1 VDD pmos_lvt nfin=1 l=21n
Nis3 IS CK is2 VSS nmos_lvt nfin=1 l=21n
Nis4 is2 IM VSS VSS nmos_lvt nfin=1 l=21n
* slave keeper, on while CK = 0
Nis5 ISI IS VDD VDD pmos_lvt nfin=1 l=21n
Nis6 ISI IS VSS VSS nmos_lvt nfin=1 l=21n
Nis7 is3 ISI VDD VDD pmos_lvt nfin=1 l=21n
Nis8 IS CK is3 VDD pmos_lvt nfin=1 l=21n
Nis9 IS CKB is4 VSS nmos_lvt nfin=1 l=21n
Nis10 is4 ISI VSS VSS nmos_lvt nfin=1 l=21n
* output: wire and a flip-flop input
Nio1 INW ISI VDD VDD pmos_lvt nfin=2 l=21n
Nio2 INW ISI VSS VSS nmos_lvt nfin=2 l=21n
* OUTL: D = FL.EN
Nla1 la FLb VDD VDD pmos_lvt nfin=1 l=21n
Nla2 la FLb VSS VSS nmos_lvt nfin=1 l=21n
Nlm1 lm1 la VDD VDD pmos_lvt nfin=1 l=21n
Nlm2 lm1 EN VDD VDD pmos_lvt nfin=1 l=21n
Nlm3 LM CK lm1 VDD pmos_lvt nfin=1 l=21n
Nlm4 LM CKB lm2 VSS nmos_lvt nfin=1 l=21n
Nlm5 lm2 la lm3 VSS nmos_lvt nfin=1 l=21n
Nlm6 lm3 EN VSS VSS nmos_lvt nfin=1 l=21n
Nlk1 LMI LM VDD VDD pmos_lvt nfin=1 l=21n
Nlk2 LMI LM VSS VSS nmos_lvt nfin=1 l=21n
Nlk3 lk1 LMI VDD VDD pmos_lvt nfin=1 l=21n
Nlk4 LM CKB lk1 VDD pmos_lvt nfin=1 l=21n
Nlk5 LM CK lk2 VSS nmos_lvt nfin=1 l=21n
Nlk6 lk2 LMI VSS VSS nmos_lvt nfin=1 l=21n
Nls1 ls1 LM VDD VDD pmos_lvt nfin=1 l=21n
Nls2 LS CKB ls1 VDD pmos_lvt nfin=1 l=21n
Nls3 LS CK ls2 VSS nmos_lvt nfin=1 l=21n
Nls4 ls2 LM VSS VSS nmos_lvt nfin=1 l=21n
Nls5 LSI LS VDD VDD pmos_lvt nfin=1 l=21n
Nls6 LSI LS VSS VSS nmos_lvt nfin=1 l=21n
Nls7 ls3 LSI VDD VDD pmos_lvt nfin=1 l=21n
Nls8 LS CK ls3 VDD pmos_lvt nfin=1 l=21n
Nls9 LS CKB ls4 VSS nmos_lvt nfin=1 l=21n
Nls10 ls4 LSI VSS VSS nmos_lvt nfin=1 l=21n
Nlo1 OUTL LSI VDD VDD pmos_lvt nfin=2 l=21n
Nlo2 OUTL LSI VSS VSS nmos_lvt nfin=2 l=21n
* ---- wire loads of the local nets
CUPi UPi 0 {cwire}
CDNi DNi 0 {cwire}
CX X 0 {cwire}
CXb Xb 0 {cwire}
Cxs1 xs1 0 {cwire}
Cxs2 xs2 0 {cwire}
Cxs3 xs3 0 {cwire}
Cn1 n1 0 {cwire}
CT1 T1 0 {cwire}
Cn2 n2 0 {cwire}
CT2 T2 0 {cwire}
Cn3 n3 0 {cwire}
CT3 T3 0 {cwire}
CSPUb SPUb 0 {cwire}
Csu1 su1 0 {cwire}
Csu2 su2 0 {cwire}
CSPDb SPDb 0 {cwire}
Csd1 sd1 0 {cwire}
Csd2 sd2 0 {cwire}
CCK CK 0 {cwire}
Cnc nc 0 {cwire}
CRD2 RD2 0 {cwire}
CCLRb CLRb 0 {cwire}
Ccl1 cl1 0 {cwire}
CFPb FPb 0 {cwire}
Cfp1 fp1 0 {cwire}
CFWb FWb 0 {cwire}
CFW FW 0 {cwire}
CFLb FLb 0 {cwire}
Cfl1 fl1 0 {cwire}
CCKB CKB 0 {cwire}
Cia ia 0 {cwire}
Cia1 ia1 0 {cwire}
Cim1 im1 0 {cwire}
Cim2 im2 0 {cwire}
Cim3 im3 0 {cwire}
CIM IM 0 {cwire}
CIMI IMI 0 {cwire}
Cik1 ik1 0 {cwire}
Cik2 ik2 0 {cwire}
Cis1 is1 0 {cwire}
Cis2 is2 0 {cwire}
CIS IS 0 {cwire}
CISI ISI 0 {cwire}
Cis3 is3 0 {cwire}
Cis4 is4 0 {cwire}
Cla la 0 {cwire}
Clm1 lm1 0 {cwire}
Clm2 lm2 0 {cwire}
Clm3 lm3 0 {cwire}
CLM LM 0 {cwire}
CLMI LMI 0 {cwire}
Clk1 lk1 0 {cwire}
Clk2 lk2 0 {cwire}
Cls1 ls1 0 {cwire}
Cls2 ls2 0 {cwire}
CLS LS 0 {cwire}
CLSI LSI 0 {cwire}
Cls3 ls3 0 {cwire}
Cls4 ls4 0 {cwire}
.ends
