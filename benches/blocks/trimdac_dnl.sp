* trimdac: ITRIM against code, LSB and DNL
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iref=10u
.option seed=1
.include ../../blocks/bias.spice
.include ../../blocks/trimdac.spice

* supplies, 0.5 ohm each side
vsupply vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
rvss vss 0 0.5
vring vdd ring_source 0

* logic drivers, one kit inverter each
.subckt logic_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
vpdb_in pdb_in 0 0
xpdb_driver pdb_in PDB vdd vss logic_driver
vd0_in d0_in 0 {vdd}
vd1_in d1_in 0 {vdd}
vd2_in d2_in 0 {vdd}
vd3_in d3_in 0 {vdd}
vd4_in d4_in 0 {vdd}
vd5_in d5_in 0 {vdd}
vd6_in d6_in 0 {vdd}
xd0 d0_in D0 vdd vss logic_driver
xd1 d1_in D1 vdd vss logic_driver
xd2 d2_in D2 vdd vss logic_driver
xd3 d3_in D3 vdd vss logic_driver
xd4 d4_in D4 vdd vss logic_driver
xd5 d5_in D5 vdd vss logic_driver
xd6 d6_in D6 vdd vss logic_driver

* microcontroller reference
iref vdd_source IREF {iref}
cpin IREF 0 300f

* device under test
xbias vdd vss IREF PDB NBIAS NCAS NSCL NDRV bias
xtrimdac vdd vss NBIAS NCAS PDB D0 D1 D2 D3 D4 D5 D6 ITRIM trimdac

* ring input diode as the load
xring_input ITRIM ITRIM ring_source vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.9 as=2.9 pd=19.45 ps=19.45

.control
set num_threads=1
op
set supply = $&v(vdd_source)
* op makes a new plot each time, so the loop's vectors live in const
setplot const
let supply = $supply
let itrim = vector(128)
let code = 0
while code < 128
  let rest = code
  let bit = 0
  while bit < 7
    let level = (1 - (rest - 2*floor(rest/2))) * supply
    alter vd{$&bit}_in dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  set current = $&i(vring)
  destroy
  setplot const
  let itrim[code] = $current
  let code = code + 1
end

let lsb = (itrim[127] - itrim[0]) / 127
let dnl = vector(127)
let worst = 0
let code = 1
while code < 128
  let dnl[code-1] = (itrim[code] - itrim[code-1]) / lsb - 1
  if abs(dnl[code-1]) > abs(worst)
    let worst = dnl[code-1]
  end
  let code = code + 1
end

let itrim_code0_ua = itrim[0]*1e6
let itrim_code63_ua = itrim[63]*1e6
let itrim_code64_ua = itrim[64]*1e6
let itrim_code127_ua = itrim[127]*1e6
let lsb_ua = lsb*1e6
let msb_step_dnl_lsb = dnl[63]
let worst_dnl_lsb = worst
echo itrim_code0_ua = $&itrim_code0_ua
echo itrim_code63_ua = $&itrim_code63_ua
echo itrim_code64_ua = $&itrim_code64_ua
echo itrim_code127_ua = $&itrim_code127_ua
echo lsb_ua = $&lsb_ua
echo msb_step_dnl_lsb = $&msb_step_dnl_lsb
echo worst_dnl_lsb = $&worst_dnl_lsb
.endc
.end
