# Review runs

These decks are the shortest simulations that show cases 3 and 4 of the second design review (rows C3 and C4 of `doc/design_review.rst`). Cases 1 and 2 need the core and the charge pump, which do not exist yet, so there is no deck for them. The probes of the inductor cells (floor-plan distances and the cell with an inductor and a switch) have their own note, `inductor_probes.md`.

## Running a deck

Every run gets a fresh folder with the kit's `.spiceinit` beside the deck. From the project's root:

```sh
DECKS=$PWD/doc/review_runs
RUN=$(mktemp -d) && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $RUN && cd $RUN
PDK=ihp-sg13g2 ngspice -b $DECKS/DECK.cir > run.log
```

The log stays in the run folder and is not committed. The figures below were printed by ngspice-45 on 2026-12-19.

## Pad arms (case 3)

`pad_arms_tt.cir` checks the geometry of a 1.44 ohm series arm (R1 of a 0.5 dB pad) against the kit's resistor models at tt, and prints the arm's capacitance to its body terminal. The geometry was solved from the model in `resistors_mod.lib` at the 0.5 um minimum length:

- rppd: 260 ohm/sq x l / (w + 0.006 um), plus 35 ohm um / w for each head, gives w = 138.9 um;
- rsil: 7 ohm/sq x l / (w + 0.01 um), plus 4.5 ohm um / w for each head, gives w = 8.68 um.

```sh
PDK=ihp-sg13g2 ngspice -b $DECKS/pad_arms_tt.cir > run.log
grep -E '^(rppd|rsil)_' run.log
```

| arm | w x l (um) | resistance (ohm) | model capacitance (fF) |
|---|---|---|---|
| rppd | 138.9 x 0.5 | 1.4398 | 24.01 |
| rsil | 8.68 x 0.5 | 1.4392 | 1.564 |

The rppd capacitance agrees with a hand calculation from the model's terms (0.09 fF/um2 over 94.5 um2 and 0.025 fF/um over 140.3 um at each end, 24.0 fF in all). The model holds the resistor body and the poly of its heads. The heads' contacts and Metal1 and all wiring are left out, so the real arm has more capacitance than this.

## 0.5 dB pad at 16 GHz (case 3)

`pad_0p5db_tt.cir` runs `sp` at 16 GHz and tt on three 0.5 dB T pads between 50 ohm ports: ideal resistors, rppd series arms and rsil series arms. Both real pads use an rppd shunt arm (w = 1 um, l = 3.09 um, 868 ohm). The control section then puts a load of 8.0 dB return loss behind each pad and prints the worst and best return loss over 72 load phases, since the phase of the chain's reflection is not known before layout.

```sh
PDK=ihp-sg13g2 ngspice -b $DECKS/pad_0p5db_tt.cir > run.log
grep loss_db run.log
```

| series arms | loss (dB) | pad's own return loss (dB) | behind the 8.0 dB load, worst (dB) | best (dB) |
|---|---|---|---|---|
| ideal | 0.500 | 129.6 | 9.00 | 9.00 |
| rppd | 0.563 | 18.9 | 6.97 | 11.95 |
| rsil | 0.502 | 41.8 | 8.83 | 9.17 |

The ideal pad gives 8 dB + 2 x 0.5 dB, as the hand formula expects. With rppd arms the worst case falls 1.03 dB below the 8.0 dB it started from, so the pad does harm. With rsil arms the pad gains 0.83 dB. A shunt-only pad that uses the next switch's Ron as its series arm was not simulated.

## Stacked gate-driver output (case 4)

`gdrv_stack_ffcold.cir` drives two stacked output stages of sg13_hv_nmos and sg13_hv_pmos at ff_cold (`mos_ff` of `cornerMOShv.lib`, -40 C, VDD 1.32 V, VNEG -1.25 V) through one high and one low state, with `.param swsoa=1` so that the models print their SOA warnings. The first stage has the wells that a plain stack implies (both PMOS in one n-well at VDD, both NMOS in one isolated p-well at VNEG). In the second, each upper device has its well tied to its own source, with no switch holding the middle node. The device sizes are placeholders and are not a driver design.

```sh
PDK=ihp-sg13g2 ngspice -b $DECKS/gdrv_stack_ffcold.cir > run.log
grep -E '^(out_s_|vdb_)' run.log | sort -u
grep -c 'has exceeded' run.log
sed -n '1,/Initial Transient Solution/p' run.log | grep -c 'has exceeded'
sed -n '/Initial Transient Solution/,$p' run.log | grep 'has exceeded' \
  | grep -o 'n\.x[a-z0-9]*\.[a-z0-9_]*: PSP103VA: V..' | sort | uniq -c
```

| figure | shared wells | wells tied to own sources |
|---|---|---|
| output, high and low (V) | 1.320 and -1.250 | same drives |
| largest VDB of the upper NMOS (V) | 2.574 | 2.243 at the edge, 1.318 settled |
| largest VDB of the upper PMOS (V) | 2.572 | 2.319 at the edge, 1.495 settled |
| Vdb warnings after the initial solution | 846 (NMOS), 855 (PMOS) | 33 (NMOS), 34 (PMOS) |

The log held 2046 warning lines, of which 272 came before the initial transient solution. Six lines after it (Vds of xn2o, xn2s and xp2s, Vgs and Vsb of xn2s, Vdb of xn1s) hold trial values such as Vds = 4.5 V, which no converged point can reach with 2.57 V between the rails.

A control run with VNEG and the low gate swing at -0.2 V shows where the count goes wrong:

```sh
sed 's/-1\.25/-0.2/g' $DECKS/gdrv_stack_ffcold.cir > control.cir
PDK=ihp-sg13g2 ngspice -b control.cir > control.log
grep -c 'has exceeded' control.log
sed -n '/Initial Transient Solution/,$p' control.log | grep -c 'has exceeded'
```

It printed 427 warning lines, none after the initial transient solution, while the largest converged VDB was 1.53 V. The models print a warning at every evaluation, including the Newton iterations of the operating point, so a count over the whole log fails a circuit that stays within its limits.
