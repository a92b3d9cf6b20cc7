# The held ring was read before its swing loop settled

The ring's bench read the frequency with ON held high from 3 to 10 ns after ON rose. A 60 ns run of the same bench showed that the replica loop had not settled by then: at tt and ITRIM 91 uA the ring ran at 4473 MHz in that window and slowed to 3718 MHz by 50 ns, with the nodes swinging 0.13 V. The trim search, which counts for microseconds with ON held high, sees the settled figure, so every ring table before this one was about 15 to 20% fast, and a 3 ns pulse ran 50 to 400 MHz away from the trimmed frequency.

| ITRIM (uA) | tt held, settled (MHz) | ss_cold | ff_hot |
|---|---|---|---|
| 75 | 3059 | 3283 | 2828 |
| 91 | 3718 | 3771 | 3381 |
| 107 | 4234 | 4293 | 4083 |

(Ring bench, schematic, through `signoff sim benches/blocks/blocks.toml ring`, before the fix below.) At ff_hot and code 127 in the macro the ring then stopped altogether: the trim search read noise on CP - CN at 9 GHz and the prescaler counted 48 and 56 ring periods per DIV period.

## Cause

Every ON edge disturbed the ring's bias, and the loop took 30 ns to recover:

- The tail switches of the stages, taps, clock buffer and converter all hung on NTAIL. Closing them lifted NTAIL by 20 to 50 mV (the tail devices' channel charge as their drains rose from VSS), which raised every tail current by up to 25%.
- The replica's sink on NTAIL rose with it. The replica load was close to its saturation current, so VREP fell from 1.29 V to 0.55 V and the amplifier pulled VBP down by 130 mV. VBP then recovered at the loop's slew rate over 30 ns, and the ring slowed with it.
- The loads sat behind drain switches and had to be 36 um wide for ss_cold at code 127, so at tt VBP rested 0.1 V above the loads' threshold, where a small change in VBP is a large change in load current.

## Fix

The stages keep both tails conducting for as long as the bias runs. While ON is low the input tail is steered into OUTP alone by a freeze device (FREEZE = NAND(ON, ONI), which overlaps the tail switch at both edges), so OUTP sits low and OUTN high and the latch holds that state; at ON the tail moves to the input pair. The loads connect straight to the ring nodes, with no drain switch, so they are 6 um instead of 36 um and sit well above threshold. The taps, the clock buffer and the converter take their tail units from their own reference NBUFFER. With these changes a 3 ns window runs within 8 to 47 MHz of the settled held ring (design target 4 MHz), and the ring's early and settled frequencies agree within 17 MHz.

The cost is energy: the ring's two tails (30 units of ITRIM / 4, about 0.68 mA at tt and code 64) now flow for the whole PDB window, about 25 pJ per pulse with the 20 ns lead. The architecture's frozen state drew no current; this change of the plan has not been through a review of its own.
