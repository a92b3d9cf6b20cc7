* diegate pulse: trim on transistors in trim mode, then one pulse per DATA value
.include ../blocks/diegate.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 iref=10u mode=0 d0=0 d1=0 d2=0 d3=0 d4=0 d5=0 d6=0
* a code of 0 to 127 skips the search (make pulse CODE=N)
.param fixed=-1
.csparam fixed_code={fixed}
* powered 1 holds PDB and IREF high through pulse mode, so the first pulse starts from the
* powered operating point
.param powered=0

* supplies through 0.5 ohm each
VSUPPLY SUPPLY 0 {vdd}
RVDD SUPPLY VDD 0.5
RVSS VSS 0 0.5

* the microcontroller's logic supply, apart from the macro's
VLOGIC LOGIC 0 {vdd}

* Trim mode (mode 0): PDB and IREF on from the start, PEN from 0.5 ns, ON high from 1 ns,
* DRV low.
* The trim logic holds PDB high for microseconds and waits 1.6 us after every code
* change, so each trial starts from the bias's operating point rather than from a cold
* PDB edge.
* Pulse mode (mode 1): PDB high 20 ns before each ON pulse and low 2 ns after it,
* ON and DRV high for 3 ns at 21 ns (DATA 1) and 51 ns (DATA 0).
VPDBIN PDBIN 0 PWL(0 {vdd*(1-mode+mode*powered)} 1n {vdd*(1-mode+mode*powered)} 1.1n {vdd}
+ 26n {vdd} 26.1n {vdd*(1-mode+mode*powered)} 31n {vdd*(1-mode+mode*powered)} 31.1n {vdd}
+ 56n {vdd} 56.1n {vdd*(1-mode+mode*powered)})
VONIN ONIN 0 PWL(0 0 1n 0 1.1n {vdd*(1-mode)} 21n {vdd*(1-mode)} 21.1n {vdd} 24n {vdd} 24.1n {vdd*(1-mode)}
+ 51n {vdd*(1-mode)} 51.1n {vdd} 54n {vdd} 54.1n {vdd*(1-mode)})
VDRVIN DRVIN 0 PWL(0 0 21n 0 21.1n {vdd*mode} 24n {vdd*mode} 24.1n 0 51n 0 51.1n {vdd*mode} 54n {vdd*mode} 54.1n 0)
* PEN rises after the operating point, so that the SCL divider is clamped while ngspice
* solves it: with PEN high from the start one mismatch sample found no operating point.
VPENIN PENIN 0 PWL(0 0 0.5n 0 0.6n {vdd*(1-mode)})
VINVIN INVIN 0 PWL(0 0 40n 0 40.1n {vdd*mode})
IREF VDD IREF PWL(0 {iref*(1-mode+mode*powered)} 1n {iref*(1-mode+mode*powered)} 1.1n {iref}
+ 26n {iref} 26.1n {iref*(1-mode+mode*powered)} 31n {iref*(1-mode+mode*powered)} 31.1n {iref}
+ 56n {iref} 56.1n {iref*(1-mode+mode*powered)})
CIREF IREF 0 200f

* code bits
VD0IN D0IN 0 {vdd*d0}
VD1IN D1IN 0 {vdd*d1}
VD2IN D2IN 0 {vdd*d2}
VD3IN D3IN 0 {vdd*d3}
VD4IN D4IN 0 {vdd*d4}
VD5IN D5IN 0 {vdd*d5}
VD6IN D6IN 0 {vdd*d6}

* logic pins through buf_2 cells on the logic supply
XBPDB PDBIN 0 0 LOGIC LOGIC PDB sky130_fd_sc_hd__buf_2
XBPEN PENIN 0 0 LOGIC LOGIC PEN sky130_fd_sc_hd__buf_2
XBON ONIN 0 0 LOGIC LOGIC ON sky130_fd_sc_hd__buf_2
XBDRV DRVIN 0 0 LOGIC LOGIC DRV sky130_fd_sc_hd__buf_2
XBINV INVIN 0 0 LOGIC LOGIC INV sky130_fd_sc_hd__buf_2
XBD0 D0IN 0 0 LOGIC LOGIC D0 sky130_fd_sc_hd__buf_2
XBD1 D1IN 0 0 LOGIC LOGIC D1 sky130_fd_sc_hd__buf_2
XBD2 D2IN 0 0 LOGIC LOGIC D2 sky130_fd_sc_hd__buf_2
XBD3 D3IN 0 0 LOGIC LOGIC D3 sky130_fd_sc_hd__buf_2
XBD4 D4IN 0 0 LOGIC LOGIC D4 sky130_fd_sc_hd__buf_2
XBD5 D5IN 0 0 LOGIC LOGIC D5 sky130_fd_sc_hd__buf_2
XBD6 D6IN 0 0 LOGIC LOGIC D6 sky130_fd_sc_hd__buf_2

XDUT VDD VSS IREF PDB ON DRV INV PEN D0 D1 D2 D3 D4 D5 D6 OUTP OUTN DIV diegate

* antenna and the trim logic's clock pin
RANTENNA OUTP OUTN 100
COUTP OUTP 0 100f
COUTN OUTN 0 100f
CDIV DIV 0 5f

* The search reads the ring at CP/CN over 20 periods (40 on the last step, as the
* doubled window), from 1 ns after ON. A bit is kept while the ring is at or below 4492.8 MHz, the trim
* logic's rule of a count at most TARGET. A ring that does not run reads 0.
.control
set num_threads=1
* The search's state lives in shell variables, because each transient starts a new
* plot of vectors.
let fixed = fixed_code
set fixed = "$&fixed"
set code = 0
set weight = 64
set chosen = 0
set nearest = 1e12
set trim_hz = 0
set step = 0
if $fixed >= 0
  set step = 9
  set chosen = $fixed
end
while $step < 9
  if $step < 7
    let trial = $code + $weight
    let periods = 20
  else
    let trial = $code + $step - 7
    let periods = 40
  end
  if trial > 127
    let trial = 127
  end
  let b0 = floor(trial/1) - 2*floor(trial/2)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b4 = floor(trial/16) - 2*floor(trial/32)
  let b5 = floor(trial/32) - 2*floor(trial/64)
  let b6 = floor(trial/64) - 2*floor(trial/128)
  let crossing = 2*periods + 1
  set trial = "$&trial"
  set periods = "$&periods"
  set crossing = "$&crossing"
  alterparam d0 = $&b0
  alterparam d1 = $&b1
  alterparam d2 = $&b2
  alterparam d3 = $&b3
  alterparam d4 = $&b4
  alterparam d5 = $&b5
  alterparam d6 = $&b6
  let stop = 2e-9 + $periods*0.3e-9
  set stop = "$&stop"
  reset
  tran 5p $stop 0 5p
  * a failed meas keeps its old value, so both start at 0 in each new plot
  let first = 0
  let last = 0
  meas tran first when v(xdut.cp)=v(xdut.cn) cross=1 from=2n
  meas tran last when v(xdut.cp)=v(xdut.cn) cross=$crossing from=2n
  let frequency = 0
  if last > first
    let frequency = $periods/(last - first)
  end
  let error = abs(frequency - 4492.8e6)
  let trial_mhz = frequency/1e6
  echo "trial code $trial: $&trial_mhz MHz"
  if $step < 7
    if frequency <= 4492.8e6
      set code = $trial
    end
    let half = $weight/2
    set weight = "$&half"
  else
    if error < $nearest
      set nearest = "$&error"
      set chosen = $trial
      set trim_hz = "$&frequency"
    end
  end
  let next = $step + 1
  set step = "$&next"
end
let code = $chosen
let trim_mhz = $trim_hz/1e6
echo "code = $&code"
echo "trim_mhz = $&trim_mhz"

* pulses at the chosen code
let chosen = $chosen
let b0 = floor(chosen/1) - 2*floor(chosen/2)
let b1 = floor(chosen/2) - 2*floor(chosen/4)
let b2 = floor(chosen/4) - 2*floor(chosen/8)
let b3 = floor(chosen/8) - 2*floor(chosen/16)
let b4 = floor(chosen/16) - 2*floor(chosen/32)
let b5 = floor(chosen/32) - 2*floor(chosen/64)
let b6 = floor(chosen/64) - 2*floor(chosen/128)
alterparam d0 = $&b0
alterparam d1 = $&b1
alterparam d2 = $&b2
alterparam d3 = $&b3
alterparam d4 = $&b4
alterparam d5 = $&b5
alterparam d6 = $&b6
alterparam mode = 1
reset
tran 5p 60n 0 5p
write pulse.raw v(outp) v(outn) v(on)
.endc
.end
