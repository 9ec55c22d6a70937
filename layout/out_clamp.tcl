# ---------------------------------------------------------------------------
# out_clamp.tcl  --  layout of the test clamp
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

# ---------------------------------------------------------------------------
# Sizes (cells/out_clamp.spice)
# ---------------------------------------------------------------------------

# transistors: type, finger width (um), length (um), fingers, drain, gate, source;
# the inverter's fingers are split between the two sides
set mos {
    XMp_outp  pfet  20    0.18   8   OUTP     clamp_b   VDD
    XMp_outn  pfet  20    0.18   8   OUTN     clamp_b   VDD
    XMinv_p   pfet   2    0.15   4   clamp_b  CLAMP     VDD
    XMinv_n   nfet   2    0.15   2   clamp_b  CLAMP     VSS
    XMn_outp  nfet   2    0.15   2   VDD      CLAMP     OUTP
    XMn_outn  nfet   2    0.15   2   VDD      CLAMP     OUTN
    XMn_a1p   nfet   2    0.15   3   A1P      CLAMP     VSS
    XMn_a1n   nfet   2    0.15   3   A1N      CLAMP     VSS
}

# Each output gate carries the feedback current, up to 1.5 mA, from VDD to
# its output. The kit rates m1 and m2 at 2.8 mA/um and m3 at 6.8 mA/um
# (average, Tj 90 C), so 1.5 mA needs 0.54 um of m2 and 0.22 um of m3, and
# a via1 or via2 cut carries 0.29 or 0.48 mA. The output and VDD rails of
# the gate rows are 1.2 um, with three via1 cuts on each stripe and at
# least four via2 cuts at the trunk, which leaves twice the rating for
# 125 C. The output trunks and stubs are 2 um and the VDD trunk 3 um, far
# past the rating, because the gates alone take nearly all of the 40 mV
# drop and each ohm of the path costs 1.5 mV more.
set wide_rail  1.2
set wide_trunk 2.0

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

draw::tables $mos

proc half_of {name} {
    lrepeat [expr {[lindex $::size($name) 3] / 2}] $name
}

# The two sides mirror each other, so each output sees the same junctions
# and wires. The inverter is split between them, next to the CLAMP trunk.
# In the NMOS row the switch and the helper NMOS start segments of their
# own, and the helper's output stripe ends the row, where no dummy can
# stand.
proc side_rows {out helper switch} {
    list \
        gate [list [concat d [lrepeat [lindex $::size($out) 3] $out] d]] VDD \
        invp [list [concat d [half_of XMinv_p] d]] VDD \
        sw   [list [concat d [half_of XMinv_n] [lrepeat [lindex $::size($switch) 3] $switch] [lrepeat [lindex $::size($helper) 3] $helper]]] VSS
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# via1 of several cuts along a stripe, on its rail
proc via1_bar {x y h} {
    draw::rect via1 [expr {$x - 0.13}] [expr {$y - $h / 2.0}] [expr {$x + 0.13}] [expr {$y + $h / 2.0}]
    draw::rect m1 [expr {$x - 0.13}] [expr {$y - $h / 2.0 - 0.05}] [expr {$x + 0.13}] [expr {$y + $h / 2.0 + 0.05}]
    draw::rect m2 [expr {$x - 0.18}] [expr {$y - $h / 2.0}] [expr {$x + 0.18}] [expr {$y + $h / 2.0}]
}

# via2 of several cuts where a rail meets its trunk
proc via2_bar {x y wx hy} {
    set a [expr {$wx / 2.0}]
    set b [expr {$hy / 2.0}]
    draw::rect via2 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    draw::rect m2 [expr {$x - $a}] [expr {$y - $b - 0.05}] [expr {$x + $a}] [expr {$y + $b + 0.05}]
    draw::rect m3 [expr {$x - $a - 0.05}] [expr {$y - $b - 0.025}] [expr {$x + $a + 0.05}] [expr {$y + $b + 0.025}]
}

proc rail_y {row net} {
    foreach r $draw::rails {
        lassign $r name n y
        if {$name eq $row && $n eq $net} { return $y }
    }
    error "no rail of $net in row $row"
}

# Stacks transistor rows downward from ytop; rows in one well abut.
proc stack_mos {rowsets tag side anchor x ytop} {
    global size devs top
    set y $ytop
    set last ""
    set boxes {}
    foreach {name rows ring} $rowsets {
        set r 0
        foreach fingers $rows {
            set first [lsearch -inline -not $fingers d]
            lassign $size($first) type w l
            set well [expr {$type eq "pfet" ? "$type:$ring" : "n"}]
            if {$last ne "" && ($well ne $last || $type ne "pfet")} {
                set y [expr {$y - 1.5}]
            }
            set row "${tag}_${name}$r"
            set box [draw::mos_row $top $row $type $w $l $fingers $devs $ring $side $anchor $x $y]
            dict set boxes $row [list $box $fingers $ring]
            set y [lindex $box 1]
            set last $well
            incr r
        }
    }
    return [list $y $boxes]
}

# Widens the via1 of every stripe of NETS in a single-segment row to a bar
# of three cuts. The first stripe stands this far from the row's west edge.
proc widen_stripes {row entry nets} {
    global size devs
    lassign $entry box fingers ring
    set segments [draw::stripes $fingers $devs $ring]
    if {[llength $segments] != 1} { error "$row is not one segment" }
    set first [lsearch -inline -not $fingers d]
    lassign $size($first) type w l
    set well [expr {$type eq "pfet" ? 0.6 : 0.3}]
    set x0 [expr {[lindex $box 0] + 1.045 + $well}]
    set dx [draw::pitch $l]
    set k 0
    foreach net [lindex $segments 0 1] {
        if {$net in $nets} {
            via1_bar [expr {$x0 + $k * $dx}] [rail_y $row $net] [expr {$::wide_rail - 0.2}]
        }
        incr k
    }
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

set top out_clamp
load $top
snap internal
array set draw::width [list VDD $wide_rail VSS 1.0 OUTP $wide_rail OUTN $wide_rail]

# OUTP side west of the routing channel, OUTN side east of it
set draw::column west
lassign [stack_mos [side_rows XMp_outp XMn_outp XMn_a1p] p east east 0 0] y west_rows

set order {OUTP A1P VDD VSS CLAMP clamp_b A1N OUTN}
set trunk_x [dict create]
set cx 2.0
foreach net $order {
    switch -- $net {
        VDD     { set wt 3.0 }
        VSS     { set wt 1.0 }
        OUTP    -
        OUTN    { set wt $wide_trunk }
        default { set wt 0.5 }
    }
    set cx [expr {$cx + $wt / 2.0}]
    dict set trunk_x $net [list [draw::grid $cx] $wt]
    set cx [expr {$cx + $wt / 2.0 + 0.5}]
}
set channel_east [expr {$cx + 1.5}]

set draw::column east
lassign [stack_mos [side_rows XMp_outn XMn_outn XMn_a1n] n west west $channel_east 0] y east_rows

widen_stripes p_gate0 [dict get $west_rows p_gate0] {VDD OUTP}
widen_stripes n_gate0 [dict get $east_rows n_gate0] {VDD OUTN}

# trunks, a net of both sides reached from both
set trunk_top [dict create]
foreach net $order {
    lassign [dict get $trunk_x $net] x wt
    set spans {}
    foreach column {west east} {
        if {$column eq "west" && $net in {A1N OUTN}} { continue }
        if {$column eq "east" && $net in {A1P OUTP}} { continue }
        lappend spans {*}[draw::trunk $net $column $x $wt]
    }
    dict set trunk_top $net [list $x [tcl::mathfunc::max {*}$spans]]
}

foreach {net row} {OUTP p_gate0 OUTN n_gate0 VDD p_gate0 VDD n_gate0} {
    lassign [dict get $trunk_x $net] x wt
    via2_bar $x [rail_y $row $net] [expr {$wt - 0.2}] [expr {$wide_rail - 0.3}]
}

# ports: the output and supply stubs keep their trunk's width up to the
# north edge
set edges {}
foreach net {OUTP A1P VDD VSS CLAMP A1N OUTN} {
    lassign [dict get $trunk_top $net] x y1
    lassign [dict get $trunk_x $net] x wt
    if {$net in {OUTP OUTN VDD}} {
        lappend edges [list $net $x [expr {$y1 - 0.3}] $wt]
    } else {
        lappend edges [list $net $x [expr {$y1 - 0.3}]]
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

draw::north_ports $top $edges
select top cell
puts "out_clamp: [box values]"
writeall force
gds write $top
quit -noprompt
