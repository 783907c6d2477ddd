* pfd: tri-state phase-frequency detector with a delayed reset
* t_rst about 30 ps (no dead zone): UP/DN width at zero error 25 / 33 / 20 ps at tt / ss / ff driving
* cp, win and wiring (2026-12-20).
* Hazard: dynamic nodes float for up to half a REF period (a few tens of mV of leakage drift at ss, 125 C).
.subckt pfd REF FB EN UP UPB DN DNB VDD VSS
* REF side
Xr REF RST UP UPB VDD VSS pfd_ff
* FB side
Xf FB RST DN DNB VDD VSS pfd_ff
* reset RST = UP.DN + /EN, one gate from the B nodes (t_rst = 3 gate delays).
* EN rising just after a REF edge: the REF side re-arms only once REF is low again, so no flip-flop
* is left set.
NrP1 rp UPB VDD VDD pmos_lvt nfin=3 l=42n
NrP2 RST DNB rp VDD pmos_lvt nfin=3 l=42n
NrP3 RST EN VDD VDD pmos_lvt nfin=1 l=21n
NrN1 RST UPB rm VSS nmos_lvt nfin=1 l=21n
NrN2 RST DNB rm VSS nmos_lvt nfin=1 l=21n
NrN3 rm EN VSS VSS nmos_lvt nfin=2 l=21n
Crp rp 0 {cwire}
CRST RST 0 {cwire}
Crm rm 0 {cwire}
.ends

* set flip-flop, D = 1, asynchronous reset
.subckt pfd_ff CK R Q QB VDD VSS
* stage 1: A armed while CK = 0, holds while CK = 1
Nap1 ap R VDD VDD pmos_lvt nfin=1 l=21n
Nap2 A CK ap VDD pmos_lvt nfin=1 l=21n
Nan1 A R VSS VSS nmos_lvt nfin=1 l=21n
* stage 2: QB falls on CK with A armed, rises with A's reset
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
