# The swap's gates lose the carrier at ss 1.62 V

At ss 1.62 V (0 and 85 C) the driver's bench passes no carrier with RP at 45, 50 or 55%: one chain of the taper stops in its second or third stage and the antenna holds a DC step of about 0.33 V, or nothing. At tt, ff_hot and ff 0 C all 13.5 cycles pass at every duty in the band; ff 85 C on 1.62 V passes only at 50%. Figures per corner are in the table at the end (schematic).

## Cause

At ss 1.62 V the NMOS threshold with body effect and the PMOS threshold add up to about the supply, so a transmission gate barely conducts while its output crosses the middle of the supply. Measured on the bench at ss_cold, RP at 50%:

| Quantity | Value |
|---|---|
| gate current with RP at 1.40 V and SP at 0.67 V | about 240 uA, so above 3 kohm |
| capacitance behind the gate (route and taper input) | 14 fF |
| RP's top, converter inverter into the gates | 1.45 to 1.55 V (1.70 V through a resistor instead) |
| SP, SN | 0.05 to 1.3 V, rising in about 130 ps |
| inverter threshold, PMOS 1.5 to 3 times the NMOS | 0.75 to 0.78 V |

SP rises slowly above about 0.6 V, where the NMOS has stopped and the PMOS, with RP not at the rail, has little overdrive. The short phase then stays near the taper's threshold and dies within two stages. The taper itself is marginal: an inverter at fan-out one takes 36 ps and fan-out two 48 ps at ss_cold, against a short phase of 100 ps at 45% duty.

## Attempts

Driver's bench at ss_cold with RP at 45% and 55%, schematic. "Passes" is both windows' cycle count.

| Change | Passes |
|---|---|
| swap replaced by a wire (SP = RP), present taper | 13 and 13.5 at 45%, 12.5 at 55%, 351 to 359 mV |
| swap replaced by 500 ohm per side | 13 at 45% |
| swap replaced by 1 kohm per side | 0.5 |
| gates 1.5/6, 2/8, 2.5/10, 4/12 um (NMOS/PMOS) | 0.5 each; wider gates load RP and lower its top |
| LVT NMOS in the gates, 2.5/5 and 4/12 | 0.5 |
| first stage 2.25/0.75, 2/2, 3/2; eight stages of x1.4; PMOS twice the NMOS | 0 to 1 |
| NMOS input stage with cross-coupled PMOS loads | 0.5 to 1; the weak PMOS loses the rising edges |
| latch after the first inverters, tail on while SP or SN is high | the latch holds one state |
| first inverter with an LVT NMOS on a PDB footer, then a taper ending at fan-out three | 1; the LVT stage regenerates SP, the next stage loses the short phase |
| PMOS cross-coupled pair on SP and SN, enabled while ON is high | 0.5 |
| inverters inside the swap right after the gates, so the gates see 2 fF | 0 to 0.5; SP behind the gates now reaches 1.6 V but rises in 100 ps |
| AC-coupled inverter at a replica's threshold inside the swap, as in the converter | 0.5; the threshold node settles in 1.5 ns and the first inverter's short phase stays at 0.5 V |

## Where it stands

The swap and the driver are unchanged. The bench's duty calibration now takes five half steps: with a heavy load on RP its duty moves up to 2.2 times as much as the skew, and the single full step it used put RP at 53% when 50% was asked at ss_cold, and at 73% when 55% was asked with wider gates.

The path needs a stage that turns a slow, centred 1.3 V swing into full swing at 4.5 GHz on 1.62 V ss, or a carrier at the gates with faster edges than the converter's 10/5 um output gives into them. Not yet tried: a regenerating buffer in front of the gates, and a taper of fan-out one and a half that ends in a stage of fan-out three into the output devices, behind a regenerating input.

Figures, `signoff sim benches/blocks/blocks.toml driver --corner CORNER --at duty=D`, schematic, present swap and driver (cycles in window 0 / window 1):

| Corner | RP 45% | RP 50% | RP 55% | peak at 50% | charge per pulse at 50% |
|---|---|---|---|---|---|
| tt | 13.5 / 13 | 13.5 / 13.5 | 13.5 / 13.5 | 460 mV | 23.4 pC |
| ss_cold | 0.5 / 0.5 | 0 / 0 | 0 / 0 | 0 | 0.7 pC |
| ff_hot | 13.5 / 13.5 | 13.5 / 13.5 | 13.5 / 13.5 | 533 mV | 30.6 pC |
| ss 1.62 V 85 C | 0.5 / 0.5 | 0 / 0 | 0 / 0 | 0 | 0.9 pC |
| ff 1.98 V 0 C | 13.5 / 13.5 | 13.5 / 13.5 | 13.5 / 13.5 | 618 mV | 31.3 pC |
| ff 1.62 V 85 C | 1 / 0.5 | 13.5 / 13.5 | 0.5 / 0.5 | 371 mV | 20.2 pC |
| ss_cold, passives low | as ss_cold | | | | |
| ff_hot, passives high | as ff_hot | | | | |

The driver and swap hold no kit resistor or capacitor, so the two passive crossings repeat their process corners.
