* diegate ring: two gated current-mode latch stages with replica-held swing, CML taps
* and the converter to CMOS
.include converter.spice

* One stage, OUT = IN AND ON. Both tails conduct for as long as the bias runs. While ON
* is low the input tail is steered into OUTP alone, so OUTP sits at the CML low level
* and OUTN at VDD, and the latch holds that state. At ON the tail moves to the input
* pair; no tail device, load or bias node changes its current at the ON edge.
.subckt ring_stage VDD VSS INP INN ONI FREEZE VBP NTAIL OUTP OUTN
* input pair, LVT
XINP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* latch pair, LVT; narrower than 5 um the held ring at ss_cold code 127 stops
XLATP OUTP OUTN LATCH VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLATN OUTN OUTP LATCH VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* input tail switch
XTAILSW TAIL ONI TAILMID VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=1.16 ps=8.9
* freeze path, closed while ON is low; overlaps the tail switch at both edges
XFREEZE OUTP FREEZE TAILMID VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* input tail, 8 units of ITRIM / 4
XTAIL TAILMID NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=8 ad=3.48 as=4.35 pd=2.32 ps=10.06
* latch series device, always on; matches the input tail's drain voltage
XLATCHSW LATCH VDD LATCHMID VSS sky130_fd_pr__nfet_01v8 W=10.5 L=0.15 nf=3 ad=2.03 as=2.03 pd=5.24 ps=5.24
* latch tail, 7 units
XLATCHTAIL LATCHMID NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=21 L=0.5 nf=7 ad=3.48 as=3.48 pd=5.9 ps=5.9
* triode load on VBP
XLOADP OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=3.29 ps=6.58
XLOADN OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=3.29 ps=6.58
* fixed load, keeps the load linear where VBP nears threshold (ff_hot, code 0)
XFIXP OUTP VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFIXN OUTN VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wire loads, estimated
CWIREP OUTP VSS 2f
CWIREN OUTN VSS 2f
CWIRETAIL TAIL VSS 1f
CWIRELATCH LATCH VSS 1f
.ends

* CML tap buffer: a pair into scaled stage loads on VBP, at the ring's swing. Its tail
* follows ON, so the outputs sit at VDD while ON is low. Its tail units hang on the
* buffers' own reference, so that their switching does not move the ring's NTAIL.
.subckt ring_tap VDD VSS INP INN ONI VBP NTAIL OUTP OUTN
* pair, narrow to load the ring little
XINP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XINN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* tail switch
XTAILSW TAIL ONI TAILMID VSS sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=3 ad=1.74 as=1.74 pd=4.74 ps=4.74
* tail, 6 units
XTAIL TAILMID NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=18 L=0.5 nf=6 ad=2.61 as=3.48 pd=1.74 ps=9.48
* loads, 6/15 of a stage's
XLOADP OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XLOADN OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XFIXP OUTP VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFIXN OUTN VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
.subckt ring_bias VDD VSS ITRIM NTAIL NBUFFER VBP VREP VBPDRIVE
* reference diode; the trim DAC sinks ITRIM from it. L=0.25 copies within 0.95 to 1.07 over corners
* and keeps ITRIM near 0.6 V at ss_cold; L=0.15 copies 1.4 to 2.3 times.
XREF ITRIM ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=96 L=0.25 nf=32 ad=13.92 as=14.79 pd=9.28 ps=17.02
* NTAIL reference: four legs of ITRIM / 4, each into a one-unit diode. Four diodes settle
* the tail gates four times faster than one; identical one-finger legs keep the copy ratio,
* which a multi-finger diode would raise (the kit bins on finger width).
XNCOPY1 NTAIL ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=8 ad=3.48 as=4.35 pd=2.32 ps=10.06
XTAILREFSW1 NTAIL VDD TAILREFMID1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTAILREF1 TAILREFMID1 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNCOPY2 NTAIL ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=8 ad=3.48 as=4.35 pd=2.32 ps=10.06
XTAILREFSW2 NTAIL VDD TAILREFMID2 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTAILREF2 TAILREFMID2 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNCOPY3 NTAIL ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=8 ad=3.48 as=4.35 pd=2.32 ps=10.06
XTAILREFSW3 NTAIL VDD TAILREFMID3 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTAILREF3 TAILREFMID3 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNCOPY4 NTAIL ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=8 ad=3.48 as=4.35 pd=2.32 ps=10.06
XTAILREFSW4 NTAIL VDD TAILREFMID4 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTAILREF4 TAILREFMID4 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* NTAIL start-up charger. While the sense unit carries less than ITRIM / 16 (NTAIL more
* than about half an overdrive low) TAILSTART rises and the follower charges NTAIL; in
* steady state TAILSTART sits near VSS and the follower is off.
XTAILSENSESOURCE TAILSTART ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.25 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16  $ ITRIM / 16
XTAILSENSE TAILSTART NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTAILCHARGE VDD TAILSTART NTAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Buffers' tail reference, a copy of the ring's with three legs. The taps, clock buffer
* and converter switch their tails with ON; on NTAIL they moved it by 20 mV at every ON
* edge, which shifted the ring's frequency for 20 ns.
XNCOPYBUFFER1 NBUFFER ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=8 ad=3.48 as=4.35 pd=2.32 ps=10.06
XBUFFERREFSW1 NBUFFER VDD BUFFERREFMID1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XBUFFERREF1 BUFFERREFMID1 NBUFFER VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNCOPYBUFFER2 NBUFFER ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=8 ad=3.48 as=4.35 pd=2.32 ps=10.06
XBUFFERREFSW2 NBUFFER VDD BUFFERREFMID2 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XBUFFERREF2 BUFFERREFMID2 NBUFFER VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNCOPYBUFFER3 NBUFFER ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=8 ad=3.48 as=4.35 pd=2.32 ps=10.06
XBUFFERREFSW3 NBUFFER VDD BUFFERREFMID3 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XBUFFERREF3 BUFFERREFMID3 NBUFFER VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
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
* Replica: one stage load at 1/6 of the width and current. Its fixed device is the
* kit's narrowest, and its length sets the ring's centre: the stage nodes swing only 40
* to 80% of VSW, so the replica is not an exact sixth. L=0.3 puts 4492.8 MHz at codes 40
* to 49 at the three corners (ring bench, held); L=0.45 put it below code 0 at ff_hot.
XREPLOAD VREP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREPFIX VREP VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* VBP start-up pull-down. The supply header's ramp drags VBP to VDD through XCVBP. While
* the replica sits below an NMOS threshold (loads far too weak) VBPSTART rises and pulls
* VBP down through a diode, which slows the pull as VBP nears threshold instead of
* overshooting it; the replica answers VBP too late for a plain switch.
XVBPSENSESOURCE VBPSTART ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ ITRIM / 32
XVBPSENSE VBPSTART VREP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBPPULLDIODE VBP VBP VBPPULLMID VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVBPPULL VBPPULLMID VBPSTART VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Dominant pole and ring kickback filter, to VDD so that VBP follows the loads' sources.
* 14 x 14 holds the loop's phase margin above 60 deg at every corner; 10 x 10 gave 62 deg
* at ss_cold, and 18 x 18 slowed VBP's start-up.
XCVBP VDD VBP sky130_fd_pr__cap_mim_m3_1 W=14 L=14
* wire loads, estimated
CWIRENTAIL NTAIL VSS 10f
CWIREVBP VBP VSS 10f
CWIREVREP VREP VSS 5f
.ends

.subckt ring_oscillator VDD VSS ITRIM ON ONI NBUFFER TAPP TAPN CP CN
XBIAS VDD VSS ITRIM NTAIL NBUFFER VBP VREP VBP ring_bias

* ON buffering
XONXP ONX ON VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONXN ONX ON VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ONI drives every tail switch and leaves the block for the converter
XONIP ONI ONX VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XONIN ONI ONX VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* FREEZE = NAND(ON, ONI): it falls after ONI rises and rises before ONI falls, so a
* tail always has a path and NTAIL sees no step at either edge.
XFREEZEPA FREEZE ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFREEZEPB FREEZE ONI VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFREEZENA FREEZE ON FREEZEMID VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFREEZENB FREEZEMID ONI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the loop; the crossed return to stage A is the inversion
XSTAGEA VDD VSS BN BP ONI FREEZE VBP NTAIL AP AN ring_stage
XSTAGEB VDD VSS AP AN ONI FREEZE VBP NTAIL BP BN ring_stage
* one tap per stage, so both stages carry the same load
XTAPA VDD VSS AP AN ONI VBP NBUFFER CLOCKP CLOCKN ring_tap
XCLOCK VDD VSS CLOCKP CLOCKN ONI NBUFFER CP CN ring_clock_buffer
XTAPB VDD VSS BP BN ONI VBP NBUFFER TAPP TAPN ring_tap

* wire loads, estimated
CWIRENTAIL NTAIL VSS 20f
CWIREVBP VBP VSS 20f
CWIREFREEZE FREEZE VSS 3f
CWIREONI ONI VSS 8f
CWIRENBUFFER NBUFFER VSS 20f
CWIREVREP VREP VSS 10f
.ends

.subckt ring VDD VSS ITRIM ON RP RN CP CN
XOSCILLATOR VDD VSS ITRIM ON ONI NTAIL TAPP TAPN CP CN ring_oscillator
XCONVERTER VDD VSS TAPP TAPN ONI NTAIL RP RN converter
* wire loads, estimated
CWIRETAPP TAPP VSS 4f
CWIRETAPN TAPN VSS 4f
.ends
