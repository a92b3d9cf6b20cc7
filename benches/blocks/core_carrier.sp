* carrier path: the core behind the bias and the trim DAC, one 3 ns window per INV value, SP/SN into the driver's first pair
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/bias.spice
.include ../../blocks/trimdac.spice
.include ../../blocks/core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 iref=10u code=0
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}
.param bit6={floor(code/64)-2*floor(code/128)}

* The driver's first CML stage as SP/SN's load: an LVT pair into 1 kohm on a 0.5 mA
* tail, with the route to it.
.subckt driver_input VDD VSS SP SN
XINP DP SP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINN DN SN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
RDP VDD DP 1k
RDN VDD DN 1k
ITAIL TAIL VSS 0.5m
CWIRESP SP VSS 8f
CWIRESN SN VSS 8f
.ends

* One carrier path: its own IREF pin, bias, trim DAC and core, wired as in the macro top.
* The core's supply is read through VCORE.
.subckt path VDD VSS IREFIN PDB ON INV D0 D1 D2 D3 D4 D5 D6 SP SN
IREF IREFIN IREF {iref}
CIREF IREF VSS 1p
XBIAS VDD VSS IREF PDB NBIAS NCAS NSCL NDRV bias
XTRIMDAC VDD VSS NBIAS NCAS PDB D0 D1 D2 D3 D4 D5 D6 ITRIM trimdac
CWIREITRIM ITRIM VSS 20f
VCORE VDD VDDCORE 0
XCORE VDDCORE VSS ITRIM NDRV ON INV SP SN CP CN core
* the prescaler's clock pair, estimated
CCP CP VSS 15f
CCN CN VSS 15f
XLOAD VDD VSS SP SN driver_input
.ends

* supplies through 0.5 ohm each
VSUPPLY SUPPLY 0 {vdd}
RVDD SUPPLY VDD 0.5
RVSS VSS 0 0.5
VLOGIC LOGIC 0 {vdd}

* pins from logic buffers, 100 ps edges; PDB high and the code set from the start, so
* the bias and the frozen ring start settled. One 3 ns ON window from 1 ns.
VHIGHIN HIGHIN 0 {vdd}
VLOWIN LOWIN 0 0
VONIN ONIN 0 PWL(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
VD0IN D0IN 0 {vdd*bit0}
VD1IN D1IN 0 {vdd*bit1}
VD2IN D2IN 0 {vdd*bit2}
VD3IN D3IN 0 {vdd*bit3}
VD4IN D4IN 0 {vdd*bit4}
VD5IN D5IN 0 {vdd*bit5}
VD6IN D6IN 0 {vdd*bit6}
XBPDB HIGHIN 0 0 LOGIC LOGIC PDB sky130_fd_sc_hd__buf_2
XBON ONIN 0 0 LOGIC LOGIC ON sky130_fd_sc_hd__buf_2
XBINV0 LOWIN 0 0 LOGIC LOGIC INV0 sky130_fd_sc_hd__buf_2
XBINV1 HIGHIN 0 0 LOGIC LOGIC INV1 sky130_fd_sc_hd__buf_2
XBD0 D0IN 0 0 LOGIC LOGIC D0 sky130_fd_sc_hd__buf_2
XBD1 D1IN 0 0 LOGIC LOGIC D1 sky130_fd_sc_hd__buf_2
XBD2 D2IN 0 0 LOGIC LOGIC D2 sky130_fd_sc_hd__buf_2
XBD3 D3IN 0 0 LOGIC LOGIC D3 sky130_fd_sc_hd__buf_2
XBD4 D4IN 0 0 LOGIC LOGIC D4 sky130_fd_sc_hd__buf_2
XBD5 D5IN 0 0 LOGIC LOGIC D5 sky130_fd_sc_hd__buf_2
XBD6 D6IN 0 0 LOGIC LOGIC D6 sky130_fd_sc_hd__buf_2

* INV low and INV high, each on a path of its own
XPATH0 VDD VSS VDD PDB ON INV0 D0 D1 D2 D3 D4 D5 D6 SP0 SN0 path
XPATH1 VDD VSS VDD PDB ON INV1 D0 D1 D2 D3 D4 D5 D6 SP1 SN1 path

.save v(on) v(sp0) v(sn0) v(sp1) v(sn1) v(vdd) v(xpath0.ndrv)
.save v(xpath0.xcore.rp) v(xpath0.xcore.rn)
.save v(xpath0.xcore.xring.ap) v(xpath0.xcore.xring.an) v(xpath0.xcore.xring.bp) v(xpath0.xcore.xring.bn)
.save @m.xpath0.xcore.xring.xtapa.xinp.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xpath0.xcore.xring.xtapa.xinn.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xpath0.xcore.xring.xtapb.xinp.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xpath0.xcore.xring.xtapb.xinn.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xpath0.xcore.xring.xgain.xinp.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xpath0.xcore.xring.xgain.xinn.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xpath0.xcore.xring.xoutput.xinp.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xpath0.xcore.xring.xoutput.xinn.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
tran 2p 5.5n 0 2p
write carrier.raw
let half = v(vdd)[0]/2
meas tran ton when v(on)=$&half rise=1
meas tran toff when v(on)=$&half fall=1
let sp = v(sp0) - v(sn0)
let spinv = v(sp1) - v(sn1)
let rp = v(xpath0.xcore.rp) - v(xpath0.xcore.rn)
let ringa = v(xpath0.xcore.xring.ap) - v(xpath0.xcore.xring.an)
let ringb = v(xpath0.xcore.xring.bp) - v(xpath0.xcore.xring.bn)
let spabs = abs(sp)
let rpabs = abs(rp)
let ringbabs = abs(ringb)
let tend = 5.5n

* Crossings by one pass over the record, since a failed meas would end a search by it.
* A crossing counts once the record has passed a threshold since the last one (20 mV
* for stage B, 50 mV for SP - SN, which leaves 0 at ON), so that settling adds none.
* Stage B's half-cycles count up to ON falling at the pin, and SP - SN's up to stage B's
* last counted crossing, one path delay (its first crossing after stage B's) and 0.4 of a
* half-period later; the half-cycle under way while the tails switch off is cut in both.
let tv = time
let npt = length(tv)
let crossings = vector(80)
let ringcrossings = vector(80)
let nsp = 0
let nring = 0
let ta1 = 0
let tb1 = 0
let tlast_ring = 0
let armed_sp = 0
let armed_ring = 0
let countend = toff + 0.3n
let i = 1
while i lt npt
  let t0 = tv[i-1]
  let t1 = tv[i]
  if t0 ge ton
    if t1 le countend
      let a0 = ringa[i-1]
      let a1 = ringa[i]
      if ta1 eq 0
        if a0*a1 lt 0
          let ta1 = t0 + (t1 - t0)*a0/(a0 - a1)
        end
      end
      let b0 = ringb[i-1]
      let b1 = ringb[i]
      if armed_ring eq 1
        if b0*b1 lt 0
          let tx = t0 + (t1 - t0)*b0/(b0 - b1)
          if nring eq 0
            let tb1 = tx
          end
          if nring lt 80
            let ringcrossings[nring] = tx
          end
          let nring = nring + 1
          let tlast_ring = tx
          let armed_ring = 0
        end
      end
      if abs(b1) gt 0.02
        let armed_ring = 1
      end
      let s0 = sp[i-1]
      let s1 = sp[i]
      if armed_sp eq 1
        if s0*s1 lt 0
          if nsp lt 80
            let crossings[nsp] = t0 + (t1 - t0)*s0/(s0 - s1)
          end
          let nsp = nsp + 1
          let armed_sp = 0
        end
      end
      if abs(s1) gt 0.05
        let armed_sp = 1
      end
    end
  end
  let i = i + 1
end
let ts1 = crossings[0]
let first_after_ring_a_ps = (ts1 - ta1)*1e12
let first_after_ring_b_ps = (ts1 - tb1)*1e12
let ring_half_cycles = 0
let j = 0
while j lt nring
  if ringcrossings[j] le toff
    let ring_half_cycles = ring_half_cycles + 1
    let tlast_ring = ringcrossings[j]
  end
  let j = j + 1
end
let spend = tlast_ring + (ts1 - tb1)
if ring_half_cycles gt 1
  let spend = spend + 0.4*(tlast_ring - tb1)/(ring_half_cycles - 1)
end
let sp_half_cycles = 0
let j = 0
while j lt nsp
  if crossings[j] le spend
    let sp_half_cycles = sp_half_cycles + 1
  end
  let j = j + 1
end
let half_cycles_lost = ring_half_cycles - sp_half_cycles
let ring_window_mhz = 0
if ring_half_cycles gt 2
  let ring_window_mhz = (ring_half_cycles - 1)/2/(tlast_ring - tb1)/1e6
end

* Duty of each cycle from the second crossing on, and the smallest half-cycle peak
* after the first half-cycle, over the cycles that end before ON falls
let duty_min_pct = 100
let duty_max_pct = 0
let half_peak_min_v = 10
let j = 1
while j lt nsp - 2
  let c0 = crossings[j]
  let c1 = crossings[j+1]
  let c2 = crossings[j+2]
  if c2 le toff
    let d = 100*(c1 - c0)/(c2 - c0)
    if d lt duty_min_pct
      let duty_min_pct = d
    end
    if d gt duty_max_pct
      let duty_max_pct = d
    end
  end
  let j = j + 1
end
let j = 0
while j lt nsp - 1
  let c0 = crossings[j]
  let c1 = crossings[j+1]
  if c1 le toff
    meas tran hp max spabs from=$&c0 to=$&c1
    if hp lt half_peak_min_v
      let half_peak_min_v = hp
    end
  end
  let j = j + 1
end

* peaks
let windowend = toff + 0.3n
meas tran peak_diff_v max spabs from=$&ton to=$&windowend
meas tran rp_peak_v max rpabs from=$&ton to=$&windowend
meas tran ring_late_v max ringbabs from=3.5n to=$&toff

* Steps: SP - SN before ON and from 0.5 ns after ON falls, its mean over whole cycles in
* the window, and RP, RN below VDD while ON is low, before and after the window
let after = toff + 0.5n
meas tran step_before_v max spabs from=0.1n to=$&ton
meas tran step_after_v max spabs from=$&after to=$&tend
let step_before_mv = 1e3*step_before_v
let step_after_mv = 1e3*step_after_v
let window_mean_mv = 0
if nsp gt 6
  let m0 = crossings[2]
  let m1 = crossings[2 + 2*floor((nsp - 3)/2)]
  meas tran window_mean avg sp from=$&m0 to=$&m1
  let window_mean_mv = 1e3*window_mean
end
let rpbelow = v(vdd) - v(xpath0.xcore.rp)
let rnbelow = v(vdd) - v(xpath0.xcore.rn)
meas tran rp_below_before max rpbelow from=0.1n to=$&ton
meas tran rn_below_before max rnbelow from=0.1n to=$&ton
meas tran rp_below_after max rpbelow from=$&after to=$&tend
meas tran rn_below_after max rnbelow from=$&after to=$&tend
let idle_before = rp_below_before
if rn_below_before gt idle_before
  let idle_before = rn_below_before
end
let idle_after = rp_below_after
if rn_below_after gt idle_after
  let idle_after = rn_below_after
end
let rp_below_vdd_before_mv = 1e3*idle_before
let rp_below_vdd_after_mv = 1e3*idle_after

* INV: SP - SN of INV low against -(SP - SN) of INV high
let symbols = abs(sp + spinv)
meas tran symbol_diff_v max symbols from=$&ton to=$&windowend
let symbol_diff_mv = 1e3*symbol_diff_v

* NDRV's step at ON
meas tran ndrv_before avg v(xpath0.ndrv) from=0.5n to=$&ton
meas tran ndrv_max max v(xpath0.ndrv) from=$&ton to=$&toff
let ndrv_step_mv = 1e3*(ndrv_max - ndrv_before)

* carrier path current: both taps, and the gain and output stages, while ON is high and
* while it is low
let itaps = @m.xpath0.xcore.xring.xtapa.xinp.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xpath0.xcore.xring.xtapa.xinn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xpath0.xcore.xring.xtapb.xinp.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xpath0.xcore.xring.xtapb.xinn.msky130_fd_pr__nfet_01v8_lvt[id]
let igain = @m.xpath0.xcore.xring.xgain.xinp.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xpath0.xcore.xring.xgain.xinn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xpath0.xcore.xring.xoutput.xinp.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xpath0.xcore.xring.xoutput.xinn.msky130_fd_pr__nfet_01v8_lvt[id]
let ipath = itaps + igain
let running = ton + 0.5n
meas tran taps_a avg itaps from=$&running to=$&toff
meas tran gain_a avg igain from=$&running to=$&toff
meas tran off_a avg ipath from=0.1n to=$&ton
let taps_ua = 1e6*taps_a
let gain_stages_ua = 1e6*gain_a
let path_ua = taps_ua + gain_stages_ua
let path_off_na = 1e9*off_a

echo "peak_diff_v = $&peak_diff_v"
echo "half_peak_min_v = $&half_peak_min_v"
echo "rp_peak_v = $&rp_peak_v"
echo "ring_late_v = $&ring_late_v"
echo "ring_window_mhz = $&ring_window_mhz"
echo "ring_half_cycles = $&ring_half_cycles"
echo "half_cycles_lost = $&half_cycles_lost"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "first_after_ring_a_ps = $&first_after_ring_a_ps"
echo "first_after_ring_b_ps = $&first_after_ring_b_ps"
echo "step_before_mv = $&step_before_mv"
echo "step_after_mv = $&step_after_mv"
echo "window_mean_mv = $&window_mean_mv"
echo "rp_below_vdd_before_mv = $&rp_below_vdd_before_mv"
echo "rp_below_vdd_after_mv = $&rp_below_vdd_after_mv"
echo "symbol_diff_mv = $&symbol_diff_mv"
echo "ndrv_step_mv = $&ndrv_step_mv"
echo "taps_ua = $&taps_ua"
echo "gain_stages_ua = $&gain_stages_ua"
echo "path_ua = $&path_ua"
echo "path_off_na = $&path_off_na"
.endc
.end
