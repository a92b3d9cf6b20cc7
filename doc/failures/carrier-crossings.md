# The carrier lost at typical process on 1.62 V and at the passive crossings

The whole macro emitted its carrier at tt 1.8 V on the macro bench, but a pulse keyed from the powered operating point lost it at tt on 1.62 V (0, 27 and 85 C), at ff 1.98 V 85 C with the resistors and capacitors high, and at ss 1.8 V 27 C with them low. No bench ran typical process at the low supply, and at the passive crossings only the ring and the prescaler had been run.

## Seen

Carrier bench (`signoff/carrier.toml`, whole macro on transistors, schematic), carrier cycles at the antenna, settled pulse / pulse 20 ns after PDB rises, with the CMOS converter, swap and taper:

| Corner | Code 0 | Code 127 |
|---|---|---|
| tt 1.8 V 27 C | 7 / 0 | 2.5 / 5.5 |
| tt 1.62 V 0 C | 1 / 0 | 0.5 / 0 |
| tt 1.62 V 27 C | 4 / 0 | 1 / 0 |
| tt 1.62 V 85 C | 6.5 / 0 | 0.5 / 1.5 |
| ff 1.98 V 85 C, passives high | 1 / 7 | 0.5 / 0.5 |
| ss 1.8 V 27 C, passives low | 3.5 / 0 | 1.5 / 0 |

At tt 1.8 V and code 127 the ring ran through the whole window while RP stayed high for most of it.

## Cause

The converter turned the ring's CML tap into CMOS through an AC-coupled gate resting at an inverter replica's threshold, after two pairs whose swing was ITRIM times a poly resistor. Its duty therefore rested on the threshold against the coupled level and on a swing that follows supply, process, the resistor corner and the code, and every CMOS stage after it (the swap's gates at mid-supply, the six-stage taper) narrowed a short phase further until it was dropped.

## Fix

The carrier stays current-mode from the ring to the antenna, as the architecture's Carrier path section describes: CML taps with gain on kit poly loads, two gain stages to RP/RN near VDD, the swap's transmission gates on those CML levels, and in the driver a tapered CML chain into an NMOS push-pull output. Every tail of the path is a drive unit on NDRV, a current from a poly resistor of the loads' kind, so a stage's swing holds over the resistor corners and does not follow the code. The converter is gone.

The same bench with the current-mode path is tabled in `doc/crossings.md` (Whole macro). Every settled pulse now carries the ring's carrier at the ring's own frequency, 1781 to 7015 MHz over these cases, so a count below 8 is a ring too slow for its code, not a lost cycle (the trim range and ITRIM's spread in `signoff/pending`). The pulses 20 ns after PDB still carry almost nothing where the ring has not started: the ring's tail reference is still charging when ON rises (row bias_startup).
