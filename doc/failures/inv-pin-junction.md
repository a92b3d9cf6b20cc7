# INV powered the gated core through a junction

The swap's INV latch took INV through a transmission gate whose PMOS had its source on the INV pin and its n-well on the core's gated supply. With PDB low the header opens that supply, so INV high forward-biased the source-to-well junction and charged the core's supply; the core's leakage and the ring bias's swing divider then drew their current from the pin. INV = not DATA, so every zero symbol may leave INV high through a power-down.

The standby bench holds INV low and counts only the VDD supply's current, and the pins' buffers sit on a separate logic supply, so no bench saw it.

## Runs

Schematic, `signoff sim signoff/diegate.toml standby_pins` (PDB low, IREF off, the other pins at 22 rest states, power from the supply and every pin) and `polarity_pair` (one pulse 20 ns after PDB rises from each INV level's power-down, code 127, tt 1.8 V 0 C).

| Run | Transmission gate on INV | Clocked inverter (kept) |
|---|---|---|
| standby_pins, ff_hot, worst state | 26.2 uW, 12.5 uA from the pins (INV and ON high) | 1.42 uW, no pin current |
| standby_pins, INV alone high, ff_hot | 12.1 uW, 5.4 uA from INV | 1.42 uW |
| polarity_pair, BPSK phase error | 59.3 deg | 0.08 deg |

The INV 0 pulse started from a core at 0 V and the INV 1 pulse from a core charged by the pin, so the two symbols were not copies of each other.

## Fix

INV now drives only the gates of a clocked inverter (transparent while ON is low) in the swap; the latch holds its complement, and the keeper closes on SELB while ON is high. No pin reaches a source or drain in the gated domains: ON and DRV drive gates only, and the trim code and PEN end on the always-on supply.

With PDB low and PEN high the prescaler runs on PEN alone (1.26 mW at ff_hot on the same bench); the pin table keeps PEN low outside trim mode, so the bench holds it low.
