# Current through the frozen ring

With ON low each stage clamps OUTP to VSS and OUTN to VDD. The first cut switched the stage's supply off with a PMOS in series, and left the PMOS loads on. A transient at tt showed 44 uA per stage with ON low: current ran from the OUTN clamp back through the OUTN load to the open supply node, and down through the OUTP load into the OUTP clamp.

Fix: the load gates are driven by ONB, so both loads are off while ON is low, and the series supply switch was removed. The ring bench prints `frozen_supply_ua`, which is now the reference diode and its quarter-size copy alone (120 uA at tt and code 64 with the bench's ideal ITRIM sink, from `make ring`; in the macro it flows only while PDB is high).
