* diegate driver: tapered push-pull into the 100 ohm antenna

* One side. The taper always follows IN; the output pull-up is enabled by DRV
* and PDB, and a hold device keeps OUT low while disabled, so the idle antenna
* carries no current while the taper still switches.
.subckt driver_side VDD VSS IN ENABLEB OUT
* taper, about x3 a stage
XT1P T1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT1N T1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ad=0.218 as=0.218 pd=2.08 ps=2.08
XT2P T2 T1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.87 as=1.16 pd=6.6 ps=8.8
XT2N T2 T1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.435 as=0.58 pd=3.9 ps=5.2
XT3P GATE T2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=2.61 as=2.61 pd=19.2 ps=19.2
XT3N GATE T2 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* output stage, 350 mV differential at tt; the PMOS is twice the NMOS for equal drive
XENABLE PULLUP ENABLEB VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=8 ad=10.2 as=10.2 pd=74.4 ps=74.4
XOUTP OUT GATE PULLUP VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=4 ad=5.57 as=5.57 pd=40.4 ps=40.4
XOUTN OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.78 as=2.78 pd=21.2 ps=21.2
XHOLD OUT ENABLEB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire loads, estimated
CWIREGATE GATE VSS 4f
CWIREOUT OUT VSS 10f
.ends

.subckt driver VDD VSS SP SN DRV PDB OUTP OUTN
* enable, NAND of DRV and PDB
XENP1 ENABLEB DRV VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENP2 ENABLEB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN1 ENABLEB DRV ENABLEM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XENN2 ENABLEM PDB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSIDEP VDD VSS SP ENABLEB OUTP driver_side
XSIDEN VDD VSS SN ENABLEB OUTN driver_side
CWIREENABLE ENABLEB VSS 10f
.ends
