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

## Next

A split-bias first inverter with a taper of about 1.5 per stage to RP, and CML tails cut to meet the 6 pJ budget; then the duty at the three corners, the three codes and the 3-sigma offset. The converter's duty (design review DR12, DR18) stays open in `signoff/pending`.
