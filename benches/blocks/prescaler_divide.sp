* prescaler divide-by-64 and standby bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../blocks/prescaler.spice

.param vdd=1.8
.param fin=4.5e9
* toggle=1 keeps CP and CN running while PEN is low
.param toggle=0
.param tin={1/fin}
.param tpen=2n
.param ncycles=320
.param tfall={tpen+ncycles*tin}
.param tstop={tfall+4u}
.param npulses={toggle > 0.5 ? 0 : ncycles+30}

* supplies through 0.5 ohm each
vsup sup 0 {vdd}
vret ret 0 0
rsup sup vdd_pre 0.5
rret vss_pre ret 0.5
vdrv drv 0 {vdd}

* ring buffer model, inverters from a 30 ps square
vsq sq 0 pulse(0 {vdd} 0 30p 30p {tin/2-30p} {tin} {npulses})
vsqb sqb 0 pulse({vdd} 0 0 30p 30p {tin/2-30p} {tin} {npulses})
xcpp cp sqb drv drv sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcpn cp sqb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcnp cn sq drv drv sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcnn cn sq 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* tail bias, 25 uA into the reference diode
ibias drv nscl 25u
xbias nscl nscl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PEN from a logic buffer, 100 ps edges
vpena pena 0 pwl(0 0 {tpen} 0 {tpen+100p} {vdd} {tfall} {vdd} {tfall+100p} 0)
xpen pena 0 0 drv drv pen sky130_fd_sc_hd__buf_2

xdut vdd_pre vss_pre cp cn pen nscl div prescaler

* trim logic clock pin and its route
xload div 0 drv 0 0 drv drv q sky130_fd_sc_hd__dfrtp_1
croute div 0 2f

.csparam vmid={vdd/2}
.csparam tpen={tpen}
.csparam tfall={tfall}
.csparam tstop={tstop}

.control
set num_threads=1
save v(cp) v(div) i(vsup)
tran 5p $&tstop 0 20p

* a failed meas leaves these at zero, which prints ratio = 0
let tcp = 0
let tdiv1 = 0
let tdiv2 = 0
let tdiv3 = 0
let tdiv4 = 0
let tper = 1
let trun0 = tpen+10n
let tsb0 = tfall+2u
let tsb1 = tfall+4u
meas tran tcp trig v(cp) val=vmid rise=20 targ v(cp) val=vmid rise=120
meas tran tdiv1 when v(div)=vmid rise=2
meas tran tdiv2 when v(div)=vmid rise=3
meas tran tdiv3 when v(div)=vmid rise=4
meas tran tdiv4 when v(div)=vmid rise=5
meas tran irun avg i(vsup) from=$&trun0 to=$&tfall
meas tran istandby avg i(vsup) from=$&tsb0 to=$&tsb1

let tper = tcp/100 + 1e-30
let fin_ghz = 1e-9/tper
let div_period_ns = (tdiv4 - tdiv1)/3*1e9
let ratio = (tdiv4 - tdiv1)/3/tper
let ratio1 = (tdiv2 - tdiv1)/tper
let ratio2 = (tdiv3 - tdiv2)/tper
let ratio3 = (tdiv4 - tdiv3)/tper
let run_ua = -irun*1e6
let standby_na = -istandby*1e9
echo "fin_ghz = $&fin_ghz"
echo "div_period_ns = $&div_period_ns"
echo "ratio = $&ratio"
echo "ratio1 = $&ratio1"
echo "ratio2 = $&ratio2"
echo "ratio3 = $&ratio3"
echo "run_ua = $&run_ua"
echo "standby_na = $&standby_na"
.endc

.end
