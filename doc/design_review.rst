Design review findings
======================

This note lists every finding on the design of ``dsm`` by its code, with the case that fails, the test or run that must show it fixed, its state and its line in signoff/pending. A line stays in signoff/pending until its test or run passes. The note "Modulator" (doc/dsm.rst) says which parts of the block are built.

Ordinary operation and budgets
------------------------------

Findings O1 to O5 concern ordinary operation and B1 to B4 the budgets. Three notes on the second integrator's reference, the start-up and the probes go with O1 to O5.

.. list-table::
   :header-rows: 1
   :widths: 8 30 38 10 14

   * - Finding
     - Failing case
     - Test or run
     - State
     - Pending row
   * - O1
     - A 2048-cycle record holds only 4 FFT bins in the band at OSR 256, so its SINAD scatters by about 3 dB.
     - ``make model`` runs 40 seeded behavioural records of 8192 cycles through the spectrum measure and prints the scatter. The sinad bench runs 8192 cycles in both forms, with ``minutes = 45``.
     - ``make model`` prints the scatter (the note "Behavioural model", doc/model.rst), and the spectrum measure refuses a 2048-cycle record because no noise bin is left. The sinad bench is not built yet.
     - project:bench:sinad, dsm:spec:sinad
   * - O2
     - The offset average left out the three bits before the window that the FIR DAC still feeds back.
     - The offset script's unit test recovers known DC inputs from model bitstreams within 0.1 mV. A bench with a known DC shift on vin is the second source.
     - not built yet
     - project:bench:offset, dsm:spec:offset
   * - O3
     - A flip-flop in front of tap 0 delays every tap and the a2 branch by a cycle.
     - The behavioural model is fed the circuit's own bitstream and input, and V_s1[n] and V_s2[n] must agree cycle by cycle with the transistor-level transient.
     - The model follows the block's timing, and with a flip-flop in front of tap 0 it puts V_s1 outside the window (the note "Behavioural model"). The comparison with the circuit is not built yet.
     - project:model_comparison
   * - O4
     - With a hand-written unit map, the C_F2 fault breaks the build instead of the ratio.
     - The caparray unit tests cover changed counts and a garbled count list. The cf2_unit_deleted fault must fail spec:a2.
     - tilsa::caparray places every unit from the counts. tests/caparray_plan.tcl checks counts, twins and centroids for the block's counts, for 64 units of C_F2 and for other counts and rows, and the generator's cases refuse garbled counts and counts that do not split. In ``signoff run signoff/tilsa.toml`` on commit 72b921e the fault fails the array's a2 row with 0.250077 (the note "Primitives"). Its run on dsm's spec:a2 waits for the layout of dsm.
     - project:fault:cf2_unit_deleted
   * - O5
     - With all inverters near L = 6.5 um, cutting I1 to 5 um adds too little current to pass 400 nA at ff_60.
     - The sizing study states the catch condition 4.1 I1 + I_rest > 400 nA at ff_60 with its numbers. The inverter_short_channel fault runs in CI.
     - The note "Inverter sizing" (doc/sizing.rst) states the catch condition with the block's budget at ff_60 and the current of the faulty I1. The fault is not planted, and its patch needs a length key of I1 alone.
     - project:fault:inverter_short_channel
   * - Note on the reference
     - With V_R as the second integrator's reference, V_s1 centres about 28 mV high at ff_60.
     - swing_low and swing_high at all six corners, with their margins in the datasheet.
     - The charge model's unit test holds the centre of V_s1 (the tests of the note "Behavioural model"). The swing rows wait for the sinad bench.
     - dsm:spec:swing_low, dsm:spec:swing_high
   * - Note on start-up
     - Start-up from the flip-flops' initial states would count as a step or a swing.
     - The steps bench's unit test covers its start-up window.
     - The step measure's tests cover the end of the start-up window from both sides. The steps bench is not built yet.
     - project:bench:steps
   * - Note on probes
     - Under a layout fault, only nets labelled in the top cell can be probed.
     - The inner nets that benches probe carry labels in the top cell of dsm.
     - not built yet
     - project:layout:dsm
   * - B1
     - ca_plate_open_sinad re-simulates sinad at six corners in series, about two hours, past CI's 60 minutes.
     - The fault runs only with ``--release``. The cost of one cycle of the extracted block is measured against 0.05 s, with the CI wall time, and .ci/run prints the CPU-minutes of each part.
     - not built yet
     - project:cycle_cost, project:fault:ca_plate_open_sinad
   * - B2
     - The faulty a2 is only 0.124 % past its limit, and 0.98 fF of wiring across C_F2 hides it.
     - The ratios bench prints the wiring capacitance across C_F2, and its figures are compared once with unit counts times the unit capacitance by hand.
     - The cap array's bench prints 13.41 fF across C_F2 beyond its units on commit 72b921e. It is Magic's coupling of each unit's own lane to its plate, which grows with the units, and a2 stays within 0.05 % of the counts. tests/caparray_ratios.sh compares the bench with the counts times the unit by hand. The C_F2 nets leave the array on different layers and sides. The ratios bench of dsm, with the wiring to the integrators, is not built yet.
     - project:bench:ratios, dsm:spec:a2
   * - B3
     - The same case as O1.
     - As for O1.
     - not built yet
     - project:bench:sinad
   * - B4
     - The same case as O5. With the faulty I1 drawing 129 nA, the rest must draw at least 267 nA for a catch.
     - As for O5.
     - As for O5. I1 is four copies of the cell, and the note "Inverter sizing" gives the current of the faulty I1 and of the rest.
     - project:fault:inverter_short_channel

Limits, errors and mode changes
-------------------------------

Findings L1 to L3 concern limits, errors and mode changes. C1 and C2 concern the first inverter and switch at the crossings, and M1 the model's settling. Start-up from arbitrary flip-flop states, an input held at either rail and the MIM corners were run and found safe, so they have no rows here.

.. list-table::
   :header-rows: 1
   :widths: 8 30 38 10 14

   * - Finding
     - Failing case
     - Test or run
     - State
     - Pending row
   * - L1
     - With the second integrator's summing-node plates parked on the rails, V_s1 centres 1.5 (V_trip2 - VDD/2) away from mid-rail and leaves its window at ff_60.
     - A DC run at vin = VDD/2 prints the mean of V_s1 - VDD/2 at the six corners and at sf and fs. The swing rows hold at every corner.
     - The plates park on V_R in the charge model, and its unit test holds the centre. A charge q that reaches C_F2 each cycle from the second integrator's summing-node switches moves the centre by q/C_S1. The two parking switches of a plate leave equal and opposite charge on it, so by hand the pair cancels, and benches/second_integrator.sp gives a shift of -0.81 mV to 1.37 mV over the ten corners (``signoff sim signoff/tilsa.toml second_integrator`` on commit a75a7f5), 0.08 mV at tt_0. In schematic-level runs of the same bench, which were not kept, dummies on the parking switches broke the pair where they sat on the I2 input. 2.78 fC then reached C_F2 at tt_0, and the bench gave 6.92 mV against 7.07 mV by hand. The parking switches therefore have no dummies. The DC run waits for dsm's schematic, and the swing rows for the sinad bench.
     - project:bench:centre, dsm:spec:swing_low, dsm:spec:swing_high
   * - L2
     - The first switch size leaks 188 nA at ff_60 and 425 nA at fs_60 with the supply across, and 14 such switches are off with a rail on one side at any time.
     - The off-current rows of the primitives hold at every corner. The supply bench runs at ff_60 with the sine and with a mid-scale DC input.
     - Each switch role has its off-current row, which every cell meets at every corner, with the most leakage at fs_60 (the crossings of the note "Primitives", doc/primitives.rst). The supply bench is not written yet.
     - project:bench:supply, dsm:spec:supply_current
   * - L3
     - The kit's dlygate4sd3 takes about 90 us at ss_0 and 0.7 V, so delay cells in the non-overlap gap close the 250 us phases of the low-voltage mode.
     - The clock bench prints the gap and both phase widths at ff_60 and ss_0, at 0.9 V and 0.7 V. sinad_lv runs at ss_0 and ff_60.
     - The clock generator is not designed yet.
     - project:bench:clock, project:clock_generator, project:bench:sinad_lv
   * - C1
     - The first inverter size trips at 0.559 V at fs_60, above its 0.55 V row.
     - The inverter rows at sf_0, sf_60, fs_0 and fs_60, which the primitives' configuration carries.
     - With three p fingers of 0.6 um the trip point stays within its row at every skewed corner (the crossings of the note "Primitives").
     - none
   * - C2
     - At ss_0 and 0.7 V the first switch reaches 21.9 Mohm over the input range, above the 17.2 Mohm that 2 kHz allows.
     - Stretch rows for on-resistance and gain-bandwidth at ss_0 and ff_60 with VDD 0.7 V.
     - The inverter cell misses its gain-bandwidth stretch row at ss_0 and 0.7 V, and the switches sized by role miss their on-resistance stretch rows there (the crossings of the note "Primitives"). A stretch row never sets a size.
     - project:stretch:gain_bandwidth_low_voltage, project:stretch:switch_on_resistance_low_voltage
   * - M1
     - A single-pole settling model hides the distortion of slow settling, so the sizing study would keep the first size.
     - The sizing study's table of SINAD against time constants, for the inverter's large-signal transfer and for a single pole. The schematic-level transient at ss_0 against the model.
     - The sizing study settles the model along the extracted cell's transfer at ss_0, with the single pole beside it, and the transfer sets I1's copies (the note "Inverter sizing"). The comparison with the transient waits for dsm's schematic.
     - project:model_comparison

Clock edge of dout
------------------

.. list-table::
   :header-rows: 1
   :widths: 8 34 34 10 14

   * - Case
     - Failing case
     - Rule and test
     - State
     - Pending row
   * - 1
     - The description of ``dsm`` put dout's change at the end of phase 2 without saying which level of clk is phase 2. A Verilog-A view that updates dout on the other clk edge, or inverts it, would still match the Python model in SINAD and range occupation. A chip that captures dout on the wrong edge would then race.
     - The port table of dsm must state which level of clk is phase 2 and after which clk edge dout changes. The Verilog-A view is compared with the transistor-level dout for the edge and for the mean value at an off-centre DC input.
     - The port table of the note "Modulator" states both. The Verilog-A view is not written yet.
     - project:review:dout_edge

Switch sizes and the sizing decision
------------------------------------

Findings S1 to S5 concern the switch sizes and the sizing decision. The rows after them are what sizing the switches by role found besides.

.. list-table::
   :header-rows: 1
   :widths: 8 30 38 10 14

   * - Finding
     - Failing case
     - Test or run
     - State
     - Pending row
   * - S1
     - The 48 um switch gives the block about 40 mV of input offset.
     - The first integrator's bench on the extracted cells holds the offset_systematic row of the primitives at every corner and their offset_mismatch row at tt_0 and tt_60. Without dummies it must give the large offset, and that offset agrees with 1.25 q/C_S by hand within 25 %.
     - Switches sized by role. Both rows hold with unit capacitors. With the extracted cap array the bench fails them at every corner, because C_S1's plates couple into v_n. Without dummies the variant build's offset agrees with the hand figure (the first integrator's offset and the second sources of the note "Primitives").
     - dsm:spec:offset, dsm:spec:offset_corners
   * - S2
     - I1's slow phase and its load were taken to be in phase 2.
     - The sizing study's load table, and the cycle-by-cycle comparison of the model with the schematic transient.
     - The sizing study takes phase 1 as the slow phase. The comparison waits for dsm's schematic.
     - project:model_comparison
   * - S3
     - Wide switches slow the phase nets past the non-overlap gap.
     - The clock bench's gap at ff_60 and ss_0 with the block's gate loads, and the supply bench.
     - Sized by role, the block's switches take about half the gate charge of 29 switches of the 48 um size (the budget of the note "Inverter sizing"). The clock generator is not designed yet.
     - project:bench:clock, project:clock_generator
   * - S4
     - The switch cell's gate wiring couples 1.1 fF from phi and 0.2 fF from phi_bar to each terminal, about 1.8 mV of offset.
     - The bench of each switch cell measures the net charge of switch and dummy on the extracted cell, and the first integrator's bench runs on the extracted cells at every corner.
     - In the extracted summing switch b couples almost equally to phi and phi_bar, and switch and dummy meet the summing_charge row at every corner (the note "Primitives").
     - none
   * - S5
     - The FIR taps move within 1.8 ns of the early phase 2 opening at ff_60.
     - The clock bench prints the time from the early phase 2's fall to the first tap's move. The cycle-by-cycle comparison with the model catches a tap that moves early.
     - The clock generator is not designed yet.
     - project:bench:clock, project:model_comparison
   * - V_s1 switches
     - Counted as driven-plate switches, whose charge goes into a low-impedance source, C_S1's V_s1 switches would close onto I1's output while it settles, and at ss_0 and sf_0 the part of their kick left at the end of phase 1 reaches the input unshaped. In schematic-level runs of the first integrator's bench, which were not kept, a plate switch there moved the offset by about 1 mV at sf_0 and fs_60.
     - The first integrator's bench holds C_S1 with its switches as I1's load.
     - The V_s1 switches take the summing-node cell, with their dummies on V_s1.
     - none
   * - Junction leakage
     - The diffusion of the summing switches leaks into the summing nodes at 60 C. With both rows of a switch on the longer channel's pitch, the first integrator's offset reached 1.75 mV at tt_60 (``signoff run signoff/tilsa.toml`` on commit 46f45f0).
     - The first integrator's bench at the 60 C corners, and the same netlist with the summing switches' junction areas set to zero.
     - Each row keeps its own pitch. The note "Primitives" gives the offset at tt_60 with and without those junctions, and in the low-voltage mode, where the leakage acts for 9/2 times longer and ff_60 misses its stretch row.
     - project:stretch:offset_low_voltage
   * - Narrow p fingers
     - A p finger of 1 um leaks more per um than a wide one. Folded into four fingers of 1 um, the plate switch leaked past its off-current row at fs_60 (the switch candidates of the note "Primitives").
     - The off-current rows on the extracted cells, and tests/off_current.sh, whose op deck takes the devices finger by finger.
     - The plate switch's p device is two fingers of 3 um by 3 um, within the row at fs_60.
     - none

Comparator
----------

These rows are what drawing and simulating the comparator found. They concern the comparator of the reference paper's Fig. 5 as it would be built from this project's inverter cell, and the bench.

.. list-table::
   :header-rows: 1
   :widths: 8 30 38 10 14

   * - Finding
     - Failing case
     - Test or run
     - State
     - Pending row
   * - Latch on J1
     - J1 has an output resistance of about 3.2 Gohm at ss_0. With a latch node on its output, that node carries J1's wiring and the latch's, about 17 fF after extraction, and the rail of the last decision is still on it at the next one. The first drawings gave 3.7 mV to 5 mV of hysteresis at ss_0 and sf_0 on their extracted cells, in runs on working trees that were not committed.
     - The comparator_hysteresis row at every corner on the extracted cell.
     - J1 drives only the gate of a p input pair, and the latch is reset to vss outside phase 2. The hysteresis at ss_0 is 0.40 mV (the note "Primitives").
     - none
   * - J1's ground
     - The inverter cell ties its n sources to its p+ ring, which the substrate joins to vss, so the paper's switch S2 in J1's ground would be shorted.
     - LVS of the comparator against a schematic with J1 on the rails.
     - J1 runs in both phases, and the budget of the note "Inverter sizing" counts its trip-point current over the whole cycle.
     - none
   * - LQ at mid-rail
     - A comparator output that rests near mid-rail in phase 1 puts LQ's input there, and the input inverter of sky130_fd_sc_hd__dlxtp_1 draws 109 nA at ff_60 with D at 0.45 V.
     - The block's supply bench, with LQ on the comparator's output.
     - q is the reset latch through two inverters and sits at vss outside phase 2.
     - dsm:spec:supply_current
   * - Low-threshold pfet leakage
     - A low-threshold pfet of 0.35 um leaks about 60 nA at ff_60 with no gate drive. A latch of such devices loaded J1's output so much in a first schematic that J1 could not move it from V_R at ff_60.
     - The comparator_threshold and comparator_current rows at ff_60 and fs_60.
     - Every p device but the input pair is standard-threshold, and a standard-threshold tail switch keeps the pair off outside phase 2.
     - none
   * - Bench step
     - At a 10 ns step limit the trapezoidal method rang on the latch's regeneration and flipped a decision in a first schematic.
     - The comparator benches run with Gear integration at a 20 ns step limit, whose thresholds lie within 2 uV of those at 5 ns.
     - Set in benches/comparator_search.sp.
     - none
   * - Bench input
     - In a first version of the comparator, whose reset switch drew charge from V_R, a bench input that followed V_R carried that charge into the threshold and showed 0.2 mV of hysteresis that the block would not have.
     - The comparator bench drives its input from V_R's operating point.
     - Set in benches/comparator_circuit.sp.
     - none
   * - Low voltage
     - At ss_0, 0.7 V and 2 kHz, J1 draws about 0.1 nA and its output still carries part of the last input at the end of a phase.
     - The comparator's stretch rows at 0.7 V.
     - The hysteresis is 1.27 mV against 1 mV there. The decision time meets its stretch row.
     - project:stretch:comparator_hysteresis_low_voltage

MOS capacitor
-------------

These rows are what drawing MC and sizing it on the bypass study found.

.. list-table::
   :header-rows: 1
   :widths: 8 30 38 10 14

   * - Finding
     - Failing case
     - Test or run
     - State
     - Pending row
   * - Finger width
     - A finger of 46 um, the first block size on a working tree that was not committed, is clean in Magic's default DRC style, but signoff's DRC finds LU.3 twice in it, since the middle of a source or drain column lies more than 15 um from the well ring's taps.
     - The generator refuses a finger wider than 27 um (cases at 27 um and 27.005 um). signoff's DRC on the block size of four 27 um fingers.
     - fixed (the note "Primitives")
     - none
   * - Ideal V_R in the settling study
     - The settling study holds V_R ideal and reads one record. At ss_0 that record gives 76.0 dB, whereas 16 records of the same block average 74.88 dB, so the margin over the 71 dB floor is 3.9 dB, not 5 dB. A real bypass raises SINAD there, to 77.67 dB at 10 pF, because V_R then follows node A and I1's feedback factor in phase 1 rises.
     - ``make reference`` (the note "Inverter sizing", section "Bypass capacitor of V_R").
     - The four copies of I1 still clear the floor. The settling study is unchanged.
     - none
   * - Switch charge on V_R
     - No bench measures the charge that the summing-node switches leave on V_R when they open. The study runs it only as a sensitivity, at most 17 uV of offset per fC at ss_0.
     - ``make reference`` with 10 fC on V_R a cycle.
     - open, not measured
     - none

Shielded route
--------------

These rows are what drawing and measuring the shielded route and its test cell found.

.. list-table::
   :header-rows: 1
   :widths: 8 30 38 10 14

   * - Finding
     - Failing case
     - Test or run
     - State
     - Pending row
   * - Open ends
     - Shields and plate stop short of each end of a route, so that the end can be reached. Over the openings the route is bare, and beside the test cell's aggressor they give nearly all of the shielded route's 0.041 fF. On metal 4, whose least opening is 0.49 um, Magic's extraction of the same cell outside the configuration gives 1.37 mV/V against the row's 0.94 mV/V.
     - The route_coupling row on the extracted test cell, on metal 2 and on metal 3 in the variant build.
     - Metal 2 gives 0.744 mV/V and metal 3 0.919 mV/V (the note "Primitives"). The block's summing routes run on metal 2 with the least opening.
     - none
   * - Tie pads
     - A tie's pads are wider than a shield of the least width and grow away from the route. In a draft of the test cell, on a working tree that was not committed, the aggressor stood at the shield's spacing and the pads shorted it to vss.
     - signoff extract of the test cell fails on shorted ports.
     - A neighbour keeps the layer's spacing from the band, the spacing and the wider of shield and pad beyond the route's edge, and the test cell places the aggressor so.
     - none
   * - LVS without devices
     - signoff's lvs fails route_coupling with "the schematic holds no device", because the cell is wiring only.
     - tests/route_coupling_nets.sh holds the extracted netlists of both configurations to the cell's ports with nothing but capacitors between them.
     - open, a tool row
     - tilsa:lvs:route_coupling, variants:lvs:route_coupling
