Inverter sizing
===============

Every inverter of the block is built from copies of one drawn cell, the ``inverter`` primitive at its block size in design/sizes.tcl: one n finger and three p fingers of 0.6 um by 20 um, nfet_01v8_lvt and pfet_01v8_lvt. The copies of an inverter are wired in parallel as separate instances. The study decides how many copies each inverter gets. Settling of the first integrator at ss_0 asks for current, and the specification's supply_current row at ff_60 limits it.

.. list-table:: Decision, in design/sizes.tcl (``inverters``)
   :header-rows: 1

   * - Inverter
     - Copies
     - Reason
   * - I1
     - 4
     - SINAD with the FIR keeps 3 dB of margin over the specification's sinad row at ss_0, from the smallest size of the section "Settling" rounded up
   * - I0, I2, J1
     - 1 each
     - Same drawn cell as I1, so the trip points match to first order. One copy of I2 costs under 0.3 dB of SINAD at ss_0

I1's four copies amount to 2.4 um of n channel and 7.2 um of p channel at L = 20 um, a W/L of 0.12 on the n side and 0.36 on the p side, and every other inverter to a quarter of that. The SINAD that the model gives with these copies at every corner, the block's supply current at ff_60 and the short-channel fault's catch condition are in the sections below. Every figure in this note comes from ``make sizing`` on commit dcf5322 unless a table names another run.

Running the study
-----------------

``make sizing`` runs four steps into build/sizing and writes build/sizing/inverter.json. It needs the extracted inverter of ``signoff run signoff/tilsa.toml``, so ``make test`` runs it after signoff. Every ngspice run uses one thread, the kit's combined models and a folder of its own. The corners, with their process, temperature and supply, are those of signoff/primitives_spec.toml. The supply, the clock, the SINAD floor and the supply-current limit are read from signoff/dsm.limits.toml, and the capacitor counts and copies from design/sizes.tcl.

.. list-table::
   :header-rows: 1

   * - Step
     - Does
   * - ``tclsh sizing/inverter.tcl``
     - At every corner, finds the cell's trip point with the search of benches/trip_point.sp, which the inverter bench includes too, and takes the current, gm, g_ds and the input and output capacitance there. It writes the large-signal transfer, the current the cell draws from its held output against the input error, from a DC sweep in 0.5 mV steps.
   * - ``tclsh sizing/budget.tcl``
     - At ff_60, takes the leakage of every kit cell at each static state, each switch role's off current and gate charge, the comparator's supply current from its bench, and the cell's current with L cut to 5 um
   * - ``python -m model.settling``
     - Computes the first integrator's load and feedback factor, runs the charge model with the transfer, finds the smallest I1 that keeps the SINAD margin, and runs the chosen copies at every corner
   * - ``tclsh sizing/report.tcl``
     - Picks the worst corners, sums the budget and states the catch condition

The first integrator's load follows from the capacitors and the cell's own capacitance, and the charge model's ``Block.closed_loop`` computes it. In phase 1 I1 drives C_S1 and C_F in series with C_A and its own input, with a feedback factor of C_F/(C_F + C_A + C_in). In phase 2 it drives C_F in series with C_S and C_A. Phase 1 is the slower phase at every corner, with 2.04 pF and a feedback factor of 0.653 for one copy at ss_0, so the gain-bandwidth below is gm over 2 pi times that load.

The cell across the corners
---------------------------

One copy of the extracted cell, in the form of Table 1 of "Ultralow-Power Inverter-Based Delta-Sigma Modulator for Wearable Applications". The gain-bandwidth is into the first integrator's phase 1 load, which grows to 2.07 pF at fs_60, and the last column gives I1's four copies, whose load grows with their input capacitance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point (V)
     - A_0 (dB)
     - gm/I_D (1/V)
     - I_DD (nA)
     - GBP (kHz)
     - I1 GBP (kHz)
   * - tt_0
     - 0.4379
     - 45.3
     - 42.8
     - 4.162
     - 13.87
     - 50.3
   * - tt_60
     - 0.4678
     - 46.7
     - 30.3
     - 17.26
     - 40.45
     - 144.5
   * - ss_0
     - 0.4137
     - 44.6
     - 47.0
     - 1.126
     - 4.138
     - 15.10
   * - ss_60
     - 0.4450
     - 46.3
     - 35.8
     - 6.613
     - 18.40
     - 66.4
   * - ff_0
     - 0.4614
     - 46.1
     - 36.3
     - 13.07
     - 36.81
     - 132.2
   * - ff_60
     - 0.4884
     - 46.3
     - 24.7
     - 37.80
     - 71.90
     - 254.0
   * - sf_0
     - 0.3574
     - 44.3
     - 47.4
     - 1.146
     - 4.240
     - 15.48
   * - sf_60
     - 0.3883
     - 46.2
     - 36.3
     - 6.829
     - 19.29
     - 69.7
   * - fs_0
     - 0.5190
     - 46.0
     - 35.3
     - 13.06
     - 35.68
     - 127.8
   * - fs_60
     - 0.5452
     - 44.9
     - 24.0
     - 36.24
     - 66.82
     - 235.4

The paper's inverters give 37 kHz into 0.6 pF at their slow corner. Ours give about a ninth of that at ss_0 into more than three times the load, because the block's current at ff_60 is capped and the cell's current spreads 34 times between ss_0 and ff_60. gm/I_D is above 1/(n U_T) of one device because the n and p devices carry the same current and their gm add.

Settling
--------

The charge model (the note "Behavioural model") settles I1 and I2 along the cell's transfer at ss_0, scaled by the number of copies, with the input and output capacitance scaled alike. Beside it the same loop runs with a single pole of the same gm. I2 stays one copy. J1's input loads I2's output, and the kT/C noise of the first integrator at 273 K is drawn with seed 1. Every record has 8192 cycles after 256 cycles of start-up, with a 0.3 V tone at bin 3, as in the sinad bench.

.. list-table:: SINAD at ss_0 against I1's copies
   :header-rows: 1

   * - I1 copies
     - GBP (kHz)
     - Time constants, I1 phase 1 / phase 2
     - FIR, transfer (dB)
     - FIR, single pole (dB)
     - FIR-less, transfer (dB)
     - FIR-less, single pole (dB)
   * - 0.5
     - 2.10
     - 0.49 / 2.13
     - 41.7
     - 86.6
     - 37.3
     - 81.5
   * - 1
     - 4.14
     - 0.95 / 3.74
     - 51.7
     - 88.5
     - 48.6
     - 86.6
   * - 1.5
     - 6.10
     - 1.38 / 5.00
     - 58.1
     - 89.5
     - 55.9
     - 87.3
   * - 2
     - 8.01
     - 1.80 / 6.02
     - 62.9
     - 89.3
     - 61.3
     - 89.6
   * - 3
     - 11.65
     - 2.57 / 7.55
     - 70.2
     - 87.1
     - 69.3
     - 87.8
   * - 4
     - 15.10
     - 3.26 / 8.64
     - 76.0
     - 87.2
     - 75.4
     - 90.1
   * - 6
     - 21.50
     - 4.48 / 10.08
     - 82.0
     - 86.8
     - 82.8
     - 89.9
   * - 8
     - 27.36
     - 5.50 / 10.98
     - 82.6
     - 88.4
     - 83.9
     - 90.8

I2 gets 8.77 time constants in phase 1 and 2.84 in phase 2 throughout. With I2 scaled like I1, SINAD changes by under 0.3 dB up to four copies.

The smallest gain-bandwidth at which SINAD with the FIR keeps 3 dB of margin (71 dB) is 12.14 kHz, at 3.14 copies, found by bisection between 3 and 4 copies. There the transfer gives 71.1 dB with the FIR and 70.2 dB without it, and the single pole 87.7 dB. The single pole thus leaves SINAD near its ideal value at any speed, while the transfer loses 37 dB at one copy. This is finding M1 of the note "Design review findings", now measured on the cell. We take four copies, the next whole number, which gives 5 dB of margin over 71 dB at ss_0.

Phase 1 is the slower phase, with a quarter to a half of phase 2's time constants. At its start the two halves of C_S1 leave vdd and vss for the I1 output, and their charge kicks the output by an amount that follows V_s1. I1's input error at the end of phase 1 stays on C_A and is subtracted in the next phase 2, so an error left then reaches the input unshaped, and its nonlinear part folds the shaped quantization noise into the band. The FIR shrinks the steps of phase 2 but not that kick. This is why the FIR gains only 0.6 dB to 4.4 dB in the table, against the 8 dB that the paper reports at its slow corner.

.. list-table:: The chosen copies at every corner, model
   :header-rows: 1

   * - Corner
     - tt_0
     - tt_60
     - ss_0
     - ss_60
     - ff_0
     - ff_60
     - sf_0
     - sf_60
     - fs_0
     - fs_60
   * - FIR (dB)
     - 88.8
     - 88.9
     - 76.0
     - 87.5
     - 88.5
     - 87.9
     - 76.7
     - 88.5
     - 88.0
     - 87.3
   * - FIR-less (dB)
     - 87.8
     - 88.1
     - 75.4
     - 90.0
     - 89.9
     - 89.2
     - 76.2
     - 88.5
     - 89.1
     - 88.1

The scatter of a single record's SINAD, given in the note "Behavioural model", covers the differences between the FIR and FIR-less loops at the corners where both are near 88 dB.

Current budget at ff_60
-----------------------

Each branch that draws from vdd is counted at ff_60. The counts are in sizing/branches.txt, with the switches by role. The comparator is one branch, measured whole by its own bench. The counts of the clock generator are estimates until that block is designed.

.. list-table:: Budget at ff_60, from ``make sizing`` in .ci/run on commit 7c12560
   :header-rows: 1

   * - Branch
     - Count
     - Each (nA)
     - Total (nA)
   * - Inverter copies at their trip point (I0 1, I1 4, I2 1)
     - 6
     - 37.80
     - 226.79
   * - Comparator with J1, over a cycle with its input at its threshold
     - 1
     - 39.06
     - 39.06
   * - Summing-node switches off with a rail on one side, at the worst direction
     - 1
     - 0.592
     - 0.59
   * - Plate switches off with a rail on one side, at the worst direction
     - 7
     - 0.739
     - 5.17
   * - Summing-node switch gates, charged once a cycle at 9 kHz
     - 5
     - 0.328
     - 1.64
   * - Plate switch gates
     - 14
     - 0.833
     - 11.66
   * - Parking switch gates
     - 4
     - 0.121
     - 0.49
   * - Kit cells (dlxtp_1 1, dfxtp_1 3, buf_1 8, nor2_1 2, inv_1 4), largest leakage over their static states
     - 18
     - 0.003 to 0.032
     - 0.18
   * - Charge of the DAC taps and of C_S1's and C_S2's reference halves, by hand
     - 1
     - 2.79
     - 2.79
   * - Total
     -
     -
     - 288.37

The comparator's figure is the supply current that its bench prints at ff_60, averaged over one cycle with the input held at the threshold, plus the charge that its phase input takes on its rising edge, which the clock generator draws from vdd. The budget step runs the bench on the study's own netlists and capacitor counts. J1 sits at its trip point throughout the cycle, so the figure holds J1, and the inverter row counts I0, I1 and I2 only. J1 alone draws 37.80 nA at its trip point in the same netlists, so the rest of the comparator adds 1.26 nA, of which the phase input takes 0.02 nA (2.64 fC a cycle). The comparator replaces the estimate of J1 at its trip point, six plate switches and two inv_1 as its latch, which came to 47.24 nA.

A switch off for one phase only counts as half a switch, so C_S1's two V_s1 switches make one summing-node switch off and its two rail switches one plate switch off. The parking switches never sit off with a rail across. The gate charge of each role is the largest of three transients with both sides of the switch held at ground, mid-rail and vdd. It is 36.4 fC a cycle for the summing-node switch and 13.5 fC for the parking switch, both at ground, where the n channel is fully inverted, and 92.6 fC for the plate switch at vdd, where its p channel of 18 um2 is. The schematic gives each device its fingers, so these figures see the finger widths of the layout, and the off currents agree with the extracted cells' benches within 1 %. The reference charge is VDD/4 times (C_S + C_S1 + 2 C_S2) a cycle at mid-scale: a C_S piece whose tap is high recharges by about VDD/2, a C_S1 vdd half by VDD/2, and each C_S2 half by VDD when the bit takes it to the other rail, each half the time.

The margin under the supply_current row must also hold the clock generator's switching and whatever extraction adds to the switches and the comparator, neither of which is counted yet. The switches' off-current rows, the inverter's current row and the comparator's current row in signoff/primitives_spec.toml carry this budget into sign-off.

Short-channel fault
-------------------

The fault inverter_short_channel cuts I1's L from 20 um to 5 um at the same W. One copy then draws 152.13 nA at ff_60, 4.02 times the cell's current in the budget table, close to the ratio of 4.1 that the catch condition of finding O5 takes. I_rest is every row of the budget table but I1, so it holds J1 within the comparator's figure. With four copies, from the run of the budget table:

.. code-block:: text

   I1 + I_rest         = 151.19 + 137.17 = 288.37 nA   (111.63 nA under 400 nA)
   I1_short + I_rest   = 608.53 + 137.17 = 745.70 nA   (345.70 nA past 400 nA)
   4.1 I1 + I_rest     = 619.90 + 137.17 = 757.07 nA

Both conditions hold with wide margin, so the fault can be caught by the supply row. I1 is four copies of the cell that I0, I2 and J1 share, so the patch must change a length of I1 alone. The top-level generator must give I1 that key, and signoff/pending keeps the fault open until then.

Trip-point matching
-------------------

All inverters are copies of one drawn cell, so their trip points match to first order, and only mismatch separates them. The alternative for I0, I2 and J1 would be the variant of two 20 um devices in series (L = 40 um), which draws half the current for more gain (the note "Primitives"). Its trip point sits 0.32 mV to 1.67 mV above the block cell's at the ten corners (``tclsh sizing/inverter.tcl`` with ``-sizes tests/cases/variant_sizes.tcl`` against the schematic cell, commit dcf5322). Used for I0 and I2, that offset would move the centre of V_s1 by up to 1.5 x 1.67 = 2.5 mV, and the two copies would save one cell's current at ff_60 between them. It would also halve I2's gm and double its input capacitance, which the settling table does not cover, so we keep one cell for all. The saving remains a lever if the budget tightens.

Second sources
--------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Second source
     - Agreement
   * - gm at the trip point
     - slope of the DC transfer at zero error
     - within 0.13 % at every corner. ``tclsh sizing/inverter.tcl`` fails at a corner past 5 %
   * - Switch gate charge
     - Cox W_n L_n VDD with Cox = 8.5 fF/um2, for the n gate of each role with both sides at ground
     - 22.8, 42.9 and 10.5 fC against 30.6, 61.2 and 15.3 fC for the summing-node, plate and parking switches (``make sizing`` on commit 3e050e6). The script fails outside a factor of 2
   * - Reference charge
     - the canned budget of tests/sizing_report.tcl against the sum by hand
     - within 1e-5
   * - Extracted against schematic cell
     - the study on the schematic netlist (``tclsh sizing/inverter.tcl -corners "ss_0 ff_60"`` and ``python -m model.settling`` on it, commit dcf5322)
     - The schematic cell needs 2.96 copies (11.75 kHz) and gives 77.3 dB with four, against 3.14 copies and 76.0 dB. Extraction adds 24 fF of wiring to the 122 fF input

Tests
-----

tests/sizing.tcl, tests/sizing_budget.tcl and tests/sizing_report.tcl run on every ``make unit``, and tests/model/test_settling.py and tests/model/test_design.py with the model's tests. They refuse ngspice logs with a missing, repeated or garbled figure, transfer files that are garbled, short, of one column or not rising, figure files with a garbled line or a repeated key, a sizes file without a capacitor or with no copy of I1, and specification files with a garbled or repeated corner, a corner without its supply, a missing clock or SINAD row, or corners at two supplies. A bench deck must set its supply once. The budget refuses a switch count without a role, a role counted but not measured, a role measured but not counted, a missing off current, a count of a branch that it does not measure, and a comparator counted but not measured or measured but not counted. It refuses a comparator log whose current is missing, garbled, zero or negative, and a comparator bench that does not include the capacitor counts once. The report refuses J1 of more than one copy, since the comparator's figure holds one. The sum is checked with unequal figures for the roles, the inverter and the comparator, and without a row for J1. Worst corners and the slower phase are picked right with unequal values in both orders. The budget 10 pA past and under 400 nA, the catch condition 10 pA either side, the gate-charge comparison at 2.01 and 1/2.01, the gm comparison at 1.049 and 1.051 and a SINAD of 70.99 dB against 71 dB each give their verdict.

Open items
----------

- The low-voltage mode is not studied. Scaled by the 9/2 longer phases, four copies of I1 need 1.47 kHz into 1 pF from each copy at ss_0 and 0.7 V, and the cell gives 0.80 kHz there. signoff/pending lists the stretch row.
- The variant of two series devices misses the tightened gain-bandwidth row. The block does not use it, and signoff/pending lists the row.
- The model runs without the non-overlap gap, because the clock generator is not designed yet. The comparison of the model with the schematic-level transient at ss_0, which finding M1 asks for, waits for dsm's schematic (project:model_comparison).
- The counts of the clock generator's cells are estimates. The supply bench will measure the block as a whole (dsm:spec:supply_current).
