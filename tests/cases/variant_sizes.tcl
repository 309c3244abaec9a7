# Sizes of the variant build, which signs off the options that the block sizes leave out.
# These are series devices in the inverter, the summing-node switch without dummies, and a switch
# in one finger with dummies.

source [file join [file dirname [file normalize [info script]]] .. .. design sizes.tcl]

namespace eval tilsa::size {
    dict set inverter l 40
    dict set inverter series 2
    dict set summing_switch dummies 0
    dict set parking_switch fingers 1
    dict set parking_switch dummies 1
}
