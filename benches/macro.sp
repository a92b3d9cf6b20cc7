* diegate macro: prescaler ratio at codes 0 and 127, then keyed BPSK and OOK
.include ../blocks/diegate.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 iref=10u

* supplies through 0.5 ohm each
VSUPPLY SUPPLY 0 {vdd}
RVDD SUPPLY VDD 0.5
RVSS VSS 0 0.5

* the microcontroller's logic supply, apart from the macro's
VLOGIC LOGIC 0 {vdd}

* reference current, 10 uA from the microcontroller's bias with its pin load
IREF VDD IREF {iref}
CIREF IREF 0 200f

* Schedule. Trim mode from 22 ns at code 0, code 127 from 180 ns, then mission
* mode from 260 ns with one slot every 20 ns: BPSK 1 0 1 1, OOK 1 0 1.
* The trim logic waits 16 reference cycles (1.6 us) after a code change before it
* counts (the architecture, Trim), so the prescaler is checked from 78 ns after trim
* mode starts and 25 ns after the code change. At code 0 the ring's bias takes about
* 25 ns to start the ring and 60 ns more to settle, and a DIV period counted inside
* that time held 65 ring periods.
VPDBIN PDBIN 0 PWL(0 0 2n 0 2.1n {vdd})
VPENIN PENIN 0 PWL(0 0 2n 0 2.1n {vdd} 260n {vdd} 260.1n 0)
VONIN ONIN 0 PWL(0 0 22n 0 22.1n {vdd} 260n {vdd} 260.1n 0
+ 280n 0 280.1n {vdd} 283n {vdd} 283.1n 0
+ 300n 0 300.1n {vdd} 303n {vdd} 303.1n 0
+ 320n 0 320.1n {vdd} 323n {vdd} 323.1n 0
+ 340n 0 340.1n {vdd} 343n {vdd} 343.1n 0
+ 360n 0 360.1n {vdd} 363n {vdd} 363.1n 0
+ 400n 0 400.1n {vdd} 403n {vdd} 403.1n 0)
VDRVIN DRVIN 0 PWL(0 0
+ 280n 0 280.1n {vdd} 283n {vdd} 283.1n 0
+ 300n 0 300.1n {vdd} 303n {vdd} 303.1n 0
+ 320n 0 320.1n {vdd} 323n {vdd} 323.1n 0
+ 340n 0 340.1n {vdd} 343n {vdd} 343.1n 0
+ 360n 0 360.1n {vdd} 363n {vdd} 363.1n 0
+ 400n 0 400.1n {vdd} 403n {vdd} 403.1n 0)
* INV = not DATA, moved 5 ns before each pulse
VINVIN INVIN 0 PWL(0 0 295n 0 295.1n {vdd} 315n {vdd} 315.1n 0)
* code 0, then 127, then 64 for the pulses
VLOWIN LOWIN 0 PWL(0 0 180n 0 180.1n {vdd} 260n {vdd} 260.1n 0)
VHIGHIN HIGHIN 0 PWL(0 0 180n 0 180.1n {vdd})

* logic pins through buf_2 cells on the logic supply
XBPDB PDBIN 0 0 LOGIC LOGIC PDB sky130_fd_sc_hd__buf_2
XBPEN PENIN 0 0 LOGIC LOGIC PEN sky130_fd_sc_hd__buf_2
XBON ONIN 0 0 LOGIC LOGIC ON sky130_fd_sc_hd__buf_2
XBDRV DRVIN 0 0 LOGIC LOGIC DRV sky130_fd_sc_hd__buf_2
XBINV INVIN 0 0 LOGIC LOGIC INV sky130_fd_sc_hd__buf_2
XBD0 LOWIN 0 0 LOGIC LOGIC D0 sky130_fd_sc_hd__buf_2
XBD1 LOWIN 0 0 LOGIC LOGIC D1 sky130_fd_sc_hd__buf_2
XBD2 LOWIN 0 0 LOGIC LOGIC D2 sky130_fd_sc_hd__buf_2
XBD3 LOWIN 0 0 LOGIC LOGIC D3 sky130_fd_sc_hd__buf_2
XBD4 LOWIN 0 0 LOGIC LOGIC D4 sky130_fd_sc_hd__buf_2
XBD5 LOWIN 0 0 LOGIC LOGIC D5 sky130_fd_sc_hd__buf_2
XBD6 HIGHIN 0 0 LOGIC LOGIC D6 sky130_fd_sc_hd__buf_2

XDUT VDD VSS IREF PDB ON DRV INV PEN D0 D1 D2 D3 D4 D5 D6 OUTP OUTN DIV diegate

* antenna, and the trim logic's clock pin on DIV
RANTENNA OUTP OUTN 100
COUTP OUTP 0 100f
COUTN OUTN 0 100f
CDIV DIV 0 5f

.control
set num_threads=1
save v(xdut.cp) v(xdut.cn) v(div) v(on) v(outp) v(outn)
tran 5p 410n 0 10p
write macro.raw v(xdut.cp) v(xdut.cn) v(div) v(on) v(outp) v(outn)
.endc
.end
