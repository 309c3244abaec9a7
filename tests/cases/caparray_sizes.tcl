# Block sizes with every count of the cap array changed and a larger unit

source [file join [file dirname [file normalize [info script]]] .. .. design sizes.tcl]

# The array takes its counts from the capacitor list when the sizes are read, so both are set.
namespace eval tilsa::size {
    foreach {name count} {cs 40 ca 160 cf 320 cs1 30 cs2 14 cf2 64} {
        dict set capacitors $name $count
        dict set caparray $name $count
    }
    dict set caparray unit 2.5
}
