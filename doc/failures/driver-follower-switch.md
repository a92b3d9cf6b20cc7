# A switch in series with the output followers spends the headroom at 1.62 V

The driver's output is an NMOS push-pull on a sink: each LVT follower pulls its output up from stage 3 of its own phase and each pull-down steers the sink from the other phase. The first cut put a standard-Vt NMOS switch in series with each follower, gated by DRV and PDB, so that the followers carry no current in trim mode and nothing leaks through an LVT device while PDB is low. At ss 1.62 V that switch set the output swing.

## Attempts

Driver's bench, 0.3 V at SP - SN, 50% duty, schematic. Peaks are the largest lobe in the window.

| Output stage | Result |
|---|---|
| switch (120 um) between VDD and the follower's drain | the switch works as a second follower with a standard threshold and body effect: the follower's drain sat at 0.8 to 0.95 V at tt, the outputs' common mode at 0.47 V, and the sink at 0.15 V, deep in triode; 293 mV at tt |
| switch (160 um) between the follower's source and the output, body on the output | 307 mV at tt and 302 mV at ss_cold with 62 sink units; at ss_cold it dropped 95 mV at 3.3 mA, and its gates took 0.9 pC a pulse |
| no switch, stage 3 and the sink enabled by ON and DRV | 338 mV at ss_cold with the same 62 units, and 36 mV more at ss 85 C |

## Cause

At 1.62 V the sink needs about 0.35 V on its units' drains, and every volt between the follower's gate and the output comes out of that. A standard-Vt device whose gate is no higher than the follower's adds its own gate-source voltage or its on-resistance to the stack, wherever it sits.

## Fix

The followers have no series switch. Stage 3 and the sink switch with ON and DRV, stages 1 and 2 with ON and PDB. With stage 3 idle both follower gates rest at VDD, so in trim mode, with ON low and with DRV high alone, the outputs float up together and no current flows once they are charged; trim mode reads 2 mV at the antenna. While PDB is low NDRV is at VSS, so every LVT device of the path, followers included, is in series with an off standard-Vt tail. The driver's branch header is in series as well.

A second trap showed up on the way: the largest lobe in the window overstates the swing, because the first lobes overshoot while the outputs' common mode falls from about 1.3 V to its operating point. At ss_cold a chain of 5, 8 and 20 units came within 2% of the largest lobe of 6, 13 and 31, yet at ss 85 C its smallest settled lobe was 218 mV against 268 mV for 8, 13 and 31. The bench therefore prints the smallest settled lobe beside the peak.
