# Corners, ngspice runs and figure files of the sizing study

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The specification's six corners and the skewed crossings, all at 0.9 V
    variable corners {
        tt_0 tt 0
        tt_60 tt 60
        ss_0 ss 0
        ss_60 ss 60
        ff_0 ff 0
        ff_60 ff 60
        sf_0 sf 0
        sf_60 sf 60
        fs_0 fs 0
        fs_60 fs 60
    }
}

proc sizing::fail {message} {
    return -code error -errorcode {SIZING} "sizing: $message"
}

proc sizing::corner_names {} {
    variable corners
    set names {}
    foreach {name process temp} $corners {
        lappend names $name
    }
    return $names
}

proc sizing::corner {name} {
    variable corners
    foreach {corner process temp} $corners {
        if {$corner eq $name} {
            return [list $process $temp]
        }
    }
    fail "no corner $name"
}

# Lines that put the kit's combined models at a corner into a deck, the set that signoff's decks include
proc sizing::models {name} {
    lassign [corner $name] process temp
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set lib [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {
        fail "no model library $lib"
    }
    return ".lib $lib $process\n.temp $temp"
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

# Command-line options over their defaults. Every option takes a value, and -jobs must be a
# whole number of at least 1.
proc sizing::options {usage defaults arguments} {
    if {[llength $arguments] % 2} {
        fail "usage: $usage"
    }
    set options $defaults
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            fail "unknown option $option"
        }
        dict set options $option $value
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "-jobs $jobs is not a whole number of at least 1"
    }
    return $options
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

proc sizing::number {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) != Inf}
}

# Figures that an ngspice log prints as "name = value". Every name asked for must be there
# once with a finite number, or the log is refused.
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
    set index 0
    foreach line [split [read_file $path] \n] {
        incr index
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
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

proc sizing::write_figures {path figures {title ""}} {
    set channel [open $path w]
    if {$title ne ""} {
        puts $channel "# $title"
    }
    dict for {key value} $figures {
        puts $channel "$key $value"
    }
    close $channel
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
