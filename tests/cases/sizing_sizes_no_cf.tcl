# Block sizes without the feedback capacitor, which the inverter's sizing run must refuse

source [file join [file dirname [file normalize [info script]]] .. .. design sizes.tcl]

namespace eval tilsa::size {
    dict unset capacitors cf
}
