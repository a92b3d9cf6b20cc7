* diegate energy per pulse from two pulse rates, prescaler off
.include ../blocks/diegate.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 iref=10u rate=10e6

* supplies through 0.5 ohm each
VSUPPLY SUPPLY 0 {vdd}
RVDD SUPPLY VDD 0.5
RVSS VSS 0 0.5

* the microcontroller's logic supply, apart from the macro's
VLOGIC LOGIC 0 {vdd}

* PDB rises 20 ns before ON and falls 3 ns after it; the bias source follows PDB
VPDBIN PDBIN 0 PULSE(0 {vdd} 10n 100p 100p 26n {1/rate})
VONIN ONIN 0 PULSE(0 {vdd} 30n 100p 100p 2.9n {1/rate})
VLOWIN LOWIN 0 0
VHIGHIN HIGHIN 0 {vdd}
IREF VDD IREF PULSE(0 {iref} 10n 100p 100p 26n {1/rate})
CIREF IREF 0 200f

* logic pins through buf_2 cells on the logic supply, code 64, DATA = 1
XBPDB PDBIN 0 0 LOGIC LOGIC PDB sky130_fd_sc_hd__buf_2
XBPEN LOWIN 0 0 LOGIC LOGIC PEN sky130_fd_sc_hd__buf_2
XBON ONIN 0 0 LOGIC LOGIC ON sky130_fd_sc_hd__buf_2
XBDRV ONIN 0 0 LOGIC LOGIC DRV sky130_fd_sc_hd__buf_2
XBINV LOWIN 0 0 LOGIC LOGIC INV sky130_fd_sc_hd__buf_2
XBD0 LOWIN 0 0 LOGIC LOGIC D0 sky130_fd_sc_hd__buf_2
XBD1 LOWIN 0 0 LOGIC LOGIC D1 sky130_fd_sc_hd__buf_2
XBD2 LOWIN 0 0 LOGIC LOGIC D2 sky130_fd_sc_hd__buf_2
XBD3 LOWIN 0 0 LOGIC LOGIC D3 sky130_fd_sc_hd__buf_2
XBD4 LOWIN 0 0 LOGIC LOGIC D4 sky130_fd_sc_hd__buf_2
XBD5 LOWIN 0 0 LOGIC LOGIC D5 sky130_fd_sc_hd__buf_2
XBD6 HIGHIN 0 0 LOGIC LOGIC D6 sky130_fd_sc_hd__buf_2

XDUT VDD VSS IREF PDB ON DRV INV PEN D0 D1 D2 D3 D4 D5 D6 OUTP OUTN DIV diegate

* antenna
RANTENNA OUTP OUTN 100
COUTP OUTP 0 100f
COUTN OUTN 0 100f
CDIV DIV 0 5f

* The supply source's average current over whole periods (100 to 300 ns) at each
* rate.
.control
set num_threads=1
tran 10p 300n 0 20p
meas tran slow_current avg i(vsupply) from=100n to=300n
* the next transient starts a new plot, so the first result is kept in a variable
let slow_power = -slow_current*v(supply)[0]
set slow_power = "$&slow_power"
alterparam rate=20e6
reset
tran 10p 300n 0 20p
meas tran fast_current avg i(vsupply) from=100n to=300n
let fast_power = -fast_current*v(supply)[0]
let pulse_pj = (fast_power - $slow_power)/(20e6 - 10e6)*1e12
echo "pulse_pj = $&pulse_pj"
.endc
.end
