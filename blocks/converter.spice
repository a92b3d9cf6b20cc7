* diegate converter: the ring's CML carrier to complementary CMOS for the swap

* Tail unit, a copy of the ring's tail unit (ITRIM / 4). The switch sits above the
* source device, as in the ring, so the ON edge hardly moves the shared NTAIL.
.subckt converter_unit VSS NTAIL ON TAIL
XSWITCH TAIL ON MIDDLE VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSOURCE MIDDLE NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

* Resistor-loaded NMOS pair, the one CML gain stage of the carrier path: both converter
* stages and the ring's clock buffer. Its tail units sit outside, so each user sets the
* current by the number of units it repeats.
.subckt cml_stage VDD VSS INP INN TAIL OUTP OUTN
XINP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XINN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* loads, about 3.3 kohm
XLOADP VDD OUTP VSS sky130_fd_pr__res_high_po_0p35 l=2.5
XLOADN VDD OUTN VSS sky130_fd_pr__res_high_po_0p35 l=2.5
.ends

* One output chain. The carrier is AC-coupled into an inverter whose input rests at the
* replica's threshold, so the duty cycle does not depend on the pair's common mode.
.subckt converter_chain VDD VSS IN THRESHOLD OUT
* about 16 fF; with the bias resistor the corner sits near 1.5 GHz, below the pulse's band
XCOUPLE IN GATE sky130_fd_pr__cap_mim_m3_1 W=2.8 L=2.8
* about 4 kohm, so the gate recovers within 0.1 ns of ON rising
XBIAS GATE THRESHOLD VSS sky130_fd_pr__res_high_po_0p35 l=3.3
* The replica's sizes. A PMOS of 4 x the NMOS keeps this output centred on the next
* inverter's threshold at 4.5 GHz at tt: at 2 x its high phase narrowed to nothing
* within 2 ns, at 4.5 x its low phase did.
XINV1P FIRST GATE VDD VDD sky130_fd_pr__pfet_01v8 W=3.78 L=0.15 nf=1 ad=1.096 as=1.096 pd=8.14 ps=8.14
XINV1N FIRST GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.95 L=0.15 nf=1 ad=0.276 as=0.276 pd=2.48 ps=2.48
* taper to the swap's gates
XINV2P SECOND FIRST VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINV2N SECOND FIRST VSS VSS sky130_fd_pr__nfet_01v8 W=1.33 L=0.15 nf=1 ad=0.386 as=0.386 pd=3.24 ps=3.24
XINV3P OUT SECOND VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9
XINV3N OUT SECOND VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
* wire load, estimated
CWIREGATE GATE VSS 1f
.ends

.subckt converter VDD VSS INP INN ON NTAIL OUTP OUTN
* first stage, tail of 12 units, 3 x ITRIM
XPRE VDD VSS INP INN PRETAIL AP AN cml_stage
XPRE1 VSS NTAIL ON PRETAIL converter_unit
XPRE2 VSS NTAIL ON PRETAIL converter_unit
XPRE3 VSS NTAIL ON PRETAIL converter_unit
XPRE4 VSS NTAIL ON PRETAIL converter_unit
XPRE5 VSS NTAIL ON PRETAIL converter_unit
XPRE6 VSS NTAIL ON PRETAIL converter_unit
XPRE7 VSS NTAIL ON PRETAIL converter_unit
XPRE8 VSS NTAIL ON PRETAIL converter_unit
XPRE9 VSS NTAIL ON PRETAIL converter_unit
XPRE10 VSS NTAIL ON PRETAIL converter_unit
XPRE11 VSS NTAIL ON PRETAIL converter_unit
XPRE12 VSS NTAIL ON PRETAIL converter_unit

* second stage, the same, driven hard by the first
XSECOND VDD VSS AP AN SECONDTAIL BP BN cml_stage
XSECOND1 VSS NTAIL ON SECONDTAIL converter_unit
XSECOND2 VSS NTAIL ON SECONDTAIL converter_unit
XSECOND3 VSS NTAIL ON SECONDTAIL converter_unit
XSECOND4 VSS NTAIL ON SECONDTAIL converter_unit
XSECOND5 VSS NTAIL ON SECONDTAIL converter_unit
XSECOND6 VSS NTAIL ON SECONDTAIL converter_unit
XSECOND7 VSS NTAIL ON SECONDTAIL converter_unit
XSECOND8 VSS NTAIL ON SECONDTAIL converter_unit
XSECOND9 VSS NTAIL ON SECONDTAIL converter_unit
XSECOND10 VSS NTAIL ON SECONDTAIL converter_unit
XSECOND11 VSS NTAIL ON SECONDTAIL converter_unit
XSECOND12 VSS NTAIL ON SECONDTAIL converter_unit

* inverter replica at its own threshold, the first inverters' sizes
XREPP THRESHOLD THRESHOLD VDD VDD sky130_fd_pr__pfet_01v8 W=3.78 L=0.15 nf=1 ad=1.096 as=1.096 pd=8.14 ps=8.14
XREPN THRESHOLD THRESHOLD REPFOOT VSS sky130_fd_pr__nfet_01v8 W=0.95 L=0.15 nf=1 ad=0.276 as=0.276 pd=2.48 ps=2.48
XREPFOOT REPFOOT ON VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* THRESHOLD high while ON is low, so both chains' outputs sit low
XTHRESHOLDCLAMP THRESHOLD ON VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output chains, three inversions each
XCHAINP VDD VSS BN THRESHOLD OUTP converter_chain
XCHAINN VDD VSS BP THRESHOLD OUTN converter_chain

* wire loads, estimated
CWIREAP AP VSS 1f
CWIREAN AN VSS 1f
CWIREBP BP VSS 1f
CWIREBN BN VSS 1f
CWIRETHRESHOLD THRESHOLD VSS 2f
.ends
