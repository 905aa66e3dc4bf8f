# ============================================================================
# wiring.test  top wiring capacitance from a flat extraction
# ============================================================================

source [file join [file dirname [info script]] .. tcl wiring.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc wiring_case {flat {blocks {wiring_blk_a wiring_blk_b}}} {
    global cases
    set top [::asdm::wiring::read_top [file join $cases wiring_top.spice]]
    set netlists [dict create]
    foreach block $blocks {
        set netlist [::asdm::fold::read_netlist [file join $cases $block.spice]]
        dict set netlists [dict get $netlist name] $netlist
    }
    set flat [::asdm::fold::read_netlist [file join $cases $flat.spice]]
    return [::asdm::wiring::lines [::asdm::wiring::top_pairs $flat $top $netlists vss]]
}

# mid to vss: 20 fF less 10 and 5 fF of the blocks, plus 0.5 fF from a net
# inside block a; in to mid is all block a's and is left out.
test wiring-1 {top pairs less the blocks' own} -body {
    lindex [wiring_case wiring_flat] 0
} -result [list "cw1   mid        vss        5.5f" "cw2   out        vss        1f" \
    "cw3   mid        out        0.3f"]

test wiring-2 {a pair below the blocks' own is reported, not written} -body {
    lassign [lindex [lindex [wiring_case wiring_flat] 1] 0] first second value
    list $first $second [format %.2f [expr {$value * 1e15}]]
} -result {in vss -1.50}

test wiring-3 {a block with no extraction fails} -body {
    wiring_case wiring_flat wiring_blk_a
} -returnCodes error -result {wiring: no extraction of blk_b}

test wiring-4 {a garbled capacitor fails} -body {
    wiring_case wiring_garbled
} -returnCodes error -match glob -result {*unparsed capacitor*}

test wiring-5 {a missing top cell fails} -body {
    ::asdm::wiring::read_top [file join $cases wiring_none.spice]
} -returnCodes error -match glob -result {wiring: no top cell*}

test wiring-6 {a block with too few nets fails} -body {
    set top [dict create ports {vdd vss in out} blocks {{xa blk_a {vdd vss in}}}]
    set block [::asdm::fold::read_netlist [file join $cases wiring_blk_a.spice]]
    set flat [::asdm::fold::read_netlist [file join $cases wiring_flat.spice]]
    ::asdm::wiring::top_pairs $flat $top [dict create blk_a $block] vss
} -returnCodes error -match glob -result {*3 nets for the 4 ports*}

