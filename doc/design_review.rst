Design review
=============

The plan was put to reviewers before any design work. They had no part in it and were given only the requirements and the plan. Their task was to break it: they worked concrete cases through it at the worst corner (headroom, range, stability and start-up, with real loads and parasitics), recomputed its budgets and reported a fault only when they could show a failing case. The first review produced findings 1 to 11, worked with ngspice and the kit's models, and each fix is now part of the plan. The second set of cases, C1 to C4, was found by reading the plan and the specification, without simulation. Afterwards we ran the shortest simulation that can show each of them today, where one exists. The decks, commands and figures are in ``doc/review_runs/``.

Each row names the test or run that covers it. Most are not built yet, and such a row names the step of the plan that brings it. Until then the item stands on ``signoff/pending``. Nothing here is claimed to pass. The second review's rows start with their status: fixed, already handled, not built yet (the rule goes into the plan's step and onto the pending list), still open, or wrong.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Bodies at VNEG put 2.1 V (2.6 V at ff_cold) between gate and body of an on switch, against VGB_MAX = 1.6 V of sg13_lv_nmos. The 3.3 V driver devices reach VDB = 2.6 V against 1.6 V. ngspice warns only with the SOA flag on, and signoff does not judge device voltages.
     - high
     - Bodies through rhigh to VSS. Driver output devices stacked (see C4). Every bench sets the SOA flag and prints ``soa_violations``, held at zero by a ``device_voltages`` row in each configuration.
     - ``tests/test_soa.py``: one sg13_lv_nmos at 1.61 V gate to body counts 3 warnings, at 1.59 V none, and a garbled log, a log without the marker and a log with stepping after it fail. The ``switch_device_voltages`` row of ``signoff/dsa.toml`` held 0 at tt, ss_hot and ff_cold, with off gates at -0.9 V and at -vdd (``signoff run signoff/dsa.toml``, 2026-12-19). See the note below on counting.
   * - 2
     - A code change dumps 1.1 to 1.3 pC of gate charge into VNEG. A 10 pF reservoir rises to -0.948 V at ss_hot and a 5 pF one to -0.874 V at ss_hot_capmin, so ``pumped_rail_in_system`` fails while the pump's own bench passes.
     - high
     - Reservoir sized for the worst change, 8 pF or more. Frame rate times that charge added to the pump load (see C2). Falling gates may step through VSS.
     - A 1.3 pC step in the ``pump`` bench (charge pump step). ``cosim`` at ss_hot and ff_cold in ``signoff run signoff/dsa_top.toml`` (gate driver and co-simulation step). Both on signoff/pending (``cpump:*``, ``dsa_top:*``).
   * - 3
     - Return loss of 8 dB has under 1 dB of room without inductors. Schematic chains reach 8.0 to 8.5 dB at the worst corner, and 10 fF of wiring per path end brings 7.4 dB at ff_cold.
     - high
     - Return loss is a constraint from the equation stage on. 3 fF of wiring per RF node, narrow lines with no mesh under them, shunt widths per cell, optional end pads (see C3). The own spiral-inductor model comes forward after three recorded attempts.
     - ``signoff run signoff/dsa.toml`` prints each cell's whole wiring (``CELL.wiring_fF``). The own per-port check ``python3 -m telstep.wiring`` (``make nport``, 2026-12-20) counts what loads each RF port and finds that the spdt and dpdt add 0.10 fF at spdt C, 0.87 fF at P0 and P1, 0.14 and 0.15 fF at dpdt A and B, and 4.78 and 5.18 fF at dpdt C and D, whose trunks cross the crossing rows. The switch cells' own buses load 2.8 to 3.2 fF per series terminal and 4.6 fF per shunt. The 2 and 4 dB T networks miss the budget too (8.06 and 9.88 fF, 3.19 and 3.82 fF), while the 8 and 16 dB bits, the shunt bits and the pads meet it. ``test_code0_return_loss`` assembles code 0 from the extracted cells' S-parameters with scikit-rf and reads 8.752 and 8.663 dB at ss_hot and 8.404 and 8.302 dB at ff_cold at 16 GHz with the 0.5 dB pads, and 7.448 dB at ff_cold without them. With the isolbox junctions (``test_code0_return_loss[junctions-ff_cold]``) ff_cold falls to 8.044 and 7.950 dB, 0.35 dB short (``doc/bit_cells.md``, ``make nport`` 2026-12-20). The failing ports and the ff_cold junction case are listed misses. With the inductor cells of the spec in place (150 pH at RFIN, RFOUT and in both paths of each steered bit), ``test_code0_return_loss_with_inductors`` reads 16.91 and 16.88 dB at ss_hot and 17.74 dB at ff_cold at 16 GHz with the junctions, and 12.8 dB or more over 12 to 16 GHz at every corner (``doc/inductor_cells.md``, ``make nport`` 2026-12-20). On the whole extracted core, ``sp64`` reads 13.03 dB or more at every corner and in all 64 states with the junctions and the leads' inductance (``make core-junctions`` at c088a2b, ``doc/dsa_core.md``), and 13.08 dB or more with 1.6 um switch buses (the CI run at 14ab144). The spec now leaves out the end pads, which the chain with inductors no longer needs: without them ``sp64`` reads 11.97 dB or more with junctions and leads and 11.56 dB or more on the stitched netlist at every corner (``make core-junctions`` and ``signoff run signoff/dsa.toml`` at cf415f4, ``doc/dsa_core.md``), while ``test_code0_return_loss`` without inductors falls to 6.399 to 7.873 dB at ss_hot and ff_cold, four listed misses (pytest at d851b8c). The redrawn dpdt adds 2.68 and 2.79 fF at A and B and 8.32 and 9.57 fF at C and D, the last two listed misses (``python3 -m telstep.wiring`` on the cells of cf415f4, ``doc/switch_variants.md``).
   * - 4
     - A co-simulation with a 14 GHz tone takes about 3 h per corner, and comparing with the ideal A(0) + 0.5 dB x code flags 17 codes of a chain whose RMS error passes.
     - high
     - No tone in the transient. The settled gate and rail voltages of each frame set DC sources on a separate extracted ``dsa_core``, and ``sp`` compares it with the code sent, simulated the same way at the same corner.
     - ``cosim`` in ``signoff run signoff/dsa_top.toml``, timed at ss_hot, with 0 code errors on the clean copy and 1 or more with the swapped-SPI fault (gate driver and co-simulation step, ``dsa_top:*``).
   * - 5
     - With the isolbox ring tied straight to VDD, the isolbox junction grounds the floating body at RF, and a 64 um switch at tt goes from 0.98 dB to 3.0 dB on. Magic drops the junctions, and LVS does not see whether a ring or tap reaches its supply.
     - high
     - Ring and nBuLay through rhigh to VDD. signoff's LVS takes no isolbox in the schematic and Magic extracts none, so the junctions are added back by an own bench on the extracted netlist with one ``isolbox`` per drawn isolbox, under a ``tool:`` row on signoff/pending. An own check on the layout that the net of every ring holds only that ring and one rhigh to VDD, the net of every body only its p-well and one rhigh to VSS, and every substrate tap sits on VSS through metal.
     - ``make junctions`` (2026-12-19): the on-state loss of the 64 um switch at tt is 1.035 dB on Magic's netlist and 1.101 dB with its isolbox junctions, and the dpdt's worst return loss falls from 13.0 to 12.0 dB. The well-tie check ``python3 -m telstep.welltie`` passes every ring, body and tap of the four cells, and ``tests/test_wellties.py`` fails the planted floating ring ``tests/faults/floating_ring.patch`` in all four. ``signoff run signoff/dsa.toml --only lvs`` on a patched copy passed LVS (2026-12-19), which is why the own check exists. Until 2026-12-20 the check asked only whether one rhigh joined the ring to VDD, so a ring strapped to VSS passed. ``tests/test_wellties.py`` now also fails a ring strapped to VSS (``tests/faults/ring_to_vss.patch``), to its own body, to VDD without its rhigh and to a port, and a ring or body strapped to another switch's body or ring. ``make junctions`` holds the figures with the junctions to the rows of ``signoff/dsa.toml`` and fails when a binding row misses.
   * - 6
     - The optimiser may reorder the steered bits while a hand-written decoder keeps the default order. With the order 16-8-2-4, code 4 gives 8 dB.
     - medium
     - One decode table generated from the sized design, read by the netlister, the benches, XSPICE and Verilog.
     - ``tests/test_decode.py`` traces the signal through ``dsa_core``'s port map and the switch states of ``design/ku_dsa.decode.tsv`` for all 24 orders and 64 codes, and the selected paths add up to 0.5 dB x code, with one series switch on in every dpdt (2026-12-20).
   * - 7
     - Wiring that belongs to no cell fails the 2 degree cascade row. 2 fF per path end at the top level moves S21 by 2.65 degrees at ss_hot.
     - high
     - The cells of ``dsa_core`` abut at their ports, and the chain has no RF shapes of its own.
     - ``tests/test_core_layout.py``: one Metal1 box of the core's own on RFIN fails ``python3 -m telstep.connectivity``, which finds no core shape on an RF net of the built core (2026-12-20). The ``cascade`` bench cascades the core's cells with scikit-rf along its port map for all 64 codes at both off levels and agrees with the whole core's ``sp64`` run within 3.6e-6 dB and 4.3e-6 degrees at every corner (``signoff run signoff/dsa.toml`` at 01bd3ce, 2026-12-20). Both sides are built from the same leaf extractions, so the agreement checks the port map, the decode table and the per-cell runs. Coupling between cells is in neither and stays open (``telstep:netlist:chain:coupling``).
   * - 8
     - A 16 dB bit at 15.45 dB passes RMS amplitude error (0.39 dB) but makes the step from 31 to 32 negative and fails ``monotonic_attenuation``, with no margin left for Monte Carlo.
     - medium
     - Benches print ``min_step_db``, and the optimiser holds it at 0.1 dB or more at every corner.
     - The figure: ``test_min_step_least_code_and_frequency`` and ``test_nonmonotonic_step_at_zero`` in ``tests/test_metrics.py`` compute ``min_step_db`` at 0.099 and 0.101 dB with the least step at the first and last code and frequency, and count a step of exactly 0 dB. The equation stage holds it at 0.1 dB on its chain model: ``tests/test_loaded.py`` keeps a round whose step from 31 to 32 is 0.09 dB out and one at 0.11 dB in (``test_a_round_that_breaks_the_step_guard_loses``), and the guarded fit mends a 16 dB bit 0.5 dB short (``test_guarded_fit_holds_the_guard_on_the_linear_model``). The design it wrote reads 0.135 dB or more at every corner on the core (``make core-junctions`` at 58c93d8). On the redrawn cells without end pads no round of the stage's second fit held the guard, and the kept round reads 0.052 dB on the model and 0.046 dB at ff_cold on the core with junctions and leads, every step still positive, while signoff's 40 mismatch samples at tt find no non-monotonic step (``telstep size``, ``make core-junctions`` and ``signoff run signoff/dsa.toml`` at cf415f4). The scipy and optuna stages are not built (``telstep:invariant:monotonic``).
   * - 9
     - With a quarter of its Cf, a pump at -0.905 V or one that never reaches -0.9 V crashes the post script for want of ``startup_us``, and signoff counts a crash as an error, not a catch. A pump with f x Cf above about 25 uA/V stays below -0.9 V with a quarter of its Cf.
     - medium
     - Post scripts print every figure, an unreached one as a failing value, and exit non-zero only on broken data. Cf is sized for area, and the equation stage checks that the quarter-Cf case sits 30 mV or more above -0.9 V. The reservoir carries code changes.
     - Unit cases of the post script at -0.85 V and -0.905 V. ``signoff run signoff/cpump.toml --only faults`` must name the catch (charge pump step, ``cpump:*``).
   * - 10
     - The RF benches drove off gates at -0.9 V only, yet a deeper rail is not always kinder. With bodies at VNEG, phase error rose from 5.05 to 5.25 degrees at tt at -1.14 V.
     - medium
     - The RF benches run both -0.9 V and the corner's deepest rail and report the worse.
     - ``sp64`` runs every code at -0.9 V and at the corner's deepest rail and prints the worse figure, and ``tests/test_sp64.py`` picks the worse level in both orders. At tt the two levels gave 2.396 and 2.307 degrees of RMS phase error on the schematic core (a run of the deck at 891d035, 2026-12-20). ``make core-junctions`` runs it on the extracted core at every corner (``doc/dsa_core.md``).
   * - 11
     - OpenVAF's ``absdelay`` crashes ngspice's AC analysis, so a Verilog-A model built on delays cannot be compared in ``sp``.
     - low
     - Phase from lumped sections.
     - The Verilog-A model against the Touchstone tables at 12, 14 and 16 GHz (views step, ``telstep:views:veriloga``).
   * - C1
     - Only the switch cells get the isolbox junctions back. The Touchstone tables and the core's binding RF rows would come from Magic's netlist without them, which is optimistic by about 0.1 dB of return loss per fF where return loss has no room.
     - high
     - Not built yet. Rule for the core, charge pump, gate driver and views steps: every cell with an isolbox (``dsa_core``, ``cpump``, ``gdrv``, ``dsa_top``) is simulated on its extracted netlist plus one ``isolbox`` per drawn isolbox, and the Touchstone tables are written from that netlist. Where signoff judges a row on Magic's netlist alone, the own bench runs it again with the junctions and must meet it too.
     - The per-cell S-parameters of the bit cell step run once on Magic's netlists and once with one kit isolbox per drawn isolbox (``make nport``, 2026-12-20), and ``test_code0_return_loss`` holds code 0 with the junctions to 8.3 dB. At ff_cold the junctions take code 0 from 8.302 to 7.950 dB at 16 GHz, a listed miss. The core and the views are not built (``telstep:review:table:case_isolbox``).
   * - C2
     - No frame rate is fixed. At 20 MHz SCLK (about 2.9 M frames/s), 1.1 to 1.3 pC per frame adds 3.2 to 3.8 uA to VNEG. With f x Cf capped at 25 uA/V, this load plus 1 uA costs 168 to 192 mV against 180 mV of headroom at 1.08 V.
     - high
     - Not built yet. Rule for the charge pump and co-simulation steps: the spec holds the pump clock and a minimum frame interval, and the pump is sized for 1 uA plus the worst charge over that interval. That interval, the VSS step of the drivers and f x Cf are chosen together so that the quarter-Cf case of finding 9 still fails at 1 uA. ``cosim`` runs back-to-back worst frames at the interval, and the datasheet prints both keys.
     - Hand calculation from the case's figures only, since no pump exists (charge pump and co-simulation steps, ``telstep:review:table:case_frame_rate``).
   * - C3
     - A 0.5 dB end pad needs 1.44 ohm series arms. In rppd this is 138.9 um x 0.5 um with 24.0 fF of model capacitance, and the pad then lowers return loss instead of raising it.
     - high
     - Fixed. ``pad_in`` and ``pad_out`` have rsil series arms (9 um x 0.565 um at tt) and an rppd shunt arm (0.5 um x 1.435 um), both sized from the whole model. Every return-loss run of a pad uses the kit's resistor subcircuits, never ideal resistors.
     - ``doc/review_runs/pad_0p5db_tt.cir``, run 2026-12-19 at tt and 16 GHz behind a load of 8.0 dB return loss, worst load phase: ideal arms 9.00 dB at 0.500 dB loss, rppd arms 6.97 dB at 0.563 dB, rsil arms 8.83 dB at 0.502 dB. The drawn pads pass signoff's DRC, LVS and extraction, load each port with 1.32 fF of wiring, and run with the kit's models in the code-0 chain of ``make nport`` (2026-12-20), where they raise return loss at 16 GHz by 0.85 to 0.87 dB for 1.12 to 1.16 dB of loss at each corner (``doc/bit_cells.md``). With the inductors the chain no longer needs them, and the spec leaves them out (``make spiral-choice`` at cfbee84, section End pads of ``doc/dsa_core.md``). The pad cells stay tested on ``tests/cases/design/with_pads.toml``, including a core drawn with them through the own connectivity check (pytest at adc1430).
   * - C4
     - Stacking alone does not keep the gate driver's output devices within 1.6 V of their bodies (VDB_MAX and VSB_MAX of the 3.3 V models). At ff_cold the output swings from 1.32 V to -1.25 V, and with shared wells at the rails the upper device of each half sees the whole swing to its body.
     - high
     - Not built yet. Rule for the gate driver step: each stacked output device sits in its own well tied to its own source, a switch holds the middle node at VSS while that half of the stack is off, and one driver is proved at ff_cold with no SOA warning after the initial solution.
     - ``doc/review_runs/gdrv_stack_ffcold.cir``, run 2026-12-19 at ff_cold: shared wells give VDB of 2.574 V (NMOS) and 2.572 V (PMOS). Wells tied to own sources, without the hold switch, settle at 1.32 V and 1.49 V but reach 2.24 V and 2.32 V at the edges. Gate driver step (``telstep:review:table:case_gdrv_wells``).

Revision with inductors
-----------------------

A chain study on the first extracted switch cells showed that no series width from 32 to 96 um meets reference loss at ss_hot or return loss at every corner, so the plan was revised to add series spiral inductors with an own model, rsil series arms for the end pads, spec keys for the pump clock and frame interval, and own-source wells for the gate driver's output devices. One reviewer with only the specification and the revised plan worked cases through it with short ngspice runs. The failing cases below are that reviewer's figures, as the lead's design review of the plan gives them (section "Review of the revision with inductors", 2026-12-20), and the project has not run them again. R1 and R2 are covered by the inductor step. R3 to R5 belong to later steps and stand on ``signoff/pending`` under the key in their last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A spiral has no process corner, but the T's rppd moves +11.7 % at ss_hot and -10.4 % at ff_cold and its cmim about 10 %. A T whose cmim was fitted at tt against 150 pH in the reference path alone drifts to 3.1 degrees of RMS phase error at ss_hot, and 260 pH to 5.1 degrees.
     - high
     - Fixed. Inductors sit at RFIN and RFOUT, which every state shares, and in pairs inside each T-network bit, one per path. The spec gives one value that both paths of a bit take. A spec that sets the paths apart is refused with the bit's name when the difference drifts the bit's phase at ss_hot or ff_cold past its share of the RMS phase row (0.2 of it, over four bits drifting alike, 0.444 degrees), with the drift computed from the kit's models of that bit's own R1 and cmim.
     - ``tests/test_inductor_plan.py``: a difference 1 % past the share is refused by name and one 1 % inside passes, for the 2 and 16 dB bits in both senses, the bit past its share is named whichever bit comes first, and ``python3 -m telstep.netlist`` stops on such a spec. ``tests/test_inductor_model.py`` checks the drift formula by hand (150 pH, 1.117 x 1.10 gives 1.719 degrees). ``make inductor-check`` prints every bit's drift, 0 at 150 pH in both paths (2026-12-20). On the extracted core with the isolbox junctions and the leads' inductance, ``sp64`` reads 2.83, 3.00 and 2.58 degrees at tt, ss_hot and ff_cold (``make core-junctions`` at c088a2b, ``doc/dsa_core.md``). The same run holds each steered bit's own phase drift from tt, with its inductor pair, to its share (0.444 degrees). With the cmims fitted on the schematic bit at tt the 16 dB bit drifted +0.797 degrees at ss_hot and the 8 dB bit +0.552 degrees at ff_cold (the CI run at 14ab144, 2026-12-20). The equation stage now refits each cmim on the drawn and extracted bit between extracted switch cells, with its inductor pair, at the worst of the three corners (``telstep size``, ``doc/equation_stage.md``). The run for this row is ``make core-junctions`` at 58c93d8 (2026-12-20, ``doc/dsa_core.md``): the 8 dB bit drifts +0.466 degrees at ff_cold and the others stay within 0.383 degrees, and RMS phase error reads 2.62, 2.48 and 2.46 degrees at tt, ss_hot and ff_cold with junctions and leads. The 8 dB bit stays open (``telstep:optimiser:equations:phase_drift``). On the redrawn cells without end pads (``make core-junctions`` at cf415f4) the 16 dB bit drifts +0.471 degrees at ss_hot and the others stay within 0.359 degrees, and RMS phase error reads 3.34, 3.11 and 3.25 degrees at tt, ss_hot and ff_cold with junctions and leads; the row's key now names the 16 dB bit.
   * - R2
     - The plan's inductor area was wrong. 100 pH needs a 106 um x 107 um box with its keep-out and 200 pH a 137 um x 138 um box, so eight 200 pH spirals and the devices come to 166,000 um2. inductor3's centre tap must be drawn for the kit to see the device, so a model line with three terminals can't call it.
     - high
     - Fixed for the cells. The equations give each inductor's box from its value, and pick the geometry with the smallest box. The model library has ``inductor3 LA LC LB SUB`` with LC open, and the cells leave the PCell's centre tap unconnected. The kit's DRC passes spirals with overlapping keep-outs down to the pitch at which their outer turns keep 2.0 um apart, and a switch cell up to 0.5 um inside the keep-out's box, so the core can cluster its spirals. The mutual inductance of two spirals side by side is in the model and in Greenhouse's sum.
     - LVS of each of the ten inductor cells passed in ``signoff run signoff/dsa.toml`` (2026-12-20), and of two inductor3 cells (w 2, d 25.84 and w 3, d 40) in ``doc/review_runs/inductor_cells.toml`` (``doc/review_runs/inductor_probes.md``). ``test_box_of_the_plan`` gives 106.02 um x 107.02 um for the 40 um spiral. ``make inductor-check`` holds the model's coupling of two 150 pH cells at the closest pitch to Greenhouse's within 10 % (-5.6 %, k = 0.061, CI run at aea32bc). The core's bounding box is 127,129 um2 with ten 145 pH spirals (``dsa_core.area_um2`` in ``signoff run signoff/dsa.toml``, 2026-12-20). Five 150 pH spirals in a row fail the kit's GFil.i, whose merged no-fill region may not reach 400 um, so the spec's inductors went down to 145 pH (``doc/dsa_core.md``).
   * - R3
     - The reservoir rule counted switch gate charge only. The worst code change puts 0.52 to 0.64 pC into VNEG at ss_hot, and the driver wells that swing to VNEG add 0.33 pC, so an 8 pF reservoir steps 121 mV to -0.88 V.
     - high
     - Not built yet. Qworst comes from a transient of the extracted ``gdrv`` with its junctions and real load, and the reservoir is sized for it, about 12 to 14 pF.
     - The pump bench with the measured step and ``cosim`` at ss_hot (charge pump and co-simulation steps, ``telstep:review:table:case_pump_charge``).
   * - R4
     - With frames of codes 0, 31, 32 and 63 only, 10 of the 15 possible swaps of two SPI bits change no latched code, so the planted swapped-bit fault can pass.
     - medium
     - Not built yet. Codes 21, 38 and 56 join the frames, after which every swap changes at least one latched code.
     - A unit test over all 15 swaps and the swapped-bit ``[[fault]]`` (co-simulation step, ``telstep:review:table:case_spi_swaps``).
   * - R5
     - CI could not hold the co-simulation. Three corners, the fault copy and the junction run of ``dsa_top`` take about 90 CPU minutes at 10 minutes each.
     - medium
     - Not built yet. ``cosim`` is held to 6 minutes per corner, and CI runs the configurations in parallel jobs and prints each part's wall time.
     - ``.ci/run`` timing (CI step, ``telstep:review:table:case_ci_time``).
   * - R6
     - Neighbouring spirals 2 um apart (k = -0.06) reversed steps at ff_cold.
     - high
     - 110 pH spirals at 70.98 um pitch, coupling in chain model and own run.
     - ``make core-junctions`` with its 40 samples.

Loss budget and the control steps
---------------------------------

The first drawn core met every DSA row but reference loss, and a probe of the equation stage's chain model split that loss by instance. The plan gained the loss budget and the series-resistance levers (the inductor leads, the spirals' trace width and the DPDT paths), and the steps for the gate driver, the control logic and the co-simulation were written out. One reviewer with the specification, the plan and those work items hunted faults across them with short ngspice and Python runs. The failing cases are that reviewer's figures, as the lead's design review gives them (section "Review of the loss budget and the control and co-simulation steps", 2026-12-20). L2 to L4 are covered by the loss-budget step. L1 and L5 belong to the pump, gate driver and control steps and stand on ``signoff/pending`` under the key in their last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - L1
     - The pump settles at ss_hot near -0.965 V (f x Cf = 15 uA/V, alpha = 0.05). On 13 pF, 63 to 0 (0.84 pC into VNEG) steps the rail to -0.9006 V, and 0 to 63 two microseconds later peaks at -0.8954 V, while a check of one change against the pump's own figure passes.
     - high
     - Not built yet. The reservoir and f x Cf are sized on the whole frame sequence with the pump's recovery between frames, and the driver step prints the rail's peak over the sequence.
     - The gdrv step's sequence figure and ``cosim``'s ``vneg_v`` at ss_hot (pump, gate driver and co-simulation steps, ``telstep:review:table:case_frame_sequence``).
   * - L2
     - Choosing the spiral's trace width by Q per keep-out area picks 10 um, where a row of five 145 pH spirals spans 504 um against the 400 um of GFil.i and the core grows to about 0.183 mm2.
     - high
     - Fixed. Trace width and inductance are chosen together by the reference loss at ss_hot on the chain model, within the core's box and the 400 um of every merged no-fill region. Under GFil.i a wider trace must give up inductance, which costs about what its lower resistance saves, so the spirals stay at 3 um and 145 pH.
     - ``make spiral-choice`` at cfbee84 tables L, R, Q, the row span and the core box of every candidate from 3 to 10 um, and runs Greenhouse's sum on each candidate that fits (all within 10 %). ``tests/test_spiral_choice.py`` holds a span and a core box just inside and just past their limits. signoff's DRC passes the core at cf415f4, 396.62 x 331.89 um (``doc/inductor_cells.md``, ``doc/dsa_core.md``).
   * - L3
     - The cell levers add up to about 0.7 dB (leads 0.5 dB, DPDT 0.2 dB) and widths and inductance about 0.5 dB more, which leaves ss_hot near 11 dB. Counting the cell step as the third recorded attempt would let the row stand at a release before the search has run on the new cells.
     - high
     - Fixed in the plan. The cell step's run is recorded on the pending row as what it is, not as an attempt, and the third recorded attempt is the scipy and optuna stages on the new cells.
     - The reference-loss row of ``signoff/pending`` and the table of ``doc/dsa_core.md``, with the run of each figure (``make core-junctions`` at cf415f4: 9.50, 12.14 and 8.26 dB at tt, ss_hot and ff_cold).
   * - L4
     - A lead target measured from pin to port passes when the same Via1 to Via4 cuts move from the lead into the switch cell, and the DPDT target then moves with the lone switch, so both pass while the path's resistance is unchanged.
     - medium
     - Fixed. Each lead is held from the spiral's pin to the switch device that it feeds, the lead's own extraction and the cell's extracted resistors together, and the lone ``sw_series`` is held at its extracted 11.35 ohm at tt.
     - ``make lead-paths`` holds every lead to a fall of 0.45 ohm or more from the drawing of 9e2af18 (0.480 ohm or more at cf415f4), and ``tests/test_leadpath.py`` checks it by hand on a small ladder, with a fall just short of and just past 0.45 ohm. ``make paths`` gives every dpdt and spdt path within 1.33 ohm of the lone switch, which reads 11.35 ohm at tt (``doc/switch_variants.md``).
   * - L5
     - A delay check within a factor of 2 passes a delay at exactly twice the estimate. The SPI error cases had no expected code. "Or stay with what is left" could not fail. A CI figure for 2 cores of at least 42 minutes for the runs alone could not be a gate.
     - medium
     - Not built yet. Each edge within 30 % of 0.69 Ron C with a failing case at 2x, the register and latch behaviour written into the plan, unmet review cases standing as listed misses with their figures, and the 2-core time printed as information.
     - The gdrv bench's tests and the control logic's tests against both models (gate driver and control step, ``telstep:review:table:case_control_checks``).

Counting SOA warnings
---------------------

The PSP models print their SOA warning at every evaluation, including the Newton iterations of the operating point, where trial voltages reach hundreds of volts. In the control run of ``gdrv_stack_ffcold.cir`` (VNEG and the low gate swing at -0.2 V, 2026-12-19) ngspice printed 427 warning lines, none after the initial transient solution, while the largest converged VDB was 1.53 V. The violating run also held six lines of trial values inside the transient. A count over the whole log therefore fails a bench that stays within its limits.

``soa_violations`` is therefore counted after a marker: the bench's echo after its first ``op``, or ngspice's initial transient solution. It counts each (device, quantity) pair once. The switch bench changes gate levels and drives by ``alter``, never by ``reset``, so later analyses start from a solved point. A log in which gmin or source stepping appears after the marker fails the count, since its trial values could be counted. With the isolbox junctions in, every analysis fell back on gmin stepping. The junction bench now sets a nodeset on each ring and body at its rail, after which no stepping appears.
