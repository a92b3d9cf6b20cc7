* diegate mode changes: INV moving inside a pulse, PDB falling inside a pulse, ON 5 ns after PDB, trim right after a pulse
.include ../../blocks/diegate.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 iref=10u

* supplies through 0.5 ohm each
VSUPPLY SUPPLY 0 {vdd}
RVDD SUPPLY VDD 0.5
RVSS VSS 0 0.5

* the microcontroller's logic supply, apart from the macro's
VLOGIC LOGIC 0 {vdd}

* reference current with its pin load
IREF VDD IREF {iref}
CIREF IREF 0 200f

* Slots every 20 ns from 40 ns, code 64, DATA 1 unless INV says otherwise:
*   40 ns  reference pulse, PDB up 20 ns before
*   60 ns  INV rises 1.5 ns into the pulse; the pulse keeps DATA 1
*   90 ns  off the slot grid: PDB falls 1.5 ns into the pulse, up again at 100 ns
*  120 ns  the next pulse after the cut one, with a 20 ns lead
*  140 ns  PDB down at 125 ns and up at 135 ns, so ON rises 5 ns after PDB
*  160 ns  a pulse, then trim mode from 167 ns (PEN and ON high, DRV low)
VPDBIN PDBIN 0 PWL(0 0 20n 0 20.1n {vdd} 91.5n {vdd} 91.6n 0 100n 0 100.1n {vdd}
+ 125n {vdd} 125.1n 0 135n 0 135.1n {vdd})
VONIN ONIN 0 PWL(0 0 40n 0 40.1n {vdd} 43n {vdd} 43.1n 0
+ 60n 0 60.1n {vdd} 63n {vdd} 63.1n 0
+ 90n 0 90.1n {vdd} 93n {vdd} 93.1n 0
+ 120n 0 120.1n {vdd} 123n {vdd} 123.1n 0
+ 140n 0 140.1n {vdd} 143n {vdd} 143.1n 0
+ 160n 0 160.1n {vdd} 163n {vdd} 163.1n 0
+ 167n 0 167.1n {vdd})
VDRVIN DRVIN 0 PWL(0 0 40n 0 40.1n {vdd} 43n {vdd} 43.1n 0
+ 60n 0 60.1n {vdd} 63n {vdd} 63.1n 0
+ 90n 0 90.1n {vdd} 93n {vdd} 93.1n 0
+ 120n 0 120.1n {vdd} 123n {vdd} 123.1n 0
+ 140n 0 140.1n {vdd} 143n {vdd} 143.1n 0
+ 160n 0 160.1n {vdd} 163n {vdd} 163.1n 0)
VPENIN PENIN 0 PWL(0 0 167n 0 167.1n {vdd})
VINVIN INVIN 0 PWL(0 0 61.5n 0 61.6n {vdd} 75n {vdd} 75.1n 0)
VLOWIN LOWIN 0 0
VHIGHIN HIGHIN 0 {vdd}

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
tran 5p 400n 0 10p
write macro.raw v(xdut.cp) v(xdut.cn) v(div) v(on) v(outp) v(outn)
.endc
.end
