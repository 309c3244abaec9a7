Primitives
==========

The TILSA primitives are the inverter, the transmission gate, the tap ring, the cap array, the comparator, the MOS capacitor and the shielded route. Each is a Tcl procedure in namespace ``tilsa`` that Magic runs in batch mode. It checks its parameters, draws a new cell with every port labelled on metal, and returns the cell's name. The block sizes live once in design/sizes.tcl, which the generators and the xschem schematics both read, and LVS compares the two views. The block that they serve, ``dsm``, is described in the note "Modulator" (doc/dsm.rst).

Inverter
--------

The n finger and the p fingers are long-channel devices on single diffusion strips. The p fingers alternate source and drain, so the sources sit at both ends. A shorted dummy finger of the same size stands at each end of both rows on its own diffusion, with its gate and both contacts on the rail, and LVS drops it. The n row is inside a p+ tap ring and the p row inside an n-well ring with n+ taps. Sources reach their ring on local interconnect. The input runs on metal 1 and the output on metal 2 in the channel between the two rings, so that the vertical gate and drain wires can cross the rings, which carry metal 1 only on their rail side.

A channel longer than the models allow (20 um) is drawn as a chain of series devices on one diffusion strip, each with its own gate contact. A dummy finger then has a contact between its series devices, so that each of them is shorted to its rail. Every p finger is then its own chain, and the schematic draws separate chains as well, because one chain with ``mult`` would join the inner nets of all fingers.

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

Between sf_0 and fs_60 the trip point spreads by 0.188 V to 0.200 V for every candidate below, nearly the whole width of the trip_point row, so the n:p ratio must centre that spread on mid-rail. The first size, four p fingers of 0.42 um, leaves the row at fs_60 (finding C1 in the note "Design review findings", doc/design_review.rst). Three p fingers centre the spread. At 0.42 um they lower the gain-bandwidth at ss_0 and 0.7 V, and fingers of 0.6 um double it. The wider fingers also move both ends of the spread a few millivolts further inside the row. The note "Inverter sizing" (doc/sizing.rst) keeps this cell and sets how many copies of it each of the block's inverters gets.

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

``tilsa::transmission_gate`` draws the three switch cells of the block, ``summing_switch``, ``plate_switch`` and ``parking_switch``, each from its own size in design/sizes.tcl. One schematic, xschem/transmission_gate.sch, serves all three. xschem/netlist.sh exports it once for each cell with that cell's sizes and renames the subcircuit after the cell. The schematic gives each device its fingers through ``mult``, so that a simulation of the schematic sees the finger width, and LVS merges the parallel fingers of the layout.

The n device sits in a p+ tap ring and the p device above it in an n-well ring. Each is folded into ``fingers`` parallel fingers of equal width, and each row keeps its own channel's pitch. The contact columns climb on metal 1 from the n row to the p row, with one jog each where the two pitches differ, ordered so that no jog crosses another column. The columns alternate between sides a and b, starting with a on the left, and the columns of each side join on a metal 2 bus in the channel between the rings. The gate contacts of each row are joined on metal 1. The n gates reach phi on a wire below the p+ tap ring and the p gates reach phi_bar on a wire above the n-well ring, so that each phase lies along an edge of the cell.

With ``dummies = 1`` an n and a p dummy with every column on b and their gates on the opposite phase cancel the channel charge that the main devices release into b. Each dummy is half its device. It has half as many fingers of the same width, or one finger of half the width when the device has one finger, so odd numbers of fingers above one take no dummies. With one finger, ``wn`` and ``wp`` must be at least 0.84 um, since no model covers a device narrower than 0.42 um. The dummies stand beside an a column of the device, on its right, or on its left when one finger ends the device in b on the right. Each dummy row keeps its own pitch too, the narrower centred under the wider.

When the switch opens, phi falls and phi_bar rises. Any difference between the capacitances from b to the two phases therefore puts charge on b, which is the summing node in the block. The fringe of the gates to b balances by construction, since a device gate has b on one side over the full width and a dummy gate has b on both sides over half the width. The wiring is drawn to add no difference. The route that brings phi to the p dummy and the route that brings phi_bar to the n dummy pass the dummy's outer columns at the same distance. Both routes cross both buses, which run on past them to the ring, so that the a bus screens the p dummy from the b bus just as it screens the p device. In the extracted ``summing_switch`` b couples 0.562 fF to phi and 0.564 fF to phi_bar (``signoff extract signoff/tilsa.toml summing_switch`` on commit 3e050e6).

The n and p rows keep their own pitches because the diffusion on the summing nodes leaks into them through its junctions, most at 60 C. With both rows on the p device's pitch, the n diffusion on the summing switches' nodes would be about three times larger, and the first integrator's offset at tt_60 would rise to the figure of the row "Junction leakage" in the note "Design review findings".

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

.. list-table:: Parameters of ``tilsa::transmission_gate``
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
     - 6 um
     - 1 um
     - fingers of 0.42 um to 100 um, on the 0.005 um grid
   * - lp
     - 2 um
     - 3 um
     - 2 um
     - 0.35 um to 20 um, on the 0.005 um grid
   * - fingers
     - 2
     - 2
     - 2
     - 1 to 16, and 1 or an even number with dummies
   * - dummies
     - 1
     - 0
     - 0
     - 0 or 1
   * - nfet, pfet
     - the 1.8 V low-threshold devices
     - the 1.8 V low-threshold devices
     - the 1.8 V low-threshold devices
     - sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt only

Switches by role
~~~~~~~~~~~~~~~~

The block's switches have different jobs, so each role has a size of its own.

.. list-table::
   :header-rows: 1

   * - Cell
     - Switches
     - Sized for
   * - summing_switch
     - node A to V_R (S_AR), C_F to v_n (S_Fn), C_F to node A (S_FA), and C_S1's two V_s1 switches
     - the first integrator's offset, within the summing_on_resistance row
   * - plate_switch
     - vin and the taps to the four C_S pieces, the rail switches of C_S1, the rail and bit switches of C_S2
     - on-resistance over the input range into a C_S1 half, and off current with the supply across
   * - parking_switch
     - the summing plates of C_S1 and C_S2 to V_R and to the I2 input
     - the parking_on_resistance row

The summing-node switch sets the offset. Without dummies its charge reaches the input as about 1.25 q/C_S, and the charge of a switch grows with its channel area, so the switch is as small as its on-resistance allows. The n device sets the on-resistance at ss_0, where I1 is slowest, and 8 um is the narrowest candidate that meets the summing_on_resistance row there (the switch candidates below). The p device sets it at fs, where V_R is high and I1 is faster, and 1 um keeps the p channel's charge small. Half-size dummies on the summing-node side cancel the rest. The dummies of S_AR and S_FA sit on node A and that of S_Fn on v_n. With the dummy of S_Fn on C_F's side instead, the offset is that of no dummies at all.

C_S1's V_s1 switches drive a plate, but they take the summing-node cell too, with their dummies on V_s1. A driven-plate switch puts its charge into a low-impedance source, whereas these close onto I1's output at the start of phase 1 while I1 settles. At ss_0 and sf_0 the part of their kick that is left at the end of phase 1 stays on C_A and reaches the input unshaped. The row "V_s1 switches" in the note "Design review findings" gives the offset that a plate switch there caused.

The plate switch's p device leaks most at fs_60, and more per um in narrow fingers. Folded into four fingers of 1 um, the first plate size leaks past the plate_off_current row at fs_60 (the switch candidates below). Two fingers of 3 um by 3 um meet that row, and 16 um of n keeps the largest on-resistance at ss_0 within the plate_on_resistance_range row. The two parking switches of a plate leave equal and opposite charge on it each cycle, so they need no dummies, and the parking switch has the smallest n device of the three.

.. list-table:: Switch candidates, from ``sh sizing/candidates.sh`` on commit ea51d82 (schematic netlists, fingers through ``mult``)
   :header-rows: 1

   * - Cell
     - n device (um)
     - p device (um)
     - Fingers
     - Off current fs_60 (nA)
     - R_on at V_R, ss_0 (kohm)
     - Largest R_on ss_0 (kohm)
   * - summing_switch
     - 48 by 0.5
     - 4 by 2
     - 4
     - 4.331
     - 39.29
     -
   * - summing_switch
     - 12 by 0.5
     - 4 by 2
     - 2
     - 3.120
     - 166.4
     -
   * - summing_switch
     - 12 by 0.5
     - 1 by 2
     - 2
     - 1.719
     - 166.6
     -
   * - summing_switch
     - 8 by 0.5
     - 1 by 2
     - 2
     - 1.711
     - 277.3
     -
   * - summing_switch
     - 4 by 0.5
     - 1 by 2
     - 2
     - 1.703
     - 651.3
     -
   * - plate_switch
     - 16 by 0.5
     - 4 by 2
     - 4
     - 4.262
     -
     - 2281
   * - plate_switch
     - 16 by 0.5
     - 4 by 2
     - 2
     - 3.127
     -
     - 2488
   * - plate_switch
     - 16 by 0.5
     - 4 by 2
     - 1
     - 2.213
     -
     - 2716
   * - plate_switch
     - 16 by 0.5
     - 4 by 3
     - 2
     - 1.750
     -
     - 3122
   * - plate_switch
     - 16 by 0.5
     - 6 by 3
     - 2
     - 2.300
     -
     - 2569
   * - plate_switch
     - 24 by 0.5
     - 6 by 3
     - 2
     - 2.317
     -
     - 2164
   * - parking_switch
     - 4 by 0.5
     - 1 by 2
     - 2
     - 1.701
     - 651.3
     -
   * - parking_switch
     - 2 by 0.5
     - 1 by 2
     - 1
     - 1.061
     - 1300
     -

sizing/candidates.sh runs each candidate's exported schematic through the project's benches. sizing/candidates.txt lists the inverter and switch candidates of both tables, and the script also prints the figures at sf_0, fs_0 and 0.7 V that the tables leave out.

Charge and offset
~~~~~~~~~~~~~~~~~

Each switch cell's bench puts a second copy of the cell between V_R and a held 1 pF node on side b, opens it with 10 ns edges and prints the change of the node's charge, ``charge_fc``. V_R is the trip point of a self-biased copy of the inverter cell, and the bench also gives the on-resistance there, ``ron_vr_kohm``.

The first integrator's bench, benches/integrator.sp, is the transistor-level first integrator on the extracted cells, with unit cap_mim_m3_1 instances in place of the cap array. It has I0 giving V_R on the MOS bypass capacitor MC (the extracted ``moscap`` cell), I1 as four copies of the inverter, C_A, C_F and the four C_S pieces at their unit counts of cap_mim_m3_1, the three summing-node switches, the eight plate switches, and C_S1 with its switches as I1's load, its summing plate parking on V_R and then on a self-biased stand-in for I2. vin is at mid-scale and the taps follow an alternating bitstream, so every cycle is at mid-scale. The summing-node switches open on early phases, 50 ns before the others, and the non-overlap gap is 100 ns. The run starts in phase 1 with V_s1 at mid-scale and I1's input on V_R, released after 20 us. The input-referred offset is V_s1's drift per cycle over a1, taken at the end of phase 1 from cycle 8 to cycle 24.

.. list-table:: First integrator's offset (mV), ``signoff run signoff/tilsa.toml`` on commit 3e050e6 and ``signoff sim signoff/variants.toml integrator --samples 0`` on commit a75a7f5, extracted cells
   :header-rows: 1

   * - Corner
     - With dummies
     - Without dummies (variant build)
     - Summing switch charge with dummies (fC)
     - Without dummies (fC)
   * - tt_0
     - -0.059
     - 6.14
     - 0.0021
     - -2.968
   * - tt_60
     - 0.678
     - 6.80
     - 0.0004
     - -3.104
   * - ss_0
     - -0.226
     - 4.56
     - 0.0025
     - -2.941
   * - ss_60
     - 0.573
     - 6.97
     - 0.0007
     - -3.192
   * - ff_0
     - 0.077
     - 6.24
     - 0.0018
     - -2.937
   * - ff_60
     - 0.783
     - 6.15
     - 0.0002
     - -2.786
   * - sf_0
     - -0.513
     - 6.36
     - 0.0189
     - -4.047
   * - sf_60
     - 0.482
     - 9.56
     - 0.0198
     - -4.320
   * - fs_0
     - 0.387
     - 4.25
     - 0.0004
     - -1.910
   * - fs_60
     - 0.697
     - 1.85
     - -0.0030
     - -1.326

The dummies bring the offset inside the offset_systematic row at every corner. This holds with unit capacitors. With the extracted cap array in their place the same bench fails offset_systematic and the specification's offset rows at every corner, because C_S1's driven plates couple into v_n, s1_high more than s1_low. The 60 C corners sit about 0.6 mV above the 0 C ones. That part is the leakage of the junctions on the summing nodes, and it does not shrink with the switches' charge. The tt_60 run with the summing switches' junction areas set to zero in its extracted netlist gives 0.12 mV instead of the figure in the table.

.. list-table:: First integrator's offset over 40 fixed-seed mismatch samples, from the same ``signoff run signoff/tilsa.toml``
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
   * - tt_0
     - -0.087
     - 0.143
   * - tt_60
     - 0.633
     - 0.179

The mean and three sigma lie between -0.52 mV and 1.17 mV, inside the offset_mismatch row with unit capacitors.

With the bypass capacitor MC in place of the MIM stand-in (``signoff run signoff/tilsa.toml`` on commit b8595a1), every corner of the first table moves by less than 0.01 mV, and over the samples the mean and three sigma lie between -0.44 mV and 1.06 mV, with unit capacitors.

Tap ring
--------

``tilsa::guard_ring`` draws a ring of width ``width`` (0.41 um, at least a tap contact's) outside a box given in um. Kind ``p`` is p+ tap on the substrate. Kind ``n`` is n+ tap in an n-well that also covers the box. Its port ``tap`` is on metal 1 along the bottom side. The inverter and the switch paint the same ring into their own cells through ``tilsa::ring_paint``.

Cap array
---------

``tilsa::caparray`` draws every capacitor of the modulator from one cap_mim_m3_1 unit, 2.33 um square, on a lattice inside a ring of dummy units. The counts of design/sizes.tcl set the place of every unit. The generator fills the columns from the centre outward, two columns at a time, and gives each unit on the left half a twin at the point reflection through the centre, so every capacitor has its centroid on the centre site and a linear gradient of the MIM's thickness cancels in every ratio. C_F2's odd unit sits on the centre site, and the centre column holds C_F2 alone. A gradient that is not linear is not cancelled, since C_F lies in the outer columns and C_S near the centre. Each C_S piece and each half of C_S1 and C_S2 is its own net and gets an equal share of its capacitor's units.

A column holds the units of at most two top plate nets, because two metal 4 lanes and the dummies' strip fill the width of a unit. The fill tries the nets in the order C_F2, C_S2, C_S1, node A (the C_S pieces and C_A), C_F, and backs out of any column that would need a third. Spare sites are left only at the ends of the outermost columns, where they join the frame. Counts that no such fill fits, more than one piece with an odd count, or an odd count with an even number of rows are refused with a message, and no cell is left behind.

Every unit has its own metal 3 bottom plate with a tab to a metal 2 lane beside its column and its own contact to a metal 4 lane over it. Top plates leave to the north and bottom plates to the south, so the two nets of a capacitor leave the array on different layers and sides. The top plate trunks are on metal 3 north of the array and the bottom plate trunks on metal 1 south of it. A lane that passes the units of the column's other net moves to a second slot in the gap before them, and every unit that no passing lane covers gets a vss screen in that slot. The dummies of the ring and the spare sites sit on one metal 3 frame on vss, with their top plates shorted to it through a metal 4 strip in a third slot. A p+ tap ring on vss surrounds the whole cell. The row pitch of 3.81 um is set by Magic's rule that another metal 3 stays 1.34 um from a capm (capm.11), and the column pitch of 4.96 um by the same rule beyond the bottom plate lanes, up to three on each side of a column.

C_A has node A on its top plate and v_n on its bottom plate, so that node A is a top plate net only. In a draft of the layout with node A on C_A's bottom plates, its lanes and trunks ran beside those of the C_S pieces, and a1 came out about 1.6 % high, past its row.

.. list-table:: Ports of ``caparray``
   :header-rows: 1

   * - Port
     - Layer
     - Plate
   * - node_a
     - metal 3
     - Top of the C_S pieces and of C_A
   * - feedback
     - metal 3
     - Top of C_F
   * - s1_top, s2_top
     - metal 3
     - Top of C_S1 and of C_S2
   * - summing
     - metal 3
     - Top of C_F2, the input of I2
   * - vn
     - metal 1
     - Bottom of C_A, the input of I1
   * - vs1
     - metal 1
     - Bottom of C_F
   * - plate0 to plate3
     - metal 1
     - Bottom of C_S piece 0 to 3
   * - s1_high, s1_low, s2_high, s2_low
     - metal 1
     - Bottoms of the halves of C_S1 and C_S2
   * - vs2
     - metal 1
     - Bottom of C_F2, the output of I2
   * - vss
     - metal 3
     - Frame of the dummy ring, the dummies and the tap ring

.. list-table:: Parameters of ``tilsa::caparray``
   :header-rows: 1

   * - Parameter
     - Block size
     - Limits
   * - unit
     - 2.33 um
     - 2 um to 20 um on the 0.005 um grid
   * - rows
     - 25
     - 3 to 101, odd when a piece has an odd count
   * - cs, ca, cf, cs1, cs2, cf2
     - 48, 192, 384, 32, 16, 65
     - 1 to 10000 units, cs in four equal pieces and cs1 and cs2 in two

The placement of the block's counts is below, north at the top, without the ring. X is C_F2, H and L the halves of C_S2, h and l those of C_S1, 0 to 3 the C_S pieces, A is C_A, F is C_F and a dot a spare site. ``tilsa::caparray_map`` writes it::

    echo 'source tilsa/tilsa.tcl; source design/sizes.tcl; puts [tilsa::caparray_map [set tilsa::size::caparray]]' | tclsh

::

    .FFFFFFFFhAAA3LXXL3AAAhFFFFFFFF
    .FFFFFFFFhAAA3HXXL3AAAhFFFFFFFF
    .FFFFFFFFAAAA3HXXLAAAAhFFFFFFFF
    .FFFFFFFFAAAA3HXX0AAAAhFFFFFFFF
    .FFFFFFFFAAAA2HXX0AAAAhFFFFFFFF
    .FFFFFFFFAAAA2XXX0AAAAhFFFFFFFF
    .FFFFFFFFAAAA2XXX0AAAAlFFFFFFF.
    .FFFFFFFFAAAA2XXX0AAAAlFFFFFFF.
    .FFFFFFFFAAAA2XXX0AAAAlFFFFFFF.
    .FFFFFFFFAAAA2XXX1AAAAlFFFFFFF.
    .FFFFFFFFAAAA1XXX1AAAAlFFFFFFF.
    .FFFFFFFlAAAA1XXX1AAAAlFFFFFFF.
    .FFFFFFFlAAAA1XXX1AAAAlFFFFFFF.
    .FFFFFFFlAAAA1XXX1AAAAlFFFFFFF.
    .FFFFFFFlAAAA1XXX1AAAAFFFFFFFF.
    .FFFFFFFlAAAA1XXX2AAAAFFFFFFFF.
    .FFFFFFFlAAAA0XXX2AAAAFFFFFFFF.
    .FFFFFFFlAAAA0XXX2AAAAFFFFFFFF.
    .FFFFFFFlAAAA0XXX2AAAAFFFFFFFF.
    FFFFFFFFhAAAA0XXX2AAAAFFFFFFFF.
    FFFFFFFFhAAAA0XXH2AAAAFFFFFFFF.
    FFFFFFFFhAAAA0XXH3AAAAFFFFFFFF.
    FFFFFFFFhAAAALXXH3AAAAFFFFFFFF.
    FFFFFFFFhAAA3LXXH3AAAhFFFFFFFF.
    FFFFFFFFhAAA3LXXL3AAAhFFFFFFFF.

The array has 737 units, 116 dummies in its ring and 38 on spare sites, on 33 by 27 sites. With its trunks and tap ring the cell covers 19324 um2.

Its bench, benches/caparray.sp, drives the bottom plates of one capacitor with 1 V AC, holds every other port at AC ground and takes the current into the top plate. Each capacitance is then the mutual capacitance through which an integrator moves charge, without the plates' capacitance to ground. One instance of the cell serves each capacitor. The bench prints a1 = C_S/C_F, c1 = C_S1/C_F2 and a2 = C_S2/C_F2, and the capacitance across C_F2 beyond cf2 lone units of the kit model.

.. list-table:: ``signoff run signoff/tilsa.toml`` on commit 72b921e, extracted netlist, every corner
   :header-rows: 1

   * - Figure
     - Units times the model's unit
     - Extracted
   * - C_S
     - 590.44 fF
     - 601.40 fF
   * - C_A
     - 2361.8 fF
     - 2401.9 fF
   * - C_F
     - 4723.5 fF
     - 4802.6 fF
   * - C_S1
     - 393.63 fF
     - 400.16 fF
   * - C_S2
     - 196.81 fF
     - 200.21 fF
   * - C_F2
     - 799.55 fF
     - 812.96 fF
   * - a1 (row 0.123125 to 0.126875)
     - 0.125
     - 0.125224
   * - c1 (row 0.48659 to 0.50141)
     - 0.492308
     - 0.492224
   * - a2 (row 0.24231 to 0.24969)
     - 0.246154
     - 0.246268
   * - Capacitance across C_F2 beyond its units
     - 0
     - 13.41 fF

Every capacitor comes out 1.66 % to 1.86 % above its units. Magic takes each unit's own metal 4 lane as coupled to its bottom plate, about 0.2 fF a unit, although the capm lies between the two. That part grows with the units and leaves the ratios within 0.2 % of the counts. In drafts where units of a column shared one plate and only some units had a lane beside their own, the coupling differed from capacitor to capacitor. The array has no transistors, so its figures are the same at every corner of the configuration. The MIM corners move them a little, because the wiring does not scale with the unit.

The bench reads each capacitor alone. The array also couples C_S1's driven plates into v_n, which no ratio shows and which fails the first integrator's offset (Charge and offset).

.. list-table:: The bench on the extracted netlist of commit 72b921e at tt_0, with the kit's high and low capacitor parameters
   :header-rows: 1

   * - MIM corner
     - a1
     - c1
     - a2
   * - high
     - 0.125187
     - 0.492238
     - 0.246250
   * - nominal
     - 0.125224
     - 0.492224
     - 0.246268
   * - low
     - 0.125272
     - 0.492206
     - 0.246293

With one C_F2 unit deleted (the cf2_unit_deleted fault) the same run gives a2 = 0.250077, 0.16 % past the row. The mim_spacing fault puts the units 0.64 um apart and fails DRC on capm.2a, and the dummy_unit_missing fault fails the layout rule script below.

Comparator
----------

``tilsa::comparator`` draws the loop's quantizer. J1, its preamplifier, is an instance of the inverter cell, so it is the same drawing as I0, I1 and I2 and its trip point tracks theirs. J1 runs in both phases and amplifies V_s2 about 160 times onto its output x, which drives nothing but the gate of one device of a p input pair. In phase 2 the tail switch turns the pair on. The pair compares x with V_R, its currents charge the latch nodes latch_x and latch_r from vss, and the cross-coupled inverters J2 and J3 regenerate. Outside phase 2 the reset switches S3 to S6 hold both latch nodes and both drains of the pair at vss. q is latch_x through two inverters, and latch_r drives an inverter of the same size so that both sides carry the same load. q is high when d is above the threshold and only within phase 2. Outside phase 2 it sits at vss, while LQ holds the decision.

The reference paper's comparator (Section II-D) switches J1's supplies with S1 and S2 and lets J1 drive a latch node. That does not carry over, for three reasons.

- The inverter cell ties its n sources to its p+ ring, which the substrate joins to vss, so no switch can sit in J1's ground. J1 therefore runs in both phases, and the budget of the note "Inverter sizing" counts it at its trip-point current over the whole cycle.
- J1's output resistance is about 3.2 Gohm at ss_0. A latch node on its output carries J1's own wiring and the latch's, about 17 fF after extraction, which makes a time constant as long as a phase, and the rail of the last decision is still on that node at the next one. In the first drawings, run on working trees that were not committed, this gave 3.7 mV to 5 mV of hysteresis at ss_0 and sf_0 on the extracted cell. With x on a gate only, the latch's swing never reaches it, and the hysteresis at ss_0 is the 0.40 mV of the results below.
- A latch node that rests near mid-rail in phase 1 puts LQ's input there. The input inverter of sky130_fd_sc_hd__dlxtp_1 draws 109 nA at ff_60 with D at 0.45 V, so q must sit on a rail outside phase 2.

Every p device but the input pair is standard-threshold, since a low-threshold pfet of 0.35 um leaks about 60 nA at ff_60 with no gate drive, and J1 moves x with a few nanoamperes. The input pair is low-threshold, because a standard-threshold pfet with V_R on its gate barely conducts at ss_0. The standard-threshold tail switch keeps the pair off outside phase 2.

J1 sits at the inverter cell's own coordinates, and the rest stands to its right. The p devices are in an n-well ring beside J1 and the n devices in a p+ tap ring beyond it, each device on a diffusion strip of its own with its gate pad below the strip. Every terminal rises on metal 1 to a metal 2 track of its net in a channel above both rings, and a gate reaches the channel through a lane on its strip's left. x leaves the right end of J1's output bus on metal 3 for the lowest track, beside the vss track, so that J1's load stays small. The rings' rails and J1's rails reach the vdd and vss tracks through lanes between J1 and the rings and right of the p+ ring. The block-size cell covers 1427 um2, of which J1 is 1029 um2.

.. list-table:: Ports of ``comparator``
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - d
     - metal 1
     - Input, J1's input bus
   * - q
     - metal 2
     - Decision, high for d above the threshold within phase 2, vss outside it
   * - vr
     - metal 2
     - V_R, the gate of the input pair's other device
   * - phi2_bar
     - metal 2
     - Complement of phase 2, on the tail switch and the reset switches
   * - vdd
     - metal 1
     - J1's top rail
   * - vss
     - metal 1
     - J1's bottom rail

.. list-table:: Parameters of ``tilsa::comparator``
   :header-rows: 1

   * - Parameter
     - Block size
     - Accepted
   * - inverter
     - inverter
     - the name of a drawn cell with the ports in, out, vdd and vss
   * - input_w, input_l
     - 0.42 um, 0.35 um
     - the model's range of input_pfet, widths up to 100 um, on the 0.005 um grid
   * - tail_w, tail_l
     - 0.84 um, 0.15 um
     - the range of pfet
   * - latch_wp, latch_lp
     - 0.42 um, 0.15 um
     - the range of pfet
   * - latch_wn, latch_ln
     - 0.42 um, 0.15 um
     - the range of nfet
   * - reset_w, reset_l
     - 0.42 um, 0.15 um
     - the range of nfet
   * - buffer_wp, buffer_lp, buffer_wn, buffer_ln
     - 0.42 um and 0.15 um each
     - the ranges of pfet and nfet
   * - nfet, pfet, input_pfet
     - sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8, sky130_fd_pr__pfet_01v8_lvt
     - those two n and p devices, and sky130_fd_pr__pfet_01v8 (standard threshold, at least 0.15 um long) as p

The generator's defaults are the same but for a tail of 0.42 um. Magic's DRC finds no error in the defaults, the block size and five other sets of the parameter cases (a 20 um input, a 100 um input, a standard-threshold input pair, low-threshold p devices and a 20 um reset), drawn around the default inverter. The kit's KLayout deck was run on the block size only, through signoff.

Bench
~~~~~

benches/comparator.sp runs the comparator with V_R from a self-biased copy of the inverter cell on the extracted ``moscap`` cell, and LQ's input inverter as q's load. The input is V_R's operating point plus an offset. It does not follow V_R, because charge drawn from V_R moves it for tens of microseconds and an input that followed it would carry that into the threshold. Each run starts at the rise of a phase 2 that holds a prior decision, set by the initial condition. The input steps from its prior level to the level under test at 19.56 us, I2's phase-2 time constant at ss_0, by when V_s2 has made 63 % of its move in the block. The decision under test comes at the next rise of phase 2 and is read 2.8 us later. The runs use Gear integration with a 20 ns step limit, because the trapezoidal method rang on the regeneration at a 10 ns limit and flipped a decision. The thresholds at 20 ns lie within 2 uV of those at 5 ns.

- The threshold is searched from a DC estimate, J1's output against V_R at the operating point of phase 1, by bisection over 3 mV either side in 9 steps to 12 uV, once after a decision below (the input's prior level 50 mV under V_R) and once after one above. A search that never leaves an end of its window ends the run without figures. threshold_mv is the midpoint of the two and hysteresis_mv the threshold from below less the one from above.
- At the midpoint plus and minus 1 mV, each after the opposite decision, q must end on its rail, or the run ends without figures. decision_ns is the larger of the two times from the rise of phase 2 to the last moment that q is more than a tenth of the supply from its final rail. A falling decision whose q never leaves that band takes no time.
- For the kickback, the same two inputs drive d through I2's output resistance at ss_0, 3.21 Gohm from the inverter's gain and gain-bandwidth rows there, into C_F2 in series with C_S1 and C_S2. kickback_mv is the larger step of d within 2.8 us of the rise of phase 2.
- idd_na is the supply current over one cycle with the input at the threshold, plus the charge that phi2_bar takes on its rising edge times f_ck, which the clock generator draws from vdd.

benches/comparator_threshold.sp gives the threshold from below alone for the mismatch samples, in 7 steps to 47 uV with a 50 ns step limit, which moves a threshold by about 20 uV.

Results
~~~~~~~

.. list-table:: Comparator, ``signoff run signoff/tilsa.toml`` in .ci/run on commit 7c12560, extracted netlist
   :header-rows: 1

   * - Corner
     - Threshold (mV)
     - Hysteresis (mV)
     - Decision (ns)
     - Kickback (mV)
     - Current (nA)
   * - tt_0
     - -0.234
     - -0.012
     - 49.4
     - 0.096
     - 4.73
   * - tt_60
     - -0.193
     - 0
     - 25.3
     - 0.142
     - 18.0
   * - ss_0
     - -0.252
     - 0.398
     - 131.1
     - 0.063
     - 1.59
   * - ss_60
     - -0.135
     - 0
     - 39.6
     - 0.114
     - 7.21
   * - ff_0
     - -0.334
     - 0
     - 26.7
     - 0.117
     - 13.6
   * - ff_60
     - -0.275
     - -0.023
     - 18.0
     - 0.158
     - 39.4
   * - sf_0
     - -0.375
     - 0.340
     - 196.7
     - 0.056
     - 1.63
   * - sf_60
     - -0.217
     - 0
     - 44.4
     - 0.117
     - 7.6
   * - fs_0
     - -0.228
     - 0
     - 30.5
     - 0.128
     - 13.7
   * - fs_60
     - -0.310
     - 0
     - 22.0
     - 0.142
     - 39.2
   * - ss_0, 0.7 V, 2 kHz
     - -0.369
     - 1.266
     - 2252
     - 0.040
     - 0.178
   * - ff_60, 0.7 V, 2 kHz
     - -0.387
     - 0.012
     - 41.3
     - 0.110
     - 10.0

Every binding row holds at the ten corners. Hysteresis comes from J1, whose output still carries part of the last input at the end of a phase where its current is lowest, at ss_0 and sf_0. A hysteresis of 0 means that both searches ended in the same 12 uV step. The current is J1's at its trip point and up to 1.6 nA more. At ss_0 and 0.7 V the hysteresis misses its stretch row, and signoff/pending lists it. The decision time there is within its stretch row by 10 %.

Over 40 mismatch samples (the same run) the threshold from below has a mean of 0.149 mV and a standard deviation of 1.68 mV at tt_0, and 0.167 mV and 1.65 mV at tt_60. Mean and three sigma lie between -4.89 mV and 5.19 mV, inside the comparator_threshold_mismatch row. Most of the spread is the mismatch between J1 and the bench's copy of the inverter that gives V_R, which the block has between J1 and I0.

With MC in place of the MIM stand-in (``signoff run signoff/tilsa.toml`` on commit b8595a1) the worst figure of each row is the same. At the other corners the threshold and the hysteresis move by at most one 12 uV step of the search, the current by at most 0.5 nA and the decision time by at most 0.2 ns, and over the samples the mean and three sigma lie between -4.94 mV and 5.23 mV.

tests/comparator_decision.sh is the decision time's second source. It runs the bench at tt_0 on the schematic netlist and an operating point of the latch at the start of an upward decision: tail on, x where J1 left it, latch_x at mid-rail and latch_r at vss. By hand, the tail conducts once phi2_bar has fallen by the tail's threshold, and the winning branch then charges latch_x to mid-rail, where the buffers switch: edge x V_th / VDD + C_latch_x (VDD/2) / I_branch. In .ci/run on commit 7c12560 this gives 9.71 ns (V_th 0.787 V, I_branch 667 nA, 1.44 fF of device capacitance on latch_x) against the bench's 15.6 ns. The test fails outside a factor of 2. The hand figure leaves out the charging of the pair's drains from vss and the two buffers.

The bench's own cases are tests/cases/comparator_bench.txt, run by tests/bench_cases.sh on behavioural stand-in cells of known threshold, hysteresis, decision times, kickback and current. They find a threshold on each side of V_R with hysteresis of each sign, a threshold just inside each end of the search window, decision times and kickbacks where either direction is the larger, a falling decision whose q stays within the band, and a known supply current. A missing cell, garbled ports, a threshold past either end of the window, a q that never leaves vss and a q that ends on the wrong rail must each leave no figure.

MOS capacitor
-------------

``tilsa::moscap`` draws the bypass capacitor MC that holds V_R, the output of the self-biased I0, against the charge that the first integrator and the second integrator's parked plates draw from it. It is a p device whose gate is one plate and whose n-well, sources and drains are the other. In the block the gate is on V_R and the well on vss, so the gate sits above the well by V_R and the channel is in accumulation. The accumulation layer lies against the oxide, and the capacitance is about 0.89 of the oxide's at every corner and bias. An n device with V_R on its gate sits near its threshold, and its capacitance spreads by a quarter between the corners. A low-threshold p device gives about two fifths of the standard-threshold one's in the same connection.

.. list-table:: Capacitance per um2 of 5 um by 5 um candidates at 9 kHz with V_R on the gate, ngspice on sizing/moscap_devices.sp (deck built by sizing/deck.tcl) on commit b8595a1
   :header-rows: 1

   * - Corner
     - V_R (V)
     - nfet_01v8_lvt, inversion (fF/um2)
     - nfet_01v8, inversion (fF/um2)
     - pfet_01v8_lvt, accumulation (fF/um2)
     - pfet_01v8, accumulation (fF/um2)
   * - tt_0
     - 0.438
     - 5.75
     - 4.76
     - 2.93
     - 7.32
   * - ss_0
     - 0.414
     - 5.27
     - 4.24
     - 3.12
     - 7.29
   * - ff_60
     - 0.488
     - 6.38
     - 5.89
     - 2.60
     - 7.22
   * - sf_0
     - 0.357
     - 5.16
     - 4.08
     - 3.12
     - 7.23
   * - fs_60
     - 0.545
     - 6.43
     - 6.00
     - 2.59
     - 7.28

The fingers share one diffusion strip with their gate pads below it. The gate pads join on local interconnect and metal 1, and the source and drain columns rise on local interconnect into the n-well ring, which is the well's contact. A p+ tap ring on vss closes the cell. A finger is at most 27 um wide, because Magic's latch-up rule LU.3 (every p diffusion within 15 um of an n tap) reaches 14.915 um from the ring's tap contacts, which stand 0.62 um above the strip and 1.22 um below it. A wider strip needs taps inside the ring, which the generator does not draw.

.. list-table:: Ports of ``moscap``
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - gate
     - metal 1
     - The gate plate, a bus below the fingers
   * - well
     - metal 1
     - The n-well ring with the sources and drains, on its top side
   * - vss
     - metal 1
     - The p+ tap ring, on its top side

.. list-table:: Parameters of ``tilsa::moscap``
   :header-rows: 1

   * - Parameter
     - Block size
     - Accepted
   * - w
     - 27 um
     - the model's minimum width up to 27 um, on the 0.005 um grid
   * - l
     - 20 um
     - 0.5 um (the gate's contact pad) up to the model's 20 um
   * - fingers
     - 4
     - 1 to 64
   * - pfet
     - sky130_fd_pr__pfet_01v8
     - a p device that TILSA draws

The block size, 2160 um2 of gate, covers 2694 um2. signoff's DRC finds no error in it. Magic's full DRC style, run on cells drawn on the working tree before commit b8595a1, finds none in six other sizes of the parameter cases: 0.42 um by 0.5 um in one finger, 1 um by 0.5 um in three, 5 um by 20 um in two, 27 um by 20 um in one and in five, and 64 fingers of 27 um by 0.5 um. A strip of 28 um fails LU.3 there, and the generator refuses it.

The block size follows from V_R's disturbance. The study in the note "Inverter sizing" (section "Bypass capacitor of V_R") runs the charge model with V_R as the node of MC and I0. It finds the offset, the in-band error beside the tone, SINAD and V_s1's range within their shares from 2 pF at ss_0 and ff_60. The model holds I0 linear, and its restoring current stays within 4 % of linear while V_R moves by less than 21.3 mV, half of 2/(gm/I_D) of the extracted cell at ss_0. The study gives 21.1 mV at 10 pF, which the row moscap_capacitance takes as its floor. Four fingers give about half as much again.

Bench
~~~~~

benches/moscap.sp biases the gate at V_R, the operating point of a self-biased copy of the inverter cell, with the well and the p+ ring at vss, as in the block. It prints the capacitance at 9 kHz as the gate current's imaginary part over 2 pi f. The cases of tests/cases/moscap_bench.txt run it on stand-in cells. 10 pF must read 10 pF, with or without 10 Mohm across it, and 10 pF behind 1 Mohm must read its susceptance, 7.578 pF. A cell with two ports and a missing cell must leave no figure.

.. list-table:: Capacitance of the block size (pF), ``signoff run signoff/tilsa.toml`` on commit b8595a1, extracted cell
   :header-rows: 1

   * - Corner
     - Capacitance
   * - tt_0
     - 15.81
   * - tt_60
     - 15.54
   * - ss_0
     - 15.74
   * - ss_60
     - 15.47
   * - ff_0
     - 15.87
   * - ff_60
     - 15.59
   * - sf_0
     - 15.60
   * - sf_60
     - 15.32
   * - fs_0
     - 16.00
   * - fs_60
     - 15.73

At 0.7 V the same bench gives 15.34 pF at ss_0 and 15.17 pF at ff_60 (``signoff sim signoff/tilsa.toml moscap --at vdd=0.7`` on commit b8595a1). The cell has no MIM, so the MIM corners do not move it.

tests/moscap_capacitance.sh is the second source. It runs the bench at tt_0 on the schematic netlist and compares it with the oxide's capacitance of the gate area by hand, 3.9 epsilon_0/t_ox W L fingers with t_ox = 4.23 nm, the kit model's toxe in the bins of L from 8 um to 20 um. On commit b8595a1 the bench gives 15.77 pF against 17.63 pF, a ratio of 0.89, and the test fails outside 0.8 to 1.05.

Shielded route
--------------

``tilsa::shielded_route`` paints a route along a list of Manhattan points into the cell being drawn and makes no cell of its own. A shield wire runs on each side of the route on its own metal, and a plate on the metal below spans the route and both shields. Shields and plate are one net, which a label of the parameter ``shield`` names on the first tie. Ties are vias from each shield to the plate, spread along every straight piece at most ``tie`` apart, with at least one on each side. The route runs half its width past each end point, as ``tilsa::wire`` does.

A route is drawn on metal 2 over a metal 1 plate, on metal 3 over metal 2 or on metal 4 over metal 3. The block's summing routes, v_n, node A and the input of I2, leave the cap array for the integrators on metal 2 over a metal 1 plate. Metal 4 holds the array's top plate lanes and metal 3 its capm bottom plates, so a metal 4 route cannot pass over the array, and a metal 1 plate must stay out from under the array's capm edges (capm.10).

Shields and plate stop ``opening`` short of each end point, so that an end is reached straight on along the route's metal or through a via to the metal above or below on the end point. The default opening is the least that a via to the plate's metal needs clear of the plate, 0.30 um on metal 2, 0.325 um on metal 3 and 0.49 um on metal 4. An end segment must be at least the opening and the next segment's band long, so that nothing of the next segment reaches into the opening. Over its openings the route is bare. Beside the test cell's aggressor they carry nearly all of the shielded route's coupling, which is 0.04 fF for the two ends.

The pads of a tie are wider than a shield of the least width, 0.32 um against 0.14 um on metal 2. They grow away from the route, so the route keeps its spacing. A neighbour must therefore keep the layer's spacing from the band, which reaches the spacing plus the wider of shield and pad beyond the route's edge, 0.53 um from the route's centre at the least sizes on metal 2. At a bend the ties keep clear of the shield that crosses the piece and, inside the bend, of that shield's pads.

``tilsa::shielded_route`` returns the box of what it drew, the two end points and the centres of the ties, where a cell can take the shield net to its own ground. Bad parameters stop it, before anything is drawn, with a message that names the parameter and the rule: fewer than two points, a diagonal, zero-length or backtracking segment, a point off the 0.005 um grid, an unknown layer, a width under the layer's least or above 3 um, a spacing under the layer's least, an opening under the via's clearance, an end segment too short for its opening, a piece too short for the shields at its bends, segments that are not neighbours with their bands closer than the spacing, shields or plate under their metal's least area, no room for a tie on a side, and a value that is not a number. The route has no symbol or schematic, because it draws no cell and LVS sees it as nets of the cell that holds it.

.. list-table:: Parameters of ``tilsa::shielded_route``
   :header-rows: 1

   * - Parameter
     - Default
     - Accepted
   * - points
     - none
     - two or more points in um on the 0.005 um grid, each segment along x or y, collinear points merged
   * - layer
     - m2
     - m2, m3 or m4, with the plate on the metal below
   * - width, shield_width
     - the layer's least, 0.14 um on metal 2 and 0.3 um above
     - the layer's least to 3 um, in steps of 0.01 um
   * - spacing
     - the layer's least, 0.14 um on metal 2 and 0.3 um above
     - at least the layer's least, on the 0.005 um grid
   * - opening
     - the via's clearance, 0.30, 0.325 or 0.49 um
     - at least the via's clearance, on the 0.005 um grid
   * - tie
     - 10 um
     - 2 um to 100 um
   * - shield
     - vss
     - a plain net name

The parameter cases in tests/cases/generator_parameters.tcl take every limit of this table from both sides, the shortest straight route, end segment and U-turn from both sides, and garbled points and values. A generator that paints into the cell being drawn is listed in ``painters`` there, and tests/generators.tcl runs each of its cases in a new cell, which a refusal must leave empty. Magic's DRC found no error in routes on all three metals with bends of either hand, U-turns at the least jog, wide routes and wide shields, nor in 172 random routes that the generator accepted, all drawn outside the tests.

Coupling test cell
~~~~~~~~~~~~~~~~~~

``route_coupling``, drawn by ``tilsa::route_coupling``, holds an aggressor wire between a shielded route and a bare route of the same metal, width and length. The three run as parallel Z shapes, a first run, a jog and a second run, so that their lengths are equal and the shielded route has a bend of each hand. Each route's edge is as far from the aggressor as the shielded route's band and the layer's spacing, 0.6 um at the block size. A p+ tap ring on vss around the cell holds the substrate under the bare route, and a strap joins the plate to the ring's rail.

The block size is 200 um of route on metal 2 with a jog of 10 um and routes of 0.14 um, the least width. 200 um is the longest summing route that the block is taken to need. The first integrator stands beside the cap array's 116 um side, where node A and v_n leave it, and a route from the array's pins to I1 runs along that side and into the integrator. The cell measures 194.14 um by 15.16 um, 2941 um2. The variant build draws it on metal 3 with 0.3 um wires, in 3228 um2.

.. list-table:: Ports of ``route_coupling``
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - aggressor
     - the route's metal
     - West end of the aggressor wire
   * - shielded
     - the route's metal
     - West end of the shielded route
   * - unshielded
     - the route's metal
     - West end of the bare route
   * - vss
     - metal 1
     - West end of the tap ring's rail, with the shields and plate

.. list-table:: Parameters of ``tilsa::route_coupling``
   :header-rows: 1

   * - Parameter
     - Block size
     - Accepted
   * - layer
     - m2
     - m2, m3 or m4
   * - length
     - 200 um
     - long enough for the shielded route's first run, at least 4.34 um with the least jog on metal 2, on the 0.005 um grid
   * - jog
     - 10 um
     - at least the band twice and the spacing, 1.2 um on metal 2, on the 0.005 um grid
   * - width
     - 0.14 um
     - as the shielded route's width

The cell has no devices, and signoff's lvs refuses it with "the schematic holds no device". signoff extract of the cell passes, and it fails when a port's labels are not connected or two ports are shorted. tests/route_coupling_nets.sh stands in for the rest of LVS. It runs signoff extract for both configurations and holds each netlist to the cell's four ports in their order, with nothing but capacitors between them and every port on one at least. An unlabelled piece of metal, such as a shield whose ties are missing, is a net of its own there and fails. Its cases are an inner net, a float resistor, a device, a port without capacitors, swapped, missing and renamed ports, a second subcircuit, a garbled capacitor, an empty netlist and a missing one. signoff/pending lists the lvs item of both configurations as a tool row.

Bench and row
~~~~~~~~~~~~~

benches/route_coupling.sp steps the aggressor from 0 to the supply in 2 ns, as a clock edge of the block does, and reads each route's step 88 ns later over the aggressor's, in mV per volt. The routes float, as a summing node does while it holds charge, each on 1 Tohm to vss. The resistor gives the route a DC path for the operating point, and against the route's own 20 fF to 55 fF it lets 2 ppm of the step decay before it is read. The bench also prints ``shielding``, the shielded figure over the bare one, which no row holds.

The row route_coupling holds the shielded figure to 0.94 mV/V. The summing switch's 0.94 fC row takes the block's whole 2 mV of systematic offset. Each of the first integrator's two summing routes, v_n and node A, may couple 5 % of that charge more, 0.047 fC, which one 0.9 V aggressor edge a cycle puts through 0.0522 fF. The input of I2 takes no share, since the first integrator's gain divides its offset. Over the test cell's 200 um the shielded route has 55.2 fF to its shields and plate after extraction, so its step may be 0.0522 fF / 55.2 fF = 0.946 mV per volt of the aggressor's, taken as 0.94 mV/V.

.. list-table:: Route coupling, ``signoff run signoff/tilsa.toml`` and ``signoff run signoff/variants.toml`` on commit f6e9f36, extracted netlist
   :header-rows: 1

   * - Cell
     - Shielded (mV/V)
     - Bare (mV/V)
     - Shielded over bare
     - Shielded route to aggressor
     - Shielded route to shields and plate
   * - route_coupling, metal 2, every corner
     - 0.7445
     - 532.3
     - 0.00140
     - 0.0411 fF
     - 55.18 fF
   * - variant, metal 3, every corner
     - 0.9188
     - 495.9
     - 0.00185
     - 0.0513 fF
     - 55.79 fF

The cell has no devices, so each figure is the same at all ten corners. The shield and plate take the coupling down more than 700 times from that of the bare route at the same distance. What is left comes from the two openings, where the route's ends lie bare beside the aggressor. The metal 2 cell meets the row with 21 % to spare and the metal 3 variant with 2 %. A route with longer openings, or on metal 4 with its 0.49 um openings, takes more of the share (the note "Design review findings", doc/design_review.rst).

The bench's cases, tests/cases/route_coupling_bench.txt, run it on stand-in cells of capacitors. The shielded route of one lies just inside the row and that of another just past it, and a third has its shielded port coupled like a bare route and its bare port like a shielded one, so that each figure reads its own route. A cell that loads the aggressor with 1 ohm and 10 pF gives the same figure, since the bench's source steps it. A missing cell and a cell without its unshielded port must leave no figure.

Second source
~~~~~~~~~~~~~

tests/route_capacitance.sh compares the shielded route's capacitance to its shields and plate in the extracted test cell with a hand estimate over the length that shields and plate cover, the route less its two openings. The bottom face sees the plate as a parallel plate, each side face sees its shield as a parallel plate, and each side face has a fringe to the plate along quarter circles, (2/pi) ln(1 + t/h) of the permittivity. The test reads the metals' heights and thicknesses from the height lines of the kit's Magic technology file. The kit on this machine states no dielectric constant, so the permittivity of the gap is the same file's area capacitance of metal 2 over metal 1, 133.86 aF/um2, times the 0.27 um gap, 36.14 aF/um or 4.08 times that of vacuum. The plate term therefore agrees with Magic's by construction, and the side and fringe terms, 92 % of the estimate, are our own. The test fails outside 30 %, and its cases put the capacitance just inside and just past both ends, double and halve it, split it in two capacitors, give it with a unit suffix, and garble, drop or rename it, and an empty and a missing netlist must fail.

.. list-table:: Second source, ``sh tests/route_capacitance.sh`` on commit f6e9f36
   :header-rows: 1

   * - Figure
     - Extracted
     - By hand
   * - Shielded route to shields and plate, metal 2
     - 55.18 fF
     - 48.57 fF, 243.6 aF/um over 199.4 um

Rows
----

The rows are the project's own, in the configuration of the primitives. They apply at the six corners of the specification and at the skewed corners sf and fs at 0 C and 60 C. The stretch rows of the low-voltage mode (VDD 0.7 V, f_ck 2 kHz) apply at ss_0 and ff_60 and do not bind. The inverter's current and gain-bandwidth bars come from the sizing study. The other inverter rows were set for the first size and catch a broken cell.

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
     - A floor under the first look at the cell, which gave 45 dB to 47 dB.
   * - current
     - inverter.idd_na
     - at most 45 nA
     - A seventh of what the block's 400 nA at ff_60 leaves for the inverters after the off switches at their row, the switch gates, the kit cells and the reference charge. Before the switches were sized by role that was 320.9 nA for seven copies, 45.8 nA each. The budget by role in the note "Inverter sizing" leaves each copy more.
   * - gain_bandwidth
     - inverter.gbp_khz
     - at least 6.6 kHz
     - I1 keeps 3 dB of SINAD margin at ss_0 from a gm of 166.3 nS, which four copies share at 41.6 nS each, 6.62 kHz into 1 pF.
   * - summing_on_resistance
     - summing_switch.ron_vr_kohm
     - at most 354 kohm, at ss_0 and sf_0
     - Into the 2.4 pF that it charges, R_on adds at most 5 % to I1's phase-1 time constant of 17.04 us. I1 is four to seventeen times faster at the other corners.
   * - summing_charge
     - summing_switch.charge_fc
     - -0.94 fC to 0.94 fC
     - The whole systematic share of 2 mV, 2 mV x 590.4 fF / 1.25, taken by one switch and its dummies.
   * - summing_off_current, plate_off_current, parking_off_current
     - CELL.ioff_na
     - at most 2.8 nA
     - Set with the first budget, in which four inverter rows of 80 nA took 320 nA of the block's 400 nA at ff_60 and half the rest, 40 nA, went to the 14 switches that sit off with a rail on one side at any time. These were one switch of each C_S piece (4), two of C_S1 (2, its rail switches in phase 1 and its V_s1 switches in phase 2), two of C_S2 (2), and six for the comparator before it was designed. 40 nA / 14 = 2.86 nA. The comparator's own switches are now in its measured current, and the 8 others keep the row.
   * - plate_on_resistance, plate_on_resistance_range
     - plate_switch.ron_kohm, plate_switch.ron_max_kohm
     - at most 2909 kohm
     - A C_S1 half (196.8 fF), the largest piece a plate switch drives, settles to 2^-14 (9.70 time constants) within a tenth of half a 9 kHz period, 5.556 us, at mid-rail and over the input range, VDD/6 to 5 VDD/6.
   * - parking_on_resistance
     - parking_switch.ron_vr_kohm
     - at most 2485 kohm, at ss_0 and sf_0
     - Into C_S1 (393.6 fF), R_on adds at most 5 % to I2's phase-2 time constant of 19.56 us.
   * - offset_systematic
     - integrator.offset_mv
     - -2 mV to 2 mV
     - The systematic share of the specification's 5 mV offset row (\|mean\| + 3 sigma).
   * - offset_mismatch
     - integrator.offset_mv, mean and three sigma of 40 samples at tt_0 and tt_60
     - -3 mV to 3 mV
     - The mismatch share, at the corners where the specification's offset row draws its samples.
   * - summing, plate and parking on-resistance in the low-voltage mode (stretch)
     - as at 0.9 V
     - 1593, 13090 and 11182 kohm
     - Each 0.9 V limit times 9/2, because the 2 kHz phases are 9/2 times longer.
   * - offset_systematic_low_voltage (stretch)
     - integrator.offset_mv at 0.7 V and 2 kHz
     - -2 mV to 2 mV
     - As at 0.9 V.
   * - gain_bandwidth_low_voltage (stretch)
     - inverter.gbp_khz
     - at least 1.47 kHz
     - The 6.6 kHz floor times 2/9, rounded up.
   * - comparator_threshold
     - comparator.threshold_mv
     - -9.5 mV to 9.5 mV
     - V_s2 centres on the comparator's threshold. The behavioural model (``make model``, dsm_vs2_min and dsm_vs2_max) puts it within 0.2654 V to 0.6363 V with the threshold at mid-rail, 38.7 mV inside the 0.225 V to 0.675 V that the integrators' inverters keep, and the threshold takes a quarter of that margin.
   * - comparator_threshold_mismatch
     - comparator_threshold.threshold_below_mv, mean and three sigma of 40 samples at tt_0 and tt_60
     - -9.5 mV to 9.5 mV
     - As the threshold, at the corners where the specification draws its mismatch samples.
   * - comparator_hysteresis
     - comparator.hysteresis_mv
     - -1 mV to 1 mV
     - Each input of the decision-time row stays at least 0.5 mV past the threshold that holds after the opposite decision.
   * - comparator_decision_time
     - comparator.decision_ns
     - at most 555 ns
     - The decision reaches tap 0 and C_S2 in the same phase 2. I2 settles there slowest, 2.836 time constants of 19.56 us at ss_0 in the 55.46 us of the phase. A delay of 1 % of the half period leaves 2.807, and I2's settling error grows by 2.9 %.
   * - comparator_kickback
     - comparator.kickback_mv
     - at most 17 mV
     - I2 settles the step within phase 2, and the 5.87 % left at its end moves V_s2 for the next decision with the direction of this one, as hysteresis would. At 17 mV that is the hysteresis row's 1 mV.
   * - comparator_current
     - comparator.idd_na
     - at most 47 nA
     - The share that the ff_60 budget gave the comparator before it was drawn, J1 at its trip point (37.80 nA) and six switches counted as plate switches (9.43 nA).
   * - moscap_capacitance
     - moscap.capacitance_pf
     - at least 10 pF
     - V_R moves by at most 21.1 mV at ss_0 in the bypass study, within half of I0's 2/(gm/I_D), so I0 restores it within 4 % of its linear law and the study's shares hold.
   * - comparator_decision_time_low_voltage (stretch)
     - comparator.decision_ns at 0.7 V and 2 kHz
     - at most 2500 ns
     - 1 % of the 2 kHz half period.
   * - comparator_hysteresis_low_voltage (stretch)
     - comparator.hysteresis_mv at 0.7 V and 2 kHz
     - -1 mV to 1 mV
     - As at 0.9 V.
   * - route_coupling
     - route_coupling.shielded_mv_per_v
     - at most 0.94 mV/V
     - Each of the first integrator's two summing routes may couple 5 % of the summing switch's 0.94 fC from one 0.9 V edge a cycle, 0.0522 fF, which over the test cell's 200 um and its shielded route's 55.2 fF is a step of 0.946 mV per volt.

The inverter bench finds the trip point by a coarse and a fine DC sweep, the search of benches/trip_point.sp that the sizing study shares, and sets the input source from that vector. It then reads the current from the operating point, the gain at 1 mHz and the unity-gain frequency from an AC sweep with 1 pF on the output. Each switch cell's bench (benches/summing_switch.sp, plate_switch.sp and parking_switch.sp, with the measures in benches/switch.sp) holds 1 mV across the closed gate at mid-rail, at V_R and swept over the input range, and takes the largest on-resistance of the sweep. It then opens a second copy onto the held node for the charge. Last it opens the gate, puts the supply on side a and ground on side b and the other way round, reads the current where it leaves the switch on the low side, and prints the larger of the two.

Results
-------

The figures below are those of run 3, ``signoff run signoff/tilsa.toml`` on commit 3e050e6, on the extracted netlists (capacitance only), at VDD = 0.9 V. The run ends in SIGNOFF PASS with DRC and LVS clean.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - inverter
     - 1029
   * - summing_switch
     - 190
   * - plate_switch
     - 194
   * - parking_switch
     - 91

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point (V)
     - Gain (dB)
     - Current (nA)
     - GBW into 1 pF (kHz)
   * - tt_0
     - 0.4379
     - 45.35
     - 4.162
     - 28.18
   * - tt_60
     - 0.4678
     - 46.71
     - 17.26
     - 82.81
   * - ss_0
     - 0.4137
     - 44.56
     - 1.126
     - 8.38
   * - ss_60
     - 0.445
     - 46.34
     - 6.613
     - 37.47
   * - ff_0
     - 0.4614
     - 46.13
     - 13.07
     - 75.17
   * - ff_60
     - 0.4884
     - 46.26
     - 37.8
     - 148.1

.. list-table::
   :header-rows: 1

   * - Corner
     - Summing R_on at V_R (kohm)
     - Parking R_on at V_R (kohm)
     - Plate R_on mid-rail (kohm)
     - Plate R_on largest (kohm)
     - Summing off current (nA)
     - Plate off current (nA)
     - Parking off current (nA)
   * - tt_0
     -
     -
     - 190.7
     - 677.4
     - 0.004998
     - 0.004442
     - 0.002745
   * - tt_60
     -
     -
     - 45.82
     - 131.7
     - 0.08596
     - 0.1561
     - 0.06498
   * - ss_0
     - 277
     - 651
     - 418.7
     - 2569
     - 0.004027
     - 0.002688
     - 0.002015
   * - ss_60
     -
     -
     - 86.11
     - 320.5
     - 0.02612
     - 0.0514
     - 0.01409
   * - ff_0
     -
     -
     - 86.93
     - 215.9
     - 0.01684
     - 0.01663
     - 0.01408
   * - ff_60
     -
     -
     - 25.04
     - 69.23
     - 0.5923
     - 0.7347
     - 0.5547

The summing and parking rows of on-resistance at V_R apply at ss_0 and sf_0 only. The inverter's current spreads 34 times between ss_0 and ff_60. The sizing study sets how many copies of the cell each inverter needs from these two ends, the gain-bandwidth at ss_0 and the current at ff_60.

Crossings
---------

Each cell's bench also runs at the crossings that the ranges allow. For the cells these are the skewed corners, which the configuration holds as corners, and ss_0 and ff_60 at 0.7 V, where the stretch rows apply. The inverter's skewed corners come from run 1, ``signoff run signoff/tilsa.toml`` on commit 2e090ef, and its 0.7 V figures from run 2, ``signoff sim signoff/tilsa.toml inverter --corner ss_0 --at vdd=0.7`` and the same for ff_60, on the extracted netlists of the same commit. The trip_point row is for 0.9 V, so the trip points at 0.7 V are shown but not judged.

.. list-table:: Inverter
   :header-rows: 1

   * - Corner
     - Trip point (V)
     - Gain (dB)
     - Current (nA)
     - GBW into 1 pF (kHz)
     - Run
   * - sf_0
     - 0.3574
     - 44.26
     - 1.146
     - 8.585
     - 1
   * - sf_60
     - 0.3883
     - 46.16
     - 6.829
     - 39.27
     - 1
   * - fs_0
     - 0.5190
     - 46.00
     - 13.06
     - 72.95
     - 1
   * - fs_60
     - 0.5452
     - 44.94
     - 36.24
     - 137.8
     - 1
   * - ss_0, 0.7 V
     - 0.3284
     - 43.45
     - 0.0934
     - 0.8024
     - 2
   * - ff_60, 0.7 V
     - 0.4065
     - 44.79
     - 8.974
     - 48.88
     - 2

.. list-table:: Switches, run 3
   :header-rows: 1

   * - Corner
     - Summing R_on at V_R (kohm)
     - Parking R_on at V_R (kohm)
     - Plate R_on largest (kohm)
     - Summing off current (nA)
     - Plate off current (nA)
     - Parking off current (nA)
   * - sf_0
     - 11.71
     - 25.11
     - 2296
     - 0.006407
     - 0.007344
     - 0.003291
   * - sf_60
     -
     -
     - 290.6
     - 0.09889
     - 0.196
     - 0.05093
   * - fs_0
     -
     -
     - 227.9
     - 0.06784
     - 0.06905
     - 0.06588
   * - fs_60
     -
     -
     - 74.11
     - 1.711
     - 2.3
     - 1.701
   * - ss_0, 0.7 V
     - 6150
     - 14126
     - 24288
     -
     -
     -
   * - ff_60, 0.7 V
     - 487.7
     - 545.1
     - 205.6
     -
     -
     -

Every binding row holds at the skewed corners. The trip point comes within 4.8 mV of its upper limit at fs_60 and 7.4 mV of its lower limit at sf_0. At ss_0 and 0.7 V the inverter's gain-bandwidth is under its stretch row, and each switch's on-resistance is above its stretch row. The switches are sized for the binding rows, which a stretch row never moves, and signoff/pending lists these misses.

The first integrator has capacitors, so its offset also depends on the MIM corner. The figures below come from its bench on the extracted netlists of run 3, outside the configuration, with the kit's high and low capacitor parameters in place of the nominal ones. The nominal figures are those of the first integrator's offset table above. The offset scales with the MIM corner and stays within the offset_systematic row.

.. list-table:: First integrator's offset at the MIM corners (mV)
   :header-rows: 1

   * - Corner
     - MIM high
     - MIM low
   * - tt_0
     - -0.047
     - -0.073
   * - tt_60
     - 0.567
     - 0.822
   * - ss_0
     - -0.187
     - -0.266
   * - ff_60
     - 0.656
     - 0.950
   * - sf_0
     - -0.454
     - -0.588
   * - fs_60
     - 0.566
     - 0.863

.. list-table:: First integrator's offset in the low-voltage mode, 0.7 V and 2 kHz (mV), run 3's stretch row and the same run with the summing switches' junction areas set to zero in its extracted netlist
   :header-rows: 1

   * - Corner
     - Offset
     - Without the summing switches' junctions
   * - ss_0
     - -0.35
     -
   * - ff_60
     - 3.94
     - 1.40

The junctions of the summing nodes leak for 9/2 times longer a cycle, so the offset at ff_60 misses its stretch row. signoff/pending lists the miss.

Second source
-------------

The gain-bandwidth was compared with gm/(2 pi 1 pF), with gm the sum of both devices' gm at the trip point from the operating point of the schematic netlist. The gain was compared with the slope of the fine DC sweep at the trip point. Both were run with ngspice on the exported schematic netlist of the first size (four p fingers of 0.42 um), on commit dcecead, without wiring capacitance.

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

For the block size, four tests compare a bench with a second source and fail when the two differ by more than the tolerance in the table below. The inverter cell's AC gm at its trip point is compared with the slope of its DC transfer at every sizing corner by the sizing study (the note "Inverter sizing"). tests/off_current.sh builds an op deck of the plate switch's two devices, finger by finger, at ff_60, both off with 0.9 V across, sums their currents, and compares them with the plate switch's bench on the schematic netlist at ff_60 under ``signoff sim``. tests/integrator_charge.sh compares the first integrator's offset with the charge of one summing-node switch times 1.25/C_S, both on the variant build's schematic netlists at tt_0, where the summing-node switch has no dummies. The cases of tests/cases/integrator_bench.txt move vin by 2 mV and by -2 mV with ideal switches, conductances that follow phi and carry no charge, and the bench must print the shift. tests/caparray_ratios.sh runs the cap array's bench on the schematic netlist at tt_0. Each capacitance must be its units times 2 fF/um2 over a square of the drawn side plus 0.15 um, each ratio the ratio of the counts, and the wiring across C_F2 zero within 0.01 fF.

.. list-table::
   :header-rows: 1

   * - Test
     - Bench
     - Second source
     - Tolerance
     - Commit
   * - tests/off_current.sh
     - 0.7347 nA
     - 0.7390 nA, op deck
     - 25 %
     - e4f8b34
   * - tests/integrator_charge.sh
     - 6.036 mV
     - 6.045 mV, from -2.855 fC of the switch bench
     - 25 %
     - e4f8b34
   * - tests/cases/integrator_bench.txt, vin moved by 2 mV and by -2 mV
     - 1.967 mV and -1.965 mV at tt_0
     - the applied shift
     - 5 %
     - c5ebe7b
   * - tests/caparray_ratios.sh, C_F2
     - 799.552 fF
     - 65 units of 2 x 2.48 x 2.48 fF, 799.552 fF
     - 0.1 %
     - 86819dc

The integrator bench prints the shift 1.6 % short because of I1's finite gain. On the extracted variant cells the hand figure is 6.28 mV, against the bench's offset at tt_0 without dummies in the first integrator's offset table.

Tests
-----

tests/generators.tcl runs each case of tests/cases/generator_parameters.tcl in Magic. Every limit of the tables above has a case just inside and one just past it, and the cases also cover unknown and wrong-kind device names (the made-up kit name nokit), garbled values, unknown keys and a parameter list of odd length. A refused case must be refused by the generator's own check, name the parameter, and leave no cell behind. tests/netlist.sh edits a copy of the sizes and checks that the schematic export follows a changed size and a change of series devices, and refuses a missing key, a device name that does not match the kit symbol, a garbled number and an illegal series count. For the cap array it checks that every instance follows the changed counts and unit of tests/cases/caparray_sizes.tcl, and it refuses a count that does not split into equal pieces, a garbled or missing count and a unit of zero.

tests/bench_cases.sh runs a bench deck with the stand-in cells of a case list. The cases of tests/cases/switch_bench.txt run the plate switch's bench with cells of known off current and coupling. One leaks 12 nA with side a high and 9 nA with side b high, the other the reverse, and the bench must print 12 nA for both. One couples 1 fF from phi to side b and must print -0.8991 fC, and one couples 1 fF from phi_bar and must print 0.8991 fC. A cell without its phi_bar port and a missing cell must make the run fail without a figure, and the first integrator's bench has the same two cases.

Layout rules
------------

Signoff's DRC and LVS do not see two features that the primitives rely on, the tap rings around the devices and the ring of dummy units around a MIM array. rules/layout_rules.py checks both in KLayout's Python, which the machine names in ``$PYTHON_EXE``. It takes one or more GDS files and checks the top cell of each flat. ``make rules`` runs it on the four cells above and on the cap array after ``make layouts``, and ``make test`` includes it. ::

    $PYTHON_EXE rules/layout_rules.py build/gds/inverter.gds build/gds/caparray.gds

.. list-table:: Checks of the layout rule script
   :header-rows: 1

   * - Check
     - Passes when
   * - guard rings
     - Every gate outside the n-well lies in the hole of a closed p+ tap ring, and every gate inside the n-well lies in the hole of a closed n+ tap ring
   * - dummy ring
     - The capm rectangles of each array have one size and sit on a lattice of uniform x and y pitch, every site of the lattice's outer rows and columns holds a unit, and the top plate of every such unit is shorted to its own bottom plate

A gate is poly over diffusion, and a tap is p+ or n+ by the implant over it. A ring with a gap has no hole, however narrow the gap, so its gates fail, and so does a gate that straddles the well edge. Capm shapes up to 20 um apart belong to one array, and the lattice is taken from the distinct x and y centres of its units. A dummy's short is found by net extraction, in which via3 on capm joins the top plate to met4 and via3 on bare met3 joins met4 to met3. Names and labels are not used.

The script prints one line for each file and check and gives every failure with its place in um. It exits with 1 unless every file passed. A file that is missing, is not GDS, has other than one top cell, or holds neither a gate nor a capm shape fails, since there is nothing to pass.

.. list-table:: ``make rules`` on commit 72b921e
   :header-rows: 1

   * - Cell
     - n gates in closed rings
     - p gates in closed rings
     - Dummy ring
   * - inverter
     - 3
     - 5
     -
   * - summing_switch
     - 3
     - 3
     -
   * - plate_switch
     - 2
     - 2
     -
   * - parking_switch
     - 2
     - 2
     -
   * - caparray
     -
     -
     - 116 units around a lattice of 33 by 27 sites, complete

The comparator, drawn later, gives 12 n gates and 13 p gates in closed rings on commit 7c12560: J1's 3 and 5, and the 9 n and 8 p devices of its latch side. ``make rules`` now takes it with the four cells above.

Dummy fingers count as gates. The guard_ring_missing fault leaves the inverter's p+ tap ring out and the dummy_unit_missing fault one dummy of the cap array's ring, and the script fails on each in ``signoff run signoff/tilsa.toml``.

The script does not check that a ring is contacted or tied to a rail, that an n+ ring stands in its n-well, or which net the dummies are on. It leaves the sites inside the outer ring alone, so a missing or shorted inner unit passes here unless its whole row or column is gone. LVS has to catch those.

tests/rules.py draws small layouts at test time with tests/cases/rules_layouts.py and runs the script on them and on the four built cells. The ring cases are an n gate in a closed p+ ring, the same ring with a gap of 0.005 um, a p gate in a closed n+ ring, the wrong kind of ring for each kind of gate, and a gate across the well edge. The array cases are a 5 by 4 lattice with a complete ring of dummies, then one ring unit, a corner unit or the whole outer column removed, and a ring unit with its short cut. A unit 0.01 um larger, one 0.01 um smaller and one moved by 0.005 um take the lattice apart, and two arrays 20 um apart are taken as one and fail, while 20.005 um apart they pass as two. Unreadable files, two top cells, no cell and an empty cell must fail.

Variant build
-------------

The block sizes leave out series devices, the summing-node switch without dummies, a switch of one finger with dummies and a MOS capacitor of short fingers. signoff/variants.toml signs these options off with the same corners, benches and rows, on cells drawn from the sizes in tests/cases/variant_sizes.tcl. They are an inverter of two 20 um devices in series per finger (l = 40 um, with the block size's three p fingers of 0.6 um), the summing switch without dummies, the parking switch in one finger with dummies, and the MOS capacitor in eight fingers of 27 um by 10 um, the block size's gate area. ``make`` builds this variant into build/variants beside the block-size cells. The rows of the dummies' charge and of the first integrator's offset stay in signoff/tilsa.toml, and the variant's summing switch gives the offset without dummies in the table above.

``signoff run signoff/variants.toml`` on commit 3e050e6 ends in SIGNOFF OPEN with DRC and LVS clean. There the inverter measures 2021 um2, the summing switch 105 um2 and the parking switch 155 um2. The inverter figures below come from ``signoff run signoff/variants.toml`` on commit 2e090ef.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point (V)
     - Gain (dB)
     - Current (nA)
     - GBW into 1 pF (kHz)
   * - tt_0
     - 0.4390
     - 49.69
     - 2.221
     - 14.48
   * - tt_60
     - 0.4684
     - 50.39
     - 8.657
     - 39.7
   * - ss_0
     - 0.4154
     - 49.50
     - 0.6227
     - 4.563
   * - ss_60
     - 0.4459
     - 50.28
     - 3.453
     - 18.68
   * - ff_0
     - 0.4618
     - 49.97
     - 6.654
     - 36.68
   * - ff_60
     - 0.4890
     - 49.96
     - 18.47
     - 69.93

Doubling the channel halves the current and the gain-bandwidth and adds 3.7 dB to 4.9 dB of gain. It also takes the gain-bandwidth at ss_0 and 0.7 V to 0.443 kHz. At ss_0 the variant misses the gain_bandwidth row. The block does not use this variant, and signoff/pending lists the miss.

The variant build draws the comparator too, and its J1 is then the variant inverter, with half the cell's gm into twice its input capacitance. At ss_0 J1's output is still near the rail of the last decision at the end of a phase, and the search from above finds no threshold inside its window (``signoff run signoff/variants.toml`` in .ci/run on commit 7c12560, which ends in SIGNOFF OPEN). The block's comparator takes the block's inverter cell, and signoff/pending lists the variant's rows.

Open items
----------

signoff/pending lists the low-voltage stretch rows that the switches, the first integrator and the comparator miss, the variant comparator's rows, and the lvs item of the route coupling cell, which signoff refuses for a cell without devices.
