Modulator
=========

``dsm`` is a switched-capacitor delta-sigma modulator of second order with a single-bit quantizer, built around inverters instead of amplifiers. It converts a single-ended input between the rails from one 0.9 V supply, clocked at 9 kHz and read at an oversampling ratio of 256. The loop is that of "Ultralow-Power Inverter-Based Delta-Sigma Modulator for Wearable Applications", Section II and the Appendix. ``dsm_nofir``, the same loop without the FIR feedback, is built by the same generator from the same primitives and serves as the reference of the rows that compare the two loops, fir_step and fir_gain.

Loop
----

Two integrators in cascade feed a clocked comparator. The supply is the full scale, the DAC levels are the rails, and the input is centred on VDD/2, so an input at mid-scale gives a bit density of one half. The second integrator takes V_s1, the first integrator's output at the end of phase 1, and the present bit. The first integrator takes the input and the mean of the present bit and the three before it, v[n] to v[n-3]. This feedback is the 3-tap FIR DAC, with three delays and four equal taps. It shrinks the steps of V_s1 that the first inverter has to settle. In ``dsm_nofir`` all four taps carry the present bit. The difference equations and the per-phase sequence of both loops are in the note "Behavioural model" (doc/model.rst).

The first integrator is the Nagaraj integrator with correlated double sampling, in the form with three capacitors. C_A sits between I1's input v_n and node A. In phase 1 node A is held on V_R, the trip point of the self-biased inverter I0, and C_F closes I1's loop from v_n. In phase 2 node A floats on C_A and C_F closes the loop from node A. C_S is split into four equal pieces, one for each tap, with their inner plates on node A. Since C_A carries I1's input error from one phase to the next, the offsets of I0 and I1 reach the input only through a discrete-time derivative and leave the band.

The second integrator is the parasitic-insensitive integrator with two inputs around I2. C_S1 and C_S2 are each split into two equal halves. Their driven plates take vdd on one half and vss on the other, so the reference charge is that of VDD/2. Their summing-node plates park on V_R while they sample and move to I2's input while they integrate. I2 is the same drawn cell as I0, so its trip point drops out, V_s1 centres on VDD/2, and only the mismatch of I0 and I2 moves the centre, by (C_S1 + C_S2)/C_S1 times that mismatch (finding L1 in the note "Design review findings", doc/design_review.rst).

The comparator amplifies V_s2 with a copy of the inverter cell, J1, and decides at the start of phase 2, when a clocked latch compares J1's output with V_R. Its output returns to vss outside phase 2. The decision reaches tap 0 and C_S2 in the same phase 2 through the latch LQ, which is transparent in phase 2 and holds through phase 1. The flip-flops D1 to D3 delay it for the other taps, and D1's output is dout.

Coefficients and capacitors
---------------------------

Every capacitor is a whole number of cap_mim_m3_1 units of 12.3 fF, the unit's capacitance with the kit model's width correction. The counts are set in design/sizes.tcl, which the layout generators, the schematics and the sizing study read.

.. list-table:: Coefficients and unit counts (design/sizes.tcl)
   :header-rows: 1

   * - Coefficient
     - Ratio
     - Units
   * - a1 = b1
     - C_S/C_F
     - 48/384, C_S in four pieces of 12
   * - a_A
     - 1 + C_A/C_F
     - 1 + 192/384
   * - c1
     - C_S1/C_F2
     - 32/65, in two halves of 16
   * - a2
     - C_S2/C_F2
     - 16/65, in two halves of 8

The coefficients are the final set of the note "Behavioural model", which compares them with the paper's and gives the block's a2 from these counts. The specification's rows a1, c1 and a2 hold the extracted ratios to that set. C_F2 is one unit more than four times C_S2, which brings a2 and c1 both within 0.5 % of the set and leaves the rest of each row for wiring capacitance.

Clocking
--------

A cycle is phase 1 while clk is high and phase 2 while clk is low. A non-overlap generator of kit nor2, inverter and buf_1 cells makes both phases and their complements, with a gap between them, and early copies for the switches on the summing nodes (v_n, node A and I2's input). Those switches open first, so the switches on the driven plates set the sampling instant, and the charge of a driven-plate switch then goes into a low-impedance source instead of an integrator. The gap has no kit delay cells, because at 0.7 V and ss_0 two of them would take most of a phase of the 2 kHz clock (finding L3).

D1 to D3 take the rising edge of phase 1 as their clock. That edge comes a gap later than the rising edge of clk, by which time every switch of phase 2 is open, so no tap moves while charge is still being integrated (finding S5).

.. list-table:: Ports of ``dsm``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vin
     - input
     - Analog input between the rails, mid-scale at VDD/2
   * - clk
     - input
     - Clock with equal halves, swinging between the rails. While it is high the block is in phase 1
   * - dout
     - output
     - D1's output. Each new bit appears a non-overlap gap after the rising edge of clk, so a reader samples it on the falling edge
   * - vdd
     - supply
     - Supply of every branch, the DAC reference included
   * - vss
     - ground
     - Ground and substrate

Specification
-------------

The specification is the locked file of which signoff/dsm.limits.toml is a copy. Its rows apply at tt, ss and ff, each at 0 C and 60 C, all at 0.9 V. These are its binding rows.

==============  ======================  ====
Row             Limit                   Unit
==============  ======================  ====
sinad           at least 68             dB
supply_current  at most 400             nA
offset          -5 to 5                 mV
offset_corners  -5 to 5                 mV
a1              0.123125 to 0.126875
c1              0.48659 to 0.50141
a2              0.24231 to 0.24969
swing_low       at least 0.225          V
swing_high      at most 0.675           V
area            at most 50000           um2
fir_step        at least 1.0
==============  ======================  ====

The offset row takes \|mean\| + 3 sigma over 40 mismatch samples at tt_0 and tt_60, and offset_corners holds the offset at every corner without mismatch. fir_step, the largest V_s1 step of ``dsm_nofir`` over that of ``dsm``, is judged at tt_0. The stretch rows sinad_stretch, gain_error, low_voltage (0.7 V and 2 kHz) and fir_gain are judged but do not bind.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Built from
   * - I0, I1, I2
     - V_R, and the amplifiers of the first and second integrators
     - ``inverter``, I1 in parallel copies
   * - MC
     - Bypass capacitor on V_R
     - ``moscap``
   * - CMP
     - J1 as preamplifier, and a latch clocked by phase 2 that compares its output with V_R
     - ``comparator``, with J1 a copy of the inverter cell and a latch of its own
   * - Switches
     - Summing node, driven plate and parking, by role
     - ``transmission_gate``, as ``summing_switch``, ``plate_switch`` and ``parking_switch``
   * - Capacitors
     - C_S, C_A, C_F, C_S1, C_S2 and C_F2 in one common-centroid array with a ring of dummy units
     - ``caparray``
   * - v_n, node A, I2's input
     - Routes of the summing nodes
     - ``shielded_route``
   * - LQ, D1 to D3, B1 to B4, clock generator
     - Decision latch, FIR delay line, tap drivers, non-overlapping phases
     - kit cells dlxtp_1, dfxtp_1, buf_1, nor2_1 and inv_1

Every inverter is made of copies of the one inverter cell, so their trip points match to first order. The note "Inverter sizing" (doc/sizing.rst) sets the copies of each. The note "Primitives" (doc/primitives.rst) says which switch takes which cell. The tap ring, ``guard_ring``, is drawn inside the inverter, switch and comparator cells and around the cap array.

Status
------

The inverter, the transmission gate in its three cells, the tap ring, the cap array, the comparator and the MOS capacitor are drawn and signed off at their block sizes, with the benches of the first integrator's offset with unit capacitors in place of the cap array, the second integrator's centre, the array's ratios and the comparator's decision. The cap array's coupling into v_n fails the first integrator's offset. The layout rule script checks the tap rings and the dummy ring, and the faults of the array and the rule script are planted. The behavioural model with its spectrum and step measures and the inverter sizing study are done. The shielded route is drawn and signed off in its coupling test cell, but for LVS, which signoff refuses for a cell without devices. The clock generator is still to come, and so are the schematics of ``dsm`` and ``dsm_nofir``, their top-level generator and layout, the block's benches, the faults on the block, and the LEF, symbol, Verilog-A and datasheet views. signoff/pending lists each of them with its reason.
