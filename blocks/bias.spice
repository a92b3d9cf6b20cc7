* bias: NMOS cascode bias from IREF for trimdac, with the SCL tail bias and the carrier path's NDRV

.subckt bias VDD VSS IREF PDB NBIAS NCAS NSCL NDRV

* power-down control
xpdb_inv_p pdb_n PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xpdb_inv_n pdb_n PDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input diode
* In power-down the pin is pulled to VDD rather than to VSS. At power-up it discharges
* through the diode from above, far quicker than 10 uA could charge the pin capacitance.
xiref_pullup IREF PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin IREF IREF in_source VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45  $ weak inversion, small pin load
xin_switch in_source PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xmirror pgate IREF mirror_source VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45  $ 1 x IREF
xmirror_switch mirror_source PDB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45

* PMOS mirror
* Every PMOS source sits on one switched rail, so the switch drop is common to all ratios.
* In power-down PGATE is held at VSS, not VDD. At power-up it charges from below through
* the diode, far quicker than 10 uA could discharge the PMOS gates.
xrail_switch vdd_mirror pdb_n VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=59.45 as=59.45 pd=421.9 ps=421.9  $ long L for standby leakage
xpgate_clamp pgate pdb_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiode pgate pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ short L keeps PGATE fast

* NBIAS diode, 80 x IREF
* 80 x rather than 20 x: NBIAS carries 4.8 pF of matched DAC gates besides this diode,
* and only this current settles it to 0.2% within 20 ns.
xpnbias NBIAS pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=136 l=0.15 nf=32 ad=20.34 as=20.34 pd=149.8 ps=149.8  $ 80 x pdiode
xnbias NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=207 l=2 nf=36 ad=30.85 as=30.85 pd=223.5 ps=223.5  $ same L as the DAC base
xnbias_clamp NBIAS pdb_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NCAS diode, 10 x IREF
xpncas NCAS pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=17 l=0.15 nf=4 ad=3.081 as=3.081 pd=22.7 ps=22.7
xncas NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07  $ unit tail near 0.33 V
xncas_clamp NCAS pdb_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NSCL diode, SCL tail replica at a quarter of its width
xpnscl NSCL pgate vdd_mirror VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xnscl NSCL NSCL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnscl_clamp NSCL pdb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NDRV, the carrier path's tail reference
* A kit poly resistor of the loads' kind feeds the diode, so a tail's current times a
* poly load holds over the resistor corners; the stage swings follow VDD - VGS.
* The drive unit is a switch nfet_01v8 W=1 L=0.15 above a tail nfet_01v8 W=2 L=0.15 on
* NDRV: 81, 64 and 100 uA at tt, ss_cold and ff_hot with 0.35 V on its drain, 20 to 25%
* less at 0.2 V. The diode is half a unit, 2.0 pJ of a 25 ns PDB window at tt with the
* driver's 112 units and the core's 14 on NDRV. Their gates and the core's 0.29 pF MIM
* are NDRV's decoupling: each pF more costs 1.7 pJ a pulse to charge from 0 V.
xdrive_switch drive_top pdb_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long L: at 0.15 it leaked 95 nA at ff_hot
xrdrive drive_top NDRV VSS sky130_fd_pr__res_high_po_1p41 l=78
xdrive_series NDRV PDB drive_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrive_diode drive_mid NDRV VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndrv_clamp NDRV pdb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
cwire_nbias NBIAS VSS 20f
cwire_ncas NCAS VSS 20f
cwire_pgate pgate VSS 10f
cwire_ndrv NDRV VSS 20f
.ends bias
