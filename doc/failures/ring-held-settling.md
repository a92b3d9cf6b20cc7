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

## Trial: stages that steer their input tail

A stage that keeps both tails conducting for as long as the bias runs was built and run. While ON is low the input tail is steered into OUTP alone by a freeze device (FREEZE = NAND(ON, ONI), which overlaps the tail switch at both edges), so OUTP sits low and OUTN high and the latch holds that state; at ON the tail moves to the input pair. The loads connect straight to the ring nodes, 6 um instead of 36 um, and the taps, clock buffer and converter take their tail units from a reference of their own. On the ring's bench this ring, held and settled, ran at 3923 to 5275 MHz at tt, 4217 to 5370 MHz at ss_cold and 3832 to 5138 MHz at ff_hot over the code range, with 4492.8 MHz at codes 28 to 62, and a 3 ns window ran within 24 to 52 MHz of the held ring. It ran at every crossing, and its replica loop had 71 to 84 degrees of phase margin.

It was not kept. Its nodes swing 0.2 to 0.45 V with no large first cycles, and the converter to CMOS then passed no carrier even at tt (the macro bench's keyed pulses all lost their carrier), where the drain-switched ring's pulses carry 8 or more cycles. Taking the converter's input from CP/CN, or from taps with poly loads and a 0.4 to 0.7 V swing, did not restore it. The cost in energy would also have been the ring's two tails for the whole PDB window, about 25 pJ per pulse at tt.

The netlist keeps the drain-switched ring, whose held frequency drifts as described above, until a converter that works from a small swing exists.
