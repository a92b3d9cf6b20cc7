* diegate ring: two gated current-mode latch stages with replica-held swing, their CML
* taps, the carrier's gain stages to RP/RN and the clock buffer to CP/CN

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
* Frozen-state clamps. OUTP goes to the replica's drain (VDD - VSW) rather than to VSS,
* which halves the time to the first edge; the clamp carries no static current because
* the tails and load switches are open. OUTP's clamp is 2 um so that it holds part of the
* frozen difference while the loads close ahead of the tails; OUTN's is minimum width.
XCLAMPP OUTP ONI VLOW VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLAMPN OUTN ONI VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire loads, estimated
CWIREP OUTP VSS 2f
CWIREN OUTN VSS 2f
CWIRETAIL TAIL VSS 1f
CWIRELATCH LATCH VSS 1f
.ends

* Carrier tail unit, the drive unit of the carrier path: a tail on NDRV with its ON switch
* above it, about 80 uA at tt with 0.35 V on its drain and 95 to 100 uA at the tails'
* real 0.8 to 1 V. Every carrier tail repeats it, so the ON edge moves NDRV alike for all.
.subckt ring_tail_unit VSS NDRV ONI TAIL
* switch
XSWITCH TAIL ONI MIDDLE VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail
XSOURCE MIDDLE NDRV VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* CML tap, one per stage: an LVT pair into kit poly loads on NDRV tails. Its outputs sit
* at VDD and it draws no current while ON is low.
.subckt ring_tap VDD VSS INP INN ONI NDRV OUTP OUTN
* pair, LVT; the previous tap's width, so the ring runs within 1.4% of its frequency
* with the older tap (2 um cost 2.6%)
XINP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XINN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Loads of about 3 kohm, the NDRV resistor's kind, so the swing holds over the resistor
* corners. The narrow pair at 63 uA/um has little gm; this value gives a gain of 1.1
* at 4.5 GHz (1.66 kohm gave 0.74).
XLOADP VDD OUTP VSS sky130_fd_pr__res_high_po_1p41 l=12
XLOADN VDD OUTN VSS sky130_fd_pr__res_high_po_1p41 l=12
* tail, 2 units, about 190 uA at tt
XUNIT1 VSS NDRV ONI TAIL ring_tail_unit
XUNIT2 VSS NDRV ONI TAIL ring_tail_unit
* wire loads, estimated
CWIREP OUTP VSS 2f
CWIREN OUTN VSS 2f
CWIRETAIL TAIL VSS 1f
.ends

* First gain stage behind stage B's tap
.subckt ring_carrier_gain VDD VSS INP INN ONI NDRV OUTP OUTN
* pair, LVT, wide for gm/Id at 25 uA/um
XINP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XINN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* loads, about 2.1 kohm; gain 1.7 at 4.5 GHz into the output stage (1.66 kohm gave 1.6)
XLOADP VDD OUTP VSS sky130_fd_pr__res_high_po_1p41 l=8
XLOADN VDD OUTN VSS sky130_fd_pr__res_high_po_1p41 l=8
* tail, 3 units
XUNIT1 VSS NDRV ONI TAIL ring_tail_unit
XUNIT2 VSS NDRV ONI TAIL ring_tail_unit
XUNIT3 VSS NDRV ONI TAIL ring_tail_unit
* wire loads, estimated
CWIREP OUTP VSS 2f
CWIREN OUTN VSS 2f
CWIRETAIL TAIL VSS 1f
.ends

* Output stage to RP/RN, the swap's gates and the driver's first pair behind them.
* Fully switched it sets the carrier's peak at SP/SN: 0.34 V at ss 1.62 V 0 C with the
* resistors low, the smallest, and 0.58 V at ff 1.98 V 85 C with them high, the largest.
.subckt ring_carrier_output VDD VSS INP INN ONI NDRV OUTP OUTN
* pair, LVT, at 25 uA/um
XINP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=14 L=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XINN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=14 L=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* loads, about 620 ohm against about 50 fF on RP and behind the swap
XLOADP VDD OUTP VSS sky130_fd_pr__res_high_po_1p41 l=1.5
XLOADN VDD OUTN VSS sky130_fd_pr__res_high_po_1p41 l=1.5
* tail, 7 units; the whole path draws 1.4 mA at tt with ON high
XUNIT1 VSS NDRV ONI TAIL ring_tail_unit
XUNIT2 VSS NDRV ONI TAIL ring_tail_unit
XUNIT3 VSS NDRV ONI TAIL ring_tail_unit
XUNIT4 VSS NDRV ONI TAIL ring_tail_unit
XUNIT5 VSS NDRV ONI TAIL ring_tail_unit
XUNIT6 VSS NDRV ONI TAIL ring_tail_unit
XUNIT7 VSS NDRV ONI TAIL ring_tail_unit
* wire load, estimated
CWIRETAIL TAIL VSS 1f
.ends

* Clock buffer's tail unit, a copy of the ring's tail unit (ITRIM / 4). The switch sits
* above the source device, as in the ring, so the ON edge hardly moves the shared NTAIL.
.subckt clock_tail_unit VSS NTAIL ON TAIL
XSWITCH TAIL ON MIDDLE VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSOURCE MIDDLE NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

* Resistor-loaded NMOS pair of the clock buffer. Its tail units sit outside, so the
* current is set by the number of units repeated.
.subckt clock_stage VDD VSS INP INN TAIL OUTP OUTN
* pair
XINP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XINN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* loads, about 3.3 kohm
XLOADP VDD OUTP VSS sky130_fd_pr__res_high_po_0p35 l=2.5
XLOADN VDD OUTN VSS sky130_fd_pr__res_high_po_0p35 l=2.5
.ends

* Clock buffer to the prescaler: a resistor-loaded pair that squares the tap's small
* swing, because the SCL divider's clock pair miscounts on the ring's soft 0.26 V carrier.
.subckt ring_clock_buffer VDD VSS INP INN ONI NTAIL OUTP OUTN
* CML stage; 0.6 V of swing at 2 x ITRIM
XSTAGE VDD VSS INP INN TAIL OUTP OUTN clock_stage
* tail, 8 units
XUNIT1 VSS NTAIL ONI TAIL clock_tail_unit
XUNIT2 VSS NTAIL ONI TAIL clock_tail_unit
XUNIT3 VSS NTAIL ONI TAIL clock_tail_unit
XUNIT4 VSS NTAIL ONI TAIL clock_tail_unit
XUNIT5 VSS NTAIL ONI TAIL clock_tail_unit
XUNIT6 VSS NTAIL ONI TAIL clock_tail_unit
XUNIT7 VSS NTAIL ONI TAIL clock_tail_unit
XUNIT8 VSS NTAIL ONI TAIL clock_tail_unit
* wire loads, estimated
CWIREP OUTP VSS 2f
CWIREN OUTN VSS 2f
.ends

* Swing amplifier of the replica loop: PMOS pair on ITRIM / 4 into an NMOS mirror.
* FREP high raises VBP.
.subckt ring_swing_amplifier VDD VSS ITRIM FREP FREF VBP
* Tail at ITRIM / 4, so that VBP comes back within the PDB lead after a short power-down,
* where NTAIL's overshoot drives VBP 0.15 V down. At ITRIM / 8 VBP was still 25 mV under
* its settled value when ON came 20 ns after a 5 ns power-down, and the ring's swing
* decayed through the pulse.
XAMPTAIL ATAIL ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=8 ad=3.48 as=4.35 pd=2.32 ps=10.06
XAMPREP AMPD FREP ATAIL ATAIL sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=10.32
XAMPREF VBP FREF ATAIL ATAIL sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=10.32
XMIRD AMPD AMPD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIRO VBP AMPD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* Start-up pull-down of the replica loop: a pair compares VREP with a floor VDD / 14 below
* VREF, and the floor side's current, mirrored twice, pulls VBP down. It works only after a
* start with VBP near VDD: HOLD rises once VBP has left VDD and then cuts the mirror's
* supply, so the pull-down stays off after a short power-down, when NTAIL's overshoot
* alone pulls VREP under the floor, and while the loop is settled.
.subckt ring_startup_pulldown VDD VSS ONB NTAIL VREP FLOOR PULL
* pair, LVT for headroom at ss_cold
XSENSEREP VDD VREP STAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSENSEFLOOR SENSE FLOOR STAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, half a unit, switched off while ON is high
XTAILSW STAIL ONB STAILMID VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XTAIL STAILMID NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* mirror supply switch, open once HOLD is high
XENABLE MIRROR HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS mirror, 1:1
XSENSEDIODE SENSE SENSE MIRROR VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSENSECOPY GATE SENSE MIRROR VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS mirror, 1:2, onto VBP
XGATEDIODE GATE GATE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPULL PULL GATE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* HOLD: VBP below VDD - |VTP| charges it through the resistor; a weak sink clears it
XDETECT DETECT PULL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDELAY DETECT HOLD VSS sky130_fd_pr__res_high_po_0p35 l=10
XHOLDCAP HOLD VSS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHOLDSINK HOLD VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Reference, tail bias and replica loop. VBP sets the loads so that a replica load carrying
* 1/6 of a stage's current drops VSW (the architecture, Ring stage).
.subckt ring_bias VDD VSS ITRIM ONB NTAIL VBP VREP VBPDRIVE
* reference diode; the trim DAC sinks ITRIM from it. L=0.25 copies within 0.95 to 1.07 over corners
* and keeps ITRIM near 0.6 V at ss_cold; L=0.15 copies 1.4 to 2.3 times.
XREF ITRIM ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=96 L=0.25 nf=32 ad=13.92 as=14.79 pd=9.28 ps=17.02
* NTAIL reference, four legs of a copy at ITRIM / 4 into a one-unit diode
* Four legs rather than one: four times the slew and gm, so NTAIL settles within the PDB
* lead. One-finger diodes keep the copy ratio, which a four-finger diode raised by 6%.
XNCOPY1 NTAIL ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=8 ad=3.48 as=4.35 pd=2.32 ps=10.06
XNCOPY2 NTAIL ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=8 ad=3.48 as=4.35 pd=2.32 ps=10.06
XNCOPY3 NTAIL ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=8 ad=3.48 as=4.35 pd=2.32 ps=10.06
XNCOPY4 NTAIL ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=8 ad=3.48 as=4.35 pd=2.32 ps=10.06
* series devices matching the tail switches
XTAILREFSW1 NTAIL VDD TAILREFMID1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTAILREFSW2 NTAIL VDD TAILREFMID2 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTAILREFSW3 NTAIL VDD TAILREFMID3 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTAILREFSW4 NTAIL VDD TAILREFMID4 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* tail diodes, one unit each
XTAILREF1 TAILREFMID1 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTAILREF2 TAILREFMID2 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTAILREF3 TAILREFMID3 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTAILREF4 TAILREFMID4 NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* About 0.45 pF on NTAIL, so that the charge the tails still move at ON shifts it by tens
* of mV at most. 1.8 pF held the ring at its balanced point for 50 ns after PDB rose.
XCNTAIL NTAIL VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15
* Kick capacitor, about 15 fF from ONB, which falls as the tails switch on. The tail devices
* leave triode at ON and give back gate charge that lifted NTAIL by 35 mV at tt; the tails
* then carried more current for about 1 ns, and the carrier sped up as NTAIL came back.
XCKICK NTAIL ONB sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75
* VSW = 2/7 of VDD from equal poly units: a resistor ratio has no process
* spread, and a swing smaller at ss_cold and larger at ff_hot narrows the fixed-code
* spread and adds latch margin at ff_hot. The trimmed frequency follows 1/VDD.
XRTOP1 VDD RTOP1 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRTOP2 RTOP1 VREF VSS sky130_fd_pr__res_high_po_0p35 l=40
* the start-up pull-down's floor splits the first unit
XRBOT1A VREF FLOOR VSS sky130_fd_pr__res_high_po_0p35 l=20
XRBOT1B FLOOR RBOT1 VSS sky130_fd_pr__res_high_po_0p35 l=20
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
* Start-up pull-down: after PDB rises VBP starts near VDD, and the amplifier alone slews it
* from its ITRIM / 4 tail into XCVBP, too slowly for the PDB lead. It is off while ON is
* high, where the ON edge moves VREP by 0.4 V.
XSTARTUP VDD VSS ONB NTAIL VREP FLOOR VBPDRIVE ring_startup_pulldown
* Dominant pole and ring kickback filter, to VDD so that VBP follows the loads' sources.
* 17 x 17 against the amplifier's ITRIM / 4 tail gives the loop 46.5 deg of phase margin at
* ss_cold, code 127, ON low; 14 x 14 gave 39.4 deg there.
XCVBP VDD VBP sky130_fd_pr__cap_mim_m3_1 W=17 L=17
* wire loads, estimated
CWIRENTAIL NTAIL VSS 10f
CWIREVBP VBP VSS 10f
CWIREVREP VREP VSS 5f
.ends

.subckt ring VDD VSS ITRIM NDRV ON RP RN CP CN
XBIAS VDD VSS ITRIM ONB NTAIL VBP VREP VBP ring_bias

* ON buffering. The load switches close on ONX, one stage ahead of the tails on ONI, so
* that the ring starts near its running swing and runs at its running frequency from the
* first cycles. With the loads on ONB, behind the tails, the tails pulled the outputs 1 V
* apart first, and the first half-cycles ran 20% longer than the later ones.
XONXP ONX ON VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONXN ONX ON VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ONI drives every tail switch and clamp
XONIP ONI ONX VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XONIN ONI ONX VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ONB drives the start-up pull-down's tail and NTAIL's kick capacitor
XONBP ONB ONI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONBN ONB ONI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the loop; the crossed return to stage A is the inversion
XSTAGEA VDD VSS BN BP ONI ONX VBP NTAIL VREP AP AN ring_stage
XSTAGEB VDD VSS AP AN ONI ONX VBP NTAIL VREP BP BN ring_stage
* one tap per stage, so both stages carry the same load
XTAPA VDD VSS AP AN ONI NDRV CLOCKP CLOCKN ring_tap
XCLOCK VDD VSS CLOCKP CLOCKN ONI NTAIL CP CN ring_clock_buffer
XTAPB VDD VSS BP BN ONI NDRV TAPP TAPN ring_tap
XGAIN VDD VSS TAPP TAPN ONI NDRV GAINP GAINN ring_carrier_gain
XOUTPUT VDD VSS GAINP GAINN ONI NDRV RP RN ring_carrier_output

* NDRV decoupling, about 0.29 pF. The 14 carrier tails' switched nodes jump from 0 to
* about 0.9 V at ON and pulled NDRV up by 45 mV, which put 17% more current into the
* first cycles (0.67 V peak at ff_hot). Settles through the bias's NDRV diode in about 1 ns.
XCNDRV NDRV VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* wire loads, estimated
CWIRENTAIL NTAIL VSS 20f
CWIREVBP VBP VSS 20f
CWIREONX ONX VSS 5f
CWIREONB ONB VSS 2f
CWIREONI ONI VSS 8f
CWIREVREP VREP VSS 10f
CWIRENDRV NDRV VSS 10f
CWIRECLOCKP CLOCKP VSS 2f
CWIRECLOCKN CLOCKN VSS 2f
.ends
