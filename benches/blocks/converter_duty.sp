* converter behind the real ring: duty cycle, first full-swing edge and current, through the swap and driver into the antenna
* Corner: tt, ss_cold or ff_hot from corners.lib (ss_cold is the kit's ss MOSFETs with
* its high resistor and capacitor sets); set vdd and .temp to match.
.lib corners.lib tt
.include ../../blocks/ring.spice
.include ../../blocks/swap.spice
.include ../../blocks/driver.spice
.param vdd=1.8
.temp 27
* ITRIM at code 64; codes 0 and 127 are 75u and 107u
.param itrim=91u
* offset in series with the converter's INP, for the mismatch case
.param voff=0
* square source: CML levels below VDD
.param top=0.05 swing=0.3
.param period={1/4492.8e6} edge=30p

* ON from an inverter with real edges
.subckt on_inverter VDD VSS IN OUT
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* ITRIM sunk as the DAC does: a current source behind its output resistance, output
* capacitance and the wire to the ring
.subckt trim_sink ITRIM VSS
IDAC DAC VSS {itrim}
RDAC DAC VSS 10meg
CDAC DAC VSS 100f
RWIRE ITRIM DAC 200
.ends

* square CML source: a pair switched by 30 ps square waves into 1 kohm loads from
* VDD - top, so the levels are VDD - top and VDD - top - swing
.subckt cml_source VDD VSS OUTP OUTN
VTOP VDD LOADTOP {top}
RLOADP LOADTOP OUTP 1k
RLOADN LOADTOP OUTN 1k
VSQP SQP VSS PULSE(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
VSQN SQN VSS PULSE({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
XPAIRP OUTN SQP TAIL VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPAIRN OUTP SQN TAIL VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ITAIL TAIL VSS {swing/1k}
.ends

* swap (INV low) and driver (DRV = ON) into the antenna
.subckt output VDD VSS ON RP RN SP SN OUTP OUTN
XSWAP VDD VSS RP RN VSS ON SP SN swap
XDRIVER VDD VSS SP SN ON VDD OUTP OUTN driver
* wire loads, estimated, as in the core and the macro top
CWIRERP RP VSS 4f
CWIRERN RN VSS 4f
CWIRESP SP VSS 8f
CWIRESN SN VSS 8f
* antenna
RANTENNA OUTP OUTN 100
CANTENNAP OUTP VSS 100f
CANTENNAN OUTN VSS 100f
.ends

* ring, converter on its own supply branch, swap and driver
.subckt ring_chain VDD VSS VDDCONVERTER ON RP RN SP SN OUTP OUTN
XTRIM ITRIM VSS trim_sink
XOSCILLATOR VDD VSS ITRIM ON ONI NTAIL TAPP TAPN CP CN ring_oscillator
* offset in series with INP
VOFFSET TAPP INP {voff}
XCONVERTER VDDCONVERTER VSS INP TAPN ONI NTAIL RP RN converter
XOUTPUT VDD VSS ON RP RN SP SN OUTP OUTN output
* tap wires as in the ring wrapper; the prescaler's clock pair on CP/CN
CWIRETAPP TAPP VSS 4f
CWIRETAPN TAPN VSS 4f
CCP CP VSS 15f
CCN CN VSS 15f
.ends

* square source into the converter; its tail bias from a ring_bias copy
.subckt square_chain VDD VSS VDDCONVERTER ON RP RN SP SN OUTP OUTN
XTRIM ITRIM VSS trim_sink
XBIAS VDD VSS ITRIM NTAIL VBP VREP VBP ring_bias
XSOURCE VDD VSS SOURCEP INN cml_source
VOFFSET SOURCEP INP {voff}
* ON through the ring's two ON inverters, as ONI is
XONX VDD VSS ON ONX on_inverter
XONI VDD VSS ONX ONI on_inverter
XCONVERTER VDDCONVERTER VSS INP INN ONI NTAIL RP RN converter
XOUTPUT VDD VSS ON RP RN SP SN OUTP OUTN output
CWIREINP INP VSS 4f
CWIREINN INN VSS 4f
.ends

VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 0.5
RGROUND VSS 0 0.5
* converter supplies, for their currents
VCONVW VDD VDDCONVW 0
VCONVH VDD VDDCONVH 0
VCONVQ VDD VDDCONVQ 0

* a 3 ns ON window from 2 ns, and ON held high from 2 ns
VONINW ONINW 0 PWL(0 {vdd} 1.95n {vdd} 2.05n 0 4.95n 0 5.05n {vdd})
VONINH ONINH 0 PWL(0 {vdd} 1.95n {vdd} 2.05n 0)
XONW VDD VSS ONINW ONW on_inverter
XONH VDD VSS ONINH ONH on_inverter
XONQ VDD VSS ONINW ONQ on_inverter
XWINDOW VDD VSS VDDCONVW ONW RPW RNW SPW SNW OUTPW OUTNW ring_chain
XHELD VDD VSS VDDCONVH ONH RPH RNH SPH SNH OUTPH OUTNH ring_chain
XSQUARE VDD VSS VDDCONVQ ONQ RPQ RNQ SPQ SNQ OUTPQ OUTNQ square_chain

.save v(onw) v(onh) v(rpw) v(rnw) v(spw) v(rph) v(rnh) v(rpq) v(rnq) v(outpw) v(outnw)
.save i(vconvw) i(vconvh) i(vconvq) v(vdd)

.control
set num_threads=1
tran 5p 14n 0 5p
let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]

meas tran tonw when v(onw)=$&half rise=1
meas tran toffw when v(onw)=$&half fall=1
meas tran tonh when v(onh)=$&half rise=1

* Duty of each output: every full period from the first rise after tbegin to the last
* rise before tend. A failed meas keeps its old value, so a crossing that does not
* move on ends the search.
let windowbegin = tonw + 0.3n
let heldbegin = tonh + 2n
let heldend = 14n
let begin_rpw = windowbegin
let begin_rnw = windowbegin
let begin_rpq = windowbegin
let begin_rnq = windowbegin
let begin_rph = heldbegin
let begin_rnh = heldbegin
let end_rpw = toffw
let end_rnw = toffw
let end_rpq = toffw
let end_rnq = toffw
let end_rph = heldend
let end_rnh = heldend
foreach node rpw rnw rpq rnq rph rnh
  let tbegin = begin_$node
  let tend = end_$node
  let rises = vector(80)
  let nrise = 0
  let last = 0
  let tx = 0
  let k = 1
  while k le 79
    meas tran tx when v($node)=$&half rise=$&k td=$&tbegin
    if tx le last
      break
    end
    if tx gt tend
      break
    end
    let rises[nrise] = tx
    let nrise = nrise + 1
    let last = tx
    let k = k + 1
  end
  let high_s = 0
  let period_s = 0
  let dmin = 100
  let dmax = 0
  let periods = 0
  let k = 0
  while k lt nrise - 1
    let start = rises[k]
    let tf = start
    meas tran tf when v($node)=$&half fall=1 td=$&start
    if tf gt start
      if tf lt rises[k+1]
        let d = 100*(tf - start)/(rises[k+1] - start)
        let high_s = high_s + tf - start
        let period_s = period_s + rises[k+1] - start
        let periods = periods + 1
        if d lt dmin
          let dmin = d
        end
        if d gt dmax
          let dmax = d
        end
      end
    end
    let k = k + 1
  end
  let duty = 0
  if period_s gt 0
    let duty = 100*high_s/period_s
  end
  echo "duty_$node = $&duty"
  echo "duty_min_$node = $&dmin"
  echo "duty_max_$node = $&dmax"
  echo "periods_$node = $&periods"
end

* ON to SP's first rise through 90% of the supply, pulsed copy
let tsp = 0
meas tran tsp when v(spw)=$&high rise=1 td=$&tonw
let first_full_swing_ns = (tsp - tonw)*1e9
if tsp le tonw
  let first_full_swing_ns = -1
end
echo "first_full_swing_ns = $&first_full_swing_ns"

* RP and RN while ON is low, before the window and from 0.5 ns after it
let afterw = toffw + 0.5n
meas tran rp_before max v(rpw) from=0.2n to=$&tonw
meas tran rn_before max v(rnw) from=0.2n to=$&tonw
meas tran rp_after max v(rpw) from=$&afterw to=14n
meas tran rn_after max v(rnw) from=$&afterw to=14n
let idle_output_v = rp_before
if rn_before gt idle_output_v
  let idle_output_v = rn_before
end
if rp_after gt idle_output_v
  let idle_output_v = rp_after
end
if rn_after gt idle_output_v
  let idle_output_v = rn_after
end
echo "idle_output_v = $&idle_output_v"
* antenna before ON, and from 1 ns after ON falls
let idlew = toffw + 1n
let antennaw = v(outpw) - v(outnw)
meas tran antenna_before pp antennaw from=0.2n to=$&tonw
meas tran antenna_after pp antennaw from=$&idlew to=14n
let idle_antenna_mv = 1000*antenna_before
if antenna_after gt antenna_before
  let idle_antenna_mv = 1000*antenna_after
end
echo "idle_antenna_mv = $&idle_antenna_mv"
meas tran antenna_peak max antennaw from=$&tonw to=$&toffw
let peak_diff_mv = 1000*antenna_peak
echo "peak_diff_mv = $&peak_diff_mv"

* converter supply current: ON held high, and the window copy while ON is low and in its window
let runbegin = tonh + 1n
let windowend = toffw - 0.1n
meas tran running avg i(vconvh) from=$&runbegin to=14n
meas tran offbefore avg i(vconvw) from=0.5n to=1.9n
meas tran offafter avg i(vconvw) from=10n to=14n
meas tran inwindow avg i(vconvw) from=$&tonw to=$&windowend
let converter_on_ua = 1e6*running
let converter_window_ua = 1e6*inwindow
let converter_off_ua = 1e6*abs(offbefore)
if abs(offafter) gt abs(offbefore)
  let converter_off_ua = 1e6*abs(offafter)
end
echo "converter_on_ua = $&converter_on_ua"
echo "converter_window_ua = $&converter_window_ua"
echo "converter_off_ua = $&converter_off_ua"
.endc
.end
