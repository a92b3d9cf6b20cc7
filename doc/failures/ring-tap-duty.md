# Ring taps that lost their swing

The ring's nodes rise slowly through the loads and fall fast through the latch, so each node sits below the midpoint for about two thirds of a period. A plain inverter chain narrowed the high phase at every stage; with 20 fF on RP the swing fell to 0.05 V, and a CMOS keeper pair between the complementary chains latched into one state.

Fix: the middle inverter of each chain has a weak NMOS (3/0.75 um), which moves its threshold up and brings the duty cycle back near 50% at tt on the ring's bench. RP swings 1.83 V at tt and code 64, and 1.6 V or more at every corner (`make ring`). CP swings only 0.78 V at ff_hot. In the macro the carrier is still lost further on; see the note on the output chain.
