# Corners, specification, netlists, decks and figure files of the sizing study

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable primitives_file [file join $root signoff primitives_spec.toml]
    variable limits_file [file join $root signoff dsm.limits.toml]

    # The budget is summed where the block draws most
    variable budget_corner ff_60
}

proc sizing::fail {message} {
    return -code error -errorcode {SIZING} "sizing: $message"
}

proc sizing::read_file {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Line numbers and lines of a file, without blank lines and # comments
proc sizing::content_lines {path} {
    set lines {}
    set index 0
    foreach line [split [read_file $path] \n] {
        incr index
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $index $line
        }
    }
    return $lines
}

proc sizing::number {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) != Inf}
}

# Array tables of a configuration
# Only the form that signoff's files use is read: [[NAME]] headers with one key = value a line.
# A quoted value loses its quotes, and arrays and inline tables stay as written.
proc sizing::toml_tables {path name} {
    set tables {}
    set table ""
    set inside 0
    foreach {index line} [content_lines $path] {
        if {[regexp {^\[\[?([A-Za-z0-9_.]+)\]\]?$} $line -> header]} {
            if {$inside} {
                lappend tables $table
            }
            set inside [expr {$header eq $name && [string match {\[\[*} $line]}]
            set table {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$path line $index is not 'key = value': $line"
        }
        if {[dict exists $table $key]} {
            fail "$path line $index repeats $key"
        }
        regexp {^"([^"]*)"$} $value -> value
        dict set table $key $value
    }
    if {$inside} {
        lappend tables $table
    }
    return $tables
}

# Generator that draws a cell of the primitives' specification
# The switch roles are cells of the transmission gate, and every other cell is named after its generator.
proc sizing::generator {cell} {
    expr {[string match *_switch $cell] ? "transmission_gate" : $cell}
}

# Corners of the primitives' specification, by name, each with its process, temperature and supply
# A file is read once, since every deck asks for its corner.
proc sizing::corners {{path ""}} {
    variable read_corners
    if {$path eq ""} {
        set path $sizing::primitives_file
    }
    if {[info exists read_corners] && [dict exists $read_corners $path]} {
        return [dict get $read_corners $path]
    }
    set corners {}
    foreach table [toml_tables $path corner] {
        foreach key {name process temp vdd} {
            if {![dict exists $table $key]} {
                fail "$path has a corner without $key"
            }
        }
        set name [dict get $table name]
        if {[dict exists $corners $name]} {
            fail "$path repeats corner $name"
        }
        if {[dict get $table process] ni {tt ss ff sf fs}} {
            fail "$path gives corner $name the process '[dict get $table process]'"
        }
        foreach key {temp vdd} {
            if {![number [dict get $table $key]]} {
                fail "$path gives corner $name $key = '[dict get $table $key]', not a number"
            }
        }
        if {[dict get $table vdd] <= 0} {
            fail "$path gives corner $name a supply of [dict get $table vdd] V"
        }
        dict set corners $name [dict filter $table key process temp vdd]
    }
    if {![dict size $corners]} {
        fail "$path has no corners"
    }
    dict set read_corners $path $corners
    return $corners
}

proc sizing::corner {name} {
    set corners [corners]
    if {![dict exists $corners $name]} {
        fail "no corner $name in $sizing::primitives_file"
    }
    dict get $corners $name
}

# The specification's supply, clock, supply-current limit and SINAD floor
# The clock has no key of its own, so it is read from the file's opening comment.
proc sizing::specification {{path ""}} {
    if {$path eq ""} {
        set path $sizing::limits_file
    }
    set text [read_file $path]
    set header {}
    foreach line [split $text \n] {
        if {[string index $line 0] ne "#"} {
            break
        }
        append header $line \n
    }
    if {![regexp {f_ck ([0-9.]+) kHz} $header -> clock_khz] || ![number $clock_khz]} {
        fail "$path does not state f_ck in kHz in its opening comment"
    }

    set supplies [lsort -unique -real [lmap corner [dict values [corners $path]] {dict get $corner vdd}]]
    if {[llength $supplies] != 1} {
        fail "$path has corners at [join $supplies {, }] V, not one supply"
    }

    set rows {}
    foreach table [toml_tables $path spec] {
        if {[dict exists $table name]} {
            dict set rows [dict get $table name] $table
        }
    }
    set limits {}
    foreach {row bound key} {supply_current max supply_current_na sinad min sinad_db} {
        if {![dict exists $rows $row $bound] || ![number [dict get $rows $row $bound]]} {
            fail "$path has no number for the $bound of row $row"
        }
        dict set limits $key [dict get $rows $row $bound]
    }
    dict create supply_v [lindex $supplies 0] clock_hz [expr {$clock_khz * 1e3}] {*}$limits
}

# Lines that put the kit's combined models at a corner into a deck, the set that signoff's decks include
proc sizing::models {name} {
    set corner [corner $name]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set lib [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {
        fail "no model library $lib"
    }
    return ".lib $lib [dict get $corner process]\n.temp [dict get $corner temp]"
}

# Netlists of a sizes file, exported by xschem/netlist.sh into FOLDER/netlist
proc sizing::netlist {sizes folder} {
    set folder [file normalize $folder]
    file mkdir $folder
    set log [file join $folder netlist.log]
    set environment [list TILSA_SIZES=[file normalize $sizes] TILSA_BUILD=$folder]
    if {[catch {exec env {*}$environment sh [file join $sizing::root xschem netlist.sh] > $log 2>@1}]} {
        fail "netlist of $sizes failed, see $log"
    }
    return [file join $folder netlist]
}

# A bench as a deck that runs on its own
# The bench's title, then the corner's models and the netlists, then the bench with the
# files that it includes from its own folder written in. The supply is set on the .param vdd
# line, which may sit in an included file.
proc sizing::deck {bench corner netlists {supply ""}} {
    if {$supply eq ""} {
        set supply [dict get [corner $corner] vdd]
    }
    set lines [split [string trimright [read_file $bench] \n] \n]
    set deck [lindex $lines 0]\n[models $corner]\n
    foreach netlist $netlists {
        append deck ".include [file normalize $netlist]\n"
    }
    set body [bench_lines [lrange $lines 1 end] [file dirname [file normalize $bench]]]
    set count 0
    foreach line $body {
        incr count [regsub {^\.param vdd=\S+$} $line ".param vdd=$supply" line]
        append deck $line \n
    }
    if {$count != 1} {
        fail "$bench sets .param vdd $count times, not once"
    }
    return $deck
}

# A relative include is found beside the bench, or else from the root, as signoff finds it
proc sizing::bench_lines {lines folder} {
    set body {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]
                && [file pathtype $path] eq "relative"} {
            set included [file join $folder $path]
            if {[file exists $included]} {
                lappend body {*}[bench_lines [split [string trimright [read_file $included] \n] \n] \
                    [file dirname $included]]
            } else {
                lappend body ".include [file join $sizing::root $path]"
            }
            continue
        }
        lappend body $line
    }
    return $body
}

# Writes each deck to its own folder as run.sp, runs them jobs at a time, one ngspice thread
# each, and returns the folders whose run failed. A run fails when ngspice exits non-zero.
proc sizing::simulate {decks jobs} {
    set folders {}
    foreach {folder text} $decks {
        file mkdir $folder
        file delete -force [file join $folder run.log] [file join $folder status]
        set channel [open [file join $folder run.sp] w]
        puts -nonewline $channel $text
        close $channel
        lappend folders [file normalize $folder]
    }
    if {![llength $folders]} {
        return {}
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }

    set script {cd "$1" && ngspice -b run.sp > run.log 2>&1; echo $? > status}
    set list [join $folders \n]
    if {[catch {exec xargs -d \n -P $jobs -n 1 sh -c $script run << $list} message]} {
        fail "the ngspice runs did not start: $message"
    }

    set failed {}
    foreach folder $folders {
        set status [file join $folder status]
        if {![file exists $status] || [string trim [read_file $status]] ne "0"} {
            lappend failed $folder
        }
    }
    return $failed
}

# Command-line options over their defaults
# Every option takes a value, and -jobs must be a whole number of at least 1.
proc sizing::options {usage defaults arguments} {
    if {[llength $arguments] % 2} {
        fail "usage: $usage"
    }
    set options $defaults
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            fail "unknown option $option, usage: $usage"
        }
        dict set options $option $value
    }
    if {[dict exists $options -jobs]} {
        set jobs [dict get $options -jobs]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            fail "-jobs $jobs is not a whole number of at least 1"
        }
    }
    return $options
}

# Figures that an ngspice log prints as "name = value"
# Every name asked for must be there once with a finite number, or the log is refused.
proc sizing::printed {log names} {
    set text [read_file $log]
    set figures {}
    foreach name $names {
        set values [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {![llength $values]} {
            fail "$log prints no $name"
        }
        if {[llength $values] > 2} {
            fail "$log prints $name more than once"
        }
        set value [lindex $values 1]
        if {![number $value]} {
            fail "$log prints $name = $value, not a finite number"
        }
        dict set figures $name $value
    }
    return $figures
}

# Figure files hold one "key value" pair a line, with # comments and blank lines.
# Anything else, a repeated key or a value that is not a finite number is refused.
proc sizing::read_figures {path} {
    set figures {}
    foreach {index line} [content_lines $path] {
        if {![regexp {^([a-z0-9_.]+)\s+(\S+)$} $line -> key value] || ![number $value]} {
            fail "$path line $index is not 'key number': $line"
        }
        if {[dict exists $figures $key]} {
            fail "$path line $index repeats $key"
        }
        dict set figures $key $value
    }
    return $figures
}

# A figure file is renamed into place only when complete
proc sizing::write_figures {path figures {title ""}} {
    set channel [open $path.partial w]
    if {$title ne ""} {
        puts $channel "# $title"
    }
    dict for {key value} $figures {
        puts $channel "$key $value"
    }
    close $channel
    file rename -force $path.partial $path
}

# Switch roles of the branch counts of one kind, count.switch.ROLE or count.switch_off.ROLE,
# in the order of the file
proc sizing::switch_roles {counts kind} {
    set roles {}
    dict for {key value} $counts {
        if {$key eq "count.$kind"} {
            fail "count.$kind names no switch role"
        }
        if {[regexp "^count\\.$kind\\.(.+)\$" $key -> role]} {
            lappend roles $role
        }
    }
    return $roles
}

proc sizing::figure {figures key} {
    if {![dict exists $figures $key]} {
        fail "no figure $key"
    }
    dict get $figures $key
}

# One size of a sizes file
# The file is sourced in its own interpreter so that its namespace stays out of ours.
proc sizing::size {sizes cell key} {
    set reader [interp create]
    try {
        if {[catch {$reader eval [list source $sizes]} message]} {
            fail "$sizes does not load: $message"
        }
        if {[catch {$reader eval [list tilsa::size::get $cell $key]} value]} {
            fail "$sizes gives no $cell $key"
        }
    } finally {
        interp delete $reader
    }
    return $value
}
