Design review findings
======================

This note follows every finding on the modulator's plan to the test or run that must show it fixed. The findings come from "Design review of the plan" and from a later review of the plan. Each row names its line in signoff/pending, which stays until the test or run passes.

So far the primitives inverter, switch (in three cells by role) and guard ring are built, with the benches of the switches' charge and of the first integrator's offset, the behavioural model with its spectrum and step measures, and the inverter sizing study. Of the parts that the findings concern, only the primitives' and the model's shares exist, as the rows below say.

Design review of the plan
-------------------------

These are the findings of the sections "Ordinary operation" and "Budgets", with the notes that "Ordinary operation" adds.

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
     - ``make model`` prints the scatter, 1.78 dB over 40 records on commit f51ca6f, and the spectrum measure refuses a 2048-cycle record because no noise bin is left. The sinad bench is not built yet.
     - project:bench:sinad, dsm:spec:sinad
   * - O2
     - The offset average left out the three bits before the window that the FIR DAC still feeds back.
     - The offset script's unit test recovers known DC inputs from model bitstreams within 0.1 mV. A bench with a known DC shift on vin is the second source.
     - not built yet
     - project:bench:offset, dsm:spec:offset
   * - O3
     - A flip-flop in front of tap 0 delays every tap and the a2 branch by a cycle.
     - The behavioural model is fed the circuit's own bitstream and input, and V_s1[n] and V_s2[n] must agree cycle by cycle with the transistor-level transient.
     - The model follows the plan's timing, and with a flip-flop in front of tap 0 it puts V_s1 at 0.168 V to 0.737 V, outside the window. The comparison with the circuit is not built yet.
     - project:model_comparison
   * - O4
     - With a hand-written unit map, the C_F2 fault breaks the build instead of the ratio.
     - The caparray unit tests cover changed counts and a garbled count list. The cf2_unit_deleted fault must fail spec:a2.
     - not built yet
     - project:caparray, project:fault:cf2_unit_deleted
   * - O5
     - With all inverters near L = 6.5 um, cutting I1 to 5 um adds too little current to pass 400 nA at ff_60.
     - The sizing study states the catch condition 4.1 I1 + I_rest > 400 nA at ff_60 with its numbers. The inverter_short_channel fault runs in CI.
     - ``make sizing`` on commit dcf5322 puts the block at 318.6 nA and the faulty I1 (608.5 nA over four copies) 375.9 nA past 400 nA. The fault is not planted, and its patch needs a length key of I1 alone.
     - project:fault:inverter_short_channel
   * - Note on the reference
     - With V_R as the second integrator's reference, V_s1 centres about 28 mV high at ff_60.
     - swing_low and swing_high at all six corners, with their margins in the datasheet.
     - The charge model's unit test holds the centre of V_s1 to VDD/2 + (a2/c1)(V_in - VDD/2) less 1.5 times the trip-point difference of I2 and I0, within 1 mV. The swing rows wait for the sinad bench.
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
     - The fault runs only with ``--release``. The first modulator issue measures the cost of one cycle of the extracted block against 0.05 s and the CI wall time, and .ci/run prints the CPU-minutes of each part.
     - not built yet
     - project:cycle_cost, project:fault:ca_plate_open_sinad
   * - B2
     - The faulty a2 is only 0.124 % past its limit, and 0.98 fF of wiring across C_F2 hides it.
     - The ratios bench prints the wiring capacitance across C_F2, and its figures are compared once with unit counts times the unit capacitance by hand.
     - not built yet
     - project:bench:ratios, dsm:spec:a2
   * - B3
     - The same case as O1.
     - As for O1.
     - not built yet
     - project:bench:sinad
   * - B4
     - The same case as O5. With the faulty I1 drawing 129 nA, the rest must draw at least 267 nA for a catch.
     - As for O5.
     - As for O5. I1 is four copies of the cell, so the faulty I1 draws 608.5 nA and the rest 167.4 nA.
     - project:fault:inverter_short_channel

Limits, errors and mode changes
-------------------------------

The round returned no report on this field. A later review took it alone and found L1 to L3, and the landed inverter and switch, re-simulated at the crossings, gave C1 and C2. The same section adds M1 on the model's settling. That section reports start-up from arbitrary flip-flop states, an input held at either rail and the MIM corners as run and safe, so they have no rows here.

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
     - The plates park on V_R in the charge model, and its unit test holds the centre within 1 mV. The charge of the second integrator's summing-node switches moves the centre by q/C_S1 per coulomb that reaches C_F2 a cycle. The two parking switches of a plate leave equal and opposite charge on it, so by hand the pair cancels, and benches/second_integrator.sp gives a shift of -0.81 mV to 1.37 mV over the ten corners (``signoff sim signoff/tilsa.toml second_integrator`` on commit a75a7f5), 0.08 mV at tt_0. Dummies on the parking switches would break the pair where they sit on the I2 input: in schematic-level runs of the same bench made while choosing, and not kept, 2.78 fC then reached C_F2 at tt_0 and the bench gave 6.92 mV against 7.07 mV by hand. The parking switches therefore have no dummies. The DC run waits for dsm's schematic, and the swing rows for the sinad bench.
     - project:bench:centre, dsm:spec:swing_low, dsm:spec:swing_high
   * - L2
     - The first switch size leaks 188 nA at ff_60 and 425 nA at fs_60 with the supply across, and 14 such switches are off with a rail on one side at any time.
     - The off_current row of the primitives holds 2.8 nA at every corner. The supply bench runs at ff_60 with the sine and with a mid-scale DC input.
     - Each switch role has its off_current row. The plate switch leaks at most 2.30 nA, the summing-node switch 1.71 nA and the parking switch 1.70 nA, all at fs_60, in ``signoff run signoff/tilsa.toml`` on commit 3e050e6. The supply bench is not written yet.
     - project:bench:supply, dsm:spec:supply_current
   * - L3
     - The kit's dlygate4sd3 takes about 90 us at ss_0 and 0.7 V, so delay cells in the non-overlap gap close the 250 us phases of the low-voltage mode.
     - The clock bench prints the gap and both phase widths at ff_60 and ss_0, at 0.9 V and 0.7 V. sinad_lv runs at ss_0 and ff_60.
     - The clock generator is not designed yet.
     - project:bench:clock, project:clock_generator, project:bench:sinad_lv
   * - C1
     - The first inverter size trips at 0.559 V at fs_60, above its 0.55 V row.
     - The inverter rows at sf_0, sf_60, fs_0 and fs_60, which the primitives' configuration now carries.
     - With three p fingers of 0.6 um the trip point spans 0.3574 V (sf_0) to 0.5452 V (fs_60) in ``signoff run signoff/tilsa.toml`` on commit 2e090ef.
     - none
   * - C2
     - At ss_0 and 0.7 V the first switch reaches 21.9 Mohm over the input range, above the 17.2 Mohm that 2 kHz allows.
     - Stretch rows for on-resistance and gain-bandwidth at ss_0 and ff_60 with VDD 0.7 V, printed in every run.
     - The first resize gave 15.6 Mohm and 0.80 kHz at ss_0 and 0.7 V in the same run. The sizing study has since raised the gain-bandwidth floor to 6.6 kHz, and the stretch floor with it to 1.47 kHz, which the cell misses at ss_0 and 0.7 V. The switches sized by role miss their stretch rows at ss_0 and 0.7 V (run 3 of the note "Primitives"), since a stretch row never sets a size.
     - project:stretch:gain_bandwidth_low_voltage, project:stretch:switch_on_resistance_low_voltage
   * - M1
     - A single-pole settling model hides the distortion of slow settling, so the sizing study would keep the first size.
     - The sizing study's table of SINAD against time constants, for the inverter's large-signal transfer and for a single pole. The schematic-level transient at ss_0 against the model.
     - ``make sizing`` on commit dcf5322 settles the model along the extracted cell's transfer at ss_0. One copy gives 51.7 dB with the FIR where the single pole gives 88.5 dB, and the margin of 3 dB over 68 dB needs 3.14 copies of the cell in I1. The block takes four. The comparison with the transient waits for dsm's schematic.
     - project:model_comparison

Later review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 34 34 10 14

   * - Case
     - Failing case
     - Rule and test
     - State
     - Pending row
   * - 1
     - The plan says that dout changes at the end of phase 2, but not which level of clk is phase 2. A Verilog-A view that updates dout on the other clk edge, or inverts it, would still match the Python model in SINAD and range occupation. A chip that captures dout on the wrong edge would then race.
     - The port table of dsm must state which level of clk is phase 2 and after which clk edge dout changes. The Verilog-A view is compared with the transistor-level dout for the edge and for the mean value at an off-centre DC input.
     - not built yet
     - project:review:dout_edge

Later review: switch sizes and the sizing decision
--------------------------------------------------

Findings S1 to S5 of "Design review of the plan", and what sizing the switches by role found besides. The figures of run 3 come from ``signoff run signoff/tilsa.toml`` on commit 3e050e6, as in the note "Primitives".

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
     - The first integrator's bench on the extracted cells holds the systematic offset within 2 mV at every corner and the mean and three sigma of 40 mismatch samples within 3 mV at tt_0 and tt_60. Without dummies it must give the large offset, and that offset agrees with 1.25 q/C_S by hand within 25 %.
     - Switches sized by role. Run 3 gives -0.51 mV to 0.78 mV, and the mismatch samples -0.52 mV to 1.17 mV. Without dummies the variant build gives 1.85 mV to 9.56 mV, and at tt_0 6.14 mV against 6.28 mV by hand.
     - none
   * - S2
     - The plan put I1's slow phase and its load in phase 2.
     - The sizing study's load table, and the cycle-by-cycle comparison of the model with the schematic transient.
     - The plan and the sizing study take phase 1 as the slow phase. The comparison waits for dsm's schematic.
     - project:model_comparison
   * - S3
     - Wide switches slow the phase nets past the non-overlap gap.
     - The clock bench's gap at ff_60 and ss_0 with the block's gate loads, and the supply bench.
     - Sized by role, the block's switches take 2.09 pC of gate charge a cycle against 4.11 pC for 29 switches of the 48 um size (``make sizing`` on commit 3e050e6). The clock generator is not designed yet.
     - project:bench:clock, project:clock_generator
   * - S4
     - The switch cell's gate wiring couples 1.1 fF from phi and 0.2 fF from phi_bar to each terminal, about 1.8 mV of offset.
     - The bench of each switch cell measures the net charge of switch and dummy on the extracted cell, and the first integrator's bench runs on the extracted cells at every corner.
     - In the extracted summing switch b couples 0.562 fF to phi and 0.564 fF to phi_bar, and switch and dummy put at most 0.020 fC on a held 1 pF node (run 3).
     - none
   * - S5
     - The FIR taps move within 1.8 ns of the early phase 2 opening at ff_60.
     - The clock bench prints the time from the early phase 2's fall to the first tap's move. The cycle-by-cycle comparison with the model catches a tap that moves early.
     - The clock generator is not designed yet.
     - project:bench:clock, project:model_comparison
   * - V_s1 switches
     - The plan counts C_S1's V_s1 switches as driven-plate switches, whose charge goes into a low-impedance source. They close onto I1's output while it settles, and at ss_0 and sf_0 the part of their kick left at the end of phase 1 reaches the input unshaped. In schematic-level runs of the first integrator's bench made while sizing, and not kept, a plate switch there moved the offset by about 1 mV at sf_0 and fs_60.
     - The first integrator's bench holds C_S1 with its switches as I1's load.
     - The V_s1 switches take the summing-node cell, with their dummies on V_s1.
     - none
   * - Junction leakage
     - The diffusion of the summing switches leaks into the summing nodes at 60 C. With both rows of a switch on the longer channel's pitch, the first integrator's offset reached 1.75 mV at tt_60 (``signoff run signoff/tilsa.toml`` on commit 46f45f0).
     - The first integrator's bench at the 60 C corners, and the same netlist with the summing switches' junction areas set to zero.
     - Each row keeps its own pitch. The offset at tt_60 is 0.68 mV, and 0.12 mV without those junctions. At 0.7 V and 2 kHz, a stretch mode, the leakage acts for 9/2 times longer and ff_60 gives 3.94 mV.
     - project:stretch:offset_low_voltage
   * - Narrow p fingers
     - A p finger of 1 um leaks more per um than a wide one. The plate switch folded into four fingers of 1 um leaked 4.26 nA at fs_60 against the 2.8 nA row.
     - The off_current rows on the extracted cells, and tests/off_current.sh, whose op deck now takes the devices finger by finger.
     - The plate switch's p device is two fingers of 3 um by 3 um, 2.30 nA at fs_60.
     - none

