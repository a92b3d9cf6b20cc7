* diegate prescaler: SCL divide-by-2, SCL-to-CMOS converter, five TSPC divide-by-2 stages

* SCL latch, tracks D while CK is high
.subckt prescaler_scl_latch VDD VSS DP DN CK CKB QP QN TAIL lqn=1.5
* loads, about 2.45 kohm at tt, 0.49 V swing at 200 uA
xrp VDD QP VSS sky130_fd_pr__res_high_po_0p35 l=1.5
xrn VDD QN VSS sky130_fd_pr__res_high_po_0p35 l={lqn}
* track pair, LVT for headroom at ss_cold
xtp QN DP TRACK VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn QP DN TRACK VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold pair, loop gain about 2
xhp QN QP HOLD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhn QP QN HOLD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* clock pair, small to keep CP and CN light
xct TRACK CK TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch HOLD CKB TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire load estimate
cwp QP VSS 2f
cwn QN VSS 2f
.ends prescaler_scl_latch

* TSPC divide-by-2, OUT toggles on each rising CK, ENB high clamps OUT low
.subckt prescaler_tspc VDD VSS CK ENB OUT
xp1 VDD OUT A1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 A1 CK A VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 A OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3 B CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 B A B1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 B1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L=0.18, since OUT sits low in standby and a 0.15 um PMOS leaks about 40x more at ff_hot
xp4 OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 OUT CK C1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 C1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp, the other nodes follow statically from OUT low and CK low
xcl OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends prescaler_tspc

.subckt prescaler VDD VSS CP CN PEN NSCL DIV

* enable inverter
xeip ENB PEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xein ENB PEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SCL divide-by-2, master tracks on CP, slave on CN
xmaster VDD VSS SN SP CP CN MP MN MTAIL prescaler_scl_latch
* SN load is 4% longer in the slave. The 5 mV offset makes the divider leave the
* balanced start state the same way at every PEN rise; a symmetric netlist can sit there.
xslave VDD VSS MP MN CN CP SP SN STAIL prescaler_scl_latch lqn=1.55

* master tail, 8 x 25 uA units, PEN switch in series
xmsw MTAIL PEN MSRC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1 MSRC NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 MSRC NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3 MSRC NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4 MSRC NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt5 MSRC NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt6 MSRC NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt7 MSRC NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt8 MSRC NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slave tail, same
xssw STAIL PEN SSRC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xst1 SSRC NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst2 SSRC NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst3 SSRC NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst4 SSRC NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst5 SSRC NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst6 SSRC NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst7 SSRC NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst8 SSRC NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Converter, SP AC-coupled into a self-biased inverter. Its devices are wide and short so
* that it follows a 2.7 GHz input at ss_cold: at 2/0.18 and 1/0.15 the first inverter's
* output swung only 0.45 V there and DIV stopped. The short PMOS of the first and third
* inverters leak about 0.4 uA at ff_hot while PEN is low.
xcc SP CA sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1p CX1 CA VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xc1n CX1 CA VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* bias feedback of about 20 kohm, open while PEN is low
xcfn CA PEN CX1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* PEN low pulls CA high, so CK1 sits low
xcca CA PEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc2p CX2 CX1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xc2n CX2 CX1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3p CK1 CX2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3n CK1 CX2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* wire load estimate
cwca CA VSS 1f
cwsp SP VSS 2f
cwck CK1 VSS 1f

* TSPC divide-by-32
xd1 VDD VSS CK1 ENB D1 prescaler_tspc
xd2 VDD VSS D1 ENB D2 prescaler_tspc
xd3 VDD VSS D2 ENB D3 prescaler_tspc
xd4 VDD VSS D3 ENB D4 prescaler_tspc
xd5 VDD VSS D4 ENB D5 prescaler_tspc

* output buffer, DIV low while D5 is clamped
xo1p D5B D5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1n D5B D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2p DIV D5B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2n DIV D5B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load estimate
cwdiv DIV VSS 3f

.ends prescaler
