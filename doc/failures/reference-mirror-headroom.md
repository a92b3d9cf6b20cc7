# ITRIM headroom and the reference mirror

The ring's reference diode (pfet 16/0.5, then 48/0.5) held ITRIM at 0.43 V at ss_cold and 107 uA, below the 0.6 V that the DAC's cascode needs. The PMOS threshold of SKY130 rises with length, so a short device is the cure: at 48/0.15 ITRIM sits at 0.72 V at ss_cold.

The short mirror then copies ITRIM with a gain that follows the drain-voltage difference between the diode and its copy: 1.3 at tt and about 1.8 at ff_hot. The tail diode was widened from 4.8 to 6.2 um to take the tt gain out. The corner dependence is left; it moves the frequency very little in this ring (see the note on the ring's frequency). A cascoded copy is the fix once the ring's frequency follows its current.
