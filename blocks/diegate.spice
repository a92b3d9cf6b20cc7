* diegate macro top: wires the leaf blocks, supply branches and decoupling
.include bias.spice
.include trimdac.spice
.include core.spice
.include driver.spice
.include prescaler.spice

.subckt diegate VDD VSS IREF PDB ON DRV INV PEN D0 D1 D2 D3 D4 D5 D6 OUTP OUTN DIV
XBIAS VDD VSS IREF PDB NBIAS NCAS NSCL bias
XTRIMDAC VDD VSS NBIAS NCAS PDB D0 D1 D2 D3 D4 D5 D6 ITRIM trimdac
XCORE VDDCORE VSS ITRIM ON INV SP SN CP CN core
XDRIVER VDDDRIVER VSS SP SN DRV PDB OUTP OUTN driver
XPRESCALER VDD VSS CP CN PEN NSCL DIV prescaler

* separate supply branches, so the driver's current does not move the ring's supply
RWIRECORE VDD VDDCOREIN 0.3
RWIREDRIVER VDD VDDDRIVERIN 0.3

* Power-down headers. PDB low opens the core's and the driver's branches: their
* short PMOS devices leak about 3.5 uA at ff_hot, beyond the standby budget.
* L=0.18 leaks about forty times less than 0.15 at ff_hot.
XHEADERCORE VDDCORE HEADERGATE VDDCOREIN VDD sky130_fd_pr__pfet_01v8 W=200 L=0.18 nf=32 ad=30 as=30 pd=225 ps=225
XHEADERDRIVER VDDDRIVER HEADERGATE VDDDRIVERIN VDD sky130_fd_pr__pfet_01v8 W=400 L=0.18 nf=64 ad=59 as=59 pd=450 ps=450
* header gate, the inverse of PDB, through a x6 taper
XGATE1P GATE1 PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGATE1N GATE1 PDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGATE2P GATE2 GATE1 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XGATE2N GATE2 GATE1 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGATE3P HEADERGATE GATE2 VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.18 nf=6 ad=6.1 as=6.1 pd=43 ps=43
XGATE3N HEADERGATE GATE2 VSS VSS sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=3 ad=3.05 as=3.05 pd=22.5 ps=22.5

* MIM decoupling, about 1.8 pF a plate
XDECAPCORE1 VDDCORE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XDECAPCORE2 VDDCORE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XDECAPDRIVER1 VDDDRIVER VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XDECAPDRIVER2 VDDDRIVER VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* wire loads, estimated
CWIRESP SP VSS 8f
CWIRESN SN VSS 8f
CWIRECP CP VSS 10f
CWIRECN CN VSS 10f
CWIREITRIM ITRIM VSS 20f
CWIREHEADERGATE HEADERGATE VSS 30f
.ends
