# Ring references after PDB: the header ramp, NTAIL and VBP

## The bench without the headers

The bias bench fed the core straight from VDD, so VDDCORE, ITRIM and VBP were already up when PDB rose. In the macro the core's header is open while PDB is low: at the first PDB rise every core node starts from 0 V and VDDCORE ramps through the header in about 2 ns. XCVBP, tied to VDD, drags VBP up with the ramp to about 1.55 V, where the loads are nearly off. The replica amplifier then has to bring VBP down by 1 V, where the bench without the headers had it climbing from 0.25 V. The two benches start from opposite sides, so the bench now carries the headers and the driver branch's header and decoupling, wired as in the macro top, and reads the core's current in RWIRECORE.

## What held the start-up

Design deck (a copy of the bias bench with the ring's bias nodes saved), tt, code 0, schematic. PDB rises at 2 ns.

| Node | Before | What set it |
|---|---|---|
| NTAIL | 0.78 V at about 45 ns | ITRIM / 4 (19 uA) into about 1.3 pF, then the one-unit diode's Cgg / gm of about 7 ns |
| NBUFFER | at about 27 ns | the same, with the buffers' tail gates |
| VBP | at about 60 ns | ITRIM / 8 slewing about 0.3 pF down from 1.55 V at 30 mV/ns, and only once NTAIL is up |

## Trial in ring_bias, not kept

These changes were made on the ring that steers its input tail (failure note on the held ring's settling) and left the netlist with it; the drain-switched ring in the netlist keeps its single NTAIL diode and has no chargers.

| Change | Why |
|---|---|
| NTAIL: four identical legs (copy, series device, one-unit diode) | four times the diode's gm; one-finger diodes keep the copy ratio (held ring at ITRIM 91 uA, tt: 5134.25 MHz before, 5134.23 MHz after) |
| NBUFFER: three identical legs | the same, for the buffers' tails |
| NTAIL charger: a unit on NTAIL compared with ITRIM / 16, and a follower | charges NTAIL while it is more than about half an overdrive low, then turns off |
| VBP pull-down: an NMOS on VREP compared with ITRIM / 32, pulling VBP through a diode | pulls VBP down while the replica is below an NMOS threshold; the diode slows the pull near threshold |

A plain switch for the VBP pull-down (no diode) took VBP from 1.15 V to 0.11 V in 2 ns. The replica answers VBP too late, because VREP stays near VSS until the replica load carries the whole sink. After that undershoot the ring stopped for 8 ns, and the amplifier climbed back at 23 mV/ns.

## Figures of the trial

Bias bench through `signoff sim signoff/diegate.toml bias --corner CORNER`, schematic. measure.settle cannot read these records (see below). The times come from a run-folder copy of it that takes v(cp)'s switching level from the record's last 75 ns. Before the change (no headers in the bench): tt code 0 53.3 ns, ss_cold code 0 90.2 ns, ff_hot code 0 31.0 ns. Code 127 could not be read at any corner.

| Corner | Code 0 | Code 127 |
|---|---|---|
| tt | 23.9 ns | 23.4 ns |
| ss_cold | 47.3 ns | 34.7 ns |
| ff_hot | 19.8 ns | ring stops |

The extra legs and sense sources add about 127 uA to the ring's supply at ITRIM 91 uA (ring bench, tt: 1404 uA before, 1531 uA after), all through the PDB window.

## Still open

- tt: the amplifier's small-signal recovery from the pull-down's last 10 to 15 mV (about 3 ns time constant) now sets the end.
- ss_cold: ITRIM itself needs about 14 ns to settle to 0.2%, drifting for 15 ns more. NTAIL takes about 25 ns (ITRIM / 4 is only 10 uA). The pull-down's diode stops near 0.7 V, above the 0.44 V that VBP settles to, so the amplifier slews the rest at about 12 mV/ns.
- ff_hot, code 127: ITRIM is about 208 uA. VBP saturates near 0.22 V, and the ring stops. The ring's own bench stops too at ITRIM 208 uA (ff_hot), so the cause is ITRIM's corner spread, not the start-up.
- measure.settle took v(cp)'s switching level from the whole record after PDB. With the headers, v(cp) ramps from 0 V, so the level fell below the settled CML swing and no cycle was found. It now takes the level from the settled window, with a test of a CML clock after a supply ramp.
