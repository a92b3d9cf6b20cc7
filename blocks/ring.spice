* diegate ring: two gated current-mode stages with latch loads

* One stage, OUT = IN AND ON. While ON is low the loads and tails are off,
* OUTP is clamped to VSS and OUTN to VDD, so the frozen state draws no current.
* A load left on would carry current from the OUTN clamp to the OUTP clamp.
.subckt ring_stage VDD VSS INP INN ON ONB NTAIL OUTP OUTN
* input pair, LVT for headroom at 1.62 V
XINP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch pair on its own tail; its hysteresis lets two stages oscillate
XLATP OUTP OUTN LATCH VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLATN OUTN OUTP LATCH VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* triode loads, switched off by ONB; 1.5 puts 4492.8 MHz near code 50 at tt
XLOADP OUTP ONB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLOADN OUTN ONB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* frozen-state clamps, with dummies for symmetric loading
XCLAMPP OUTP ONB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDUMMYN OUTN VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCLAMPN OUTN ON VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDUMMYP OUTP VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* input tail, 7.5 x ITRIM
XTAIL TAIL NTAIL TAILSW VSS sky130_fd_pr__nfet_01v8 W=36 L=0.3 nf=8 ad=5.87 as=6.53 pd=44.6 ps=49.6
XTAILSW TAILSW ON VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=8 ad=3.92 as=4.35 pd=30.2 ps=33.5
* latch tail, 2.5 x ITRIM. Below 2 x the latch loses its hysteresis
* at the high codes and the ring stops; above 3 x the trim range shrinks.
XLATCHTAIL LATCH NTAIL LATCHSW VSS sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=4 ad=2.18 as=2.61 pd=15.5 ps=18.6
XLATCHSW LATCHSW ON VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=2.18 as=2.61 pd=15.5 ps=18.6
* wire loads, estimated
CWIREP OUTP VSS 2f
CWIREN OUTN VSS 2f
.ends

* inverter with its own sizes
.subckt ring_inverter VDD VSS IN OUT wp=1 wn=0.5
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends

.subckt ring VDD VSS ITRIM ON RP RN CP CN
* reference diode; the trim DAC sinks ITRIM from it. Wide and short, so that ITRIM sits
* well above the DAC's cascode headroom at ss_cold.
XREF ITRIM ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=8 ad=7.83 as=8.7 pd=55.2 ps=61.3
* copy at a quarter of ITRIM, to spend less of the pulse energy in the reference
XREFOUT NTAIL ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=2.61 as=2.61 pd=19.2 ps=19.2
* tail diode, with a series device matching the tail switch. 1.55 rather than 1.2
* takes out the short reference mirror's gain of 1.3 at tt.
XTAILREF NTAIL NTAIL TAILREFSW VSS sky130_fd_pr__nfet_01v8 W=1.55 L=0.3 nf=1 ad=0.45 as=0.45 pd=3.68 ps=3.68
XTAILREFSW TAILREFSW VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1.05 L=0.15 nf=1 ad=0.305 as=0.305 pd=2.68 ps=2.68

* ON buffering. ONI must lead ONB: the tails and the OUTN clamps act first, so that
* the first stage pulls its OUTN down before the loads turn on. With the
* opposite order every node rises to VDD and the ring can settle in its balanced state.
XONXP ONX ON VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONXN ONX ON VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONIP ONI ONX VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=1.31 as=1.74 pd=9.0 ps=12.0
XONIN ONI ONX VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.65 as=0.87 pd=5.0 ps=6.6
XONBP ONB ONI VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.87 as=1.16 pd=6.6 ps=8.8
XONBN ONB ONI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.435 as=0.58 pd=3.9 ps=5.2

* the loop; the crossed return to stage A is the inversion
XSTAGEA VDD VSS BN BP ONI ONB NTAIL AP AN ring_stage
XSTAGEB VDD VSS AP AN ONI ONB NTAIL BP BN ring_stage

* Output chains, about x2 a stage. The ring nodes rise slowly and fall fast, so
* a plain chain narrows the high phase; the middle inverter's weak NMOS restores
* the duty cycle near 50% at tt. Only the first inverter loads the loop, and the
* stage A chains carry the same load for symmetry.
XBUFAP VDD VSS AP APB ring_inverter wp=1.2 wn=0.6
XBUFAN VDD VSS AN ANB ring_inverter wp=1.2 wn=0.6
XBUFBP VDD VSS BP BPB ring_inverter wp=1.2 wn=0.6
XBUFBN VDD VSS BN BNB ring_inverter wp=1.2 wn=0.6
XMIDAP VDD VSS APB APM ring_inverter wp=3 wn=0.75
XMIDAN VDD VSS ANB ANM ring_inverter wp=3 wn=0.75
XMIDBP VDD VSS BPB BPM ring_inverter wp=3 wn=0.75
XMIDBN VDD VSS BNB BNM ring_inverter wp=3 wn=0.75
* taps, RP/RN to the swap and CP/CN to the prescaler
XTAPRP VDD VSS BPM RP ring_inverter wp=6 wn=3
XTAPRN VDD VSS BNM RN ring_inverter wp=6 wn=3
XTAPCP VDD VSS BPM CP ring_inverter wp=1.8 wn=0.9
XTAPCN VDD VSS BNM CN ring_inverter wp=1.8 wn=0.9

* wire loads, estimated
CWIRENTAIL NTAIL VSS 10f
CWIREONB ONB VSS 8f
CWIREONI ONI VSS 8f
.ends
