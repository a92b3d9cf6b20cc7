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

`signoff sim benches/blocks/blocks.toml ring --corner CORNER --at itrim=CURRENT`, the ring's bench with an ideal ITRIM sink at the currents of codes 0 and 127. Each cell gives the held ring after its swing loop settles, then the mean frequency in a 3 ns ON window.

| Corner | Code 0 (75 uA) | Code 127 (107 uA) |
|---|---|---|
| tt | 3060 / 3095 MHz | 4234 / 4301 MHz |
| ss_cold | 3376 / 3372 MHz | 4436 / 4388 MHz |
| ff_hot | 2747 / 2939 MHz | 3982 / 4009 MHz |
| ss_hot | 3123 / 3208 MHz | 4074 / 4116 MHz |
| ff_cold | 2874 / 3291 MHz | 4120 / 4596 MHz |
| ff_hot_low_supply | stops | stops |
| ss_cold_passives_low | 3376 / 3537 MHz | 4417 / 4468 MHz |
| ff_hot_passives_high | 2737 / 2977 MHz | 3982 / 4186 MHz |

The held ring stops at ff 1.62 V 85 C at both codes, and at ss_hot and code 0 it swings only 37 mV. Nowhere does it reach 4492.8 MHz at code 127 once its swing loop has settled; `signoff/pending` lists both (ring-trim-range, crossing-corners). The passives hardly move the ring, whose only resistors set VSW as a ratio.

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

## Swap and driver

`signoff sim benches/blocks/blocks.toml driver --corner CORNER --at duty=D`, RP and RN from two inverters with a set duty, through the swap and the driver into the antenna. Carrier cycles in the 3 ns window and the differential peak, at RP duties of 45, 50 and 55%:

| Corner | 45% | 50% | 55% |
|---|---|---|---|
| tt | 13.5, 462 mV | 13.5, 460 mV | 13.5, 463 mV |
| ss_cold | 0.5 (a step) | 0 | 0 |
| ff_hot | 13.5, 533 mV | 13.5, 533 mV | 13.5, 533 mV |
| ss_hot | 0.5 (a step) | 0 | 0 |
| ff_cold | 13.5, 623 mV | 13.5, 618 mV | 13.5, 622 mV |
| ff_hot_low_supply | 1 | 13.5, 371 mV | 0.5 |

The passive crossings repeat their process corners, since the swap and the driver hold no kit resistors or capacitors. At ss 1.62 V the swap's gates barely conduct at mid-supply (failure note on the swap's gates at ss 1.62 V); `signoff/pending` lists it (driver-peak).

## Converter

From the converter's bench behind the drain-switched ring (`benches/blocks/converter_duty.sp`, code 64, 3 ns window, run in plain ngspice with the corner sections of `benches/blocks/corners.lib`), RP / RN duty: 23 / 28% at ff 1.62 V 85 C, 45 / 44% at ff 1.98 V 0 C, and no carrier at ss 1.62 V 85 C. The sign-off corners and the analysis are in the failure note on the converter's duty cycle.

## Mode changes

`signoff sim benches/blocks/blocks.toml modes --corner tt` runs the whole macro on transistors (code 64, schematic) through one schedule of mission-mode slots every 20 ns, judged by the macro bench's measure (a pulse needs at least 8 carrier cycles at the antenna and the first pulse's polarity).

| Slot | Case | Result |
|---|---|---|
| 40 ns | first pulse, PDB up 20 ns before from power-up | missing: the bias has not settled (row bias_startup) |
| 60 ns | INV rises 1.5 ns into the pulse | 4 cycles, so not judged a pulse; no polarity error is reported |
| 80 and 100 ns | no pulse; a pulse at 90 ns has PDB fall 1.5 ns into it | quiet antenna in both slots |
| 120 ns | the next pulse after the cut one, 20 ns lead | 7.5 cycles, one half-cycle short of a pulse |
| 140 ns | ON rises 5 ns after PDB (PDB was low for 10 ns) | a pulse with the right polarity |
| 160 ns | a pulse, then trim mode from 167 ns | a pulse; in trim mode 64 ring periods per DIV period from 245 ns |

Three of the seven slots miss, all for the bias's start-up after PDB rises: the pulses that follow a long PDB-low time are short of carrier, while the one after a 10 ns gap is whole. `signoff/pending` lists the mode changes with bias_startup.
