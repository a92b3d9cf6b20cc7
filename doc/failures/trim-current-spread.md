# ITRIM spread 0.55 to 2 times over corners

On the ITRIM bench (`signoff sim benches/blocks/blocks.toml itrim`, schematic) the previous bias gave 67.2 / 97.6 uA at codes 0 / 127 at tt, 38.0 / 54.4 at ss_cold and 137.8 / 203.2 at ff_hot. An operating point of the same deck showed where: the 1 x copy of IREF carried 14.7 uA at tt, 10.7 at ss_cold and 23.0 at ff_hot, because the input diode (L=0.15) sat at 0.6 V and its copy at 0.9 V; the NBIAS diode (207/2) then copied into units of 0.42/16, whose threshold moves by a different amount over corners; the PMOS mirror (L=0.15) added its own drain-voltage errors, so ff_hot at 1.62 V read 81 uA against 138 uA at 1.98 V.

Fix: every ratio is now a copy of identical fingers at one drain voltage. The pin diode and its copies are low-voltage cascoded on NCAS, the PMOS mirror on PCAS, the base diode and the 15 base fingers share one geometry and the NCAS cascode, and the unit gate is set by a loop on reference devices of the units' width and current density.

| Corner | code 0 (uA) | code 127 (uA) |
|---|---|---|
| tt | 74.9 | 106.5 |
| ss_cold | 73.2 | 104.7 |
| ff_hot | 77.4 | 109.1 |
| ss_hot | 73.7 | 103.7 |
| ff_cold | 76.4 | 108.6 |
| ff_hot_low_supply | 74.1 | 104.5 |
| ss_cold_passives_low | 73.2 | 104.7 |
| ff_hot_passives_high | 77.4 | 109.1 |

The worst deviations are -2.6% and +3.3%. About half of them is the bench's 1 Mohm source resistance on IREF: (VDD - V(IREF)) / 1 Mohm adds 1.1 uA at tt, 0.9 uA at ss_cold and 1.3 uA at ff_hot to the 10 uA.
