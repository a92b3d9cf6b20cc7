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
       replica-held PMOS loads behind drain switches. Once its swing loop has
       settled the held ring reaches only 4436 MHz at ss_cold and 107 uA
       (5.4 GHz goal), and it stops at ff 1.62 V 85 C; see the failure note on
       the held ring's settling. *Open.*
     - ``make ring`` (ring bench, ITRIM 75, 91 and 107 uA at three corners);
       the pulse bench at ss_cold.
   * - DR2
     - A 7-bit code cannot cover a device-limited corner spread at a fine LSB.
     - serious
     - The replica loop sets the loads, so the frequency follows ITRIM
       (1.31 to 1.45 over the code range, held and settled), but ITRIM itself
       moves 3.6 times from ss_cold to ff_hot at a fixed code (ITRIM bench).
       *Open.*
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
     - Budget rebuilt with an LSB of 15 MHz. The held ring's LSB is 8.3 to
       9.7 MHz (``make ring``), and a 3 ns window runs 2 to 192 MHz away from
       the settled held ring, against the budget's 8 MHz trim-to-pulse offset.
       *Open.*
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
       drain switches, tails and loop from ITRIM. The held ring's frequency
       rises with the code at every corner; the nodes swing 0.12 to 0.20 V,
       well below VSW. The loop's phase margin is 57 to 73 deg (design target
       60). *Open* for 5.4 GHz at ss_cold.
     - ``make ring`` at three corners; stability bench, row
       replica_stability.
   * - DR12
     - Inverters at a small-swing carrier drop cycles.
     - serious
     - No inverter carries the carrier: CML taps with gain, two gain stages to
       RP/RN and a CML driver chain (DR20). The keyed pulses at tt carry the
       ring's carrier to the antenna (macro bench).
     - macro bench (function_typical); core carrier and driver benches;
       function_corners.
   * - DR13
     - The DAC's matched gates made the bias the largest energy term.
     - serious
     - Not changed in the netlist, whose ITRIM moves from 38 to 138 uA at
       code 0 between ss_cold and ff_hot (ITRIM bench). A bias of matched
       cascoded mirrors held ITRIM within -2.6 and +3.3% and the energy at
       127.3 pJ, but settled in 44 to 65 ns and cost the macro its prescaler
       count at tt; see the failure note on ITRIM's spread. *Open.*
     - energy bench; ITRIM bench (``signoff sim benches/blocks/blocks.toml
       itrim``); bias bench (row bias_startup).
   * - DR14
     - The ON edge kicks the loads' gate bias.
     - serious
     - Drain switches between the loads and the ring nodes, the same closed
       switch in the replica. The ON edge still moves NTAIL and the replica's
       drain, and the held ring slows by 15 to 20% over 30 ns as the loop
       recovers. Stages that steer their input tail instead held a 3 ns window
       within 24 to 52 MHz of the held ring, but the converter then lost the
       carrier at tt, so they are not kept (failure note on the held ring's
       settling). *Open.*
     - ring bench (``freq_mhz`` against ``freq_pulsed_mhz``).
   * - DR15
     - The hysteresis condition ignored the loads' curve and the drains.
     - serious
     - A fixed-gate PMOS beside each load keeps the load linear at ff_hot.
       The stage's hysteresis sweep gives a latch ratio of 1.31 at ff_hot and
       code 0 but 1.22 at ss_cold and code 127 and 1.13 at ff_hot and code
       127 (1.3 needed). *Open.*
     - hysteresis bench (``signoff sim benches/blocks/blocks.toml
       hysteresis``) at three corners.
   * - DR16
     - Holding NBIAS does not help the first PDB rise.
     - serious
     - The bias bench starts from every node at 0 V and feeds the core through
       the power-down headers, as the macro does. No hold is added; the DAC
       units stay at 0.42/16 for their DNL (0.42 LSB at 3 sigma, kit mismatch
       model), which needs about 4 pF on NBIAS, not 2. *Open.*
     - bias bench from every node at 0 V (row bias_startup).
   * - DR17
     - A full-size replica burns through the whole PDB window.
     - moderate
     - Replica at 1/6 of the width and current (1/8 would put the fixed-gate
       device below minimum width).
     - energy bench.
   * - DR18
     - The suggested converters miss a 50% duty cycle at ss_cold.
     - moderate
     - No converter is left in the pulse path (DR20). RP/RN's duty is 48 to
       52% at every sign-off corner and crossing, codes 0 and 127.
     - core carrier bench (``signoff sim benches/blocks/blocks.toml
       core_carrier``) at the corners and crossings.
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
     - Both loads are switched off by ONB, the OUTN clamps hold the other side
       high, and ONI leads ONB so the first stage leaves the frozen state in
       the right direction.
     - ring bench (``frozen_supply_ua``, ``first_edge_ps``); standby and
       energy benches.
   * - R2
     - A 5.4 GHz target at code 127 leaves fast dies untrimmable, since the
       code range spans at most 1.42 in current.
     - serious
     - The arithmetic holds for a ring whose frequency follows its current,
       which the held ring does. No code-127 target other than the plan's
       5.4 GHz is adopted, and the held ring misses even 4492.8 MHz at 107 uA
       at every corner. *Open.*
     - ``make ring``; the pulse bench at every corner.
   * - R3
     - IREF has no stated tolerance, and the trim range has almost none to
       spare.
     - serious
     - IREF is 10 uA within 5%; ss_cold runs at 9.5 uA and ff_hot at 10.5 uA,
       and every bench takes IREF from the corner. The trim range itself is
       still short (DR1, R2). *Open.*
     - every row at ss_cold and ff_hot.
   * - DR20
     - A CMOS path from the ring to the antenna fails at ss 1.62 V.
     - serious
     - Current-mode to the antenna: taps and gain stages on kit poly loads and
       NDRV tails, the swap on CML levels, a three-stage CML chain into NMOS
       push-pull outputs. NDRV is a poly resistor's current, so swings hold
       over the resistor corners.
     - core carrier and driver benches at the corners and crossings;
       differential_peak; carrier rows (``signoff/carrier.toml``).
   * - DR21
     - A transmission gate at mid-supply barely conducts at ss 1.62 V.
     - serious
     - The swap's gates sit on RP/RN near VDD, 8 um PMOS and minimum NMOS;
       SP - SN keeps 0.38 V at ss_cold and 0.34 V at the worst crossing.
     - core carrier bench; bpsk_opposition and differential_peak at ss_cold.
   * - Carrier at the crossings
     - The CMOS converter lost the carrier at tt 1.62 V, ff 85 C with
       passives high and ss with passives low; no bench ran those crossings.
     - serious
     - Current-mode path (DR20); the settled pulses now carry every cycle of
       the ring. *Open* for the ring's speed and the bias's start-up.
     - carrier rows, ``signoff/carrier.toml``.
   * - INV on a junction
     - INV high with PDB low fed the gated core through a PMOS junction,
       past the standby limit, and moved the INV 1 pulse's phase.
     - serious
     - INV drives gates only.
     - rows standby_pin_states and bpsk_after_power_down.
   * - Pulse after the lead
     - VBP still slewed from VDD through a pulse keyed 20 ns after PDB; the
       carrier swept and the sidelobe rose to -8.1 dBc.
     - serious
     - NTAIL from four legs; a VBP pull-down enabled only after a cold start.
     - rows sidelobe_after_lead and sidelobe_after_lead_fast.
   * - Carrier sweep
     - The ring started 1 V apart, and NTAIL's kick at ON decayed through the
       pulse; the carrier swept, with sidelobes to -8.5 dBc.
     - serious
     - Loads close ahead of the tails; NTAIL kick cancelled; faster replica
       amplifier. *Open* after 2 ns of PDB low.
     - rows sidelobe_after_long_lead, sidelobe_in_stream,
       sidelobe_after_short_power_down.
   * - Carrier offsets
     - Under mismatch the carrier path's offsets exceeded the ring's small
       swing; the antenna held one level on four of eight tt dies.
     - serious
     - Driver stages 1 and 3 on one tail per side, MIM between the sources.
     - rows carrier_under_mismatch_after_lead, carrier_under_mismatch_powered.
