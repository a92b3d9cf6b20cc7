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

## Next

A third CML stage, or a larger tail, so that the first inverter is driven rail to rail at ss_cold, and a duty-cycle loop that compares the averages of RP and RN and trims the bias of the AC-coupled gates. The converter's duty at ss_cold and ff_hot (design review DR18) stays open in `signoff/pending`.
