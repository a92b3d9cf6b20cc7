# The prescaler's converter stops above 3 GHz at ss_cold

The SCL divide-by-2 works over the whole band at every corner, but its output is turned into CMOS levels by an AC-coupled self-biased inverter. At 1.62 V and 0 C that inverter sits near threshold with about 1.5 uA and 30 uS, so it cannot follow the SCL swing above about 3 GHz; DIV then never toggles. On the prescaler's bench it divides by exactly 64 at 3.0 GHz at ss_cold and at 3.5 and 7.5 GHz at tt and ff_hot.

A differential-pair converter into a PMOS mirror, and a push-pull mirror, ran out of headroom at 1.62 V; an AC-coupled LVT pair into a mirror gave full swing at 6 GHz but then the first TSPC stage failed. The kept ring runs below 3.2 GHz at ss_cold, so the macro's ss_cold runs sit at the converter's edge. The next step is a buffer between the first two TSPC stages and a replica-biased threshold for the converter.

With a fully symmetric netlist the SCL divider also sat at its balanced point after PEN rose (seen at ff_hot). One load resistor of the slave latch is 4% longer, an offset of about 5 mV, so the divider leaves that state the same way at every start.

## The prescaler on the replica-held ring

The replica-held ring's taps swing only about 0.26 V, and the carrier is nearly sinusoidal. Fed straight from stage A's tap, the SCL divider toggled DIV only a few times in 50 ns of trim mode at tt, while on its own bench it divides by exactly 64 with a square CML clock of the same swing. A resistor-loaded pair between the tap and CP/CN (the ring's clock buffer, 0.6 V of swing) restored exactly 64 ring periods per DIV period at codes 0 and 127 at tt (macro bench, schematic). At ff_hot the CI run still counts 48 and 56.
