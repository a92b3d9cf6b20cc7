* ring stage hysteresis: quasi-static sweep of one stage and its latch ratio at balance, ITRIM 75 and 107 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/bias.spice
.include ../../blocks/ring.spice
.param vdd=1.8 iref=10u
* Run it through signoff sim (benches/blocks/blocks.toml, bench hysteresis), which sets the
* kit's compatibility mode hsa: without it every device with nf > 1 is off by up to 10%.

VDD VDD 0 {vdd}
* trim current, sunk as the DAC does; code 0 (75 uA) and code 127 (107 uA)
ITRIM ITRIM 0 75u
XBIAS VDD 0 ITRIM ONB NTAIL VBP VREP VBP ring_bias
* NDRV for the taps, from the bias block, powered
VPDB PDB 0 {vdd}
IREF VDD IREF {iref}
XDRIVEBIAS VDD 0 IREF PDB NBIAS NCAS NSCL NDRV bias
* ON held high
VONI ONI 0 {vdd}
VONB ONB 0 0
* The next stages are held frozen: at DC their input gates are the whole load, and a
* live latch at a balanced input has no single operating point.
VFROZENI FROZENI 0 0
VFROZENB FROZENB 0 {vdd}

* Inputs: common mode at the stage's own balanced output level (the previous stage's),
* set by the control section; VHALF is half the input differential. The sweep is a
* quasi-static ramp, from balance down to -80 mV, up to +80 mV in 1 us and back: with
* the kit's compatibility mode (hsa) every .dc point of this deck falls back to gmin
* stepping, which restarts the solution and loses the latch's branch.
VCM CM 0 {vdd*6/7}
VHALF INP CM DC 0 PWL(0 0 50n -80m 1.05u 80m 2.05u -80m)
EHALF INN CM INP CM -1

* Swept stage, with its real load: the next stage's input pair and a tap
XSTAGE VDD 0 INP INN ONI ONB VBP NTAIL VREP OUTP OUTN ring_stage
XNEXT VDD 0 OUTP OUTN FROZENI FROZENB VBP NTAIL VREP NEXTP NEXTN ring_stage
XTAP VDD 0 OUTP OUTN ONI NDRV TAPP TAPN ring_tap

* Copy with both outputs forced at balance (VFORCE), for the node conductances. OUTP alone
* is then moved by VSTEP. With ideal tails both pairs carry only the differential, so
* Yc = Y11 + Y21 is the loads' conductance and Yd = Y11 - Y21 = G - gm, where
* G is the node's whole incremental conductance (load plus every drain's gds) and gm the
* latch device's. The latch ratio is gm / G = gm / (gm + Yd), gm from the latch device's
* operating point, since its gate is the other output and can't be driven apart.
XFORCED VDD 0 INP INN ONI ONB VBP NTAIL VREP FORCEDP FORCEDN ring_stage
XFORCEDNEXT VDD 0 FORCEDP FORCEDN FROZENI FROZENB VBP NTAIL VREP FORCEDNEXTP FORCEDNEXTN ring_stage
XFORCEDTAP VDD 0 FORCEDP FORCEDN ONI NDRV FORCEDTAPP FORCEDTAPN ring_tap
VFORCE FORCE 0 {vdd*6/7}
VSTEP FORCEDP FORCE DC 0
VHOLD FORCEDN FORCE DC 0

.control
set num_threads=1
set names = ( code0 code127 )
set currents = ( 75u 107u )
set failed = 0
set index = 1
repeat 2
  set name = $names[$index]
  alter itrim dc = $currents[$index]
* Balance: the forced level that draws no current from VHOLD, by Newton steps, with the
* input common mode at that same level; 0.1 uA left is 0.1 mV. The free stage may latch.
  set balance = 1.5
  repeat 4
    alter vcm dc = $balance
    alter vforce dc = $balance
    op
    let current = i(vhold)
    set current = $&current
    let above = $balance + 1e-3
    alter vforce dc = $&above
    op
    let slope = (i(vhold) - $current)/1e-3
    let level = $balance - $current/slope
    set balance = $&level
  end
  alter vcm dc = $balance
  alter vforce dc = $balance
  op
  let residual = abs(i(vhold))
  if residual > 1e-7
    echo "Error: $name: no balanced level ($&residual A left)"
    set failed = 1
  end
  echo "balance_{$name}_v = $balance"

* latch device at balance, then the node conductances around it
  let gm = @m.xforced.xlatp.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gds_latch = @m.xforced.xlatp.msky130_fd_pr__nfet_01v8_lvt[gds]
  let gds_input = @m.xforced.xinn.msky130_fd_pr__nfet_01v8_lvt[gds]
  let forced_current = abs(i(vhold))
  set op_plot = $curplot
  dc vstep -1m 1m 1m
  let y11 = -(i(vstep)[2] - i(vstep)[0])/2e-3
  let y21 = -(i(vhold)[2] - i(vhold)[0])/2e-3
  let yc = y11 + y21
  let yd = y11 - y21
  let gm = {$op_plot}.gm
  let gds_latch = {$op_plot}.gds_latch
  let gds_input = {$op_plot}.gds_input
  let conductance = gm + yd
  let ratio = gm/conductance
* check: G - Yc should be the drains' gds
  let drains_us = (conductance - yc)*1e6
  let gds_us = (gds_latch + gds_input)*1e6
  let gm_us = gm*1e6
  let load_us = yc*1e6
  echo "latch_gm_{$name}_us = $&gm_us"
  echo "load_conductance_{$name}_us = $&load_us"
  echo "drain_conductance_{$name}_us = $&drains_us"
  echo "drain_gds_sum_{$name}_us = $&gds_us"
  echo "latch_ratio_{$name} = $&ratio"

* hysteresis: trip points of the ramp up and of the ramp down
  tran 1n 2.05u 0 2n
  let out = v(outp) - v(outn)
  let half = v(inp) - v(cm)
  let time_up = -1
  let time_down = -1
  meas tran time_up when out=0 rise=1 td=50n
  meas tran time_down when out=0 fall=1 td=1.05u
  if time_up < 0
    echo "Error: $name: no upward trip point"
    set failed = 1
  end
  if time_down < 0
    echo "Error: $name: no downward trip point"
    set failed = 1
  end
  meas tran trip_up find half at=time_up
  meas tran trip_down find half at=time_down
  let width_mv = 2*(trip_up - trip_down)*1e3
  let up_mv = 2*trip_up*1e3
  let down_mv = 2*trip_down*1e3
  echo "trip_up_{$name}_mv = $&up_mv"
  echo "trip_down_{$name}_mv = $&down_mv"
  echo "hysteresis_{$name}_mv = $&width_mv"
  let index = $index + 1
  set index = $&index
end
if $failed = 1
  echo "Error: a case failed"
end
.endc
.end
