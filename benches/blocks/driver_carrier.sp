* driver: carrier from a stand-in tap and swap to the antenna, trim mode, ON low, NDRV settling, charge and leakage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../blocks/bias.spice
.include ../../blocks/headers.spice
.include ../../blocks/driver.spice
.param vdd=1.8 iref=10u
* stand-in: steady differential peak at SP - SN, and its duty
.param peak=0.3 duty=0.5
.param period={1/4492.8e6} edge=40p
* standby=1 holds PDB low for the leakage run; calib=1 holds PDB and ON high from the
* start for the stand-in's calibration; gain scales the stand-in's tail
.param standby=0 calib=0 gain=1

* Timeline: PDB rises at 2 ns; window 1 (ON and DRV high) from 22 ns, window 2
* (ON high, DRV low) from 30 ns, window 3 (ON low, DRV high) from 38 ns, each 3 ns;
* PDB falls at 43 ns.
.param tpdb=2n tone=22n ttwo=30n tthree=38n window=3n tpdbfall=43n tstop=46n

* supplies through 0.5 ohm each
VSUPPLY SUPPLY 0 {vdd}
RVDD SUPPLY VDD 0.5
RVSS VSS 0 0.5
* the microcontroller's logic supply
VLOGIC LOGIC 0 {vdd}

* driver branch as in the macro top: wire, PDB header, MIM decoupling
VDRIVERBRANCH VDD VDDBRANCH 0
RWIREDRIVER VDDBRANCH VDDDRIVERIN 0.3
RWIRECORE VDD VDDCOREIN 0.3
XHEADERS VDD VSS PDB VDDCOREIN VDDDRIVERIN VDDCORE VDDDRIVER headers
XDECAPDRIVER1 VDDDRIVER VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XDECAPDRIVER2 VDDDRIVER VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XDECAPCORE1 VDDCORE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XDECAPCORE2 VDDCORE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* the driver's own pin, for its charge
VDRIVERPIN VDDDRIVER VDDDRIVERPIN 0

* logic pins through buf_2 cells, PWL with 100 ps edges
VPDBIN PDBIN 0 PWL(0 {vdd*calib} {tpdb} {vdd*calib} {tpdb+100p} {vdd*(1-standby)} {tpdbfall} {vdd*(1-standby)} {tpdbfall+100p} 0)
VONIN ONIN 0 PWL(0 {vdd*calib} {tone} {vdd*calib} {tone+100p} {vdd} {tone+window} {vdd} {tone+window+100p} 0
+ {ttwo} 0 {ttwo+100p} {vdd} {ttwo+window} {vdd} {ttwo+window+100p} 0)
VDRVIN DRVIN 0 PWL(0 0 {tone} 0 {tone+100p} {vdd} {tone+window} {vdd} {tone+window+100p} 0
+ {tthree} 0 {tthree+100p} {vdd} {tthree+window} {vdd} {tthree+window+100p} 0)
XBPDB PDBIN 0 0 LOGIC LOGIC PDB sky130_fd_sc_hd__buf_2
XBON ONIN 0 0 LOGIC LOGIC ON sky130_fd_sc_hd__buf_2
XBDRV DRVIN 0 0 LOGIC LOGIC DRV sky130_fd_sc_hd__buf_2

* IREF, enabled with PDB, behind its pin capacitance
IREF VDD IREF PWL(0 {iref*calib} {tpdb} {iref*calib} {tpdb+100p} {iref*(1-standby)} {tpdbfall} {iref*(1-standby)} {tpdbfall+100p} 0)
CIREF IREF 0 1p

* bias, on its own measured supply
VBIASPIN VDD VDDBIAS 0
XBIAS VDDBIAS VSS IREF PDB NBIAS NCAS NSCL NDRV bias
* the DAC's gates on NBIAS and NCAS, estimated
CNBIAS NBIAS VSS 2p
CNCAS NCAS VSS 0.2p

* Stand-in for the core's tap and swap. The tap is a resistor-loaded LVT pair on the
* core's branch with the tap trial's 800 ohm loads; its tail is a bench reference
* of gain x peak / R, with R read on a replica load, mirrored under the core's ON
* switch. Short runs first set gain so that SP - SN peaks at the asked value.
.param rtap=2.27
VCARRIERLOW CARRIERLOW 0 {vdd-0.8}
VINP0 CARRIERLOW INP0 PULSE(0 {-0.8*calib} {0.2n-edge/2} {edge} {edge} {duty*period-edge} {period} 9)
VINN0 CARRIERLOW INN0 PULSE(0 {-0.8*calib} {0.2n+duty*period-edge/2} {edge} {edge} {(1-duty)*period-edge} {period} 9)
VINP1 INP0 INPA PULSE(0 -0.8 {tone-0.5n-edge/2} {edge} {edge} {duty*period-edge} {period} 17)
VINP2 INPA INP PULSE(0 -0.8 {ttwo-0.5n-edge/2} {edge} {edge} {duty*period-edge} {period} 17)
VINN1 INN0 INNA PULSE(0 -0.8 {tone-0.5n+duty*period-edge/2} {edge} {edge} {(1-duty)*period-edge} {period} 17)
VINN2 INNA INN PULSE(0 -0.8 {ttwo-0.5n+duty*period-edge/2} {edge} {edge} {(1-duty)*period-edge} {period} 17)
XTAPLOADP VDDCORE RP VSS sky130_fd_pr__res_high_po_1p41 l={rtap}
XTAPLOADN VDDCORE RN VSS sky130_fd_pr__res_high_po_1p41 l={rtap}
XTAPP RN INP TAPTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XTAPN RP INN TAPTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XTAPSWITCH TAPTAIL ONCORE TAPMID VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XTAPTAIL TAPMID TAPREF VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.9 as=2.9 pd=19.45 ps=19.45
XTAPDIODE TAPREF TAPREF VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.9 as=2.9 pd=19.45 ps=19.45
IREPLICA 0 REPLICA 100u
XREPLICA REPLICA 0 0 sky130_fd_pr__res_high_po_1p41 l={rtap}
BTAPREF SUPPLY TAPREF I={gain*peak}*100u/max(v(REPLICA),1m)
CWIRERP RP VSS 4f
CWIRERN RN VSS 4f
* swap stand-in: the straight transmission gates on, the crossed ones off
XSTRPN SP VDDCORE RP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTRPP SP VSS RP VDDCORE sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSTRNN SN VDDCORE RN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTRNP SN VSS RN VDDCORE sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCRPN SN VSS RP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRPP SN VDDCORE RP VDDCORE sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCRNN SP VSS RN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRNP SP VDDCORE RN VDDCORE sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
CWIRESP SP VSS 8f
CWIRESN SN VSS 8f

* The core's own ON buffer, from its own copy of the pin, so that the driver's input
* load does not slow the stand-in's edges.
XBONCORE ONIN 0 0 LOGIC LOGIC ONPINCORE sky130_fd_sc_hd__buf_2
XONCORE1P ONCOREB ONPINCORE VDDCORE VDDCORE sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONCORE1N ONCOREB ONPINCORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONCORE2P ONCORE ONCOREB VDDCORE VDDCORE sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XONCORE2N ONCORE ONCOREB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The core's two taps hang 16 drive units on NDRV, switched by ON, under a pair whose
* gates sit near the core's supply.
XCOREPAIR VDDCORE VDDCORE CORETAIL VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.9 as=2.9 pd=19.45 ps=19.45
XCOREUNIT1 CORETAIL ONCORE NDRV VSS driver_unit
XCOREUNIT2 CORETAIL ONCORE NDRV VSS driver_unit
XCOREUNIT3 CORETAIL ONCORE NDRV VSS driver_unit
XCOREUNIT4 CORETAIL ONCORE NDRV VSS driver_unit
XCOREUNIT5 CORETAIL ONCORE NDRV VSS driver_unit
XCOREUNIT6 CORETAIL ONCORE NDRV VSS driver_unit
XCOREUNIT7 CORETAIL ONCORE NDRV VSS driver_unit
XCOREUNIT8 CORETAIL ONCORE NDRV VSS driver_unit
XCOREUNIT9 CORETAIL ONCORE NDRV VSS driver_unit
XCOREUNIT10 CORETAIL ONCORE NDRV VSS driver_unit
XCOREUNIT11 CORETAIL ONCORE NDRV VSS driver_unit
XCOREUNIT12 CORETAIL ONCORE NDRV VSS driver_unit
XCOREUNIT13 CORETAIL ONCORE NDRV VSS driver_unit
XCOREUNIT14 CORETAIL ONCORE NDRV VSS driver_unit
XCOREUNIT15 CORETAIL ONCORE NDRV VSS driver_unit
XCOREUNIT16 CORETAIL ONCORE NDRV VSS driver_unit
CWIRENDRVCORE NDRV VSS 30f

XDRIVER VDDDRIVERPIN VSS SP SN ON DRV PDB NDRV OUTP OUTN driver

* antenna
RANTENNA OUTP OUTN 100
CANTENNAP OUTP 0 100f
CANTENNAN OUTN 0 100f

* half supply and the asked peak, for the control block
VHALF HALF 0 {vdd/2}
VPEAKSET PEAKSET 0 {peak}
.save v(peakset) v(half) v(on) v(drv) v(pdb) v(sp) v(sn) v(rp) v(rn) v(outp) v(outn) v(ndrv) v(vdddriver)
+ i(vdriverpin) i(vdriverbranch) i(vbiaspin) @m.xbias.xdrive_switch.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
* leakage: PDB low throughout, averaged once the branch has settled
alterparam standby = 1
reset
tran 100p 200n
meas tran driver_leak avg i(vdriverbranch) from=100n to=200n
meas tran bias_leak avg i(vbiaspin) from=100n to=200n
meas tran ndrv_leak avg @m.xbias.xdrive_switch.msky130_fd_pr__pfet_01v8[id] from=100n to=200n
* kept as variables, since the next analysis opens a new plot
let leak = 1e9*driver_leak
set driver_leak_na = "$&leak"
let leak = 1e9*bias_leak
set bias_leak_na = "$&leak"
let leak = 1e9*abs(ndrv_leak)
set ndrv_leak_na = "$&leak"
alterparam standby = 0

* Stand-in calibration: three short runs with PDB and ON high from the start, each
* scaling the tail by the asked over the measured steady peak to the power 1.5, since
* the swap's gates compress the swing at the slow corners.
alterparam calib = 1
set gainnow = 1
repeat 3
  reset
  tran 2p 2.2n 0 5p
  let calinput = v(sp) - v(sn)
  meas tran inputmax max calinput from=1.2n to=2.2n
  meas tran inputmin min calinput from=1.2n to=2.2n
  let inputpeak = inputmax
  if -inputmin gt inputmax
    let inputpeak = -inputmin
  end
  let gainnew = $gainnow*(v(peakset)[0]/inputpeak)^1.5
  set gainnow = "$&gainnew"
  alterparam gain = $gainnow
end
alterparam calib = 0
reset

tran 2p 46n 0 5p
linearize
let half = v(half)[0]
let t = time
let m = length(t)
let dt = t[1] - t[0]
let diff = v(outp) - v(outn)
let input = v(sp) - v(sn)

meas tran tpdbrise when v(pdb)=half rise=1
meas tran tpdbfall when v(pdb)=half fall=1
meas tran ton1 when v(on)=half rise=1
meas tran toff1 when v(on)=half fall=1
meas tran ton2 when v(on)=half rise=2
meas tran toff2 when v(on)=half fall=2
meas tran tdrv3 when v(drv)=half rise=2
meas tran tdrvoff3 when v(drv)=half fall=2

* NDRV: settled value just before ON, last time outside 2% of it, kick at the ON edges
meas tran ndrvfinal find v(ndrv) at=$&ton1
let ndrv_mv = 1000*ndrvfinal
let i0 = floor((tpdbrise - t[0])/dt)
let i1 = floor((ton1 - t[0])/dt)
let tout = tpdbrise
let i = i0
while i < i1
  if abs(v(ndrv)[i] - ndrvfinal) gt 0.02*ndrvfinal
    let tout = t[i]
  end
  let i = i + 1
end
let ndrv_settle_ns = 1e9*(tout - tpdbrise)
let kick = 0
let i = floor((ton1 - 0.2n - t[0])/dt)
let iend = floor((toff2 + 1n - t[0])/dt)
while i < iend
  if abs(v(ndrv)[i] - ndrvfinal) gt kick
    let kick = abs(v(ndrv)[i] - ndrvfinal)
  end
  let i = i + 1
end
let ndrv_kick_mv = 1000*kick
* NDRV reference energy over a 25 ns PDB window, settling from 0 V included
let ndrvto = tpdbrise + 25n
meas tran ndrvcharge integ @m.xbias.xdrive_switch.msky130_fd_pr__pfet_01v8[id] from=$&tpdbrise to=$&ndrvto
let ndrv_pj = 1e12*abs(ndrvcharge)*2*half
* NDRV averaged over one carrier period, as the tails see it
let nper = floor(1/4492.8e6/dt + 0.5)
let shift = 0
let i = floor((ton1 - 0.2n - t[0])/dt)
let iend = floor((toff2 + 1n - t[0])/dt)
let runsum = 0
let j = i - nper
while j < i
  let runsum = runsum + v(ndrv)[j]
  let j = j + 1
end
while i < iend
  let runsum = runsum + v(ndrv)[i] - v(ndrv)[i-nper]
  if abs(runsum/nper - ndrvfinal) gt shift
    let shift = abs(runsum/nper - ndrvfinal)
  end
  let i = i + 1
end
let ndrv_shift_mv = 1000*shift

* window 1: peaks (the input's from 1 ns after ON rises), lobes above 30% of the peak from ON rising to 1 ns after ON falls
let ia = floor((ton1 - t[0])/dt)
let ib = floor((toff1 + 1n - t[0])/dt)
let peak = 0
let inpeak = 0
let i = ia
while i < ib
  if abs(diff[i]) gt peak
    let peak = abs(diff[i])
  end
  if t[i] ge ton1 + 1n
    if t[i] le toff1
      if abs(input[i]) gt inpeak
        let inpeak = abs(input[i])
      end
    end
  end
  let i = i + 1
end
let lobes = 0
let lobe = 0
let rises = vector(100)
let falls = vector(100)
let nrise = 0
let nfall = 0
let inrises = vector(100)
let infalls = vector(100)
let ninrise = 0
let ninfall = 0
* settled lobes: the smallest lobe peak between 0.75 ns after ON rises and ON falling
let settled = 10
let lobemax = 0
let lobestart = 0
let i = ia
while i < ib
  if abs(diff[i]) gt lobemax
    let lobemax = abs(diff[i])
  end
  if diff[i] ge 0.3*peak
    if lobe ne 1
      if lobestart ge ton1 + 0.75n
        if t[i] le toff1
          if lobemax lt settled
            let settled = lobemax
          end
        end
      end
      let lobemax = abs(diff[i])
      let lobestart = t[i]
      let lobes = lobes + 1
      let lobe = 1
    end
  end
  if diff[i] le -0.3*peak
    if lobe ne -1
      if lobestart ge ton1 + 0.75n
        if t[i] le toff1
          if lobemax lt settled
            let settled = lobemax
          end
        end
      end
      let lobemax = abs(diff[i])
      let lobestart = t[i]
      let lobes = lobes + 1
      let lobe = -1
    end
  end
  * zero crossings over the settled part of the window
  if t[i] ge ton1 + 0.5n
    if t[i] le toff1
      if diff[i-1] lt 0
        if diff[i] ge 0
          let rises[nrise] = t[i-1] - diff[i-1]/(diff[i] - diff[i-1])*dt
          let nrise = nrise + 1
        end
      end
      if diff[i-1] ge 0
        if diff[i] lt 0
          let falls[nfall] = t[i-1] - diff[i-1]/(diff[i] - diff[i-1])*dt
          let nfall = nfall + 1
        end
      end
      if input[i-1] lt 0
        if input[i] ge 0
          let inrises[ninrise] = t[i-1] - input[i-1]/(input[i] - input[i-1])*dt
          let ninrise = ninrise + 1
        end
      end
      if input[i-1] ge 0
        if input[i] lt 0
          let infalls[ninfall] = t[i-1] - input[i-1]/(input[i] - input[i-1])*dt
          let ninfall = ninfall + 1
        end
      end
    end
  end
  let i = i + 1
end
let cycles = lobes/2
* the same count at the input, so that every half-cycle the driver receives is accounted for
let inmax = 0
let i = ia
while i < ib
  if abs(input[i]) gt inmax
    let inmax = abs(input[i])
  end
  let i = i + 1
end
let inlobes = 0
let lobe = 0
let i = ia
while i < ib
  if input[i] ge 0.3*inmax
    if lobe ne 1
      let inlobes = inlobes + 1
      let lobe = 1
    end
  end
  if input[i] le -0.3*inmax
    if lobe ne -1
      let inlobes = inlobes + 1
      let lobe = -1
    end
  end
  let i = i + 1
end
let input_cycles = inlobes/2
* the driver's supply at its pin, lowest in window 1
meas tran vdddrivermin min v(vdddriver) from=$&ton1 to=$&toff1
let supply_drop_mv = 1000*(2*half - vdddrivermin)
* antenna duty: positive part of each period between rising crossings, then the median
let count = 0
let dutylist = vector(100)
let k = 0
while k < nrise - 1
  let j = 0
  while j < nfall
    if falls[j] gt rises[k]
      if falls[j] lt rises[k+1]
        let dutylist[count] = 100*(falls[j] - rises[k])/(rises[k+1] - rises[k])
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
    if dutylist[b] gt dutylist[b+1]
      let held = dutylist[b]
      let dutylist[b] = dutylist[b+1]
      let dutylist[b+1] = held
    end
    let b = b + 1
  end
  let a = a + 1
end
let duty_percent = 0
if count gt 0
  let duty_percent = (dutylist[floor((count - 1)/2)] + dutylist[floor(count/2)])/2
end
* the same at the input, SP - SN, as the mean over its periods
let insum = 0
let incount = 0
let k = 0
while k < ninrise - 1
  let j = 0
  while j < ninfall
    if infalls[j] gt inrises[k]
      if infalls[j] lt inrises[k+1]
        let insum = insum + 100*(infalls[j] - inrises[k])/(inrises[k+1] - inrises[k])
        let incount = incount + 1
      end
    end
    let j = j + 1
  end
  let k = k + 1
end
let input_duty_percent = 0
if incount gt 0
  let input_duty_percent = insum/incount
end

* step at ON's edges: the antenna differential averaged over one carrier period, from
* 0.5 ns before ON rises to 1 ns after it falls; the carrier averages out, a step does not
let step = 0
let i = floor((ton1 - 0.5n - t[0])/dt)
let iend = floor((toff1 + 1n - t[0])/dt)
let runsum = 0
let j = i - nper
while j < i
  let runsum = runsum + diff[j]
  let j = j + 1
end
while i < iend
  let runsum = runsum + diff[i] - diff[i-nper]
  if abs(runsum/nper) gt step
    let step = abs(runsum/nper)
  end
  let i = i + 1
end
let edge_step_mv = 1000*step
* the same at the input, for comparison: the stand-in's tap decays after its tail opens
let instep = 0
let i = floor((ton1 - 0.5n - t[0])/dt)
let runsum = 0
let j = i - nper
while j < i
  let runsum = runsum + input[j]
  let j = j + 1
end
while i < iend
  let runsum = runsum + input[i] - input[i-nper]
  if abs(runsum/nper) gt instep
    let instep = abs(runsum/nper)
  end
  let i = i + 1
end
let input_step_mv = 1000*instep

* windows 2 and 3: largest differential at the antenna from 0.2 ns before to 1 ns after
let trimpeak = 0
let i = floor((ton2 - 0.2n - t[0])/dt)
let iend = floor((toff2 + 1n - t[0])/dt)
while i < iend
  if abs(diff[i]) gt trimpeak
    let trimpeak = abs(diff[i])
  end
  let i = i + 1
end
let offpeak = 0
let i = floor((tdrv3 - 0.2n - t[0])/dt)
let iend = floor((tdrvoff3 + 1n - t[0])/dt)
while i < iend
  if abs(diff[i]) gt offpeak
    let offpeak = abs(diff[i])
  end
  let i = i + 1
end

* driver pin charge per window, less its idle current over the same time
let idlefrom = tpdbrise + 5n
let idleto = ton1 - 1n
let onefrom = ton1 - 0.2n
let oneto = toff1 + 1n
let twofrom = ton2 - 0.2n
let twoto = toff2 + 1n
let threefrom = tdrv3 - 0.2n
let threeto = tdrvoff3 + 1n
meas tran qidle avg i(vdriverpin) from=$&idlefrom to=$&idleto
meas tran qone integ i(vdriverpin) from=$&onefrom to=$&oneto
meas tran qtwo integ i(vdriverpin) from=$&twofrom to=$&twoto
meas tran qthree integ i(vdriverpin) from=$&threefrom to=$&threeto
let span = toff1 - ton1 + 1.2n
let pulse_charge_pc = 1e12*(qone - qidle*span)
let trim_charge_pc = 1e12*(qtwo - qidle*(toff2 - ton2 + 1.2n))
let off_charge_pc = 1e12*(qthree - qidle*(tdrvoff3 - tdrv3 + 1.2n))
let idle_ua = 1e6*qidle

let input_peak_mv = 1000*inpeak
let peak_diff_mv = 1000*peak
let settled_peak_mv = 1000*settled
let trim_diff_mv = 1000*trimpeak
let off_diff_mv = 1000*offpeak
echo "stand_in_gain = $gainnow"
echo "input_peak_mv = $&input_peak_mv"
echo "peak_diff_mv = $&peak_diff_mv"
echo "settled_peak_mv = $&settled_peak_mv"
echo "input_cycles = $&input_cycles"
echo "cycles = $&cycles"
echo "input_duty_percent = $&input_duty_percent"
echo "duty_percent = $&duty_percent"
echo "input_step_mv = $&input_step_mv"
echo "edge_step_mv = $&edge_step_mv"
echo "trim_diff_mv = $&trim_diff_mv"
echo "off_diff_mv = $&off_diff_mv"
echo "pulse_charge_pc = $&pulse_charge_pc"
echo "trim_charge_pc = $&trim_charge_pc"
echo "off_charge_pc = $&off_charge_pc"
echo "idle_ua = $&idle_ua"
echo "supply_drop_mv = $&supply_drop_mv"
echo "ndrv_mv = $&ndrv_mv"
echo "ndrv_settle_ns = $&ndrv_settle_ns"
echo "ndrv_kick_mv = $&ndrv_kick_mv"
echo "ndrv_shift_mv = $&ndrv_shift_mv"
echo "ndrv_pj = $&ndrv_pj"
echo "driver_leak_na = $driver_leak_na"
echo "bias_leak_na = $bias_leak_na"
echo "ndrv_leak_na = $ndrv_leak_na"
.endc
.end
