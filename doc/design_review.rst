Design review
=============

The plan was reviewed before any circuit was drawn, by reading the requirements, the plan and the
locked limits and working concrete cases through them. The findings below are kept with the fix
that the design took and the run that covers each. R1 to R12 came from the first review, R13 to
R16 from a second one, R17 to R27 from a review of the first cut, R28 to R39 from a review of the signed-off macro, and R40 to R48 from a review of the compact drawing. A case marked "not built
yet" stands in ``signoff/pending`` under the part that will carry the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The whole-macro pattern run, about 2,000 transistors over 150 cycles, would exceed a
       30-minute run limit at every corner, and CI would total about 370 CPU minutes.
     - March and checkerboard run as two ngspice processes side by side; retention uses a
       held-SN ladder and two short direct holds; every bench's ``minutes`` is 1.5 times its
       measured CPU time. The benches also parse the kit in ngspice's HSPICE mode and use KLU
       (150 s to 7 s of parsing, 32 s to 12 s a cycle for the macro).
     - README bench table (CPU per bench at one corner); CI wall time of ``.ci/run``.
   * - R2
     - high
     - REFBL carries 16 sense inputs and RBL one, so a half-current replica falls at about an
       eighth of a stored 1's rate and a stored 0 takes about 11 ns to show 60 mV.
     - Every RBL carries a dummy of 15 sense inputs (first one ``sa_load`` instance with
       ``copies=15``, now the dense ``sa_dummy`` matched to 15 live inputs, R44) and a wire run
       that mirrors REFBL's, so both inputs see 16 sense inputs.
     - ``access`` prints ``fall_ratio`` (REFBL's fall rate over a stored 1's) at every corner and
       both temperatures.
   * - R3
     - high
     - Each StrongARM tail kicks its inputs as SAE fires; REFBL takes sixteen kicks and RBL one,
       about 58 mV against a stored 1.
     - A matched pfet isolation pair in every ``sense_amp``, opened by ISO before SAE.
     - ``patterns`` with all 16 amplifiers live, reading all-ones rows at every corner.
   * - R4
     - medium
     - The core's load model of a sense input was a gate over a channel tied low (6 to 9 fF)
       where a live input sits near threshold, and the core left out REFBL's run across 16
       pitches.
     - ``sa_load`` is the live front end (isolation pfet, gate boost, input nfet, reset pfet,
       tail off); its input capacitance is within 3.3% of a live input at tt, ss and ff. The
       core carries the 16-pitch run.
     - ``typ`` (macro) and ``access`` (core) both print ``refbl_fall_mv_ns`` at tt.
   * - R5
     - high
     - A replica gate tied to VDD sees VDD while a stored 1 sits a threshold lower, so
       I_ref/I_1 moves several times over corners.
     - ``gc3t_ref`` is the data cell's write nfet and storage gate, rewritten in every write
       phase; its storage gate is 2.2 times longer for about 0.45 of the current.
     - ``access`` prints ``i_ratio`` at every corner and temperature.
   * - R6
     - high
     - At fs, 1.62 V, 0 C a written 1 through a minimum write nfet sits at the storage
       threshold, so the read current collapses.
     - Low-Vt storage gate, standard-Vt long write nfet.
     - ``make tables`` prints the stored-1 overdrive at fs, 1.62 V, 0 C (0.40 V against 0.2 V in the .ci/run at ed22303).
   * - R7
     - high
     - 8 mV and 9 mV in quadrature exceed 12 mV, and a minimum write nfet alone gives 14 mV at
       the sense input.
     - Latch under 5 mV (4 um2 input pair), cell with replica under 8 mV; the offset bench
       writes the cell through its own write nfet; matched devices are separate instances.
     - ``offset`` (30 samples at tt, sigma).
   * - R8
     - medium
     - Inputs launched on a clock edge can race the wordline gates and the write latch.
     - Every input holds t_h = 1.5 ns after its edge; the write latch closes on the rising edge.
     - ``typ`` and ``patterns`` switch every input exactly t_h after its edge, through a kit
       standard-cell driver.
   * - R9
     - high
     - A strobe chain cut to one stage and a pointer that wraps at 15 fail nothing at nominal.
     - Faults chosen to fail with certainty: replica stack at data size, swapped sense inputs,
       misplaced precharge in the layout, pointer wrap with a refresh-age assertion.
     - The four ``[[fault]]`` entries: ``dummy_bitline_data_cells`` (read_margin),
       ``write_driver_extra_inverter`` (read_errors), ``refbl_precharge_on_rbl`` (LVS of the
       drawn core) and ``pointer_wrap`` (sequencer_failures: the refresh-age check and the
       read-back after the idle hold both fail, 8 failed checks on a patched copy).
   * - R10
     - medium
     - With one ripple phase the worst write and the worst read are never combined.
     - The march puts a collapse edge 2 ns into every read phase; the checkerboard and the
       retention writes close in the collapsed half; retention moves the ripple 25 ns after
       the write.
     - ``patterns`` and ``retention``.
   * - R11
     - medium
     - A ladder that watches SN drift over a few cycles resolves nothing under ripple.
     - SN is held by a source referred to VSS; the mean current over whole ripple periods,
       the capacitance from a 10 mV charge step, and the integral of C dV / I.
     - ``retention`` prints the direct droop against the ladder's prediction.
   * - R12
     - high
     - The kit's sf and fs sections are the reverse of their comment, so the first corners never
       put the slow nfet at low supply and cold, nor the fast nfet at high supply and hot.
     - fs at 1.62 V, 0 C and sf at 1.98 V, 70 C in the locked limits.
     - ``make tables`` prints each corner's nfet threshold at one bias (fs 64 mV above tt at
       L = 0.15 um, sf 64 mV below).
   * - R13
     - high
     - No pattern wrote back a stored 0 with WB set; a write-back mux wired to D would have
       passed every row while losing the tile at each refresh.
     - The checkerboard run refreshes every row with WB set while D carries the inverse data,
       for the checkerboard and for its inverse, and reads each row back.
     - ``patterns`` (checker run) at every corner under ripple.
   * - R14
     - high
     - The model agreement rows computed the model's figure from the same parameters as the
       transistor figure, so they compared the transistors with themselves.
     - The model must run in Icarus with parameters from leaf-block runs and be compared with
       core runs that supply none of them.
     - ``access`` and ``retention`` characterise the leaf blocks at their corner
       (``phomap/model.py``), run ``model/phomap_model.sv`` in Icarus on the bench's own cycles
       and print ``model_err_pct`` against the extracted core (rows model_access and
       model_retention, ``doc/model.md``).
   * - R15
     - high
     - Retention and margin, bound on the extracted core, could be signed off on the schematic
       while the analog configuration checked access alone.
     - The retention and access benches must load the extracted core once it is drawn and
       refuse the schematic; until then both rows are measured on the schematic and say so.
     - ``signoff/phomap_core.toml`` (DRC, LVS, extraction and access on the drawn core); in
       ``signoff/phomap.toml`` phomap_core has its layout, and the core fixture takes it from
       the extraction and stops when the netlist holds no phomap_core (test
       ``test_core_deck_refuses_a_netlist_without_the_drawn_core``).
   * - R16
     - high
     - A refresh in the cycle after a user read replaces Q before a stalled user takes it.
     - The sequencer must register Q for user reads, hold it through refreshes and give a
       read-valid output with a stated latency.
     - ``rtl/phomap_ctrl.sv`` registers Q of user reads only, with rd_valid two rising edges
       after the accepted request (README). The ``sequencer`` bench checks rd_data and rd_valid
       of every read at that latency, and a read followed directly by a refresh.
   * - R17
     - high
     - The strobe was a combinational function of the dummy bitline. Once SAED ended the dummy
       wordline, the floating dummy bitline climbed back through the trip point within the same
       read phase, SAE fell and fired again on bitlines that were never precharged, and the
       checkerboard run misread 496 bits at ss and 120 at sf.
     - The trip sets a latch (an AOI21 in the timing block) that holds ISO and SAE until CLKP
       falls.
     - ``patterns`` at every corner under ripple, with the strobe count ``patterns_strobe``
       (SAE rises once in each read phase with RE set, never with RE low).
   * - R18
     - high
     - Trapezoidal integration at a 1 ns maximum step rang after every sharp edge and read the
       stored 0's access 12% short at fs, 0 C.
     - ``method=gear`` in every transient deck, through the configuration's ``[spice]``
       options and each deck's own ``.option`` line.
     - ``doc/simulation.md``: each bench at one corner against a reference run (Gear,
       reltol 1e-4, 0.1 ns maximum step).
   * - R19
     - medium
     - The retention ladder read leakage as a transient source current, which resolves about
       2 pA, so at ss no hold time came out at all.
     - Leakage from DC operating points of the cell at each held level and at both rail states
       of the ripple, averaged, with gmin lowered.
     - ``retention`` prints ``hold_us`` at every corner.
   * - R20
     - high
     - The locked corners put the fast nfet only at 1.98 V, so the weakest stored 1 (a fast,
       leaky write nfet at 1.62 V and 70 C) was never run.
     - The crossings are run once outside CI with the shortest bench that shows each.
     - ``doc/crossed_corners.md``.
   * - R21
     - high
     - The levels under the macro carried ideal wire capacitors, so the drawn core could never
       match its schematic in LVS.
     - bitcolumn, refcolumn and phomap_core hold devices only; the estimates stand in
       ``phomap/wires.py`` and are placed at the macro level and in the core benches' fixture,
       which drops the core's own wires once the extraction supplies them.
     - LVS of phomap_core. ``access`` and ``typ`` at tt on the schematic, before (commit
       563f642) and after the move, with trapezoidal integration in both: the same figures to
       every printed digit (3.1864 and 3.2726 ns; 0 of 768 bits wrong, 99.983 uW).
   * - R22
     - high
     - CI took 68 min of wall time before Gear, extraction, the faults and the second
       configuration, and would pass 90 min with them.
     - The two configurations run side by side, the longest benches come first, and the
       retention ladder is taken from DC runs.
     - CI's wall time on a clean clone (5,269 s at commit a7524fb, with the model, the
       sequencer, the flow and four faults, set by two waves of whole-macro runs with the typ run
       in the first); the README's bench table.
   * - R23
     - medium
     - The strobe fired with 130 to 140 mV between a fresh bit and REFBL at fs, 0 C, so access
       was 6.59 ns on the schematic.
     - Eight of the dummy bitline's sixteen replica cells read in place of six, with the
       dummy bitline's wire equal to REFBL's extracted wire and the replica storage gate at
       4.8 um, so the strobe fires with 78 to 81 mV at ss and fs on the extracted core.
     - ``access`` and ``read_margin`` at every corner and both temperatures; ``margin``.
   * - R24
     - high
     - The access bench stopped on a wrong read, and a fault patched into the schematic of the
       drawn core never reaches the extracted netlist that the core benches simulate.
     - ``access`` prints ``read_errors`` and ``read_margin_mv``, judged by rows of the
       project's own; circuit faults go into blocks that stay schematic, and faults inside the
       drawn core are layout faults.
     - The faults ``dummy_bitline_data_cells``, ``write_driver_extra_inverter`` and
       ``refbl_precharge_on_rbl``.
   * - R25
     - high
     - Fifteen drawn dummies with fifteen sets of internal nets do not merge into the
       schematic's one sa_load with copies=15, so LVS fails.
     - The 15 dummies were drawn with their gate, drain and source nodes joined in metal. The
       dense dummy (R44) is one element with one gate node and one source node, as its
       subcircuit.
     - LVS of phomap_core, and of sa_dummy on its own.
   * - R26
     - medium
     - Fifteen 8/0.5 um dummy input pairs on every RBL cost more area a bit than the cell.
     - The pair was to shrink to the latch's 5 mV share of the offset budget. At tt the latch
       part measured 4.78 mV at 8/0.5 um and 5.7 to 6.6 mV at 2 um2, so the pair keeps its
       size (``doc/failures.md``); the bit area with its dummies is reported.
     - ``offset`` (latch_mv, cell_mv and total_mv for every sample); the README's area table.
   * - R27
     - high
     - With leakage from the cell's DC points, the transistors' hold time and the model's
       share their leakage source, so a wrong leakage method would cancel in the agreement row.
     - The model's retention error also compares its SN with the direct 10 us runs.
     - ``retention`` prints the hold-time error and the droop error of each direct run whose SN
       moved 5 mV or more, and model_retention takes the worse. ``make retention-direct`` holds a
       cell at sf, 1.62 V, 70 C to its trip level beside the model's prediction
       (``doc/model.md``).
   * - R28
     - medium
     - The model imported sequences and constants from the access and retention benches, which
       import the model: three modules in a circle.
     - Shared sequences and constants live in ``phomap/stimulus.py``, and the deck, run and
       waveform helpers that every bench takes live in ``phomap/decks.py`` beneath the benches.
       Every deck the benches write was generated before and after the move and is byte-identical.
     - ``tests/test_imports.py`` (no import cycle in ``phomap/``, the model and the lower modules
       import no bench).
   * - R29
     - medium
     - The offset row's sigma comes from 30 samples (10.76 mV), whose 95% upper bound, about 1.28
       times the estimate, lies above the 12 mV limit.
     - A run of 200 samples at tt, once, outside CI, recorded with its sigma and confidence bound;
       the 30-sample row stays.
     - ``doc/offset.md``, 200-sample run.
   * - R30
     - high
     - On the extracted core REFBL fell at about half the schematic's rate and the data column
       developed about 0.8 times as fast against REFBL; the replica was lengthened to fit one
       extraction, and the model reads X at ss and fs, 0 C.
     - Cause isolated node by node (``doc/failures.md``): about 100 fF of wiring on the sense
       inputs' gate nodes behind the on isolation pfets, absent from the schematic, the dummy
       bitline and the model, and 27 mV of extra feedthrough onto the data cell's fresh 1. The
       compact drawing carries about 50 fF on those nodes, matched within 3 fF between the
       bitlines, and REFBL's fall ratio against RBL (0.388) now equals the cell-current ratio
       (0.385) at tt, 0 C. The model's cell and bitline parameters from the drawn core, with a
       model_read_errors row, are not built yet.
     - ``access`` (read_margin_mv, fall_ratio, i_ratio) on the extracted core; model_read_errors is
       not built yet.
   * - R31
     - medium
     - The timing block's dummy bitline carries an ideal 26 fF capacitor copying REFBL's extracted
       wire by hand, so the strobe drifts from REFBL when the core's wiring changes, and LVS would
       refuse the drawn block.
     - The dummy bitline is drawn as REFBL's twin when the periphery is drawn (not built yet).
     - Not built yet: LVS of timing, access at every corner.
   * - R32
     - medium
     - The macro schematic carried no ISO or SAE wire, so the pattern runs strobed on an ideal ISO.
     - ``phomap/wires.py`` places ISO (about 260 um, 42 fF) and SAE (about 200 um, 32 fF) estimates
       at the macro level, for the amplifiers stacked three deep.
     - ``patterns`` and ``typ`` on the macro schematic.
   * - R33
     - high
     - The datasheet compares the bit with one kit latch and the storage's static current alone;
       the macro's own idle and standby current is measured by no bench.
     - A standby bench from a settled transient at every corner, 0 C and 70 C, and the register
       file synthesised through the project's flow as the datasheet's comparison (not built yet).
     - Not built yet: the standby bench and the datasheet's trade table.
   * - R34
     - high
     - With CLK stopped low the replicas' storage nodes climb on the write nfet's subthreshold
       tail, so the first read after a stop sees about twice the replica current.
     - One idle cycle before any read after a stop (not built yet).
     - Not built yet: the standby transistor run.
   * - R35
     - high
     - A refresh burst that stops CLK low leaves its last write phase open, and WBL can swing to D
       while WWL is still high.
     - One closing cycle with RE and every WSEL low after the last refresh (not built yet).
     - Not built yet: the standby transistor run at every corner, with D different from Q.
   * - R36
     - high
     - A refresh period four times shorter than the shortest hold refreshes each row only once
       every 16 periods.
     - One period plus the burst lies within a quarter of the range's shortest hold, crossed
       corners included (not built yet).
     - Not built yet: the sequencer bench in standby at each setting.
   * - R37
     - high
     - Both circuit faults patch leaves that the periphery's drawing will cover, and their fault
       entries have no build step, so neither would be caught once those leaves have layout keys.
     - The write driver is drawn (``layout/periphery.py``), and its fault has the build step
       ``python3 layout/phomap_core.py && python3 layout/periphery.py``, which draws the patched leaf's third output
       inverter, since the script reads every device of the output chain from the file. On a copy
       with the patch applied, the leaf redrawn and the write driver's layout key in
       ``signoff/phomap.toml``, the access bench at tt, 0 C read 3 of 3 bits wrong. The drivers'
       layout keys are out of the macro and core configurations again for CI's time
       (``periphery_layout_keys`` in ``signoff/pending``), so both faults patch schematics that the
       benches simulate; the timing block's fault gets its build step with its drawing.
     - The faults check (``dummy_bitline_data_cells``, ``write_driver_extra_inverter``).
   * - R38
     - high
     - An extracted whole-macro typ run would be a twelfth whole-macro run and end past 90 minutes
       of CI on its own.
     - The macro configuration's row comes from a short extracted run of about 15 cycles, and each
       step lands only with a measured clean-clone wall time under 90 minutes (the drawn macro is
       not built yet).
     - CI's wall time on a clean clone.
   * - R39
     - medium
     - A sense amplifier 9.30 um wide spreads 16 columns of 3.26 um cells to its pitch, 26.4 um2 a
       bit in the array alone.
     - The sense amplifier is drawn no wider than 9.78 um, the pitch of three columns, so the macro
       can stack the amplifiers three deep; the bit's parts are reported against the budget.
     - The README's bit-area table from the drawn core; the drawn macro's area report is not built
       yet.
   * - R40
     - high
     - The live amplifier's sampled gate nodes carried 10.0 fF (gp) and 9.4 fF (gn) of drawn wire
       and each REFBL load's 2.8 fF, so the macro's REFBL, meeting 16 live amplifiers, would carry
       about 100 fF more than any RBL.
     - The amplifier is redrawn with its sampled gate nodes as short as a load's: 2.42 fF (gp) and
       2.50 fF (gn) against the loads' 2.71 to 2.84 fF in the clean-clone run at 50f3a3d. REFBL's
       loads stay copies of the whole front end. On the load bench run by hand on REFBL they hold
       4.0% more bitline capacitance and 7.6% more to VSS than 15 live inputs at tt, so the core's
       REFBL stands about 7 fF heavier than its RBL, whose dense dummy matches the live inputs
       (``doc/failures.md``). The drawn macro's bitlines within 2% of each other is not built yet.
     - Row ``gate_nodes`` in ``signoff/phomap_core.toml`` (``phomap/gate_nodes.py`` on the
       extraction, at most 1 fF from a load's gate node); the README's gate-node table. The drawn
       macro's bitline capacitances are not built yet.
   * - R41
     - medium
     - The ISO edge lifts the floating RBL of a read 0 by 225 to 281 mV above VDD until the next
       precharge.
     - PRE_B is NOR(CLKB, SAED), with SAED passed through two small inverters, so the pull-ups
       turn on again once SAED has ended the read, never before it. A VDD line in metal1 runs
       between the ISO rail and the bitline's strap in both load rows, which took ISO's coupling
       to RBL from 5.29 to 0.83 fF and to REFBL from 5.85 to 1.39 fF on the extraction. Before
       either, RBL stood 265 mV above VDD at its highest and 48.7 ns more than 50 mV above it at
       ff, 0 C; after both, 139 mV and 0.60 ns at ff, 0 C and 110 mV and 1.22 ns at ss, 0 C
       (``doc/failures.md``).
     - Rows ``bitline_high`` (at most 2 ns above VDD + 50 mV after ISO's midpoint, the worse
       bitline over the three reads) and ``precharge_after_saed`` (PRE_B falls at least 0 ns after
       SAED) in ``signoff/phomap.toml`` on the access bench, at every corner, 0 C and 70 C; the
       bench prints each bitline's highest level above VDD.
   * - R42
     - high
     - The extracted compact amplifier tripped 13 to 21 mV off zero, so a fresh 0 read with
       about 67 mV at the latch where the read margin said 79.5 mV.
     - The amplifier is redrawn symmetric, every complementary net mirrored with equal neighbours
       and SAE, ISO and PRE_B crossing both halves alike, with the input pair's drain junctions
       matched. It trips within 1.56 mV at every corner at 0 C and 70 C (clean-clone run at
       50f3a3d). The access bench of the core's configuration prints each read margin less the
       trip point, and the replica's storage gate went from 4.8 um to 4.6 um to balance those
       margins at ss and fs, 0 C, and to 4.4 um once the dense dummy lightened RBL (R44).
     - Row ``trip`` in ``signoff/phomap_core.toml`` (``phomap/trip.py``, run by the access bench, at most 2 mV at every
       corner, 0 C and 70 C), shown failing on the compact drawing (``doc/failures.md``).
   * - R43
     - medium
     - The clean-clone run of the compact drawing took 90.7 minutes because the second wave of
       whole-macro runs started late behind the retention holds. On two cores CI would take 190 to
       290 minutes.
     - The retention holds start only while the whole-macro runs and the holds leave a core free
       (``phomap/decks.py``). The clean-clone runs at 50f3a3d and d77b09b took 57.4 and 56.7
       minutes, the latter about 403 CPU minutes. No fix for two cores, since the pattern rows run at every corner, so CI's CPU
       total is kept in the README.
     - CI's wall time and CPU total on a clean clone (README, Benches); ``tests/test_slots.py``.
   * - R44
     - high
     - A dense RBL dummy matched only in its capacitance to the bitline leaves REFBL sampled about
       45 mV high, or lets a collapse edge move REFBL against RBL.
     - The dummy is one dense element (``sa_dummy``: 15 input devices with their drains on VDD
       and no tail, the boosts and 15 minimum isolation pfets), trimmed with gate-node wire to
       within 1.05% of 15 copies of the extracted live amplifier on RBL's capacitance, the VDD
       and VSS edges and the ISO charge at every corner; 146.25 um2, against its 32 um2 budget
       after three recorded drawings (``doc/failures.md``).
     - The ``dummy_match`` row of ``signoff/phomap_core.toml`` (load bench) at every corner; the
       access bench's two quiet cycles print RBL - REFBL across a collapse edge, across the ISO
       edge and at isolation, at every corner (datasheet read table).
   * - R45
     - medium
     - A precharge turned on once ISO is high cannot lower the bitline lift and would couple a
       PRE_B edge into the regenerating latch.
     - ISO shielded from the load rows' bitline straps by a VDD line, and PRE_B released from
       SAED (R41). The trip point is bisected with PRE_B held high, because the latch decides
       before SAED rises.
     - Rows ``bitline_high`` and ``precharge_after_saed`` in ``signoff/phomap.toml``.
   * - R46
     - medium
     - Repeating the amplifier with both precharges 16 times puts 16 pull-ups on REFBL where the
       schematic has one.
     - The macro schematic (``spice/levels.py``) carries the REFBL-side pfet of the other 15
       amplifiers as a dummy with its gate on PRE_B and its drain and source on VDD. The drawn
       amplifier keeps both pfets, and the core's one copy connects its REFBL-side pfet to REFBL.
     - LVS of the drawn core; macro LVS is not built yet.
   * - R47
     - medium
     - The timing twin's 16 front-end copies would cost about 1.9 um2 a bit and push the periphery
       past its 3 um2.
     - The twin uses the dense element or a half-scale twin, with its own line in the bit's table
       (not built yet). The three drivers are drawn and take 5.76 um2 a bit (rwl_driver 1.51,
       wwl_driver 1.07, write_driver 3.18) before timing, above the periphery's 3.0 um2; they are
       first cuts whose output stages were not shrunk.
     - The README's periphery table (``layout/periphery.py``, which writes
       ``build/layout/periphery_area.csv``); timing's line is not built yet.
   * - R48
     - medium
     - Standby current and the standby sequence as whole-macro transients at every corner would
       add 90 to 110 CPU minutes.
     - Each leaf's standby current from its own short deck, and the standby sequence at the end of
       each checkerboard run (not built yet).
     - Not built yet: the standby bench and the checkerboard runs.
