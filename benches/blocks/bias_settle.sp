* bias and trimdac: ITRIM settling after PDB rises, standby current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iref=10u
.param code=127
.include ../../blocks/bias.spice
.include ../../blocks/trimdac.spice

.param tpdb=100n
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}
.param bit6={floor(code/64)-2*floor(code/128)}

* supplies, 0.5 ohm each side
vsupply vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
rvss vss 0 0.5
vblocks vdd vdd_blocks 0
vring vdd ring_source 0

* logic drivers, one kit inverter each
.subckt logic_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
vpdb_in pdb_in 0 pwl(0 {vdd} {tpdb} {vdd} {tpdb+100p} 0)
xpdb_driver pdb_in PDB vdd vss logic_driver
vd0_in d0_in 0 {(1-bit0)*vdd}
vd1_in d1_in 0 {(1-bit1)*vdd}
vd2_in d2_in 0 {(1-bit2)*vdd}
vd3_in d3_in 0 {(1-bit3)*vdd}
vd4_in d4_in 0 {(1-bit4)*vdd}
vd5_in d5_in 0 {(1-bit5)*vdd}
vd6_in d6_in 0 {(1-bit6)*vdd}
xd0 d0_in D0 vdd vss logic_driver
xd1 d1_in D1 vdd vss logic_driver
xd2 d2_in D2 vdd vss logic_driver
xd3 d3_in D3 vdd vss logic_driver
xd4 d4_in D4 vdd vss logic_driver
xd5 d5_in D5 vdd vss logic_driver
xd6 d6_in D6 vdd vss logic_driver

* microcontroller reference, enabled with PDB
iref vdd_source IREF pwl(0 0 {tpdb} 0 {tpdb+100p} {iref})
cpin IREF 0 300f

* device under test
xbias vdd_blocks vss IREF PDB NBIAS NCAS NSCL NDRV bias
xtrimdac vdd_blocks vss NBIAS NCAS PDB D0 D1 D2 D3 D4 D5 D6 ITRIM trimdac

* ring input diode as the load
xring_input ITRIM ITRIM ring_source vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.9 as=2.9 pd=19.45 ps=19.45

* prescaler tail replica on NSCL
vtail tail 0 0.4
xtail tail NSCL vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option reltol=1e-5 abstol=1e-13 vntol=1e-7 method=gear
.control
set num_threads=1
save i(vring) i(vblocks) i(vtail) v(vdd_source)
tran 20p 320n 0 50p
let tpdb = 100n
meas tran istandby avg i(vblocks) from=60n to=95n
meas tran ifinal avg i(vring) from=295n to=305n
meas tran itail find i(vtail) at=300n
meas tran qwindow integ i(vblocks) from=100n to=125n
let err = abs(i(vring)/ifinal - 1)*100
meas tran tlast when err=0.2 cross=last
meas tran e20 find err at=120.05n
let settle_ns = (tlast - tpdb)*1e9
let error_at_20ns_pct = e20
let itrim_ua = ifinal*1e6
let standby_ua = istandby*1e6
meas tran supply find v(vdd_source) at=300n
let window_pj = qwindow*supply*1e12
let nscl_tail_ua = -itail*1e6
echo settle_ns = $&settle_ns
echo error_at_20ns_pct = $&error_at_20ns_pct
echo itrim_ua = $&itrim_ua
echo standby_ua = $&standby_ua
echo window_pj = $&window_pj
echo nscl_tail_ua = $&nscl_tail_ua
.endc
.end
