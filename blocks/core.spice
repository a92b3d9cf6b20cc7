* diegate core: ring and polarity swap, the drawn block
.include ring.spice
.include swap.spice

.subckt core VDD VSS ITRIM NDRV ON INV SP SN CP CN
XRING VDD VSS ITRIM NDRV ON RP RN CP CN ring
XSWAP VDD VSS RP RN INV ON SP SN swap
* wire loads, estimated
CWIRERP RP VSS 4f
CWIRERN RN VSS 4f
.ends
