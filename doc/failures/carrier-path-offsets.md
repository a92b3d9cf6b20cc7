# The antenna held one level under mismatch

With the ring started at its running swing, five of the eight tt mismatch samples of the pulse bench (code 127, pulses keyed 20 ns after PDB rises) gave fewer than 8 carrier cycles at the antenna: 0.5, 1.5, 0.5 and 0.5 cycles on samples 3, 4, 7 and 8 and 4.5 on sample 6. From the powered operating point sample 5 gave 7.5. On the worst samples the antenna stepped to about 450 mV and held it through ON, with a spectral peak at 100 MHz (rows `carrier_under_mismatch_after_lead` and `carrier_under_mismatch_powered`, `pulse_cycles` bench, schematic).

## Cause

The ring kept running on every sample, but at a small swing. The carrier path behind it is DC-coupled from the ring's nodes to the antenna: tap, gain stage, output stage, swap and the driver's three stages. Each pair adds its offset, and each stage has more gain at DC than at the carrier. Differential mean / peak-to-peak and zero crossings, from 0.5 ns after ON until ON falls, DATA 1 pulse (INV low), on a copy of the bench that saves the path's nodes (run folder, schematic):

| Node pair | sample 3 | sample 7 |
|---|---|---|
| AP - AN | +13 / 222 mV, 21 | -5 / 161 mV, 22 |
| BP - BN | +8 / 226 mV, 20 | +17 / 161 mV, 22 |
| TAPP - TAPN | +39 / 245 mV, 21 | +38 / 172 mV, 22 |
| GAINP - GAINN | +94 / 447 mV, 21 | +92 / 289 mV, 10 |
| RP - RN | +166 / 483 mV, 21 | +170 / 321 mV, 4 |
| SP - SN | +166 / 419 mV, 10 | +169 / 276 mV, 2 |
| OUTP - OUTN | +415 / 534 mV, 2 | +425 / 131 mV, 0 |

Once the mean difference passes half the carrier's swing, a stage's output stops crossing, and the driver's limiting stages turn what is left into a held level.

## Attempts

Fewer than 8 cycles, of the eight tt samples, pulses 20 ns after PDB, code 127 (`signoff sim signoff/diegate.toml pulse_cycles`, run folder, schematic). A device added in the core shifts the mismatch draws of every device after it, so the first three trials ran on other dies than the others; devices added in the driver, which comes after the core, leave the core's draws alone (the ring's nodes read the same per sample).

| Change | Samples under 8 cycles | Cycles, per sample | Seen besides |
|---|---|---|---|
| none | 5 | 11.5, 10.0, 0.5, 1.5, 9.5, 4.5, 0.5, 0.5 | |
| each tap on one tail per side, 0.1 pF MIM between the sources | 4 | 8.5, 0.5, 8.0, 7.0, 9.0, 5.0, 8.0, 0.5 | the MIM keeps the frozen state's 40 to 50 mV between pulses |
| the same with a PMOS on ONI that shorts the MIM while ON is low | 3 | 9.5, 0.5, 11.5, 4.0, 10.5, 11.0, 11.0, 1.5 | the tap's mean falls to 15 to 26 mV, from its tails' mismatch; the gain stage, output stage and driver still add 60 to 400 mV |
| the same, and the driver's first stage on one tail per side with 0.29 pF between the sources | 0 | 10.5 to 12 | |
| the driver's first stage alone, as above | 0 | 11.5, 10.5, 11.5, 10.5, 10.5, 11.5, 11.0, 10.5 | the second pulse starts with the first symbol's offset on the capacitor, opposite in sign, and takes about 1 ns to lose it |
| the same with a PMOS on ENT that shorts the capacitor between pulses | 0 | 11.5, 10.5, 11.5, 11.5, 10.5, 11.5, 11.0, 10.5 | both pulses start from the same state |
| the same and stage 3 on one tail per side, 32 units, 0.97 pF between the sources, shorted while ENO is low (adopted) | 0 | 11.5, 10.5, 11.5, 11.5, 10.5, 12.0, 12.0, 10.5 | 9.5 to 11 cycles from the powered operating point |

A second draw of eight dies (`--seed 2`) tells the last three apart:

| Change | Samples under 8 cycles | Cycles, lowest | Seen besides |
|---|---|---|---|
| driver's stage 1 alone, with its short | 2 | 0.5 and 4.5 | SP - SN holds 240 to 290 mV; stage 1 takes it up, but its tails' mismatch and the start's step leave 30 to 70 mV at S1, mean over the pulse, and stages 2, 3 and the output turn it into 60 to 190 mV at the antenna |
| stages 1 and 3 (adopted) | 1 | 7.0 | on that die the ring swings 66 mV peak-to-peak, the carrier at the antenna settles at 106 to 126 mV, and the start's offset step, which the capacitors take up within about 1 ns, sets the peak at 395 mV, so the later lobes stay near the 30% line (118 mV) |
| the same and the gain stage on two units per side, 2 x 1.6 kohm, 0.16 pF between the sources (first four dies only) | 1 of 4 | 5.5 | the gain stage's tails leave 34 mV; no better than stages 1 and 3 alone |

## Fix

The driver's first and third stages each run on one tail per side, with MIM between the two sources (0.29 and 0.97 pF) and a minimum PMOS on the stage's enable that shorts it while the stage is off (driver). Stage 3 has 32 drive units in place of 31 so that the two sides match. Each stage passes the carrier and only its own tails' and loads' mismatch of the DC difference: on the dies above, the mean at S1P - S1N falls from 85 to 100 mV at SP - SN to within 25 mV about 1 ns after ON, and stage 3 leaves no DC difference on the output gates. The offsets ahead of stage 1 (ring, taps, gain and output stages, swap) and the duty error of the limited carrier ahead of stage 3 stop there, so the core was left as it was. The CI sign-off run's figures are in the README.

The die of the second draw that still gives 7.0 cycles has a weak ring, not a held level: its ring's small running swing, against VSW, is the open cause.
