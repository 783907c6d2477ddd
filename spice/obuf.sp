* obuf: ring output (differential, each side VBP..VDD) to a full CMOS clock at VDD.
* Ports (architecture, section Blocks): INP INN OUT VDD VSS. OUT is in phase with INP - INN.
* Two instances: CKOUT into 20 fF, and the divider clock.
* Stage 1: two tail-less current comparators with swapped inputs. Each compares the drain
* current of one input device with the mirrored current of the other, so it switches where
* INP = INN whatever the common mode ((VDD+VBP)/2 = 0.43..0.59 V) and swing (0.22..0.55 V);
* the inputs never go below VBP, so no tail is needed and x1, x2 swing rail to rail.
* Stage 2: inverters with a cross-coupled pair that forces y1, y2 complementary: the two
* comparators' unequal rise and fall cancel and the duty cycle is set at y1/y2.
* Stage 3: a dummy-loaded tapered driver (3 -> 12/10 fins) for 20 fF.
* Sizes: input nmos_rvt 1 fin keeps each input at two 1-fin gates (well under 1 fF) and the
* mirror (pmos_lvt 3 fins, stronger than the input) keeps m1, m2 high enough for the input
* device to stay saturated at VBP = 0.48 V; last stage P:N = 12:10 balances rise and fall
* (pmos_lvt gives about 0.88 of nmos_lvt current per fin). 22 devices.
.subckt obuf INP INN OUT VDD VSS
* comparator 1: x1 low when INP > INN
Nia x1 INP VSS VSS nmos_rvt nfin=1 l=21n
Nib m1 INN VSS VSS nmos_rvt nfin=1 l=21n
Npm1 m1 m1 VDD VDD pmos_lvt nfin=3 l=21n
Npo1 x1 m1 VDD VDD pmos_lvt nfin=3 l=21n
* comparator 2: x2 low when INN > INP
Nic x2 INN VSS VSS nmos_rvt nfin=1 l=21n
Nid m2 INP VSS VSS nmos_rvt nfin=1 l=21n
Npm2 m2 m2 VDD VDD pmos_lvt nfin=3 l=21n
Npo2 x2 m2 VDD VDD pmos_lvt nfin=3 l=21n
* stage 2: y1 in phase with INP, y2 with INN
Nn3 y1 x1 VSS VSS nmos_lvt nfin=2 l=21n
Np3 y1 x1 VDD VDD pmos_lvt nfin=2 l=21n
Nn4 y2 x2 VSS VSS nmos_lvt nfin=2 l=21n
Np4 y2 x2 VDD VDD pmos_lvt nfin=2 l=21n
* balancing pair, half the strength of the stage-2 inverters so it never latches
Nn5 y2 y1 VSS VSS nmos_lvt nfin=1 l=21n
Np5 y2 y1 VDD VDD pmos_lvt nfin=1 l=21n
Nn6 y1 y2 VSS VSS nmos_lvt nfin=1 l=21n
Np6 y1 y2 VDD VDD pmos_lvt nfin=1 l=21n
* stage 3: z from y1, dummy zd loads y2 alike, OUT from z
Nn7 z y1 VSS VSS nmos_lvt nfin=3 l=21n
Np7 z y1 VDD VDD pmos_lvt nfin=3 l=21n
Nn8 zd y2 VSS VSS nmos_lvt nfin=3 l=21n
Np8 zd y2 VDD VDD pmos_lvt nfin=3 l=21n
Nn9 OUT z VSS VSS nmos_lvt nfin=10 l=21n
Np9 OUT z VDD VDD pmos_lvt nfin=12 l=21n
Cx1 x1 0 {cwire}
Cx2 x2 0 {cwire}
Cm1 m1 0 {cwire}
Cm2 m2 0 {cwire}
Cy1 y1 0 {cwire}
Cy2 y2 0 {cwire}
Cz z 0 {cwire}
Czd zd 0 {cwire}
.ends obuf
