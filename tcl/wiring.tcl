#!/usr/bin/env tclsh
# ============================================================================
# wiring.tcl  top wiring capacitance from the macro's flat extraction
# ============================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] fold.tcl]

namespace eval ::asdm::wiring {
    # pairs below this are left out of the written file
    variable smallest 0.01e-15
}

proc ::asdm::wiring::add {dictName key value} {
    upvar 1 $dictName pairs
    if {[dict exists $pairs $key]} {
        set value [expr {[dict get $pairs $key] + $value}]
    }
    dict set pairs $key $value
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Capacitance of every net pair of a netlist's parasitics, keyed by the
# two net names in order, after each name is passed through rename.
proc ::asdm::wiring::pairs {netlist rename} {
    set result [dict create]
    foreach line [dict get $netlist parasitics] {
        lassign [regexp -all -inline {\S+} $line] name first second value
        set first [{*}$rename $first]
        set second [{*}$rename $second]
        if {$first eq $second} {
            continue
        }
        add result [lsort [list $first $second]] [::asdm::fold::number $value]
    }
    return $result
}

# The top cell's ports and instances: a dict of ports and blocks, each
# block a list of instance name, cell and nets in port order.
proc ::asdm::wiring::read_top {path} {
    if {![file readable $path]} {
        error "wiring: no top cell $path"
    }
    set top [dict create ports {} blocks {}]
    foreach entry [::asdm::fold::joined_lines $path] {
        set line [lindex $entry 1]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt { dict set top ports [lrange $words 2 end] }
            x*      { dict lappend top blocks [list [lindex $words 0] \
                          [lindex $words end] [lrange $words 1 end-1]] }
            .ends   {}
            default { error "wiring: $path: unparsed line '$line'" }
        }
    }
    if {[llength [dict get $top ports]] == 0} {
        error "wiring: $path holds no subcircuit"
    }
    return $top
}

# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

# A block's net as the flat extraction names it: its port's net in the
# top cell, or the instance name and the net joined by an underscore.
proc ::asdm::wiring::block_net {instance port_map net} {
    if {[dict exists $port_map $net]} {
        return [dict get $port_map $net]
    }
    return [string tolower $instance]_$net
}

proc ::asdm::wiring::same {net} {
    return $net
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# The top's own capacitance: the flat extraction's pairs less every
# block's.  A pair that joins a top net to a net inside a block is added
# to that top net's capacitance to ground, because the benches reach a
# block only through its ports.  Returns a dict of pairs, top nets only,
# with the ground net named by ground.
proc ::asdm::wiring::top_pairs {flat top blocks ground} {
    set total [pairs $flat ::asdm::wiring::same]
    foreach block [dict get $top blocks] {
        lassign $block instance cell nets
        if {![dict exists $blocks $cell]} {
            error "wiring: no extraction of $cell"
        }
        set netlist [dict get $blocks $cell]
        set ports [dict get $netlist ports]
        if {[llength $ports] != [llength $nets]} {
            error "wiring: $instance has [llength $nets] nets for the\
                [llength $ports] ports of $cell"
        }
        set port_map [dict create]
        foreach port $ports net $nets {
            dict set port_map $port $net
        }
        dict for {key value} [pairs $netlist \
                [list ::asdm::wiring::block_net $instance $port_map]] {
            add total $key [expr {-$value}]
        }
    }

    set top_nets [concat [dict get $top ports]]
    foreach block [dict get $top blocks] {
        lappend top_nets {*}[lindex $block 2]
    }
    set top_nets [lsort -unique $top_nets]
    set result [dict create]
    dict for {key value} $total {
        lassign $key first second
        set first_top [expr {[lsearch -exact $top_nets $first] >= 0}]
        set second_top [expr {[lsearch -exact $top_nets $second] >= 0}]
        if {$first_top && $second_top} {
            set pair $key
        } elseif {$first_top} {
            set pair [lsort [list $first $ground]]
        } elseif {$second_top} {
            set pair [lsort [list $second $ground]]
        } else {
            continue
        }
        if {[lindex $pair 0] eq [lindex $pair 1]} {
            continue
        }
        add result $pair $value
    }
    return $result
}

# Capacitor lines of the pairs above the smallest, largest first.  A pair
# that comes out negative (the top shields part of a block's own
# capacitance) is reported on the second list and not written.
proc ::asdm::wiring::lines {pairs} {
    variable smallest
    set kept {}
    set negative {}
    dict for {key value} $pairs {
        if {$value < -$smallest} {
            lappend negative [list {*}$key $value]
        } elseif {$value >= $smallest} {
            lappend kept [list {*}$key $value]
        }
    }
    set lines {}
    set index 0
    foreach entry [lsort -real -decreasing -index 2 $kept] {
        lassign $entry first second value
        lappend lines [format "cw%-3d %-10s %-10s %.4gf" [incr index] $first $second \
            [expr {$value * 1e15}]]
    }
    return [list $lines $negative]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: wiring.tcl FLAT TOP OUT BLOCK_EXTRACTION ..."
        exit 2
    }
    lassign $argv flat_path top_path out_path
    if {[catch {
        set flat [::asdm::fold::read_netlist $flat_path]
        set top [::asdm::wiring::read_top $top_path]
        set blocks [dict create]
        foreach path [lrange $argv 3 end] {
            set netlist [::asdm::fold::read_netlist $path]
            dict set blocks [dict get $netlist name] $netlist
        }
        lassign [::asdm::wiring::lines \
            [::asdm::wiring::top_pairs $flat $top $blocks vss]] lines negative
    } message]} {
        puts stderr "wiring: $message"
        exit 1
    }
    set channel [open $out_path w]
    puts $channel "* [string repeat = 76]"
    puts $channel "* [file tail $out_path]  wiring capacitance of the top's nets"
    puts $channel "* [string repeat = 76]"
    puts $channel "* Written by tcl/wiring.tcl from Magic's flat extraction of the drawn"
    puts $channel "* macro less each block's own extraction (make wiring).  Inserted into"
    puts $channel "* the simulated top cell by make netlists, never into the top cell that"
    puts $channel "* LVS reads."
    puts $channel ""
    puts $channel [join $lines \n]
    close $channel
    foreach entry $negative {
        lassign $entry first second value
        puts stderr [format "wiring: %s to %s is %.3g fF less than in the blocks,\
            not written" $first $second [expr {-$value * 1e15}]]
    }
    puts "wiring: [llength $lines] capacitors written to $out_path"
}
