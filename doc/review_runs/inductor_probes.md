# Inductor cell probes

These runs check the inductor cells of `telstep.layout.inductor` with the kit's DRC and LVS, measure their leads with Magic, and find the two distances that the core's floor plan needs. All figures below are from signoff 1.6c runs of 2026-12-20 with the generator's present lead stacks, and every probe was run again after the stacks changed. Each probe draws its cells from the names in its configuration, and everything it writes goes to `build/review_runs/` and `build/signoff/`.

## Running the probes

From the project's root:

```sh
export PYTHONPATH=$PWD
R=doc/review_runs

python3 $R/inductor_cells.py
signoff run $R/inductor_cells.toml --only drc,lvs -v
signoff run $R/inductor_leads.toml --only drc -v
signoff extract $R/inductor_leads.toml --to build/review_runs/extracted

python3 $R/inductor_pitch.py
signoff run $R/inductor_pitch.toml --only drc -v

python3 $R/inductor_gap.py
signoff run $R/inductor_gap.toml --only drc -v

python3 $R/inductor_mixed.py
signoff run $R/inductor_mixed.toml --only drc,lvs,pex -v
signoff run $R/inductor_mixed_own.toml --only drc,lvs,pex -v
signoff extract $R/inductor_mixed_rc.toml sw_series --to build/review_runs/extracted
python3 $R/inductor_mixed.py --own build/review_runs/extracted/sw_series.spice
signoff run $R/inductor_mixed_rc.toml --only pex -v

for f in $R/inductor_*.toml; do signoff validate $f; done
```

All seven configurations validate.

## The cells

Each cell holds one kit spiral with s = 2.1 um. Each pin goes straight down out of the keep-out into a via stack to a Metal1 pad (A from LA, Z from LB). The stack reaches outward from the pin's inner edge, and a short Metal1 VSS rail with a ptap1 lies under the two pads. The leads and the rail take 8.42 um under the keep-out, so a cell is that much taller than its keep-out.

| cell | device | size (um) | drc | lvs |
|---|---|---|---|---|
| `ind2_w3_d40` | inductor2, w 3, d 40 | 106.02 x 114.44 | pass | pass |
| `ind2_w3_d71` | inductor2, w 3, d 71 | 137.02 x 145.44 | pass | pass |
| `ind2_w2_d15p48` | inductor2, w 2, d 15.48 | 79.50 x 87.92 | pass | pass |
| `ind3_w2_d25p84` | inductor3, w 2, d 25.84 | 98.08 x 106.50 | pass | pass |
| `ind3_w3_d40` | inductor3, w 3, d 40 | 116.24 x 124.66 | pass | pass |

The `_leads` cells are the same drawings without the spiral, and Magic's extraction of them gives the leads' own capacitance. Their DRC passed too. Magic's extraction holds no resistors for these cells, so a lead's resistance is the sum of its stack's cuts at the kit's typical via resistances (SG13G2 Process Specification, Rev. 1.2, section 2.14), as `telstep.inductors.lead_resistance_ohm` counts them in the drawn cell.

| cell | A to VSS (fF) | Z to VSS (fF) | A to Z (fF) | A lead (ohm) | Z lead (ohm) |
|---|---|---|---|---|---|
| `ind2_w3_d40_leads` | 3.89 | 3.89 | 1.15 | 0.74 | 0.74 |
| `ind2_w3_d71_leads` | 3.89 | 3.89 | 1.15 | 0.74 | 0.74 |
| `ind2_w2_d15p48_leads` | 3.89 | 3.89 | 1.15 | 0.74 | 0.74 |
| `ind3_w2_d25p84_leads` | 3.69 | 3.69 | 0.31 | 0.56 | 0.56 |
| `ind3_w3_d40_leads` | 3.73 | 3.73 | 0.27 | 0.56 | 0.56 |

The three inductor2 cells have the same leads, because the stack is wider than either w and the two pins' inner edges lie s apart in every cell. The stack is 3.86 um wide and 5.82 um tall in TopMetal1, with two columns and three rows of TopVia2, and its Metal1 pad is 3.22 um x 5.18 um. The inductor3 pins are on TopMetal1, so its leads have no TopVia2.

| level | ohm a cut | cuts, inductor2 lead | cuts, inductor3 lead | inductor2 lead (ohm) | inductor3 lead (ohm) |
|---|---|---|---|---|---|
| Via1, Via2, Via3, Via4, each | 9 | 77 | 77 | 0.117 | 0.117 |
| TopVia1 | 2.2 | 24 | 24 | 0.092 | 0.092 |
| TopVia2 | 1.1 | 6 | none | 0.183 | none |
| one lead | | | | 0.74 | 0.56 |

## Two spirals side by side

`inductor_pitch.py` places two `inductor2` cells (w 3 um) in one cell with their spirals' centres a given pitch apart along x. Their keep-outs, 106.02 um and 137.02 um wide, overlap at every pitch below. The leads and rails of the two cells stay more than 34 um apart and do not collide.

| pitch (um), d 40 | drc | pitch (um), d 71 | drc |
|---|---|---|---|
| 44 | pass, spirals merged | 75 | pass, spirals merged |
| 45 | pass, spirals merged | 76 | pass, spirals merged |
| 46 | pass, spirals touch | 77 | pass, spirals touch |
| 47 | TM2.b (5 errors) | 78 | TM2.b (5 errors) |
| 48 | pass | 79 | pass |
| 49 to 51 | pass | 80 to 82 | pass |

The smallest legal pitch is 48 um for d 40 and 79 um for d 71, the spiral's outer TopMetal2 width plus the 2.0 um of TM2.b. At 46 um and 77 um and below, the two outer turns touch or overlap and become one TopMetal2 shape. DRC passes them, but they short the two inductors. The table is the same as before the leads changed, since the spirals did not.

## A switch cell beside a keep-out

`inductor_gap.py` draws `sw_series` (64 um, 16 fingers, 15.68 um x 15.6 um) beside an `inductor2` cell (w 3, d 40). The gap runs from the switch cell's box to the keep-out's box and is negative where the boxes overlap. On the left, the switch cell faces the keep-out's vertical edge at mid-height. Below, it sits under the keep-out's lower edge, 2.0 um to the right of the end of the inductor's VSS rail.

| gap (um) | left of the keep-out | below the keep-out |
|---|---|---|
| -1.0 to -0.6 | PWB.c | PWB.c |
| -0.5 to 1.0 | pass | pass |

The smallest legal gap is -0.5 um on both sides, so the switch cell's box may reach 0.5 um into the keep-out's box. The isolbox's NWell lies 1.2 um inside the switch cell's box, and PWB.c wants 0.62 um from the PWell block. The design review, section "Revision with inductors", keeps every switch cell out of the keep-outs, which a gap of 0 meets with 0.58 um to spare. The taller leads changed neither side's result.

## One inductor and one switch in a cell

`mixed_probe` holds the `inductor2` cell (w 3, d 40) and `sw_series` under the keep-out's lower edge at a gap of 0, right of the leads. A Metal1 line joins the inductor's Z pad to the switch's A bus, and a Metal1 strap joins the two VSS rails. Its ports are A (the inductor's A), Z, G, VDD and VSS. `inductor_mixed.spice` includes `cells/sw_series.spice`.

| configuration | drc | lvs | pex |
|---|---|---|---|
| `inductor_mixed.toml` | pass | error | error |
| `inductor_mixed_own.toml`, own netlist from the schematic's devices | pass | error | error |
| `inductor_mixed_rc.toml`, own netlist around Magic's `sw_series` | not run | not run | pass |

signoff printed for `inductor_mixed.toml`:

```
ERROR pex          0 of 1 items passed, 0 s
        error mixed_probe: Magic can't extract the inductor2 of mixed_probe: name the project's own netlist as its 'extracted'
ERROR lvs          0 of 1 items passed, 8 s
        error mixed_probe: in build/signoff/inductor_mixed/cells/mixed_probe/deck/layout.cir, D$17 uses isolbox, which is neither a defined subcircuit nor a device of the kit
        note: mixed_probe was extracted by the kit's KLayout deck, for its inductor2
```

An inductor sends the whole cell to the kit's KLayout deck, which extracts the switch's isolbox as a device `isolbox` that no netlist defines. `inductor_mixed_own.toml` names an own netlist of the inductor's device line and `sw_series`'s four devices, and includes the project's inductor models, `models/inductors.lib`. signoff printed for it:

```
ERROR pex          0 of 1 items passed, 0 s
        error mixed_probe: doc/review_runs/inductor_mixed_own.spice is not an extraction of this cell: it holds 0 fF of wiring, under half of the 29.14 fF that Magic finds
ERROR lvs          0 of 1 items passed, 4 s
        error mixed_probe: in build/signoff/inductor_mixed_own/cells/mixed_probe/deck/layout.cir, D$17 uses isolbox, which is neither a defined subcircuit nor a device of the kit
        note: mixed_probe was extracted by the kit's KLayout deck, for its inductor2
```

With Magic's extraction of `sw_series` in place of its devices, and the same models, pex passed in `inductor_mixed_rc.toml`. We ran only pex there, since that configuration differs from the other two only in what pex reads, so its drc and lvs stand as not run.

```
PASS  pex          2 of 2 items passed, 1 s
        pass mixed_probe: 19.54 fF and 59 resistors of wiring in build/signoff/inductor_mixed_rc/netlists/mixed_probe.spice
        pass sw_series: 19.54 fF and 56 resistors of wiring in build/signoff/inductor_mixed_rc/netlists/sw_series.spice
```

That netlist still leaves out the inductor's leads and the two lines, and holds 9.60 fF less than Magic's 29.14 fF for the whole cell. By the `_leads` extraction, the leads alone hold 7.78 fF to VSS and 1.15 fF from A to Z. Neither configuration got the cell through lvs.
