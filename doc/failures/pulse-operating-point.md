# One mismatch sample of the pulse bench found no operating point

Once the pulse bench's trim trials started with PDB already high (so that each trial sees a settled bias, as the trim logic does after its 1.6 us wait), mismatch sample 3 at tt failed gmin and source stepping, fell back to a transient operating point and ran until the bench's 40-minute limit in the CI run of 2026-12-23. With PEN high at the operating point the SCL divider's latches are live and balanced on a static CP/CN, a state with several solutions.

PEN now rises 0.5 ns into each trial, after the operating point, so the prescaler is clamped while ngspice solves it. The same sample then converged at once, and the next CI run took 17 minutes in all (`signoff sim signoff/diegate.toml pulse --corner tt --samples 3`, schematic).
