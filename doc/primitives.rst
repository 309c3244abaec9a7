Primitives
==========

The first three TILSA primitives are the inverter, the transmission gate and the tap ring. Each is a Tcl procedure in namespace ``tilsa`` that Magic runs in batch mode. It checks its parameters, draws a new cell with every port labelled on metal, and returns the cell's name. The block sizes live once in design/sizes.tcl, which the generators and the xschem schematics both read, and LVS compares the two views.

Inverter
--------

The n finger and the p fingers are long-channel devices on single diffusion strips. The p fingers alternate source and drain, so the sources sit at both ends. A shorted dummy finger of the same size stands at each end of both rows on its own diffusion, with its gate and both contacts on the rail, and LVS drops it. The n row is inside a p+ tap ring and the p row inside an n-well ring with n+ taps. Sources reach their ring on local interconnect. The input runs on metal 1 and the output on metal 2 in the channel between the two rings, so that the vertical gate and drain wires can cross the rings, which carry metal 1 only on their rail side.

A channel longer than the models allow (20 um) is drawn as a chain of series devices on one diffusion strip, each with its own gate contact. Every p finger is then its own chain, and the schematic draws separate chains as well, because one chain with ``mult`` would join the inner nets of all fingers.

.. list-table:: Ports of ``inverter``
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - in
     - metal 1
     - Gate of every finger
   * - out
     - metal 2
     - Drain of every finger
   * - vdd
     - metal 1
     - Top side of the n-well ring, p sources and n-well
   * - vss
     - metal 1
     - Bottom side of the p+ tap ring, n sources and substrate

.. list-table:: Parameters of ``tilsa::inverter``
   :header-rows: 1

   * - Parameter
     - Block size
     - Accepted
   * - w
     - 0.6 um
     - 0.42 um to 100 um, on the 0.005 um grid
   * - l
     - 20 um
     - up to 20 um per series device, at least 0.15 um (n) and 0.35 um (p) per device, and 0.5 um per device with series devices
   * - pfingers
     - 3
     - 1 to 16
   * - series
     - 1
     - 1 to 8
   * - dummies
     - 1
     - 0 or 1
   * - nfet, pfet
     - the 1.8 V low-threshold devices
     - sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt only

The block size is one n finger and three p fingers of 0.6 um by 20 um. The plan's first size had four p fingers of 0.42 um and put the trip point at 0.559 V at fs_60, above its row. Between sf_0 and fs_60 the trip point spreads by 0.188 V to 0.200 V for every candidate below, nearly the row's whole width, so the n:p ratio must centre that spread on mid-rail. Three p fingers do that. At 0.42 um they would leave the gain-bandwidth at ss_0 and 0.7 V at 0.40 kHz, under its stretch floor, and 0.6 um fingers raise it to 0.81 kHz. The wider fingers also move both ends of the spread a few millivolts further inside the row. The inverter sizing study (the note "Inverter sizing") keeps this cell and builds each of the block's inverters from copies of it, four in I1 and one in each of I0, I2 and J1.

.. list-table:: Inverter candidates, from ``sh sizing/candidates.sh`` on commit 0331e5f (schematic netlists)
   :header-rows: 1

   * - Fingers
     - Trip point sf_0 (V)
     - Trip point fs_60 (V)
     - GBW ss_0 (kHz)
     - GBW ss_0, 0.7 V (kHz)
     - Current ff_60 (nA)
   * - 1 n, 4 p, 0.42 um
     - 0.3588
     - 0.5589
     - 5.149
     - 0.470
     - 30.98
   * - 1 n, 3 p, 0.42 um
     - 0.3528
     - 0.5472
     - 4.380
     - 0.400
     - 26.19
   * - 1 n, 3 p, 0.6 um
     - 0.3574
     - 0.5452
     - 8.422
     - 0.806
     - 37.80

Transmission gate
-----------------

``tilsa::switch`` draws the three switch cells of the block, ``summing_switch``, ``plate_switch`` and ``parking_switch``, each from its own size in design/sizes.tcl. One schematic, xschem/switch.sch, serves all three. xschem/netlist.sh exports it once for each cell with that cell's sizes and renames the subcircuit after the cell. The schematic gives each device its total width, because LVS merges the parallel fingers of the layout.

The n device sits in a p+ tap ring and the p device above it in an n-well ring. Each is folded into ``fingers`` parallel fingers of equal width. Both rows have their contact columns at the same positions, on one pitch set by the longer channel, so the shorter device gets longer source and drain diffusion. Each column runs straight up on metal 1 from the n row to the p row. The columns alternate between sides a and b, starting with a on the left, and the columns of each side join on a metal 2 bus in the channel between the rings. The gate contacts of each row are joined on metal 1. The n gates reach phi on a wire below the p+ tap ring and the p gates reach phi_bar on a wire above the n-well ring, so that each phase lies along an edge of the cell.

With ``dummies = 1`` an n and a p dummy with every column on b and their gates on the opposite phase cancel the channel charge that the main devices release into b. Each dummy is half its device. It has half as many fingers of the same width, or one finger of half the width when the device has one finger, so odd numbers of fingers above one take no dummies. With one finger, ``wn`` and ``wp`` must be at least 0.84 um, since no model covers a device narrower than 0.42 um. The dummies stand beside an a column of the device, on its right, or on its left when one finger ends the device in b on the right. A dummy finger of the inverter has a contact between its series devices, so that each of them is shorted to its rail.

When the switch opens, phi falls and phi_bar rises. Any difference between the capacitances from b to the two phases therefore puts charge on b, which is the summing node in the block. The fringe of the gates to b balances by construction, since a device gate has b on one side over the full width and a dummy gate has b on both sides over half the width. The wiring is drawn to add no difference. The route that brings phi to the p dummy and the route that brings phi_bar to the n dummy pass the dummy's two outer columns at the same distance. Both routes cross both buses, which run on past them to the ring, so that the a bus screens the p dummy from the b bus just as it screens the p device.

.. list-table:: Ports of the switch cells
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - a
     - metal 1
     - Side a, the driven side in the block
   * - b
     - metal 1
     - Side b, which gets the dummies
   * - phi
     - metal 1
     - n gate, high to conduct
   * - phi_bar
     - metal 1
     - p gate, low to conduct
   * - vdd
     - metal 1
     - Left side of the n-well ring
   * - vss
     - metal 1
     - Left side of the p+ tap ring

.. list-table:: Parameters of ``tilsa::switch``
   :header-rows: 1

   * - Parameter
     - summing_switch
     - plate_switch
     - parking_switch
     - Accepted
   * - wn
     - 8 um
     - 16 um
     - 4 um
     - fingers of 0.42 um to 100 um, on the 0.005 um grid
   * - ln
     - 0.5 um
     - 0.5 um
     - 0.5 um
     - 0.15 um to 20 um, on the 0.005 um grid
   * - wp
     - 1 um
     - 4 um
     - 1 um
     - fingers of 0.42 um to 100 um, on the 0.005 um grid
   * - lp
     - 2 um
     - 2 um
     - 2 um
     - 0.35 um to 20 um, on the 0.005 um grid
   * - fingers
     - 2
     - 4
     - 2
     - 1 to 16, and 1 or an even number with dummies
   * - dummies
     - 1
     - 0
     - 1
     - 0 or 1
   * - nfet, pfet
     - the 1.8 V low-threshold devices
     - the 1.8 V low-threshold devices
     - the 1.8 V low-threshold devices
     - sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt only

The block size is an n device of 48 um by 0.5 um and a p device of 4 um by 2 um, without dummies. Three rows set it. The off current with the supply across must stay under 2.8 nA at every corner, and the largest on-resistance over the input range under 3817 kohm at 0.9 V and under 17176 kohm at 0.7 V (a stretch row).

The p device sets the off current, and it leaks most at fs_60, not at ff_60. Its channel must therefore be 2 um long, since at 1.5 um it leaks 3.08 nA at fs_60. The n device adds about 0.15 nA for each 16 um of width at ff_60 and 0.03 nA at fs_60, so its width can carry the on-resistance at ss_0 and 0.7 V. That peak lies near 0.42 V, where both devices are weak. A 1 um n channel gives the same peak as a 0.5 um one (15.7 Mohm against 15.6 Mohm) and 0.19 nA less off current at ff_60, but twice the n gate area.

The first size (2 um by 0.15 um and 2 um by 0.35 um) leaks 188 nA at ff_60 and 425 nA at fs_60. In the block, 14 switches sit off with a rail on one side at any time, so that size alone would draw more than six times the 400 nA of the supply row. The gate area of the new size, 32 um2, costs about 2.2 nA of supply current for each switch by hand, since 0.27 pF of gate is charged to 0.9 V once a cycle at 9 kHz. The block's supply budget must count that beside the off current.

.. list-table:: Switch candidates, from ``sh sizing/candidates.sh`` on commit 0331e5f (schematic netlists)
   :header-rows: 1

   * - n device (um)
     - p device (um)
     - Off current ff_60 (nA)
     - Off current fs_60 (nA)
     - Largest R_on ss_0 (kohm)
     - Largest R_on sf_0 (kohm)
     - Largest R_on ss_0, 0.7 V (kohm)
   * - 2 by 0.15
     - 2 by 0.35
     - 187.6
     - 424.9
     - 2301
     - 996
     - 21900
   * - 4 by 1
     - 4 by 1
     - 1.745
     - 6.469
     - 3761
     - 3780
     - 39938
   * - 24 by 1
     - 6 by 1
     - 1.857
     - 6.987
     - 1409
     - 1450
     - 14600
   * - 48 by 0.5
     - 4 by 1.5
     - 1.205
     - 3.075
     - 1556
     - 1431
     - 14582
   * - 32 by 0.5
     - 4 by 2
     - 0.856
     - 2.246
     - 2038
     - 1856
     - 18787
   * - 48 by 0.5
     - 4 by 2
     - 1.006
     - 2.279
     - 1729
     - 1578
     - 15570
   * - 64 by 0.5
     - 4 by 2
     - 1.156
     - 2.312
     - 1542
     - 1407
     - 13646
   * - 48 by 1
     - 4 by 2
     - 0.822
     - 2.245
     - 1713
     - 1721
     - 15715

The study runs each candidate's exported schematic through the project's benches with the kit's combined models. It picks nothing and gates nothing, and it has no tests of its own.

Tap ring
--------

``tilsa::guard_ring`` draws a ring of width ``width`` (0.41 um, at least a tap contact's) outside a box given in um. Kind ``p`` is p+ tap on the substrate. Kind ``n`` is n+ tap in an n-well that also covers the box. Its port ``tap`` is on metal 1 along the bottom side. The inverter and the switch paint the same ring into their own cells through ``tilsa::ring_paint``.

Rows
----

The rows are the project's own, in the configuration of the primitives. They hold at the six corners of the specification and at the skewed corners sf and fs at 0 C and 60 C, which the plan adds as crossings. The stretch rows of the low-voltage mode (VDD 0.7 V, f_ck 2 kHz) are printed in every run at ss_0 and ff_60 and gate nothing. The inverter's current and gain-bandwidth bars come from the sizing study. The other inverter rows were set for the plan's first size and catch a broken cell.

Every simulation of the project, the sizing study's included, uses the models that signoff's decks include, which are the kit's combined set.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Reason
   * - trip_point
     - inverter.trip_v
     - 0.35 V to 0.55 V
     - The virtual ground stays within 0.1 V of mid-rail, so the integrator outputs keep their 0.225 V swing either side.
   * - gain
     - inverter.a0_db
     - at least 40 dB
     - Floor of the first-look figures (45 dB to 47 dB).
   * - current
     - inverter.idd_na
     - at most 45 nA
     - At ff_60 the block's 400 nA less the off switches at their row, the switch gates, the kit cells and the reference charge leaves 320.9 nA for seven copies of the cell, 45.8 nA each.
   * - gain_bandwidth
     - inverter.gbp_khz
     - at least 6.6 kHz
     - I1 keeps 3 dB of SINAD margin at ss_0 from a gm of 166.3 nS, which four copies share at 41.6 nS each, 6.62 kHz into 1 pF.
   * - on_resistance
     - switch.ron_kohm
     - at most 3817 kohm
     - One C_S piece (150 fF) settles to 2^-14 (9.70 time constants) within a tenth of half a 9 kHz period, 5.556 us.
   * - on_resistance_range
     - switch.ron_max_kohm
     - at most 3817 kohm
     - The same settling over the modulator's input range, VDD/6 to 5 VDD/6.
   * - off_current
     - switch.ioff_na
     - at most 2.8 nA
     - Set with the first budget, in which four inverter rows of 80 nA took 320 nA of the block's 400 nA at ff_60 and half the rest, 40 nA, went to the 14 switches that sit off with a rail on one side at any time. These are one switch of each C_S piece, of each half of C_S1 and of C_S2, and the comparator's six switches, counted whole until the comparator is designed. 40 nA / 14 = 2.86 nA.
   * - on_resistance_low_voltage (stretch)
     - switch.ron_kohm
     - at most 17176 kohm
     - The 3817 kohm limit times 9/2, because the 2 kHz phases are 9/2 times longer.
   * - on_resistance_range_low_voltage (stretch)
     - switch.ron_max_kohm
     - at most 17176 kohm
     - As above, over the input range.
   * - gain_bandwidth_low_voltage (stretch)
     - inverter.gbp_khz
     - at least 1.47 kHz
     - The 6.6 kHz floor times 2/9, rounded up.

The inverter bench finds the trip point by a coarse and a fine DC sweep and sets the input source from that vector. It then reads the current from the operating point, the gain at 1 mHz and the unity-gain frequency from an AC sweep with 1 pF on the output. The switch bench holds 1 mV across the closed gate, once at mid-rail and once swept over the input range, and takes the largest on-resistance of the sweep. It then opens the gate, puts the supply on side a and ground on side b and the other way round, reads the current where it leaves the switch on the low side, and prints the larger of the two.

Results
-------

Figures of run 1, ``signoff run signoff/tilsa.toml`` on commit 2e090ef, on the extracted netlists (capacitance only), at VDD = 0.9 V. The run ended in SIGNOFF PASS with DRC and LVS clean. The inverter measures 1029 um2 with 87 fF of wiring, and the switch 291 um2 with 17 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point (V)
     - Gain (dB)
     - Current (nA)
     - GBW into 1 pF (kHz)
     - R_on mid-rail (kohm)
     - R_on largest (kohm)
     - Off current (nA)
   * - tt_0
     - 0.4379
     - 45.35
     - 4.162
     - 28.18
     - 64.48
     - 477.4
     - 0.00731
   * - tt_60
     - 0.4678
     - 46.71
     - 17.26
     - 82.81
     - 15.93
     - 100.1
     - 0.312
   * - ss_0
     - 0.4137
     - 44.56
     - 1.126
     - 8.38
     - 135.8
     - 1730
     - 0.00356
   * - ss_60
     - 0.4450
     - 46.34
     - 6.613
     - 37.47
     - 28.58
     - 225.1
     - 0.135
   * - ff_0
     - 0.4614
     - 46.13
     - 13.07
     - 75.17
     - 31.16
     - 161.7
     - 0.0233
   * - ff_60
     - 0.4884
     - 46.26
     - 37.8
     - 148.1
     - 9.105
     - 56.99
     - 1.01

The current spreads 34 times between ss_0 and ff_60. The sizing study sets how many copies of the cell each inverter needs from these two ends, the gain-bandwidth at ss_0 and the current at ff_60.

Crossings
---------

The plan runs each block's shortest bench once at the crossings that the ranges allow. For these two cells they are the skewed corners, which run 1 holds as corners of the configuration, and ss_0 and ff_60 at 0.7 V. The 0.7 V figures come from run 2, ``signoff sim signoff/tilsa.toml inverter --corner ss_0 --at vdd=0.7`` and the same for ff_60 and for the switch bench, on the extracted netlists of commit 2e090ef. The crossings of the MIM corners with the transistor corners do not apply, since neither cell has a capacitor. The trip-point row is for 0.9 V, so its figures at 0.7 V are shown but not judged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point (V)
     - Gain (dB)
     - Current (nA)
     - GBW into 1 pF (kHz)
     - R_on mid-rail (kohm)
     - R_on largest (kohm)
     - Off current (nA)
     - Run
   * - sf_0
     - 0.3574
     - 44.26
     - 1.146
     - 8.585
     - 23.87
     - 1575
     - 0.0175
     - 1
   * - sf_60
     - 0.3883
     - 46.16
     - 6.829
     - 39.27
     - 7.597
     - 206.8
     - 0.579
     - 1
   * - fs_0
     - 0.5190
     - 46.00
     - 13.06
     - 72.95
     - 127.1
     - 169.3
     - 0.0656
     - 1
   * - fs_60
     - 0.5452
     - 44.94
     - 36.24
     - 137.8
     - 29.09
     - 60.86
     - 2.28
     - 1
   * - ss_0, 0.7 V
     - 0.3284
     - 43.45
     - 0.0934
     - 0.8024
     - 1963
     - 15580
     - 0.00316
     - 2
   * - ff_60, 0.7 V
     - 0.4065
     - 44.79
     - 8.974
     - 48.88
     - 62.10
     - 153.5
     - 0.958
     - 2

Every row holds at the skewed corners. The trip point comes within 4.8 mV of its upper limit at fs_60 and 7.4 mV of its lower limit at sf_0. At 0.7 V the switch's largest on-resistance is 15.6 Mohm at ss_0, under the 17.2 Mohm stretch limit, and the inverter's gain-bandwidth 0.80 kHz. That cleared the stretch floor of run 1, 0.445 kHz, but not the 1.47 kHz that the sizing study's bar gives, and signoff/pending lists the miss.

Second source
-------------

The gain-bandwidth was compared with gm/(2 pi 1 pF), with gm the sum of both devices' gm at the trip point from the operating point of the schematic netlist. The gain was compared with the slope of the fine DC sweep at the trip point. Both were run with ngspice on the exported schematic netlist of the plan's first size (four p fingers of 0.42 um), on commit dcecead, without wiring capacitance.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm (nS)
     - gm/(2 pi 1 pF) (kHz)
     - Bench GBW (kHz)
     - DC slope (dB)
     - Bench gain (dB)
   * - tt_0
     - 129.6
     - 20.63
     - 20.61
     - 45.86
     - 45.86
   * - ss_0
     - 32.40
     - 5.157
     - 5.149
     - 44.91
     - 44.91
   * - ff_60
     - 759.3
     - 120.9
     - 120.8
     - 46.62
     - 46.62

For the block size, tests/gain_bandwidth.sh repeats the gain-bandwidth comparison at ss_0 on every ``make unit``. It holds the output at the bench's trip point, steps the input 1 mV either side, and takes gm from the change of the output current. On commit f23114b, gm/(2 pi 1 pF) is 8.434 kHz and the bench gives 8.422 kHz. The test fails when the two differ by more than 25 %.

The off current is compared on every ``make unit`` by tests/off_current.sh. It builds an op deck of the schematic's two devices at ff_60, both off with 0.9 V across, and sums their currents. It then runs the switch bench on the schematic netlist at ff_60 with ``signoff sim`` and fails when the two differ by more than 25 %. On commit 2e090ef the op deck gives 1.006 nA and the bench 1.010 nA.

Tests
-----

tests/generators.tcl runs each case of tests/cases/generator_parameters.tcl in Magic. Every limit of the tables above has a case just inside and one just past it, and the cases also cover unknown and wrong-kind device names (the made-up kit name nokit), garbled values, unknown keys and a parameter list of odd length. A refused case must be refused by the generator's own check, name the parameter, and leave no cell behind. tests/netlist.sh edits a copy of the sizes and checks that the schematic export follows a changed size and a change of series devices, and refuses a missing key, a device name that does not match the kit symbol, a garbled number and an illegal series count.

tests/switch_bench.sh runs the switch bench with stand-in cells of known off current. One leaks 12 nA with side a high and 9 nA with side b high, the other the reverse, and the bench must print 12 nA for both. A cell without its phi_bar port and a missing cell must make the run fail without a figure.

Variant build
-------------

The block sizes leave out two options, series devices and the switch's dummies. signoff/variants.toml signs both off with the same corners, benches and rows, on cells drawn from the sizes in tests/cases/variant_sizes.tcl: an inverter of two 20 um devices in series per finger (l = 40 um, the block size's three p fingers of 0.6 um), and the block-size switch with dummies of half width, 24 um and 2 um. ``make`` builds this variant into build/variants beside the block-size cells.

Figures of ``signoff run signoff/variants.toml`` on commit 2e090ef, ending in SIGNOFF PASS with DRC and LVS clean. The inverter measures 2021 um2 and the switch 594 um2. The skewed corners hold every row as well, with the trip point between 0.3589 V at sf_0 and 0.5459 V at fs_60.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point (V)
     - Gain (dB)
     - Current (nA)
     - GBW into 1 pF (kHz)
     - R_on mid-rail (kohm)
     - R_on largest (kohm)
     - Off current (nA)
   * - tt_0
     - 0.4390
     - 49.69
     - 2.221
     - 14.48
     - 64.48
     - 477.4
     - 0.00911
   * - tt_60
     - 0.4684
     - 50.39
     - 8.657
     - 39.7
     - 15.93
     - 100.1
     - 0.314
   * - ss_0
     - 0.4154
     - 49.50
     - 0.6227
     - 4.563
     - 135.8
     - 1730
     - 0.00536
   * - ss_60
     - 0.4459
     - 50.28
     - 3.453
     - 18.68
     - 28.58
     - 225.1
     - 0.137
   * - ff_0
     - 0.4618
     - 49.97
     - 6.654
     - 36.68
     - 31.16
     - 161.7
     - 0.0251
   * - ff_60
     - 0.4890
     - 49.96
     - 18.47
     - 69.93
     - 9.105
     - 56.99
     - 1.01

Doubling the channel halves the current and the gain-bandwidth and adds 3.7 dB to 4.9 dB of gain. It also takes the gain-bandwidth at ss_0 and 0.7 V to 0.443 kHz. Against the bars that the sizing study set later, the variant's 4.56 kHz at ss_0 misses the 6.6 kHz gain-bandwidth row (``signoff run signoff/variants.toml`` on commit dcf5322, SIGNOFF OPEN). The block does not use this variant, and signoff/pending lists the miss. The dummies leave the switch's on-resistance unchanged and add 2 pA of off current at fs_60.

Open items
----------

The switch has no bench for the charge it injects yet, so the dummies' width is not chosen by their purpose, and the block size leaves them out. The comparator, the MOS capacitor, the cap array and the shielded route are not drawn yet. Each has its row in signoff/pending.
