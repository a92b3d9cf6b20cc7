# The bias spends most of the pulse energy

The DAC's unit sources are sized for matching (127 units of 0.42/16 um), which puts about 4.8 pF on NBIAS. A 20 x IREF diode with a timed boost did not settle within the 20 ns PDB lead: switching the boost off disturbed NBIAS by 30 to 60 mV, and the runs settled in 38 to 64 ns. The bias therefore runs 80 x IREF into its diodes for as long as PDB is high, about 65 pJ of every 25 ns PDB window at tt on the bias block's bench.

Energy per pulse on the whole macro (energy bench, tt, schematic) came to 103 pJ in a hand run with the first ring reference, against the row's 100 pJ. The ring's reference copy was then cut to a quarter of ITRIM, and PDB-gated supply headers were added; the CI sign-off run then read 103.9 pJ. The fix is on the bias side: a smaller NBIAS load (unit sources on a shorter L with the DNL budget rechecked against the kit's narrow-width mismatch factor), or a boost whose switch-off does not kick NBIAS.
