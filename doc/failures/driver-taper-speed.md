# Single-ended chains at 4.5 GHz lose narrow phases

The first driver (inverter taper of about x3 a stage into a PMOS/NMOS output) passed no carrier at tt even with RP rail to rail: with RP at 41% duty the taper's second stage swung only 0 to 0.6 V, so the output gates stayed high.

## Attempts

On the driver's bench (RP/RN from two 10/5 um inverters with calibrated duty, swap, driver, 100 ohm antenna):

| Change | Result |
|---|---|
| cross-coupled keepers between the two chains, PMOS only, off at idle | at ss_cold and RP 42% the pair latched and left a 0.31 V step at the antenna |
| clocked-inverter swap with stacked PMOS | SP came out at 43% from 50% and tipped the chain over at ss_cold |
| NAND-NAND swap without stacked PMOS, six-stage taper of about x1.5 with PMOS three times the NMOS, NMOS follower and NMOS pull-down at the output | 13.5 carrier cycles in each 3 ns window at tt, ss 1.62 V 0 C and ff 1.98 V 85 C with RP at 50%; at tt also at 42% and 58%; at ss 1.62 V 0 C no carrier at 45% or 55% |
| the same taper and output behind the crossed transmission gates of the specification (kept) | the macro's keyed pulses at tt carry 8 to 8.5 carrier cycles at the antenna (macro bench, schematic) |

## Cause

At ss_cold each stage's edge takes 70 to 90 ps against a half-period of 111 ps, so a phase that starts a little short shrinks at every stage and is gone after two or three. Keepers between the chains make a narrow phase narrower still before they latch. A follower output also dumped the charge left on its enabled supply into the idle output while DRV was low (about 0.25 V at tt); a device now empties that node and the hold device is 6 um.

## Where it stands

The carrier reaches the antenna at every corner only when RP is close to 50%, so the driver depends on the converter's duty cycle at ss_cold. The peak is 456 mV at tt and 541 mV at ff_hot against the 300 mV design target, and in trim mode the switching taper couples onto the idle antenna through the followers' gate-source capacitance: 0.19 V peak to peak in the macro at tt with a 6 um hold device, 66 mV with the 20 um one now in the netlist (macro bench, schematic). The swap keeps the crossed transmission gates that the specification names; the NAND-NAND multiplexer, which has no gate RC before the taper, is the fallback if ss_cold still loses the carrier there once the converter is fixed.
