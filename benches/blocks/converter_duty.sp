* converter duty cycle, start and idle, through the swap and driver into the antenna
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/converter.spice
.include ../../blocks/swap.spice
.include ../../blocks/driver.spice
.param vdd=1.8
.temp 27
* CML levels below VDD, input offset for the mismatch check
.param top=0.05 swing=0.45 voff=0
.param period={1/4492.8e6} edge=30p

* CML tap model: a pair switched by 30 ps square waves into 1 kOhm loads from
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
* tap wire
CWIREP OUTP VSS 3f
CWIREN OUTN VSS 3f
.ends

* ON from an inverter with real edges
.subckt on_inverter VDD VSS IN OUT
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* converter, swap (INV low) and driver (DRV = ON) into the antenna
.subckt chain VDD VSS VDDCONVERTER ON RP RN OUTP OUTN
XSOURCE VDD VSS SOURCEP INN cml_source
* offset in series with INP
VOFFSET SOURCEP INP {voff}
* tail bias as in the ring: a quarter of the code-64 ITRIM into one tail unit
ITAIL VDD NTAIL 22.75u
XTAILREF NTAIL NTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCONVERTER VDDCONVERTER VSS INP INN ON NTAIL RP RN converter
XSWAP VDD VSS RP RN VSS ON SP SN swap
XDRIVER VDD VSS SP SN ON VDD OUTP OUTN driver
* wire loads, estimated
CWIRERP RP VSS 4f
CWIRERN RN VSS 4f
CWIRESP SP VSS 8f
CWIRESN SN VSS 8f
* antenna
RANTENNA OUTP OUTN 100
CANTENNAP OUTP 0 100f
CANTENNAN OUTN 0 100f
.ends

VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 0.5
RGROUND VSS 0 0.5
VMID MID 0 {vdd/2}
* converter supplies, for their currents
VCONVW VDD VDDCONVW 0
VCONVH VDD VDDCONVH 0

* a 3 ns ON window from 2 ns, and ON held high from 2 ns
VONINW ONINW 0 PWL(0 {vdd} 1.95n {vdd} 2.05n 0 4.95n 0 5.05n {vdd})
VONINH ONINH 0 PWL(0 {vdd} 1.95n {vdd} 2.05n 0)
XONW VDD VSS ONINW ONW on_inverter
XONH VDD VSS ONINH ONH on_inverter
XWINDOW VDD VSS VDDCONVW ONW RPW RNW OUTPW OUTNW chain
XHELD VDD VSS VDDCONVH ONH RPH RNH OUTPH OUTNH chain

.save time v(onw) v(rpw) v(outpw) v(outnw) v(mid) i(vconvw) i(vconvh)

.control
set num_threads=1
tran 5p 12n 0 10p
let t = time
let m = length(t)
let half = v(mid)[0]
let onw = v(onw)
let rp = v(rpw)
let diff = v(outpw) - v(outnw)
let supplyw = i(vconvw)
let supplyh = i(vconvh)
* ON edges at half supply
let ton = 0
let toff = 0
let i = 1
while i < m
  if onw[i-1] lt half
    if onw[i] ge half
      let ton = t[i]
    end
  end
  if onw[i-1] ge half
    if onw[i] lt half
      let toff = t[i]
    end
  end
  let i = i + 1
end

* RP edges over the middle of the window, from ON + 0.5 ns to ON + 2.5 ns
let rises = vector(100)
let falls = vector(100)
let nrise = 0
let nfall = 0
let rpmax = 0
let rpmin = 10
* antenna: first half-cycle above 50 mV, cycles, peak, idle
let tfirst = -1
let cycles = 0
let peak = 0
let idle = 0
let i = 1
while i < m
  if t[i] ge ton + 0.5e-9
    if t[i] le ton + 2.5e-9
      if rp[i-1] lt half
        if rp[i] ge half
          let rises[nrise] = t[i-1] + (half - rp[i-1])/(rp[i] - rp[i-1])*(t[i] - t[i-1])
          let nrise = nrise + 1
        end
      end
      if rp[i-1] ge half
        if rp[i] lt half
          let falls[nfall] = t[i-1] + (half - rp[i-1])/(rp[i] - rp[i-1])*(t[i] - t[i-1])
          let nfall = nfall + 1
        end
      end
      if rp[i] gt rpmax
        let rpmax = rp[i]
      end
      if rp[i] lt rpmin
        let rpmin = rp[i]
      end
    end
  end
  if t[i] ge ton
    if t[i] le toff
      if abs(diff[i]) gt peak
        let peak = abs(diff[i])
      end
      if tfirst lt 0
        if abs(diff[i]) ge 0.05
          let tfirst = t[i]
        end
      end
      if diff[i-1] lt 0.05
        if diff[i] ge 0.05
          let cycles = cycles + 1
        end
      end
    end
  end
  * idle: before ON, and from 1 ns after ON falls, past the chain's delay and the antenna's decay
  if t[i] le ton
    if abs(diff[i]) gt idle
      let idle = abs(diff[i])
    end
  end
  if t[i] ge toff + 1e-9
    if abs(diff[i]) gt idle
      let idle = abs(diff[i])
    end
  end
  let i = i + 1
end

* duty of each full period from the first rise, then the median
let count = 0
let duty = vector(100)
let k = 0
while k < nrise - 1
  let j = 0
  while j < nfall
    if falls[j] gt rises[k]
      if falls[j] lt rises[k+1]
        let duty[count] = 100*(falls[j] - rises[k])/(rises[k+1] - rises[k])
        let count = count + 1
      end
    end
    let j = j + 1
  end
  let k = k + 1
end
let a = 0
while a < count
  let b = 0
  while b < count - 1
    if duty[b] gt duty[b+1]
      let held = duty[b]
      let duty[b] = duty[b+1]
      let duty[b+1] = held
    end
    let b = b + 1
  end
  let a = a + 1
end
let duty_percent = 0
if count gt 0
  let lower = floor((count - 1)/2)
  let upper = floor(count/2)
  let duty_percent = (duty[lower] + duty[upper])/2
end

let rp_swing_v = rpmax - rpmin
let peak_diff_mv = 1000*peak
let first_cycle_ns = (tfirst - ton)*1e9
let idle_diff_mv = 1000*idle
let duty_periods = count

* converter supply current: held copy running, window copy before and after its pulse
meas tran running avg i(vconvh) from=7n to=12n
meas tran offbefore avg i(vconvw) from=0.5e-9 to=1.9n
meas tran offafter avg i(vconvw) from=8n to=12n
let running_ua = 1e6*running
let off_ua = 1e6*abs(offbefore)
if abs(offafter) gt abs(offbefore)
  let off_ua = 1e6*abs(offafter)
end

echo "duty_percent = $&duty_percent"
echo "duty_periods = $&duty_periods"
echo "rp_swing_v = $&rp_swing_v"
echo "peak_diff_mv = $&peak_diff_mv"
echo "first_cycle_ns = $&first_cycle_ns"
echo "idle_diff_mv = $&idle_diff_mv"
echo "cycles = $&cycles"
echo "running_ua = $&running_ua"
echo "off_ua = $&off_ua"
.endc
.end
