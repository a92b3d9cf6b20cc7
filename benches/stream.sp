* diegate symbol stream: three symbols, each keyed 20 ns after PDB rises and followed by a
* power-down, INV set for each symbol while PDB is low; the post reads the later two
.include ../blocks/diegate.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 iref=10u code=127
* ON to ON; PDB is low for spacing - 25 ns between symbols
.param spacing=256n
.csparam stop_time={2*spacing+27n}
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

* Symbols DATA 1, 0, 1 with ON rising at 21 ns and every spacing after; 256 ns is the
* IEEE 802.15.4 mean pulse rate. PDB and IREF rise 20 ns before each ON and fall 2 ns after
* ON falls, and INV moves just after PDB falls.
.param on2={21n+spacing}
.param on3={21n+2*spacing}
VPDBIN PDBIN 0 PWL(0 0 1n 0 1.1n {vdd} 26n {vdd} 26.1n 0
+ {on2-20n} 0 {on2-19.9n} {vdd} {on2+5n} {vdd} {on2+5.1n} 0
+ {on3-20n} 0 {on3-19.9n} {vdd} {on3+5n} {vdd} {on3+5.1n} 0)
IREF VDD IREF PWL(0 0 1n 0 1.1n {iref} 26n {iref} 26.1n 0
+ {on2-20n} 0 {on2-19.9n} {iref} {on2+5n} {iref} {on2+5.1n} 0
+ {on3-20n} 0 {on3-19.9n} {iref} {on3+5n} {iref} {on3+5.1n} 0)
CIREF IREF 0 200f
VONIN ONIN 0 PWL(0 0 21n 0 21.1n {vdd} 24n {vdd} 24.1n 0
+ {on2} 0 {on2+0.1n} {vdd} {on2+3n} {vdd} {on2+3.1n} 0
+ {on3} 0 {on3+0.1n} {vdd} {on3+3n} {vdd} {on3+3.1n} 0)
VINVIN INVIN 0 PWL(0 0 26.2n 0 26.3n {vdd} {on2+5.2n} {vdd} {on2+5.3n} 0)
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

* The record starts as the first symbol's PDB falls, so the post reads the later two
* (DATA 0, 1).
.control
set num_threads=1
let stop = stop_time
set stop = "$&stop"
save v(outp) v(outn) v(on)
tran 5p $stop 26n 5p
write stream.raw v(outp) v(outn) v(on)
.endc
.end
