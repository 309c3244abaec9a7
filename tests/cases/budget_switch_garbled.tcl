# Switch sizes with a unit on the plate switch's n width
source [file join [file dirname [file normalize [info script]]] .. .. design sizes.tcl]
namespace eval tilsa::size {
    dict set plate_switch wn 10u
}
