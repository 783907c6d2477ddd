* cp: main and resistor charge pumps, up/down matched by replica loops
.subckt cp UP UPB DN DNB CPC0 CPC1 CPC2 CPC3 CPC4 CPC5 VBN VCTRL VBP VDD VSS
* ---- reference at the ring's tail density: as a ring tail, 1 fin at VBN + 3 fins at VBFP (VBF
* made here from VBPS, VBP through a 20 ns low-pass: VBP's level, which is VCTRL's, without the
* kicks), 2I_D/3 in all; off with the bias (VBP = VDD, VBN = 0)
Rf VBP VBPS {100k*rscale}
* to VDD, as VBP's own C2 (K2)
Cf VBPS VDD {0.2p*cscale}
Ngs gs VSS VDD VDD pmos_lvt nfin=8 l=21n
Ngp VBFP VBPS gs VDD pmos_lvt nfin=3 l=21n
Ngn VBFP VBFP VSS VSS nmos_lvt nfin=4 l=42n
Nb1 pb VBN VSS VSS nmos_lvt nfin=1 l=42n
Nb1f pb VBFP VSS VSS nmos_lvt nfin=3 l=42n
* 2I_D/3 -> x4/16 (PMOS) -> /16 (NMOS) = 2I_D/192 a fin at VBU. Nb3 and Nb4 run in weak
* inversion at ss_cold: at 1 and 4 fins their draws cut one seed's pump current to 14 %.
Nb2 pb pb VDD VDD pmos_lvt nfin=16 l=42n
Nb3 VBU pb VDD VDD pmos_lvt nfin=4 l=42n
Nb4 VBU VBU VSS VSS nmos_lvt nfin=16 l=42n
* resistor pump reference: 2I_D/6 into 2 fins, VB2 at the ring's tail density (2I_D/12 a fin)
Nb5 VB2 pb VDD VDD pmos_lvt nfin=8 l=42n
Nb6 VB2 VB2 VSS VSS nmos_lvt nfin=2 l=42n
* ---- main pump DAC (sink side): bit i = 2^i unit fins, series switch gated by CPCi
Nu0 d0 VBU VSS VSS nmos_lvt nfin=1 l=42n
Nu1 d1 VBU VSS VSS nmos_lvt nfin=2 l=42n
Nu2 d2 VBU VSS VSS nmos_lvt nfin=4 l=42n
Nu3 d3 VBU VSS VSS nmos_lvt nfin=8 l=42n
Nu4 d4 VBU VSS VSS nmos_lvt nfin=16 l=42n
Nu5 d5 VBU VSS VSS nmos_lvt nfin=32 l=42n
Nc0 NS CPC0 d0 VSS nmos_lvt nfin=1 l=21n
Nc1 NS CPC1 d1 VSS nmos_lvt nfin=1 l=21n
Nc2 NS CPC2 d2 VSS nmos_lvt nfin=1 l=21n
Nc3 NS CPC3 d3 VSS nmos_lvt nfin=2 l=21n
Nc4 NS CPC4 d4 VSS nmos_lvt nfin=4 l=21n
Nc5 NS CPC5 d5 VSS nmos_lvt nfin=8 l=21n
* ---- switch drivers (K1): one generator each for UP and DN drives both pumps, so both pumps
* steer at the same instants. From the PFD's flip-flop node: an inverter, then an inverter
* against a pass gate of like delay, a weak cross-coupled pair locking their crossings, and
* equal buffers into equal loads. Fed from UPB and DNB, whose load also sets the reset delay:
* fed from UP and DN, the PFD's late pulse fell to 18..20 ps and the pump gain near zero error
* rose 1.4x.
Nui1p ud1 UPB VDD VDD pmos_lvt nfin=4 l=21n
Nui1n ud1 UPB VSS VSS nmos_lvt nfin=4 l=21n
Nui2p ud2 ud1 VDD VDD pmos_lvt nfin=3 l=21n
Nui2n ud2 ud1 VSS VSS nmos_lvt nfin=3 l=21n
Nutn ud3 VDD ud1 VSS nmos_lvt nfin=3 l=21n
Nutp ud3 VSS ud1 VDD pmos_lvt nfin=3 l=21n
* latch: weak (l = 42n), a strong one ate the PFD's short pulses
Nul1p ud2 ud3 VDD VDD pmos_lvt nfin=1 l=42n
Nul1n ud2 ud3 VSS VSS nmos_lvt nfin=1 l=42n
Nul2p ud3 ud2 VDD VDD pmos_lvt nfin=1 l=42n
Nul2n ud3 ud2 VSS VSS nmos_lvt nfin=1 l=42n
* buffers: 16 fins of switch gate each (4 main + 12 resistor pump)
Nubp gu ud2 VDD VDD pmos_lvt nfin=4 l=21n
Nubn gu ud2 VSS VSS nmos_lvt nfin=4 l=21n
Nubbp gub ud3 VDD VDD pmos_lvt nfin=4 l=21n
Nubbn gub ud3 VSS VSS nmos_lvt nfin=4 l=21n
* DN: the same
Ndi1p dd1 DNB VDD VDD pmos_lvt nfin=4 l=21n
Ndi1n dd1 DNB VSS VSS nmos_lvt nfin=4 l=21n
Ndi2p dd2 dd1 VDD VDD pmos_lvt nfin=3 l=21n
Ndi2n dd2 dd1 VSS VSS nmos_lvt nfin=3 l=21n
Ndtn dd3 VDD dd1 VSS nmos_lvt nfin=3 l=21n
Ndtp dd3 VSS dd1 VDD pmos_lvt nfin=3 l=21n
Ndl1p dd2 dd3 VDD VDD pmos_lvt nfin=1 l=42n
Ndl1n dd2 dd3 VSS VSS nmos_lvt nfin=1 l=42n
Ndl2p dd3 dd2 VDD VDD pmos_lvt nfin=1 l=42n
Ndl2n dd3 dd2 VSS VSS nmos_lvt nfin=1 l=42n
Ndbp gd dd2 VDD VDD pmos_lvt nfin=4 l=21n
Ndbn gd dd2 VSS VSS nmos_lvt nfin=4 l=21n
Ndbbp gdb dd3 VDD VDD pmos_lvt nfin=4 l=21n
Ndbbn gdb dd3 VSS VSS nmos_lvt nfin=4 l=21n
* ---- main pump steering: UP takes the sink to VCTRL, else to VR1; DN takes the source to VCTRL
Nsu1 NS gu VCTRL VSS nmos_slvt nfin=4 l=21n
Nsu2 NS gub VR1 VSS nmos_slvt nfin=4 l=21n
Npc PS VPC VDD VDD pmos_lvt nfin=24 l=42n
Nsd1 PS gdb VCTRL VDD pmos_slvt nfin=4 l=21n
Nsd2 PS gd VR1 VDD pmos_slvt nfin=4 l=21n
* ---- amplifier 1: VPC rises when VR1 > VCTRL (less source current). slvt input pair so the
* common mode reaches 0.15 V; tail 2I_D/12 from VBN. Pair and loads 8 fins: its offset puts
* VR1 off VCTRL, and NS and PS then carry that step's charge into VCTRL at each pulse.
Na1 oa1 VR1 ta1 VSS nmos_slvt nfin=8 l=42n
Na2 VPC VCTRL ta1 VSS nmos_slvt nfin=8 l=42n
Na3 oa1 oa1 VDD VDD pmos_lvt nfin=8 l=42n
Na4 VPC oa1 VDD VDD pmos_lvt nfin=8 l=42n
Na5 ta1 VBN VSS VSS nmos_lvt nfin=1 l=42n
* replica loop 1: VPC and VR1 both integrate; Rz1 puts a zero at 20 MHz (tt), under the
* crossover at every corner and CPC 5..51: 66..84 deg of phase margin (K4; pump bench,
* 2026-12-22).
* Cr1 holds VR1 while a lone UP or DN pulse leaves one current in it (10 uA x 100 ps = 5 mV);
* both capacitors to VDD, as VCTRL's C1 (K2)
Cc1 VPCZ VDD {400f*cscale}
Rz1 VPC VPCZ {20k*rscale}
Cr1 VR1 VDD {200f*cscale}
* ---- resistor pump: I_CP2 = y*2I_D, y = 12/12: zeta 0.6..0.9 at N = 8 and 16 at every corner from
* the gain K_VBP that a kick on VBP alone gives (the model bench: 10/12 gave 0.52..0.70, 2026-12-21;
* the architecture, section Loop equations: R1); switches and the PMOS source scale with it
Nr1 NS2 VB2 VSS VSS nmos_lvt nfin=12 l=42n
Nsu3 NS2 gu VBP VSS nmos_slvt nfin=12 l=21n
Nsu4 NS2 gub VR2 VSS nmos_slvt nfin=12 l=21n
Npr PS2 VPB2 VDD VDD pmos_lvt nfin=65 l=42n
Nsd3 PS2 gdb VBP VDD pmos_slvt nfin=12 l=21n
Nsd4 PS2 gd VR2 VDD pmos_slvt nfin=12 l=21n
* ---- amplifier 2 (as amplifier 1), forcing VR2 = VBP
Nb21 ob1 VR2 tb1 VSS nmos_slvt nfin=2 l=42n
Nb22 VPB2 VBP tb1 VSS nmos_slvt nfin=2 l=42n
Nb23 ob1 ob1 VDD VDD pmos_lvt nfin=2 l=42n
Nb24 VPB2 ob1 VDD VDD pmos_lvt nfin=2 l=42n
Nb25 tb1 VBN VSS VSS nmos_lvt nfin=1 l=42n
* replica loop 2 as loop 1; Cr2: 80 uA x 100 ps = 8 mV on VR2 for a lone pulse (tt)
Cc2 VPBZ VDD {400f*cscale}
Rz2 VPB2 VPBZ {20k*rscale}
Cr2 VR2 VDD {1p*cscale}
* ---- wire loads of the local nets
Cgs gs 0 {cwire}
CVBPS VBPS 0 {cwire}
CVBFP VBFP 0 {cwire}
CVB2 VB2 0 {cwire}
Cpb pb 0 {cwire}
CVBU VBU 0 {cwire}
Cd0 d0 0 {cwire}
Cd1 d1 0 {cwire}
Cd2 d2 0 {cwire}
Cd3 d3 0 {cwire}
Cd4 d4 0 {cwire}
Cd5 d5 0 {cwire}
CNS NS 0 {cwire}
CPS PS 0 {cwire}
CVR1 VR1 0 {cwire}
CVPC VPC 0 {cwire}
Coa1 oa1 0 {cwire}
Cta1 ta1 0 {cwire}
CNS2 NS2 0 {cwire}
CPS2 PS2 0 {cwire}
CVR2 VR2 0 {cwire}
CVPB2 VPB2 0 {cwire}
Cob1 ob1 0 {cwire}
Ctb1 tb1 0 {cwire}
Cud1 ud1 0 {cwire}
Cud2 ud2 0 {cwire}
Cud3 ud3 0 {cwire}
Cgu gu 0 {cwire}
Cgub gub 0 {cwire}
Cdd1 dd1 0 {cwire}
Cdd2 dd2 0 {cwire}
Cdd3 dd3 0 {cwire}
Cgd gd 0 {cwire}
Cgdb gdb 0 {cwire}
CVPCZ VPCZ 0 {cwire}
CVPBZ VPBZ 0 {cwire}
.ends
