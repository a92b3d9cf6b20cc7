# A redesigned core, not adopted: the carrier path from a steered ring

A redesign of the whole core was built and drawn on the branch `next`, and is not adopted, because its converter passes no carrier to the antenna at tt, so the macro bench at tt counts 6 errors (every keyed pulse empty) where the kept core counts none. Its parts, each with its own figures:

| Part | Change | Result (run, netlist) |
|---|---|---|
| ring | stages that steer their input tail while ON is low (the trial of the failure note on the held ring's settling) | held ring 3923 to 5275 MHz at tt, 4217 to 5370 at ss_cold, 3833 to 5139 at ff_hot over the code range, with 2 fF wire estimates (ring bench, schematic); latch ratio 1.69 / 1.30 at tt, 1.34 / 1.16 at ss_cold, 1.87 / 1.39 at ff_hot, codes 0 / 127 (hysteresis bench, schematic) |
| swap | the crossed gates move onto the ring's CML tap, where the PMOS has the whole supply as overdrive, and the converter follows the swap | a review of the change found no fault in its BPSK symmetry; the converter then has to work from the tap's 0.13 V differential peak at ss_cold |
| converter | three CML stages into split-gate inverters (each gate AC-coupled and biased from its own diode), then inverters | a candidate gave a carrier at the antenna at tt (5.5 cycles, first cycle 1.27 ns after ON, 458 mV) and ff_hot (8.5 cycles, 530 mV) on the converter bench, schematic; the converter in the branch's netlist leaves the macro at tt with 6 errors on the extracted core |
| bias | mirrors on L=1 NMOS and matched PMOS units, ITRIM held low through the header's supply ramp by a one-shot from PDB, VBP's capacitor split between VDD and VSS | ITRIM 0.87 to 1.16 of tt over the corners (against 0.57 to 2.08), settling 21 to 34 ns (against 66 to 201 ns, and no ring cycles at ff_hot code 0), 135 pJ per pulse at tt, replica loop margin 64 to 76 deg (bias, ITRIM, energy and stability benches, schematic) |
| layout | the core drawn in Magic Tcl on the kit's generators, stages face to face, dummies on their own diffusion | DRC clean in Magic and KLayout, LVS matched (214 devices), 202 x 177 um; 11.0 to 11.8 fF of wiring on each ring node, so the extracted ring runs at 3341 MHz at tt, 3518 at ss_cold and 3208 at ff_hot at code 64's current, against 4655 to 4846 MHz on the schematic, and a 3 ns window 190 to 320 MHz below the held ring |

Three faults stand against adopting it besides the converter. The steered stages draw their tails for the whole PDB window, about 1.1 mA at tt, which alone costs about 45 pJ per pulse. The drawn ring is too slow to reach 4492.8 MHz within the code range; a stage scaled by 1.4 regains 22% at 28% more frozen current (ring bench with the extracted wiring added, schematic). And VSW as a fraction of VDD makes the trimmed frequency follow the supply by about 25 MHz per 1%, which no bench trims at one supply and pulses at another to show.
