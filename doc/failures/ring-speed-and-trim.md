# The ring's frequency does not follow its tail current

The ring was to be a current-mode stage whose delay is C times swing over current, so that the trim current sets the frequency and process only moves it by the spread of C and swing (the architecture, Ring stage; design review DR1 and DR2). On SKY130 at 1.62 to 1.98 V a two-stage ring needs hysteresis in each stage to oscillate at all, and every stage with enough hysteresis that was tried swings 1.2 to 1.3 V and is limited by device speed, not by its tail current.

## What was tried

Each variant was a two-stage ring with estimated wire loads and one CMOS buffer per node, run at tt, ss_cold and ff_hot on scratch copies of the ring bench.

| Stage | Result |
|---|---|
| LVT pair, PMOS latch, PMOS triode loads | oscillates only in a narrow band of load and latch widths; no sizing oscillated at all three corners and both ends of the tail range; frequency falls as the tail current rises |
| LVT pair, PMOS latch, PMOS diode loads behind a switch | oscillates everywhere; 2.7 GHz at ss_cold; +11% frequency for 3 x the tail current |
| fully starved latch (PMOS head and NMOS tail current sources) | 1.6 to 2.3 GHz at tt; stops at low currents |
| LVT pair and LVT latch pair on their own tails, PMOS triode loads (kept) | oscillates at every corner and code; frequency falls 5% from code 0 to code 127 at tt |

## Cause

The latch must win against the loads at the balanced point, or two stages have too little phase to oscillate. That needs a swing above a PMOS threshold, and with it the low side falls to within 0.2 V of the tail node, so the tail leaves saturation during each transition and the slewing is set by the devices. A larger tail current then mainly raises the swing, which slows the ring.

## Where it stands

The kept ring ran 4776, 4570 and 4451 MHz at codes 0, 64 and 127 at tt, 3105 to 2865 MHz at ss_cold and 5586 to 5478 MHz at ff_hot (`make ring`, schematic). The DR1 gate (5.4 GHz at ss_cold, code 127) is missed by 2.5 GHz, the fixed-code spread is 1.87 against 1.37, and the code range spans 7% of frequency at tt against the 42% of current. 4492.8 MHz lies inside the code range only at tt. Every corner row that needs the trim stays pending.

## Next

The replica-held ring that followed is described in the note on the ring's soft swing: its frequency now follows ITRIM, and the search keeps a bit while the ring is at or below 4492.8 MHz, the trim logic's rule.
