Design review
=============

The plan of the stage was reviewed before design work by readers who had no part in it. Each finding below
was worked through by hand, and the plan was fixed before the first circuit. A second review of the plan
added two cases (B1, B2), which were then checked by simulation. The cascoded diode branch and the new
current budget were read against the specification by one reviewer who had no part in them (D1 to D5, by
simulation on the extracted OTA and by hand). The E rows are cases that the corner, crossing and extraction
runs found, and the F rows cases that the model, the logic bench, the flow and the noise estimate found.
The G rows come from a review of the B = 3 design, its phase-1 compensation and its budgets, given only the
specification and the plan. Several of its estimates were by hand and were then set against the runs that
the last column names. The H rows are cases that the drawing of the bias mirror, the switches, the S3
dummy's inverter and the capacitor array found, by simulation of their extraction. R12 and R13 come from a
review of the design as built, which ran the pz, stage and loop benches, R15 to R18 from a review of the
plan's power-down, read before it was built, and R19 and R20 from a review of the design with power-down
built. The last column names the
sign-off row, bench or test that covers each case. Rows are judged by ``signoff run`` on each configuration in
``signoff/``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The phase-1 and test-mode follower (beta = 1, 2 pF plus vm behind S3) crossed near 5 to 7 MHz on top
       of the source-node pole, its right-half-plane zero and the mirror poles, with margins from -67 to
       +28 degrees. A ringing follower leaves a random charge on vm.
     - blocks rows
     - The OTA is unity-gain stable: Cc at the output, every singularity well above the follower crossover.
     - Loop bench, rows ``phase_margin_follower`` and ``phase_margin_test`` at every corner.
   * - R2
     - The gain-of-4 loop had about 45 degrees of margin with the plan's pole bounds, and 19 degrees at
       alpha = 1.25.
     - blocks rows
     - ID1 at 1 uA, offset budget moved to the binding 3 mV, loop budgeted at the lowest alpha.
     - Loop bench, row ``phase_margin`` at every corner; ``phase_margin_mismatch`` over 30 samples.
   * - R3
     - Short mirrors for their poles left 54 dB of DC gain at the swing edges at 85 C.
     - blocks rows
     - Cascodes on both output devices, two bias voltages from the bias mirror.
     - ota_ol bench, row ``dc_gain`` as the lowest of out = 0.4 V, vref, 1.2 V and vcm, every corner.
   * - R4
     - At ss_hot the full Y(s) gave 3.8 to 4.7 MHz, missing the 4 MHz row, and alpha could not be both high
       for margin and low for bandwidth.
     - blocks rows
     - Alpha centred near 1.6 by a ratio of repeated bias units; UGF budgeted at 85 C.
     - Rows ``ugf``, ``phase_margin`` and ``alpha`` at every corner, ``alpha_mismatch`` over 30 samples at every corner.
   * - R5
     - At ss, 1.62 V, -40 C the input stack needs about 1.14 V, and a pfet_01v8 diode leaves M1 no VDS.
     - blocks rows
     - PMOS flavour chosen from the gm/ID tables (pfet_01v8_lvt), vcm near the middle of the window.
     - Headroom bench, row ``cm_headroom`` at ss_cold.
   * - R6
     - S3 switches vm at vcm, where the NMOS of a transmission gate is off at ss_cold, and its resistance adds
       a pole inside the follower loop.
     - risks rows
     - S3 budgeted at 2 kOhm on its PMOS at that corner, with a half-size dummy for its charge.
     - Switch bench, row ``s3_on_resistance`` at ss_cold (1.55 kOhm).
   * - R7
     - Each phase 1 returns out to vcm, so a step from -FS to +FS only moves out from vcm to 1.2 V; the largest
       step is vcm to 0.4 V, with slewing.
     - bench measures the wrong thing
     - The step bench stretches the phase 2 after a -FS and after a +FS sample and reports the worse.
     - Step bench, row ``settling`` at every corner.
   * - R8
     - The bus reading has out at vcm and the gain-loop offset has out at vref, so they differ by
       (vcm - vref)/A.
     - risks a row
     - 70 dB of gain budgeted over the output range, decks at reltol = 1e-4.
     - Row ``dc_gain`` (lowest of four levels) and row ``offset_agreement`` over 30 samples.
   * - R9
     - Two benches did not print the figures that their rows read.
     - blocks rows
     - The bench table names the figures of the locked rows.
     - Every row's figure is read by ``signoff run``; a missing figure fails it.
   * - R10
     - Test-mode entry and exit broke non-overlap and could short out to vbn; 11 and the reset state were
       undefined.
     - minor
     - test_en and test_sel sampled at tick 15 only, reset parks in tick 15 with every output low, 00 and 11
       release the bus, one frame with both enables low between selections.
     - ``tests/test_phases.py`` (Icarus, RTL and mapped netlist).
   * - R11
     - The logic budget was 60% low and the total did not add up.
     - risks a row
     - Logic budgeted at 1.6 uA; total 10.6 uA against 12 uA.
     - Stage bench, row ``supply_current`` with both supplies, and the analog and digital currents printed apart.
   * - R12
     - With 0.40 uA forced into each source node at tt the coarse fits placed the closed-loop pair at
       +1.07e5 +- 1.41e7j rad/s (Q near 65), and the refit with the finer sweep moved it to -727 rad/s, so the
       pz bench counted none while a kicked transient grew and latched. Near the edge the refit also stopped
       on "no fit meets the error limit".
     - gating check passes a failing case
     - A pair of Q above 10, on either side of the axis, is judged on its finer sweep alone: the side is the
       direction in which the response turns through the resonance, the real part half the -3 dB width from a
       one-pole fit, narrowed until resolved, and an undecided pair fails. The edge bench bisects the forcing
       at every corner; the edge lies at alpha 1.15 to 1.20.
     - pz bench, rows ``rhp_poles`` and ``rhp_poles_mismatch``, fault ``alpha_below_one``;
       ``tests/test_bench_pz.py`` (a Q 65 pair counts two, its mirror none); edge bench, project row
       ``stability_guard`` at every corner; kicked transients and the forced-current table (design notes).
   * - R13
     - The stage bench read out 5 ns before the falling edge of p2, where the datasheet defines it valid. S5
       opens in between, and at tt out moved by -0.22 mV at 0.4 V and +0.66 mV at 1.2 V by the edge.
     - bench measures the wrong thing
     - The benches load out with the next stage, its 2 pF behind a brosca_tg that the p2 port opens, and the
       stage bench judges the held value and prints the hold time of out. With the switch open in phase 1
       the follower lost the 2 pF, so Ccs grew from 8.3 to 10.5 pF.
     - Stage bench, rows ``function_typical``, ``function`` and ``startup``, figure ``hold_ns``;
       ``tests/test_bench_scripts.py``; loop and loop_mim benches, project rows
       ``phase_margin_follower_open`` and ``phase_margin_follower_open_mim`` at every corner.
   * - R15
     - With pd as an asynchronous clear, pd arriving 0.42 us into a phase 2 with vin at -FS would drop p2 while
       out still slews near 0.53 V, and the next stage would store a reading 17 % of full scale wrong.
     - risks a row
     - pd is taken at the end of tick 15, like test_en, and the phases go low on that edge, so a phase 2 that
       has started ends on its own edge. The clock gate closes from the next edge.
     - Powerdown bench (pd rises 0.42 us into a -FS phase 2), project row ``power_down_samples`` at every
       corner; logic bench, row ``logic_bench`` (pd requested at every tick, every p2 pulse 9 ticks long);
       ``tests/test_phases.py`` (pd taken on every edge is caught).
   * - R16
     - Out pulled to vssa in power-down, with Ccs kept at vcm by a hold switch, would share charge with Ccs
       when S6 closes, and the bias lines need about 1 us each to charge. At ss_cold the follower could not
       reach vcm within the 1.25 us of p1e, so the first frame after wake-up would be wrong.
     - risks a row
     - After reset and after pd falls the logic holds phase 1 for one whole frame before its first phase 2,
       so 6.25 us pass before p1e falls. No Ccs hold switch is built. The step bench's warm-up frame in test
       mode is gone.
     - Powerdown and powerdown_test benches, project rows ``wake_up``, ``wake_up_reset``,
       ``power_down_samples`` and ``power_down_test_samples`` at every corner; stage bench, rows ``startup``
       and ``function``, which now count the first strobe after reset; logic bench.
   * - R17
     - The vbpc stack's NMOS had its gate on iref, so with the reference kept running in power-down it would
       sink 0.25 uA through the vbpc pull-up, and a bench with the reference off would never see it.
     - bench measures the wrong thing
     - The reference diode is shorted to vssa in power-down, so a reference kept running flows to vssa, and
       the NMOS's gate moved to vbn, which is pulled to vssa too. The powerdown bench feeds iref from a
       supply of its own and reads vdda and vddd with the reference on and off.
     - Project rows ``power_down_current`` and ``power_down_current_no_reference`` at tt; fault
       ``counter_free_clock``; bias bench, figure ``off_current_na``.
   * - R18
     - The supply current budget added up to 11.7 uA at tt with no room to reach 11.0 uA, and the clock gate
       draws about 47 nA on the running clock in power-down too.
     - minor
     - The budget states the sum, with an aim of 11.3 uA from the logic and the stacks that does not slow the
       wake-up. The vbnc stack runs on half its current, and the logic counts in Gray code. The aim is
       missed (design notes, "Supply current against its aim").
     - Stage bench, row ``supply_current`` at tt; powerdown bench, the power-down rows count the clock gate.
   * - R19
     - With the logic's kit cells simulated as drawn, the stage drew 12.19 uA at tt and 128 nA in power-down.
     - blocks rows
     - Three clock gates and a half-rate counter: 11.89 uA and 50.3 nA.
     - Stage bench, row ``supply_current``; powerdown bench.
   * - R20
     - Without a reset after power-up, or with vdda rising after it, the first outputs are wrong.
     - minor
     - The datasheet and README ask for rst_n held low until both supplies are within range.
     - None: a rule for the user.
   * - B1
     - At ss_cold the test-mode follower powered up from out = vm = bus = 0 V stays at 0 V: the inn-side M1
       is off and the enhanced Gm has reversed sign. Confirmed in simulation.
     - blocks rows
     - A start-up clamp from vdd to inn, gated by inp, strong enough to source the NMOS mirror's current.
     - Powerup bench, project row ``startup_test`` at every corner; stage bench ``startup`` from 0 V.
   * - B2
     - The next stage is not told when out is valid; sampled in phase 1 it reads vcm, which looks like a signal
       near positive full scale.
     - risks use
     - p2 is a buffered port of brosca_stage, and out is valid at its falling edge.
     - Stage, step and offset benches sample out and vm at the falling edge of that port.
   * - D1
     - The follower margin at ff_hot fell to 43.4 degrees on the extracted OTA (48.7 on the schematic), under
       the 45 degree row: wiring on sa, sb and the mirror nodes, and the drawn M1 junctions.
     - blocks a row
     - Pair and mirror wiring shortened and spread, sa and sb routed without parallel runs: 45.2 degrees.
     - Loop bench on the extracted OTA, row ``phase_margin_follower`` at every corner.
   * - D2
     - The stage draws 11.58 uA at tt after the tail and bias diode were doubled, 0.42 uA under the row.
     - risks a row
     - Figure quoted as measured; no change may add current.
     - Stage bench, row ``supply_current``.
   * - D3
     - The output mirror units run 0.05 V above vdsat, so the working ratio is near 1.8, not 2, at tt.
     - minor
     - Comment corrected; lowering vbpc raised the supply current to 11.9 uA and cut the follower margin.
     - Rows ``ugf`` and ``dc_gain`` at every corner on the extracted OTA.
   * - D4
     - A bias comment claimed the tail stays out of triode down to vcm = 1.14 V at ss_cold; it has 79 mV
       of VDS at 1.2 V.
     - minor
     - Comment corrected; the window's low edge is set by the UGF.
     - Headroom bench, row ``cm_headroom`` at ss_cold.
   * - D5
     - The schematic's junction estimates are 35 to 40 % below the drawn units, so a schematic run reads
       the follower margin about 0.7 degrees high.
     - minor
     - None: every bench simulates the extracted OTA.
     - ``signoff/brosca.toml`` gives brosca_ota its layout, so no row is judged on the OTA schematic.
   * - E1
     - ngspice .pz returns no complete pole list on the phase-2 loop in any mismatch sample.
     - blocks a row
     - Three attempts with .pz recorded in the design notes. The pz bench now fits poles to the
       driving-point impedances of out, sa and sb (AAA), counts a pole that two nodes place, and counts a
       right-half-plane candidate only when a finer sweep around it confirms it; no right-half-plane pole
       in 30 samples at tt, and the planted fault has two confirmed in every sample.
     - Pz bench, row ``rhp_poles_mismatch``; fault ``alpha_below_one`` on that row; known-answer cases in
       ``tests/test_bench_pz.py``.
   * - E2
     - The step figure held the droop from leakage on vm as well as the settling.
     - bench measures the wrong thing
     - The step bench fits the drift line and reports settling and droop apart.
     - Step bench, rows ``settling`` and ``droop`` at every corner.
   * - E3
     - Two units of M2 are not one device of twice the width in this kit: splitting M2, M7 and M1 as drawn
       cost 8 % of UGF against the schematic.
     - risks a row
     - The schematic writes each device unit by unit, and the sizes were swept that way.
     - ota_ol bench on the extracted OTA, row ``ugf`` at every corner.
   * - E4
     - Magic writes some pair units source first, and the alpha bench then summed one unit a side: alpha
       mismatch sigma 0.052 on the extraction against 0.015 on the schematic.
     - bench measures the wrong thing
     - Pair and mirror finders group units by their unordered channel nets.
     - ``tests/test_bench_scripts.py``; row ``alpha_mismatch`` at every corner.
   * - E5
     - The 30-sample offset sigma moves with the drawing, because extraction renumbers the devices that the
       fixed seeds are dealt to: 2.33 mV on the first drawing, 2.98 mV on the committed one with the same
       devices, 2.83 mV on the schematic.
     - risks a row
     - Recorded in the design notes with the expected sigma; the 2.5 mV aim is not met.
     - Offset bench on the extracted OTA, row ``offset_sigma`` over 30 samples.
   * - E6
     - At ff_hot and 1.62 V the vcm window is 885 mV to 1209 mV, 9 mV above vcm: the gain with out = vcm
       falls once M3d and M7 share less than 0.42 V. The ss_cold and ff_hot windows overlap by 69 mV only.
     - misses a project row
     - Three attempts on the bias failed: moving vbpc either way costs gain or current, and shorter PMOS
       cascodes leave the high edge where it is. The fourth, the wider input pair of the B = 3 design with
       vcm at 1.165 V, leaves 60 mV at ff_hot and 1.62 V and 85 mV at ss_cold (design notes).
     - Headroom bench, project row ``cm_headroom_fast_low_supply``.
   * - E7
     - The stage draws 12.35 uA at ff_hot and 1.62 V and 12.86 uA at ff_hot with high resistance and
       capacitance, over 12 uA, with the 0.5 uA reference held fixed (crossings run of the B = 3 design).
       With power-down built and the logic's cells as drawn they read 12.51 uA and 12.91 uA.
     - minor
     - None: the specification sets the supply current at typical, where it is now 11.89 uA. Listed in
       ``signoff/pending``.
     - Stage bench, row ``supply_current`` at tt; ``make crossings`` (stage bench at the fast crossings).
   * - E8
     - The droop at ff_hot and 1.62 V was 0.0995 % against its 0.1 % row before B = 3.
     - risks a row
     - None in the design for this case; on the B = 3 design the crossings run gives 0.044 %.
     - Step bench, project row ``droop`` at every corner; ``make crossings``.
   * - E9
     - The headroom bench gives no figure at two crossings at 1.98 V: at ss_cold the window reaches past
       its 1615 mV grid, and at ff_hot with high resistance and capacitance the operating point fails at
       that last point and voids the batch.
     - gap in a check
     - The search keeps the margin when the unreached edge lies past the nearer one, and a point where
       ngspice fails alone misses every row (design notes). The crossings read 91 mV and 326 mV; the
       locked corners read as before.
     - ``make crossings`` (headroom bench at the crossings); known-answer cases in
       ``tests/test_bench_headroom.py``.
   * - F1
     - The model took the charge that S3 leaves on vm from the capacitor block with a source on out: 1.16 mV
       on the output scale where the stage shows 0.33 mV, so model and transistors sat 0.8 mV (0.10 % of
       full scale) apart at tt.
     - risks a row
     - The injection run has the OTA and its bias on out, clocked by the phase logic (design notes).
     - Model bench, row ``model_agreement`` at tt (0.0067 %).
   * - F2
     - A slip in an output cascode's bias moves the model's nonlinearity to 0.22 % at most, under the 0.3 %
       row: a lost cascode still leaves about 49 dB at the bad end.
     - gap in a check
     - None in the design. The DC gain row, held at out = 0.4 V and 1.2 V, sees such a slip. The planted
       model fault is a slip in the bias diode's width instead.
     - Row ``dc_gain`` (ota_ol bench); fault ``bias_diode_width`` on row ``nonlinearity``.
   * - F3
     - The first noise estimate added the phase-2 loop's noise to a kT/C formula and left out the OTA's
       noise that the phase-1 follower leaves on vm, so it read 137 uV at the input where the sampled part
       alone is 243 uV (tt).
     - wrong datasheet figure
     - A second .noise in phase 1, read across the capacitors, with Ct measured; the formula is printed as a
       cross-check only.
     - Noise bench (no row; datasheet estimate).
   * - F4
     - The model started with no charge on vm, so vm sat at 0.76 V and out ran to 2.7 V while reset held
       every switch open, and the first phase 1 spent most of its time slewing back.
     - minor
     - The model starts as at the end of phase 1 and holds out inside the levels of its simulated transfer.
     - Logic bench (out checked at every p2 fall but the first after each reset).
   * - F5
     - p1e decoded one tick late merges the p1 and p1e registers in synthesis. Yosys ``write_spice`` then
       joins the two ports with a 0 V source, so the gate netlist builds and the slip reaches the stage.
     - minor
     - None needed. The planted logic fault is judged on the RTL by the logic bench, which fails it.
     - Fault ``p1e_late`` on row ``logic_bench``.
   * - F6
     - The flow bench times both corners with the platform's one set of parasitics, where sign-off's own
       timing would take maximum RC at the slow corner and minimum RC at the fast one.
     - minor
     - None: the slacks are 251 ns for setup and 0.24 ns for hold (flow bench), and the stage simulates
       the Yosys netlist of the logic, not the routed one.
     - Flow bench, rows ``flow_violations``, ``flow_setup_slack`` and ``flow_hold_slack``.
   * - F7
     - With B = 3 the model bench's slew transient stopped on 'timestep too small' with the OTA starved
       at ss_hot, so the fault ``bias_diode_width`` left the nonlinearity row without a value instead of
       failing it.
     - gap in a check
     - The slew transient runs with Gear integration (design notes); the design's own figures at tt did
       not move.
     - Fault ``bias_diode_width`` on row ``nonlinearity``; model bench, rows ``nonlinearity`` and
       ``model_agreement``.
   * - G1
     - The phase-1 follower may not settle from the previous frame's output within p1e, leaving 1.1 to
       6.8 mV of the last sample on out (hand estimate of the review).
     - risks a row
     - None needed: a one-off stage run at ff_hot on the extracted OTA read at most 0.25 mV (0.031 % of
       full scale) between the same input after -FS, +FS and mid-scale frames (design notes).
     - Stage bench, rows ``function_error`` at every corner; its input sequence puts a frame right after
       the -FS frame.
   * - G2
     - alpha from the weak-inversion formula with the chosen ID1/ID2 comes to about 2.0, which would cut the
       phase margin more than the plan budgets.
     - risks a row
     - None needed: the alpha bench reads gms1/gm2 from the operating point (gm, gmbs and gds of M1 over
       the gm of M2) as 1.66 at tt and 1.74 at ss_cold.
     - Alpha bench, rows ``alpha`` at every corner and ``alpha_mismatch`` over 30 samples.
   * - G3
     - The offset budget understates the pair and the cross pair (about 1.1 mV from M1 and 1.7 to 1.9 mV
       from M2), so the 30-sample sigma may sit near the 3 mV row.
     - risks a row
     - M1 as four units of 12/1 and M2 as two of 7/2 a side. The threshold part is 2.43 mV
       (``make offset-budget``). Over 300 samples at tt the sigma is 2.36 mV, 95 % interval 2.18 to
       2.56 mV (``make offset-stat``, extracted OTA); the row's own 30 samples give 2.87 mV.
     - Offset bench, row ``offset_sigma`` over 30 samples; ``make offset-stat`` (300 samples, outside CI).
   * - G4
     - With B = 3 the mirror pole on da falls to about 5.7 MHz (hand estimate), close to the gain-of-4
       crossover.
     - risks a row
     - Mirror units 10/2.27 in lvt; pfet_01v8 would leave M1 too little VDS at ss_cold (design notes).
     - Loop bench, rows ``phase_margin`` at every corner and ``phase_margin_mismatch``; pz bench.
   * - G5
     - The bus reads the offset with out at vcm, while the gain loop holds it at vref, so the two can
       disagree.
     - bench measures the wrong thing
     - None needed: the two readings sit 0.07 to 0.11 mV apart.
     - Offset bench, row ``offset_agreement``.
   * - G6
     - The supply margin relies on the current units running about 8 % below nominal.
     - risks a row
     - None needed: the stage draws 11.65 uA at tt with every block as transistors.
     - Stage bench, row ``supply_current`` at tt.
   * - G7
     - Reset leaves Ccs empty, so the first frame after reset slews for about 2.3 us against 1.25 us of
       p1e and its output is wrong.
     - minor
     - The start-up figure counts from the second frame (15.7 us at tt, under 25 us). The step bench spends
       one test-mode frame after reset, where p1 is held high, before its first sample (design notes).
     - Stage bench, row ``startup`` at every corner; step bench, rows ``settling`` and ``droop``.
   * - G8
     - The capacitor cell's comment gave Ccs as 8.6 pF, and the review's own estimate put the gain-of-4
       crossover near 0.9 MHz.
     - wrong datasheet figure
     - Ccs is 8.3 pF from the kit's MIM model at tt (four 32/32 units at 2.07 pF), and the crossover is
       1.26 MHz at tt. The cell's comment and the datasheet carry these figures.
     - Loop bench at tt (crossover printed in its log); the stage's function rows with Ccs as drawn in
       the schematic.
   * - H1
     - The reference diode drawn as two 4/8 units moved vbn, because the kit gives a 4 um wide device another
       threshold than an 8 um one, and the OTA's 4.7 um tail and sink units mirrored about 10 % more current.
       The stage drew 12.79 uA at tt.
     - blocks a row
     - The diode is one 8 um finger again, with the 4/8 device beside it: 11.67 uA at tt.
     - Stage bench, row ``supply_current``; ``bias_match`` in ``signoff/brosca_bias.toml``.
   * - H2
     - Each drawn gate couples a to b by 0.33 fF, so the open S3 puts 0.66 fF from out onto vm beside Cf. The
       gain falls by 0.24 % and the output at vin = vref rises by 0.9 mV, which the model did not know
       (agreement 0.117 % at tt).
     - risks a row
     - The gate's strips are li with a and b leaving at opposite edges (0.91 fF in the first drawing). The
       model's capacitor run measures the coupling with phase 1 held and S3 open, and the model adds it to
       the charge on vm.
     - Stage bench, rows ``function_typical`` and ``function``; model bench, row ``model_agreement``;
       ``tests/test_bench_model.py``.
   * - H3
     - The step bench moved vin inside the first stretched phase 2. Its edge reached Cs through the open S1
       and bent the drift line by 19 uV at ss_cold, so settling and droop gave no figure.
     - gap in a check
     - The input moves after that phase 2 and before the next phase 1.
     - Step bench, rows ``settling`` and ``droop`` at every corner.
   * - H4
     - With the bias extracted, the model bench's slew transient stopped on 'timestep too small' at ss_cold
       when its 1 ns input edge reversed a railed output.
     - gap in a check
     - The input step has 10 ns edges, still far faster than the output.
     - Model bench, row ``nonlinearity`` at every corner; fault ``bias_diode_width``.
   * - H5
     - Magic's sky130A rules count metal 4 over each MIM as coupled to its metal-3 bottom plate on top of the
       MIM device: 10.5 fF on each unit of Cs and Cf, 344 fF on Ccs and 52.5 fF on Cc, which makes each loop
       look steadier than drawn. signoff refuses a corrected netlist of the array.
     - gap in a check
     - None in the design. The loop_mim bench takes the coupling out and runs the loop bench again; the
       item stands in ``signoff/pending`` as a fault of the extraction.
     - Rows ``phase_margin_mim``, ``phase_margin_follower_mim`` and ``phase_margin_test_mim`` at every
       corner.
