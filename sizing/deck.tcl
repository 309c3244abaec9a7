# Print a bench as a deck that runs on its own at a corner

source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[catch {
    set options [sizing::options \
        "tclsh sizing/deck.tcl -bench FILE -corner NAME ?-vdd V? ?-netlists LIST?" \
        {-bench "" -corner "" -vdd "" -netlists ""} $argv]
    foreach option {-bench -corner} {
        if {[dict get $options $option] eq ""} {
            sizing::fail "$option is missing"
        }
    }
    puts -nonewline [sizing::deck [dict get $options -bench] [dict get $options -corner] \
        [dict get $options -netlists] [dict get $options -vdd]]
} message]} {
    puts stderr $message
    exit 1
}
