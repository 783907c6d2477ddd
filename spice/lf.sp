* lf: loop filter capacitors and the VCTRL preset
.subckt lf VCTRL VBP PRESET VDD VSS
* fN = 12.5 MHz with CPC = 16 at N = 16 (bench/size_loop.py, tt ring bench); C2 = C1/20.
* Both returned to VDD: the ring runs on VDD - VCTRL (K2); to VSS a 10 mV VDD step moved it +4.6 %.
C1 VCTRL VDD {1.2p*cscale}
C2 VBP VDD {0.06p*cscale}
* V_PRE: self-biased inverter, slvt NMOS against a weak rvt PMOS, bands near 3/4 of their top;
* pulls both ways with gm_n + gm_p, C1 settles in well under 50 ns; foot off while PRESET = 0
Npp VPR VPR VDD VDD pmos_rvt nfin=2 l=42n
Npn VPR VPR FT VSS nmos_slvt nfin=6 l=42n
Npf FT PRESET VSS VSS nmos_lvt nfin=4 l=21n
* preset switch
Nsw VCTRL PRESET VPR VSS nmos_lvt nfin=8 l=21n
CVPR VPR 0 {cwire}
CFT FT 0 {cwire}
.ends
