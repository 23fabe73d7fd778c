# Telstep

Telstep sizes, draws and signs off a 6-bit digital step attenuator for 12 to 16 GHz (0.5 dB steps, 31.5 dB range) and the negative charge pump that biases its switches, on IHP SG13G2 with the 1.2 V devices. A TOML spec goes in. Sized SPICE netlists, KLayout layouts built from the kit's SG13_dev PCells, and the sign-off of every cell on its extracted netlist come out.

The switch cells, the inductor cells and the bit cells are built. The series and shunt switches (`sw_series`, `sw_shunt`), the SPDT and the DPDT each hold sg13_lv_nmos devices at L = 0.13 um, every one in its own isolbox, with its gate behind rhigh from the gate line, its body behind rhigh to VSS and its isolbox ring behind rhigh to VDD. The bit cells are the T networks `tpad_2db` to `tpad_16db` (an rppd T and one phase-compensation cap_cmim), the shunt bits `shunt_0p5db` and `shunt_1db` (an rppd into a `sw_shunt`) and the optional end pads `pad_in` and `pad_out` (rsil series arms, rppd shunt arm), which the spec now leaves out because the inductors match the chain without them. Their buses are 1.6 um wide, which `doc/switch_variants.md` chose among the layout variants that it measures. Everything that is not built or not met yet is listed in `signoff/pending`.

The inductor cells `ind_in`, `ind_out` and `ind_t2_ref` to `ind_t16_att` each hold one kit inductor2 or inductor3 PCell on TopMetal2, its leads stacked down to Metal1 ports `A` and `Z` below the keep-out, and a substrate tap on `VSS`. The spec gives the inductance of each place (RFIN, RFOUT, and one value for both paths of each T-network bit), and the equations pick the geometry with the smallest keep-out box. The kit has no inductor model, so `telstep/equations/inductor.py` holds the project's own, a pi network written to `models/inductors.lib` (`make models`), and every inductor cell is signed off on its own extraction: the kit device line and its leads' cuts and capacitance (`make inductors`). `doc/inductor_cells.md` has the model, its checks and the figures.

The attenuator core `dsa_core` is built from these cells. Its switch cells and bit cells sit in one band from RFIN to RFOUT, between a row of five spirals above (the reference paths and `ind_in`) and a row of five below (the attenuating paths and `ind_out`), at the closest pitch that the kit's rules allow. Each inductor's leads run from its spiral to pads beside the ports that it joins, the cells abut at their RF ports, and the core draws only the gate lines, VDD and VSS, on Metal3 tracks under the keep-outs out to its left edge. The 22 gate lines follow one decode table generated from the sized design's bit order (`design/ku_dsa.decode.tsv`), which the netlister and the `sp64` benches read. The `cascade` bench (`python3 -m telstep.cascade --bench`) runs every leaf of the core in each of its states at both off levels, cascades them with scikit-rf along the core's port map for all 64 codes, and compares S21 with the whole core's `sp64` run. `doc/dsa_core.md` has the floor plan and the figures of each recorded attempt. `make loss` prints where the reference loss goes, instance by instance, on the equation stage's chain model.

No cell has a line from one of its ports to another, because signoff refuses a cell whose ports are shorted inside it. A T-network bit therefore holds the T alone (`TA TB VSS`), and its reference path is the connection between the switch cells at its ends. A shunt bit has one RF port, `A`, on a line that runs through the cell from edge to edge, as the `sw_shunt` bus does. An end pad of 0 dB in the spec is left out of the chain rather than drawn as a line.

The equation stage (`make design`, which runs `python3 -m telstep.optimise.equations`) also places and sizes the compensation cmim of each T-network bit. It runs the schematic bit between its switch cells in ngspice at 14 GHz, puts the cmim across the series arms where the attenuating path lags and from the centre node to VSS where it leads, and interpolates its value to zero phase error at tt. Resistor widths follow from the values, as the narrowest width on a 0.5 um grid whose length reaches the PCell minimum. The resistor values of every bit follow from its target attenuation, Z0 and the on resistance of its switches, which `telstep/equations/switch_fit.toml` gives as a fit of ngspice runs at four widths and the three corners. The sized design (`design/ku_dsa.sized.toml`) holds targets and correction factors only, and every netlist and estimate computes the values again when it uses them. A sized design that carries a resistor value is refused with the name of its cell. The ngspice runner writes one deck per corner and candidate, which loads the corner's models once and runs every state by altering the DC gate sources, and a pool of worker processes shares the cores.

## Commands

| command | what it does |
|---|---|
| `make size` | runs the optimiser's stages that are built on `spec/ku_dsa.toml` (today the equation stage alone: each bit's trim on a model of the chain built from the extracted cells, each T's cmim on its extracted cell), writes `design/ku_dsa.sized.toml` and prints the model's chain figures at every corner against their rows, each bit's own step, the series switch's Ron and Coff, each T's phase on its extracted cell, each steered bit's phase drift and the loss budget of code 0 as `make loss` prints it |
| `make` | installs the Python packages that are missing, writes the netlists and layouts from `spec/ku_dsa.toml`, then runs `signoff run` on each configuration |
| `make test` | installs the Python packages that are missing, runs pytest, the inductor check, the own well-tie check, the own junction bench, the core's connectivity check, the core's own run with isolbox junctions and lead inductance, the chain model's check against that run, the leads' resistance from pin to device, the per-cell S-parameters with the wiring and code-0 reports, and every signoff configuration |

`make size` runs `python3 -m telstep.cli size`. The command `telstep` (`telstep size SPEC`, `telstep loss`, `telstep netlist`, `telstep layout`) exists once the package itself is installed with `pip install -e .`, since `make install` installs only its dependencies.

Other targets: `make netlists` (writes `cells/*.spice`), `make design` (writes the sized design `design/ku_dsa.sized.toml` of the equation stage), `make cell-data` (writes `telstep/equations/cell_data.toml`, the switch cells as measured, what each T's extraction adds to its parts, the other bit cells' port wiring and the inductor leads, from the cells drawn for the sized design), `make chain-model` (compares the equation stage's chain model with the core's own `sp64` runs at 14 GHz), `make loss` (prints the loss budget of code 0 on the chain model at 12, 14 and 16 GHz and every corner, with each instance's share of the power available at RFIN and its loss in dB of the power that reaches it), `make switch-fit` (`python3 -m telstep.optimise.switch_fit` fits Ron and Coff of `sw_series` against width to ngspice at every corner and writes `telstep/equations/switch_fit.toml`), `make benchmark` (runs the 64 states of `dpdt` in one ngspice process and in 64, and prints the ratio of wall times), `make layouts` (writes `build/gds/`), `make welltie` (the own well-tie check on the drawn layouts), `make models` (writes the inductor model library `models/inductors.lib` from the equations), `make inductors` (writes each inductor cell's own extraction to `build/inductors/`), `make inductor-check` (compares every drawn spiral's model inductance with Greenhouse's sum of its drawn path, the model with the PCells' own estimates, and the model's coupling of two spirals side by side with Greenhouse's, and prints each T-network bit's phase drift from the difference of its paths' inductance), `make junctions` (extracts the switch cells, reruns the switch bench with the isolbox junctions and judges the rows), `make nport` (extracts every cell, prints the wiring capacitance on each RF port against the 3 fF budget, writes the S-parameters of every cell in each of its states at the three corners to `build/nport/`, and again with the isolbox junctions to `build/nport_junctions/`, prints code 0 of the chain assembled from each with scikit-rf, and prints the phase error of each T on its schematic and its extracted netlist; the code-0 tables also show the chain with its inductor cells), `make switch-extracted` (fits Ron, Coff and each port's capacitance of the drawn and extracted sw_series at three widths, with the isolbox junctions' share, and checks the fit against the switch bench at 64 um), `make connectivity` (the core's own connectivity check: its drawn joints against its schematic, and no core shape on an RF net), `make stitched` (the core's netlist stitched from its leaves' extractions to `build/stitched/`, again with isolbox junctions and the leads' inductance, and the spirals' mutual inductance by Greenhouse's sum of the drawn core as K lines), `make spiral-choice` (`python3 -m telstep.optimise.spiral_choice` tabulates the spiral model at each trace width and inductance with its keep-out, row and core box, sums each candidate that fits by Greenhouse's method, and picks the width and inductance, then the end pads, by reference loss on the chain model, and with `--coupling` each inductance spread to the widest spacing that its rows allow, on the chain model with the spirals' coupling), `make paths` (prints Re(-1/Y) of every on path of the spdt and dpdt and of the lone `sw_series` from the cell data, at every corner without and with the isolbox junctions, and fails a path more than 1.5 ohm over the lone switch), `make lead-paths` (prints each inductor lead's resistance from its spiral's pin to the switch device that it feeds, the lead from the own extraction and the rest from Magic's resistors of the cell that it lands on, and fails on a lead that fell less than 0.45 ohm from the drawing of 9e2af18 unless that lead is a listed miss), `make core-junctions` (runs `sp64` at every corner on both stitched netlists and on the second with the spirals' coupling, the cascade on the second, `sp64_short` at tt against `sp64` at 14 GHz and 40 mismatch samples of `sp64_short` at tt on the coupled netlist, and holds the figures with junctions, lead inductance and coupling to the rows), `make signoff`.

## Sign-off

Sign-off is the command `signoff`, which the project needs installed (`signoff help`). It runs the kit's DRC and LVS, extracts parasitics and runs the benches of `benches/` on the extracted netlists at tt, ss_hot and ff_cold, against the limits in `signoff/*.limits.toml`. The configurations are `signoff/dsa.toml`, `signoff/cpump.toml` and `signoff/dsa_top.toml`. A cell is signed off only where the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

signoff's LVS takes no isolbox in a schematic and Magic's extraction has none, so the benches that signoff runs see the switches without the isolbox junctions. `make junctions` adds one kit `isolbox` per drawn isolbox to Magic's netlist, runs the switch bench again at every corner with and without the junctions, and holds the figures with the junctions to the rows of `signoff/dsa.toml`. It fails when a binding row misses and prints the stretch rows. A row on `signoff/pending` keeps this open. LVS does not look at whether a ring or a tap reaches its supply either, so `python3 -m telstep.welltie` checks on the drawn layout that the net of every ring holds only that ring and one rhigh to VDD, the net of every body only its p-well and one rhigh to VSS, and every substrate tap sits on VSS through metal.

## Requirements

- IHP SG13G2 under `$PDK_ROOT` (`ihp-sg13g2`), with its ngspice models and KLayout PCells.
- ngspice 45, KLayout's Python module, Magic and netgen (through `signoff`).
- Python 3.11 with numpy, scipy, scikit-rf, jinja2, optuna, klayout, matplotlib and pytest (`make install` takes them from `pyproject.toml`).

## Layout of the repository

| folder | contents |
|---|---|
| `spec/` | input specs (`ku_dsa.toml` is the default) |
| `telstep/` | the package: spec reader, `equations/` (closed forms and fitted data only: switch fit, resistors, cmim, T-network and shunt-bit values, compensation cmim, inductor model), `optimise/` (the equation stage and every fit that runs ngspice: the switch fits and the compensation runs), sized-design reader, bit-cell parts, inductor cells and their checks, Greenhouse's sum from a drawn layout, netlister and templates, layout generators, ngspice runner, per-cell S-parameters, the scikit-rf chain, the wiring check, figures and bench post scripts |
| `design/` | the sized design, generated |
| `models/` | the own inductor model library, generated |
| `cells/` | generated netlists, one per cell |
| `benches/` | ngspice decks for sign-off |
| `signoff/` | configurations, locked limits, the pending list |
| `doc/` | design review, review runs and design notes |
| `tests/` | pytest; `cases/` holds inputs written here, `faults/` planted test bugs |
