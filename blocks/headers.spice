* diegate headers: PDB-gated supply switches for the core's and the driver's branches

.subckt headers VDD VSS PDB VDDCOREIN VDDDRIVERIN VDDCORE VDDDRIVER
* PDB low opens the core's and the driver's branches: their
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

* wire loads, estimated
CWIREHEADERGATE HEADERGATE VSS 30f
.ends
