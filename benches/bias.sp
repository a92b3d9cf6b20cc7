* diegate bias start-up: ring supply current settling after PDB rises, codes 0 and 127
.include ../blocks/bias.spice
.include ../blocks/trimdac.spice
.include ../blocks/core.spice
.include ../blocks/headers.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 iref=10u

* trim code and its bits
.param code=0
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

* the microcontroller's logic supply, apart from the macro's
VLOGIC LOGIC 0 {vdd}

* PDB and ON rise together at 2 ns and stay high
VPDBIN PDBIN 0 PWL(0 0 2n 0 2.1n {vdd})
VLOWIN LOWIN 0 0
VD0IN D0IN 0 {vdd*bit0}
VD1IN D1IN 0 {vdd*bit1}
VD2IN D2IN 0 {vdd*bit2}
VD3IN D3IN 0 {vdd*bit3}
VD4IN D4IN 0 {vdd*bit4}
VD5IN D5IN 0 {vdd*bit5}
VD6IN D6IN 0 {vdd*bit6}

* reference current with PDB, and its pin load
IREF VDD IREF PWL(0 0 2n 0 2.1n {iref})
CIREF IREF 0 200f

* logic pins through buf_2 cells on the logic supply
XBPDB PDBIN 0 0 LOGIC LOGIC PDB sky130_fd_sc_hd__buf_2
XBON PDBIN 0 0 LOGIC LOGIC ON sky130_fd_sc_hd__buf_2
XBINV LOWIN 0 0 LOGIC LOGIC INV sky130_fd_sc_hd__buf_2
XBD0 D0IN 0 0 LOGIC LOGIC D0 sky130_fd_sc_hd__buf_2
XBD1 D1IN 0 0 LOGIC LOGIC D1 sky130_fd_sc_hd__buf_2
XBD2 D2IN 0 0 LOGIC LOGIC D2 sky130_fd_sc_hd__buf_2
XBD3 D3IN 0 0 LOGIC LOGIC D3 sky130_fd_sc_hd__buf_2
XBD4 D4IN 0 0 LOGIC LOGIC D4 sky130_fd_sc_hd__buf_2
XBD5 D5IN 0 0 LOGIC LOGIC D5 sky130_fd_sc_hd__buf_2
XBD6 D6IN 0 0 LOGIC LOGIC D6 sky130_fd_sc_hd__buf_2

* bias, trim DAC and core, wired as in the macro top
* driver and prescaler left out to keep the run short: neither loads NBIAS, NCAS, ITRIM or VDDCORE
XBIAS VDD VSS IREF PDB NBIAS NCAS NSCL NDRV bias
XTRIMDAC VDD VSS NBIAS NCAS PDB D0 D1 D2 D3 D4 D5 D6 ITRIM trimdac
XCORE VDDCORE VSS ITRIM NDRV ON INV SP SN CP CN core

* supply branches, power-down headers and decoupling, as in the macro top
RWIRECORE VDD VDDCOREIN 0.3
RWIREDRIVER VDD VDDDRIVERIN 0.3
XHEADERS VDD VSS PDB VDDCOREIN VDDDRIVERIN VDDCORE VDDDRIVER headers
XDECAPDRIVER1 VDDDRIVER VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XDECAPDRIVER2 VDDDRIVER VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XDECAPCORE1 VDDCORE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XDECAPCORE2 VDDCORE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
CWIREITRIM ITRIM VSS 20f

* core outputs: wire plus driver and prescaler inputs
CLOADSP SP VSS 20f
CLOADSN SN VSS 20f
CLOADCP CP VSS 15f
CLOADCN CN VSS 15f

* The ring's tail current is read as the current of the core's supply branch,
* (v(VDD) - v(VDDCOREIN)) / 0.3 ohm: both tails plus the ring's buffers and its
* reference diode, and the carrier stages' tails on NDRV, so NDRV's settling counts
* too. The tail devices sit inside the core, whose instance names the sign-off
* tool may renumber, so their own currents are not used.
.save v(pdb) v(cp) v(vdd) v(vddcorein)

.control
set num_threads=1
tran 10p 225n 0 20p
let core_current = (v(vdd) - v(vddcorein)) / 0.3
write bias_code0.raw v(pdb) v(cp) core_current
alterparam code=127
reset
tran 10p 225n 0 20p
let core_current = (v(vdd) - v(vddcorein)) / 0.3
write bias_code127.raw v(pdb) v(cp) core_current
.endc
.end
