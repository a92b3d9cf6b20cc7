* bias: phase margin of the unit gate loop, codes 0 and 127
* The loop is opened at the pull-up's gates: a 1 kH inductor closes it at DC and a 1 F
* capacitor feeds the test signal. The open copy of the bias below differs from
* blocks/bias.spice only in that break, and the 5 pull-up gates are loaded back on.
* Run through signoff sim (benches/blocks/blocks.toml, bench loop), which sets the corner.
.include ../../blocks/trimdac.spice
.param vdd=1.8 code=127
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}
.param bit6={floor(code/64)-2*floor(code/128)}

VSUPPLY SUPPLY 0 {vdd}
RVDD SUPPLY VDD 0.5
RVSS VSS 0 0.5
VPDB PDB 0 {vdd}
IREF VDD IREF 10u
RIREF VDD IREF 1meg
CIREF IREF 0 200f
VD0 D0 0 {vdd*bit0}
VD1 D1 0 {vdd*bit1}
VD2 D2 0 {vdd*bit2}
VD3 D3 0 {vdd*bit3}
VD4 D4 0 {vdd*bit4}
VD5 D5 0 {vdd*bit5}
VD6 D6 0 {vdd*bit6}

XBIAS VDD VSS IREF PDB NBIAS NBASE NCAS NSCL GATE GATEIN bias_open_loop
XTRIMDAC VDD VSS NBIAS NBASE NCAS PDB D0 D1 D2 D3 D4 D5 D6 ITRIM trimdac
XREF ITRIM ITRIM VDD VDD sky130_fd_pr__pfet_01v8 W=96 L=0.25 nf=32 ad=13.92 as=14.79 pd=9.28 ps=17.02

* loop break
LBREAK GATE GATEIN 1k
CINJECT TEST GATEIN 1
VTEST TEST 0 dc 0 ac 1
* the 5 pull-up gates, loaded back on the driving side
XLOAD1 LOADD GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
VLOADD LOADD 0 0.9

* open-loop copy of the bias
* bias: IREF into matched NMOS and PMOS cascode mirrors; base gate, unit gate loop, cascode and SCL biases

.subckt bias_open_loop VDD VSS IREF PDB NBIAS NBASE NCAS NSCL pull_up_gate pull_up_gate_in

* power-down control
xpdb_inv_p pdb_n PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdb_inv_n pdb_n PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input diode at the pin, low-voltage cascoded on NCAS like every copy below, so all
* mirror devices sit at one drain voltage and the ratios hold at every corner and supply.
* In power-down the pin is pulled to VDD; at power-up it discharges once NCAS is up.
xiref_pullup IREF PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin0 ref_mid IREF ref_source VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ weak inversion, fast pin
xin_cascode0 IREF NCAS ref_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1 ref_mid IREF ref_source VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_cascode1 IREF NCAS ref_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_switch ref_source PDB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.74 ps=13.74  $ common to every copy

* 1 x IREF into the PMOS diode
xcopy0 copy_mid IREF ref_source VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_cascode0 pgate NCAS copy_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy1 copy_mid IREF ref_source VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_cascode1 pgate NCAS copy_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PCAS sink, 5 uA
xpcas_sink pcas IREF ref_source VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS mirror on a switched rail, low-voltage cascode, 2 uA a finger
* In power-down PGATE and PCAS are held at VSS: at power-up every copy starts fully on and
* charges its load from below, and the diodes pull PGATE and PCAS up within a nanosecond.
xrail_switch vdd_mirror pdb_n VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=6.525 as=6.525 pd=50.22 ps=50.22  $ drop common to all ratios
xpgate_clamp pgate pdb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpcas_clamp pcas pdb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpcas_diode pcas pcas vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one Vsg plus about 0.3 V
* 10 uA, PMOS diode, 5 fingers
xpdiode0 pdiode_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode_cascode0 pgate pcas pdiode_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode1 pdiode_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode_cascode1 pgate pcas pdiode_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode2 pdiode_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode_cascode2 pgate pcas pdiode_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode3 pdiode_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode_cascode3 pgate pcas pdiode_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode4 pdiode_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode_cascode4 pgate pcas pdiode_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* base diode, 9 fingers
xpbase0 pbase_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbase_cascode0 NBASE pcas pbase_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbase1 pbase_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbase_cascode1 NBASE pcas pbase_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbase2 pbase_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbase_cascode2 NBASE pcas pbase_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbase3 pbase_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbase_cascode3 NBASE pcas pbase_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbase4 pbase_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbase_cascode4 NBASE pcas pbase_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbase5 pbase_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbase_cascode5 NBASE pcas pbase_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbase6 pbase_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbase_cascode6 NBASE pcas pbase_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbase7 pbase_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbase_cascode7 NBASE pcas pbase_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbase8 pbase_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbase_cascode8 NBASE pcas pbase_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit reference and its sense bias, 4 fingers
xpunit0 punit_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit_cascode0 unit_sense pcas punit_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit1 punit_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit_cascode1 unit_sense pcas punit_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit2 punit_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit_cascode2 unit_sense pcas punit_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit3 punit_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpunit_cascode3 unit_sense pcas punit_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NCAS diode, 5 fingers
xpncas0 pncas_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpncas_cascode0 NCAS pcas pncas_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpncas1 pncas_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpncas_cascode1 NCAS pcas pncas_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpncas2 pncas_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpncas_cascode2 NCAS pcas pncas_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpncas3 pncas_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpncas_cascode3 NCAS pcas pncas_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpncas4 pncas_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpncas_cascode4 NCAS pcas pncas_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NSCL diode, 3 fingers
xpnscl0 pnscl_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnscl_cascode0 NSCL pcas pnscl_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnscl1 pnscl_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnscl_cascode1 NSCL pcas pnscl_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnscl2 pnscl_mid pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnscl_cascode2 NSCL pcas pnscl_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* base gate: low-voltage cascode diode, 5 uA a finger, the base's own geometry
xbase_diode0 base_mid NBASE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbase_diode_cascode0 NBASE NCAS base_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbase_diode1 base_mid NBASE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbase_diode_cascode1 NBASE NCAS base_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbase_diode2 base_mid NBASE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbase_diode_cascode2 NBASE NCAS base_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbase_diode3 base_mid NBASE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbase_diode_cascode3 NBASE NCAS base_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbase_clamp NBASE pdb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascode bias
xncas NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ about 0.5 V above the cascodes' Vgs
xncas_clamp NCAS pdb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NCAS start-up charger. Every mirror, the input diode's included, is cascoded on NCAS, so
* nothing flows until NCAS is up: while NCAS is below the detector's threshold the follower
* charges it from the rail. The detector draws no current once NCAS is up.
xncas_detect_p ncas_low NCAS vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncas_detect_n ncas_low NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncas_low_clamp ncas_low pdb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncas_charge vdd_mirror ncas_low NCAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SCL tail bias, the tail's unit at a quarter of its width
xnscl NSCL NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnscl_clamp NSCL pdb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit gate loop
* NBIAS carries the 127 unit gates of the DAC (about 5 pF); a diode of their length would take
* 25 ns. The reference units sink from UNIT_SENSE, which is fed 8 uA for them and 2 uA for
* the sense diode. The sense diode's current, amplified 40 times, pulls NBIAS up against a
* fixed 80 uA pull-down, so NBIAS settles where the reference units carry 8 uA.
xunit_ref0 unit_ref_tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ the unit's width at a quarter of its length, four units' current
xunit_ref1 unit_ref_tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit_ref2 unit_ref_tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit_ref3 unit_ref_tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit_ref4 unit_ref_tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit_ref5 unit_ref_tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit_ref6 unit_ref_tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit_ref7 unit_ref_tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit_ref_cascode unit_sense NCAS unit_ref_tail VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=4 ad=2.436 as=2.436 pd=19.7 ps=19.7  $ as the DAC's cascodes
xsense_diode unit_sense unit_sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 uA, keeps UNIT_SENSE fast
xsense_copy0 sense_copy_mid unit_sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_copy1 sense_copy_mid unit_sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_copy2 sense_copy_mid unit_sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_copy3 sense_copy_mid unit_sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_copy4 sense_copy_mid unit_sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_copy5 sense_copy_mid unit_sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_copy6 sense_copy_mid unit_sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_copy7 sense_copy_mid unit_sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_copy8 sense_copy_mid unit_sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_copy9 sense_copy_mid unit_sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_copy_cascode pull_up_gate NCAS sense_copy_mid VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=2.175 as=2.175 pd=16.74 ps=16.74  $ holds the copies near the diode's drain voltage
xunit_sense_clamp unit_sense pdb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_up_diode0 pull_up_mid pull_up_gate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_up_diode_cascode0 pull_up_gate pcas pull_up_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_up_diode1 pull_up_mid pull_up_gate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_up_diode_cascode1 pull_up_gate pcas pull_up_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_up0 pull_up_out_mid pull_up_gate_in vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_up_cascode0 NBIAS pcas pull_up_out_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_up1 pull_up_out_mid pull_up_gate_in vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_up_cascode1 NBIAS pcas pull_up_out_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_up2 pull_up_out_mid pull_up_gate_in vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_up_cascode2 NBIAS pcas pull_up_out_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_up3 pull_up_out_mid pull_up_gate_in vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_up_cascode3 NBIAS pcas pull_up_out_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_up4 pull_up_out_mid pull_up_gate_in vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_up_cascode4 NBIAS pcas pull_up_out_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_up_clamp pull_up_gate pdb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pull-down, 80 uA, on the base's gate
xpull_down0 pull_down_mid NBASE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_down_cascode0 NBIAS NCAS pull_down_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_down1 pull_down_mid NBASE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_down_cascode1 NBIAS NCAS pull_down_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_down2 pull_down_mid NBASE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_down_cascode2 NBIAS NCAS pull_down_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_down3 pull_down_mid NBASE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_down_cascode3 NBIAS NCAS pull_down_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_down4 pull_down_mid NBASE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_down_cascode4 NBIAS NCAS pull_down_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_down5 pull_down_mid NBASE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_down_cascode5 NBIAS NCAS pull_down_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbias_clamp NBIAS pdb_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
cwire_nbias NBIAS VSS 20f
cwire_nbase NBASE VSS 20f
cwire_ncas NCAS VSS 20f
cwire_pgate pgate VSS 10f
.ends bias_open_loop

.control
set num_threads=1
op
ac dec 40 1e4 1e11
let loop = -v(gate)/v(gatein)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac crossover when mag=0 fall=1
meas ac phase_at_crossover find phase at=crossover
let margin = 180 + phase_at_crossover
let dc_gain_db = mag[0]
let crossover_mhz = crossover/1e6
echo loop_crossover_mhz = $&crossover_mhz
echo phase_margin_deg = $&margin
echo dc_gain_db = $&dc_gain_db
.endc
.end
