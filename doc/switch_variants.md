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

## Wiring of the spdt and dpdt

A path through a composite crosses one series switch and the wiring that the composite adds around it. As drawn at 9e2af18, that wiring put the dpdt's straight paths 2.1 ohm over the lone `sw_series`, its crossed paths 4.3 and 6.7 ohm over it, and the spdt's paths 1.0 ohm over it. Each ohm in the 50 ohm line costs about 0.09 dB, and code 0 crosses three dpdts and two spdts. We redrew both composites around what Magic's resistance extraction, which signoff's netlists carry, counts:

- A line strapped with Via1 all along conducts less than its Metal1 and Metal2 side by side would, and layers strapped above Metal2 add nothing.
- Each cut of Via1 to Via4 counts 9 ohm, so a line that changes layer pays for it unless its cuts are many.
- Metal1 or Metal2 drawn beside a bus, in its own plane, adds conductance without a cut.

The dpdt keeps its rows AC, AD, BC and BD from the top, mirrored in pairs, with a shunt at each port:

- The A buses of the upper pair and the B buses of the lower pair face each other across their rings and join over an 8 um Metal2 plate. The A and B shunts sit at the left corners, and each shunt's bus runs on into its upper row's bus.
- C and D gather on two trunks of Metal1 and Metal2, 2.4 um wide with Via1 all along, right of the series column. Their shunts sit at the middle of the trunks, so every path takes half a trunk (about 17 um) where a crossed path took the whole of one (34 um). The AD row's line crosses the C trunk on Metal1, where the trunk is Metal2 alone.
- Each shunt bus that carries a port's line is widened with Metal2 over the shunt's ring out to the cell edge, and with Metal1 beside the isolbox.
- A Metal3 strap joins the middle rows' rail to the edge rails, and a Metal4 strap joins their VDD bus to the edge buses. The C and D shunts tie their rails to the edge rails on Metal1 and carry their gates to the cell's edges on Metal2.

A and B stay 54.7 um and 14.1 um above the cell's foot, while C and D move to 45.6 um and 24.8 um. The cell is 46.48 um wide, against 45.58 um, at the same height, and the core's floor plan takes the new pins without change. The spdt joins its two A buses over the same kind of plate, reaches each shunt from its series switch's Z bus through a 2.4 um strapped jog in the two cells' margins, and widens its shunt buses as the dpdt does.

| path | tt, without / with junctions (ohm) | ss_hot, without / with junctions (ohm) | over the lone switch at tt (ohm) |
|---|---|---|---|
| lone `sw_series`, A to Z | 11.35 / 11.36 | 16.22 / 16.23 | |
| dpdt A to C | 12.35 / 12.36 | 17.22 / 17.24 | +1.00 |
| dpdt A to D | 12.67 / 12.68 | 17.54 / 17.56 | +1.32 |
| dpdt B to C | 12.67 / 12.68 | 17.53 / 17.56 | +1.32 |
| dpdt B to D | 12.39 / 12.40 | 17.25 / 17.28 | +1.04 |
| spdt C to P0 and C to P1 | 11.68 / 11.69 | 16.55 / 16.57 | +0.33 |

As drawn at 9e2af18:

| path | tt, without / with junctions (ohm) | ss_hot, without / with junctions (ohm) | over the lone switch at tt (ohm) |
|---|---|---|---|
| lone `sw_series`, A to Z | 11.35 / 11.36 | 16.22 / 16.23 | |
| dpdt A to C | 13.50 / 13.52 | 18.37 / 18.40 | +2.15 |
| dpdt A to D | 18.05 / 18.07 | 22.92 / 22.95 | +6.70 |
| dpdt B to C | 15.68 / 15.70 | 20.55 / 20.58 | +4.33 |
| dpdt B to D | 13.48 / 13.49 | 18.35 / 18.38 | +2.13 |
| spdt C to P0 and C to P1 | 12.37 / 12.38 | 17.23 / 17.25 | +1.02 |

Each figure is Re(-1/Y) of the on path at 14 GHz. The redrawn cells' figures come from `make paths` (`python3 -m telstep.optimise.paths`) at e9c8c53, on the cell data that `make cell-data` wrote at 9287bc6. The figures at 9e2af18 come from the same command at e9c8c53 with `--extracted`, on signoff's extraction of the cells drawn from 9e2af18. A path's excess over the lone switch is the same within 0.02 ohm at every corner and on both netlists, and the worst path is A to D at ss_hot with junctions, 1.33 ohm over.

The wiring that each composite adds to its RF ports, from `python3 -m telstep.wiring` on the same two extractions:

| port | at 9e2af18 (fF) | redrawn (fF) | budget (fF) |
|---|---|---|---|
| dpdt A | 0.27 | 2.68 | 3 |
| dpdt B | 0.28 | 2.79 | 3 |
| dpdt C | 5.41 | 8.32 | 3 |
| dpdt D | 5.83 | 9.57 | 3 |
| spdt C | 0.05 | 0.37 | 3 |
| spdt P0, P1 | 1.02 | 2.59 | 3 |

C and D miss the budget by more than before. A stack of four rows needs about 81 um of vertical conductor over its four nodes, whatever the order of the rows, and joining A and B across facing buses leaves 34 um each to C and D. In Magic's extraction a strapped trunk of Metal1 and Metal2 adds about 0.2 fF a micron, and every trunk that adds less also carries more resistance. With 1.6 um trunks C and D add 7.13 and 8.16 fF, while B to C reads 1.55 ohm over the lone switch (the same two commands on a drawing of 9287bc6 with `TRUNK_W` at 1.6 um, not committed). A trunk of Metal2 or Metal3 alone pays for its change of layer at every row it joins, and a drawing that shared the vertical conductor among all four nodes, 17 to 23 um each, put A and B at 4.2 fF or more as well (not committed). The listed misses `test_rf_port_within_budget[dpdt-C]` and `[dpdt-D]` therefore stay.

The new cell data changes the equation stage's inputs. On it `telstep size` first stopped at the 2 dB bit's cmim refit, where the worst corner's phase error still fell at the largest trial (1280 fF at the bridge), because the loaded trims had taken its arms down to about 4.4 ohm. The resized trials now reach 2560 fF, and the stage completes (`doc/equation_stage.md`, section On the redrawn cells).
