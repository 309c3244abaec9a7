# Sizes of the variant build, which signs off the options that the block sizes leave out

source [file join [file dirname [file normalize [info script]]] .. .. design sizes.tcl]

namespace eval tilsa::size {
    dict set inverter l 40
    dict set inverter series 2
    dict set switch dummies 1
}
