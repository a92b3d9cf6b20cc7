* diegate polarity pair: one pulse per INV level, each from a power-down with INV at that level
.include ../blocks/diegate.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 iref=10u code=127
* PDB's lead before ON
.param lead=20n
.csparam stop_time={lead+7n}
* INV's level through the power-down and the pulse, set by the control block
.param invert=0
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

* From the powered-down operating point: PDB and IREF rise at 1 ns, ON and DRV are high
* for 3 ns from lead after that, PDB falls 2 ns after ON falls, as in the pulse bench's mission mode.
VPDBIN PDBIN 0 PWL(0 0 1n 0 1.1n {vdd} {lead+6n} {vdd} {lead+6.1n} 0)
IREF VDD IREF PWL(0 0 1n 0 1.1n {iref} {lead+6n} {iref} {lead+6.1n} 0)
CIREF IREF 0 200f
VONIN ONIN 0 PWL(0 0 {lead+1n} 0 {lead+1.1n} {vdd} {lead+4n} {vdd} {lead+4.1n} 0)
VINVIN INVIN 0 {vdd*invert}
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

* DATA 1 (INV low) first, then DATA 0 (INV high); the post reads both records as one pair.
.control
set num_threads=1
let stop = stop_time
set stop = "$&stop"
save v(outp) v(outn) v(on)
tran 5p $stop 0 5p
write inv_low.raw v(outp) v(outn) v(on)
alterparam invert = 1
reset
save v(outp) v(outn) v(on)
tran 5p $stop 0 5p
write inv_high.raw v(outp) v(outn) v(on)
.endc
.end
