* ring: four-stage differential ring, symmetric loads, seven thermometer band capacitors
* Faster for lower VBP. Band b = B[2:0] switches in caps k = b+1..7 (band 7 fastest); adjacent bands
* step by an equal ratio r ~ 1.25 at V_PRE, so the eight presets span 4.8x and every target 2..4 GHz
* sits within 15 % of one at every corner (f(V_PRE) itself moves 3.2x from ss_cold to ff).
* Band caps on all eight stage outputs (56 switches): on stages 1 and 3 alone a fF slowed band 0
* half as much as band 7.

.subckt ring_stage INP INN OUTP OUTN VBP VBN VBF VDD VSS
* symmetric load: diode PMOS || PMOS at VBP, slvt for headroom (VDD - VBP = 0.22..0.55 V);
* nfin=2: the replica must pull its output to VCTRL = 0.15 V through input + tail at ss
Nl1 OUTP OUTP VDD VDD pmos_slvt nfin=2 l=21n
Nl2 OUTP VBP VDD VDD pmos_slvt nfin=2 l=21n
Nl3 OUTN OUTN VDD VDD pmos_slvt nfin=2 l=21n
Nl4 OUTN VBP VDD VDD pmos_slvt nfin=2 l=21n
* input pair: wide slvt, small drop at the fast end (output low = VCTRL = 0.15 V) and gain > sqrt(2)
* even with VBP near VDD (diode-only load)
Ni1 OUTN INP S VSS nmos_slvt nfin=16 l=21n
Ni2 OUTP INN S VSS nmos_slvt nfin=16 l=21n
* tail 2*I_D in two parts: 3 fins at VBN (the replica amplifier's trim) and 9 fins at VBF, which
* follows VBP at once, so that a resistor-pump kick on VBP moves the tail as VCTRL would (R1, A1)
Nt S VBN VSS VSS nmos_lvt nfin=3 l=42n
Ntf S VBF VSS VSS nmos_lvt nfin=9 l=42n
CS S 0 {cwire}
.ends

.subckt ring_caps N T1 T2 T3 T4 T5 T6 T7 VSS
* band capacitors of one node, each switched to VSS by an NMOS (about 0.8 fF per fin keeps R_on*C
* well below a stage delay). Period ~ T7 + 0.031 ns per fF switched in (tt): caps 1..5 step by 1.25,
* caps 6 and 7 are larger than that ratio since a fF counts less while the fast bands' swing is
* incomplete, and each off cap still loads the node through its switch's drain.
C1 N m1 {5.2f*cscale}
C2 N m2 {4.15f*cscale}
C3 N m3 {3.33f*cscale}
C4 N m4 {2.67f*cscale}
C5 N m5 {2.17f*cscale}
C6 N m6 {1.8f*cscale}
C7 N m7 {1.69f*cscale}
Ns1 m1 T1 VSS VSS nmos_lvt nfin=6 l=21n
Ns2 m2 T2 VSS VSS nmos_lvt nfin=5 l=21n
Ns3 m3 T3 VSS VSS nmos_lvt nfin=4 l=21n
Ns4 m4 T4 VSS VSS nmos_lvt nfin=3 l=21n
Ns5 m5 T5 VSS VSS nmos_lvt nfin=3 l=21n
Ns6 m6 T6 VSS VSS nmos_lvt nfin=2 l=21n
Ns7 m7 T7 VSS VSS nmos_lvt nfin=2 l=21n
Cm1 m1 0 {cwire}
Cm2 m2 0 {cwire}
Cm3 m3 0 {cwire}
Cm4 m4 0 {cwire}
Cm5 m5 0 {cwire}
Cm6 m6 0 {cwire}
Cm7 m7 0 {cwire}
.ends

.subckt ring_dec B0 B1 B2 T1 T2 T3 T4 T5 T6 T7 VDD VSS
* static thermometer decoder: Tk = 1 when band < k
* T7 = nand(B2,B1,B0)
Nd7p1 T7 B0 VDD VDD pmos_lvt nfin=1 l=21n
Nd7p2 T7 B1 VDD VDD pmos_lvt nfin=1 l=21n
Nd7p3 T7 B2 VDD VDD pmos_lvt nfin=1 l=21n
Nd7n1 T7 B0 d7a VSS nmos_lvt nfin=1 l=21n
Nd7n2 d7a B1 d7b VSS nmos_lvt nfin=1 l=21n
Nd7n3 d7b B2 VSS VSS nmos_lvt nfin=1 l=21n
* T6 = nand(B2,B1)
Nd6p1 T6 B1 VDD VDD pmos_lvt nfin=1 l=21n
Nd6p2 T6 B2 VDD VDD pmos_lvt nfin=1 l=21n
Nd6n1 T6 B1 d6a VSS nmos_lvt nfin=1 l=21n
Nd6n2 d6a B2 VSS VSS nmos_lvt nfin=1 l=21n
* T5 = not(B2 and (B1 or B0))
Nd5p1 T5 B2 VDD VDD pmos_lvt nfin=1 l=21n
Nd5p2 T5 B1 d5a VDD pmos_lvt nfin=1 l=21n
Nd5p3 d5a B0 VDD VDD pmos_lvt nfin=1 l=21n
Nd5n1 T5 B2 d5b VSS nmos_lvt nfin=1 l=21n
Nd5n2 d5b B1 VSS VSS nmos_lvt nfin=1 l=21n
Nd5n3 d5b B0 VSS VSS nmos_lvt nfin=1 l=21n
* T4 = not B2
Nd4p T4 B2 VDD VDD pmos_lvt nfin=1 l=21n
Nd4n T4 B2 VSS VSS nmos_lvt nfin=1 l=21n
* T3 = not(B2 or (B1 and B0))
Nd3p1 T3 B2 d3a VDD pmos_lvt nfin=1 l=21n
Nd3p2 d3a B1 VDD VDD pmos_lvt nfin=1 l=21n
Nd3p3 d3a B0 VDD VDD pmos_lvt nfin=1 l=21n
Nd3n1 T3 B2 VSS VSS nmos_lvt nfin=1 l=21n
Nd3n2 T3 B1 d3b VSS nmos_lvt nfin=1 l=21n
Nd3n3 d3b B0 VSS VSS nmos_lvt nfin=1 l=21n
* T2 = nor(B2,B1)
Nd2p1 T2 B2 d2a VDD pmos_lvt nfin=1 l=21n
Nd2p2 d2a B1 VDD VDD pmos_lvt nfin=1 l=21n
Nd2n1 T2 B2 VSS VSS nmos_lvt nfin=1 l=21n
Nd2n2 T2 B1 VSS VSS nmos_lvt nfin=1 l=21n
* T1 = nor(B2,B1,B0)
Nd1p1 T1 B2 d1a VDD pmos_lvt nfin=1 l=21n
Nd1p2 d1a B1 d1b VDD pmos_lvt nfin=1 l=21n
Nd1p3 d1b B0 VDD VDD pmos_lvt nfin=1 l=21n
Nd1n1 T1 B2 VSS VSS nmos_lvt nfin=1 l=21n
Nd1n2 T1 B1 VSS VSS nmos_lvt nfin=1 l=21n
Nd1n3 T1 B0 VSS VSS nmos_lvt nfin=1 l=21n
Cd7a d7a 0 {cwire}
Cd7b d7b 0 {cwire}
Cd6a d6a 0 {cwire}
Cd5a d5a 0 {cwire}
Cd5b d5b 0 {cwire}
Cd3a d3a 0 {cwire}
Cd3b d3b 0 {cwire}
Cd2a d2a 0 {cwire}
Cd1a d1a 0 {cwire}
Cd1b d1b 0 {cwire}
.ends

.subckt ring VBP VBN B0 B1 B2 OP ON VDD VSS
* stage 1 input is crossed (odd inversion count); OP/ON are the outputs of stage 4
X1 ON OP p1 n1 VBP VBN VBF VDD VSS ring_stage
X2 p1 n1 p2 n2 VBP VBN VBF VDD VSS ring_stage
X3 p2 n2 p3 n3 VBP VBN VBF VDD VSS ring_stage
X4 p3 n3 OP ON VBP VBN VBF VDD VSS ring_stage
* fixed load 2.7 fF per stage output sets band 7 near 6.1 GHz at tt (the devices alone run near 30 GHz)
* OP, ON: 1.35 fF less for the two obufs' 8-fin inputs (K3), set at ss: band search's N = 16 counts
* of bands 6 and 7 tie once band 7 runs 0.4 % faster there (band 6 then misses fN and zeta).
* Band 7 at V_PRE against 1-fin inputs: -0.2 % at ss, about -1.3 % at tt, -2.5 % at ff.
Cf1 p1 VSS {2.7f*cscale}
Cf2 n1 VSS {2.7f*cscale}
Cf3 p2 VSS {2.7f*cscale}
Cf4 n2 VSS {2.7f*cscale}
Cf5 p3 VSS {2.7f*cscale}
Cf6 n3 VSS {2.7f*cscale}
Cf7 OP VSS {2.7f*cscale-1.35f}
Cf8 ON VSS {2.7f*cscale-1.35f}
* VBF: the tail's fast part from VBP (a PMOS at VBP into a 4-fin diode); bias
* builds the same from VCTRL for its replicas. pmos_lvt 3 fins into nmos_lvt 4 fins l=42n follows the
* replica's VBN(VCTRL) within 25 mV over 0.15..0.5 V at every corner, slope -0.6 V/V at tt.
* Ngs: bias's enable switch, always on here, so both generators see the same drop.
Ngs gs VSS VDD VDD pmos_lvt nfin=8 l=21n
Ngp VBF VBP gs VDD pmos_lvt nfin=3 l=21n
Ngn VBF VBF VSS VSS nmos_lvt nfin=4 l=42n
Xdec B0 B1 B2 T1 T2 T3 T4 T5 T6 T7 VDD VSS ring_dec
Xc1 p1 T1 T2 T3 T4 T5 T6 T7 VSS ring_caps
Xc2 n1 T1 T2 T3 T4 T5 T6 T7 VSS ring_caps
Xc3 p3 T1 T2 T3 T4 T5 T6 T7 VSS ring_caps
Xc4 n3 T1 T2 T3 T4 T5 T6 T7 VSS ring_caps
Xc5 p2 T1 T2 T3 T4 T5 T6 T7 VSS ring_caps
Xc6 n2 T1 T2 T3 T4 T5 T6 T7 VSS ring_caps
Xc7 OP T1 T2 T3 T4 T5 T6 T7 VSS ring_caps
Xc8 ON T1 T2 T3 T4 T5 T6 T7 VSS ring_caps
Cp1 p1 0 {cwire}
Cn1 n1 0 {cwire}
Cp2 p2 0 {cwire}
Cn2 n2 0 {cwire}
Cp3 p3 0 {cwire}
Cn3 n3 0 {cwire}
Cgs gs 0 {cwire}
CVBF VBF 0 {cwire}
CT1 T1 0 {cwire}
CT2 T2 0 {cwire}
CT3 T3 0 {cwire}
CT4 T4 0 {cwire}
CT5 T5 0 {cwire}
CT6 T6 0 {cwire}
CT7 T7 0 {cwire}
.ends
