# Switch cell variants

Reference loss at ss_hot is the binding row of the core, and the series switch sets it. We drew variants of `sw_series` and `sw_shunt`, extracted each with `signoff extract` and measured it with the switch bench at the three corners, on Magic's netlist and again with one kit isolbox per drawn isolbox (`make junctions`). The chosen layout keeps 16 fingers of 4 um in the 64 um series switch and 4 fingers in the 16 um shunt, and widens both buses from 0.8 um to 1.6 um (`bus_width_um` in the spec's `[switch]`).

| figure, series switch | 0.8 um buses | 1.6 um buses (chosen) | target |
|---|---|---|---|
| Ron x Coff, tt (fs) | 357.7 | 334.7 | 300 |
| Ron x Coff, ss_hot (fs) | 517.0 | 494.1 | 430 |
| DPDT pass at tt, without / with junctions (dB) | 1.708 / 1.871 | 1.569 / 1.743 | |
| loss that the junctions add to the DPDT pass at tt (dB) | 0.163 | 0.174 | 0.08 |

The 0.8 um column is `make junctions` on a copy of the repository at 01bd3ce, and the 1.6 um column `make junctions` at 120f90d, again in the CI run at 14ab144 (2026-12-20). Neither target is reached. The rest of this note shows why.

## Variants

All figures are on Magic's netlist unless marked, with the worse of the two off levels, and come from runs of 2026-12-20 on copies of the repository at 01bd3ce (the finger and bus variants by `make junctions`, the rfnmos and isolbox variants by the same extraction and `python3 -m telstep.junctions` on the four switch cells alone). The SOA warning count was 0 in every run.

| variant | Ron (ohm), tt / ss_hot / ff_cold | Coff (fF) | Ron x Coff (fs) | DPDT pass at tt, without / with junctions (dB) | sw_series (um) |
|---|---|---|---|---|---|
| 16 / 4 fingers, 0.8 um buses | 12.21 / 17.07 / 10.29 | 29.3 / 30.3 / 28.7 | 358 / 517 / 295 | 1.708 / 1.871 | 15.68 x 15.60 |
| series 8 fingers | 11.88 / 16.46 / 10.10 | 29.1 / 30.1 / 28.4 | 345 / 496 / 287 | 1.724 / 1.886 | 11.60 x 19.60 |
| series 32 fingers | 13.23 / 18.46 / 11.13 | 30.3 / 31.2 / 29.7 | 400 / 577 / 330 | 1.811 / 1.979 | 23.84 x 13.60 |
| shunt 2 fingers | as above | as above | as above | 1.778 / 1.944 | 15.68 x 15.60 |
| shunt 8 fingers | as above | as above | as above | 1.701 / 1.870 | 15.68 x 15.60 |
| A bus on Metal1 only | 12.21 / 17.07 / 10.29 | 29.1 / 30.1 / 28.5 | 355 / 514 / 293 | 1.885 / 2.048 | 15.68 x 15.60 |
| A bus 0.6 um from the source ends | 12.23 / 17.10 / 10.31 | 29.2 / 30.2 / 28.6 | 357 / 516 / 295 | 1.711 / 1.876 | 15.68 x 15.90 |
| **buses 1.6 um** | 11.35 / 16.22 / 9.43 | 29.5 / 30.5 / 28.9 | **335 / 494 / 272** | 1.569 / 1.743 | 15.68 x 17.20 |
| buses 2.0 um | 11.18 / 16.04 / 9.26 | 29.6 / 30.6 / 29.0 | 331 / 490 / 268 | 1.548 / 1.727 | 15.68 x 18.00 |
| buses 1.6 um, series 8 fingers | 11.21 / 15.79 / 9.42 | 29.2 / 30.2 / 28.5 | 327 / 477 / 269 | 1.580 / 1.752 | 11.60 x 21.20 |
| rfnmos, 1 contact row, its own Metal2 | 12.94 / 17.79 / 11.02 | 37.1 / 38.1 / 36.5 | 481 / 678 / 403 | 1.986 / 2.131 | 16.80 x 17.52 |
| rfnmos, 1 row, Metal2 on the exit half | 13.11 / 17.97 / 11.19 | 28.6 / 29.6 / 28.0 | 375 / 532 / 313 | 1.803 / 1.935 | 16.80 x 17.52 |
| rfnmos, 2 rows, its own Metal2 | 13.35 / 18.17 / 11.44 | 49.0 / 51.2 / 47.5 | 654 / 931 / 543 | 2.367 / 2.638 | 23.77 x 17.52 |
| compact isolbox (13.08 x 7.85 um) | 12.15 / 17.01 / 10.23 | 29.5 / 30.5 / 28.9 | 359 / 519 / 296 | 1.707 / 1.857 | bounding box 210 um2, against 226 um2 |
| PWell:block ring of 1.2 um | as the first row | as the first row | as the first row | 1.708 / 1.811, ss_hot not run | bounding box 245 um2, against 226 um2 |

Eight series fingers give the lowest Ron x Coff, but the dpdt's rows get taller and its pass loss rises, and with 1.6 um buses the gain over 16 fingers is 8 fs. The compact isolbox (`compact_isolbox`) and the PWell:block ring (`pwell_block_um`) are options of the generator, off by default. The rfnmos PCell was drawn and signed off in a copy of the repository but is not an option of the generator, since it loses in every setting and needs a different drawing of the transistor.

## Why the targets are out of reach with these levers

- **Coff.** Of the 7.1 fF of Metal1 coupling between the A and Z sides of the 64 um switch, extractions at 8, 16 and 32 fingers put about 6.5 fF in a fixed part that follows the total width, plus 0.038 fF per finger. The fixed part is the PCell's own Metal1 strips, 0.16 um wide at 0.35 um spacing along 64 um, which Magic's sidewall coefficient alone gives as 6.3 fF. No bus or finger change reaches it. The rfnmos PCell's model flag lowers Coff by about 5.4 fF on the same layout, but its layout adds about 4.7 fF and 0.9 ohm back. Setting the flag on the plain nmos layout would read 291 fs in signoff, because signoff takes the flag from the schematic, while the kit's own LVS would extract that layout without it. We did not do that.
- **Ron.** About 1.2 ohm of the 2.4 ohm of parasitic resistance is the bus stretches between the cell edges and the device, 4.3 um on the A side and 3.4 um on the Z side. Magic's resistance extraction inside sw_series ignores the Metal2 strap (removing it left Ron at 12.21 ohm), so a wider bus helps and more vias do not.
- **Junctions.** The kit's `isolbox` is two junctions in series from the body to VSS, with the ring floating between them: p-well to nBuLay 61.4 fF and nBuLay to substrate 23.7 fF for the series switch at tt. Cutting each term by 10 % in turn shows the shares of the added DPDT loss: nBuLay to substrate sidewall 45 %, p-well to nBuLay area 26 %, nBuLay to substrate area 13 %, its corner term 11 %, p-well to nBuLay sidewall 5 %. The substrate side, the smaller capacitance of the two in series, is the lever. A PWell:block ring cuts its sidewall and brings the added loss to 0.095 dB at tt, but the kit's model of that junction gives NaN at 125 C for any ring of 0.5 um or more (its temperature-scaled built-in voltage turns negative), and PWB.a needs at least 0.62 um, so no legal ring can be checked at ss_hot. Larger bias resistors change the loss by under 0.01 dB. Wider buses make the isolbox taller, which is why the junctions add slightly more with 1.6 um buses.
- **Where the junction attaches.** The junction run joins each isolbox to the one net named `body`, in the middle of Magic's p-well resistor chain (about 232 ohm per finger). Spread evenly over the 16 finger body nodes, which is closer to a junction that lies under the whole well, the same capacitance adds 0.062 dB instead of 0.163 dB. We have kept the lumped junction, the more pessimistic reading, until the kit's model can be split by area and perimeter without changing its totals.

## Fit for the equations

`python3 -m telstep.optimise.switch_extracted` (`make switch-extracted`) draws sw_series at 32, 48 and 96 um with the chosen layout and 4 um fingers, extracts each with signoff, and fits Ron = a / W + b and Coff and each port's capacitance to ground = c W + d by least squares at every corner. The width-free terms are the buses. The same runs with one kit isolbox per drawn isolbox give the junctions' share of each capacitance as its own terms. The command compares the fit at 64 um, which it does not use, with the switch bench on signoff's extraction of the design's cells, fails beyond 5 %, and writes `telstep/equations/switch_extracted.toml`. On the chosen layout the worst error is 0.63 % (Ron at ff_cold, `make switch-extracted` at db7f9a3, 2026-12-20), and `tests/test_switch_extracted.py` repeats the comparison on a fresh extraction. The equation stage does not size from this fit yet.
