# TILSA xschem setup

set tilsa_xschem_dir [file dirname [file normalize [info script]]]
set tilsa_root [file dirname $tilsa_xschem_dir]

# Kit setup
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(PDK)] || $env(PDK) eq {}} {
    set env(PDK) sky130A
}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# TILSA symbols before the kit's
set XSCHEM_LIBRARY_PATH $tilsa_xschem_dir:$XSCHEM_LIBRARY_PATH

# The kit's waveform-viewer port is cleared, since each batch run would otherwise hold a TCP
# listener.
set bespice_listen_port {}

# Block or variant sizes
if {[info exists env(TILSA_SIZES)] && $env(TILSA_SIZES) ne {}} {
    source $env(TILSA_SIZES)
} else {
    source [file join $tilsa_root design sizes.tcl]
}

# Series chains
# CHAINS chains of COUNT series devices are one instance BASE[N..1], N = CHAINS * COUNT.
# Device k of a chain runs from inner net k to inner net k - 1, where net COUNT is HEAD and
# net 0 is TAIL. Each chain has inner nets of its own, as each finger of the layout has its
# own diffusion strip.
namespace eval tilsa::schematic {}

proc tilsa::schematic::chain_name {base count {chains 1}} {
    set total [expr {$count * $chains}]
    if {$total == 1} {
        return $base
    }
    return "${base}\[${total}..1\]"
}

proc tilsa::schematic::chain_head {head inner count {chains 1}} {
    chain_nets $head $inner $count $chains head
}

proc tilsa::schematic::chain_tail {inner tail count {chains 1}} {
    chain_nets $tail $inner $count $chains tail
}

proc tilsa::schematic::chain_nets {end inner count chains side} {
    set nets {}
    for {set i [expr {$count * $chains}]} {$i >= 1} {incr i -1} {
        set chain [expr {($i - 1) / $count + 1}]
        set device [expr {($i - 1) % $count + 1}]
        if {$side eq "head"} {
            set node [expr {$device == $count ? 0 : $device}]
        } else {
            set node [expr {$device - 1}]
        }
        if {$node == 0} {
            lappend nets $end
        } elseif {$chains == 1} {
            lappend nets $inner$node
        } else {
            lappend nets ${inner}${chain}_$node
        }
    }
    join $nets ,
}

# Derived sizes
proc tilsa::schematic::series {} {
    tilsa::size::get inverter series
}

# With series devices the p fingers are separate chains, because mult on one chain would
# join their inner nets.
proc tilsa::schematic::pfet_chains {} {
    if {[series] == 1} {
        return 1
    }
    tilsa::size::get inverter pfingers
}

proc tilsa::schematic::pfet_mult {} {
    expr {[tilsa::size::get inverter pfingers] / [pfet_chains]}
}

proc tilsa::schematic::series_length {} {
    expr {double([tilsa::size::get inverter l]) / [series]}
}

# Switch role, set through xschem's --tcl option
proc tilsa::schematic::role {} {
    if {![info exists ::tilsa_role]} {
        error "tilsa_role names no switch role: export transmission_gate.sch with --tcl {set tilsa_role CELL}"
    }
    return $::tilsa_role
}

# Each device is its fingers through mult, so that a simulation sees the finger width, which
# sets a narrow device's threshold. A dummy is half its device, in half as many fingers of the
# same width, or in one finger of half the width.
proc tilsa::schematic::fingers {} {
    tilsa::size::get [role] fingers
}

proc tilsa::schematic::finger {key} {
    expr {double([tilsa::size::get [role] $key]) / [fingers]}
}

proc tilsa::schematic::dummy_fingers {} {
    expr {max(1, [fingers] / 2)}
}

proc tilsa::schematic::dummy_finger {key} {
    expr {[tilsa::size::get [role] $key] / 2.0 / [dummy_fingers]}
}

proc tilsa::schematic::ignore_unless {cell key} {
    if {[tilsa::size::get $cell $key]} {
        return false
    }
    return true
}

# Cap array units
# A capacitor drawn in equal pieces, the C_S pieces and the halves of C_S1 and C_S2, gets
# count / pieces units a piece. A count that does not divide is refused, since rounding would
# netlist a ratio that the layout does not draw.
proc tilsa::schematic::units {capacitor {pieces 1}} {
    set count [tilsa::size::get caparray $capacitor]
    if {![string is integer -strict $count] || $count < $pieces || $count % $pieces} {
        error "caparray $capacitor = '$count' is not a whole number of units in $pieces equal pieces"
    }
    expr {$count / $pieces}
}
