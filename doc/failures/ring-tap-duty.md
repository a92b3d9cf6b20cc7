# Ring taps that lost their swing

The ring's nodes rise slowly through the loads and fall fast through the latch, so each node sits below the midpoint for about two thirds of a period. A plain inverter chain narrowed the high phase at every stage; with 20 fF on RP the swing fell to 0.05 V, and a CMOS keeper pair between the complementary chains latched into one state.

Fix: the middle inverter of each chain has a weak NMOS (2.4/0.6 um), which moves its threshold up and brings the duty cycle back near 50% at tt. RP swings 1.6 V at tt and code 64. The correction is sized at tt; across corners the taps still swing 1.4 V or more on the ring bench.
