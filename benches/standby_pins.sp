* diegate standby with the logic pins at rest: PDB low, IREF off, each pin at each level
.include ../blocks/diegate.spice
.param vdd=1.8
* pin levels as fractions of VDD, set by the control loop
.param lon=0 ldrv=0 linv=0 ld0=0 ld1=0 ld2=0 ld3=0 ld4=0 ld5=0 ld6=0

* supplies through 0.5 ohm each
VSUPPLY SUPPLY 0 {vdd}
RVDD SUPPLY VDD 0.5
RVSS VSS 0 0.5

* IREF off, its pin held by the source's output resistance
CIREF IREF 0 200f

* Ideal sources at the rails drive the pins, so that each source's current is what the pin
* feeds into the macro; a logic cell's own leakage stays out of the count.
VPDB PDB 0 0
* PEN stays low: the pin table has it high in trim mode only, which holds PDB high, and
* the prescaler runs on PEN alone.
VPEN PEN 0 0
VON ON 0 {vdd*lon}
VDRV DRV 0 {vdd*ldrv}
VINV INV 0 {vdd*linv}
VD0 D0 0 {vdd*ld0}
VD1 D1 0 {vdd*ld1}
VD2 D2 0 {vdd*ld2}
VD3 D3 0 {vdd*ld3}
VD4 D4 0 {vdd*ld4}
VD5 D5 0 {vdd*ld5}
VD6 D6 0 {vdd*ld6}

XDUT VDD VSS IREF PDB ON DRV INV PEN D0 D1 D2 D3 D4 D5 D6 OUTP OUTN DIV diegate

* antenna and the trim logic's clock pin
RANTENNA OUTP OUTN 100
COUTP OUTP 0 100f
COUTN OUTN 0 100f
CDIV DIV 0 5f

* 22 operating points of the other ten pins: every pin low, every pin high, each pin alone
* high, each pin alone low. Power is VDD times the supply's current plus each pin's voltage times the current
* it feeds in; pin_current_ua is the current that the pins feed in together.
.control
set num_threads=1
* Each operating point opens a new plot of vectors, so the loop's state lives in shell
* variables.
set pins = ( on drv inv d0 d1 d2 d3 d4 d5 d6 )
set worst_power = -1
set worst_current = -1
set worst_case = none
set case = 0
while $case < 22
  set index = 0
  foreach pin $pins
    let level = ($case eq 1) + ($case ge 2)*($case le 11)*(($case - 2) eq $index)
    let level = level + ($case ge 12)*(1 - (($case - 12) eq $index))
    alterparam l$pin = $&level
    let next = $index + 1
    set index = "$&next"
  end
  set name = "every pin low"
  if $case eq 1
    set name = "every pin high"
  end
  if ($case ge 2) and ($case le 11)
    let position = $case - 1
    set position = "$&position"
    set name = "$pins[$position] alone high"
  end
  if $case ge 12
    let position = $case - 11
    set position = "$&position"
    set name = "$pins[$position] alone low"
  end
  reset
  op
  let power = -i(vsupply)*v(supply)
  let current = 0
  foreach pin $pins
    let power = power - v($pin)*i(v$pin)
    let current = current - (v($pin) gt 0.5*v(supply))*i(v$pin)
  end
  let power_case = power*1e6
  let current_case = current*1e6
  echo "case $name: $&power_case uW, pins feed $&current_case uA"
  if power gt $worst_power
    set worst_power = "$&power"
    set worst_case = "$name"
  end
  if current gt $worst_current
    set worst_current = "$&current"
  end
  let next = $case + 1
  set case = "$&next"
end
let power_uw = $worst_power*1e6
let pin_current_ua = $worst_current*1e6
echo "worst case: $worst_case"
echo "power_uw = $&power_uw"
echo "pin_current_ua = $&pin_current_ua"
.endc
.end
