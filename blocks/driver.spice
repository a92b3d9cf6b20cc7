* diegate driver: tapered push-pull into the 100 ohm antenna

* inverter with its own sizes
.subckt driver_inverter VDD VSS IN OUT wp=1 wn=0.5 nfp=1
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf={nfp} ad={0.29*wp/nfp*(nfp+1)/2} as={0.29*wp/nfp*(nfp+1)/2} pd={(2*wp/nfp+0.58)*(nfp+1)/2} ps={(2*wp/nfp+0.58)*(nfp+1)/2}
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends

* One output: pull-up enabled by ENABLEB low, and a hold device keeps OUT low
* while disabled, so the idle antenna carries no current while the taper still switches.
.subckt driver_output VDD VSS GATE ENABLEB OUT
XENABLE PULLUP ENABLEB VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=8 ad=10.2 as=10.2 pd=74.4 ps=74.4
* 350 mV differential at tt; the PMOS is twice the NMOS for equal drive
XOUTP OUT GATE PULLUP VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=4 ad=5.57 as=5.57 pd=40.4 ps=40.4
XOUTN OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.78 as=2.78 pd=21.2 ps=21.2
XHOLD OUT ENABLEB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt driver VDD VSS SP SN DRV PDB OUTP OUTN
* enable, NAND of DRV and PDB
XENP1 ENABLEB DRV VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENP2 ENABLEB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN1 ENABLEB DRV ENABLEM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XENN2 ENABLEM PDB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Taper, about x3 a stage, one chain per side. Weak cross-coupled keepers after
* the first stage tie the two chains together, so each stage switches near the
* crossing of its complementary inputs and the duty cycle does not drift.
XT1P VDD VSS SP T1P driver_inverter wp=1.5 wn=0.75
XT1N VDD VSS SN T1N driver_inverter wp=1.5 wn=0.75
XT2P VDD VSS T1P T2P driver_inverter wp=4 wn=2
XT2N VDD VSS T1N T2N driver_inverter wp=4 wn=2
XK2P VDD VSS T2P T2N driver_inverter wp=0.6 wn=0.42
XK2N VDD VSS T2N T2P driver_inverter wp=0.6 wn=0.42
XT3P VDD VSS T2P GATEP driver_inverter wp=12 wn=6 nfp=2
XT3N VDD VSS T2N GATEN driver_inverter wp=12 wn=6 nfp=2
XK3P VDD VSS GATEP GATEN driver_inverter wp=3 wn=1.5
XK3N VDD VSS GATEN GATEP driver_inverter wp=3 wn=1.5
XOUTPUTP VDD VSS GATEP ENABLEB OUTP driver_output
XOUTPUTN VDD VSS GATEN ENABLEB OUTN driver_output

* wire loads, estimated
CWIREENABLE ENABLEB VSS 10f
CWIREGATEP GATEP VSS 4f
CWIREGATEN GATEN VSS 4f
CWIREOUTP OUTP VSS 10f
CWIREOUTN OUTN VSS 10f
.ends
