* diegate driver: tapered NMOS push-pull into the 100 ohm antenna

* inverter with its own sizes and fingers
.subckt driver_inverter VDD VSS IN OUT wp=1 wn=0.5 nfp=1 nfn=1
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf={nfp} ad={0.29*wp/nfp*(nfp+1)/2} as={0.29*wp/nfp*(nfp+1)/2} pd={(2*wp/nfp+0.58)*(nfp+1)/2} ps={(2*wp/nfp+0.58)*(nfp+1)/2}
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf={nfn} ad={0.29*wn/nfn*(nfn+1)/2} as={0.29*wn/nfn*(nfn+1)/2} pd={(2*wn/nfn+0.58)*(nfn+1)/2} ps={(2*wn/nfn+0.58)*(nfn+1)/2}
.ends

* One output: an NMOS follower pulls OUT up from the enabled supply and an NMOS
* pulls it down, each from one of the two taper chains. A PMOS pull-up was
* dropped: at ss_cold it gave a third less current for the same gate area.
.subckt driver_output VDD VSS UP DOWN ENABLEB OUT
* enable, static while the carrier runs, so only its area grows
XENABLE PULLUP ENABLEB VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=8 ad=7.83 as=7.83 pd=56.6 ps=56.6
* follower and pull-down: about 360 mV differential at ss_cold and 430 mV at tt
XUP PULLUP UP OUT VSS sky130_fd_pr__nfet_01v8 W=28 L=0.15 nf=4 ad=5.08 as=5.08 pd=36.5 ps=36.5
XDOWN OUT DOWN VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=4.35 as=4.35 pd=31.5 ps=31.5
* Hold, OUT low while disabled. Wide, because in trim mode the switching gates
* couple into each output through the follower's gate-source capacitance; at 6 um
* the idle antenna saw 0.19 V peak to peak in the macro at tt.
XHOLD OUT ENABLEB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=3.63 as=3.63 pd=26.5 ps=26.5
* Discharge PULLUP while disabled: the taper still switches in trim mode, and the
* follower would dump the charge left on PULLUP into OUT, about 0.25 V at tt.
XDISCHARGE PULLUP ENABLEB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt driver VDD VSS SP SN DRV PDB OUTP OUTN
* enable, NAND of DRV and PDB
XENP1 ENABLEB DRV VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENP2 ENABLEB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN1 ENABLEB DRV ENABLEM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XENN2 ENABLEM PDB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Taper, one chain per side, six stages of about x1.5, so GATEP = SP. Fan-out
* stays low and PMOS are three times the NMOS, since each stage must swing rail
* to rail within a 111 ps half-period at ss_cold.
* SP = SN = 0 between pulses leaves both gates low and every output device off.
XT1P VDD VSS SP T1P driver_inverter wp=4.5 wn=1.5
XT1N VDD VSS SN T1N driver_inverter wp=4.5 wn=1.5
XT2P VDD VSS T1P T2P driver_inverter wp=7 wn=2.3
XT2N VDD VSS T1N T2N driver_inverter wp=7 wn=2.3
XT3P VDD VSS T2P T3P driver_inverter wp=11 wn=3.7 nfp=2
XT3N VDD VSS T2N T3N driver_inverter wp=11 wn=3.7 nfp=2
XT4P VDD VSS T3P T4P driver_inverter wp=17.4 wn=5.8 nfp=3
XT4N VDD VSS T3N T4N driver_inverter wp=17.4 wn=5.8 nfp=3
XT5P VDD VSS T4P T5P driver_inverter wp=24 wn=8 nfp=4 nfn=2
XT5N VDD VSS T4N T5N driver_inverter wp=24 wn=8 nfp=4 nfn=2
XT6P VDD VSS T5P GATEP driver_inverter wp=34 wn=11.4 nfp=6 nfn=2
XT6N VDD VSS T5N GATEN driver_inverter wp=34 wn=11.4 nfp=6 nfn=2
* GATEP pulls OUTP up and OUTN down
XOUTPUTP VDD VSS GATEP GATEN ENABLEB OUTP driver_output
XOUTPUTN VDD VSS GATEN GATEP ENABLEB OUTN driver_output

* wire loads, estimated
CWIREENABLE ENABLEB VSS 10f
CWIRET1P T1P VSS 1f
CWIRET1N T1N VSS 1f
CWIRET2P T2P VSS 1f
CWIRET2N T2N VSS 1f
CWIRET3P T3P VSS 2f
CWIRET3N T3N VSS 2f
CWIRET4P T4P VSS 2f
CWIRET4N T4N VSS 2f
CWIRET5P T5P VSS 3f
CWIRET5N T5N VSS 3f
CWIREGATEP GATEP VSS 4f
CWIREGATEN GATEN VSS 4f
CWIREOUTP OUTP VSS 10f
CWIREOUTN OUTN VSS 10f
.ends
