* diegate repower: a pulse keyed 20 ns after PDB rises again from a short power-down that
* follows a first pulse; the post reads the second pulse
.include ../blocks/diegate.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 iref=10u code=127
* PDB's low time between the pulses
.param gap=2n
.csparam start_time=26n
.csparam stop_time={gap+52n}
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

* From the powered-down operating point: PDB and IREF rise at 1 ns and ON is high from 21
* to 24 ns; PDB falls at 26 ns for gap, and ON is high again 20 ns after PDB rises. INV low.
VPDBIN PDBIN 0 PWL(0 0 1n 0 1.1n {vdd} 26n {vdd} 26.1n 0 {gap+26n} 0 {gap+26.1n} {vdd}
+ {gap+51n} {vdd} {gap+51.1n} 0)
IREF VDD IREF PWL(0 0 1n 0 1.1n {iref} 26n {iref} 26.1n 0 {gap+26n} 0 {gap+26.1n} {iref}
+ {gap+51n} {iref} {gap+51.1n} 0)
CIREF IREF 0 200f
VONIN ONIN 0 PWL(0 0 21n 0 21.1n {vdd} 24n {vdd} 24.1n 0 {gap+46n} 0 {gap+46.1n} {vdd}
+ {gap+49n} {vdd} {gap+49.1n} 0)
VINVIN INVIN 0 0
VLOWIN LOWIN 0 0
VD0IN D0IN 0 {vdd*bit0}
VD1IN D1IN 0 {vdd*bit1}
VD2IN D2IN 0 {vdd*bit2}
VD3IN D3IN 0 {vdd*bit3}
VD4IN D4IN 0 {vdd*bit4}
VD5IN D5IN 0 {vdd*bit5}
VD6IN D6IN 0 {vdd*bit6}

* logic pins through buf_2 cells on the logic supply; DRV follows ON, PEN low
XBPDB PDBIN 0 0 LOGIC LOGIC PDB sky130_fd_sc_hd__buf_2
XBON ONIN 0 0 LOGIC LOGIC ON sky130_fd_sc_hd__buf_2
XBDRV ONIN 0 0 LOGIC LOGIC DRV sky130_fd_sc_hd__buf_2
XBINV INVIN 0 0 LOGIC LOGIC INV sky130_fd_sc_hd__buf_2
XBPEN LOWIN 0 0 LOGIC LOGIC PEN sky130_fd_sc_hd__buf_2
XBD0 D0IN 0 0 LOGIC LOGIC D0 sky130_fd_sc_hd__buf_2
XBD1 D1IN 0 0 LOGIC LOGIC D1 sky130_fd_sc_hd__buf_2
XBD2 D2IN 0 0 LOGIC LOGIC D2 sky130_fd_sc_hd__buf_2
XBD3 D3IN 0 0 LOGIC LOGIC D3 sky130_fd_sc_hd__buf_2
XBD4 D4IN 0 0 LOGIC LOGIC D4 sky130_fd_sc_hd__buf_2
XBD5 D5IN 0 0 LOGIC LOGIC D5 sky130_fd_sc_hd__buf_2
XBD6 D6IN 0 0 LOGIC LOGIC D6 sky130_fd_sc_hd__buf_2

XDUT VDD VSS IREF PDB ON DRV INV PEN D0 D1 D2 D3 D4 D5 D6 OUTP OUTN DIV diegate

* antenna, and the trim logic's clock pin on DIV
RANTENNA OUTP OUTN 100
COUTP OUTP 0 100f
COUTN OUTN 0 100f
XDIVLOAD DIV 0 0 LOGIC LOGIC DIVB sky130_fd_sc_hd__inv_1

* The record starts as PDB falls, so the post reads the second pulse alone.
.control
set num_threads=1
let start = start_time
set start = "$&start"
let stop = stop_time
set stop = "$&stop"
save v(outp) v(outn) v(on)
tran 5p $stop $start 5p
write repower.raw v(outp) v(outn) v(on)
.endc
.end
