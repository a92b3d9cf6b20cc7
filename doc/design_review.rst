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
     - Current-mode stages with an LVT pair, a latch on its own tail and PMOS
       triode loads, gated by a parallel clamp and tail switches. The ring still
       reaches only 2.9 GHz at ss_cold and code 127 (5.4 GHz needed); see the
       failure note on the ring's frequency. *Open.*
     - ``make ring`` (ring bench, codes 0, 64 and 127 at three corners);
       the pulse bench at ss_cold.
   * - DR2
     - A 7-bit code cannot cover a device-limited corner spread at a fine LSB.
     - serious
     - Frequency was to follow the tail current. The kept ring's frequency is
       device-limited: fixed-code spread 1.87 (1.37 allowed), 7% of frequency
       over the code range at tt. *Open.*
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
     - Budget rebuilt with an LSB of 15 MHz. The kept ring's LSB at tt is about
       2 MHz, but the code range covers 4492.8 MHz only at tt. *Open.*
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
     - Output stage sized for the peak at tt (32/16 um); the energy bench
       measures the whole macro from two pulse rates.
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
   * - R1
     - The frozen ring draws static current through the load on the clamped
       side, or loses its defined start.
     - serious
     - Both loads are switched off by ONB, the OUTN clamps hold the other side
       high, and ONI leads ONB so the first stage leaves the frozen state in
       the right direction.
     - ring bench (``frozen_supply_ua``, ``first_edge_ps``); standby and
       energy benches.
   * - R2
     - A 5.4 GHz target at code 127 leaves fast dies untrimmable, since the
       code range spans at most 1.42 in current.
     - serious
     - The arithmetic holds for a ring whose frequency follows its current.
       The kept ring misses both the target and the premise, so neither
       target is adopted yet; the next ring sets its code-127 target at the
       slowest corner near 4.6 GHz and shows 5.4 GHz as a capability with the
       tail current forced higher. *Open.*
     - ``make ring``; the pulse bench at every corner.
   * - R3
     - IREF has no stated tolerance, and the trim range has almost none to
       spare.
     - serious
     - Not built: no bench varies IREF yet, and the pin table carries no
       tolerance. *Open.*
     - pending: centre_error_mhz at both IREF limits at the extreme corners.
