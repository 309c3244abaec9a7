# Block sizes of the TILSA primitives, read by the layout generators, the xschem schematics and the sizing study

namespace eval tilsa::size {
    # The cell of every inverter. Three p fingers centre the trip point between sf_0 and
    # fs_60, and L stays at the models' 20 um, so the block sets current by copies of it.
    variable inverter {
        w 0.6
        l 20
        pfingers 3
        series 1
        dummies 1
        nfet sky130_fd_pr__nfet_01v8_lvt
        pfet sky130_fd_pr__pfet_01v8_lvt
    }

    # Sized for off current at fs_60 and ff_60 and on-resistance at ss_0, at 0.9 V and 0.7 V
    variable switch {
        wn 48
        ln 0.5
        wp 4
        lp 2
        dummies 0
        nfet sky130_fd_pr__nfet_01v8_lvt
        pfet sky130_fd_pr__pfet_01v8_lvt
    }

    # Copies of the inverter cell, wired in parallel, in each of the block's inverters. I1 settles
    # the first integrator in phase 1 at ss_0 and needs four (the sizing study).
    variable inverters {
        i0 1
        i1 4
        i2 1
        j1 1
    }

    # Units of cap_mim_m3_1 in each capacitor, and the unit's capacitance with the model's dw
    variable capacitors {
        unit_ff 12.3
        cs 48
        ca 192
        cf 384
        cs1 32
        cs2 16
        cf2 65
    }
}

proc tilsa::size::get {cell key} {
    variable $cell
    dict get [set $cell] $key
}
