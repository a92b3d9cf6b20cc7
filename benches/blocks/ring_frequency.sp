* ring oscillator: frequency with ON held high and in a 3 ns window, frozen current, first edge, swing, tap levels
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/bias.spice
.include ../../blocks/ring.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 itrim=91u iref=10u

* Two copies of the block: XRINGC runs from 0.5 ns (ON held high), XRINGP sees one
* 3 ns window from 60 ns. Each has its own supply so that its current can be read.
* The swing loop takes tens of nanoseconds to settle after ON rises, so the held ring
* is read from 50 to 60 ns, after the loop has settled, as the trim search sees it.
VDDC VDDC 0 {vdd}
VDDP VDDP 0 {vdd}
VDRV VDRV 0 {vdd}
* trim current, sunk as the DAC does
ITRIMC ITRIMC 0 {itrim}
ITRIMP ITRIMP 0 {itrim}
* NDRV for the taps, one bias per copy so that the window's ON edges stay out of the
* held copy, on the logic supply so that the ring's supply current is its own; IREF
* behind its pin capacitance, PDB from a logic buffer
VHIGHIN HIGHIN 0 {vdd}
XBPDB HIGHIN 0 0 VDRV VDRV PDB sky130_fd_sc_hd__buf_2
IREFC VDRV IREFC {iref}
CIREFC IREFC 0 1p
XBIASC VDRV 0 IREFC PDB NBIASC NCASC NSCLC NDRVC bias
IREFP VDRV IREFP {iref}
CIREFP IREFP 0 1p
XBIASP VDRV 0 IREFP PDB NBIASP NCASP NSCLP NDRVP bias

* ON pins from inverters with real edges
VONCIN ONCIN 0 PWL(0 {vdd} 0.4n {vdd} 0.5n 0)
VONPIN ONPIN 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 63n 0 63.1n {vdd})
XONCP ONC ONCIN VDRV VDRV sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONCN ONC ONCIN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONPP ONP ONPIN VDRV VDRV sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONPN ONP ONPIN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XRINGC VDDC 0 ITRIMC NDRVC ONC RPC RNC CPC CNC ring
XRINGP VDDP 0 ITRIMP NDRVP ONP RPP RNP CPP CNP ring

* the swap's gates and wire on RP/RN; prescaler clock pair on CP/CN
CRPC RPC 0 15f
CRNC RNC 0 15f
CCPC CPC 0 15f
CCNC CNC 0 15f
CRPP RPP 0 15f
CRNP RNP 0 15f
CCPP CPP 0 15f
CCNP CNP 0 15f

.save v(onp) v(rpc) v(rnc) v(rpp) v(cpc) v(cnc) v(itrimc) i(vddc) i(vddp)
.save v(xringc.bp) v(xringc.bn) v(xringc.vbp) v(xringc.ntail)
.save v(xringp.ap) v(xringp.an) v(xringp.bp) v(xringp.bn) v(xringp.vbp) v(xringc.vrep)

.control
set num_threads=1
tran 5p 64n 0 10p

* continuous: mean frequency over the crossings from 50 ns on
meas tran tc1 when v(xringc.bp)=v(xringc.bn) td=50n cross=1
meas tran tc3 when v(xringc.bp)=v(xringc.bn) td=50n cross=3
let nc = floor(2*(59.8n - tc1)/(tc3 - tc1)*0.9) + 1
meas tran tcn when v(xringc.bp)=v(xringc.bn) td=50n cross=$&nc
* the held ring early, as the earlier form of this bench read it
meas tran te1 when v(xringc.bp)=v(xringc.bn) td=3n cross=1
meas tran ten when v(xringc.bp)=v(xringc.bn) td=3n cross=41
let freq_early_mhz = 20/(ten - te1)/1e6
let freq_mhz = (nc - 1)/2/(tcn - tc1)/1e6

* pulsed: crossings inside the window from 0.3 ns after ON to ON falling. The count
* assumes the pulsed ring within 12% of the continuous one, since it runs 5 to 9% slower.
meas tran ton when v(onp)=0.9 rise=1
meas tran toff when v(onp)=0.9 fall=1
let tstart = ton + 0.3n
meas tran tp1 when v(xringp.bp)=v(xringp.bn) td=$&tstart cross=1
let np = floor(2*(toff - tp1)*freq_mhz*1e6*0.88) + 1
meas tran tpn when v(xringp.bp)=v(xringp.bn) td=$&tstart cross=$&np
let freq_pulsed_mhz = (np - 1)/2/(tpn - tp1)/1e6
* a failed meas keeps its old value; a last crossing beyond the window is one
if tpn > toff
  let freq_pulsed_mhz = 0
end

* frozen: the pulsed copy before its window, whole block
meas tran frozen_a avg i(vddp) from=50n to=59.9n
let frozen_supply_ua = -frozen_a*1e6
meas tran running_a avg i(vddc) from=50n to=60n
let running_supply_ua = -running_a*1e6

* first edge: ON at the pin to stage A's first crossing
meas tran tfirst when v(xringp.ap)=v(xringp.an) td=$&ton cross=1
let first_edge_ps = (tfirst - ton)*1e12

meas tran swing_v pp v(xringc.bp) from=50n to=60n
* the swing early and late in the continuous run, and at the end of the window
meas tran swing_early_v pp v(xringc.bp) from=3n to=4n
meas tran swing_late_v pp v(xringc.bp) from=59n to=60n
meas tran swing_pulsed_v pp v(xringp.bp) from=62n to=63n
meas tran tap_high_v max v(rpc) from=50n to=60n
meas tran tap_low_v min v(rpc) from=50n to=60n
meas tran tap_frozen_v min v(rpp) from=50n to=59.9n
let rpdiff = v(rpc) - v(rnc)
meas tran rp_diff_v pp rpdiff from=50n to=60n
let rp_diff_v = rp_diff_v/2
let cpdiff = v(cpc) - v(cnc)
meas tran cp_diff_v pp cpdiff from=50n to=60n
let cp_diff_v = cp_diff_v/2
meas tran vbp_v avg v(xringc.vbp) from=50n to=60n
meas tran vbp_step_mv pp v(xringp.vbp) from=59.9n to=61n
let vbp_step_mv = vbp_step_mv*1e3
meas tran itrim_v avg v(itrimc) from=50n to=60n

echo "freq_mhz = $&freq_mhz"
echo "freq_pulsed_mhz = $&freq_pulsed_mhz"
echo "freq_early_mhz = $&freq_early_mhz"
echo "frozen_supply_ua = $&frozen_supply_ua"
echo "running_supply_ua = $&running_supply_ua"
echo "first_edge_ps = $&first_edge_ps"
echo "swing_v = $&swing_v"
echo "swing_early_v = $&swing_early_v"
echo "swing_late_v = $&swing_late_v"
echo "swing_pulsed_v = $&swing_pulsed_v"
echo "tap_high_v = $&tap_high_v"
echo "tap_low_v = $&tap_low_v"
echo "tap_frozen_v = $&tap_frozen_v"
echo "rp_diff_v = $&rp_diff_v"
echo "cp_diff_v = $&cp_diff_v"
echo "vbp_v = $&vbp_v"
echo "vbp_step_mv = $&vbp_step_mv"
echo "itrim_v = $&itrim_v"
write ring.raw v(xringc.bp) v(xringc.bn) v(xringc.vbp) v(xringc.vrep) v(xringc.ntail) v(onp)
.endc
.end
