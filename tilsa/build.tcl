# GDS of the primitives at their block sizes

set root [file dirname [file dirname [file normalize [info script]]]]

# The cells are those of the primitives' specification. TILSA_SIZES and TILSA_BUILD select
# another sizes file and build folder.
proc build {root} {
    source [file join $root tilsa tilsa.tcl]
    source [file join $root sizing common.tcl]
    set sizes [file join $root design sizes.tcl]
    if {[info exists ::env(TILSA_SIZES)] && $::env(TILSA_SIZES) ne ""} {
        set sizes [file normalize $::env(TILSA_SIZES)]
    }
    set out [file join $root build gds]
    if {[info exists ::env(TILSA_BUILD)] && $::env(TILSA_BUILD) ne ""} {
        set out [file join $root $::env(TILSA_BUILD) gds]
    }
    source $sizes
    drc off
    snap internal
    file mkdir $out
    foreach table [sizing::toml_tables $sizing::primitives_file cell] {
        set cell [dict get $table name]
        tilsa::[sizing::generator $cell] $cell [set tilsa::size::$cell]
        load $cell
        gds write [file join $out $cell.gds]
    }
}

# Errors are printed and end the run non-zero, since Magic in batch mode hides them and goes on.
if {[catch {build $root} message]} {
    puts stderr "build: $::errorInfo"
    exit 1
}
quit -noprompt
