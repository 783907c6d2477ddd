* pfd: tri-state phase-frequency detector, two TSPC-style set flip-flops (D = 1) with async reset
* and a delayed AND reset. Ports: REF FB EN UP UPB DN DNB VDD VSS (the architecture, section Blocks).
* UP rises on REF rising, DN on FB rising; both high -> RST after t_rst (about 30 ps, so no dead zone).
* EN = 0 holds RST high: UP = DN = 0 and both flip-flops cleared; when EN rises just after a REF edge,
* the REF side re-arms only once REF is low again, so no flip-flop is left set.
* Dynamic nodes float at most one reference half-period (leakage drift is a few tens of mV at ss, 125 C).
.subckt pfd REF FB EN UP UPB DN DNB VDD VSS
* REF side: A = armed (charged while REF low and RST low), B = UPB (discharged on REF rising when armed)
Xr REF RST UP UPB VDD VSS pfd_ff
* FB side
Xf FB RST DN DNB VDD VSS pfd_ff
* reset: X = NAND(UP, DN); RST = NAND(X, EN) = UP.DN + /EN. l = 42n in the NAND pull-downs sets t_rst.
NxP1 X UP VDD VDD pmos_lvt nfin=1 l=21n
NxP2 X DN VDD VDD pmos_lvt nfin=1 l=21n
NxN1 X UP xm VSS nmos_lvt nfin=2 l=21n
NxN2 xm DN VSS VSS nmos_lvt nfin=2 l=21n
NrP1 RST X VDD VDD pmos_lvt nfin=2 l=21n
NrP2 RST EN VDD VDD pmos_lvt nfin=2 l=21n
NrN1 RST X rm VSS nmos_lvt nfin=2 l=21n
NrN2 rm EN VSS VSS nmos_lvt nfin=2 l=21n
CX X 0 {cwire}
Cxm xm 0 {cwire}
CRST RST 0 {cwire}
Crm rm 0 {cwire}
.ends

* set flip-flop with D = 1, positive edge, async reset R (active high): Q rises on CK rising, R clears it.
.subckt pfd_ff CK R Q QB VDD VSS
* stage 1: A high when CK = 0 and R = 0, low when R = 1, floats (holds) while CK = 1
Nap1 ap R VDD VDD pmos_lvt nfin=1 l=21n
Nap2 A CK ap VDD pmos_lvt nfin=1 l=21n
Nan1 A R VSS VSS nmos_lvt nfin=1 l=21n
* stage 2: QB low when CK = 1 and A = 1; pulled high as soon as A falls (reset); floats while CK = 0
Nbp1 QB A VDD VDD pmos_lvt nfin=2 l=21n
Nbn1 QB CK bm VSS nmos_lvt nfin=2 l=21n
Nbn2 bm A VSS VSS nmos_lvt nfin=2 l=21n
* output inverter
Nqp Q QB VDD VDD pmos_lvt nfin=2 l=21n
Nqn Q QB VSS VSS nmos_lvt nfin=2 l=21n
CA A 0 {cwire}
Cap ap 0 {cwire}
Cbm bm 0 {cwire}
.ends
