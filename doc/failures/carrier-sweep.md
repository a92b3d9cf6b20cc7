# The carrier swept through each pulse

With IREF fed at each corner's value at the pin (no source resistance), the first sidelobe read -8.52 dBc at tt (code 127) for a pulse keyed 250 ns after PDB, -9.07 dBc for the second and third symbols of a stream 256 ns apart, and -9.71 dBc at ff_hot (code 0) 20 ns after PDB (rows `sidelobe_after_long_lead`, `sidelobe_in_stream`, `sidelobe_after_lead_fast`; polarity pair and stream benches, schematic). A pulse keyed 20 ns after PDB at tt read -10.33 dBc only because the start-up pull-down leaves VBP below its settled value there.

## Cause

Copies of the polarity pair bench that save the ring's nodes, INV low, run folder only, schematic. Each record's antenna pulse is split into its envelope and its phase: the envelope on a steady carrier, and the phase under a flat gate, each read with the post's sidelobe rule.

| Case | Pulse, lower first sidelobe | Envelope on a steady carrier | Phase under a flat gate |
|---|---|---|---|
| tt, code 127, ON 40 ns after PDB | -8.56 dBc | -15.18 dBc | -8.61 dBc |
| tt, code 127, ON 20 ns after PDB | -10.33 dBc | -14.81 dBc | -9.99 dBc |
| ff_hot, code 0, ON 20 ns after PDB | -9.71 dBc | -16.85 dBc | -9.75 dBc |
| ff_hot, code 0, ON 40 ns after PDB | -12.94 dBc | -16.53 dBc | -9.19 dBc |

The envelope alone meets the row by 5 dB; the carrier's phase sets the sidelobe. With the phase made steady over the first nanosecond, and the rest left as simulated, every case reads -14.6 dBc or lower. The sweep sits in the ring's start:

- The tail switches closed on ONI, one stage before the load switches on ONB. The tails pulled both outputs of each stage down before the loads connected, so the first half-cycles ran 0.8 to 1.1 V apart where the running swing is 0.1 to 0.2 V, and at 163, 146 and 140 ps against 128 to 136 ps later (tt, 40 ns). A CML ring at this bias runs slower at larger swing.
- At ON the tail devices leave triode and give gate charge back to NTAIL, which rose by 35 mV at tt and ff_hot and decayed over about 1 ns. The tails carried more current through the first nanosecond, the replica's sink with them: VREP fell by 0.23 V and the amplifier lowered VBP by 24 mV against VDDCORE through the pulse. Holding NTAIL at its settled value with an ideal source gave -10.19 dBc at tt, 40 ns; holding VBP, NTAIL and VDDCORE all at once -10.22 dBc, since the start's large swing stayed.
