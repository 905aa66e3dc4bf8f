# ============================================================================
# fold.test  extracted fingers folded into schematic instances
# ============================================================================

source [file join [file dirname [info script]] .. tcl fold.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set fold_script [file join [file dirname [file normalize [info script]]] .. tcl fold.tcl]

proc fold_case {name} {
    global cases
    return [::asdm::fold::fold \
        [::asdm::fold::read_netlist [file join $cases fold_$name.spice]] \
        [::asdm::fold::read_netlist [file join $cases fold_schematic.spice]]]
}

# the folded line of one device
proc folded_line {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return {}
}

# ----------------------------------------------------------------------------
# Folding
# ----------------------------------------------------------------------------
# XMIN is drawn as three 1 um fingers, X1 of them with drain and source
# swapped, so its drain side sums X0's ad, X1's as and X2's ad.
test fold-1 {three fingers become one device of the schematic's name} -body {
    lrange [folded_line [fold_case extracted] XMIN] 0 9
} -result {XMIN out in tail vss sg13_lv_nmos w=3u l=1u ng=3 m=1}

test fold-2 {swapped fingers add to the schematic's drain and source} -body {
    lrange [folded_line [fold_case extracted] XMIN] 10 end
} -result {ad=0.6p pd=4.2u as=0.5p ps=5u pre_layout=0}

test fold-3 {shorted dummies are dropped} -body {
    set text [fold_case extracted]
    list [regexp -line {^X\S* vss vss} $text] \
        [llength [regexp -all -line -inline {^X} $text]]
} -result {0 6}

# XMT1 and XMT2 share their nets, so the four tail fingers split 2 and 2.
test fold-4 {matched instances are kept apart} -body {
    set text [fold_case extracted]
    list [lrange [folded_line $text XMT1] 0 9] [lrange [folded_line $text XMT2] 6 8]
} -result {{XMT1 tail bias vss vss sg13_lv_nmos w=2u l=5u ng=2 m=1} {w=2u l=5u ng=2}}

test fold-5 {MIM units of the schematic's size, one kept and two summed} -body {
    set text [fold_case extracted]
    list [folded_line $text XC1] [folded_line $text XC2]
} -result {{XC1 out vss cap_cmim l=5u w=5u} {XC2 tail vss cap_cmim l=4u w=4u m=2}}

test fold-6 {parasitic capacitors and ports are kept} -body {
    set text [fold_case extracted]
    regexp -all -line -inline {^(?:Cw.*|\.subckt.*)$} $text
} -result {{.subckt fold_cell vdd vss in out bias} {Cw0 out vss 1.5e-15} {Cw1 in out 2.1e-16}}

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
test fold-7 {a finger twice the schematic's width fails} -body {
    fold_case width
} -returnCodes error -result {fold: XMP: the extraction adds up to 2 um against 1 um in the schematic}

test fold-8 {a schematic instance with no finger fails} -body {
    fold_case missing
} -returnCodes error -result {fold: schematic instance XMP has no finger in the extraction}

test fold-9 {a finger on nets of no schematic instance fails} -body {
    fold_case stray
} -returnCodes error -match glob -result {fold: X2 (sg13_lv_nmos, l=1 um, gate in,*) has no schematic instance}

test fold-10 {a line cut short fails} -body {
    fold_case garbled
} -returnCodes error -match glob -result {fold: *fold_garbled.spice:10: X6 *}

test fold-11 {a missing file fails} -body {
    fold_case absent
} -returnCodes error -match glob -result {fold: no netlist *fold_absent.spice}

test fold-12 {the command exits non-zero and names the device} -body {
    set out [file join [::tcltest::temporaryDirectory] fold-[pid].spice]
    set status [catch {exec [info nameofexecutable] $fold_script \
        [file join $cases fold_width.spice] [file join $cases fold_schematic.spice] \
        $out} message]
    list $status [string match {*XMP:*} $message] [file exists $out]
} -result {1 1 0}

# ----------------------------------------------------------------------------
# Flat extraction of a top cell
# ----------------------------------------------------------------------------
# Instance xa's input device is drawn as three fingers and xb's as one, and
# each tail as two halves.  Inner nets take the instance's name.
proc fold_top_case {} {
    global cases
    return [::asdm::fold::fold \
        [::asdm::fold::read_netlist [file join $cases fold_top_extracted.spice]] \
        [::asdm::fold::read_flat [file join $cases fold_top.spice] fold_top]]
}

test fold-top-1 {a top cell's instances are flattened under their names} -body {
    lrange [folded_line [fold_top_case] xa_XMIN] 0 9
} -result {xa_XMIN mid in xa_tail vss sg13_lv_nmos w=3u l=1u ng=3 m=1}

test fold-top-2 {a finger of the second instance folds on its own nets} -body {
    lrange [folded_line [fold_top_case] xb_XMT1] 0 9
} -result {xb_XMT1 xb_tail bias vss vss sg13_lv_nmos w=2u l=5u ng=2 m=1}

test fold-top-3 {a top cell that the file does not define fails} -body {
    ::asdm::fold::read_flat [file join $cases fold_top.spice] fold_none
} -returnCodes error -match glob -result {*defines no subcircuit fold_none*}

test fold-top-4 {an instance with too few nets fails} -body {
    set path [file join [::tcltest::temporaryDirectory] fold_short.spice]
    set channel [open $path w]
    puts $channel ".subckt fold_cell a b\nXM1 a b b b sg13_lv_nmos w=1u l=1u\n.ends"
    puts $channel ".subckt fold_top a b\nxa a fold_cell\n.ends"
    close $channel
    ::asdm::fold::read_flat $path fold_top
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*xa has 1 nets for the 2 ports*}

rename fold_case {}
rename fold_top_case {}
rename folded_line {}
