# Switch sizes whose hand n gate charge is 8.5 fF/um2 10 x 1 um2 0.9 V = 76.5 fC
source [file join [file dirname [file normalize [info script]]] .. .. design sizes.tcl]
namespace eval tilsa::size {
    dict set switch wn 10
    dict set switch ln 1
    dict set switch wp 2
    dict set switch lp 5
}
