diegate design review
=====================

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second review of the plan added three cases.
Each finding is listed with the test or run that covers it. A finding marked
*open* has no covering run yet, or its run still fails; ``signoff/pending``
carries it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR1
     - A full-swing starved stage cannot make 55.6 ps at ss_cold, so the ring
       misses 4492.8 MHz there.
     - serious
     - Current-mode stages with an LVT pair, an LVT latch on its own tail and
       replica-held PMOS loads, frozen by steering the input tail. The held
       ring reaches 5232 MHz at ss_cold and code 127 (5.4 GHz goal); see the
       failure note on the held ring's settling. *Open.*
     - ``make ring`` (ring bench, codes 0, 64 and 127 at three corners);
       the pulse bench at ss_cold.
   * - DR2
     - A 7-bit code cannot cover a device-limited corner spread at a fine LSB.
     - serious
     - The replica loop sets the loads, so the frequency follows ITRIM. With
       ON held high and the loop settled the fixed-code spread is 1.01 to
       1.05 and 4492.8 MHz lies at codes 40 to 49 at the three corners.
     - ``make ring``; the README's ring table.
   * - DR3
     - The bias cannot recharge the DAC's gates within the 20 ns PDB lead.
     - serious
     - The bias runs a large current into the NBIAS and NCAS diodes while PDB
       is high; the DAC's unit tails are held at VSS just after power-up.
     - bias bench, row bias_startup; the pulse bench's 20 ns lead.
   * - DR4
     - The centre-error budget left out terms.
     - serious
     - Budget rebuilt with an LSB of 15 MHz. The held ring's LSB near
       4492.8 MHz is 9.5 to 11.6 MHz (``make ring``), and a 3 ns window runs
       21 to 54 MHz above the held ring, against the budget's 8 MHz
       trim-to-pulse offset. *Open.*
     - pulse bench, row centre_after_trim, with mismatch.
   * - DR5
     - Trimming in continuous mode trims a different circuit from the pulse.
     - moderate
     - The pulse bench trims in trim mode (ON high, DRV low, prescaler on,
       frequency read at CP/CN) and prints the trim frequency beside the
       pulse's centre. The macro has a separate core supply branch and MIM
       decoupling.
     - pulse bench (``trim_mhz`` against ``centre_mhz``).
   * - DR6
     - The driver's switching energy was a fifth of what its size needs.
     - serious
     - NMOS follower (28 um) and pull-down (24 um) per output behind a
       six-stage taper; the peak is 435 mV at tt against the 300 mV target at
       ss_cold, and the macro reads 142.4 pJ (CI run). *Open.*
     - energy bench, row energy_per_pulse; row differential_peak.
   * - DR7
     - A plain Hilbert envelope reads artefacts at the gate edges.
     - serious
     - Zero-phase Gaussian band-pass of plus and minus 1 GHz around the centre
       before the analytic signal; 90% of the median of the middle third.
     - ``tests/test_pulse_figures.py`` (ramps of known length, a halved ramp,
       a carrier at full amplitude from the edge).
   * - DR8
     - CMOS inputs behind CML stages float with PEN or PDB low.
     - serious
     - The prescaler clamps its converter and every TSPC node through static
       devices; the ring's frozen state defines every tap while ON is low.
     - standby bench, row standby_power.
   * - DR8a
     - Found on the schematic, not in the plan: with PDB low the short PMOS
       devices of the core and the driver leak 3.5 uA at ff_hot, 7.7 uW
       against 5 uW.
     - serious
     - A headers block (not in the plan's block list) opens the core's and the
       driver's supply branches while PDB is low; 0.63 uW at ff_hot.
     - standby bench, row standby_power; planted fault on the header gate.
   * - DR9
     - Dropped prescaler edges at search frequencies pass every bench.
     - serious
     - The macro bench counts ring periods per DIV period at codes 0 and 127.
     - macro bench, rows function_typical and function_corners.
   * - DR10
     - The DIV-domain flops are never reset.
     - moderate
     - Not built: the trim logic comes with the model. *Open.*
     - logic bench and reset test (pending).
   * - DR11
     - A ring with fixed loads does not follow its trim current.
     - serious
     - Replica loop on the loads' gate (VSW = 2/7 of VDD from poly units),
       tails and loop from ITRIM. The held ring's frequency rises with the
       code at every corner by 1.27 to 1.36 over the code range; the nodes
       swing 0.19 to 0.45 V, below VSW. *Open* for 5.4 GHz at ss_cold.
     - ``make ring`` at three corners; the replica loop's phase margin is not
       built (row replica_stability pending).
   * - DR12
     - Inverters at a small-swing carrier drop cycles.
     - serious
     - A CML tap per stage; a converter of two resistor-loaded pairs, each
       output AC-coupled into an inverter biased from an inverter replica, off
       with both outputs low while ON is low. At tt the keyed pulses carry the
       carrier to the antenna; at ss 1.62 V 0 C no carrier passes. *Open.*
     - macro bench (function_typical); converter and driver benches;
       function_corners.
   * - DR13
     - The DAC's matched gates made the bias the largest energy term.
     - serious
     - Not changed yet. *Open.*
     - energy bench; bias bench (pending).
   * - DR14
     - The ON edge kicks the loads' gate bias.
     - serious
     - Drain switches first, which still left NTAIL and the replica's drain
       moving at every ON edge and the held ring 15 to 20% slower after 30 ns.
       Now the loads never switch: both tails conduct whenever the bias runs,
       ON steers the input tail, and the switched buffers have their own tail
       reference. A 3 ns window runs 21 to 54 MHz above the held ring
       (4 MHz target). *Open.*
     - ring bench (``freq_mhz`` against ``freq_pulsed_mhz``).
   * - DR15
     - The hysteresis condition ignored the loads' curve and the drains.
     - serious
     - A fixed-gate PMOS beside each load keeps the load linear at ff_hot.
       Latch ratio 1.33 at ff_hot and code 0, 1.19 at ss_cold and code 127
       (1.3 needed), from an AC current injection at balance; the DC
       hysteresis sweep is not built. *Open.*
     - ring bench at three corners; DC sweep pending.
   * - DR16
     - Holding NBIAS does not help the first PDB rise.
     - serious
     - Not changed yet. *Open.*
     - bias bench from NBIAS at 0 V (pending).
   * - DR17
     - A full-size replica burns through the whole PDB window.
     - moderate
     - Replica at 1/6 of the width and current (1/8 would put the fixed-gate
       device below minimum width).
     - energy bench.
   * - DR18
     - The suggested converters miss a 50% duty cycle at ss_cold.
     - moderate
     - The converter biases its first inverters from an inverter replica
       through AC coupling. RP's duty is 48% at tt and 49% at ff_hot on the
       ring-and-converter bench, and there is no carrier at ss 1.62 V 0 C;
       see the failure note on the converter. *Open.*
     - converter bench at three corners; function_corners.
   * - DR19
     - Clamped nodes carry the loads' leakage at ff_hot.
     - moderate
     - None needed: the PDB-gated headers (DR8a) open the core's and the
       driver's branches.
     - standby bench, row standby_power.
   * - R1
     - The frozen ring draws static current through the load on the clamped
       side, or loses its defined start.
     - serious
     - The input tail is steered into OUTP while ON is low, so the frozen
       state is held by the stage's own current (about 0.68 mA for the two
       stages at tt and code 64, through the whole PDB window) and the latch.
       FREEZE = NAND(ON, ONI) overlaps the tail switch at both edges. The
       static current is the price of DR14's fix; this change of the plan has
       not had a review of its own.
     - ring bench (``frozen_supply_ua``, ``first_edge_ps``); standby and
       energy benches.
   * - R2
     - A 5.4 GHz target at code 127 leaves fast dies untrimmable, since the
       code range spans at most 1.42 in current.
     - serious
     - The arithmetic holds for a ring whose frequency follows its current,
       which the held ring does (1.27 to 1.36 over the code range, fixed-code
       spread 1.01 to 1.05). The replica's fixed device is chosen to put
       4492.8 MHz mid-range (codes 40 to 49) rather than 5.4 GHz at ss_cold
       and code 127, which is missed (5232 MHz). *Open.*
     - ``make ring``; the pulse bench at every corner.
   * - R3
     - IREF has no stated tolerance, and the trim range has almost none to
       spare.
     - serious
     - Not built: no bench varies IREF yet, and the pin table carries no
       tolerance. *Open.*
     - pending: centre_error_mhz at both IREF limits at the extreme corners.
