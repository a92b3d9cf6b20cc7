# Carrier stages without gain

The carrier path from the ring's nodes to SP/SN is current-mode: one CML tap per stage, LVT pairs into kit poly loads on NDRV tails, and stage B's tap behind a gain stage into the swap. The first cut gave no gain at all at the ring's frequency.

## First cut

Carrier bench at code 0 (real bias and trim DAC), schematic, differential peak over the last 0.7 ns of the 3 ns window:

| Stage | Sizes | tt | ff_hot |
|---|---|---|---|
| ring, stage B | | 0.25 V | 0.30 V |
| tap | LVT 1.5/0.15, 4 units, 970 ohm | 0.15 V | |
| gain stage | LVT 6/0.15, 8 units, 620 ohm | 0.17 V | |
| SP - SN, behind 8 um gates | | 0.17 V | 0.13 V |

## Cause

An LVT pair at L = 0.15 with its source near 1 V has little gm per current at the densities these stages ran at. Single device at tt, drain 1.6 V, source 0.9 V, body on VSS:

| Current density | gm/Id |
|---|---|
| 5 uA/um | 20 /V |
| 22 uA/um | 12 /V |
| 45 uA/um (body on source) | 8 /V |
| about 100 uA/um | about 4 /V |

The tap's 1.5 um pair on four units ran at about 100 uA/um, so its gain was 0.6 whatever the load; the 6 um stage on eight units ran at 50 uA/um and gave 1.1. A wider tap pair cannot buy the gm back: the held ring fell 1.8% at tt code 0 with a 2 um pair and 4.4% with 3 um, against 0.4% at 1.5 um.

## Fix

The tap keeps the 1.5 um pair and runs it on two units into about 3 kohm (gain 1.1 at 4.5 GHz). The gain and output stages run at about 25 uA/um (6 um on three units, 14 um on seven), which gives 1.7 and 1.55 at 4.5 GHz. The chain from the ring's nodes to SP now gains 2.7 at 4.5 GHz at tt in an AC run of the chain alone.

## NDRV's step at ON

The carrier tails' switched nodes sit at 0 V while ON is low and at 0.8 to 1 V while it is high, since the pairs' sources sit a VGS below CML levels near VDD. At ON their gate-drain capacitance pulled NDRV up by 45 mV, and the first cycles carried 17% more current: 0.67 V of differential peak at ff_hot, code 127. A kit MIM capacitor of 12 by 12 um on NDRV inside the ring holds the step to 21 mV, and with seven units in the output stage rather than eight the peak there is 0.54 V. The same high drain voltage puts 95 to 100 uA through a unit at tt, not the 80 uA it carries at 0.35 V.
