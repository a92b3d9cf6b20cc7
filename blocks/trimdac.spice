* trimdac: 7-bit binary current-steering trim DAC above a cascoded base current

* One LSB source. Instances are repeated, never given m=, so each draws its own mismatch.
* The cascode and steering are shared by a bit: the unit's L=16 mirror sets its matching.
.subckt trimdac_unit VSS NBIAS TAIL
xmirror TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ WL 6.7 um2 for 1.3% unit sigma
.ends trimdac_unit

* Non-inverting bit driver, SEL follows D
.subckt trimdac_driver VDD VSS D SEL SELB
xinvp SELB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn SELB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufp SEL SELB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbufn SEL SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trimdac_driver

.subckt trimdac VDD VSS NBIAS NCAS PDB D0 D1 D2 D3 D4 D5 D6 ITRIM

* base current, about 290 LSB
* The base is scaled from the bias diode (same L), not from the unit cells: it sets only
* the absolute frequency, and a short L keeps its gate off the settling-critical NBIAS load.
xbase base_tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=14.4 l=2 nf=3 ad=2.784 as=2.784 pd=20.36 ps=20.36  $ 73 uA at tt
xbase_cascode ITRIM NCAS base_tail VSS sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=12 ad=9.425 as=9.425 pd=68.77 ps=68.77  $ low Vgs, keeps the base tail near 0.3 V

* bit drivers
xdriver0 VDD VSS D0 sel0 selb0 trimdac_driver
xdriver1 VDD VSS D1 sel1 selb1 trimdac_driver
xdriver2 VDD VSS D2 sel2 selb2 trimdac_driver
xdriver3 VDD VSS D3 sel3 selb3 trimdac_driver
xdriver4 VDD VSS D4 sel4 selb4 trimdac_driver
xdriver5 VDD VSS D5 sel5 selb5 trimdac_driver
xdriver6 VDD VSS D6 sel6 selb6 trimdac_driver

* bit 0, 1 unit
xbit0_0 VSS NBIAS tail0 trimdac_unit
xcascode0 steer0 NCAS tail0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak inversion, small NCAS load
xout0 ITRIM sel0 steer0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ steer to ITRIM
xdump0 VDD selb0 steer0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ steer to VDD
xhold0 tail0 hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ supplies the channel charge at power-up

* bit 1, 2 units
xbit1_0 VSS NBIAS tail1 trimdac_unit
xbit1_1 VSS NBIAS tail1 trimdac_unit
xcascode1 steer1 NCAS tail1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ weak inversion, small NCAS load
xout1 ITRIM sel1 steer1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ steer to ITRIM
xdump1 VDD selb1 steer1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ steer to VDD
xhold1 tail1 hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ supplies the channel charge at power-up

* bit 2, 4 units
xbit2_0 VSS NBIAS tail2 trimdac_unit
xbit2_1 VSS NBIAS tail2 trimdac_unit
xbit2_2 VSS NBIAS tail2 trimdac_unit
xbit2_3 VSS NBIAS tail2 trimdac_unit
xcascode2 steer2 NCAS tail2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ weak inversion, small NCAS load
xout2 ITRIM sel2 steer2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ steer to ITRIM
xdump2 VDD selb2 steer2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ steer to VDD
xhold2 tail2 hold VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ supplies the channel charge at power-up

* bit 3, 8 units
xbit3_0 VSS NBIAS tail3 trimdac_unit
xbit3_1 VSS NBIAS tail3 trimdac_unit
xbit3_2 VSS NBIAS tail3 trimdac_unit
xbit3_3 VSS NBIAS tail3 trimdac_unit
xbit3_4 VSS NBIAS tail3 trimdac_unit
xbit3_5 VSS NBIAS tail3 trimdac_unit
xbit3_6 VSS NBIAS tail3 trimdac_unit
xbit3_7 VSS NBIAS tail3 trimdac_unit
xcascode3 steer3 NCAS tail3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ weak inversion, small NCAS load
xout3 ITRIM sel3 steer3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ steer to ITRIM
xdump3 VDD selb3 steer3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ steer to VDD
xhold3 tail3 hold VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ supplies the channel charge at power-up

* bit 4, 16 units
xbit4_0 VSS NBIAS tail4 trimdac_unit
xbit4_1 VSS NBIAS tail4 trimdac_unit
xbit4_2 VSS NBIAS tail4 trimdac_unit
xbit4_3 VSS NBIAS tail4 trimdac_unit
xbit4_4 VSS NBIAS tail4 trimdac_unit
xbit4_5 VSS NBIAS tail4 trimdac_unit
xbit4_6 VSS NBIAS tail4 trimdac_unit
xbit4_7 VSS NBIAS tail4 trimdac_unit
xbit4_8 VSS NBIAS tail4 trimdac_unit
xbit4_9 VSS NBIAS tail4 trimdac_unit
xbit4_10 VSS NBIAS tail4 trimdac_unit
xbit4_11 VSS NBIAS tail4 trimdac_unit
xbit4_12 VSS NBIAS tail4 trimdac_unit
xbit4_13 VSS NBIAS tail4 trimdac_unit
xbit4_14 VSS NBIAS tail4 trimdac_unit
xbit4_15 VSS NBIAS tail4 trimdac_unit
xcascode4 steer4 NCAS tail4 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ weak inversion, small NCAS load
xout4 ITRIM sel4 steer4 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ steer to ITRIM
xdump4 VDD selb4 steer4 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ steer to VDD
xhold4 tail4 hold VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ supplies the channel charge at power-up

* bit 5, 32 units
xbit5_0 VSS NBIAS tail5 trimdac_unit
xbit5_1 VSS NBIAS tail5 trimdac_unit
xbit5_2 VSS NBIAS tail5 trimdac_unit
xbit5_3 VSS NBIAS tail5 trimdac_unit
xbit5_4 VSS NBIAS tail5 trimdac_unit
xbit5_5 VSS NBIAS tail5 trimdac_unit
xbit5_6 VSS NBIAS tail5 trimdac_unit
xbit5_7 VSS NBIAS tail5 trimdac_unit
xbit5_8 VSS NBIAS tail5 trimdac_unit
xbit5_9 VSS NBIAS tail5 trimdac_unit
xbit5_10 VSS NBIAS tail5 trimdac_unit
xbit5_11 VSS NBIAS tail5 trimdac_unit
xbit5_12 VSS NBIAS tail5 trimdac_unit
xbit5_13 VSS NBIAS tail5 trimdac_unit
xbit5_14 VSS NBIAS tail5 trimdac_unit
xbit5_15 VSS NBIAS tail5 trimdac_unit
xbit5_16 VSS NBIAS tail5 trimdac_unit
xbit5_17 VSS NBIAS tail5 trimdac_unit
xbit5_18 VSS NBIAS tail5 trimdac_unit
xbit5_19 VSS NBIAS tail5 trimdac_unit
xbit5_20 VSS NBIAS tail5 trimdac_unit
xbit5_21 VSS NBIAS tail5 trimdac_unit
xbit5_22 VSS NBIAS tail5 trimdac_unit
xbit5_23 VSS NBIAS tail5 trimdac_unit
xbit5_24 VSS NBIAS tail5 trimdac_unit
xbit5_25 VSS NBIAS tail5 trimdac_unit
xbit5_26 VSS NBIAS tail5 trimdac_unit
xbit5_27 VSS NBIAS tail5 trimdac_unit
xbit5_28 VSS NBIAS tail5 trimdac_unit
xbit5_29 VSS NBIAS tail5 trimdac_unit
xbit5_30 VSS NBIAS tail5 trimdac_unit
xbit5_31 VSS NBIAS tail5 trimdac_unit
xcascode5 steer5 NCAS tail5 VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=4 ad=2.436 as=2.436 pd=18.25 ps=18.25  $ weak inversion, small NCAS load
xout5 ITRIM sel5 steer5 VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=4 ad=2.436 as=2.436 pd=18.25 ps=18.25  $ steer to ITRIM
xdump5 VDD selb5 steer5 VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=4 ad=2.436 as=2.436 pd=18.25 ps=18.25  $ steer to VDD
xhold5 tail5 hold VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=4 ad=2.436 as=2.436 pd=18.25 ps=18.25  $ supplies the channel charge at power-up

* bit 6, 64 units
xbit6_0 VSS NBIAS tail6 trimdac_unit
xbit6_1 VSS NBIAS tail6 trimdac_unit
xbit6_2 VSS NBIAS tail6 trimdac_unit
xbit6_3 VSS NBIAS tail6 trimdac_unit
xbit6_4 VSS NBIAS tail6 trimdac_unit
xbit6_5 VSS NBIAS tail6 trimdac_unit
xbit6_6 VSS NBIAS tail6 trimdac_unit
xbit6_7 VSS NBIAS tail6 trimdac_unit
xbit6_8 VSS NBIAS tail6 trimdac_unit
xbit6_9 VSS NBIAS tail6 trimdac_unit
xbit6_10 VSS NBIAS tail6 trimdac_unit
xbit6_11 VSS NBIAS tail6 trimdac_unit
xbit6_12 VSS NBIAS tail6 trimdac_unit
xbit6_13 VSS NBIAS tail6 trimdac_unit
xbit6_14 VSS NBIAS tail6 trimdac_unit
xbit6_15 VSS NBIAS tail6 trimdac_unit
xbit6_16 VSS NBIAS tail6 trimdac_unit
xbit6_17 VSS NBIAS tail6 trimdac_unit
xbit6_18 VSS NBIAS tail6 trimdac_unit
xbit6_19 VSS NBIAS tail6 trimdac_unit
xbit6_20 VSS NBIAS tail6 trimdac_unit
xbit6_21 VSS NBIAS tail6 trimdac_unit
xbit6_22 VSS NBIAS tail6 trimdac_unit
xbit6_23 VSS NBIAS tail6 trimdac_unit
xbit6_24 VSS NBIAS tail6 trimdac_unit
xbit6_25 VSS NBIAS tail6 trimdac_unit
xbit6_26 VSS NBIAS tail6 trimdac_unit
xbit6_27 VSS NBIAS tail6 trimdac_unit
xbit6_28 VSS NBIAS tail6 trimdac_unit
xbit6_29 VSS NBIAS tail6 trimdac_unit
xbit6_30 VSS NBIAS tail6 trimdac_unit
xbit6_31 VSS NBIAS tail6 trimdac_unit
xbit6_32 VSS NBIAS tail6 trimdac_unit
xbit6_33 VSS NBIAS tail6 trimdac_unit
xbit6_34 VSS NBIAS tail6 trimdac_unit
xbit6_35 VSS NBIAS tail6 trimdac_unit
xbit6_36 VSS NBIAS tail6 trimdac_unit
xbit6_37 VSS NBIAS tail6 trimdac_unit
xbit6_38 VSS NBIAS tail6 trimdac_unit
xbit6_39 VSS NBIAS tail6 trimdac_unit
xbit6_40 VSS NBIAS tail6 trimdac_unit
xbit6_41 VSS NBIAS tail6 trimdac_unit
xbit6_42 VSS NBIAS tail6 trimdac_unit
xbit6_43 VSS NBIAS tail6 trimdac_unit
xbit6_44 VSS NBIAS tail6 trimdac_unit
xbit6_45 VSS NBIAS tail6 trimdac_unit
xbit6_46 VSS NBIAS tail6 trimdac_unit
xbit6_47 VSS NBIAS tail6 trimdac_unit
xbit6_48 VSS NBIAS tail6 trimdac_unit
xbit6_49 VSS NBIAS tail6 trimdac_unit
xbit6_50 VSS NBIAS tail6 trimdac_unit
xbit6_51 VSS NBIAS tail6 trimdac_unit
xbit6_52 VSS NBIAS tail6 trimdac_unit
xbit6_53 VSS NBIAS tail6 trimdac_unit
xbit6_54 VSS NBIAS tail6 trimdac_unit
xbit6_55 VSS NBIAS tail6 trimdac_unit
xbit6_56 VSS NBIAS tail6 trimdac_unit
xbit6_57 VSS NBIAS tail6 trimdac_unit
xbit6_58 VSS NBIAS tail6 trimdac_unit
xbit6_59 VSS NBIAS tail6 trimdac_unit
xbit6_60 VSS NBIAS tail6 trimdac_unit
xbit6_61 VSS NBIAS tail6 trimdac_unit
xbit6_62 VSS NBIAS tail6 trimdac_unit
xbit6_63 VSS NBIAS tail6 trimdac_unit
xcascode6 steer6 NCAS tail6 VSS sky130_fd_pr__nfet_01v8 w=26.88 l=0.5 nf=8 ad=4.3848 as=4.3848 pd=32.85 ps=32.85  $ weak inversion, small NCAS load
xout6 ITRIM sel6 steer6 VSS sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=8 ad=4.3848 as=4.3848 pd=32.85 ps=32.85  $ steer to ITRIM
xdump6 VDD selb6 steer6 VSS sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=8 ad=4.3848 as=4.3848 pd=32.85 ps=32.85  $ steer to VDD
xhold6 tail6 hold VSS VSS sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=8 ad=4.3848 as=4.3848 pd=32.85 ps=32.85  $ supplies the channel charge at power-up

* tail hold after PDB rises
* The long mirror gates draw their channel charge partly through the drain. With the
* tail floating this pumps it far above NCAS, and 0.25 uA then takes tens of ns to pull
* it back, so the tails are held at VSS until NBIAS is up.
xhold_r PDB hold_delay VSS sky130_fd_pr__res_high_po_0p35 l=20
xhold_c hold_delay VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xhold_reset hold_delay pd_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_inv_p hold hold_delay VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_inv_n hold hold_delay VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* local power-down clamps at the far end of NBIAS and NCAS
xpd_inv_p pd_n PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd_inv_n pd_n PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_nbias NBIAS pd_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_ncas NCAS pd_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
cwire_nbias NBIAS VSS 20f
cwire_ncas NCAS VSS 20f
cwire_itrim ITRIM VSS 20f
.ends trimdac
