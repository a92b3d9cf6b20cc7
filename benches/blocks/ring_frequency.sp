* ring frequency, frozen-state current and first edge against ITRIM
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../blocks/ring.spice
.param vdd=1.8 itrim=91u
.temp 27

VDD VDD 0 {vdd}
* ON from an inverter with real edges
VONIN ONIN 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
XONP ON ONIN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONN ON ONIN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* trim current, sunk as the DAC does
ITRIM ITRIM 0 {itrim}
XRING VDD 0 ITRIM ON RP RN CP CN ring
* next-stage loads: swap, driver taper and wires; prescaler input and wires
CRP RP 0 20f
CRN RN 0 20f
CCP CP 0 15f
CCN CN 0 15f

.control
set num_threads=1
tran 1p 10n
meas tran frozen_ua avg i(VDD) from=1.5n to=1.9n
let frozen = -frozen_ua*1e6
meas tran ton when v(on)=0.9 rise=1
meas tran tfirst when v(xring.ap)=v(xring.an) cross=1
let first_edge_ps = (tfirst-ton)*1e12
meas tran t1 when v(xring.bp)=v(xring.bn) cross=11
meas tran t2 when v(xring.bp)=v(xring.bn) cross=31
let freq_mhz = 10/(t2-t1)/1e6
meas tran swing pp v(xring.bp) from=5n to=10n
meas tran running_ma avg i(VDD) from=5n to=10n
let running = -running_ma*1e3
meas tran rp_pp pp v(rp) from=5n to=10n
meas tran cp_pp pp v(cp) from=5n to=10n
meas tran itrim_v avg v(itrim) from=5n to=10n
echo "frozen_supply_ua = $&frozen"
echo "first_edge_ps = $&first_edge_ps"
echo "freq_mhz = $&freq_mhz"
echo "swing_v = $&swing"
echo "running_ma = $&running"
echo "rp_swing_v = $&rp_pp"
echo "cp_swing_v = $&cp_pp"
.endc
.end
