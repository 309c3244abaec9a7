# Block sizes with no copy of the inverter cell in I1, which the inverter's sizing run must refuse

source [file join [file dirname [file normalize [info script]]] .. .. design sizes.tcl]

namespace eval tilsa::size {
    dict set inverters i1 0
}
