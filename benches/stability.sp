* diegate stability: phase margin of the ring's swing-replica loop, codes 0 and 127, ON high and low
.include ../blocks/bias.spice
.include ../blocks/trimdac.spice
.include ../blocks/headers.spice
.include ../blocks/ring.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 iref=10u

* trim code and its bits; ON high (1) or low (0)
.param code=0 on=1
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}
.param bit6={floor(code/64)-2*floor(code/128)}

* supplies through 0.5 ohm each
VSUPPLY SUPPLY 0 {vdd}
RVDD SUPPLY VDD 0.5
RVSS VSS 0 0.5

* the microcontroller's logic supply, apart from the macro's
VLOGIC LOGIC 0 {vdd}

* PDB high, reference current and its pin load
VHIGHIN HIGHIN 0 {vdd}
IREF VDD IREF {iref}
CIREF IREF 0 200f
VD0IN D0IN 0 {vdd*bit0}
VD1IN D1IN 0 {vdd*bit1}
VD2IN D2IN 0 {vdd*bit2}
VD3IN D3IN 0 {vdd*bit3}
VD4IN D4IN 0 {vdd*bit4}
VD5IN D5IN 0 {vdd*bit5}
VD6IN D6IN 0 {vdd*bit6}
VONIN ONIN 0 {vdd*on}
VONBIN ONBIN 0 {vdd*(1-on)}

* logic pins through buf_2 cells on the logic supply
XBPDB HIGHIN 0 0 LOGIC LOGIC PDB sky130_fd_sc_hd__buf_2
XBD0 D0IN 0 0 LOGIC LOGIC D0 sky130_fd_sc_hd__buf_2
XBD1 D1IN 0 0 LOGIC LOGIC D1 sky130_fd_sc_hd__buf_2
XBD2 D2IN 0 0 LOGIC LOGIC D2 sky130_fd_sc_hd__buf_2
XBD3 D3IN 0 0 LOGIC LOGIC D3 sky130_fd_sc_hd__buf_2
XBD4 D4IN 0 0 LOGIC LOGIC D4 sky130_fd_sc_hd__buf_2
XBD5 D5IN 0 0 LOGIC LOGIC D5 sky130_fd_sc_hd__buf_2
XBD6 D6IN 0 0 LOGIC LOGIC D6 sky130_fd_sc_hd__buf_2
* The ring's ON buffers are not a subcircuit of their own, so buf_2 cells drive ONI and
* ONB with the same static levels; at DC and in .ac only those levels matter.
XBONI ONIN 0 0 LOGIC LOGIC ONI sky130_fd_sc_hd__buf_2
XBONB ONBIN 0 0 LOGIC LOGIC ONB sky130_fd_sc_hd__buf_2

* bias, trim DAC, headers and core supply branch, wired as in the macro top
XBIAS VDD VSS IREF PDB NBIAS NCAS NSCL NDRV bias
XTRIMDAC VDD VSS NBIAS NCAS PDB D0 D1 D2 D3 D4 D5 D6 ITRIM trimdac
RWIRECORE VDD VDDCOREIN 0.3
RWIREDRIVER VDD VDDDRIVERIN 0.3
XHEADERS VDD VSS PDB VDDCOREIN VDDDRIVERIN VDDCORE VDDDRIVER headers
XDECAPCORE1 VDDCORE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XDECAPCORE2 VDDCORE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
CWIREITRIM ITRIM VSS 20f

* Replica loop, broken between the amplifier's output (VBPDRIVE) and VBP. Tian's
* method: a series voltage and a shunt current injection, one at a time, both bench parts.
XRINGBIAS VDDCORE VSS ITRIM ONB NTAIL VBP VREP VBPDRIVE ring_bias
VPROBE VBP VBPDRIVE DC 0 AC 0
IPROBE 0 VBP DC 0 AC 0

* VBP's real load: both stages, wired as in the ring, with the taps on the ring's nodes.
* The clock buffer and the carrier's gain stages hang on NTAIL, NDRV and the taps only,
* so they are left out.
XSTAGEA VDDCORE VSS BN BP ONI ONB VBP NTAIL VREP AP AN ring_stage
XSTAGEB VDDCORE VSS AP AN ONI ONB VBP NTAIL VREP BP BN ring_stage
XTAPA VDDCORE VSS AP AN ONI NDRV CLOCKP CLOCKN ring_tap
XTAPB VDDCORE VSS BP BN ONI NDRV TAPP TAPN ring_tap
* the ring's wire loads
CWIRENTAIL NTAIL VSS 20f
CWIREVBP VBP VSS 20f
CWIREONB ONB VSS 5f
CWIREONI ONI VSS 8f
CWIREVREP VREP VSS 10f
* clock buffer and gain stage inputs with their wires, estimated
CCLOCKP CLOCKP VSS 10f
CCLOCKN CLOCKN VSS 10f
CTAPP TAPP VSS 13f
CTAPN TAPN VSS 13f

* Loop gain T from the two injections (Tian, as combined by Middlebrook):
* Tv = -v(VBPDRIVE)/v(VBP) under the voltage, Ti = i_amp/i_load under the current,
* T = (Tv Ti - 1)/(Tv + Ti + 2). T is positive at DC for negative feedback, and the
* margin is 180 deg plus its continuous phase at |T| = 1.
.control
set num_threads=1
set cases = ( code0 code127 code0_on_low code127_on_low )
set codes = ( 0 127 0 127 )
set ons = ( 1 1 0 0 )
set failed = 0
set worst = 1e9
set worst_ugf = 0
set index = 1
repeat 4
  set name = $cases[$index]
  set code = $codes[$index]
  set on = $ons[$index]
  alterparam code = $code
  alterparam on = $on
  reset
  op
  let vbp_op = v(vbp)
  echo "vbp_{$name}_v = $&vbp_op"
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 10k 10g
  let vdrive = v(vbpdrive)
  let vload = v(vbp)
  set voltage_plot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 10k 10g
  let iamp = i(vprobe)
  let tv = -{$voltage_plot}.vdrive/{$voltage_plot}.vload
  let ti = iamp/(1 - iamp)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop)*180/pi
  let dc_gain_db = loop_db[0]
  let dc_phase_deg = loop_deg[0]
* a failed meas keeps its old value, so both are preset
  let ugf = -1
  let phase_ugf = 1e9
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_ugf find loop_deg at=ugf
  let margin = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  set case_failed = 0
  if ugf < 0
    echo "Error: $name: the loop gain does not cross 0 dB"
    set case_failed = 1
  end
  if abs(dc_phase_deg) > 10
    echo "Error: $name: the loop gain's phase at DC is $&dc_phase_deg deg, not 0"
    set case_failed = 1
  end
  if phase_ugf > 1e8
    echo "Error: $name: no phase at the unity-gain frequency"
    set case_failed = 1
  end
  if $case_failed = 0
    echo "dc_loop_gain_{$name}_db = $&dc_gain_db"
    echo "unity_gain_{$name}_mhz = $&ugf_mhz"
    echo "phase_margin_{$name}_deg = $&margin"
    if margin < $worst
      set worst = $&margin
      set worst_ugf = $&ugf_mhz
    end
  else
    set failed = 1
  end
  let index = $index + 1
  set index = $&index
end
if $failed = 0
  echo "phase_margin_deg = $worst"
  echo "unity_gain_mhz = $worst_ugf"
else
  echo "Error: a case failed, so phase_margin_deg is not printed"
end
.endc
.end
