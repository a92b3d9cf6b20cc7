* diegate macro top: wires the leaf blocks, supply branches and decoupling
.include bias.spice
.include trimdac.spice
.include core.spice
.include driver.spice
.include prescaler.spice
.include headers.spice

.subckt diegate VDD VSS IREF PDB ON DRV INV PEN D0 D1 D2 D3 D4 D5 D6 OUTP OUTN DIV
XBIAS VDD VSS IREF PDB NBIAS NCAS NSCL NDRV bias
XTRIMDAC VDD VSS NBIAS NCAS PDB D0 D1 D2 D3 D4 D5 D6 ITRIM trimdac
XCORE VDDCORE VSS ITRIM NDRV ON INV SP SN CP CN core
XDRIVER VDDDRIVER VSS SP SN ON DRV PDB NDRV OUTP OUTN driver
XPRESCALER VDD VSS CP CN PEN NSCL DIV prescaler

* separate supply branches, so the driver's current does not move the ring's supply
RWIRECORE VDD VDDCOREIN 0.3
RWIREDRIVER VDD VDDDRIVERIN 0.3

* power-down headers on both branches
XHEADERS VDD VSS PDB VDDCOREIN VDDDRIVERIN VDDCORE VDDDRIVER headers

* MIM decoupling, about 1.8 pF a plate
XDECAPCORE1 VDDCORE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XDECAPCORE2 VDDCORE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XDECAPDRIVER1 VDDDRIVER VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XDECAPDRIVER2 VDDDRIVER VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* wire loads, estimated
CWIRESP SP VSS 8f
CWIRESN SN VSS 8f
CWIRECP CP VSS 10f
CWIRECN CN VSS 10f
CWIREITRIM ITRIM VSS 20f
.ends
