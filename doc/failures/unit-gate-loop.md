# Unit gate loop: overshoot and start-up

NBIAS carries the 127 unit gates (0.42/16, about 4.8 pF), so a diode of the units' length settles with a time constant near 25 ns. The bias now sets NBIAS with a loop: reference devices on NBIAS sink from UNIT_SENSE, which a PMOS copy of IREF feeds, and the excess in the sense diode, amplified, pulls NBIAS up against a fixed pull-down.

| Run (tt, code 127, scratch copy of `benches/blocks/bias_settle.sp` saving the bias nodes) | What happened |
|---|---|
| 29 references of 0.42/16, dead-zone charger on the sense current | NBIAS overshot to 1.43 V (final 0.87 V) and oscillated for 100 ns |
| 8 references of 0.42/4 | overshoot to 1.2 V, then a slow limit cycle with the charger |
| short-device trip for the charger | trip reference still wrong while the pin and PGATE settle: overshoot to 1.5 V |
| all cascodes on NCAS, no NCAS charger | dead lock: NCAS stayed at 0.3 V and the pin rose to 2.6 V |
| linear loop only, NCAS charger | settles, about 50 ns to 0.2% |

Causes and what was kept:

- A reference of the units' length cannot be sensed while its gate moves: with the kit's 40/60 channel charge partition, 29 units push about 0.4 pF times dV/dt into their own tail. At 0.3 V/ns that is 100 times their 7 uA, so the tail rose above the cascode's reach, UNIT_SENSE read "too low" and the pull-up stayed on. In small signal it is a right-half-plane zero near gm / (0.4 Cgg), about 1e8 rad/s, below any useful crossover. The references are therefore 0.42/4 at the units' current density (16 times the zero frequency); over the corners they carry 0.91 to 0.97 of an L=16 unit at the same gate (scratch op, `lcheck`), which moves ITRIM at code 127 by at most 1%.
- Every mirror, the input diode's included, is cascoded on NCAS, so nothing flows until NCAS is up. An inverter on NCAS drives a follower that charges NCAS while it is low.
- The start-up chargers on NBIAS were removed: each was steered by a reference (the sense current, or a PMOS copy) that is itself wrong while the pin and PGATE settle, and the loop's pull-down (33 uA into 4.9 pF) then needs tens of ns to undo an overshoot.

Phase margin of the loop, read on a bench that carried its own copy of the bias opened at the pull-up gates: 62 degrees at tt and ss_cold, 58 at ff_hot, crossover 28 to 30 MHz; with 8 pull-up fingers it was 43 degrees at ff_hot. That copy had drifted from the block (a gain of 40 and an 80 uA pull-down against the block's 25 and 33 uA), so the bench was dropped and the margin of the loop as drawn is not shown; `signoff/pending` lists it.

Not fixed: start-up is slower than the limit. On the bias bench (`signoff sim signoff/diegate.toml bias`, schematic, with the steered-tail ring of the trial in the note on the held ring's settling) settle_ns reads 54.7 / 50.7 ns at tt (codes 0 / 127), 64.1 / 65.1 at ss_cold and 44.9 / 44.3 at ff_hot; the previous bias read 32.9 / 17.2 at tt. The block bench (`signoff sim benches/blocks/blocks.toml settle`, tt, code 127) has ITRIM within 0.2% after 43.8 ns. In the first 5 ns the pin is still high and PGATE low, so every copy is overdriven: ITRIM peaks at 630 uA, NCAS overshoots to about 1.65 V and decays with its diode's 10 ns time constant, and NBIAS rises at the loop's slew (25 x 8.9 uA into 4.9 pF, 45 mV/ns). ITRIM follows NCAS by about -0.06% per mV during that decay. The overdrive also costs energy: an NCAS branch of 22 uA instead of 11 cut settle_ns by 5 ns at tt and 7 at ss_cold, but raised the energy bench from 127.3 to 138.9 pJ, so it was not kept.

With ITRIM stepped ideally (a cascoded ideal sink, scratch copy of the bias bench), the core with that ring alone reads 26.5 / 23.2 ns at tt, 46.6 / 45.5 at ss_cold and 36.5 / 22.8 at ff_hot, so the ring's references limit the row as well. A fast, accurate NBIAS from 0 V within 20 ns needs a unit that is faster by itself (higher unit current divided down, or thermometer segments for the upper bits so that the units can be shorter), or NBIAS held through power-down.
