# The ring stuck at its balanced point

In the first integrated run the ring never started: stage A sat with both outputs at 0.45 V and stage B with both at 1.79 V. ONB (loads on, OUTP clamps off) was made from ON by one inverter and ONI (tails on, OUTN clamps off) by two, so for one gate delay the loads were on and the tails off. Every node rose to VDD, the frozen state was lost, and the symmetric state that followed is stable.

Fix: ONI is made first and ONB from ONI, so the tails and the OUTN clamps act one gate delay before the loads. The first stage pulls its OUTN down while its OUTP is still clamped, which is the first edge of the frozen start. The ring bench prints `first_edge_ps` (ON at the pin to the first crossing of stage A, 342 ps at tt and code 64, from `make ring`).
