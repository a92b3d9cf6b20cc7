# The prescaler stopped at ss_cold

On the prescaler's own bench (`signoff sim benches/blocks/blocks.toml prescaler`, a 4.5 GHz square clock, schematic) DIV never toggled at ss_cold, while tt, ff_hot and ss at 85 C divided by exactly 64. The SCL divider itself toggled (SP swinging 1.09 to 1.66 V at 1.62 V supply); the converter after it did not. Its first inverter, AC-coupled and biased at its own threshold, was 2/0.18 um and 1/0.15 um, and at 1.62 V and 0 C its output swung only 0.46 to 0.90 V at 2.25 GHz, so the second inverter never crossed its threshold.

| Converter inverters (PMOS / NMOS, um) | ss_cold |
|---|---|
| 2/0.18 and 1, 1.5 and 0.75, 3/0.18 and 1.5 (before) | DIV stopped |
| 4 and 2, 3 and 1.5, unchanged | DIV stopped |
| 6 and 3, 3 and 1.5, unchanged | first inverter 0.38 to 1.27 V, third stage still short of the rails |
| 6 and 3, 5 and 2, 4 and 1.5, all L=0.15 (kept) | divides by 64 |
| the same with L=0.18 on the first and third PMOS | DIV stopped |
| the same with SCL loads 13% longer | DIV stopped |

The kept sizes divide by 64 at tt, ss_cold, ff_hot, ss 1.62 V 85 C, ff 1.98 V 0 C and ff 1.62 V 85 C. They fail at ss_cold with the resistors and capacitors low, where the SCL swing is smaller, and the short PMOS raise the prescaler's standby current at ff_hot from 18 nA to 0.40 uA. The longer loads of the last trial slowed the SCL latch more than they helped the converter.
