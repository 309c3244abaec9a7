# Switch sizes with a unit on a width
source [file join [file dirname [file normalize [info script]]] .. .. design sizes.tcl]
namespace eval tilsa::size {
    dict set switch wn 10u
}
