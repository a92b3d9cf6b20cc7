# Converting the ring's carrier to CMOS

The converter takes the ring's CML tap (about 0.15 to 0.3 V peak to peak near VDD) and gives complementary CMOS at RP and RN, held low while ON is low. Its duty cycle must stay near 50%, because each single-ended CMOS stage after it narrows a short phase further (see the note on the driver taper).

## Attempts

All on scratch benches of the converter alone (CML source) or of the ring with its converter, 3 ns ON windows, tt 1.8 V 27 C unless noted.

| Converter | Result |
|---|---|
| resistor-loaded pair, then two current comparators (NMOS pull-down, PMOS-mirror pull-up) | switches at the crossing at tt and ff_hot; no carrier at ss 1.62 V 0 C, where the mirror's pole makes the pull-up slower than the pull-down |
| pair into PMOS current sources, tail and loads scaled from an inverter replica at its threshold | common mode on the threshold at tt; at ss 0 C the replica carries about 5 uA/um, so the tails starve and nothing switches |
| the same with a resistor-midpoint common-mode loop against the replica | settles in about 1.5 ns after a 0.8 V undershoot, too slow for a 3 ns pulse |
| the same with the load gates on the resistor midpoint | common mode 0.2 V below the threshold at ss and 0.3 V above at ff |
| two resistor-loaded pairs, each output AC-coupled into an inverter whose input rests at an inverter replica's threshold (kept) | carries the carrier at tt and ff_hot; RP's duty 48% at tt and 49% at ff_hot; no carrier at ss 1.62 V 0 C |

## Cause

An inverter biased at its own threshold has almost no current at ss_cold, so no bias can be taken from one; fixed tail currents (copies of ITRIM) are needed for gain there. With the AC-coupled chain, the duty cycle depends on the first inverter's PMOS to NMOS ratio as well as on its DC threshold: at 4.5 GHz the first inverter is not driven rail to rail, so a ratio of 2 narrowed the high phase to nothing within 2 ns and a ratio of 4.5 narrowed the low phase. The kept ratio of 4 holds 45 to 55% at tt, but the balance moves with the ring's amplitude and with the corner.

## Behind the real ring

The converter's bench (`benches/blocks/converter_duty.sp`) now drives it from the ring with a DAC-like ITRIM sink, through the swap and the driver into the antenna, in a 3 ns window and with ON held high, beside the square source. The ss_cold runs use the bench's `ss_cold` section (the kit's ss MOSFET parameters with its high resistor and capacitor sets). Schematic, code 64 unless noted:

| Corner | RP / RN duty, 3 ns window | RP / RN duty, ON held high | ON to SP at 90% | converter current, ON high |
|---|---|---|---|---|
| tt 1.8 V 27 C | 59 / 65% (single periods 35 to 88%) | 72 / 68% | 0.80 ns | 1.25 mA |
| ss_cold | no carrier | no carrier | none | 0.64 mA |
| ff_hot | 46 / 45% | 38 / 38% | 0.64 ns | 1.82 mA |

## Cause at ss_cold

At ss 1.62 V 0 C the PMOS threshold leaves the first inverter, biased at its own threshold, in weak inversion on both devices. With the square source the AC-coupled gate swings 0.46 to 1.03 V around the replica's 0.80 V, yet the first inverter's output only reaches 0.15 to 0.65 V, because its PMOS pull-up has almost no overdrive; the second inverter then never switches. A PMOS of 6 x the NMOS, a 32 fF coupling capacitor and a stronger chain (6/1.5, 9/3, 16/8) gave the same result. The ring's tap also shrinks at ss_cold to about 0.1 V peak to peak with ON held high, so the first pair gains little.

Cross-coupled keepers between the two first-inverter outputs (1/3 of the inverter) latched: no carrier, and 0.2 mA with one output held high after ON fell.

## Tried next, not adopted

Biasing the first inverter's PMOS and NMOS gates separately (two coupling capacitors, a PMOS diode on four tail units and an NMOS diode fed from its mirror, both clamped to VDD while ON is low) gives the inverter a defined current at every corner: at ss_cold its output then swings 0.10 to 1.48 V with the square source. The next two inverters still fail to drive RP (0 to 0.35 V), and the converter draws 1.5 mA, so a gentler taper to RP and smaller CML tails are needed before it can replace the replica bias.

## Behind the ring that steers its input tail

After the ring's stages changed to steer their input tail while ON is low, the bench's square-source copy no longer built: `ring_bias` gained the buffers' reference port. The copy now takes its tail units from that reference (NBUFFER), as the converter does in the ring. Runs of `benches/blocks/converter_duty.sp` with the committed converter, code 64 (ITRIM 91 uA), schematic, tt from the kit's combined section and ss_cold/ff_hot from the bench's own sections:

| Corner | RP / RN duty, 3 ns window | RP / RN duty, ON held high | ON to SP at 90% | converter current, ON high | converter current, ON low |
|---|---|---|---|---|---|
| tt 1.8 V 27 C | 87 / 21% (3 and 4 periods) | 31 / 28% | 0.96 ns | 1.21 mA | 0.19 uA |
| ss_cold | no carrier | no carrier | none | 0.59 mA | 0.23 uA |
| ff_hot | 43 / 30% | 30 / 29% | 0.75 ns | 2.25 mA | 1.43 uA |

The converter's input at code 64, with ON held high after settling: 0.128 V differential peak at 5.30 GHz at ss_cold and 0.195 V at 5.36 GHz at ff_hot. The held ring runs near 5.3 GHz at code 64, so each half-period is about 94 ps.

On the whole macro (`signoff sim signoff/diegate.toml macro`, schematic), with the committed converter:

| Corner | errors | keyed slots (280 to 400 ns) | ring periods per DIV period, codes 0 and 127 |
|---|---|---|---|
| ss_cold | 115 | no pulse in any of the six ON slots | 0 and 0 |
| ff_hot | 6 | no carrier in any of the six ON slots (0.5 cycles each) | 64 and 64 |

## Offset against the input's slope

For a sine of differential peak A, an input offset Vos moves the duty by asin(Vos / A) / pi. At ss_cold (A = 0.128 V) the 3-sigma offset of today's 6/0.15 pair, 22.7 mV from the kit's matching constant and its geometry factors (25 mV with margin), alone gives 43.7%. The duty stays above 47% only below about 12 mV, which an nfet_01v8 pair of 8/0.25 reaches (12.8 mV) at about twice the input capacitance.

The tap in front of the converter is an LVT pair of 1.5/0.15. Its 3-sigma offset from the kit's LVT constant is about 49 mV, and its gain is near one, so it alone moves the duty to about 37% at ss_cold. A converter cannot remove an offset that arrives with the signal; the tap's pair needs about sixteen times its area, or the converter needs an input that does not pass through it.

## Trials on the scratch bench

Converter alone behind a sine source at the tap's levels and 5.3 GHz, into the swap, the driver and the antenna, 3 ns window, code 64. None was adopted.

| Back end after two resistor-loaded pairs (8/0.25 pair on 2 x ITRIM, then 4/0.15 on 2 to 3 x ITRIM) | Result |
|---|---|
| split-bias first inverter, plain inverters, cross-coupled inverters between the two chains | the split-bias output has no DC reference: it sits at 0.29 V mean at ss_cold and 0.63 V at tt, below the next inverter's threshold; the cross-coupled inverters fight while ON is low (both chains alike), about 0.9 mA at ss_cold and 1.45 mA at tt with RP at 0.07 to 0.09 V |
| the same, cross-coupled inverters gated by ON | no static current while ON is low; RP never switches at tt or ss_cold |
| first inverter self-biased through 15 to 40 kohm, switched open while ON is low | centred on its own threshold, but its gain at 5.3 GHz is 1.2 at tt and 0.5 at ss_cold, where the inverter carries about 3 uA/um at its threshold; through 40 kohm and an NMOS switch, a gate clamped to VSS while ON is low is still 0.3 V below the threshold 2 ns after ON |
| gated cross-coupled inverters at a quarter and a half of the chain's | they latch: RP or RN stays high for the whole window |
| class-A first inverter (PMOS from a diode replica, NMOS gate held at the output through a resistor), then a self-biased second inverter | RP 14% at tt, no carrier at ss_cold |

## Next

Every trial fails first at ss_cold, where an inverter at its threshold barely conducts, and each gain stage is limited by its own bandwidth at 5.3 GHz (resistor-loaded pairs at 2 x ITRIM reach about 1.3 each). A converter that works there needs either more current in its CML stages (about 3 x ITRIM in the last, as in the committed one) with a back end whose first inverter has a defined current and a defined output level, or a larger tap swing. The duty in mismatch also needs the tap's pair enlarged. The converter's duty (design review DR12, DR18) stays open in `signoff/pending`.
