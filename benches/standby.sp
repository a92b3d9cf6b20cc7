* diegate standby power: ring and prescaler run first, then PDB and PEN fall
.include ../blocks/diegate.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 iref=10u

* supplies through 0.5 ohm each
VSUPPLY SUPPLY 0 {vdd}
RVDD SUPPLY VDD 0.5
RVSS VSS 0 0.5

* the microcontroller's logic supply, apart from the macro's
VLOGIC LOGIC 0 {vdd}

* powered and running from 2 ns, ON falls at 40 ns, PDB and PEN at 43 ns
VPDBIN PDBIN 0 PWL(0 0 2n 0 2.1n {vdd} 43n {vdd} 43.1n 0)
VONIN ONIN 0 PWL(0 0 22n 0 22.1n {vdd} 40n {vdd} 40.1n 0)
VLOWIN LOWIN 0 0
VHIGHIN HIGHIN 0 {vdd}
IREF VDD IREF PWL(0 0 2n 0 2.1n {iref} 43n {iref} 43.1n 0)
CIREF IREF 0 200f

* logic pins through buf_2 cells on the logic supply, code 64
XBPDB PDBIN 0 0 LOGIC LOGIC PDB sky130_fd_sc_hd__buf_2
XBPEN PDBIN 0 0 LOGIC LOGIC PEN sky130_fd_sc_hd__buf_2
XBON ONIN 0 0 LOGIC LOGIC ON sky130_fd_sc_hd__buf_2
XBDRV LOWIN 0 0 LOGIC LOGIC DRV sky130_fd_sc_hd__buf_2
XBINV LOWIN 0 0 LOGIC LOGIC INV sky130_fd_sc_hd__buf_2
XBD0 LOWIN 0 0 LOGIC LOGIC D0 sky130_fd_sc_hd__buf_2
XBD1 LOWIN 0 0 LOGIC LOGIC D1 sky130_fd_sc_hd__buf_2
XBD2 LOWIN 0 0 LOGIC LOGIC D2 sky130_fd_sc_hd__buf_2
XBD3 LOWIN 0 0 LOGIC LOGIC D3 sky130_fd_sc_hd__buf_2
XBD4 LOWIN 0 0 LOGIC LOGIC D4 sky130_fd_sc_hd__buf_2
XBD5 LOWIN 0 0 LOGIC LOGIC D5 sky130_fd_sc_hd__buf_2
XBD6 HIGHIN 0 0 LOGIC LOGIC D6 sky130_fd_sc_hd__buf_2

XDUT VDD VSS IREF PDB ON DRV INV PEN D0 D1 D2 D3 D4 D5 D6 OUTP OUTN DIV diegate

* antenna and the trim logic's clock pin
RANTENNA OUTP OUTN 100
COUTP OUTP 0 100f
COUTN OUTN 0 100f
CDIV DIV 0 5f

.control
set num_threads=1
tran 100p 4.05u 0 2n
meas tran running_current avg i(vsupply) from=25n to=40n
let running_ma = -running_current*1e3
echo "running_ma = $&running_ma"
meas tran standby_current avg i(vsupply) from=2.043u to=4.043u
let power_uw = -standby_current*v(supply)[0]*1e6
echo "power_uw = $&power_uw"
.endc
.end
