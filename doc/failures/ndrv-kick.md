# The ON edge kicks NDRV

NDRV carries the gates of 126 drive units: 112 in the driver and 14 in the core's carrier stages, for which the driver's bench hangs 16. Each unit's switch sits above its tail, so while ON is low the tail pulls its own drain to VSS, and when the switch closes the drain rises to 0.2 to 0.6 V. The tail leaves triode for saturation and its gate gives 0.15 to 0.37 fC back to NDRV (single-unit runs, rising with the drain voltage and from ss to ff). With about 0.45 pF on NDRV, all of it unit gates, the driver's first cut moved NDRV by 50 to 65 mV at each ON edge and held it 15 to 20 mV high through the pulse, about a tenth more tail current.

## Attempts

Driver's bench, schematic; raw peak of the kick at ON's edges, and the plateau through the pulse.

| Change | tt | ss 85 C | ff_hot |
|---|---|---|---|
| none | 56 to 66 mV | 47 to 54 mV | not run |
| MIM capacitors from NDRV to the enables' complements, before and after the enable buffer | 37 mV, plateau +1 | 26 mV, plateau -13 | 50 mV, plateau +11 |
| NMOS capacitors (W=1 L=0.5, gate on NDRV) on the complement before the enable buffer | 27 mV, plateau +9 | 26 mV, plateau +4 | 32 mV, plateau +12 |
| the same on the complement after it | 64 mV | 57 mV | 73 mV |
| NMOS capacitors, two thirds before and a third after (kept) | 29 mV, plateau 0 | 29 mV, plateau -7 | 32 mV, plateau +4 |

MOS capacitors follow the units over the corners far better than MIM (their charge scales with the same threshold and oxide), and the split brackets the units' timing. More decoupling would cut the peaks, but NDRV is charged from 0 V in every PDB window: each extra pF costs 1.7 pJ a pulse and adds about 4 ns to NDRV's time constant.

## Cause of the remaining peaks

The sink's and stage 3's tail nodes idle near 1.3 to 1.6 V, since with ON low the pull-downs' and pairs' gates sit at VDD. When the switches close, that stored charge passes through the units before their drains settle, and the drains overshoot for about 50 ps. A faster enable makes the overshoot larger: a weaker ENO buffer cut the ff_hot peak from 41 to 30 mV but lost a carrier half-cycle at the start.

## Where it stands

Averaged over one carrier period, the ON edge moves NDRV by 10 to 16 mV; the raw peaks are 25 to 35 mV for about 50 ps, over the 20 mV limit. The core's 14 units kick NDRV by about 10 mV on their own (9 to 21 mV behind its 0.29 pF MIM, on the core carrier bench) and have no compensators. A cure for the rest would keep the tail nodes near their operating point while ON is low without a current path, or drive the switches' gates to about 1 V so that no unit's drain can rise above its working level.
