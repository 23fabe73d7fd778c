# Telstep

Telstep sizes, draws and signs off a 6-bit digital step attenuator for 12 to 16 GHz (0.5 dB steps, 31.5 dB range) and the negative charge pump that biases its switches, on IHP SG13G2 with the 1.2 V devices. A TOML spec goes in. Sized SPICE netlists, KLayout layouts built from the kit's SG13_dev PCells, and the sign-off of every cell on its extracted netlist come out.

The first cells are built: the series and shunt switches (`sw_series`, `sw_shunt`), the SPDT and the DPDT. Each switch is an sg13_lv_nmos at L = 0.13 um in its own isolbox, with its gate behind rhigh from the gate line, its body behind rhigh to VSS and its isolbox ring behind rhigh to VDD. Everything that is not built or not met yet is listed in `signoff/pending`.

The resistor values of every bit follow from its target attenuation, Z0 and the on resistance of its switches, which `telstep/equations/switch_fit.toml` gives as a fit of ngspice runs at four widths and the three corners. The sized design (`design/ku_dsa.sized.toml`) holds targets and correction factors only, and every netlist and estimate computes the values again when it uses them. A sized design that carries a resistor value is refused with the name of its cell. The ngspice runner writes one deck per corner and candidate, which loads the corner's models once and runs every state by altering the DC gate sources, and a pool of worker processes shares the cores.

## Commands

| command | what it does |
|---|---|
| `make` | installs the Python packages that are missing, writes the netlists and layouts from `spec/ku_dsa.toml`, then runs `signoff run` on each configuration |
| `make test` | installs the Python packages that are missing, runs pytest, the own well-tie check, the own junction bench and every signoff configuration |

Other targets: `make netlists` (writes `cells/*.spice`), `make design` (writes the sized design `design/ku_dsa.sized.toml` of the equation stage), `make switch-fit` (fits Ron and Coff of `sw_series` against width to ngspice at every corner and writes `telstep/equations/switch_fit.toml`), `make benchmark` (runs the 64 states of `dpdt` in one ngspice process and in 64, and prints the ratio of wall times), `make layouts` (writes `build/gds/`), `make welltie` (the own well-tie check on the drawn layouts), `make junctions` (extracts the switch cells, reruns the switch bench with the isolbox junctions and judges the rows), `make signoff`.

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
| `telstep/` | the package: spec reader, `equations/` (switch fit, resistors, cmim, T-network and shunt-bit values), sized-design reader, netlister and templates, layout generators, ngspice runner, figures and bench post scripts |
| `design/` | the sized design, generated |
| `cells/` | generated netlists, one per cell |
| `benches/` | ngspice decks for sign-off |
| `signoff/` | configurations, locked limits, the pending list |
| `doc/` | design review and review runs |
| `tests/` | pytest; `cases/` holds inputs written here, `faults/` planted test bugs |
