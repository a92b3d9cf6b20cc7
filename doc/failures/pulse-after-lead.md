# A pulse 20 ns after PDB swept its carrier

One pulse keyed 20 ns after PDB rises from a power-down, as the pin table allows, read a first sidelobe of -8.13 dBc at tt (code 127) and -8.38 dBc at ff_hot (code 0) on the polarity pair bench (rows `sidelobe_after_lead` and `sidelobe_after_lead_fast`, schematic). Pulses keyed from the powered operating point met -10 dBc.

## Cause

A copy of the polarity pair bench that holds PDB high to 106 ns, keys ON at 101 ns and saves the ring's bias nodes (run folder only, schematic) gives each node at the ON edge of the real bench (21 ns) against its settled value (100 ns):

| Corner, code | NTAIL at 21 ns / settled | VBP at 21 ns / settled | VBP's slope at 21 ns |
|---|---|---|---|
| tt, 127 | 0.791 / 0.804 V | 1.426 / 0.841 V | -40 mV/ns |
| ff_hot, 0 | 0.798 / 0.819 V | 1.485 / 1.122 V | -60 mV/ns |
| ss_cold, 127 | 0.421 / 0.778 V | 1.530 / 0.925 V (still falling at 100 ns) | 0 |

While PDB is low the core's header is open and every core node sits at 0 V. When VDDCORE ramps, XCVBP, tied to VDD, lifts VBP to about VDD - 0.1 V, where the loads are off. NTAIL charges from a quarter of ITRIM, and only once it is up does the replica's sink pull VREP under VREF, so that the amplifier starts to bring VBP down, at about 20 mV/ns from its ITRIM / 8 tail. Through the pulse VBP was still falling, the loads grew stronger and the swing smaller, and the carrier climbed.

## Attempts

Polarity pair bench, schematic, worse of the two INV levels. The pull-down compares VREP with a floor below VREF and pulls VBP down with a mirrored multiple of its half-unit tail; it is off while ON is high. Stability is the smallest phase margin of the stability bench at ss_cold.

| Change | tt, 127 | ff_hot, 0 | Seen besides |
|---|---|---|---|
| none | -8.13 dBc | -8.38 dBc | 55.6 deg |
| NTAIL from four legs, pull-down 8 x, floor VDD / 7 | not run | not run | long copy only: VBP fell to 0.61 V at tt (settled 0.84); at ss_cold it did not fire before 25 ns, as the fixed load device holds VREP within 0.15 V of VREF with VBP's devices off |
| four legs, pull-down 4 x, floor VDD / 14 | -11.39 dBc | -8.24 dBc | VBP fell to 0.93 V at ff_hot (settled 1.09) |
| four legs, pull-down 8 x, floor VDD / 14 | -5.86 dBc | no value | |
| four legs, pull-down 2 x, floor VDD / 14 | -10.60 dBc | -14.59 dBc | 39.2 deg; pulse bench at tt: the pulse 5 ns after the first pulse's PDB fell ran at 5075 MHz |
| the same with a pull-up 2 x above a ceiling VDD / 14 over VREF | -10.67 dBc | -12.55 dBc | |
| pull-down 4 x with the pull-up | -9.90 dBc | -12.61 dBc | |
| pull-down 2 x with a bleed on its gate | -10.83 dBc | -9.97 dBc | 52.9 deg |
| one leg, pull-down 2 x | -8.07 dBc | -8.86 dBc | |
| four legs, no pull-down | not run | not run | 55.7 deg |
| four legs, pull-down 2 x, enabled only while HOLD is low (kept) | -10.10 dBc | -13.71 dBc | 52.7 deg |

With the pull-down always enabled the pair's current at the settled point fed the loop (39.2 deg at ss_cold), and a short power-down set it off: PDB low for 5 ns lets NTAIL fall through its four diodes, and when PDB rises again ITRIM dips to 0.66 V, NTAIL overshoots to 1.31 V, VREP falls to 0.06 V, and the pull-down took VBP from 0.84 to 0.55 V. HOLD now rises once VBP has left VDD and opens the mirror's supply, so the pull-down works after a start with VBP near VDD only. With HOLD, VBP is back at 0.80 V by the second pulse of the pulse bench (0.70 V without it), and the loop keeps 52.7 deg at ss_cold and 61.9 deg at tt. A slower HOLD (a resistor seven times longer) gave -10.12 and -14.67 dBc but stopped HOLD at 1.2 V, which leaves the supply switch half on.

## Where it stands

The kept circuit meets both rows; tt keeps 0.1 dB of margin. On the long copy with the 4 x pull-down, NTAIL is within 0.1 mV of its settled value 20 ns after PDB at tt and ff_hot. At ss_cold NTAIL reads 0.754 V against 0.778 V at 21 ns, and the fixed load device holds VREP within VDD / 14 of VREF until about 20 ns, so the pull-down fires late and VBP is still at 1.41 V against 0.63 V settled. The bias bench raises ON together with PDB, and the pull-down is off while ON is high, so there only the four legs act (row `bias_startup`).
