# The carrier does not reach the antenna

The ring runs at every corner and code on its own bench, and in the macro it runs in trim mode (the prescaler counts exactly 64 ring periods per DIV period at codes 0 and 127 at tt and ff_hot). In a pulse, though, the antenna sees first a DC step of about 0.34 V, the frozen state passed through the driver, and then a carrier of only a few cycles near the end of the 3 ns window. The macro bench counts 6 keyed pulses with fewer than 8 carrier cycles at tt, so function_typical is unmet.

## Cause

Each interface after the ring is a CMOS inverter whose threshold must sit at the middle of a carrier that is nearly sinusoidal at 4.5 GHz. The ring's nodes rise slowly and fall fast, the taps, the swap's transmission gates and the driver's input load then shift the carrier's centre, and each inverter that sees a carrier off its threshold narrows one half-cycle until the next stage drops it. Tried on a pulse-mode deck at code 64, tt:

| Change | Result |
|---|---|
| taps 3.6/1.8, swap gates 1/2 um, plain driver taper | SP swings 0.15 to 1.1 V; the taper's output stage stops after two cycles |
| swap gates 2.5/5 um, taps 6/3 | SP swings 0.2 to 1.3 V; carrier appears after 1.5 ns, with gaps |
| cross-coupled keepers in the driver taper | the keepers latch while the two sides are not yet complementary |
| taper input 1/1 and 0.84/1.2 (threshold lowered) | no carrier |
| tap NMOS 2, 2.5 and 1.5 um (carrier centre raised) | SP/SN sit above the taper's threshold; no carrier |
| DCVSL converter at the ring's nodes | its outputs latch |
| stronger chain: middle 4/1, taps 8/4, swap gates 4/7, taper input 2/1 | SP/SN sit at 1.0 to 1.8 V; no carrier |

The result swings from no carrier to a usable one over a few hundred millivolts of offset, so no inverter sizing is robust over corners and mismatch.

## Fix

The ring now drives one CML tap per stage, and a converter turns stage B's tap into CMOS: two resistor-loaded pairs, then per side an AC-coupled inverter chain whose input rests at an inverter replica's threshold. While ON is low the converter draws no current and holds RP = RN = 0, so the antenna sees no step from the frozen state. At tt the macro's keyed pulses now carry the carrier to the antenna (macro bench, schematic). The converter still passes no carrier at ss 1.62 V 0 C; see the notes on the converter and on the driver taper.
