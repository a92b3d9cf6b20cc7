# diegate

diegate is a SKY130 hard macro for a microcontroller that emits 3 ns IR-UWB pulses centred on 4492.8 MHz, the IEEE 802.15.4 channel 3. A two-stage differential ring oscillator is gated by ON, so each pulse is a burst of carrier cycles: there is no mixer and no LC tank. At 4492.8 MHz a 3 ns pulse carries about 13 carrier cycles; the trimmed ring doesn't reach that frequency yet (`ring-trim-range` in `signoff/pending`), and the macro's pulses at tt carry fewer. BPSK swaps the ring's two outputs between pulses, OOK leaves ON low, and PDB powers everything down between pulses. A 7-bit current trim, found once per die by a search and stored in fuses, is meant to take out the ring's process spread.

The ring starts from a frozen state. While ON is low each stage holds OUT = 0 with its loads and tails off, and the crossed loop closure asks the first stage for a 1. When ON rises the first stage leaves that state within one stage delay, in the same direction every time, so the envelope needs no noise to grow and the two BPSK symbols are copies of each other up to the swap. That holds for pulses keyed from the powered-down operating point, as on the polarity pair bench. A pulse keyed after a short power-down starts from the previous pulse's leftover bias and core state: on the pulse bench the DATA 0 pulse starts 5 ns after the DATA 1 pulse's PDB fell, and at ff_hot its sign then fails to follow INV (row `bpsk_opposition`). Symbols keyed at the IEEE 802.15.4 mean symbol rate, one pulse every 256 ns with PDB low for about 230 ns between them, come out off as well: the core's supply has only fallen to about 1.16 V when PDB rises again, every pulse after the first runs at a carrier frequency of its own, and a repeated symbol lands far from the first one's phase (three symbols on a copy of the polarity pair bench at tt, code 127, schematic; the copy is not one of the project's benches).

```
            PDB   IREF                D0..D6                  INV   ON
             |     |                    |                      |     |
             v     v                    v                      v     v
          +--------+  NBIAS,NCAS  +-----------+  ITRIM  +---------------------+
          |  bias  |------------->|  trimdac  |-------->| core                |
          +--------+              +-----------+         |  ring --RP/RN--> swap --SP/SN--+
              | NSCL    NDRV to the core and the driver |   |                 |          |
              v                                         +---|-----------------+          v
          +-----------+   CP/CN                             |                      +----------+
   PEN -->| prescaler |<------------------------------------+               DRV -->|  driver  |--> OUTP
          +-----------+                                                            |          |--> OUTN
              |                                                                    +----------+
              v DIV (to the trim logic)                                      100 ohm antenna
```

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 to 85 C |
| IREF | in | 10 uA sunk from the microcontroller's bias, enabled with PDB, within 5% over process, supply and temperature (ss_cold runs at 9.5 uA, ff_hot at 10.5 uA) |
| PDB | in | high = powered; rises at least 20 ns before ON, falls at least 2 ns after ON; with 20 ns the bias has not settled everywhere, and pulses at 1.62 V, at ss with the passives low and at tt code 0 carry only 3.5 to 5.5 cycles (carrier bench in the CI sign-off run, schematic; rows `bias_startup` and `carrier_after_lead`) |
| ON | in | pulse window, 3.0 ns high for a pulse |
| DRV | in | output stage enable; follows ON in mission mode, low in trim mode |
| INV | in | BPSK polarity (INV = not DATA), latched while ON is high and held until PDB falls, since the swap follows INV again at ON's fall while the ring and driver still emit their last lobe; it drives gates only, so it may rest at either level while PDB is low |
| PEN | in | prescaler enable, high in trim mode only; low whenever PDB is low, since the prescaler runs on PEN alone |
| D0 to D6 | in | trim code (D0 the LSB) |
| OUTP, OUTN | out | to the 100 ohm differential antenna |
| DIV | out | ring frequency / 64, for the trim search |

## Blocks

Each block is one hand-written SPICE subcircuit in `blocks/`, with the reason for each size beside the device. `blocks/diegate.spice` is the macro top; it wires the leaves, gives the core and the driver their own supply branches and carries MIM decoupling.

| Block | File | Job |
|---|---|---|
| bias | `bias.spice` | cascoded NMOS mirror from IREF; NBIAS and NCAS for the DAC, NSCL for the prescaler; NDRV for the carrier path's tails, from a kit poly resistor into a diode, so a stage's current times its poly load holds over the resistor corners; PDB low opens every branch |
| trimdac | `trimdac.spice` | ITRIM = base + code x LSB (0.25 uA); 127 repeated unit sources grouped 1 to 64 with a shared cascode and steering per bit |
| ring | `ring.spice` | two current-mode stages (LVT pair, LVT latch pair on its own tail, PMOS loads behind drain switches that close one inverter ahead of the tails, their gate set by a replica loop so that the swing does not follow ITRIM, and pulled in from VDD after a cold start), the frozen-state clamps, one CML tap per stage with poly loads on NDRV tails, two CML gain stages from stage B's tap to RP/RN, and a clock buffer to CP/CN; RP = RN = VDD and no path current while ON is low |
| swap | `swap.spice` | crossed transmission gates for BPSK on RP/RN's CML levels near VDD, where the PMOS carries the carrier; INV is latched while ON is high, through a clocked inverter so that the pin reaches gates only |
| core | `core.spice` | ring and swap, the block to be drawn |
| driver | `driver.spice` | three CML stages of rising current (about 0.66, 1.07 and 2.55 mA at tt on the driver bench, schematic, before the third stage went from 31 to 32 units) on kit poly loads and NDRV tails, the first and the third on one tail per side with a MIM capacitor between their sources so that they pass no DC difference, into an NMOS push-pull per output (LVT follower with its body on its source, pull-down on the opposite phase, on a common sink), 100 ohm; the first two stages run while ON and PDB are high, the last stage and the sink only with DRV as well, so in trim mode the outputs rest together and carry no current |
| prescaler | `prescaler.spice` | SCL divide-by-2, SCL-to-CMOS converter, five TSPC divide-by-2 stages; PEN low clamps every node |
| headers | `headers.spice` | PDB-gated PMOS switches (L=0.18) on the core's and the driver's supply branches, so their leakage stays out of the standby power |

## Results

All figures below come from transistor-level schematics with junction areas and estimated wire loads; no block is drawn yet, so nothing here is from an extracted layout, and the model is not built. Each figure names the run that made it.

The ring on its own bench (`make ring`: `benches/blocks/ring_frequency.sp` through `signoff sim` at the sign-off corners, an ideal ITRIM sink at 75, 91 and 107 uA, the taps' loads and prescaler inputs as capacitors), schematic. Each cell gives the frequency with ON held high once the swing loop has settled (50 to 60 ns after ON), then the mean frequency inside a 3 ns ON window:

| Corner | ITRIM 75 uA | ITRIM 91 uA | ITRIM 107 uA |
|---|---|---|---|
| tt | 3060 / 3095 MHz | 3718 / 3752 MHz | 4234 / 4301 MHz |
| ss_cold | 3376 / 3372 MHz | 3879 / 3881 MHz | 4436 / 4388 MHz |
| ff_hot | 2747 / 2939 MHz | 3323 / 3425 MHz | 3982 / 4009 MHz |

The frequency rises with ITRIM at every corner by 1.31 to 1.45 from 75 to 107 uA, 8.3 to 9.7 MHz for each 0.25 uA, and spreads over the corners by 1.23 at 75 uA and 1.11 at 107 uA. The macro's ring at a code runs at the frequency of the trim DAC's current at that code, which moves with the corner (ITRIM under Results), so a column is not a code. Between 75 and 107 uA the held ring stays below 4492.8 MHz at every corner, and it stops at ff 1.62 V 85 C (`doc/crossings.md`); at ff_hot the DAC gives 131.8 uA at code 0, where the macro's ring runs above 4492.8 MHz (the pulse bench's trim trial below). Read 3 to 10 ns after ON, as earlier tables were, it runs 5 to 18% faster, because the replica loop takes about 30 ns to recover from the ON edge; the failure note on the held ring's settling gives the cause and a stage that cured it but lost the converter's carrier. The nodes swing 0.12 to 0.20 V against the replica's VSW.

The replica loop's phase margin (`signoff sim signoff/diegate.toml stability`, loop broken at the amplifier's output, codes 0 and 127, ON high and low, schematic) is in the table below. The stage's latch ratio at balance (`signoff sim benches/blocks/blocks.toml hysteresis --schematic`) is 1.23 and 1.17 at tt (codes 0 and 127), 1.19 and 1.22 at ss_cold and 1.31 and 1.13 at ff_hot, against the 1.3 of the architecture.

The CI sign-off run (`.ci/run` on a clean clone, 2026-12-26, after the driver's first and third stages were split for the carrier path's offsets, IREF at each corner's value at the pin, schematic) gives:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| function errors | 0 | 9 | 6 | macro |
| ring periods per DIV period, codes 0 and 127 | 64 and 64 | 0 and 0 | 50 and 64 | macro |
| trim search, nominal | code 127, 3646.2 MHz | code 127, no frequency | code 0, 4823.2 MHz | pulse |
| pulse's spectral peak | 3946 MHz | 1355 and 2353 MHz | 4813 MHz | pulse |
| differential peak | 429 mV | no first sidelobe to read, so no figure | 504 mV | pulse |
| envelope rise90 | 0.75 ns | no figure | 0.54 ns | pulse |
| first sidelobe | -12.4 dBc | no figure | -11.5 dBc | pulse |
| BPSK error, DATA 0 pulse 5 ns after the DATA 1 pulse's power-down | 1.2 deg | no figure | 77.6 deg | pulse |
| first sidelobe, one pulse 20 ns after PDB from power-down, worse INV level | -12.4 dBc, code 127 | | -13.0 dBc, code 0 | polarity_pair |
| first sidelobe, one pulse 250 ns after PDB, worse INV level, code 127 | -12.2 dBc (spectral peak 3561 MHz) | | | polarity_pair |
| first sidelobe, second and third symbols of a stream 256 ns apart, code 127 | -12.3 dBc | | | stream |
| first sidelobe, the same stream with 2 ns of PDB low between symbols | -9.1 dBc, code 127 | | -11.5 dBc, code 0 | stream |
| replica loop phase margin | 56.0 deg | 46.5 deg | 62.4 deg | stability |
| bias settling, code 0 / 127 | 49.1 / 26.8 ns | 41.8 / 90.6 ns | no ring cycles at code 127 | bias |
| standby power | 0.025 uW | 0.022 uW | 1.42 uW | standby |
| standby power, worst of 22 pin states, pins counted | 0.0056 uW | 0.0003 uW | 1.42 uW | standby_pins |
| BPSK error, one pulse from each INV level's power-down, code 127 | 0.26 deg at 0 C | | | polarity_pair |
| carrier cycles at the antenna, fewer of two pulses, per mismatch die, code 127: 20 ns after PDB / PDB held high | 10.5 to 12 / 9.5 to 11 | | | pulse_cycles |
| energy per pulse | 149.3 pJ | | | energy |

So `function_typical`, `standby_power`, `replica_stability` and the project's rows `standby_pin_states`, `bpsk_after_power_down`, `carrier_under_mismatch_after_lead`, `carrier_under_mismatch_powered`, `sidelobe_after_lead`, `sidelobe_after_lead_fast`, `sidelobe_after_long_lead`, `sidelobe_in_stream` and `sidelobe_after_short_power_down_fast` are met on the schematic, and both planted faults are caught. A symbol 20 ns after PDB rises again from 2 ns of PDB low misses at tt (`sidelobe_after_short_power_down`): the trim DAC's start-up spike lifts NTAIL and the replica loop leaves VBP 30 mV low at ON (the failure note on the carrier's sweep). The pulse's frequency still follows the bias state at ON: 3966 MHz 20 ns after PDB and 3561 MHz 250 ns after at tt. On each of the eight tt mismatch dies of the pulse bench at code 127 the antenna carries at least 8 carrier cycles in both pulses (table above): the driver's first and third stages pass no DC difference, so the offsets that the carrier path adds up under mismatch no longer hold the antenna at one level (the failure note on the antenna held at one level). On a second draw of eight dies (`--seed 2`, run folder, schematic) one die, whose ring swings only 66 mV peak-to-peak, gives 7.0 cycles. `function_typical` is met with PDB held high between the macro bench's slots; keyed with PDB low between pulses, as the pin table has it, a pulse that follows another fails its sign at ff_hot (row `bpsk_opposition`). For pulses keyed from the powered operating point, the carrier path keeps the ring's carrier to the antenna at every corner and crossing run (`doc/crossings.md`, run before this mend); on the carrier rows (`signoff/carrier.toml`) 20 ns after PDB every case carries a carrier, but 9 of 12 give 3.5 to 5.5 cycles. At ss_cold the macro bench counts 9 events and the prescaler 0 ring periods in trim mode. ITRIM moves 3.9 times from ss_cold to ff_hot at a fixed code (the ITRIM bench, `signoff sim benches/blocks/blocks.toml itrim`, IREF at each corner's value: 62.1 and 90.3 uA at codes 0 and 127 at tt, 33.6 and 48.4 at ss_cold, 131.8 and 194.4 at ff_hot), so the trim cannot reach 4492.8 MHz at ss_cold or ff_hot, and at ss_cold the pulses 20 ns after PDB run at 1.4 and 2.4 GHz (the failure note on the pulse after the lead gives the ss_cold start-up). `signoff/pending` lists every row that is not met, with its best figure and reason, and `doc/crossings.md` the crossings and mode changes.

## Tools

The project needs ngspice (45 here), the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

On a fresh machine these two commands do all the set-up, the first installing the Python packages it needs:

    make pulse      # the main job: trim search and two pulses at tt on the whole macro
    make test       # the measurement code's tests

## Commands

| Command | What it does |
|---|---|
| `make pulse CORNER=ss TEMP=0 CODE=74` | runs the pulse bench on the whole macro and writes one 3 ns pulse per DATA value to `build/pulse/spec/pulse/*/pulse.raw`; without CODE it runs the trim search on transistors first |
| `make spectrum` | prints the -10 dB bandwidth, the first sidelobe and the BPSK phase error of that record |
| `make test` | runs the pytest suite |
| `make signoff` | `signoff run signoff/diegate.toml` |
| `signoff sim signoff/diegate.toml BENCH --corner CORNER` | one sign-off bench (macro, pulse, energy, standby, standby_pins, polarity_pair, stream, bias, stability) at tt, ss_cold or ff_hot |
| `signoff run signoff/carrier.toml` | the whole macro's carrier at the antenna at tt, at typical process on 1.62 V over temperature and at the passive crossings, settled and 20 ns after PDB; CI runs it beside `signoff/diegate.toml` |
| `make ring` | the ring's frequency at ITRIM 75, 91 and 107 uA at the three corners |
| `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER` | a block's own bench (ring, core_carrier, prescaler, driver, trimdac, itrim, hysteresis, settle, modes) at a sign-off corner or one of the crossings of `doc/crossings.md`; CI does not run these |
| `make trim`, `make layout`, `make extract`, `make model-check` | not built yet; they stop with a message |

CORNER is the process (tt, ss or ff). `make pulse` runs through `signoff sim` at that process's sign-off corner (tt, ss_cold or ff_hot), with its resistors and capacitors, at the corner's supply and temperature unless VDD or TEMP is given, so a user's figures come from the same models as the sign-off.

## Documents

- `doc/design_review.rst`: the review's findings and the test or run that covers each.
- `doc/crossings.md`: each block's shortest bench at the crossings of the specification's ranges, and the mode changes.
- `doc/failures/`: one note for each design failure met, with its cause and fix.
