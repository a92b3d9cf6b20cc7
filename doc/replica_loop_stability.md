# Replica loop stability bench

`benches/stability.sp` (signoff bench `stability`) measures the loop gain of the ring's swing-replica loop. The loop runs from VBP through the replica load to VREP, through the follower to FREP, and through the swing amplifier back to VBP.

## Bench

| Part | As in the macro |
|---|---|
| ITRIM | bias and trim DAC from IREF = 10 uA, DAC bits and PDB from buf_2 cells, codes 0 and 127 |
| supply | 0.5 ohm each way, the core's branch and headers, the core's MIM decoupling |
| VBP's load | `ring_bias` (replica, XCVBP, wires), both `ring_stage`s, both `ring_tap`s, the ring's wire loads |
| ON | ONI and ONB from buf_2 cells at static levels |

The amplifier's output is the port VBPDRIVE of `ring_bias`, which the ring ties to VBP. The bench opens it with a series voltage source and a shunt current source into VBP, so VBP's real load stays on the loop side. Two .ac runs, one injection each, give Tv = -v(VBPDRIVE)/v(VBP) and Ti = i_amplifier/i_load, and the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2) (Tian's method, in Middlebrook's form). On a toy loop with a known gain the formula agreed with the exact gain to 1e-12.

ON low is covered as well as ON high. While ON is low the frozen-state clamps hang both stages' OUTP nodes on VREP, the loop's second pole. That costs 6 to 19 degrees, and ON low is the worst case at every corner. The loop runs through the whole PDB window between pulses, so both states count.

The bench prints `phase_margin_deg` (the smallest of the four cases) and `unity_gain_mhz` for that case. Each case also gets its own margin, unity-gain frequency, DC loop gain and VBP. A case whose gain does not cross 0 dB, or whose phase at DC is not near 0, prints an error and no figures, and then `phase_margin_deg` is not printed.

## Results

Schematic, CI sign-off run of 2026-12-25 (`signoff sim signoff/diegate.toml stability --corner CORNER`), XCVBP 17 x 17, amplifier tail ITRIM / 4.

| Corner | code 0 | code 127 | code 0, ON low | code 127, ON low | Unity gain, worst case |
|---|---|---|---|---|---|
| tt | 78.6 deg | 71.7 deg | 59.5 deg | 56.0 deg | 52.3 MHz |
| ss_cold | 82.6 deg | 64.1 deg | 71.0 deg | 46.5 deg | 37.6 MHz |
| ff_hot | 79.6 deg | 89.8 deg | 62.4 deg | 83.6 deg | 49.4 MHz |

At ff_hot and code 127 the DC loop gain is only 26 dB (43 to 50 dB elsewhere), so the swing is held within about 5% there.

## Check against a transient

At tt, code 127, ON low, a 1 uA step into VBP was run as a transient on the circuit before the amplifier's tail went to ITRIM / 4 (scratch copy of the bench, reltol 1e-6), with XCVBP at 10 x 10 and at 18 x 18. Overshoot is VBP's peak over its settled value.

| XCVBP | Margin | Unity gain | Overshoot, transient | Overshoot, from the .ac closed-loop impedance | Overshoot, two-pole model of the margin |
|---|---|---|---|---|---|
| 10 x 10 | 61.4 deg | 56.5 MHz | 17.5%, peak at 5.4 ns | 17.0%, peak at 5.4 ns | 12.3% |
| 18 x 18 | 72.0 deg | 31.8 MHz | 5.1%, peak at 12.7 ns | 4.1%, peak at 13.0 ns | 0.8% |

The transient follows the bench's linear network. The overshoot falls with the margin as a loop with this margin should. The two-pole model reads low, because the phase falls faster above the unity-gain frequency than one extra pole gives.
