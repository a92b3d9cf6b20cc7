# Bias start-up: what limits it, node by node

The bias bench (tt, code 0, schematic) reads 91 ns. A copy of its deck that also saves the bias and ring nodes shows where the time goes. PDB rises at 2 ns; times are from PDB rising to the last exit from a 0.2% band around each node's voltage at 200 to 225 ns.

| Node | Final (V) | In 0.2% after | What sets it |
|---|---|---|---|
| PGATE | 0.884 | 8.8 ns | PMOS diode, 10 uA |
| NBIAS | 0.844 | 9.9 ns | 80 x IREF diode |
| NCAS | 1.028 | 10.1 ns | 10 x IREF diode |
| ITRIM | 0.894 | 8.2 ns | ring reference diode |
| NTAIL | 0.780 | 56 ns | ITRIM / 4 (19 uA) slews about 1.3 pF: 0.22 V at 6 ns, 0.75 V at 40 ns |
| VBP | 0.894 | 82 ns | held at 0.25 V until NTAIL is up, then slews at 13 mV/ns |
| VREP | 1.288 | 85 ns | follows VBP |
| core supply | 1.797 | at once | the bench feeds the core through 0.3 ohm with no header |

The replica amplifier's followers and its inputs run from sinks on NTAIL, so VBP cannot move before NTAIL is up. It then slews from its amplifier's ITRIM / 8 tail (about 9 uA) into about 0.7 pF.

A trial with NTAIL fed at ITRIM into a four-unit diode (scratch copy of the same deck) put NTAIL in its 1% band about 13 ns after PDB, but VBP still climbed at 13 mV/ns from 12 ns to about 70 ns. Once NTAIL is fast the replica amplifier's slew sets the start-up, and that amplifier is outside the NTAIL reference. It needs a slew path, or a VBP level held through power-down, before the bench can reach 20 ns.

## The NTAIL reference's gain

In a DC test at tt (ITRIM 75 uA sunk from the reference diode, tail drains held at 0.9 V), each tail unit carries 1.19 times ITRIM / 4 with today's one-unit diode. The gain comes from the finger layout, not from the drain voltages: a 24/0.5 device with nf=8 carries 1.20 times ITRIM / 4 per 3 um of width, one 3/0.5 device with nf=1 at the same gate and drain 1.05. The kit's models give multi-finger devices more current per width than a single finger. A diode made of four 3 um fingers therefore copies with a gain of about 1.06, which is why enlarging the diode slowed the ring at the same ITRIM.

| Reference (tt, ss 0 C 1.62 V, ff 85 C 1.98 V) | tt | ss | ff |
|---|---|---|---|
| today: 24/0.25 copy, one-unit diode | 1.194 | 1.107 | 1.253 |
| 108/0.25 copy, four-unit diode through the one-unit series device | 1.198 | 1.080 | 1.316 |
| 108/0.25 copy, four-unit diode straight on NTAIL | 1.177 | 1.039 | 1.301 |

The four-unit diodes also widen the gain's corner spread. On the ring's bench (`benches/blocks/ring_frequency.sp`, tt) the second row ran the ring at 3766 MHz at 75 uA and 4916 MHz at 107 uA against 4252 and 5283 MHz today. Its supply current fell from 1503 to 1361 uA although the DC test gave the same gain. The cause is not found yet, so the NTAIL reference is left as it is.

## NBIAS and the DAC units

A diode-connected unit of 0.42/16 um charges its own gate from its own current with a time constant Cgg / gm of about 25 ns at 0.25 uA. An NBIAS diode of the units' length, as the architecture asks for, keeps that time constant whatever its current, because its gate grows with it. NBIAS can therefore settle within the PDB lead only if a loop with gain drives the units' gates, with a short-length device doing the charging.

The unit's size is set by the kit's mismatch model, which varies only the threshold (3.36 mV um, times 1 + 0.245 / W um for narrow devices). At a fixed unit current the current's sigma in strong inversion falls with L and hardly depends on W, so the narrowest unit gives the least gate. Diode-connected units at 0.25 uA, tt, and the MSB step's 3-sigma DNL as 3 x sqrt(127) x sigma:

| Unit W/L (um) | gm/I (1/V) | 127 units on NBIAS | Unit sigma | 3-sigma DNL at the MSB step |
|---|---|---|---|---|
| 0.42/16 | 6.1 | 4.84 pF | 1.24% | 0.42 LSB |
| 0.42/8 | 8.8 | 2.34 pF | 2.52% | 0.85 LSB |
| 0.6/6 | 11.8 | 2.42 pF | 2.92% | 0.99 LSB |
| 1/4 | 16.7 | 2.56 pF | 3.46% | 1.17 LSB |
| 1/8 | 13.2 | 5.29 pF | 1.90% | 0.64 LSB |
| 2/4 | 19.6 | 4.98 pF | 2.57% | 0.87 LSB |

About 2 pF on NBIAS and 0.5 LSB at 3 sigma cannot both be met at a 0.25 uA unit: 0.5 LSB needs about 4 pF. The DNL is kept, so the units stay at 0.42/16. `benches/blocks/trimdac_dnl.sp` runs the kit's `tt` section, whose mismatch switch is off, so it does not check the DNL yet. It needs the `tt_mm` section and a set of seeds.

A base current scaled from NBIAS at the units' length would put about 11 pF more on NBIAS. The base needs its own gate node, with a short diode and base device of one length, and the ports of bias and trimdac change with it.
