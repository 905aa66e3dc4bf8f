#!/usr/bin/env tclsh
# ============================================================================
# fold.tcl  folds extracted fingers back into schematic instances
# ============================================================================

package require Tcl 8.6

namespace eval ::asdm::fold {
    namespace export read_netlist fold fold_files
    # relative width or area within which fingers must add up
    variable tolerance 0.01
    # partition attempts before a split of matched units is given up
    variable search_limit 200000
    variable scales {
        t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18
    }
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

# A SPICE number with an optional scale suffix (2.5u, 5.7e-6, 0.65643m).
proc ::asdm::fold::number {text} {
    variable scales
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
            $lower -> mantissa suffix]} {
        error "fold: '$text' is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set matched 0
        foreach {name factor} $scales {
            if {[string match $name* $suffix]} {
                set scale $factor
                set matched 1
                break
            }
        }
        if {!$matched} {
            error "fold: '$text' has an unknown scale"
        }
    }
    return [expr {double($mantissa) * $scale}]
}

# Lengths in um and areas in um2, as Magic writes them.
proc ::asdm::fold::length {value} {
    return [format %.6gu [expr {$value * 1e6}]]
}

proc ::asdm::fold::area {value} {
    return [format %.6gp [expr {$value * 1e12}]]
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# The lines of a netlist file with their continuations joined, each with
# its line number.
proc ::asdm::fold::joined_lines {path} {
    if {![file readable $path]} {
        error "fold: no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "fold: $path:$number continues no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# One flat subcircuit: a dict of name, ports, devices (each a dict of
# name, kind, nodes, model and params) and parasitics (lines kept as read).
# Every line that is not understood is an error.
proc ::asdm::fold::read_netlist {path} {
    set lines [joined_lines $path]
    set netlist [dict create name {} ports {} devices {} parasitics {}]
    set state before
    foreach entry $lines {
        lassign $entry number line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        switch -glob -- $state,$head {
            before,.subckt {
                dict set netlist name [lindex $words 1]
                dict set netlist ports [lrange $words 2 end]
                set state inside
            }
            before,.end - after,.end {
            }
            inside,.ends {
                set state after
            }
            inside,x* {
                dict lappend netlist devices [device $words $where]
            }
            inside,c* {
                if {[llength $words] != 4 || [catch {number [lindex $words 3]}]} {
                    error "fold: $where: unparsed capacitor '$line'"
                }
                dict lappend netlist parasitics $line
            }
            default {
                error "fold: $where: unparsed line '$line'"
            }
        }
    }
    if {$state ne "after"} {
        error "fold: $path holds no complete subcircuit"
    }
    return $netlist
}

# The subcircuit top of a file that also defines the cells it instantiates,
# flattened into the form read_netlist returns.  Instance names join
# their nets and devices by an underscore (xbias and nim give xbias_nim),
# as Magic names the nets of a flat extraction.
proc ::asdm::fold::read_flat {path top} {
    # subcircuits, each its ports and lines of words
    set cells [dict create]
    set current {}
    foreach entry [joined_lines $path] {
        lassign $entry number line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set current [lindex $words 1]
                dict set cells $current [dict create ports [lrange $words 2 end] lines {}]
            }
            .ends {
                set current {}
            }
            .end {
            }
            default {
                if {$current eq ""} {
                    error "fold: $path:$number: '$line' stands outside a subcircuit"
                }
                set body [dict get $cells $current lines]
                lappend body [list "$path:$number" $words]
                dict set cells $current lines $body
            }
        }
    }
    if {![dict exists $cells $top]} {
        error "fold: $path defines no subcircuit $top"
    }

    set ports [dict get $cells $top ports]
    set netlist [dict create name $top ports $ports devices {} parasitics {}]
    set port_map [dict create]
    foreach port $ports {
        dict set port_map $port $port
    }
    flatten_cell $cells $top {} $port_map netlist
    return $netlist
}

# Appends the devices of one instance of cell to the netlist, with its
# devices and inner nets named under prefix and its ports on the nets of
# port_map.
proc ::asdm::fold::flatten_cell {cells cell prefix port_map netlist_name} {
    upvar 1 $netlist_name netlist
    foreach entry [dict get $cells $cell lines] {
        lassign $entry where words
        set name [lindex $words 0]
        set positional [lsearch -all -inline -not -regexp [lrange $words 1 end] {=}]
        set child [lindex $positional end]
        if {[string match -nocase x* $name] && [dict exists $cells $child]} {
            set nodes [lrange $positional 0 end-1]
            set child_ports [dict get $cells $child ports]
            if {[llength $nodes] != [llength $child_ports]} {
                error "fold: $where: $name has [llength $nodes] nets for the\
                    [llength $child_ports] ports of $child"
            }
            set child_map [dict create]
            foreach port $child_ports node $nodes {
                dict set child_map $port [flat_net $prefix $port_map $node]
            }
            flatten_cell $cells $child "$prefix[string tolower $name]_" $child_map netlist
            continue
        }
        if {[string match -nocase c* $name] && ![string match -nocase x* $name]} {
            error "fold: $where: a capacitor '$name' in a schematic is not folded"
        }
        set device [device $words $where]
        dict set device name $prefix$name
        dict set device nodes [lmap node [dict get $device nodes] \
            {flat_net $prefix $port_map $node}]
        dict lappend netlist devices $device
    }
}

proc ::asdm::fold::flat_net {prefix port_map net} {
    if {[dict exists $port_map $net]} {
        return [dict get $port_map $net]
    }
    return $prefix$net
}

# One X line: MOS of four nodes or cap_cmim of two, with key=value sizes.
proc ::asdm::fold::device {words where} {
    set name [lindex $words 0]
    set positional {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params] > 0} {
            error "fold: $where: $name has a node after its parameters"
        } else {
            lappend positional $word
        }
    }
    set model [lindex $positional end]
    set nodes [lrange $positional 0 end-1]
    if {[regexp {^sg13_(lv|hv)_[np]mos$} $model]} {
        set kind mos
        set needed {w l}
        set count 4
    } elseif {$model eq "cap_cmim"} {
        set kind cap
        set needed {w l}
        set count 2
    } else {
        error "fold: $where: $name is a '$model', which is not folded"
    }
    if {[llength $nodes] != $count} {
        error "fold: $where: $name has [llength $nodes] nodes, not $count"
    }
    set sizes {}
    foreach key [dict keys $params] {
        if {[catch {dict set sizes $key [number [dict get $params $key]]} message]} {
            error "fold: $where: $name: $message"
        }
    }
    foreach key $needed {
        if {![dict exists $sizes $key]} {
            error "fold: $where: $name has no $key"
        }
    }
    return [dict create name $name kind $kind nodes $nodes model $model params $sizes]
}

# ----------------------------------------------------------------------------
# Grouping
# ----------------------------------------------------------------------------

# A MOS whose drain and source are one net, or a MIM whose plates are.
proc ::asdm::fold::shorted {device} {
    set nodes [dict get $device nodes]
    if {[dict get $device kind] eq "mos"} {
        return [expr {[lindex $nodes 0] eq [lindex $nodes 2]}]
    }
    return [expr {[lindex $nodes 0] eq [lindex $nodes 1]}]
}

# MOS: model, length, gate, bulk and the unordered drain and source.
# MIM: model and plates in order, the top plate first.
proc ::asdm::fold::group_key {device} {
    set model [dict get $device model]
    set nodes [dict get $device nodes]
    if {[dict get $device kind] eq "mos"} {
        lassign $nodes drain gate source bulk
        set length [format %.4g [expr {1e6 * [dict get $device params l]}]]
        return [list $model $length $gate $bulk {*}[lsort [list $drain $source]]]
    }
    return [list $model {*}$nodes]
}

# What a finger or unit adds to its instance: width, or plate area.
proc ::asdm::fold::weight {device} {
    set params [dict get $device params]
    if {[dict get $device kind] eq "mos"} {
        return [dict get $params w]
    }
    return [expr {[dict get $params w] * [dict get $params l]}]
}

proc ::asdm::fold::multiplier {device} {
    set params [dict get $device params]
    if {[dict exists $params m]} {
        return [expr {int(round([dict get $params m]))}]
    }
    return 1
}

proc ::asdm::fold::target {device} {
    return [expr {[weight $device] * [multiplier $device]}]
}

# Splits the weights of pieces (a list of {index weight}) among targets
# (a list of target weights), each sum within the tolerance of its target.
# Returns one list of piece indices for each target.  Pieces go largest
# first, and a target equal to one already tried for the same piece is
# skipped, which keeps matched units of one size from being tried in
# every order.
proc ::asdm::fold::partition {pieces targets} {
    variable tolerance
    variable search_limit
    set order [lsort -real -decreasing -index 1 $pieces]
    set remaining {}
    set slack {}
    set assigned {}
    foreach value $targets {
        lappend remaining $value
        lappend slack [expr {$tolerance * $value}]
        lappend assigned {}
    }
    set tries 0
    set result [partition_step $order 0 $remaining $slack $assigned tries]
    if {$result eq "" && $tries >= $search_limit} {
        error "fold: gave up after $search_limit tries"
    }
    return $result
}

proc ::asdm::fold::partition_step {order position remaining slack assigned tries_name} {
    variable search_limit
    upvar 1 $tries_name tries
    if {[incr tries] > $search_limit} {
        return {}
    }
    if {$position == [llength $order]} {
        foreach rest $remaining margin $slack {
            if {abs($rest) > $margin} {
                return {}
            }
        }
        return [list $assigned]
    }
    lassign [lindex $order $position] index value
    set tried {}
    for {set slot 0} {$slot < [llength $remaining]} {incr slot} {
        set rest [lindex $remaining $slot]
        set margin [lindex $slack $slot]
        if {$value > $rest + $margin} {
            continue
        }
        set signature [list $rest $margin]
        if {$signature in $tried} {
            continue
        }
        lappend tried $signature
        set next_remaining [lreplace $remaining $slot $slot [expr {$rest - $value}]]
        set next_assigned [lreplace $assigned $slot $slot \
            [concat [lindex $assigned $slot] [list $index]]]
        set found [partition_step $order [expr {$position + 1}] $next_remaining \
            $slack $next_assigned tries]
        if {[llength $found] > 0} {
            return $found
        }
    }
    return {}
}

# ----------------------------------------------------------------------------
# Folding
# ----------------------------------------------------------------------------

# The folded subcircuit as text, from the extracted netlist and the
# schematic's, both read by read_netlist.
proc ::asdm::fold::fold {extracted schematic} {
    variable tolerance
    set cell [dict get $schematic name]
    if {[dict get $extracted name] ne $cell} {
        error "fold: the extraction holds [dict get $extracted name], the schematic $cell"
    }
    if {[dict get $extracted ports] ne [dict get $schematic ports]} {
        error "fold: ports '[dict get $extracted ports]' of the extraction differ\
            from '[dict get $schematic ports]' of the schematic"
    }

    # shorted dummies out, the rest grouped by nets
    set pieces {}
    foreach device [dict get $extracted devices] {
        if {[shorted $device]} {
            continue
        }
        dict lappend pieces [group_key $device] $device
    }
    set instances {}
    foreach device [dict get $schematic devices] {
        if {[shorted $device]} {
            continue
        }
        dict lappend instances [group_key $device] $device
    }
    dict for {key group} $pieces {
        if {![dict exists $instances $key]} {
            set names [join [lmap device $group {dict get $device name}] {, }]
            if {[llength $key] == 6} {
                lassign $key model length gate bulk first second
                error "fold: $names ($model, l=$length um, gate $gate, bulk $bulk,\
                    drain and source $first and $second) has no schematic instance"
            }
            error "fold: $names ([lindex $key 0] from [lindex $key 1] to\
                [lindex $key 2]) has no schematic instance"
        }
    }

    # each instance's fingers or units
    set members [dict create]
    dict for {key group} $instances {
        if {![dict exists $pieces $key]} {
            error "fold: schematic instance [dict get [lindex $group 0] name]\
                has no finger in the extraction"
        }
        set found [dict get $pieces $key]
        set total 0.0
        set weights {}
        set index 0
        foreach device $found {
            set total [expr {$total + [weight $device]}]
            lappend weights [list $index [weight $device]]
            incr index
        }
        set expected 0.0
        set targets {}
        foreach device $group {
            set expected [expr {$expected + [target $device]}]
            lappend targets [target $device]
        }
        set names [lmap device $group {dict get $device name}]
        if {abs($total - $expected) > $tolerance * $expected} {
            set unit [expr {[dict get [lindex $group 0] kind] eq "mos" ? "um" : "um2"}]
            set scale [expr {$unit eq "um" ? 1e6 : 1e12}]
            error "fold: [join $names {, }]: the extraction adds up to\
                [format %.4g [expr {$scale * $total}]] $unit against\
                [format %.4g [expr {$scale * $expected}]] $unit in the schematic"
        }
        if {[llength $group] == 1} {
            set parts [list [lmap pair $weights {lindex $pair 0}]]
        } else {
            set parts [partition $weights $targets]
            if {[llength $parts] == 0} {
                error "fold: [join $names {, }]: the fingers do not split into\
                    the schematic's sizes within [expr {100 * $tolerance}]%"
            }
            set parts [lindex $parts 0]
        }
        foreach device $group part $parts {
            dict set members [dict get $device name] \
                [lmap index $part {lindex $found $index}]
        }
    }

    # schematic order, parasitics as read
    set lines [list "* $cell, extracted by Magic, fingers folded back into the\
        schematic's instances by tcl/fold.tcl" \
        ".subckt $cell [join [dict get $schematic ports]]"]
    foreach device [dict get $schematic devices] {
        set name [dict get $device name]
        if {![dict exists $members $name]} {
            continue
        }
        set parts [dict get $members $name]
        if {[dict get $device kind] eq "mos"} {
            lappend lines [folded_mos $device $parts]
        } else {
            lappend lines {*}[folded_cap $device $parts]
        }
    }
    lappend lines {*}[dict get $extracted parasitics]
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# The schematic's device with the sum of its fingers.  Diffusion areas and
# perimeters go to the drain or the source by net, because fingers are
# drawn in either orientation.
proc ::asdm::fold::folded_mos {device fingers} {
    lassign [dict get $device nodes] drain gate source bulk
    set copies [multiplier $device]
    set count [llength $fingers]
    if {$count % $copies != 0} {
        error "fold: [dict get $device name] has m=$copies and $count fingers"
    }
    set width 0.0
    foreach key {ad pd as ps} {
        set diffusion($key) 0.0
    }
    foreach finger $fingers {
        set params [dict get $finger params]
        set width [expr {$width + [dict get $params w]}]
        if {[lindex [dict get $finger nodes] 0] eq $drain} {
            set map {ad ad pd pd as as ps ps}
        } else {
            set map {ad as pd ps as ad ps pd}
        }
        foreach {own key} $map {
            if {[dict exists $params $own]} {
                set diffusion($key) [expr {$diffusion($key) + [dict get $params $own]}]
            }
        }
    }
    set params [dict get [lindex $fingers 0] params]
    set line [list [dict get $device name] $drain $gate $source $bulk [dict get $device model] \
        w=[length [expr {$width / $copies}]] \
        l=[length [dict get $params l]] \
        ng=[expr {$count / $copies}] \
        m=$copies]
    foreach key {ad as} perimeter {pd ps} {
        lappend line $key=[area [expr {$diffusion($key) / $copies}]] \
            $perimeter=[length [expr {$diffusion($perimeter) / $copies}]]
    }
    if {[dict exists $params pre_layout]} {
        lappend line pre_layout=[format %g [dict get $params pre_layout]]
    }
    return [join $line]
}

# A MIM drawn as units of the schematic's own size becomes one line with
# their count as m.  Units of another size stay as drawn, one line each.
proc ::asdm::fold::folded_cap {device units} {
    variable tolerance
    set name [dict get $device name]
    set nodes [dict get $device nodes]
    set model [dict get $device model]
    set width [dict get $device params w]
    set height [dict get $device params l]
    set same 1
    foreach unit $units {
        set params [dict get $unit params]
        if {abs([dict get $params w] - $width) > $tolerance * $width
                || abs([dict get $params l] - $height) > $tolerance * $height} {
            set same 0
        }
    }
    if {$same} {
        set line [list $name {*}$nodes $model l=[length $height] w=[length $width]]
        if {[llength $units] > 1 || [multiplier $device] != 1} {
            lappend line m=[llength $units]
        }
        return [list [join $line]]
    }
    set lines {}
    set index 0
    foreach unit $units {
        set params [dict get $unit params]
        lappend lines [join [list ${name}_[incr index] {*}$nodes $model \
            l=[length [dict get $params l]] w=[length [dict get $params w]]]]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

# Writes the folded netlist, and returns the device counts of the
# extraction and of the result.
proc ::asdm::fold::fold_files {extracted_path schematic_path out_path} {
    set extracted [read_netlist $extracted_path]
    set schematic [read_flat $schematic_path [dict get $extracted name]]
    set text [fold $extracted $schematic]
    set devices 0
    foreach line [split $text \n] {
        if {[string match -nocase {X*} $line]} {
            incr devices
        }
    }
    set temporary $out_path.part
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $out_path
    return [list [llength [dict get $extracted devices]] $devices]
}

package provide asdm::fold 1.0

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/fold.tcl EXTRACTED SCHEMATIC OUT"
        exit 2
    }
    if {[catch {::asdm::fold::fold_files {*}$argv} counts]} {
        puts stderr $counts
        exit 1
    }
    lassign $counts before after
    puts "fold: [lindex $argv 2]: $before devices extracted, $after folded"
}
