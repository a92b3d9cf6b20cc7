# ITRIM spreads 0.55 to 2 times over corners

On the bias block's bench, ITRIM at code 127 was 104.7 uA at tt, 56.9 uA at ss_cold and 208 uA at ff_hot. The unit sources (L=16) are mirrored from an NBIAS diode of L=2, and the base current from a device of L=2 as well: devices of unequal length track poorly over process and temperature, and the short input and PMOS mirrors of the bias add their own drain-voltage errors. At ss_cold the first cut also lost its cascode headroom into the ring's reference diode (see the note on ITRIM headroom).

Not fixed yet. The trim only needs ITRIM to be monotonic in the code with a bounded LSB, but a spread this wide moves the ring's current range away from where the ring oscillates cleanly. The next bias keeps the diode and the units at one length and cascodes the PMOS mirror.
