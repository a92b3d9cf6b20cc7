* swap and driver: carrier from RP/RN to the antenna, both symbols, idle and pulse charge
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/swap.spice
.include ../../blocks/driver.spice
.param vdd=1.8
* RP duty; RN is its complement
.param duty=0.5
.param period={1/4492.8e6} edge=40p
* carrier starts: window 0 (INV low), window 1 (INV high), window 2 (ON high, DRV low)
.param start0=1.55n start1=7.55n start2=12.55n

VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 0.5
RGROUND VSS 0 0.5
* block supplies, for their charge
VDRIVER VDD VDDDRIVER 0
VSWAP VDD VDDSWAP 0
VMID MID 0 {vdd/2}

* pin inverter with real edges
.subckt pin_inverter VDD VSS IN OUT
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* converter output stage, one inverter per side
.subckt converter_inverter VDD VSS IN OUT
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
.ends

* Pins, inverted at the source: ON and DRV high for 3 ns from 1.5, 7.5 and
* 12.5 ns, DRV low in the third window; INV high from 6 ns.
VONIN ONIN 0 PWL(0 {vdd} 1.45n {vdd} 1.55n 0 4.45n 0 4.55n {vdd} 7.45n {vdd} 7.55n 0 10.45n 0 10.55n {vdd}
+ 12.45n {vdd} 12.55n 0 15.45n 0 15.55n {vdd})
VDRVIN DRVIN 0 PWL(0 {vdd} 1.45n {vdd} 1.55n 0 4.45n 0 4.55n {vdd} 7.45n {vdd} 7.55n 0 10.45n 0 10.55n {vdd})
VINVIN INVIN 0 PWL(0 {vdd} 5.95n {vdd} 6.05n 0)
XON VDD VSS ONIN ON pin_inverter
XDRV VDD VSS DRVIN DRV pin_inverter
XINV VDD VSS INVIN INV pin_inverter

* Converter inputs: VDD less one pulse train per window, so RP/RN are low before
* and after each window. RP's 50% width is duty x period from the window's start,
* RN rises as RP falls; 14 RP and 13 RN cycles fill the 3 ns window. The
* inverters' slower rise narrows both pulses, so short first runs set the widening
* skew that puts RP's duty at half supply on the duty asked for.
.param skew=0
VCONVTOP CONVTOP 0 {vdd}
VRP0 CONVTOP RPA PULSE(0 {vdd} {start0-edge/2-skew/2} {edge} {edge} {duty*period-edge+skew} {period} 14)
VRP1 RPA RPB PULSE(0 {vdd} {start1-edge/2-skew/2} {edge} {edge} {duty*period-edge+skew} {period} 14)
VRP2 RPB RPIN PULSE(0 {vdd} {start2-edge/2-skew/2} {edge} {edge} {duty*period-edge+skew} {period} 14)
VRN0 CONVTOP RNA PULSE(0 {vdd} {start0+duty*period-edge/2-skew/2} {edge} {edge} {(1-duty)*period-edge+skew} {period} 13)
VRN1 RNA RNB PULSE(0 {vdd} {start1+duty*period-edge/2-skew/2} {edge} {edge} {(1-duty)*period-edge+skew} {period} 13)
VRN2 RNB RNIN PULSE(0 {vdd} {start2+duty*period-edge/2-skew/2} {edge} {edge} {(1-duty)*period-edge+skew} {period} 13)
* the asked duty and the window starts, as node voltages for the control block
VDUTY DUTYSET 0 {duty}
VSTART0 START0 0 {start0*1e9}
VSTART1 START1 0 {start1*1e9}
XCONVP VDD VSS RPIN RP converter_inverter
XCONVN VDD VSS RNIN RN converter_inverter

XSWAP VDDSWAP VSS RP RN INV ON SP SN swap
XDRIVER VDDDRIVER VSS SP SN DRV VDD OUTP OUTN driver

* wire loads, estimated
CWIRERP RP VSS 4f
CWIRERN RN VSS 4f
CWIRESP SP VSS 8f
CWIRESN SN VSS 8f
* antenna
RANTENNA OUTP OUTN 100
CANTENNAP OUTP 0 100f
CANTENNAN OUTN 0 100f

.save v(dutyset) v(start0) v(start1) v(on) v(drv) v(rp) v(rn) v(sp) v(sn) v(outp) v(outn) v(mid) i(vdriver) i(vswap)

.control
set num_threads=1
* Short runs of window 0 set the skew from RP's duty over its middle cycles.
* Five half steps, since RP's duty moves 1.3 to 2.2 times as much as the skew
* at ss_cold and one full step overshoots.
set skewtotal = 0
repeat 5
  tran 5p 4.6n 0 10p
  let period = 1/4492.8e6
  let half = v(mid)[0]
  let skewrise1 = 0
  let skewfall1 = 0
  let skewrise2 = 0
  meas tran skewrise1 when v(rp)=half rise=4
  meas tran skewfall1 when v(rp)=half fall=1 td=$&skewrise1
  meas tran skewrise2 when v(rp)=half rise=10
  let rpduty = v(dutyset)[0]
  if skewrise2 gt skewrise1
    if skewfall1 gt skewrise1
      let rpduty = (skewfall1 - skewrise1)/((skewrise2 - skewrise1)/6)
    end
  end
  let skewnew = $skewtotal + 0.5*(v(dutyset)[0] - rpduty)*period
  set skewtotal = "$&skewnew"
  alterparam skew = $skewtotal
  reset
end
tran 5p 20n 0 10p
* uniform 5 ps grid for the sums below
linearize
let half = v(mid)[0]

* window edges at half supply
meas tran ton0 when v(on)=half rise=1
meas tran toff0 when v(on)=half fall=1
meas tran ton1 when v(on)=half rise=2
meas tran toff1 when v(on)=half fall=2
meas tran ton2 when v(on)=half rise=3
meas tran toff2 when v(on)=half fall=3
meas tran tstart0 when v(rp)=half rise=1
meas tran tstart1 when v(rp)=half rise=1 td=$&ton1

* Driver supply charge over a window, from ON rising to 0.5 ns after it falls,
* less the same time at idle after the third window.
let qfrom = ton0
let qto = toff0 + 0.5n
let idlefrom = toff2 + 0.8n
let idleto = idlefrom + qto - qfrom
meas tran qwindow integ i(vdriver) from=$&qfrom to=$&qto
meas tran qidle integ i(vdriver) from=$&idlefrom to=$&idleto
meas tran qswapwindow integ i(vswap) from=$&qfrom to=$&qto
meas tran qswapidle integ i(vswap) from=$&idlefrom to=$&idleto
let pulse_charge_pc = (qwindow - qidle)*1e12
let swap_charge_pc = (qswapwindow - qswapidle)*1e12

let t = time
let m = length(t)
let diff = v(outp) - v(outn)
let outp = v(outp)
let outn = v(outn)
let pi = 3.14159265358979
* phase reference: each window's source start, free of grid interpolation
let tsource0 = 1e-9*v(start0)[0]
let tsource1 = 1e-9*v(start1)[0]
let omega = 2*pi*4492.8e6

* RP's duty at half supply, middle of window 0
meas tran rprise1 when v(rp)=half rise=4
meas tran rpfall1 when v(rp)=half fall=1 td=$&rprise1
meas tran rprise2 when v(rp)=half rise=10
let rp_duty_percent = 100*(rpfall1 - rprise1)/((rprise2 - rprise1)/6)

* per window: cycles above 50 mV (with hysteresis at -50 mV), first cycle, peak,
* fundamental at 4492.8 MHz referred to the window's ON edge, zero crossings
let cyc = 0*vector(2)
let first = 0*vector(2)
let inphase = 0*vector(2)
let quadrature = 0*vector(2)
let rises = vector(200)
let falls = vector(200)
let nrise = 0
let nfall = 0
let peak = 0
let idle = 0
let idleout = 0
let trimdiff = 0
let lobe = 0
let i = 1
while i < m
  let w = -1
  if t[i] ge ton0
    if t[i] le toff0 + 1n
      let w = 0
      let tw = tsource0
      let ts = tstart0
      let tend = toff0
    end
  end
  if t[i] ge ton1
    if t[i] le toff1 + 1n
      let w = 1
      let tw = tsource1
      let ts = tstart1
      let tend = toff1
    end
  end
  if w ge 0
    if abs(diff[i]) gt peak
      let peak = abs(diff[i])
    end
    if first[w] eq 0
      if abs(diff[i]) ge 0.05
        let first[w] = t[i] - ts
      end
    end
    * half-cycles beyond 50 mV of alternating sign
    if diff[i] ge 0.05
      if lobe ne 1
        let cyc[w] = cyc[w] + 0.5
        let lobe = 1
      end
    end
    if diff[i] le -0.05
      if lobe ne -1
        let cyc[w] = cyc[w] + 0.5
        let lobe = -1
      end
    end
    if t[i] le tw + 3.5n
      let arg = omega*(t[i] - tw)
      let inphase[w] = inphase[w] + diff[i]*cos(arg)
      let quadrature[w] = quadrature[w] - diff[i]*sin(arg)
    end
    * zero crossings over the settled part of the window
    if t[i] ge tw + 0.7n
      if t[i] le tend
        if diff[i-1] lt 0
          if diff[i] ge 0
            let rises[nrise] = t[i-1] - diff[i-1]/(diff[i] - diff[i-1])*(t[i] - t[i-1])
            let nrise = nrise + 1
          end
        end
        if diff[i-1] ge 0
          if diff[i] lt 0
            let falls[nfall] = t[i-1] - diff[i-1]/(diff[i] - diff[i-1])*(t[i] - t[i-1])
            let nfall = nfall + 1
          end
        end
      end
    end
  else
    let lobe = 0
    * idle: DRV low, from 0.5 ns and 1 ns after each window
    if t[i] ge 0.5n
      let settled = 1
      if t[i] ge toff0
        if t[i] le toff0 + 1n
          let settled = 0
        end
      end
      if t[i] ge toff1
        if t[i] le toff1 + 1n
          let settled = 0
        end
      end
      if settled eq 1
        if outp[i] gt idleout
          let idleout = outp[i]
        end
        if outn[i] gt idleout
          let idleout = outn[i]
        end
        * RP = RN = 0 outside the third window
        let quiet = 1
        if t[i] ge ton2
          if t[i] le toff2 + 1n
            let quiet = 0
          end
        end
        if quiet eq 1
          if abs(diff[i]) gt idle
            let idle = abs(diff[i])
          end
        else
          if abs(diff[i]) gt trimdiff
            let trimdiff = abs(diff[i])
          end
        end
      end
    end
  end
  let i = i + 1
end

* antenna duty: each full period between rising zero crossings, then the median
let count = 0
let duty_list = vector(200)
let k = 0
while k < nrise - 1
  let period_k = rises[k+1] - rises[k]
  * skip pairs that span the gap between windows
  if period_k lt 2*(1/4492.8e6)
    let j = 0
    while j < nfall
      if falls[j] gt rises[k]
        if falls[j] lt rises[k+1]
          let duty_list[count] = 100*(falls[j] - rises[k])/period_k
          let count = count + 1
        end
      end
      let j = j + 1
    end
  end
  let k = k + 1
end
let a = 0
while a < count
  let b = 0
  while b < count - 1
    if duty_list[b] gt duty_list[b+1]
      let held = duty_list[b]
      let duty_list[b] = duty_list[b+1]
      let duty_list[b+1] = held
    end
    let b = b + 1
  end
  let a = a + 1
end
let antenna_duty_percent = 0
if count gt 0
  let antenna_duty_percent = (duty_list[floor((count - 1)/2)] + duty_list[floor(count/2)])/2
end

* phase of each window's fundamental, four-quadrant
let phase = 0*vector(2)
let amplitude = 0*vector(2)
let w = 0
while w < 2
  let x = inphase[w]
  let y = quadrature[w]
  let amplitude[w] = sqrt(x*x + y*y)
  if abs(x) gt 1e-12
    let p = atan(y/x)*180/pi
    if x lt 0
      let p = p + 180
    end
  else
    let p = 90
    if y lt 0
      let p = -90
    end
  end
  let phase[w] = p
  let w = w + 1
end
let error = phase[1] - phase[0] - 180
let error = error - 360*floor((error + 180)/360)
let phase_error_deg = abs(error)
let amplitude_mismatch_percent = 0
if amplitude[0] gt 0
  let amplitude_mismatch_percent = 100*abs(amplitude[1] - amplitude[0])/amplitude[0]
end

let cycles0 = cyc[0]
let cycles1 = cyc[1]
let first_cycle_ns = 1e9*first[0]
if first[1] gt first[0]
  let first_cycle_ns = 1e9*first[1]
end
let peak_diff_mv = 1000*peak
let idle_diff_mv = 1000*idle
let idle_output_mv = 1000*idleout
let trim_diff_mv = 1000*trimdiff
let duty_periods = count

echo "rp_duty_percent = $&rp_duty_percent"
echo "cycles0 = $&cycles0"
echo "cycles1 = $&cycles1"
echo "first_cycle_ns = $&first_cycle_ns"
echo "peak_diff_mv = $&peak_diff_mv"
echo "antenna_duty_percent = $&antenna_duty_percent"
echo "duty_periods = $&duty_periods"
echo "idle_diff_mv = $&idle_diff_mv"
echo "idle_output_mv = $&idle_output_mv"
echo "trim_diff_mv = $&trim_diff_mv"
echo "phase_error_deg = $&phase_error_deg"
echo "amplitude_mismatch_percent = $&amplitude_mismatch_percent"
echo "pulse_charge_pc = $&pulse_charge_pc"
echo "swap_charge_pc = $&swap_charge_pc"
.endc
.end
