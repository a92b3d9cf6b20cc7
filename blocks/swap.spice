* diegate swap: BPSK polarity by crossed transmission gates on CML levels near VDD

.subckt swap VDD VSS RP RN INV ON SP SN
* local ON inverter
XONBP ONB ON VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XONBN ONB ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INV latch, transparent while ON is low, so the polarity never moves inside a pulse.
* INV reaches gates only: on a source or drain it would forward-bias that junction to the
* n-well and feed the core's supply while the header is open.
* clocked inverter
XINVP LATCHTOP INV VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XINVPC LATCHB ON LATCHTOP VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XINVNC LATCHB ONB LATCHBOTTOM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XINVN LATCHBOTTOM INV VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* selects, each on 16 um of PMOS gate
XSELP SEL LATCHB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSELN SEL LATCHB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSELBP SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSELBN SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* keeper, closed while ON is high
XKEEPN LATCHB ON SELB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKEEPP LATCHB ONB SELB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Straight gates, on for SEL low. RP/RN sit near VDD, where the NMOS hardly conducts,
* so the PMOS carries the carrier; the NMOS stays at minimum width.
* 8 um: the chain's gain to SP at 4.5 GHz peaks there; 4 um loses 6%, and from 12 um on
* the gates' diffusion on RP and SP costs more than their resistance.
XSTRPN SP SELB RP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTRPP SP SEL RP VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSTRNN SN SELB RN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTRNP SN SEL RN VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* crossed gates, on for SEL high; same sizes keep both symbols' delays equal
XCRPN SN SEL RP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRPP SN SELB RP VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCRNN SP SEL RN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRNP SP SELB RN VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* wire loads, estimated
CWIRESP SP VSS 3f
CWIRESN SN VSS 3f
.ends
