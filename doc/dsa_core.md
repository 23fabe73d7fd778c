# The attenuator core

`dsa_core` holds the chain of the plan from RFIN to RFOUT: `shunt_0p5db`, `ind_in`, `spdt_in`, the four steered bits in the sized design's order (16, 2, 8, 4 dB from RFIN) with a `dpdt` between neighbours, `spdt_out`, `ind_out` and `shunt_1db`. The end pads `pad_in` and `pad_out` are left out (section End pads). Each steered bit has one inductor cell in its reference path and one in its attenuating path, in series with its T. The last bit's attenuating path takes its T first and its inductor second, so that `spdt_out` meets an inductor's pad on both throws, as `spdt_in` does.

## Floor plan

The switch cells and bit cells sit in one band. Above it is a row of five spirals (`ind_in` and the four reference paths), and below it a row of five (the four attenuating paths and `ind_out`), flipped so that every keep-out faces away from the band. Neighbours in a row sit at 70.98 um, with 18.34 um between their outer turns, and their keep-outs overlap. The spacing keeps their coupling small (section Coupling of the spirals). No switch or bit cell enters a keep-out, and the band stays 0.3 um clear of them (PWB.f).

- Each inductor's two leads leave its pins on TopMetal2, run across 5 um wide at 3.5 um and 10.5 um below the keep-out (the lead on the side of the jog turns first, so they never cross), and drop into a via stack of three by five TopVia2 to Metal1 beside the port that they join. A Metal1 tongue as tall as the port's metal at the cell's edge (up to 1.6 um) reaches from the pad to the port, so that the stack keeps 1 um from a switch cell and 1.35 um from a T, whose TopMetal1 comes within 0.58 um of its edge.
- A pad beside a port hangs toward the band's middle, its far edge 1.3 um past the port's line, so that the runs across stay clear of it. At `spdt_in` and `spdt_out` the throws are only 5.4 um apart, so the reference path's pad hangs above P0 and the attenuating path's below P1.
- `ind_in` lands on the top of the 0.5 dB bit's A line, which is RFIN, and `ind_out` likewise on the 1 dB bit's line, which is RFOUT.
- Each inductor cell's substrate tap sits in the band edge under its keep-out, in the widest stretch that no cell or riser needs. A tap inside a keep-out fails PWB.f and LU.a (probe of 2026-12-20).
- The core draws gate lines, VDD and VSS only. They run on Metal3 tracks under the keep-outs' margins, 0.8 um apart, with a Metal2 riser from each pin (Metal4 for the composites' VDD straps, Metal5 for the dpdt's two middle gates). Lines with pins on both edges (T16A, T16R, T4A, T4R and VSS) meet on Metal4 left of the 0.5 dB bit. Every line leaves the core at its left edge.
- The dpdt's middle rows share their rails under its VDD bus, so their gates (GAD and GBC) rise on Metal5 to the cell's top and bottom edges inside the dpdt.

| port | metal | place |
|---|---|---|
| RFIN | Metal1 | `shunt_0p5db` A, left end of the band |
| RFOUT | Metal1 | `shunt_1db` A, right end of the band |
| VDD, VSS | Metal3 | left edge, lower channel |
| S0P5, S1, TnR, TnA, DxAC to DxBD | Metal3 | left edge, the channel that holds the line's pins (lower where both do) |

The lines and their level at each code are in `design/ku_dsa.decode.tsv`, which `python3 -m telstep.decode` writes from the sized design.

The core measures 396.58 um x 305.73 um, 121,145 um2 against the 150,000 um2 row (`make layouts` and signoff's `core_area` at cd94724). Its width is set by the rows of spirals. The kit's DRC fails a merged no-fill region whose bounding box reaches 400 um (GFil.i), and a row of five 110 pH spirals (d = 46.64 um) at the 70.98 um pitch spans 396.58 um. The core was 396.62 um x 331.89 um with 145 pH spirals at the closest pitch (cf415f4).

## Checks

signoff's DRC passes the whole core. signoff extracts the core with the kit's KLayout deck, since it holds inductors, and then refuses the isolboxes that this deck reports, so its LVS item stays open under a `tool:` row. The own check `python3 -m telstep.connectivity` stands in. It extracts the core's metal from Metal1 to TopMetal2 with the spirals removed, and compares the leaf ports that each drawn net joins with the schematic (`cells/dsa_core.spice`). It also fails any shape of the core's own that touches an RF net. Every leaf passes signoff's DRC, LVS and extraction alone. `tests/test_core_layout.py` builds the core from a copy of the repository with each of two planted faults (two gate lines swapped at `spdt_out`, and the 16 dB T moved 0.5 um off `dpdt_a`) and checks that the own check names them.

The netlist that signoff simulates is `build/stitched/dsa_core.spice`, the leaves' extractions joined as the schematic joins them (`make stitched`). signoff accepts it as the core's extraction. It lacks three things that the layout has:

- the isolbox junctions of every switch, which signoff's extraction can't hold against a schematic without isolboxes,
- the leads' inductance, because signoff takes no inductor element in an own extraction,
- the mutual inductance of the spirals in each row, because signoff takes no coupling element either ("Kspiral0 is no kit device, resistor or capacitor").

Magic's extraction of the whole flattened core, which signoff runs to compare, holds 1062 fF of capacitance against 868 fF in the stitched netlist (`build/signoff/dsa/cells/dsa_core/flat.spice`, 2026-12-20). The difference holds the core's gate tracks, the spirals' own capacitance, which the model carries in its own way, and the coupling between cells, such as a lead's TopMetal2 over a dpdt or over `shunt_1db`. We have not yet split it by net, so the part that loads the RF nets is not known.

The own run (`make core-junctions`) adds all three. `build/stitched/dsa_core_junctions.spice` holds the junctions and the leads, and `build/stitched/dsa_core_coupling.spice` one K line for every two spirals of a row on the series inductor of each spiral's model, with the mutual inductance that Greenhouse's sum gives for the drawn core's spirals where they sit. The own run includes both, runs the same `sp64` deck at every corner and holds its figures to the same rows. It also runs the 40 mismatch samples of `sp64_short` at tt on that netlist (section Cascade and Monte Carlo).

The leads' inductance comes from Greenhouse's sum of each cell's drawn path from pad A to pad Z, less the spiral alone (`python3 -m telstep.inductors leads`). The two paths of every bit differ by 17.4 pH at most (the 16 dB bit), against the 59.65 pH that its share of the phase budget allows.

| cell | spiral (pH) | lead A (pH) | lead Z (pH) |
|---|---|---|---|
| ind_in | 110.52 | 20.32 | 15.79 |
| ind_t16_ref / ind_t16_att | 110.52 | 38.05 / 16.32 | 13.33 / 17.68 |
| ind_t2_ref / ind_t2_att | 110.52 | 33.21 / 21.23 | 11.91 / 18.54 |
| ind_t8_ref / ind_t8_att | 110.52 | 26.45 / 22.75 | 12.76 / 20.66 |
| ind_t4_ref / ind_t4_att | 110.52 | 26.47 / 23.25 | 20.26 / 23.01 |
| ind_out | 110.52 | 17.13 | 19.49 |

These figures come from `python3 -m telstep.inductors leads` on the drawing of cd94724.

## First figures

These are the first recorded attempt at the binding rows with inductors. The sizes are the spec's (series 64 um, shunt 16 um, every bit at its weight with no trim, 145 pH at all ten places), and no optimiser has run. The figures come from `python3 -m telstep.stitch --run` (`make core-junctions`) at commit c088a2b, 2026-12-20, and again at 0e11f50, which also prints each level and gave the same worse-level figures. The first number of each pair is the netlist with isolbox junctions and lead inductance, and the second is signoff's stitched netlist.

| figure | row | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| RMS amplitude error (dB) | 0.5 max | 0.932 / 1.029 | 1.072 / 1.284 | 0.914 / 0.974 |
| RMS phase error (deg) | 5 max | 2.833 / 2.332 | 3.004 / 3.087 | 2.576 / 2.145 |
| reference insertion loss (dB) | 10 max | 11.42 / 10.95 | 13.91 / 13.36 | 10.26 / 9.90 |
| input return loss (dB) | 8 min | 13.95 / 12.41 | 13.03 / 11.51 | 14.35 / 12.98 |
| output return loss (dB) | 8 min | 14.19 / 13.00 | 12.72 / 11.62 | 14.65 / 13.82 |
| non-monotonic steps | 0 max | 16 / 17 | 0 / 0 | 20 / 34 |
| smallest step (dB) | | -0.156 / -0.168 | 0.023 / 0.005 | -0.303 / -0.302 |
| SOA warnings | 0 max | 0 / 0 | 0 / 0 | 0 / 0 |

Each figure above is the worse of the two off levels. The levels apart, on the netlist with junctions and lead inductance (same run):

| figure | tt, -0.9 V / -vdd | ss_hot, -0.9 V / -vdd | ff_cold, -0.9 V / -vdd |
|---|---|---|---|
| RMS amplitude error (dB) | 0.932 / 0.906 | 1.072 / 1.053 | 0.914 / 0.883 |
| RMS phase error (deg) | 2.833 / 2.803 | 3.004 / 2.986 | 2.576 / 2.531 |
| reference insertion loss (dB) | 11.42 / 11.37 | 13.91 / 13.87 | 10.26 / 10.19 |
| input return loss (dB) | 13.96 / 13.95 | 13.04 / 13.03 | 14.36 / 14.35 |
| output return loss (dB) | 14.19 / 14.19 | 12.73 / 12.72 | 14.65 / 14.70 |
| non-monotonic steps | 15 / 16 | 0 / 0 | 20 / 20 |
| smallest step (dB) | -0.152 / -0.156 | 0.026 / 0.023 | -0.298 / -0.303 |

The gates at -0.9 V cost a little more loss and error than at the corner's deepest rail, and the deeper rail gives the smaller steps.

Return loss, phase error and device voltages pass at every corner. Reference loss misses at every corner on the netlist with junctions, by 3.9 dB at ss_hot, and the amplitude error and the monotonic steps miss because every bit is still sized for 50 ohm ports. The schematic core (no extraction) reads 7.88 dB of reference loss at ss_hot, so extraction, the junctions and the leads cost about 6 dB there. The optimiser's equation and scipy stages take these rows next, with the per-bit trim, the inductance of each place, the switch widths and the end pads as variables.

signoff's own run of the same rows (`signoff run signoff/dsa.toml` at c088a2b, 2026-12-20) gave the stitched figures above, and its 40 fixed-seed rppd mismatch samples of `sp64_short` at tt read 0.944 to 1.137 dB of RMS amplitude error and 2 to 8 non-monotonic steps each, while every sample met the RMS phase row.

After the switch cells' buses were widened from 0.8 um to 1.6 um (`doc/switch_variants.md`), the same run (`make core-junctions` at 120f90d, 2026-12-20, and again in the CI run at 14ab144) gave, with junctions and lead inductance / on signoff's stitched netlist:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| RMS amplitude error (dB) | 0.976 / 1.065 | 1.091 / 1.303 | 0.958 / 1.010 |
| RMS phase error (deg) | 2.971 / 2.374 | 3.138 / 3.049 | 2.696 / 2.203 |
| reference insertion loss (dB) | 10.89 / 10.43 | 13.44 / 12.90 | 9.70 / 9.35 |
| input return loss (dB) | 14.34 / 12.73 | 13.33 / 11.82 | 14.69 / 13.31 |
| output return loss (dB) | 14.57 / 13.37 | 13.08 / 11.93 | 14.34 / 14.06 |
| non-monotonic steps | 13 / 17 | 0 / 0 | 17 / 17 |

The wider buses take about 0.5 dB off the reference loss at every corner and leave the other rows where they were.

## Second attempt: the equation stage

The second recorded attempt keeps the spec's sizes and inductors and takes the trims and cmims of the equation stage (`doc/equation_stage.md`), which fits them on a model of the chain built from the extracted cells. The T generator now reaches the bridge cmim's top plate through the whole TA head, since one cut per level had put about 46 ohm in series with the 2 dB bit's cmim (signoff's extraction of an intermediate design, `doc/equation_stage.md`).

| figure | row | first attempt, tt / ss_hot / ff_cold | equation stage, tt / ss_hot / ff_cold | redrawn cells, no end pads, tt / ss_hot / ff_cold |
|---|---|---|---|---|
| RMS amplitude error (dB) | 0.5 max | 0.976 / 1.091 / 0.958 | 0.427 / 0.412 / 0.416 | 0.455 / 0.467 / 0.452 |
| the same, stitched netlist | 0.5 max | 1.065 / 1.303 / 1.010 | 0.342 / 0.433 / 0.363 | 0.381 / 0.441 / 0.407 |
| RMS phase error (deg) | 5 max | 2.971 / 3.138 / 2.696 | 2.615 / 2.481 / 2.456 | 3.336 / 3.108 / 3.253 |
| the same, stitched netlist | 5 max | 2.374 / 3.049 / 2.203 | 2.232 / 2.059 / 2.302 | 2.531 / 2.394 / 2.664 |
| reference insertion loss (dB) | 10 max | 10.89 / 13.44 / 9.70 | 10.87 / 13.41 / 9.68 | 9.50 / 12.14 / 8.26 |
| the same, stitched netlist | 10 max | 10.43 / 12.90 / 9.35 | 10.45 / 12.91 / 9.37 | 9.30 / 11.88 / 8.17 |
| input return loss (dB) | 8 min | 14.34 / 13.33 / 14.69 | 14.60 / 13.32 / 14.95 | 13.97 / 12.87 / 13.83 |
| output return loss (dB) | 8 min | 14.57 / 13.08 / 14.34 | 14.69 / 13.19 / 14.28 | 12.69 / 12.86 / 11.97 |
| non-monotonic steps | 0 max | 13 / 0 / 17 | 0 / 0 / 0 | 0 / 0 / 0 |
| the same, stitched netlist | 0 max | 17 / 0 / 17 | 0 / 0 / 0 | 0 / 0 / 0 |
| smallest step (dB) | | | 0.257 / 0.254 / 0.135 | 0.266 / 0.348 / 0.046 |

The first attempt's figures are those of the 1.6 um switch buses above (`make core-junctions` at 120f90d and in the CI run at 14ab144). The second attempt's come from `make core-junctions` at 58c93d8, 2026-12-20, and the last column's from `make core-junctions` at cf415f4, 2026-12-20 (section The cell levers). Rows without "stitched" are on the netlist with the isolbox junctions and the leads' inductance, and the return loss of the stitched netlist reads 11.84 dB or more. Every figure is the worse of the two off levels.

RMS amplitude error, RMS phase error, return loss and the monotonic steps now pass at every corner on both netlists. Reference loss does not move, since no trim or cmim touches the reference path. It misses by 0.87 dB at tt and 3.41 dB at ss_hot, and passes at ff_cold. Its levers are the ones the equation stage leaves alone: the series width (the dpdt's crossing paths add up to 6.7 ohm to the lone switch's 11.4 ohm at tt), the inductors' Q and the 0.5 dB end pads, which return loss, at 11.8 dB or more, could spare. These belong to the scipy and optuna stages.

The own run also holds each steered bit's phase drift from tt to its share of the phase row (0.444 degrees). The 8 dB bit drifts +0.466 degrees at ff_cold, and the other bits stay within 0.383 degrees (same run).

signoff's run of the same design (`signoff run signoff/dsa.toml` at 58c93d8, 2026-12-20) passes RMS amplitude error, RMS phase error, return loss and the monotonic row at every corner on the stitched netlist, and holds reference loss open at 12.91 dB at ss_hot. Its 40 fixed-seed mismatch samples of `sp64_short` at tt read 0.301 to 0.474 dB of RMS amplitude error, 2.24 to 2.39 degrees of RMS phase error and no non-monotonic step. The 0.5 dB bit's own step spreads from 0.297 to 0.349 dB over them, short of the 0.4 dB that the stretch row asks, since the trims fit every code rather than each bit alone. The planted fault (the 8 dB bit's R2 doubled) is now caught, at 1.669 dB of RMS amplitude error at tt.

## End pads

The end pads no longer earn their loss. With the inductors in place the chain is matched without them, and a 0.5 dB pad adds 0.45 to 0.58 dB to the reference loss, depending on the corner. We therefore leave both out (`[pad] in_db = 0`, `out_db = 0`), which takes 1.16 dB off the reference loss at ss_hot on the chain model and keeps every other row.

The figures come from `make spiral-choice` at cfbee84, on the equation stage's chain model at the spirals of that commit (3 um, 145 pH) and at the chosen ones (3 um, 146 pH, `doc/inductor_cells.md`). For each pair of pads the command refits the six trims with `loaded.fit_trims` (three rounds over both netlists and the three corners) and holds the committed cmims. Reference loss is code 0, worst over 12 to 16 GHz, on the junction netlist / the stitched netlist. Return loss is the worst of 64 codes and 17 points over both netlists at the worst corner, which is ss_hot in every case. The errors are the worst over the corners and both netlists after the refit.

| spirals | pads in / out (dB) | reference loss tt (dB) | reference loss ss_hot (dB) | reference loss ff_cold (dB) | RL in / out (dB) | RMS amplitude error (dB) | RMS phase error (deg) | smallest step (dB) |
|---|---|---|---|---|---|---|---|---|
| 145 pH | 0.5 / 0.5 | 10.72 / 10.37 | 13.37 / 12.94 | 9.45 / 9.21 | 12.00 / 12.08 | 0.426 | 2.56 | 0.103 |
| 145 pH | 0.25 / 0.25 | 10.22 / 9.87 | 12.79 / 12.37 | 9.00 / 8.76 | 11.47 / 11.60 | 0.443 | 2.55 | 0.105 |
| 145 pH | 0 / 0 | 9.72 / 9.36 | 12.21 / 11.78 | 8.55 / 8.30 | 11.08 / 11.26 | 0.435 | 2.54 | 0.104 |
| 146 pH | 0.5 / 0.5 | 10.71 / 10.36 | 13.36 / 12.93 | 9.45 / 9.20 | 12.02 / 12.09 | 0.427 | 2.57 | 0.102 |
| 146 pH | 0.25 / 0.25 | 10.21 / 9.86 | 12.78 / 12.36 | 9.00 / 8.75 | 11.49 / 11.61 | 0.434 | 2.56 | 0.108 |
| 146 pH | 0 / 0 | 9.71 / 9.35 | 12.20 / 11.77 | 8.54 / 8.29 | 11.11 / 11.29 | 0.433 | 2.54 | 0.103 |

The pairs with a pad at one end only fall in between. A 0.25 dB pad costs 0.29 dB of reference loss at ss_hot and a 0.5 dB pad 0.58 dB, and at ss_hot a 0.25 dB pad raises the return loss at its own port by 0.2 to 0.4 dB and a 0.5 dB pad by 0.6 to 0.9 dB. Every one of the nine pairs at each spiral meets return loss, RMS amplitude and phase error and the monotonic row at every corner on both netlists, so the pads are chosen by loss alone. Without pads the RMS amplitude error keeps 0.065 dB or more to its 0.5 dB row and the return loss 3.1 dB to its 8 dB row.

The refit moves no trim by more than 0.031 dB (the 16 dB bit, from -0.789 to -0.820 dB without pads at 146 pH), and with the committed trims the model reads 0.445 dB (145 pH) and 0.448 dB (146 pH) at worst without pads, so the pads can go without a new trim fit. The equation stage also refits the cmims, and `make design` on the changed spec gives the figures that count. With the 0.5 dB pads, code 0 of the model at 145 pH reads 0.15, 0.04 and 0.23 dB below the second attempt's run on the junction netlist at tt, ss_hot and ff_cold (10.87 / 13.41 / 9.68 dB above). If that offset holds, the core's own run without pads would read about 9.9 dB at tt and 12.25 dB at ss_hot, and reference loss at ss_hot would still miss its row by about 2.25 dB. The spec now leaves both pads out.

## The cell levers

The equation stage left reference loss as the one DSA row open. A loss budget of code 0 on the stage's chain model (`telstep loss`, `make loss`) shows where it goes, instance by instance, as a share of the power available at RFIN and in dB of the power that reaches each instance. On the design of 58c93d8 at ss_hot and 16 GHz (`make loss` on the committed design and cell data of 9e2af18) the chain lost 13.37 dB, of which the five switch cells took 9.70 dB, the six spirals of the reference path 2.03 dB and the two 0.5 dB end pads 1.16 dB. We then changed the cells around the switches and spirals:

- The end pads are left out (section End pads).
- The inductor leads have larger via stacks, wider runs and taller tongues, and every lead falls by 0.480 ohm or more from its spiral's pin to the switch device that it feeds (`doc/inductor_cells.md`, section Leads in the core). The larger pads and runs add 4.3 fF a lead end on average, which on the chain model costs about as much as the leads alone gained.
- The spdt and dpdt are redrawn, and every dpdt path is within 1.33 ohm of the lone `sw_series` at tt, against 2.1 to 6.7 ohm before (`doc/switch_variants.md`). The dpdt's ports C and D now carry 8.32 and 9.57 fF of its own wiring against the 3 fF budget, which stays a listed miss.
- The equation stage's resized trials of a cmim reach 2560 fF, since the 2 dB bit's trimmed arms now want about 1 pF on one drawing (`doc/equation_stage.md`, section On the redrawn cells).
- The trace width stayed at 3 um and the spirals at 145 pH in that step, since under GFil.i a wider trace gains nothing (`doc/inductor_cells.md`). They have since become 110 pH at a wider pitch (section Coupling of the spirals).

The equation stage then ran again on the new cell data, and the last column of the table in section Second attempt is its core, from `make core-junctions` at cf415f4. This run is not a recorded attempt at the reference-loss row. The third recorded attempt is the scipy and optuna stages on these cells. Reference loss now meets its row at tt and ff_cold (9.50 and 8.26 dB) and misses at ss_hot by 2.14 dB, 1.27 dB less than before. Every other row that passed still passes. RMS amplitude error keeps less room than with the pads at tt and ff_cold (0.381 and 0.407 dB on the stitched netlist, against 0.342 and 0.363 dB), since without the pads the bits load each other more, and the smallest step reads 0.046 dB at ff_cold on the netlist with junctions.

signoff's run of the same design (`signoff run signoff/dsa.toml` at cf415f4, 2026-12-20) ends SIGNOFF OPEN, with lvs (the core's tool row) and reference loss (11.88 dB at ss_hot on the stitched netlist) open. Its 40 fixed-seed mismatch samples of `sp64_short` at tt read 0.321 to 0.472 dB of RMS amplitude error, 2.52 to 2.67 degrees of RMS phase error and no non-monotonic step, and the 0.5 dB bit's own step spreads from 0.410 to 0.435 dB, inside the stretch row's 0.4 to 0.6 dB. The planted fault (the 8 dB bit's R2 doubled) is caught at 1.672 dB of RMS amplitude error at ff_cold.

The budget of the committed design at ss_hot (`make loss` at cf415f4, chain model with the isolbox junctions and the leads' inductance) reads 12.05 dB at 16 GHz:

| instances | 58c93d8, 16 GHz (dB) | cf415f4, 16 GHz (dB) |
|---|---|---|
| `spdt_in`, `dpdt_a`, `dpdt_b`, `dpdt_c`, `spdt_out` | 1.853, 2.345, 2.257, 1.710, 1.538 | 1.855, 2.321, 2.314, 1.737, 1.521 |
| the six spirals of the reference path with their leads | 2.032 | 1.846 |
| end pads | 1.160 | none |
| shunt bits, the off T's, the attenuating paths' spirals, mismatch at RFIN | 0.473 | 0.454 |
| chain | 13.367 | 12.048 |

The switch cells take 9.75 dB, about what they took before, although every path lost about 1 ohm. We have not found out yet why the saving does not show, and the wider wiring of the redrawn cells and the chain's impedance at their ports without the pads are the first suspects. Splitting each composite's measured admittance into branches between its ports shows that the series branch of the on path takes 89 % of the power that the five cells dissipate, and the off paths and the shunts to ground the rest (a probe on the same model, not committed). A resistor of 16.5 ohm, the lone switch's Ron at ss_hot, in series between two 50 ohm ports dissipates 24 % of the available power, 1.2 dB, so five such passes would take about 6 dB, and the 3.7 dB beyond that is not yet attributed. What is left at ss_hot is therefore in the switches (their own Ron x Coff, which the scipy stage's widths and the gate drive move, and the current that the chain drives through them) and 1.85 dB in the spirals and their leads.

## Coupling of the spirals

Which neighbours in a row carry the signal changes with the code, because each steered bit has its reference spiral above the band and its attenuating spiral below it. Their mutual inductance thus changes each path's inductance by code, and at a carry the step moves with it. The spirals are now 110 pH at a 70.98 um pitch, 18.34 um apart, where Greenhouse's sum of the drawn core gives 1.97 pH between neighbours (k = -0.018). The choice is in `doc/inductor_cells.md` (section Coupling between neighbours). The equation stage fits its trims on a chain model that carries the coupling and holds tt 0.1 dB under the other corners for the Monte Carlo (`doc/equation_stage.md`).

`make core-junctions` at cd94724, 2026-12-21, each figure the worse of the two off levels:

| figure | row | with junctions, leads and coupling, tt / ss_hot / ff_cold | with junctions and leads | stitched netlist |
|---|---|---|---|---|
| RMS amplitude error (dB) | 0.5 max | 0.360 / 0.408 / 0.357 | 0.375 / 0.394 / 0.373 | 0.329 / 0.471 / 0.358 |
| RMS phase error (deg) | 5 max | 3.96 / 3.43 / 3.82 | 3.76 / 3.28 / 3.62 | 2.98 / 2.40 / 3.17 |
| reference insertion loss (dB) | 10 max | 9.93 / 12.59 / 8.68 | 9.83 / 12.50 / 8.59 | 9.75 / 12.31 / 8.63 |
| input / output return loss, worst (dB) | 8 min | 10.91 | 10.96 | 10.24 |
| non-monotonic steps | 0 max | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| smallest step (dB) | | 0.292 / 0.335 / 0.046 | 0.274 / 0.337 / 0.080 | 0.160 / 0.240 / 0.059 |

The netlist with junctions, leads and coupling is the one the chip has, and the own run holds the rows on it. It meets every DSA row at every corner except reference loss at ss_hot, which misses by 2.59 dB and stays on the pending list. Against the 145 pH spirals at the closest spacing without the coupling (section The cell levers) the reference loss at ss_hot is 0.45 dB higher. The smaller spirals tune out less of the switches' capacitance, and at ss_hot and 16 GHz the five switch cells now take 10.27 dB of the chain model's 12.50 dB and the reference path's spirals with their leads 1.71 dB (`make loss` at cd94724). The 16 dB bit's phase drifts +0.613 degrees from tt at ss_hot, past its share of 0.444 degrees and 0.14 degrees more than with the 145 pH spirals, which stays on the pending list. On the chain model that drift grows as the spirals shrink. The two designs that held it (135 pH everywhere, and the 16 dB pair at 145 pH) each lost a binding row in the Monte Carlo or at ss_hot.

The 40 mismatch samples of `sp64_short` at tt on the same netlist read 0.336 to 0.457 dB of RMS amplitude error, 3.98 to 4.17 degrees of RMS phase error and no reversed step. signoff's run at cd94724 (2026-12-21) ends SIGNOFF OPEN with lvs (the core's tool row) and reference loss (12.31 dB at ss_hot) open, and RMS amplitude error at 0.471 dB at ss_hot on the stitched netlist. Its 40 samples on the stitched netlist read 0.305 to 0.428 dB and 3.00 to 3.18 degrees with no reversed step, and the planted fault (the 8 dB bit's R2 doubled) is caught at 1.644 dB of RMS amplitude error at ff_cold. The core measures 396.58 um x 305.73 um, 121,145 um2.

## Cascade and Monte Carlo

The `cascade` bench writes the Touchstone files of every leaf in each of its states at both off levels, one ngspice process per cell, into its run folder under `build/`. It connects them with scikit-rf along the core's port map for each of the 64 codes of `design/ku_dsa.decode.tsv`, and compares S21 with the whole core's `sp64` run on the same netlist and models. Both sides come from the same leaf extractions, so the comparison checks the port map, the decode table and the per-cell runs rather than any coupling between cells. The own run therefore compares the cascade with its netlist with junctions and leads, without the spirals' coupling, which no cascade of cells can hold.

| run | corner | largest magnitude error (dB) | largest phase error (deg) |
|---|---|---|---|
| `signoff run signoff/dsa.toml` at 01bd3ce, stitched netlist, 2026-12-20 | worst of tt, ss_hot, ff_cold | 3.6e-6 | 4.3e-6 |
| `make core-junctions` at 01bd3ce, with junctions and lead inductance, 2026-12-20 | tt / ss_hot / ff_cold | 1.5e-6 / 5.0e-7 / 3.5e-6 | 1.9e-6 / 1.1e-6 / 2.4e-6 |

The Monte Carlo draws 40 fixed-seed mismatch samples of `sp64_short` at tt in signoff (`signoff run signoff/dsa.toml` at 01bd3ce, 2026-12-20). The samples differ. The 0.5 dB bit's own step at 14 GHz (`bit0p5_db`, off gates at -0.9 V) spreads from 0.355 to 0.389 dB over them, against 0.381 dB on the same netlist at tt without mismatch (0.367 dB with junctions and lead inductance). `make core-junctions` also runs `sp64_short` at tt without mismatch and finds it equal to `sp64` at 14 GHz within 1e-15 dB over every code and both levels. It draws the same 40 samples as signoff (the kit's mismatch sections, seeds 1 to 40) on its netlist with junctions, leads and coupling, and holds the three Monte Carlo rows on every sample (section Coupling of the spirals). With `python3 -m telstep.stitch --run --uncoupled-samples` it draws them once more without the coupling, for comparison.

Each sample took about 40 s of one core, so the 40 samples take about 27 minutes of CPU against the plan's budget of 12 minutes, and 262 s of wall time in a full `signoff run`. One cascade run takes about 65 s per corner, most of it the whole core's `sp64`.

The 8 dB bit's doubled R2 is the first planted fault (`doc/review_runs/fault_8db_r2.md`). By hand it adds 1.50 dB of RMS amplitude error. signoff counts it as caught only once the clean core passes that row.

One `sp64` run (64 codes at both off levels, 17 points) takes about 60 s of one core on the stitched core, against 7 s on the schematic core. Each `sp` recomputes the operating point, which is most of that time. The deck destroys each analysis after writing it, since every plot of the extracted core holds about 45 MB.
