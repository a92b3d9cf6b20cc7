* diegate ring: two gated current-mode latch stages with replica-held swing, CML taps
* and the converter to CMOS
.include converter.spice

* One stage, OUT = IN AND ON. While ON is low the tails are off, the load switches are
* open, OUTP is held at the CML low level and OUTN at VDD, so the frozen state draws no
* stage current and starts the ring inside its operating range.
.subckt ring_stage VDD VSS INP INN ONI ONB VBP NTAIL VLOW OUTP OUTN
* input pair, LVT; wide for gm, which sets the frequency
XINP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XINN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* latch pair, LVT; gm over node conductance at balance
XLATP OUTP OUTN LATCH VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XLATN OUTN OUTP LATCH VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Tail switches sit above the tail devices. A tail device then stays inverted while ON is
* low and its gate charge hardly changes at ON; with the switch below it, the ON edge
* pulled NTAIL down by 0.2 V and the tails took 10 ns to recover.
* input tail switch
XTAILSW TAIL ONI TAILMID VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=1.16 ps=8.9
* input tail, 8 units of ITRIM / 4
XTAIL TAILMID NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=2.32 ps=10.06
* latch tail switch
XLATCHSW LATCH ONI LATCHMID VSS sky130_fd_pr__nfet_01v8 W=10.5 L=0.15 nf=3 ad=2.03 as=2.03 pd=5.24 ps=5.24
* latch tail, 7 units
XLATCHTAIL LATCHMID NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=21 L=0.5 nf=7 ad=3.48 as=3.48 pd=5.9 ps=5.9
* Loads: a wide triode PMOS on VBP, a fixed PMOS on VSS beside it, and one drain switch.
* The switch sets most of the node capacitance, so it is as narrow as ss_cold at code 127
* allows (VBP 0.3 V there); the VBP device behind it costs little. The fixed device keeps
* the load linear at ff_hot, where the VBP device nears saturation and the latch ratio
* fell to 1.0; it carries 60% of the load current at ff_hot code 0 at most.
* load on VBP, LD is a shared diffusion without contact
XLOADP LDP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.15 nf=12 ad=3.78 as=6.09 pd=18.21 ps=11.22
XLOADN LDN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.15 nf=12 ad=3.78 as=6.09 pd=18.21 ps=11.22
* fixed load
XFIXP LDP VSS VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XFIXN LDN VSS VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* drain switch
XSWITCHP OUTP ONB LDP VDD sky130_fd_pr__pfet_01v8 W=8.5 L=0.15 nf=2 ad=1.232 as=0.8925 pd=0.58 ps=4.46
XSWITCHN OUTN ONB LDN VDD sky130_fd_pr__pfet_01v8 W=8.5 L=0.15 nf=2 ad=1.232 as=0.8925 pd=0.58 ps=4.46
* Frozen-state clamps, minimum width. OUTP goes to the replica's drain (VDD - VSW)
* rather than to VSS, which halves the time to the first edge; the clamp carries no
* static current because the tails and load switches are open.
XCLAMPP OUTP ONI VLOW VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLAMPN OUTN ONI VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire loads, estimated
CWIREP OUTP VSS 2f
CWIREN OUTN VSS 2f
CWIRETAIL TAIL VSS 1f
CWIRELATCH LATCH VSS 1f
.ends

* CML tap buffer: a pair into scaled stage loads on VBP, at the ring's swing. Its tail
* follows ON, so the outputs sit at VDD while ON is low.
.subckt ring_tap VDD VSS INP INN ONI VBP NTAIL OUTP OUTN
* pair, narrow to load the ring little
XINP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XINN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* tail switch
XTAILSW TAIL ONI TAILMID VSS sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=3 ad=1.74 as=1.74 pd=4.74 ps=4.74
* tail, 6 units
XTAIL TAILMID NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=18 L=0.5 nf=6 ad=2.61 as=3.48 pd=1.74 ps=9.48
* loads, 6/15 of a stage's, switches closed
XLOADP LDP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=14.4 L=0.15 nf=4 ad=1.512 as=3.132 pd=7.41 ps=10.1
XLOADN LDN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=14.4 L=0.15 nf=4 ad=1.512 as=3.132 pd=7.41 ps=10.1
XFIXP LDP VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1.008 L=0.15 nf=1 ad=0.2923 as=0.2923 pd=2.596 ps=2.596
XFIXN LDN VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1.008 L=0.15 nf=1 ad=0.2923 as=0.2923 pd=2.596 ps=2.596
XSWITCHP OUTP VSS LDP VDD sky130_fd_pr__pfet_01v8 W=3.4 L=0.15 nf=1 ad=0.986 as=0.357 pd=7.38 ps=1.91
XSWITCHN OUTN VSS LDN VDD sky130_fd_pr__pfet_01v8 W=3.4 L=0.15 nf=1 ad=0.986 as=0.357 pd=7.38 ps=1.91
* wire loads, estimated
CWIREP OUTP VSS 2f
CWIREN OUTN VSS 2f
.ends

* Clock buffer to the prescaler: a resistor-loaded pair that squares the tap's small
* swing, because the SCL divider's clock pair miscounts on the ring's soft 0.26 V carrier.
.subckt ring_clock_buffer VDD VSS INP INN ONI NTAIL OUTP OUTN
* the converter's CML stage; 0.6 V of swing at 2 x ITRIM
XSTAGE VDD VSS INP INN TAIL OUTP OUTN cml_stage
* tail, 8 units
XUNIT1 VSS NTAIL ONI TAIL converter_unit
XUNIT2 VSS NTAIL ONI TAIL converter_unit
XUNIT3 VSS NTAIL ONI TAIL converter_unit
XUNIT4 VSS NTAIL ONI TAIL converter_unit
XUNIT5 VSS NTAIL ONI TAIL converter_unit
XUNIT6 VSS NTAIL ONI TAIL converter_unit
XUNIT7 VSS NTAIL ONI TAIL converter_unit
XUNIT8 VSS NTAIL ONI TAIL converter_unit
* wire loads, estimated
CWIREP OUTP VSS 2f
CWIREN OUTN VSS 2f
.ends

* Swing amplifier of the replica loop: PMOS pair on ITRIM / 8 into an NMOS mirror.
* FREP high raises VBP.
.subckt ring_swing_amplifier VDD VSS ITRIM FREP FREF VBP
XAMPTAIL ATAIL ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.25 nf=4 ad=1.74 as=2.61 pd=1.16 ps=8.9
XAMPREP AMPD FREP ATAIL ATAIL sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=10.32
XAMPREF VBP FREF ATAIL ATAIL sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=10.32
XMIRD AMPD AMPD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIRO VBP AMPD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* Reference, tail bias and replica loop. VBP sets the loads so that a replica load carrying
* 1/6 of a stage's current drops VSW (the architecture, Ring stage).
.subckt ring_bias VDD VSS ITRIM NTAIL VBP VREP VBPDRIVE
* reference diode; the trim DAC sinks ITRIM from it. L=0.25 copies within 0.95 to 1.07 over corners
* and keeps ITRIM near 0.6 V at ss_cold; L=0.15 copies 1.4 to 2.3 times.
XREF ITRIM ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=96 L=0.25 nf=32 ad=13.92 as=14.79 pd=9.28 ps=17.02
* copy at ITRIM / 4 into the tail diode
XNCOPY NTAIL ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=8 ad=3.48 as=4.35 pd=2.32 ps=10.06
* series device matching the tail switches
XTAILREFSW NTAIL VDD TAILREFMID VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* tail diode, one unit
XTAILREF TAILREFMID NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* About 0.45 pF on NTAIL, so that the charge the tails still move at ON shifts it by tens
* of mV at most. 1.8 pF held the ring at its balanced point for 50 ns after PDB rose.
XCNTAIL NTAIL VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15
* VSW = 2/7 of VDD from equal poly units: a resistor ratio has no process
* spread, and a swing smaller at ss_cold and larger at ff_hot narrows the fixed-code
* spread and adds latch margin at ff_hot. The trimmed frequency follows 1/VDD.
XRTOP1 VDD RTOP1 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRTOP2 RTOP1 VREF VSS sky130_fd_pr__res_high_po_0p35 l=40
XRBOT1 VREF RBOT1 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRBOT2 RBOT1 RBOT2 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRBOT3 RBOT2 RBOT3 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRBOT4 RBOT3 RBOT4 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRBOT5 RBOT4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=40
* Replica: one stage load at 1/6 of the width and current. 1/6 rather than 1/8 because the
* fixed device at 1/8 would fall below the kit's minimum width.
XREPLOAD REPD VBP VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=0.63 as=1.74 pd=3.21 ps=12.58
XREPFIX REPD VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica switch, closed
XREPSWITCH VREP VSS REPD VDD sky130_fd_pr__pfet_01v8 W=1.417 L=0.15 nf=1 ad=0.4109 as=0.1488 pd=3.414 ps=0.9185
* replica sink, 2.5 units, with its series device
XREPSINKSW VREP VDD REPSINKMID VSS sky130_fd_pr__nfet_01v8 W=3.75 L=0.15 nf=1 ad=1.087 as=1.087 pd=8.08 ps=8.08
XREPSINK REPSINKMID NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=7.5 L=0.5 nf=2 ad=1.087 as=2.175 pd=0.58 ps=9.82
* Followers shift both inputs down by one VGS, so that a PMOS pair can take them and
* VBP can reach 0.3 V at ss_cold. Inputs near VDD - VSW would not allow it.
XFOLREP VDD VREP FREP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFOLREF VDD VREF FREF VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* follower sinks, half a unit each
XFREPSINKSW FREP VDD FREPSINKMID VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XFREPSINK FREPSINKMID NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFREFSINKSW FREF VDD FREFSINKMID VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XFREFSINK FREFSINKMID NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Amplifier. Its output is a port of its own, VBPDRIVE, which the ring ties to VBP; the
* stability bench breaks the loop there.
XAMPLIFIER VDD VSS ITRIM FREP FREF VBPDRIVE ring_swing_amplifier
* Dominant pole and ring kickback filter, to VDD so that VBP follows the loads' sources.
* 14 x 14 gives the loop 57 deg of phase margin at ss_cold, code 127, ON low (60 is the
* design target, 10 x 10 gave 49). 18 x 18 gave 63 deg there, but the macro at tt then
* counted 65 ring periods in one DIV period, as VBP followed each ON edge more slowly.
XCVBP VDD VBP sky130_fd_pr__cap_mim_m3_1 W=14 L=14
* wire loads, estimated
CWIRENTAIL NTAIL VSS 10f
CWIREVBP VBP VSS 10f
CWIREVREP VREP VSS 5f
.ends

.subckt ring_oscillator VDD VSS ITRIM ON ONI NTAIL TAPP TAPN CP CN
XBIAS VDD VSS ITRIM NTAIL VBP VREP VBP ring_bias

* ON buffering. ONI must lead ONB: the tails and the clamps act first, so that
* the first stage pulls its OUTN down before the loads connect. With the
* opposite order every node rises to VDD and the ring can settle in its balanced state.
XONXP ONX ON VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONXN ONX ON VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ONI drives every tail switch and clamp and leaves the block for the converter
XONIP ONI ONX VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XONIN ONI ONX VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ONB drives the four load switches only
XONBP ONB ONI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONBN ONB ONI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the loop; the crossed return to stage A is the inversion
XSTAGEA VDD VSS BN BP ONI ONB VBP NTAIL VREP AP AN ring_stage
XSTAGEB VDD VSS AP AN ONI ONB VBP NTAIL VREP BP BN ring_stage
* one tap per stage, so both stages carry the same load
XTAPA VDD VSS AP AN ONI VBP NTAIL CLOCKP CLOCKN ring_tap
XCLOCK VDD VSS CLOCKP CLOCKN ONI NTAIL CP CN ring_clock_buffer
XTAPB VDD VSS BP BN ONI VBP NTAIL TAPP TAPN ring_tap

* wire loads, estimated
CWIRENTAIL NTAIL VSS 20f
CWIREVBP VBP VSS 20f
CWIREONB ONB VSS 5f
CWIREONI ONI VSS 8f
CWIREVREP VREP VSS 10f
.ends

.subckt ring VDD VSS ITRIM ON RP RN CP CN
XOSCILLATOR VDD VSS ITRIM ON ONI NTAIL TAPP TAPN CP CN ring_oscillator
XCONVERTER VDD VSS TAPP TAPN ONI NTAIL RP RN converter
* wire loads, estimated
CWIRETAPP TAPP VSS 4f
CWIRETAPN TAPN VSS 4f
.ends
