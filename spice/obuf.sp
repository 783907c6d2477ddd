* obuf: ring output to CMOS clock, duty-balanced
.subckt obuf INP INN OUT VDD VSS
* comparator 1: x1 low when INP > INN
* tail-less: switches at INP = INN for any common mode; inputs never below VBP
* inputs and mirrors 8 fins or more: 15 mV/sqrt(nfin) offset sets the duty (K3)
Nia x1 INP VSS VSS nmos_rvt nfin=8 l=21n
Nib m1 INN VSS VSS nmos_rvt nfin=8 l=21n
* mirror 3x the input: input stays saturated at VBP = 0.48 V
Npm1 m1 m1 VDD VDD pmos_lvt nfin=24 l=21n
Npo1 x1 m1 VDD VDD pmos_lvt nfin=24 l=21n
* comparator 2: x2 low when INN > INP
Nic x2 INN VSS VSS nmos_rvt nfin=8 l=21n
Nid m2 INP VSS VSS nmos_rvt nfin=8 l=21n
Npm2 m2 m2 VDD VDD pmos_lvt nfin=24 l=21n
Npo2 x2 m2 VDD VDD pmos_lvt nfin=24 l=21n
* stage 2: y1 in phase with INP, y2 with INN
Nn3 y1 x1 VSS VSS nmos_lvt nfin=2 l=21n
Np3 y1 x1 VDD VDD pmos_lvt nfin=2 l=21n
Nn4 y2 x2 VSS VSS nmos_lvt nfin=2 l=21n
Np4 y2 x2 VDD VDD pmos_lvt nfin=2 l=21n
* balancing pair, half strength: never latches
Nn5 y2 y1 VSS VSS nmos_lvt nfin=1 l=21n
Np5 y2 y1 VDD VDD pmos_lvt nfin=1 l=21n
Nn6 y1 y2 VSS VSS nmos_lvt nfin=1 l=21n
Np6 y1 y2 VDD VDD pmos_lvt nfin=1 l=21n
* stage 3: z from y1, dummy zd loads y2 alike
Nn7 z y1 VSS VSS nmos_lvt nfin=3 l=21n
Np7 z y1 VDD VDD pmos_lvt nfin=3 l=21n
Nn8 zd y2 VSS VSS nmos_lvt nfin=3 l=21n
Np8 zd y2 VDD VDD pmos_lvt nfin=3 l=21n
* driver for 20 fF; P:N 12:10 balances rise and fall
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
