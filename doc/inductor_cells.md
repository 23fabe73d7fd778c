# Inductor cells

Ten series spiral inductors tune out the off capacitance of the switch cells in the chain: one at RFIN before `spdt_in`, one at RFOUT after `spdt_out`, and one in each path of every T-network bit, so that both states of a bit see the same inductance. Each is a cell of its own, with one kit PCell on TopMetal2, its leads run on TopMetal2 to pads beside the ports that they join in the core (stacked down to Metal1), and a substrate tap in the band edge.

| cell | place | ports |
|---|---|---|
| `ind_in` | RFIN, after the 0.5 dB bit | `A Z VSS` |
| `ind_t2_ref` ... `ind_t16_ref` | head of each steered bit's reference path | `A Z VSS` |
| `ind_t2_att` ... `ind_t16_att` | each steered bit's attenuating path: before its T, after it in the last bit | `A Z VSS` |
| `ind_out` | RFOUT, before the 1 dB bit | `A Z VSS` |

The spec gives the inductance of each place (`[inductor]` in `spec/ku_dsa.toml`): RFIN, RFOUT, and one value per T-network bit that both of its paths take. A table `{ ref = ..., att = ... }` sets the two paths apart, and the netlister and the layout generator refuse a spec whose difference drifts a bit's phase past its share (below). All ten places were 150 pH when the figures of this note were taken, in the 100 to 200 pH range of the chain study. The core then needed 145 pH (d = 59.72 um), because five 150 pH spirals in a row break the kit's 400 um limit on one merged no-fill region (`doc/dsa_core.md`), and now takes 110 pH (d = 46.64 um) spread to a wider pitch against the neighbours' coupling (section Coupling between neighbours). The equations pick, for the spec's trace width (3 um) and the smallest spacing (2.1 um), the device and inner diameter with the smallest keep-out box, on the PCell's 0.02 um grid. For 150 pH that is a one-turn inductor2 with d = 61.52 um. inductor3 starts near 200 pH at w = 2 um and carries four single TopVia2 cuts in its path, so it only wins the box at narrow traces and high values.

## Layout

The PCell sits with its keep-out octagon (IND, PWell block and the no-fill layers, 30 um around the spiral) at the top of the cell. Its pins stand 1 um below the keep-out, and each drops into a via stack to a Metal1 pad: `A` under LA and `Z` under LB, 2.1 um apart, since the switch cells' RF ports sit on Metal1. Each stack takes three columns and five rows of TopVia2 and reaches outward from the pin, so that its Via1 to Via4 arrays hold 209 cuts a level at the 0.29 um array spacing of rule V1.b1 (two columns and three rows, 77 cuts a level, until the leads were redrawn, below). A short Metal1 rail with a ptap1 under the pads ties the substrate to `VSS`, outside the keep-out. The kit's LVS joins the inductor's substrate terminal to the p-well under it, so the tap is what puts that terminal on `VSS`. The centre tap LC of an inductor3 stays as the PCell draws it, labelled on TopMetal2 and joined to nothing.

The 150 pH cell is 127.54 um x 135.96 um (`make layouts`, and 17,340 um2 in signoff's report of the CI run at aea32bc), of which the keep-out box takes 127.54 um x 128.54 um as the equations give it. The two distances that the core's floor plan needs come from the kit's DRC on the project's cells (`doc/review_runs/inductor_probes.md`, signoff runs of 2026-12-20):

- Two spirals may sit with their keep-outs overlapping down to the pitch at which their outer turns keep TopMetal2's 2.0 um spacing (rule TM2.b): 48 um for two 40 um spirals, 79 um for two 71 um ones, and 69.52 um for the 150 pH cells. Closer, the outer turns merge, which DRC passes but which shorts the two inductors.
- A switch cell's box may reach 0.5 um into the keep-out's box, beside it or below it. At 0.6 um its isolbox's NWell comes within 0.62 um of the PWell block (rule PWB.c).

## Model

The kit has no inductor model, so `telstep/equations/inductor.py` holds the project's own. It is a pi network. The series branch is L and R with the coupling C across the ports, and each port has the spiral's oxide capacitance over a substrate R in parallel with C. The same expressions are evaluated in Python and written, as ngspice `.param` lines, into `models/inductors.lib` (`make models`), one subcircuit per kit device with the kit symbol's terminals (`inductor2 LA LB SUB`, `inductor3 LA LC LB SUB`) and parameters `w s d nr_r`. signoff and every bench read it through `[spice] include`.

| element | from |
|---|---|
| L | each turn as a closed octagon on its centreline, `mu0 p / 2 pi (ln(p / a) - 1.8675)` with `a = 0.2235 (w + t)`, the turns' coupling as the same loop with the turn pitch for `a`, the ring open between the lead centres, plus the two PCell leads as a pair of bars, `2 (L - M)` |
| R | TopMetal2 and TopMetal1 squares of the drawn path at the sheet resistance of the process specification (section 2.13), with the current in a shell one skin depth deep at 14 GHz, and each TopVia2 cut at 1.1 ohm (section 2.14). TC1 of the metals enters through ngspice's `tc1` |
| C across | sidewall coupling of the two leads, and TopMetal1 under TopMetal2 at 13 aF/um2 (section 2.17) |
| oxide C | area and fringe coefficients of TopMetal2 and TopMetal1 to the substrate from the kit's Magic extraction rules. The area term, 3.233 aF/um2, is the 11.23 um of oxide that section 2.16 stacks under TopMetal2 |
| substrate R, C | the metal's footprint widened by one oxide height each side, over the 30 um from the spiral to the tap at the keep-out's edge, at 20 ohm cm for the epitaxial layer and 50 ohm cm below it (sections 1.1 and 2.13) |

The octagon's shape constant 1.8675 comes from Neumann's integral over its sides (`tests/test_inductor_model.py` reproduces it, and the square's 2.160 of Grover's closed form). The plan named the current-sheet expression of Mohan et al. for L. At the drawn geometry it gives 185.3 pH with the leads against 150.1 pH from Greenhouse's sum of the drawn path, 23 % high, and 17 to 28 % high on the kit's defaults, because a one- or two-turn spiral with an open centre is far from a current sheet. The model therefore uses the loop expressions above and prints the current sheet beside them for comparison only.

At the drawn geometry (inductor2, w 3, s 2.1, d 61.52, one turn) the model gives, by `evaluate` and `quality` of `telstep/equations/inductor.py` at commit 5755e9b:

| figure | value |
|---|---|
| L | 149.97 pH (133.74 pH ring, 16.23 pH leads) |
| R at DC / at 14 GHz | 1.004 / 1.312 ohm |
| C across | 1.85 fF |
| oxide C, both ports together | 19.7 fF |
| substrate R, C under both ports | 1991 ohm, 24.5 fF |
| Q of the spiral alone at 14 GHz, tt / 125 C / -40 C | 9.90 / 7.28 / 13.14 |

## Checks of the model

`make inductor-check` runs both checks of the model and the coupling check, and fails when a check that gates misses or can't run. The 150 pH figures below are from its run in CI at aea32bc (2026-12-20), and the 110 pH ones from `python3 -m telstep.inductors check` on the drawing of c75a71f, whose spirals cd94724 keeps.

| check | case | model | reference | result |
|---|---|---|---|---|
| Greenhouse's sum, within 10 % (gates) | every drawn cell, 150 pH | 149.97 pH | 150.12 pH | -0.1 %, all ten pass |
| | every drawn cell, 110 pH | 110.02 pH | 110.52 pH | -0.5 %, all ten pass |
| PCell estimate, within 15 % | inductor2 defaults, L | 38.14 pH | 33.30 pH | +14.5 % |
| | inductor2 defaults, DC R | 0.648 ohm | 0.578 ohm | +12.2 % |
| | inductor3 defaults, L | 197.8 pH | 221.5 pH | -10.7 % |
| | inductor3 defaults, DC R | 6.213 ohm | 1.386 ohm | +348 %, a listed miss |
| coupling of two cells at the closest pitch, within 10 % (gates) | 150 pH cells at 69.52 um | -9.11 pH | -9.65 pH | -5.6 %, k = 0.061 |
| | 40 um spirals at 48 um | -4.75 pH | -5.29 pH | -10.1 %, a listed miss |
| | 110 pH cells at 54.64 um | -6.01 pH | -6.55 pH | -8.2 %, k = 0.055 |
| coupling at the floor plan's pitch, within 10 % (does not gate) | 110 pH cells at 70.98 um | -1.69 pH | -1.97 pH | -14.4 %, a listed miss |

Greenhouse's sum (`telstep/greenhouse.py`) reads the drawn TopMetal2 and TopMetal1 of each inductor inside its IND outline and pins from the generated GDS, finds the centreline of every piece, chains the pieces from LA to LB through the TopVia2 cuts, drops the open centre tap, and sums the partial self inductance of every straight segment and the partial mutual inductance of every pair, each segment split into four strands across its width. It shares no expression with the model.

The inductor3 resistance miss is the four single TopVia2 cuts that the PCell draws at w = 2 um, 4.4 ohm at the process specification's 1.1 ohm per cut, and the TopMetal1 leads at 18 mohm/sq. The PCell's figure is close to the whole path at TopMetal2's sheet with no cuts (1.52 ohm). Greenhouse's sum backs the model's inductance for that geometry (197.8 against 207.8 pH). The coupling miss at 40 um comes from the model's closed octagons on the centreline without the leads, which read low when the outer turns are 2 um apart. Where two spirals of the core sit closer than one diameter, their mutual inductance must enter the core's netlist, which is an open item of the chain's netlist on `signoff/pending`.

## Sign-off

Each cell is signed off alone in `signoff/dsa.toml`. signoff extracts a cell with a kit inductor through the kit's KLayout deck, and its extraction is the project's own netlist (`build/inductors/CELL.spice`, `make inductors`). That holds the kit device line, which the model library expands, each lead's cuts as a resistor between its port and the device, and the capacitance that Magic finds on the cell drawn without its spiral. The cuts are counted on the drawn layout at the kit's typical resistance per cut (9 ohm for Via1 to Via4, 2.2 ohm for TopVia1, 1.1 ohm for TopVia2), and since the leads were redrawn each lead's resistor also holds its TopMetal2 run from the stack to the pin and its Metal1 tongue outside the pad, at the nominal sheet resistance of the kit's Magic rules (11 and 110 mohm/sq). Before, the cuts alone gave 0.743 ohm per lead, and Magic found 3.89 fF from each lead to `VSS` and 1.15 fF between the two (`make inductors`, as this note gave them for the cells drawn without the core's plan). On the drawing of 9e2af18 the TopMetal2 runs and tongues added 0.30 to 0.43 ohm a lead (`python3 -m telstep.leadpath --write` on that drawing, `tests/cases/leadpath/before_9e2af18.toml`). In the CI run at aea32bc `signoff run signoff/dsa.toml` passed drc, lvs and pex for all ten cells (2026-12-20).

The `inductor` bench drives 1 A of AC into `A` with `Z` at `VSS` and prints L and Q at 14 GHz and the first self-resonance of each cell, as stretch rows of `signoff/dsa.toml`. From the same run:

| corner | L (pH) | Q | self-resonance (GHz) |
|---|---|---|---|
| tt | 152.07 | 4.66 | 116.9 |
| ss_hot | 152.03 | 3.98 | 116.9 |
| ff_cold | 152.09 | 5.27 | 116.9 |

Q misses the project's goal of 8 at every corner. The leads' 1.49 ohm of cuts in that run was more than the spiral's own 1.31 ohm at 14 GHz, so the cell had half the Q of its spiral. Each ohm in the 50 ohm line costs about 0.09 dB, and the reference path holds six of these cells, so the lead stacks are a design variable for the core. A larger stack trades capacitance (3.9 fF per lead now) for fewer ohms. `tests/test_inductor_bench.py` checks the bench's post script against the model's closed form for one cell, with fixed lead capacitances. It reads 151.848 pH, Q 11.370 and 126.28 GHz by ngspice and by hand (pytest in the CI run at aea32bc).

## Phase drift of a bit

An inductor has no process corner, while a T's rppd and its cmim move about 10 % at ss_hot and ff_cold. A difference dL between a bit's paths puts `atan(omega dL / 2 Z0)` of phase between them, which the cmim cancels at tt. At a corner that compensation scales with the T's R and C, so `(R C / R C at tt - 1)` of it is left as error. The equations take the ratios from the kit's models of the bit's own R1 and cmim, and hold each bit to its share of the RMS phase row: 0.2 of 5 degrees (`phase_share` in the spec), split over the four steered bits drifting alike, 0.444 degrees. At 150 pH in both paths no bit drifts. The share allows each bit 58 to 60 pH of difference, set by ss_hot (`_largest_difference_ph` of `tests/test_inductor_plan.py`, run at commit 5755e9b). `tests/test_inductor_plan.py` refuses a difference 1 % past the share by the bit's name and passes one 1 % inside, for two bits and both signs.

## The chain on extracted cells

`make nport` builds code 0 from the per-cell S-parameters with the inductor cells in place (extracted switch cells, kit resistors, the inductors' own extractions; the second set adds one kit isolbox per drawn isolbox). This is a design run for the core, not a gate. Figures are the worst over 12 to 16 GHz, from `make nport` in the CI run at aea32bc (2026-12-20).

| corner | netlists | chain | reference loss (dB) | input / output return loss (dB) |
|---|---|---|---|---|
| tt | Magic's | without inductors | 11.075 | 8.565 / 8.457 |
| tt | Magic's | with inductors | 10.650 | 14.053 / 14.023 |
| ss_hot | Magic's | with inductors | 13.014 | 12.874 / 12.898 |
| ff_cold | Magic's | with inductors | 9.622 | 14.585 / 14.534 |
| tt | with junctions | with inductors | 11.640 | 14.569 / 14.484 |
| ss_hot | with junctions | without inductors | 14.620 | 8.675 / 8.572 |
| ss_hot | with junctions | with inductors | 14.124 | 13.675 / 13.607 |
| ff_cold | with junctions | without inductors | 11.378 | 8.044 / 7.950 |
| ff_cold | with junctions | with inductors | 10.467 | 14.739 / 14.664 |
| ss_hot | with junctions | with inductors, no end pads | 12.999 | 12.877 / 12.807 |

The inductors lift return loss from about 8 dB to 13.6 dB or more at every corner, so the 0.5 dB end pads are no longer needed for match and cost 1.1 dB of loss. Reference loss stays 3 to 4 dB over the 10 dB row at ss_hot with the first-pass switch sizes, which is the core's work.

## Trace width and inductance

We choose the trace width together with the inductance by the core's reference loss at ss_hot on the equation stage's chain model, taking the worse of its two netlists, with the same width and inductance at all ten places. A candidate must fit the floor plan of `doc/dsa_core.md`. Each row of five spirals at the closest pitch is one merged no-fill region, whose box must stay under the 400 um of GFil.i (the kit's deck flags a box of 400.001 um or more), and the core's box must stay within 0.15 mm2. A wider trace has a higher Q at the same inductance but a larger keep-out, so under GFil.i it must give up inductance.

`python3 -m telstep.optimise.spiral_choice` (`make spiral-choice`) tabulates the model at 3, 4, 5, 6, 8 and 10 um from 145 to 300 pH, and below 145 pH the values whose row fits, up to the largest whole pH at each width. The core's box is estimated from the band as the floor plan draws it for the sized design (328.44 um long and 77.74 um high with its 0.3 um clearance to the keep-outs), one keep-out above and one below it, and the rows placed against the sized design's lead pads by the floor plan's own rule. For the 145 pH of that study this gives 396.62 x 329.22 um, and `make layouts` at 9e2af18 draws 396.62 x 329.23 um. The command also runs the floor plan and draws every lead of each candidate, so that a candidate which the core's generator refuses is marked. Each lead's cuts, inductance and capacitance are held at `telstep/equations/cell_data.toml`, as measured on the committed 3 um cells, whatever the candidate.

The figures below come from `make spiral-choice` at cfbee84. R is the spiral alone (no leads) at 27 C / 125 C, and Q is that of the spiral alone at 14 GHz. Reference loss is code 0, worst over 12 to 16 GHz, on the junction netlist / the stitched netlist.

| width (um) | L (pH) | device, d (um) | R DC (ohm) | R at 14 GHz (ohm) | Q | row of five (um) | core box (um) | core (um2) | reference loss, ss_hot (dB) | worst return loss (dB) | drawn |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 3 | 145 | inductor2, 59.72 | 0.982 / 1.338 | 1.283 / 1.749 | 9.80 / 7.20 | 396.62 | 396.62 x 329.22 | 130,577 | 13.37 / 12.94 | 12.00 | yes |
| 3 | 146 | inductor2, 60.08 | 0.986 / 1.344 | 1.289 / 1.757 | 9.82 / 7.22 | 398.42 | 398.42 x 329.94 | 131,457 | 13.36 / 12.93 | 12.03 | yes |
| 3 | 150 | inductor2, 61.52 | 1.004 / 1.367 | 1.312 / 1.788 | 9.90 / 7.28 | 405.62, misses | 405.62 x 332.82 | 135,000 | | | |
| 3 | 300 | inductor3, 38.74 | 5.990 / 6.556 | 6.364 / 7.063 | 4.02 / 3.62 | 342.82 | 342.82 x 307.70 | 105,487 | 14.44 / 13.85 | 11.61 | no, leads are planned for inductor2 only |
| 4 | 137 | inductor2, 58.14 | 0.731 / 0.996 | 1.041 / 1.418 | 11.41 / 8.39 | 398.72 | 398.72 x 330.06 | 131,604 | 13.34 / 12.94 | 11.79 | no, lead jog |
| 5 | 129 | inductor2, 56.22 | 0.578 / 0.788 | 0.869 / 1.185 | 12.86 / 9.45 | 399.12 | 399.12 x 330.22 | 131,799 | 13.37 / 12.98 | 11.57 | no, lead jog |
| 6 | 122 | inductor2, 54.36 | 0.477 / 0.649 | 0.745 / 1.014 | 14.19 / 10.43 | 399.82 | 399.82 x 330.50 | 132,143 | 13.41 / 13.05 | 11.37 | no, lead jog |
| 8 | 109 | inductor2, 50.32 | 0.348 / 0.474 | 0.572 / 0.779 | 16.50 / 12.14 | 399.62 | 399.62 x 330.42 | 132,044 | 13.55 / 13.22 | 10.98 | no, lead jog |
| 10 | 145 | inductor2, 67.16 | 0.347 / 0.473 | 0.588 / 0.802 | 21.00 / 15.49 | 503.82, misses | 503.82 x 372.11 | 187,474 | | | |

At 10 um no inductance fits, since the smallest inductor2 (113.39 pH) already spans 434.92 um. The worst return loss is taken over both ports, the 64 codes, the band, the three corners and both netlists, and it stays above the 8 dB row for every candidate that fits. The full table, with tt and ff_cold and every value from 100 to 300 pH, is in the command's output.

We also looked at each row drawn as two no-fill regions of three and two spirals. With the two groups' keep-outs just touching, which is the shortest such row, it is one keep-out less one pitch longer than the merged row (about 58 um). Where the merged row reaches 400 um the keep-out is about 126 um at every width, so the split row is at least 458 um long and the core at least 151,000 um2, over the area row. At 150 pH and 3 um it spans 463.64 um and the core needs 154,311 um2.

Greenhouse's sum agrees with the model for every candidate that fits. The command draws each one's cell with the kit PCell alone, without leads, into `build/spiral_choice/`, and all 23 pass the 10 % check of `make inductor-check`. The inductor2 cells read from -0.61 % to +0.05 % (146.00 pH against 146.17 pH for the chosen cell, 136.98 pH against 136.98 pH at 4 um), and the 300 pH inductor3 reads -3.30 %.

When this table was made, the core's floor plan jogged the first lead 2.5 um below the keep-out for a 3 um lead, while the inductor cell's generator drew each lead as wide as the trace, so no wider trace could be drawn in the core ("lead A jogs at -2.5 um, outside its pin and pad"). The leads now run across 5 um wide, or as wide as the trace where that is wider, and the jogs follow that width, so the wider candidates can be drawn. The choice below does not depend on it.

On this study we kept 3 um and 145 pH at all ten places at the closest pitch. The spirals have since moved to 110 pH at a wider pitch for their coupling (next section), and the width stays at 3 um. The trace width buys nothing under GFil.i. At the largest value that fits, 3, 4 and 5 um land within 0.03 dB of each other at ss_hot, because the inductance that a wider trace gives up costs about what its lower resistance saves, and 6 and 8 um lose 0.05 and 0.19 dB. The best candidates (4 um at 137 pH, 3 um at 146 pH) are 0.017 dB and 0.009 dB below 145 pH at 3 um on the model, far inside the 0.14 dB to which the model's code 0 agrees with the core's own run (`doc/equation_stage.md`). 145 pH keeps 3.4 um to GFil.i where 146 pH keeps 1.58 um.

signoff's DRC passes the core drawn from a copy of the spec with 146 pH at every place (398.42 x 329.95 um). The core was drawn with `python3 -m telstep.layout` and checked with `signoff run --only drc` on a scratch configuration that names it alone, both at cfbee84. The same run at 150 pH fails GFil.i once in each row, as the rule predicts.

## Coupling between neighbours

Each steered bit has its reference spiral in the row above the band and its attenuating spiral in the row below, so which neighbours in a row carry the signal changes with the code. Their mutual inductance therefore changes each path's inductance by code, which no per-bit trim can take up. At the closest spacing (2 um, 145 pH, k = -0.06 by the model) the core's own run with the coupling reversed steps at ff_cold. We keep the rows as long as they were and spread smaller spirals over them.

`python3 -m telstep.optimise.spiral_choice --coupling` (a step of `make spiral-choice`) takes each inductance at all ten places at 3 um, spreads its rows to the widest spacing on the PCell's grid that keeps a row of five 3.38 um inside GFil.i (what the 145 pH row at the closest pitch kept), and refits the trims on the chain model with the coupling as the equation stage does, with tt's room for the Monte Carlo. The cmims of the committed design are held. The figures below come from its run at cd94724. RMS amplitude error, reference loss and return loss are the worst over 12 to 16 GHz, each pair junctions and coupling / stitched.

| L (pH) | d (um) | spacing (um) | pitch (um) | M of neighbours (pH) | k | worst RMS amplitude error with room (dB) | RMS amplitude error at tt; ss_hot; ff_cold (dB) | RMS phase error, worst (deg) | reference loss, ss_hot (dB) | worst return loss (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 100 | 42.74 | 23.22 | 71.96 | -1.08 | -0.011 | 0.475 | 0.325 / 0.315; 0.366 / 0.475; 0.313 / 0.331 | 4.10 | 12.60 / 12.45 | 9.83 |
| 105 | 44.70 | 20.76 | 71.46 | -1.35 | -0.013 | 0.480 | 0.350 / 0.339; 0.377 / 0.458; 0.345 / 0.362 | 4.04 | 12.55 / 12.38 | 10.03 |
| 110 | 46.64 | 18.34 | 70.98 | -1.69 | -0.015 | 0.475 | 0.345 / 0.331; 0.389 / 0.456; 0.326 / 0.342 | 3.96 | 12.50 / 12.31 | 10.22 |
| 115 | 48.56 | 15.94 | 70.50 | -2.10 | -0.018 | 0.483 | 0.350 / 0.336; 0.394 / 0.483; 0.353 / 0.368 | 3.96 | 12.46 / 12.24 | 10.41 |
| 120 | 50.46 | 13.56 | 70.02 | -2.62 | -0.022 | 0.493 | 0.363 / 0.349; 0.403 / 0.479; 0.364 / 0.379 | 3.97 | 12.43 / 12.17 | 10.62 |
| 130 | 54.20 | 8.90 | 69.10 | -4.08 | -0.031 | 0.494 | 0.359 / 0.345; 0.455 / 0.494; 0.360 / 0.375 | 3.99 | 12.38 / 12.04 | 11.04 |
| 145 | 59.72 | 2.00 | 67.72 | -8.72 | -0.060 | 0.563 | 0.433 / 0.421; 0.545 / 0.438; 0.422 / 0.442 | 4.56 | 12.42 / 11.87 | 11.59 |

With the coupling, 145 pH at the closest spacing misses the RMS amplitude row at ss_hot even after the trims are refitted, and its phase error is the largest of all. From 120 pH up the worst case with room comes within 0.01 dB of the row, while reference loss at ss_hot falls by about 0.04 dB for each 10 pH more. We take 110 pH at 18.34 um (`[inductor] spacing_um`), which ties with 100 pH for the least worst case with room at 0.1 dB less reference loss, and whose coupling is a quarter of the closest spacing's. The smallest steps of this table come from three rounds of refit, none of which holds the whole 0.1 dB guard. Smaller spirals also let the 16 dB bit's phase drift further from tt (`doc/dsa_core.md`, section Coupling of the spirals).

The model's mutual inductance takes each spiral as closed octagons without the PCell's lead bars. At the closest pitch it reads 8.2 % under Greenhouse's sum of two drawn cells (-6.01 pH against -6.55 pH at 54.64 um), within the 10 % that gates, and at the floor plan's 70.98 um pitch 14.4 % under (-1.69 pH against -1.97 pH), where the lead bars weigh more. That is a listed miss. The own run therefore takes its K lines from Greenhouse's sum of the drawn core's spirals where they sit (-1.97 pH between neighbours, -0.20 pH one further), and the equation stage, which runs before the core is drawn, takes the model's (`python3 -m telstep.inductors check` and `python3 -m telstep.stitch` at cd94724). Across the band, a spiral and the one under it couple by -0.018 pH (a probe of `greenhouse.paths` on the same drawing, not committed), so neither model nor netlist couples the two rows.

## Leads in the core

Reference loss at ss_hot is the core's binding row, and each of the twelve leads in the reference path is in series with the line. We redrew the leads and the joints that they land on, and hold each lead to its resistance from the spiral's pin to the switch device that it feeds at tt. The lead's own part is its resistor in the own extraction (cuts, TopMetal2 run and Metal1 tongue). The part inside the cell that it lands on is the resistance that Magic's resistors of that cell's extraction give from the port to the device's terminals on the port's net, joined, for the farther of the two devices behind a composite's port. A lead that lands on a line (the shunt bits, a T) stops at the port. `python3 -m telstep.leadpath` (`make lead-paths`) prints both parts and holds every lead to a fall of 0.45 ohm or more from the drawing of 9e2af18, whose figures it wrote with the same code into `tests/cases/leadpath/before_9e2af18.toml`. A lead that falls less fails the step unless it is a listed miss.

What changed:

- Each stack takes three columns and five rows of TopVia2 instead of two by three, 0.279 ohm of cuts against 0.743 ohm (`test_lead_resistance_by_hand`). With the wider runs it adds 2.5 to 5.8 fF to each lead end, 4.3 fF on average (the leads' capacitance in the cell data of 9e2af18 and cf415f4, `make cell-data`).
- A pad beside a port hangs toward the band's middle, and the two pads at an spdt's close throws hang apart, so that the leads' runs across under the keep-outs clear them. Those runs are 5 um wide (or the trace's width where that is wider) instead of 3 um.
- The Metal1 tongue from a pad into its port is as tall as the port's own metal at the cell's edge, up to 1.6 um, instead of 0.8 um.
- The redrawn spdt and dpdt (`doc/switch_variants.md`) shorten the run from each port to its devices.

| inductor | lead | lands on | at 9e2af18, pin to device (ohm) | now, lead (ohm) | now, port to device (ohm) | now, pin to device (ohm) | fall (ohm) |
|---|---|---|---|---|---|---|---|
| ind_in | A | RFIN line | 1.076 | 0.513 | 0 | 0.513 | 0.563 |
| ind_in | Z | spdt C | 1.843 | 0.503 | 0.604 | 1.107 | 0.735 |
| ind_t16_ref | A | spdt P0 | 2.892 | 0.541 | 1.192 | 1.733 | 1.159 |
| ind_t16_ref | Z | dpdt A | 2.549 | 0.488 | 1.104 | 1.591 | 0.957 |
| ind_t16_att | A | spdt P1 | 2.831 | 0.473 | 1.192 | 1.665 | 1.166 |
| ind_t16_att | Z | 16 dB T, TA | 1.124 | 0.598 | 0 | 0.598 | 0.526 |
| ind_t2_ref | A | dpdt C | 5.405 | 0.511 | 1.681 | 2.192 | 3.213 |
| ind_t2_ref | Z | dpdt A | 2.526 | 0.465 | 1.104 | 1.569 | 0.957 |
| ind_t2_att | A | dpdt D | 7.747 | 0.503 | 1.680 | 2.183 | 5.564 |
| ind_t2_att | Z | 2 dB T, TA | 1.130 | 0.615 | 0 | 0.615 | 0.515 |
| ind_t8_ref | A | dpdt C | 5.383 | 0.488 | 1.681 | 2.169 | 3.213 |
| ind_t8_ref | Z | dpdt A | 2.552 | 0.467 | 1.104 | 1.571 | 0.981 |
| ind_t8_att | A | dpdt D | 7.769 | 0.525 | 1.680 | 2.205 | 5.564 |
| ind_t8_att | Z | 8 dB T, TA | 1.152 | 0.638 | 0 | 0.638 | 0.515 |
| ind_t4_ref | A | dpdt C | 5.408 | 0.490 | 1.681 | 2.171 | 3.237 |
| ind_t4_ref | Z | spdt P0 | 2.856 | 0.489 | 1.192 | 1.682 | 1.174 |
| ind_t4_att | A | 4 dB T, TB | 1.162 | 0.682 | 0 | 0.682 | 0.480 |
| ind_t4_att | Z | spdt P1 | 2.867 | 0.525 | 1.192 | 1.716 | 1.150 |
| ind_out | A | spdt C | 1.813 | 0.501 | 0.604 | 1.105 | 0.708 |
| ind_out | Z | RFOUT line | 1.068 | 0.519 | 0 | 0.519 | 0.549 |

The figures come from `make lead-paths` on the drawing of cf415f4 (2026-12-20). The lone `sw_series` keeps 11.35 ohm at tt (`make paths`). Every lead falls by 0.480 ohm or more, and the leads alone, without the cells, fall by 0.480 to 0.645 ohm. Note that the old extraction held only the cuts, 0.743 ohm per lead, while the same leads also carried 0.30 to 0.43 ohm of TopMetal2 run and tongue that no netlist held, so the core's netlists now carry more of the leads' real resistance than before.

The larger stacks cost capacitance. On the chain model at ss_hot and 16 GHz, 1 fF more at one end of every lead costs about 0.032 dB at code 0, the same at the other end, and 0.1 ohm more in every lead 0.054 dB (a probe of `telstep.optimise.loaded` on the design and cell data of e87d7a9, each figure shifted for all ten cells at once, not committed). On those figures the 4.3 fF added at both ends of a lead costs about as much as 0.5 ohm of its fall, nearly all that the lead alone gained, so the redrawn leads buy little reference loss, although every lead meets its resistance target. The fall from pin to device does not count capacitance. A smaller stack gives up resistance and capacitance together, and three by four already leaves some leads short of the 0.45 ohm fall.
