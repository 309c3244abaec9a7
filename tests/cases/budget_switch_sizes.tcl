# Switch sizes by role whose hand n gate charges at 8.5 fF/um2 and 0.9 V are 76.5 fC (10 x 1 um2),
# 122.4 fC (16 x 1 um2) and 61.2 fC (4 x 2 um2)
source [file join [file dirname [file normalize [info script]]] .. .. design sizes.tcl]
namespace eval tilsa::size {
    dict set summing_switch wn 10
    dict set summing_switch ln 1
    dict set plate_switch wn 16
    dict set plate_switch ln 1
    dict set parking_switch wn 4
    dict set parking_switch ln 2
}
