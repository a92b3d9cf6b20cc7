# ITRIM moves 3.6 times over the corners

The ITRIM bench (`signoff sim benches/blocks/blocks.toml itrim`, the bias and the trim DAC into the ring's 96/0.25 reference diode, schematic) reads 67.2 and 97.6 uA at codes 0 and 127 at tt, 38.0 and 54.4 uA at ss_cold and 137.8 and 203.2 uA at ff_hot, against 5% of nominal over the corners. The ring's frequency follows ITRIM, so at ss_cold and ff_hot no code brings the macro to 4492.8 MHz.

## Cause

- The input mirror's devices are L=0.15 with their drains at unequal voltages. The 1 x copy of IREF carried 14.7 uA at tt, 10.7 uA at ss_cold and 23.0 uA at ff_hot.
- The DAC's 0.42/16 units copy a 207/2 diode, whose threshold and mobility move differently over the corners.

## Trial, not kept

A bias of cascoded mirrors that copy identical fingers at one drain voltage, with the base on a gate of its own (NBASE) and the units' gate set by a loop on 0.42/4 references at the units' current density, held ITRIM within -2.6% and +3.3% of tt (74.9 and 106.5 uA at codes 0 and 127) at every corner and crossing, with a 3-sigma DNL at the MSB step of 0.40 to 0.42 LSB from the kit's mismatch model, 127.3 pJ per pulse on the energy bench at tt and 1.44 uW of standby power at ff_hot. Its start-up was slower (settle_ns 44 to 65 ns on the bias bench against the limit's 20 ns), because for the first 5 ns after PDB every copy is overdriven while the pin discharges and the units' loop slews NBIAS at 45 mV/ns. On the macro bench at tt the prescaler window at code 0 then held a DIV period of 65 ring periods, counted while the bias still settled, and the last keyed pulse carried 6.5 cycles, so the row function_typical, which the present bias meets, was lost. The trial's loop margin (58 to 62 degrees) was read on a bench that carried a copy of the bias that had drifted from the block, so it is not a figure of the design.

The netlist keeps the present bias until a matched bias also settles within the PDB lead.
