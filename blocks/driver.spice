* diegate driver: tapered CML chain and NMOS push-pull output into the 100 ohm antenna

* Drive unit, the same devices as the ring's carrier tail unit and the bias's NDRV
* reference. The switch sits above the tail, so the tail's gate stays on NDRV.
.subckt driver_unit DRAIN EN NDRV VSS
XSWITCH DRAIN EN MID VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL MID NDRV VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* four drive units
.subckt driver_unit4 DRAIN EN NDRV VSS
XUNIT1 DRAIN EN NDRV VSS driver_unit
XUNIT2 DRAIN EN NDRV VSS driver_unit
XUNIT3 DRAIN EN NDRV VSS driver_unit
XUNIT4 DRAIN EN NDRV VSS driver_unit
.ends

* Kick compensator: gate on NDRV, channel on a node that falls as a group of units
* turns on. It takes back the charge that the units' tail gates give to NDRV when
* their drains rise, so the ON edge moves NDRV less; one serves five to eight units.
.subckt driver_kick NODE NDRV VSS
XCAP NODE NDRV NODE VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt driver VDD VSS SP SN ON DRV PDB NDRV OUTP OUTN

* Enables. ENT runs stages 1 and 2 whenever ON and PDB are high, so the tap sees the
* same load in trim mode as in a pulse. ENO runs stage 3 and the output sink only with DRV
* as well: with stage 3 idle both follower gates sit at VDD, the outputs float up
* together and carry no current, so trim mode and ON low need no output switch.
* ON reaches stages 1 and 2 in two gates and stage 3 and the sink in four, close to
* the core's own delay, so the driver starts and stops with the carrier.
XENTBP1 ENTB ON VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ small pin load
XENTBP2 ENTB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XENTBN1 ENTB ON ENTBM VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XENTBN2 ENTBM PDB VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XENTP ENT ENTB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87  $ 21 switches and the ENO gate
XENTN ENT ENTB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDRVBP DRVB DRV VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRVBN DRVB DRV VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRVIP DRVI DRVB VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDRVIN DRVI DRVB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XENOBP1 ENOB ENT VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XENOBP2 ENOB DRVI VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XENOBN1 ENOB ENT ENOBM VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=2.18 as=2.18 pd=15.87 ps=15.87
XENOBN2 ENOBM DRVI VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=2.18 as=2.18 pd=15.87 ps=15.87
XENOP ENO ENOB VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45  $ 92 switches
XENON ENO ENOB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
* late copies of the enables for the kick compensators
XENTLP ENTL ENT VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XENTLN ENTL ENT VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XENOLP ENOL ENO VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XENOLN ENOL ENO VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Kick compensators, two thirds on the early complement and a third on the late one,
* which brackets the units' own timing; 4 for the 21 ENT units, 12 for the 92 ENO units.
XKICKT1 ENTB NDRV VSS driver_kick
XKICKT2 ENTB NDRV VSS driver_kick
XKICKT3 ENTB NDRV VSS driver_kick
XKICKT4 ENTL NDRV VSS driver_kick
XKICKO1 ENOB NDRV VSS driver_kick
XKICKO2 ENOB NDRV VSS driver_kick
XKICKO3 ENOB NDRV VSS driver_kick
XKICKO4 ENOB NDRV VSS driver_kick
XKICKO5 ENOB NDRV VSS driver_kick
XKICKO6 ENOB NDRV VSS driver_kick
XKICKO7 ENOB NDRV VSS driver_kick
XKICKO8 ENOB NDRV VSS driver_kick
XKICKO9 ENOL NDRV VSS driver_kick
XKICKO10 ENOL NDRV VSS driver_kick
XKICKO11 ENOL NDRV VSS driver_kick
XKICKO12 ENOL NDRV VSS driver_kick

* Stage 1: 0.66 mA at tt into 800 ohm, about 0.5 V. A 12 um LVT pair gives a gain of
* about 2 at 4.5 GHz; at 4 um it was 1.2 and the chain lost the swing at ss 85 C.
* Each side has its own tail, with a MIM capacitor between the two sources: the stage
* passes the carrier but not the DC difference at SP/SN, which under mismatch can exceed
* the carrier there, since the offsets of the ring's carrier path add up. The capacitor
* takes up the difference within about 1 ns of ON.
XPAIR1P S1N SP TAIL1P VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87
XPAIR1N S1P SN TAIL1N VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87
XLOAD1P VDD S1P VSS sky130_fd_pr__res_high_po_1p41 l=2.27
XLOAD1N VDD S1N VSS sky130_fd_pr__res_high_po_1p41 l=2.27
XTAIL1A TAIL1P ENT NDRV VSS driver_unit4
XTAIL1B TAIL1N ENT NDRV VSS driver_unit4
* source capacitor, about 0.29 pF
XSOURCE1 TAIL1P TAIL1N sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* Shorts the capacitor while ENT is low, so that each pulse starts from the same state
* whatever the last symbol's offset was.
XSHORT1 TAIL1P ENT TAIL1N VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Stage 2: 1.07 mA into 500 ohm. With 8 units stage 3 no longer steered fully and the
* settled swing at ss 85 C fell by 7%.
XPAIR2P S2N S1P TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=3 ad=3.09 as=3.09 pd=22.49 ps=22.49
XPAIR2N S2P S1N TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=3 ad=3.09 as=3.09 pd=22.49 ps=22.49
XLOAD2P VDD S2P VSS sky130_fd_pr__res_high_po_2p85 l=3.1
XLOAD2N VDD S2N VSS sky130_fd_pr__res_high_po_2p85 l=3.1
XTAIL2A TAIL2 ENT NDRV VSS driver_unit4
XTAIL2B TAIL2 ENT NDRV VSS driver_unit4
XTAIL2C TAIL2 ENT NDRV VSS driver_unit4
XTAIL2D TAIL2 ENT NDRV VSS driver_unit

* Stage 3: 32 units, about 2.6 mA into 300 ohm, about 0.75 V on the output gates, on one
* tail per side with a capacitor between the sources as in stage 1, so that the offsets
* of stages 1 and 2 and the duty error of their limited carrier leave no DC difference on
* the output gates. The low load keeps the follower gates' top near VDD at 4.5 GHz,
* which sets the headroom at 1.62 V.
XPAIR3P S3N S2P TAIL3P VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 nf=6 ad=5.08 as=5.08 pd=37.03 ps=37.03
XPAIR3N S3P S2N TAIL3N VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 nf=6 ad=5.08 as=5.08 pd=37.03 ps=37.03
XLOAD3P VDD S3P VSS sky130_fd_pr__res_high_po_5p73 l=4
XLOAD3N VDD S3N VSS sky130_fd_pr__res_high_po_5p73 l=4
XTAIL3A TAIL3P ENO NDRV VSS driver_unit4
XTAIL3B TAIL3P ENO NDRV VSS driver_unit4
XTAIL3C TAIL3P ENO NDRV VSS driver_unit4
XTAIL3D TAIL3P ENO NDRV VSS driver_unit4
XTAIL3E TAIL3N ENO NDRV VSS driver_unit4
XTAIL3F TAIL3N ENO NDRV VSS driver_unit4
XTAIL3G TAIL3N ENO NDRV VSS driver_unit4
XTAIL3H TAIL3N ENO NDRV VSS driver_unit4
* source capacitor, about 0.97 pF against this stage's larger gm
XSOURCE3 TAIL3P TAIL3N sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* shorts the capacitor while ENO is low
XSHORT3 TAIL3P ENO TAIL3N VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output. Each follower pulls its output up from S3 of its own phase and each pull-down
* pulls it down from the other phase, so the sink's current is steered through the
* antenna. Followers sit in isolated p-wells in deep n-well with body on source.
* They have no series switch: a 160 um one cost 36 mV at ss_cold and 0.9 pC of gate
* charge a pulse, and the followers are in series with the sink's units, which are
* off with ON, DRV or PDB low.
XFOLLOWERP VDD S3P OUTP OUTP sky130_fd_pr__nfet_01v8_lvt W=80 L=0.15 nf=16 ad=12.32 as=12.32 pd=89.93 ps=89.93  $ 3 mA at about 0.8 V gate-source at ss
XFOLLOWERN VDD S3N OUTN OUTN sky130_fd_pr__nfet_01v8_lvt W=80 L=0.15 nf=16 ad=12.32 as=12.32 pd=89.93 ps=89.93
XPULLDOWNP OUTP S3N SINK VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 nf=6 ad=5.08 as=5.08 pd=37.03 ps=37.03  $ 20 um left the sink deeper in triode
XPULLDOWNN OUTN S3P SINK VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 nf=6 ad=5.08 as=5.08 pd=37.03 ps=37.03
* Sink: 4.9 mA at tt, 60 units, for 300 mV at ss_cold and 250 mV at ss 85 C
XSINKA SINK ENO NDRV VSS driver_unit4
XSINKB SINK ENO NDRV VSS driver_unit4
XSINKC SINK ENO NDRV VSS driver_unit4
XSINKD SINK ENO NDRV VSS driver_unit4
XSINKE SINK ENO NDRV VSS driver_unit4
XSINKF SINK ENO NDRV VSS driver_unit4
XSINKG SINK ENO NDRV VSS driver_unit4
XSINKH SINK ENO NDRV VSS driver_unit4
XSINKI SINK ENO NDRV VSS driver_unit4
XSINKJ SINK ENO NDRV VSS driver_unit4
XSINKK SINK ENO NDRV VSS driver_unit4
XSINKL SINK ENO NDRV VSS driver_unit4
XSINKM SINK ENO NDRV VSS driver_unit4
XSINKN SINK ENO NDRV VSS driver_unit4
XSINKO SINK ENO NDRV VSS driver_unit4

* wire and well loads, estimated
CWIRES1P S1P VSS 2f
CWIRES1N S1N VSS 2f
CWIRETAIL1P TAIL1P VSS 1f
CWIRETAIL1N TAIL1N VSS 1f
CWIRES2P S2P VSS 2f
CWIRES2N S2N VSS 2f
CWIRETAIL2 TAIL2 VSS 2f
CWIRES3P S3P VSS 4f
CWIRES3N S3N VSS 4f
CWIRETAIL3P TAIL3P VSS 1f
CWIRETAIL3N TAIL3N VSS 1f
CWIRESINK SINK VSS 4f
CWELLP OUTP VDD 20f
CWELLN OUTN VDD 20f
CWIREOUTP OUTP VSS 10f
CWIREOUTN OUTN VSS 10f
CWIREENT ENT VSS 10f
CWIREENO ENO VSS 20f
.ends
