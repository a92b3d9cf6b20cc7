* ITRIM at codes 0 and 127 from the bias and the trim DAC into the ring's reference diode
.include ../../blocks/bias.spice
.include ../../blocks/trimdac.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 iref=10u code=0
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}
.param bit6={floor(code/64)-2*floor(code/128)}

* supplies through 0.5 ohm each
VSUPPLY SUPPLY 0 {vdd}
RVDD SUPPLY VDD 0.5
RVSS VSS 0 0.5
VLOGIC LOGIC 0 {vdd}

* powered, reference current with its pin load
VHIGHIN HIGHIN 0 {vdd}
IREF VDD IREF {iref}
VD0IN D0IN 0 {vdd*bit0}
VD1IN D1IN 0 {vdd*bit1}
VD2IN D2IN 0 {vdd*bit2}
VD3IN D3IN 0 {vdd*bit3}
VD4IN D4IN 0 {vdd*bit4}
VD5IN D5IN 0 {vdd*bit5}
VD6IN D6IN 0 {vdd*bit6}
XBPDB HIGHIN 0 0 LOGIC LOGIC PDB sky130_fd_sc_hd__buf_2
XBD0 D0IN 0 0 LOGIC LOGIC D0 sky130_fd_sc_hd__buf_2
XBD1 D1IN 0 0 LOGIC LOGIC D1 sky130_fd_sc_hd__buf_2
XBD2 D2IN 0 0 LOGIC LOGIC D2 sky130_fd_sc_hd__buf_2
XBD3 D3IN 0 0 LOGIC LOGIC D3 sky130_fd_sc_hd__buf_2
XBD4 D4IN 0 0 LOGIC LOGIC D4 sky130_fd_sc_hd__buf_2
XBD5 D5IN 0 0 LOGIC LOGIC D5 sky130_fd_sc_hd__buf_2
XBD6 D6IN 0 0 LOGIC LOGIC D6 sky130_fd_sc_hd__buf_2

XBIAS VDD VSS IREF PDB NBIAS NCAS NSCL NDRV bias
XTRIMDAC VDD VSS NBIAS NCAS PDB D0 D1 D2 D3 D4 D5 D6 ITRIM trimdac
* the ring's reference diode, as in ring_bias, read through a 0 V source
VREADITRIM VDD REFSOURCE 0
XREF ITRIM ITRIM REFSOURCE VDD sky130_fd_pr__pfet_01v8 W=96 L=0.25 nf=32 ad=13.92 as=14.79 pd=9.28 ps=17.02

.control
set num_threads=1
op
let itrim_code0_ua = i(vreaditrim)*1e6
* the next op starts a new plot, so the first result is kept in a variable
set code0 = "$&itrim_code0_ua"
alterparam code=127
reset
op
let itrim_code127_ua = i(vreaditrim)*1e6
echo "itrim_code0_ua = $code0"
echo "itrim_code127_ua = $&itrim_code127_ua"
.endc
.end
