# Crossings and mode changes

The sign-off corners are tt, ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The specification's ranges allow more combinations, so each block's shortest bench is run once more at the crossings below, outside CI. The crossing corners are defined in `benches/blocks/blocks.toml` beside the block benches, and every figure here is from the schematic.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | 0 C | low |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ss_cold_passives_low | ss | 1.62 V | 0 C | low |
| ff_hot_passives_high | ff | 1.98 V | 85 C | high |

## Ring

`signoff sim benches/blocks/blocks.toml ring --corner CORNER --at itrim=CURRENT`, the ring's bench with an ideal ITRIM sink at 75 and 107 uA. Each cell gives the held ring after its swing loop settles, then the mean frequency in a 3 ns ON window.

| Corner | ITRIM 75 uA | ITRIM 107 uA |
|---|---|---|
| tt | 3060 / 3095 MHz | 4234 / 4301 MHz |
| ss_cold | 3376 / 3372 MHz | 4436 / 4388 MHz |
| ff_hot | 2747 / 2939 MHz | 3982 / 4009 MHz |
| ss_hot | 3123 / 3208 MHz | 4074 / 4116 MHz |
| ff_cold | 2874 / 3291 MHz | 4120 / 4596 MHz |
| ff_hot_low_supply | stops | stops |
| ss_cold_passives_low | 3376 / 3537 MHz | 4417 / 4468 MHz |
| ff_hot_passives_high | 2737 / 2977 MHz | 3982 / 4186 MHz |

The held ring stops at ff 1.62 V 85 C at both currents, and at ss_hot and 75 uA it swings only 37 mV. Nowhere between 75 and 107 uA does it reach 4492.8 MHz once its swing loop has settled; the macro's ring at a code runs at the frequency of the trim DAC's current there, which moves with the corner (ITRIM under Results in the README); `signoff/pending` lists both (ring-trim-range, crossing-corners). The passives hardly move the ring, whose only resistors set VSW as a ratio.

## Prescaler

`signoff sim benches/blocks/blocks.toml prescaler --corner CORNER`, a 4.5 GHz square clock on CP/CN, ring periods per DIV period.

| Corner | Ratio | Running current | Standby current |
|---|---|---|---|
| tt | 64.003 | 618 uA | 1.5 nA |
| ss_cold | 64.001 | 495 uA | |
| ff_hot | 64.001 | 820 uA | 401 nA |
| ss_hot | 64.000 | 528 uA | 2.7 nA |
| ff_cold | 64.000 | 741 uA | 6.7 nA |
| ff_hot_low_supply | 63.998 | 606 uA | 190 nA |
| ss_cold_passives_low | DIV stops | | |
| ff_hot_passives_high | 63.998 | 805 uA | 401 nA |

Before the converter's inverters were resized, DIV also stopped at ss_cold (failure note on the prescaler at ss_cold). With the resistors and capacitors low at ss_cold the SCL swing is too small for the converter; `signoff/pending` lists it.

## Carrier path in the core

`signoff sim benches/blocks/blocks.toml core_carrier --corner CORNER --at code=N`, the core behind the real bias and trim DAC, one 3 ns window per INV value, SP/SN loaded with the driver's first pair. The supply and temperature crossings of typical process run as `--corner tt --at vdd=1.62 --at temp=T`, and ss at 1.8 V 27 C with the passives low as `--corner ss_cold_passives_low --at vdd=1.8 --at temp=27`. Each cell gives the ring's frequency, the largest SP - SN, and the smallest half-cycle after the first, at codes 0 and 127. Every half-cycle of stage B reaches SP/SN in every case, at a duty of 48 to 52%, and the two INV values differ by 2.7 mV at most.

| Corner | Code 0 | Code 127 |
|---|---|---|
| tt | 2600 MHz, 465 / 398 mV | 3867 MHz, 464 / 314 mV |
| ss_cold | 1583 MHz, 379 / 353 mV | 2259 MHz, 379 / 319 mV |
| ff_hot | 5014 MHz, 545 / 252 mV | 6753 MHz, 542 / 163 mV |
| ss_hot | 2010 MHz, 377 / 322 mV | 2817 MHz, 376 / 267 mV |
| ff_cold | 4526 MHz, 548 / 374 mV | 6342 MHz, 545 / 279 mV |
| ff_hot_low_supply | 3295 MHz, 372 / 234 mV | 4760 MHz, 371 / 154 mV |
| ss_cold_passives_low | 1590 MHz, 343 / 322 mV | 2307 MHz, 343 / 295 mV |
| ff_hot_passives_high | 4966 MHz, 584 / 271 mV | 6732 MHz, 579 / 171 mV |
| tt 1.62 V 0 C | 1811 MHz, 375 / 345 mV | 2697 MHz, 374 / 306 mV |
| tt 1.62 V 27 C | 1982 MHz, 375 / 339 mV | 3028 MHz, 374 / 283 mV |
| tt 1.62 V 85 C | 2423 MHz, 374 / 306 mV | 3475 MHz, 373 / 234 mV |
| ss 1.8 V 27 C, passives low | 2155 MHz, 431 / 387 mV | 3117 MHz, 430 / 328 mV |

Where the ring runs above about 5 GHz the smallest half-cycle falls to 0.15 to 0.17 V, since the gain stages lose gain there and the ring's own swing decays within the window. The ring's frequencies are those of the trim DAC's current at each corner (ITRIM's spread, `signoff/pending`).

## Driver

`signoff sim benches/blocks/blocks.toml driver --corner CORNER --at peak=P --at duty=D`, a stand-in tap and swap at a set SP - SN peak (0.25, 0.3 and 0.4 V) and duty (45, 50 and 55%) into the driver behind its header, with the real bias for NDRV. Each cell gives the differential peak at the antenna over the nine inputs, the smallest settled lobe at 50% duty, and the driver's charge per pulse at 0.3 V and 50%. Every case carries 13 to 14 cycles, and with DRV low and ON high the antenna stays within 3.5 mV.

| Corner | Peak | Settled lobe | Charge |
|---|---|---|---|
| tt | 428 to 443 mV | 422 to 427 mV | 28.7 pC |
| ss_cold | 328 to 332 mV | 305 to 306 mV | 20.8 pC |
| ff_hot | 519 to 547 mV | 503 to 518 mV | 37.8 pC |
| ss_hot | 294 to 307 mV | 262 to 267 mV | 19.8 pC |
| ff_cold | 578 to 598 mV | 562 to 568 mV | 39.4 pC |
| ff_hot_low_supply | 316 to 341 mV | 314 to 324 mV | 25.4 pC |
| ss_cold_passives_low | 322 to 330 mV | 305 to 307 mV | 23.8 pC |
| ff_hot_passives_high | 503 to 532 mV | 484 to 494 mV | 32.1 pC |
| tt 1.62 V 0 C | 356 to 361 mV | 333 to 335 mV | 23.2 pC |
| tt 1.62 V 27 C | 345 to 352 mV | 320 to 324 mV | 22.9 pC |
| tt 1.62 V 85 C | 313 to 331 mV | 290 to 297 mV | 22.2 pC |

The driver roughly doubles a duty error, so at 45 or 55% the short lobes settle at 206 mV at ss_hot. The first half-cycle at tt and the ss corners arrives before the last stage and the sink are on, four gates from ON. The ON edge kicks NDRV by 20 to 49 mV for about 50 ps (failure note on the ON edge's kick on NDRV).

## Whole macro

`signoff run signoff/carrier.toml` (in CI) keys one pulse from the powered operating point and one 20 ns after PDB rises, codes 0 and 127, at tt and at the crossings that lost the carrier with the CMOS converter. Carrier cycles at the antenna, settled / after the lead:

| Corner | Code 0 | Code 127 |
|---|---|---|
| tt | 7.5 / 5.5 | 11 / 11.5 |
| tt 1.62 V 0 C | 5 / 4.5 | 7.5 / 4.5 |
| tt 1.62 V 27 C | 5.5 / 4.5 | 8.5 / 4.5 |
| tt 1.62 V 85 C | 7 / 4.5 | 9.5 / 9.5 |
| ff 1.98 V 85 C, passives high | 14 / 14 | 14.5 / 16 |
| ss 1.8 V 27 C, passives low | 6.5 / 5 | 9 / 5 |

Each settled pulse carries every cycle of the ring, whose frequency at these codes gives 5 to 14.5 cycles in 3 ns. After the 20 ns lead every pulse carries a carrier, but at 1.62 V, at ss with the passives low and at tt code 0 only 4.5 to 5.5 cycles, fewer than the same pulse keyed from the powered operating point; those cases were not probed node by node (rows bias_startup and carrier_after_lead). The failure note on the carrier at the crossings gives the figures with the CMOS converter.

## Mode changes

`signoff sim benches/blocks/blocks.toml modes --corner tt` runs the whole macro on transistors (code 64, schematic) through one schedule of mission-mode slots every 20 ns, judged by the macro bench's measure (a pulse needs at least 8 carrier cycles at the antenna and the first pulse's polarity).

| Slot | Case | Result |
|---|---|---|
| 40 ns | first pulse, PDB up 20 ns before from power-up | a pulse; the reference for polarity |
| 60 ns | INV rises 1.5 ns into the pulse | wrong polarity, 123 deg from the first pulse |
| 80 and 100 ns | no pulse; a pulse at 90 ns has PDB fall 1.5 ns into it | quiet antenna in both slots |
| 120 ns | the next pulse after the cut one, 20 ns lead | wrong polarity, 162 deg from the first pulse |
| 140 ns | ON rises 5 ns after PDB (PDB was low for 10 ns) | missing |
| 160 ns | a pulse, then trim mode from 167 ns | wrong polarity, 109 deg from the first pulse; in trim mode 64 ring periods per DIV period from 245 ns |

Four of the seven slots miss (the bench after the ring's start-up pull-down; before it three missed, among them the first pulse). The first pulse after power-up is whole; the others follow a short power-down or have INV moving, and the slots were not probed node by node. On the pulse bench's probe a 5 ns power-down let NTAIL fall through its four diodes and overshoot to 1.31 V when PDB rose again (failure note on the pulse after the lead). `signoff/pending` lists the mode changes with bias_startup.
