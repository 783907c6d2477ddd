* win: lock-window detector and injection gate. Ports: REF UP DN EN INW OUTL SPU SPD VDD VSS
* (the architecture, section Blocks; the design review, findings F2 and F5).
* X = UP xor DN is the phase-error pulse (t_rst drops out: UP and DN overlap during the reset).
* One delay cell (inverter + R into the gate of the next inverter) gives t_win = 50 ps; three in
* series give t_lol = 150 ps. The RC delay tracks over corners far better than gate delays
* (scratch runs 2026-12-20: ss/tt 1.13, ff/tt 0.88 for the RC cell, against 1.34/0.77 for a
* starved NMOS-fall inverter); the load is gate capacitance, which does not scale with cscale.
*   SPU = UP.~DN.T1 (T1 = X delayed t_win): high only for the part of the error beyond t_win (F5).
*   Flags over one evaluation window, centred on the REF rising edge where every PFD event falls:
*     FPb low  = UP and DN overlapped (both pulsed, the PFD reset happened)
*     FWb low  = SPU or SPD fired (error beyond t_win; the same gate as the injection, so INW
*                begins exactly where injection stops, F5)
*     FLb low  = X.T3 (error beyond t_lol)
*   The flags are sampled on the REF falling edge (mid-cycle, away from the events and from the
*   controller's sampling edge) into INW = FP.~FW and OUTL = FL, held for the next cycle, and then
*   cleared by a short pulse (CLRb low, about 15..50 ps after the REF falling edge).
*   EN = 0: the PFD sends no pulses, so no flag is set, and the output stages are held at 0 from the
*   next REF falling edge on (F2).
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
* Rd and the nfin=3 gate load of the next inverter set one cell to 50 ps at tt.
Rd1 Xb n1 {100k*rscale}
Nd2p T1 n1 VDD VDD pmos_lvt nfin=3 l=21n
Nd2n T1 n1 VSS VSS nmos_lvt nfin=3 l=21n
Rd2 T1 n2 {100k*rscale}
Nd3p T2 n2 VDD VDD pmos_lvt nfin=3 l=21n
Nd3n T2 n2 VSS VSS nmos_lvt nfin=3 l=21n
Rd3 T2 n3 {100k*rscale}
Nd4p T3 n3 VDD VDD pmos_lvt nfin=3 l=21n
Nd4n T3 n3 VSS VSS nmos_lvt nfin=3 l=21n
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
* ---- clear pulse: CK = REFb samples on the REF falling edge; RD2 = REF delayed by one RC cell;
* CLRb = NAND(REFb, RD2) is low from about 15 ps to 50 ps after the REF falling edge (slow l = 42n
* NAND keeps the clear after the sampling stages have evaluated).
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
* ---- INW register, TSPC on CK rising: S1 = clocked NOR(FPb, FW) -> ia = FP.~FW;
* S2 (EN = 0 holds ib high); S3 output INW = ia sampled
Nia1 ia1 FPb VDD VDD pmos_lvt nfin=1 l=21n
Nia2 ia2 FW ia1 VDD pmos_lvt nfin=1 l=21n
Nia3 ia CK ia2 VDD pmos_lvt nfin=1 l=21n
Nia4 ia FPb VSS VSS nmos_lvt nfin=1 l=21n
Nia5 ia FW VSS VSS nmos_lvt nfin=1 l=21n
Nib1 ib CK VDD VDD pmos_lvt nfin=1 l=21n
Nib2 ib EN VDD VDD pmos_lvt nfin=1 l=21n
Nib3 ib ia ib1 VSS nmos_lvt nfin=1 l=21n
Nib4 ib1 CK ib2 VSS nmos_lvt nfin=1 l=21n
Nib5 ib2 EN VSS VSS nmos_lvt nfin=1 l=21n
Nic1 INW ib VDD VDD pmos_lvt nfin=1 l=21n
Nic2 INW ib ic1 VSS nmos_lvt nfin=1 l=21n
Nic3 ic1 CK VSS VSS nmos_lvt nfin=1 l=21n
* ---- OUTL register: S1 = clocked inverter of FLb -> la = FL
Nla1 la1 FLb VDD VDD pmos_lvt nfin=1 l=21n
Nla2 la CK la1 VDD pmos_lvt nfin=1 l=21n
Nla3 la FLb VSS VSS nmos_lvt nfin=1 l=21n
Nlb1 lb CK VDD VDD pmos_lvt nfin=1 l=21n
Nlb2 lb EN VDD VDD pmos_lvt nfin=1 l=21n
Nlb3 lb la lb1 VSS nmos_lvt nfin=1 l=21n
Nlb4 lb1 CK lb2 VSS nmos_lvt nfin=1 l=21n
Nlb5 lb2 EN VSS VSS nmos_lvt nfin=1 l=21n
Nlc1 OUTL lb VDD VDD pmos_lvt nfin=1 l=21n
Nlc2 OUTL lb lc1 VSS nmos_lvt nfin=1 l=21n
Nlc3 lc1 CK VSS VSS nmos_lvt nfin=1 l=21n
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
Cia ia 0 {cwire}
Cia1 ia1 0 {cwire}
Cia2 ia2 0 {cwire}
Cib ib 0 {cwire}
Cib1 ib1 0 {cwire}
Cib2 ib2 0 {cwire}
Cic1 ic1 0 {cwire}
Cla la 0 {cwire}
Cla1 la1 0 {cwire}
Clb lb 0 {cwire}
Clb1 lb1 0 {cwire}
Clb2 lb2 0 {cwire}
Clc1 lc1 0 {cwire}
.ends
