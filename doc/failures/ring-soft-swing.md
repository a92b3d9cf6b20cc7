# The replica-held ring switches softly

The ring now has the replica loop of the architecture (Ring stage): PMOS loads on VBP behind drain switches, VBP set so that a scaled replica drops VSW (2/7 of VDD), the tails and the loop run from ITRIM. Its frequency follows the code at every corner, and the fixed-code spread fell from 1.87 to 1.05 to 1.22. The nodes, though, swing 0.13 to 0.26 V against a VSW of 0.46 to 0.57 V, so the ring runs as a near-sinusoidal oscillator at the edge of its loop gain.

## Attempts

Each was a two-stage ring with its replica, taps and wire loads on the ring's bench, ideal ITRIM sink, tt 1.8 V 27 C, ss 1.62 V 0 C and ff 1.98 V 85 C (nominal resistors and capacitors).

| Ring | Result |
|---|---|
| eight load-and-switch units per side (2/0.15 and 1/0.15), latch 6 um, replica one unit at 1/8 | 2.9 to 3.8 GHz at every corner; 4492.8 MHz outside the code range everywhere; swing 0.19 to 0.26 V; latch ratio 1.16 at ff_hot code 0 |
| one 6 to 24 um load per side, latch 4 to 6 um (nine variants) | 3.1 to 4.2 GHz; the replica loop at its rail at ss_cold |
| stronger latch, VSW of 1/3 and 2/5 of VDD | latch ratio up to 1.52 but 3.4 GHz |
| pair 6 um, 36 um load with a fixed-gate 2.5 um PMOS beside it, 8.5 um switch, latch 7 um, tail switches above the tail devices, OUTP clamped to VDD - VSW (kept) | 3.3 to 5.1 GHz over codes and corners; 4492.8 MHz at codes 57 (tt), 52 (ss_cold) and 92 (ff_hot) with ON held high; 5.1 GHz at ss_cold and code 127 |

## Cause

A two-stage ring's swing is about I_P / (pi^2 C f). Full VSW at 4.5 GHz needs a pair current of about 2.3e10 A/F of node capacitance, and these stages give about 0.8e10. The loads must be sized for ss_cold at code 127, where VBP reaches 0.3 V, and the drain switch alone then puts about 3 fF per um on each node. More current brings more switch and load width with it, and a smaller VSW takes the latch ratio below 1.

Three smaller faults were found on the way. A tail switch below its tail device changed the tail's gate charge at ON and pulled NTAIL down 0.2 V for 10 ns, so the switches now sit above the tail devices. The VBP device nears saturation at ff_hot, which took the latch ratio to 1.0; the fixed-gate PMOS beside each load keeps it at 1.33. The 1.8 pF that first sat on NTAIL took about 50 ns to charge from the quarter-ITRIM diode after PDB rose, and the ring stayed at its balanced point in trim mode; it is now about 0.45 pF.

## Where it stands

The pulsed frequency is 210 to 340 MHz below the continuous one (4 MHz is the design target), because the ON edge still moves NTAIL and VREP and the amplitude of a soft ring sets its frequency. At ff_hot the code for 4492.8 MHz in a pulse lies beyond 119. The latch ratio at ss_cold and code 127 is 1.19 against 1.3. These stay in `signoff/pending` (ring-trim-range). A load whose conductance does not scale with the switch's capacitance, or a three-stage ring that needs no latch, is the next step.
