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

## Attempts

Probe copies as above, lower first sidelobe of the INV-low pulse, schematic. The fourth column is the pulse bench's DATA 0 pulse at tt, code 127, keyed 20 ns after PDB rises again from 5 ns of PDB low.

| Change | tt, 127, 40 ns | ff_hot, 0, 40 ns | pulse bench, DATA 0 | Seen besides |
|---|---|---|---|---|
| none | -8.56 dBc | -12.94 dBc | -10.12 dBc | |
| load switches on ONX | -11.15 dBc | -10.09 dBc | not run | the frozen difference collapses to 70 to 130 mV before the tails act |
| ONX, 15 fF from ONB to NTAIL | -11.26 dBc | -11.21 dBc | not run | |
| ONX, 15 fF, OUTP clamp 2 um | -12.25 dBc | -11.49 dBc | -9.92 dBc | in the DATA 0 pulse the ring's swing decayed to 6 mV and the antenna's to 79 mV: VBP was 25 mV under its settled value at ON |
| load switches on ONB with its inverter at 8/4 or 16/8 um, 15 fF | -9.26 / -9.98 dBc | -9.87 / -10.56 dBc | -8.96 / -9.45 dBc | the tails still pull the outputs 0.4 to 0.6 V apart first |
| ONX, 15 fF, 2 um clamp, 0.5 pF from ITRIM to VDDCORE | not run | not run | ring stopped | ITRIM still fell to 0.47 V after the power-down |
| the same without the capacitor, the DAC's bits steered to VDD while its tails are held | -9.39 dBc 20 ns after PDB (bench) | -12.87 dBc 20 ns after PDB (bench) | -11.88 dBc | NTAIL no longer overshoots after a short power-down, but from a long power-down NTAIL and VBP came up late: VBP 1.13 V at ON at tt |
| the same with a follower that charges NTAIL while it is under about 0.6 V | -8.40 dBc 20 ns after PDB | -12.01 dBc 20 ns after PDB | -12.02 dBc | NTAIL up by 3 ns, VBP still 1.1 V at 12 ns: the cold start had relied on the DAC's spike |
| the same with the start-up pull-down at 3 or 4 times its tail | -9.88 dBc / ring stopped, 20 ns after PDB | -12.26 / -12.82 dBc | not run | at 4 times VBP fell 40 mV under its settled value |
| ONX, 15 fF, 2 um clamp, amplifier tail ITRIM / 4 | not run | not run | -12.32 dBc | 39.4 deg at ss_cold, code 127, ON low (stability bench) |
| the same, XCVBP 16 x 16 | not run | not run | -12.88 dBc | 44.2 deg |
| the same, XCVBP 17 x 17 (adopted) | not run | not run | -12.60 dBc | 46.5 deg |

## Short power-downs

When PDB rises again after a short power-down, NCAS comes up while the trim DAC still holds its tails at VSS, and every cascode conducts from ITRIM into its held tail: ITRIM fell to 0.45 V after 5 ns of PDB low and 0.59 V after 2 ns, NTAIL overshot to 1.3 and 1.4 V, VREP fell to 0.1 V and the amplifier drove VBP 0.15 to 0.2 V under its settled value. The same spike brings NTAIL up within 3 ns after a long power-down, and the cold start's timing rests on it. Pulse 20 ns after PDB rises again from 2 ns of PDB low, INV low, tt, code 127 (a two-pulse copy of the stream bench, run folder, schematic; the row `sidelobe_after_short_power_down` reads the stream bench with 2 ns of PDB low between symbols):

| Change, on top of the adopted ring | 2 ns of PDB low | Seen besides |
|---|---|---|
| none (amplifier at ITRIM / 4, XCVBP 17 x 17) | -9.22 dBc | VBP 30 mV under its settled value at ON; the ring's swing decays to 6 mV and the antenna's peak is 262 mV. 5 and 10 ns of PDB low read -12.60 and -12.73 dBc |
| the DAC's bits steered to VDD while its tails are held | -12.74 dBc | a pulse 20 ns after PDB from a long power-down read -7.86 dBc: VBP 0.87 V at ON |
| 5 or 10 kohm between ITRIM and NTAIL's copy gates | ring's swing decays, 179 / 149 mV peak | |

The row stays unmet; the cold start needs a bias that comes up within the lead without the DAC's spike.

## Fix

The load switches close on ONX, one inverter ahead of the tails, OUTP's frozen-state clamp is 2 um wide, 15 fF from ONB to NTAIL cancels the tails' charge at ON, and the replica amplifier's tail is ITRIM / 4 with XCVBP at 17 x 17 (ring). The first sidelobe then reads -12.42 dBc at tt, code 127, 20 ns after PDB, -11.76 dBc 250 ns after PDB and -11.97 dBc in the stream, and -12.95 dBc at ff_hot, code 0, 20 ns after PDB (polarity pair and stream benches, run folder, schematic). The CI sign-off run's figures, with ss_cold, are in the README.

Under mismatch this start left the carrier path's offsets in charge on several tt samples; the failure note on the antenna held at one level gives the cause and the driver's fix.
