# Crossings and mode changes

The sign-off corners are tt, ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The specification's ranges allow more combinations, so each block's shortest bench is run once more at the crossings below, outside CI. The crossing corners are defined in `benches/blocks/blocks.toml` beside the block benches, and every figure here is from the schematic.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | 0 C | low |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ss_cold_passives_low | ss | 1.62 V | 0 C | low |
| ff_hot_passives_high | ff | 1.98 V | 85 C | high |

## Ring

`signoff sim benches/blocks/blocks.toml ring --corner CORNER --at itrim=CURRENT`, the ring's bench with an ideal ITRIM sink at the currents of codes 0 and 127. Each cell gives the held ring after its swing loop settles, then the mean frequency in a 3 ns ON window.

| Corner | Code 0 (75 uA) | Code 127 (107 uA) |
|---|---|---|
| tt | 3923 / 3977 MHz | 5275 / 5317 MHz |
| ss_cold | 4217 / 4259 MHz | 5370 / 5393 MHz |
| ff_hot | 3832 / 3878 MHz | 5138 / 5191 MHz |
| ss_hot | 3901 / 3933 MHz | 4972 / 4985 MHz |
| ff_cold | 3988 / 4039 MHz | 5478 / 5533 MHz |
| ff_hot_low_supply | 4064 / 4111 MHz | 5343 / 5373 MHz |
| ss_cold_passives_low | 4218 / 4265 MHz | 5370 / 5397 MHz |
| ff_hot_passives_high | 3832 / 3871 MHz | 5138 / 5183 MHz |

The ring runs at every crossing, and 4492.8 MHz stays inside the code range at each. The fixed-code spread over corners and crossings is 1.10 at code 0 and 1.10 at code 127, against the 1.37 that the code range allows. The passives hardly move the ring, whose only resistors set VSW as a ratio.
