# Bit cells

The attenuating cells of the chain are four T-network bits, two shunt bits and two end pads. Every resistor value comes from the equations at each use, and the widths and lengths below follow from those values at tt (`make design` and `make netlists`, commit 4abaa0a). A resistor takes the narrowest width on a 0.5 um grid whose length still reaches the PCell's 0.5 um minimum, which is also the layout with the least area and the least capacitance to the substrate.

| cell | ports | devices (w x l, um) |
|---|---|---|
| `tpad_2db` | `TA TB VSS` | R1A, R1B rppd 29.5 x 0.51; R2 rppd 1 x 0.73; C1 cap_cmim 11.485 x 11.485 (TA to TB) |
| `tpad_4db` | `TA TB VSS` | R1A, R1B rppd 15 x 0.51; R2 rppd 2 x 0.7; C1 cap_cmim 4.04 x 4.04 (TA to TB) |
| `tpad_8db` | `TA TB VSS` | R1A, R1B rppd 8 x 0.525; R2 rppd 4 x 0.605; C1 cap_cmim 1.455 x 1.455 (TA to TB) |
| `tpad_16db` | `TA TB VSS` | R1A, R1B rppd 5 x 0.57; R2 rppd 10.5 x 0.515; C1 cap_cmim 1.145 x 1.145 (TA to TB) |
| `shunt_0p5db` | `A G VDD VSS` | R1 rppd 1 x 1.215 from A into one `sw_shunt` |
| `shunt_1db` | `A G VDD VSS` | R1 rppd 1.5 x 0.69 from A into one `sw_shunt` |
| `pad_in`, `pad_out` | `A Z VSS` | R1A, R1B rsil 9 x 0.565; R2 rppd 0.5 x 1.435 (0.5 dB each) |

The T values match the bit's target between two on series switches of the fitted Ron, with the input resistance of the reference path (Z0 + 2 Ron). The pads are ideal 0.5 dB T networks at Z0. Their series arms are rsil, since 1.44 ohm of rppd would be 139 um wide.

## No feed-through lines

signoff refuses a cell in which two ports are shorted ("the ports A and Z are shorted", probe of 2026-12-20), so no cell carries a line from one port to another. A T-network bit holds the T and its cmim alone, and its reference path is the connection between the switch cells at its ends (later the reference inductor cell). A shunt bit has one RF port on a line that runs through the cell from edge to edge, as the `sw_shunt` bus does. An end pad of 0 dB in the spec is left out of the chain and of the sign-off list rather than drawn as a plain line.

## Phase compensation

The equation stage runs the schematic bit between schematic switch cells (on series switches into and out of the selected path, off shunts on it, and the other path shunted) at 14 GHz. Every T lags its reference path, so every cmim sits across the series arms. Its value is interpolated to zero phase error at tt. The 16 dB bit needs 0.4 fF, under the smallest cmim that DRC passes (1.145 um square, 2.15 fF, since rule MIM.f wants 1.30 um2), so it overshoots.

| cell | uncompensated at tt (deg) | cmim (fF) | schematic tt / ss_hot / ff_cold (deg) | extracted tt / ss_hot / ff_cold (deg) |
|---|---|---|---|---|
| `tpad_2db` | -1.560 | 199.7 | +0.03 / +0.12 / -0.13 | -2.29 / -2.46 / -2.25 |
| `tpad_4db` | -0.825 | 25.12 | +0.00 / +0.12 / -0.05 | -0.79 / -0.73 / -0.81 |
| `tpad_8db` | -0.477 | 3.414 | -0.00 / +0.15 / -0.01 | -0.47 / -0.35 / -0.45 |
| `tpad_16db` | -0.293 | 2.15 | +1.19 / +1.63 / +1.01 | +0.80 / +1.21 / +0.64 |

The uncompensated figures are from `python3 -m telstep.design`, the others from `python3 -m telstep.equations.compensation` (part of `make nport`), both on 2026-12-20 with the layouts of commit 4abaa0a. On the extracted cells the compensation is lost, because the port wiring adds lag and the cmim's via stacks add about 5 ohm in series with it. The cmim is not yet refitted on the extracted cell (`telstep:optimiser:equations:extracted_compensation`).

Two checks stand behind these runs. The lead that 20 fF across the 16 dB T adds at 14 GHz is 13.24 degrees in ngspice and 13.12 degrees by nodal analysis of ideal resistors and the switch fit (`test_bridge_lead_agrees_with_a_nodal_calculation`). The schematic `tpad_16db` alone at 12 GHz and tt loses 16.098 dB at +1.06 degrees in ngspice, against 16.097 dB at +1.29 degrees from the closed form of a bridged T of its drawn resistors and cmim, with |S11| 0.088 in both (`test_tee_16db_at_12ghz_in_closed_form`, CI run of 4abaa0a). The rppd model's own capacitance to the substrate, which the closed form leaves out, accounts for the 0.23 degrees.

## Wiring on the RF ports

`python3 -m telstep.wiring` reads each extracted netlist and sums the wiring capacitance from an RF port's net to every net outside the signal path. Coupling to the far side of a resistor, cmim or switch channel lies across that device and is left out. For a composite cell, the same figure of each placed switch cell on that port is subtracted, since a switch cell's buses belong to its Coff. The budget is 3 fF per port. Figures from `make nport` on the layouts of 4abaa0a:

| cell | port | added (fF) | verdict |
|---|---|---|---|
| `spdt` | C, P0, P1 | 0.10, 0.87, 0.87 | pass |
| `dpdt` | A, B, C, D | 0.14, 0.15, 4.78, 5.18 | C and D over |
| `shunt_0p5db`, `shunt_1db` | A | 1.94, 2.02 | pass |
| `tpad_2db` | TA, TB | 8.06, 9.88 | over |
| `tpad_4db` | TA, TB | 3.19, 3.82 | over |
| `tpad_8db` | TA, TB | 1.95, 2.02 | pass |
| `tpad_16db` | TA, TB | 2.04, 1.97 | pass |
| `pad_in`, `pad_out` | A, Z | 1.32 each | pass |

The T cells were drawn twice. The second layout puts the cmim over the T, drops the port lines along the resistor heads and shortens every port line. It brought the 8 and 16 dB bits within budget and the 4 dB bit from 4.23 and 5.27 fF to 3.19 and 3.82 fF. By Magic's capacitance rules for the kit, the PCell's own head (poly and Metal1) loads about 0.19 fF per um of resistor width (estimate made with the second layout, 2026-12-20), so the 29.5 um heads of the 2 dB bit's R1 give 5.6 fF before any wiring. rsil series arms would be narrow enough, but by the kit's models (`telstep/equations/resistor.py`) rsil rises 49 % at ss_hot against 12 % for the rppd shunt arm, which detunes the T. Trial extractions of the second layout (2026-12-20, not kept) show that more metal along the heads raises the load, since every layer adds its own fringe to the substrate: Metal2 to Metal4 put 10.05 fF on the 2 dB bit's TA, and the PCell's Metal1 alone 6.91 fF. The kept layout still carries a Metal2 strip on heads of 20 um or more (only the 2 dB bit), because Metal1 alone would put about 0.9 ohm more in series with its 5.7 ohm arm. The six ports over budget are listed misses on `signoff/pending`.

## Code 0 from the extracted cells

`python3 -m telstep.nport` runs every cell's extracted netlist (Magic's, without the isolbox junctions) in each state of its gates, one ngspice process per cell and corner, 12 to 16 GHz in 17 points, and writes N-port Touchstone files to `build/nport/`, each read back with scikit-rf. `python3 -m telstep.cascade` connects them into code 0 with scikit-rf: pads, shunt bits off, every steered bit on its reference path with its T hanging on the unselected ports, and no inductors yet. Off gates are at -0.9 V. Figures at 16 GHz from `make nport` on 4abaa0a:

| corner | chain | loss (dB) | input return loss (dB) | output return loss (dB) |
|---|---|---|---|---|
| tt | as sized | 11.075 | 8.565 | 8.457 |
| tt | no end pads | 9.941 | 7.701 | 7.590 |
| ss_hot | as sized | 13.193 | 8.752 | 8.663 |
| ss_hot | no end pads | 12.030 | 7.884 | 7.790 |
| ff_cold | as sized | 10.205 | 8.404 | 8.302 |
| ff_cold | no end pads | 9.082 | 7.552 | 7.448 |

Return loss is worst at 16 GHz at every corner, and the test's floor of 8.3 dB at ss_hot and ff_cold holds by 0.002 dB at the output at ff_cold. The 0.5 dB pads carry it. Without them the same cells give 7.45 dB at ff_cold for 1.1 dB less loss, which is the trade of one for the other that the chain study found. The loss is far over the 10 dB of the reference state at every corner, which the inductors of the next step address.

The figures that count carry the isolbox junctions. `make nport` runs the same cells again with one kit isolbox for each drawn isolbox (`build/nport_junctions/`), on the layouts of 4abaa0a:

| corner | chain | loss (dB) | input return loss (dB) | output return loss (dB) |
|---|---|---|---|---|
| tt | as sized | 12.396 | 8.326 | 8.210 |
| ss_hot | as sized | 14.620 | 8.727 | 8.594 |
| ff_cold | as sized | 11.378 | 8.044 | 7.950 |

The junctions cost 1.2 to 1.4 dB of loss and 0.03 to 0.36 dB of return loss. At ff_cold code 0 misses 8.3 dB by 0.35 dB at the output (`test_code0_return_loss[junctions-ff_cold]`, a listed miss). The next attempt adds the inductors at RFIN, at RFOUT and in each T-network bit. With 100 to 200 pH at each switch-cell port the chain study found return loss above 10.4 dB at every corner.
