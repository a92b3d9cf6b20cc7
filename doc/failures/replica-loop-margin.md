# Replica loop short of its phase-margin target at ss_cold

The swing-replica loop had 49 degrees of phase margin at ss_cold, code 127, with ON low (schematic, `signoff sim signoff/diegate.toml stability --corner ss_cold`), against the 60-degree design target.

## Cause

The loop's second pole sits at VREP, the replica's drain: a few kilohms of triode load against the follower's gate, the wire and the drains of the frozen-state clamps. While ON is low the clamps connect both stages' OUTP nodes to VREP, which costs 12 degrees at ss_cold and code 127. There the loop gain is highest (50 dB at DC) and the unity-gain frequency reached 45 MHz.

## Fix

XCVBP grew from 10 x 10 to 14 x 14 um. Worst case of the four (codes 0 and 127, ON high and low), `signoff sim signoff/diegate.toml stability`:

| Corner | 10 x 10 | 14 x 14 (kept) | 18 x 18 |
|---|---|---|---|
| tt | 61.4 deg | 67.4 deg | 72.0 deg |
| ss_cold | 49.2 deg | 56.7 deg | 63.4 deg |
| ff_hot | 68.5 deg | 73.4 deg | 77.4 deg |

18 x 18 met the 60-degree target everywhere, but with it the macro bench at tt counted 65 ring periods in one DIV period at code 0 (function_typical lost), while 10 x 10 and 14 x 14 both gave 0 events. 14 x 14 stays 3 degrees short of the target at ss_cold; `signoff/pending` does not list it, since the row's limit is 45 degrees.

Other fixes, tried at ss_cold on a scratch copy of the bench: half the amplifier's tail current gave 59.5 degrees, a pair of 3 um gave 56 degrees with 0.15 V left across the tail device, and a mirror at L = 0.5 um gave 52 degrees. Twice the follower current gave 50 degrees.

## Cost

Figures for 10 x 10 against 18 x 18, from `benches/blocks/ring_frequency.sp` in plain ngspice (the script it ran through is gone) at ss 1.62 V 0 C, nominal resistors and capacitors.

| ITRIM | Continuous, 3 to 10 ns | Pulsed | Continuous, 30 to 40 ns | VBP step at ON |
|---|---|---|---|---|
| 75 uA | 4250 to 4063 MHz | 3842 to 3707 MHz | 3692 to 3711 MHz | 19.7 to 10.4 mV |
| 107 uA | 5165 to 5061 MHz | 4868 to 4818 MHz | 4963 to 4981 MHz | 16.8 to 9.0 mV |

The settled frequency moves by 0.5% at most, and VBP settles at 0.344 V at 107 uA (0.350 V before). The bench's 3 to 10 ns window still catches the ring's drift after ON, which the slower loop follows more slowly. That window runs 15% above the settled ring at 75 uA, so the ring's bench does not give the trim-mode frequency.

After PDB rises, VBP slews down from about 1.5 V on the amplifier's ITRIM / 8. At ss_cold and code 127 with ON low, it now settles to 10 mV at 148 ns (120 ns before), from a PDB step on a scratch copy of the stability bench. In both cases it stays near 1.5 V for the first 48 ns, until NTAIL rises. Either figure is far beyond the 20 ns PDB lead. That belongs to the bias start-up row.
