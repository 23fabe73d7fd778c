# The equation stage

The equation stage is the first stage of the optimiser (`telstep size`). It keeps the spec's switch widths, inductor values, bit order and end pads, and sets what the equations can set on the extracted cells: a trim on each bit's attenuation target and each T's compensation cmim with its position. The R1 and R2 of every T and the R of every shunt bit are still recomputed from the target plus trim wherever they are used.

## Chain model

The stage judges a design on a nodal model of the whole core (`telstep/equations/nodal.py`, assembled in `telstep/optimise/loaded.py`). It solves all 64 codes over 17 points at one corner in about 0.35 s on this machine, so a round of trims at three corners and two netlists takes about 2 s. The model holds:

| part | model | data |
|---|---|---|
| `spdt`, `dpdt`, the shunt bits' `sw_shunt` | G and C between the RF ports in each state, from `sp` of the extracted cell at 14 GHz with the off gates at -0.9 V, with and without the isolbox junctions | `block` in `telstep/equations/cell_data.toml` |
| T cells | rppd and cmim from the kit's equations at the corner, plus what the extraction adds to them (Y of the extracted cell less Y of its parts at 14 GHz) | `correction` |
| shunt bits, end pads | rppd and rsil from the kit's equations, and the wiring on each RF port | `port` |
| inductor cells | the own pi model at the corner's temperature, and each lead's cuts, inductance and capacitance from the own extraction | `lead` |

`make cell-data` writes the data file from the cells drawn for the sized design. It is committed with its generator, and the committed design is what `telstep size` writes from it (the T cells in it were drawn for the design before). The stage measures each T again on its own drawing once the cmims are chosen, and its last round of trims uses those. The junction netlist takes the switch cells with their junctions, the leads' inductance and the mutual inductance of every two spirals in a row, as `make core-junctions` does. The spirals' series branches are then one coupled block in the nodal network, and the model's mutual inductance is used, since the stage runs before the core is drawn. The other netlist takes neither, as signoff's stitched netlist does. Each corner is judged on the worse of the two.

The measured switch cells matter. At tt the dpdt's on paths read 13.50 ohm (AC), 18.05 ohm (AD), 15.68 ohm (BC) and 13.48 ohm (BD), against 11.41 ohm for the lone 64 um `sw_series` from the extracted fit, because the crossing paths run through longer buses (the real part of -1/Y21 of each on path in the blocks of `cell_data.toml` as committed at 58c93d8, without junctions, tt). The lone `sw_shunt` reads 48.7 ohm on, against 41.9 ohm that the series fit gives at 16 um.

## Trims

A trim moves its bit's own step about one for one. The stage fits the six trims to the errors of all 63 codes, at 17 points, three corners and both netlists at once. A least-squares fit with Lawson's reweighting moves the fit toward the worst case, and SLSQP then minimises the worst case's RMS amplitude error with every step from one code to the next held at 0.1 dB or more, the optimiser's guard for Monte Carlo. Each round sweeps the model again. The kept round is the one with the least worst-case error among those that hold the guard. The Monte Carlo runs at tt, so the fit holds tt's error under the other corners' (section On the spread spirals). In the run that wrote the design of 58c93d8 the model's worst-case RMS amplitude error fell from 1.397 dB without trims to 0.403 dB, and ended at 0.432 dB with a smallest step of 0.104 dB once the refitted cmims were in.

## Compensation

Each T's cmim is refitted on its extracted cell between the extracted `sw_series` and `sw_shunt`, with its own inductor pair in the two paths, at all three corners. The value whose worst corner is smallest wins. A first pick comes from one drawing whose cmim each trial resizes in the netlist, at both positions from 2.5 fF to 1280 fF, since a bit whose bare phase error changes sign between the corners gives no position by its sign (the 16 dB bit reads -0.487, +0.067 and -0.535 degrees bare at tt, ss_hot and ff_cold). The stage then draws and extracts the T once for each trial around that pick, since a large cmim brings its own plate and wiring, and picks again on those drawings, widening the trials while the best lies at one end. The pick is drawn once more and run, and the stage prints those phases in its table.

| T | cmim | first pick on one drawing | worst corner on the drawn trials (deg) | bare, tt / ss_hot / ff_cold (deg) |
|---|---|---|---|---|
| `tpad_2db` | 375.6 fF bridge | 751.2 fF | -2.638 at ss_hot | -3.150 / -3.342 / -3.014 |
| `tpad_4db` | 79.6 fF bridge | 60.6 fF | -0.253 at ff_cold | -1.695 / -1.679 / -1.621 |
| `tpad_8db` | 5.473 fF bridge | 5.601 fF | -0.219 at ff_cold | -0.917 / -0.697 / -0.887 |
| `tpad_16db` | 2.15 fF centre | 2.15 fF | -0.901 at ff_cold | -0.487 / +0.067 / -0.535 |

The 2 dB bit can't be brought to zero by its cmim. Its series arms are 13.7 ohm, so the cap must be large, and a larger cap adds its own lag through its plate and wiring. The resized netlist pointed at 751.2 fF, while on the drawn trials the worst corner is least at 375.6 fF, still -2.6 degrees. Its first layout also reached the cmim's top plate through one cut per metal level, about 46 ohm in series with the cap (Magic's wiring resistors between TA and the plate in signoff's extraction of that layout with a 501 fF cmim, an intermediate design of 2026-12-20 that was not committed), and the chain model's check on that design missed the bit's phase step by 3 degrees. The pad now takes the whole TA head above the plate, which brought that path to about 5 ohm in the same extraction. An inductor pair that gives the reference path more inductance than the attenuating path would lead the bit instead, within the drift share that the inductor check allows.

The figures above come from `telstep size` at 58c93d8, run once more after that commit, which wrote the committed design byte for byte. The 16 dB bit takes the kit's smallest cmim, which leaves it worse than no cmim at ff_cold (-0.901 against -0.535 degrees), and the T generator always draws one; this is a listed miss.

## Checks

`make chain-model` compares the model with the core's own `sp64` runs at 14 GHz (`runs/stitched`, written by `make core-junctions`) and fails on any figure past its limit:

| figure | limit | worst difference, junction netlist | worst difference, stitched netlist |
|---|---|---|---|
| code 0 loss (dB) | 0.3 | 0.136 | 0.142 |
| each bit's own step (dB) | 0.1 | 0.013 | 0.015 |
| each bit's own phase step (deg) | 1 | 0.101 | 0.107 |

The check takes each T as drawn for the design under test, as the stage does after its cmim refit, and the committed cell data for the rest. These figures come from `make chain-model` on the runs of `make core-junctions` at 58c93d8, 2026-12-20.

Unit tests hold the nodal solver to hand calculations and to an ngspice run of a small ladder, the trim fits to synthetic code errors (independent offsets come back exactly, the worst case pulls the fit whichever case comes first, a round that breaks the guard loses), and the cmim pick to synthetic phase curves in both corner orders. `tests/test_cli.py` runs `telstep size` whole and gets the committed file byte for byte, and holds each T's drawn pick, run once more, within 0.15 degrees of the phase that the fit expected at its worst corner.

## On the redrawn cells

The stage was run again once the leads, the spdt and the dpdt were redrawn and the spec left out the end pads (`telstep size` at cf415f4, on the cell data that `make cell-data` wrote from those cells). Without the pads the loaded trims take the 2 dB bit down to about 1.3 dB, whose series arms are near 4.4 ohm, and on one drawing resized in the netlist its worst corner still fell at 1280 fF, then the largest trial, so the stage stopped. Resized up to 2560 fF the worst corner turns back (-0.67 degrees at ss_hot with 1280 fF, -1.28 degrees with 2560 fF, a probe of `compensation.extracted_phase_errors` on the stage's trimmed design of that run, not committed), so the resized trials now reach 2560 fF and the first pick lands inside them. On the drawn trials the large plates bring their own lag, and the least worst corner falls at 282.2 fF.

| T | cmim | first pick on one drawing | worst corner on the drawn trials (deg) | bare, tt / ss_hot / ff_cold (deg) |
|---|---|---|---|---|
| `tpad_2db` | 282.2 fF bridge | 1152 fF | -3.658 at ss_hot | -3.620 / -3.865 / -3.465 |
| `tpad_4db` | 69.27 fF bridge | 54.08 fF | +0.259 at ss_hot | -1.662 / -1.635 / -1.591 |
| `tpad_8db` | 5.639 fF bridge | 5.758 fF | +0.217 at ss_hot | -0.924 / -0.707 / -0.892 |
| `tpad_16db` | 2.15 fF centre | 2.15 fF | -0.905 at ff_cold | -0.488 / +0.071 / -0.537 |

We also tried 40 pH less in the 2 dB bit's attenuating path (145 pH and 105 pH), within the bit's drift share. Its cmim then brought the bit to -1.752 degrees at ss_hot with 424.4 fF, but the difference between the paths tilted the bit's step over the band (1.79 to 1.99 dB from 12 to 16 GHz on the stitched model at tt against 1.79 to 1.93 dB with equal paths, at the same cmim and with the trims refitted, a probe of `telstep.optimise.loaded` on the design of e87d7a9, not committed), and the core's RMS amplitude error rose. signoff's 40 mismatch samples at tt then read up to 0.505 dB against the 0.5 dB row (`signoff run signoff/dsa.toml` at e87d7a9, 2026-12-20), so both paths are back at 145 pH.

The model's worst-case RMS amplitude error went from 1.365 dB without trims to 0.449 dB, and stayed at 0.449 dB once the refitted cmims were in. No round of the second fit held the 0.1 dB guard on the smallest step (0.052 dB in the round kept, at ff_cold), so the kept round is the least worst of all rounds, and this stands on the pending list. Without the pads the bits load each other more. `make chain-model` on the runs of `make core-junctions` at cf415f4 holds code 0 within 0.009 dB, each bit's step within 0.009 dB and each phase step within 0.165 degrees, 78 of 78 figures within their limits.

## On the spread spirals

The stage ran again once the spirals became 110 pH at the 70.98 um pitch, with the coupling in the junction model (`telstep size` at cd94724, on the cell data that `make cell-data` wrote from the 110 pH spirals and the T's of the design tried just before, with the 16 dB pair at 145 pH, so `make cell-data` on the committed design gives slightly different T corrections). Three of its rules changed with it.

- Among the drawn trials, the stage takes the smallest cmim whose worst corner lies within 0.1 degrees of its pick, since a larger cmim brings its own plate onto the T's ports. The 2 dB bit's trials from 282.2 to 403.2 fF lie within 0.054 degrees of each other, and 403.2 fF put 14.39 fF of wiring on TB against 12.91 fF with 282.2 fF.
- Where no round of trims holds the 0.1 dB step guard, the fit guarded at half of it is tried, and a round that holds half beats one that holds less.
- The fit counts tt's error 0.13 dB higher than it is: 0.1 dB for the spread of the 40 mismatch samples past the nominal core, and the rest for the model, which reads tt up to 0.035 dB under the core's own run.

| T | cmim | first pick on one drawing | worst corner on the drawn trials (deg) | bare, tt / ss_hot / ff_cold (deg) |
|---|---|---|---|---|
| `tpad_2db` | 282.2 fF bridge | 1152 fF | -3.550 at ss_hot | -3.552 / -3.787 / -3.395 |
| `tpad_4db` | 65.56 fF bridge | 50.98 fF | +0.227 at ss_hot | -1.605 / -1.579 / -1.514 |
| `tpad_8db` | 4.675 fF bridge | 5.5 fF | -0.305 at ff_cold | -0.918 / -0.676 / -0.879 |
| `tpad_16db` | 2.15 fF centre | 2.15 fF | -0.902 at ff_cold | -0.483 / +0.123 / -0.528 |

The model's worst-case RMS amplitude error, tt's counted with its room, went from 1.271 dB without trims to 0.468 dB with the refitted cmims, with a smallest step of 0.070 dB at ff_cold (no round held the whole guard). `make chain-model` on the runs of `make core-junctions` at cd94724, whose coupled netlist takes Greenhouse's mutuals of the drawn core (1.97 pH between neighbours against the model's 1.69 pH), holds code 0 within 0.004 dB, each bit's step within 0.009 dB and each phase step within 0.083 degrees on that netlist, and within 0.007 dB, 0.008 dB and 0.091 degrees on the stitched one.

## What it does not do

The stage does not choose switch widths, inductor values, the bit order or the end pads, which the spec gives. Reference loss is the row that these would move (see the core note). The guard holds on the model, and Monte Carlo is not part of the stage.
