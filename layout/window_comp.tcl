# ---------------------------------------------------------------------------
# window_comp.tcl  --  layout of the common-mode window comparator
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

# ---------------------------------------------------------------------------
# Sizes (cells/window_comp.spice)
# ---------------------------------------------------------------------------

# transistors: type, finger width (um), length (um), fingers, drain, gate, source
set mos {
    XMBIASN    nfet   2     1      1   PBIAS      VBN        VSS
    XMBIASP    pfet   4     0.5   10   PBIAS      PBIAS      VDD
    XMBIASM    pfet   4     0.5   10   NBIAS      PBIAS      VDD
    XMBIASD    nfet   4     1      4   NBIAS      NBIAS      VSS
    XMPDINVP   pfet   1     0.15   1   PD_B       PD         VDD
    XMPDINVN   nfet   0.5   0.15   1   PD_B       PD         VSS
    XMPDPB     pfet   0.42  0.15   1   PBIAS      PD_B       VDD
    XMPDNB     nfet   0.42  0.15   1   NBIAS      PD         VSS
    XMHITAIL1  nfet   4     1     16   HI_TAIL1   NBIAS      VSS
    XMHIIN1L   nfet   3.75  1.4    8   HI_PRE1L   SENSE      HI_TAIL1
    XMHIIN1R   nfet   3.75  1.4    8   HI_PRE1R   REF_HI     HI_TAIL1
    XMHITAIL2S nfet   4     0.15   1   HI_TAIL2S  PD_B       VSS
    XMHIIN2L   nfet   1     1      4   HI_PRE2L   HI_PRE1L   HI_TAIL2
    XMHIIN2R   nfet   1     1      4   HI_PRE2R   HI_PRE1R   HI_TAIL2
    XMHITAIL3  nfet   4     1     16   HI_TAIL3   NBIAS      VSS
    XMHIIN3L   nfet   1     0.5    2   HI_GAIN    HI_PRE2L   HI_TAIL3
    XMHIIN3R   nfet   1     0.5    2   HI_MIRROR  HI_PRE2R   HI_TAIL3
    XMHIMIRL   pfet   4     0.5    4   HI_GAIN    HI_MIRROR  VDD
    XMHIMIRR   pfet   4     0.5    4   HI_MIRROR  HI_MIRROR  VDD
    XMHIPD     pfet   0.42  0.15   1   HI_GAIN    PD_B       VDD
    XMHIINVP   pfet   1     0.15   4   ABOVE      HI_GAIN    VDD
    XMHIINVN   nfet   0.5   0.15   4   ABOVE      HI_GAIN    VSS
    XMHIFBP    pfet   0.42  0.15   1   HI_FB      PD         ABOVE
    XMHIFBN    nfet   0.5   0.15   1   HI_FB      PD_B       ABOVE
    XMLOTAIL1  nfet   4     1     16   LO_TAIL1   NBIAS      VSS
    XMLOIN1L   nfet   3.75  1.4    8   LO_PRE1L   REF_LO     LO_TAIL1
    XMLOIN1R   nfet   3.75  1.4    8   LO_PRE1R   SENSE      LO_TAIL1
    XMLOTAIL2S nfet   4     0.15   1   LO_TAIL2S  PD_B       VSS
    XMLOIN2L   nfet   1     1      4   LO_PRE2L   LO_PRE1L   LO_TAIL2
    XMLOIN2R   nfet   1     1      4   LO_PRE2R   LO_PRE1R   LO_TAIL2
    XMLOTAIL3  nfet   4     1     16   LO_TAIL3   NBIAS      VSS
    XMLOIN3L   nfet   1     0.5    2   LO_GAIN    LO_PRE2L   LO_TAIL3
    XMLOIN3R   nfet   1     0.5    2   LO_MIRROR  LO_PRE2R   LO_TAIL3
    XMLOMIRL   pfet   4     0.5    4   LO_GAIN    LO_MIRROR  VDD
    XMLOMIRR   pfet   4     0.5    4   LO_MIRROR  LO_MIRROR  VDD
    XMLOPD     pfet   0.42  0.15   1   LO_GAIN    PD_B       VDD
    XMLOINVP   pfet   1     0.15   4   BELOW      LO_GAIN    VDD
    XMLOINVN   nfet   0.5   0.15   4   BELOW      LO_GAIN    VSS
    XMLOFBP    pfet   0.42  0.15   1   LO_FB      PD         BELOW
    XMLOFBN    nfet   0.5   0.15   1   LO_FB      PD_B       BELOW
}

# resistors: device, length (um)
set res {
    UNIT   sky130_fd_pr__res_high_po_1p41  11
    LOAD1  sky130_fd_pr__res_high_po_0p69  30
    LOAD2  sky130_fd_pr__res_high_po_0p69  68
    FB     sky130_fd_pr__res_high_po_0p69  45
}

# MIM capacitors: width, length (um), top plate, bottom plate
set mim {
    XCREFHI  15  15  REF_HI  VSS
    XCREFLO  15  15  REF_LO  VSS
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

draw::tables $mos $res

# A dummy in an nmos row whose devices have no source on VSS stands on its
# own diffusion, with its gate on a VSS rail: a plain dummy there would
# share a stripe with a tail node.
dict set devs DV {VSS VSS VSS}
dict set devs DVP {VDD VDD VDD}

proc fingers_of {name} { lindex $::size($name) 3 }

proc interleave {names rows} {
    set fingers [dict create]
    foreach name $names {
        if {[fingers_of $name] % 2} { error "$name has an odd number of fingers" }
        dict set fingers $name [fingers_of $name]
    }
    draw::interleave $fingers $names $rows
}

# Two-finger units of a pair in ABBA order, or BAAB when FLIP is set.
proc quad {a b flip} {
    set units [expr {[fingers_of $a] / 2}]
    if {$units * 2 != [fingers_of $a] || [fingers_of $a] != [fingers_of $b]} {
        error "$a and $b do not form a pair of two-finger units"
    }
    if {$flip} { lassign [list $b $a] a b }
    set order [list $a $b $b $a]
    set out {}
    for {set u 0} {$u < 2 * $units} {incr u} {
        set name [lindex $order [expr {$u % 4}]]
        lappend out $name $name
    }
    return $out
}

# Common-centroid rows of both comparators' pairs: ABBA in one row, BAAB in
# the next, each pair between dummies.
proc centroid_pairs {pairs rows} {
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {DV}
        foreach pair $pairs {
            lassign $pair a b
            set full [quad $a $b [expr {$r % 2}]]
            set part [expr {[llength $full] / $rows}]
            lappend row {*}[lrange $full 0 [expr {$part - 1}]] DV
        }
        lappend out $row
    }
    return $out
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

set top window_comp
load $top
snap internal
array set draw::width {VDD 1.0 VSS 1.0}

# Rails of the signal nets are as narrow as their vias, because the gain
# nodes' delay grows by about 0.1 ns for each fF of wire.
foreach side {HI LO} {
    foreach net {PRE1L PRE1R PRE2L PRE2R GAIN MIRROR} { set draw::width(${side}_$net) 0.26 }
}

# Stacks transistor and resistor rows downward from ytop; pmos rows in one
# well abut.
proc stack_rows {rowsets side anchor x ytop} {
    global size devs top
    set y $ytop
    set last ""
    set boxes {}
    foreach {tag rows ring} $rowsets {
        set r 0
        foreach fingers $rows {
            if {[lindex $fingers 0] eq "res"} {
                set y [expr {$y - 1.5}]
                set box [draw::res_row $top "${tag}$r" [lindex $fingers 1] [lindex $fingers 2] $ring $side $anchor $x $y]
                set last res
            } else {
                set first ""
                foreach f $fingers { if {[info exists size($f)]} { set first $f; break } }
                lassign $size($first) type w l
                set well [expr {$type eq "pfet" ? "$type:$ring" : "n"}]
                if {$last ne "" && ($well ne $last || $type ne "pfet")} {
                    set y [expr {$y - 1.5}]
                }
                set box [draw::mos_row $top "${tag}$r" $type $w $l $fingers $devs $ring $side $anchor $x $y]
                set last $well
            }
            lappend boxes $box
            set y [lindex $box 1]
            incr r
        }
    }
    return [list $y $boxes]
}

# Units of a resistor chain along NODES, each turned so that it shares its
# end with its neighbour.
proc chain {names nodes} {
    set out {}
    for {set k 0} {$k < [llength $names]} {incr k} {
        set a [lindex $nodes $k]
        set b [lindex $nodes [expr {$k + 1}]]
        if {$k % 2} {
            lappend out [list [lindex $names $k] $b $a]
        } else {
            lappend out [list [lindex $names $k] $a $b]
        }
    }
    return $out
}

proc numbered {prefix n} {
    set out {}
    for {set k 1} {$k <= $n} {incr k} { lappend out "$prefix$k" }
    return $out
}

# threshold strings
set sense_nodes [concat SENSE [numbered SENSE_ 59] VSS]
set ref_nodes [concat VCM REF_HI REF_MID REF_LO [numbered REF_ 58] VSS]
set legp [chain [numbered XRLEGP 4] {OUTP LEGP_1 LEGP_2 LEGP_3 SENSE}]
set legn [lreverse [chain [numbered XRLEGN 4] {OUTN LEGN_1 LEGN_2 LEGN_3 SENSE}]]
set sense_units [concat d $legp $legn [chain [numbered XRSENSE 60] $sense_nodes] d]
set ref_units [concat d [chain [numbered XRREF 62] $ref_nodes] d]
set string_local [concat [lrange $sense_nodes 1 end-1] [lrange $ref_nodes 2 end-1] \
    LEGP_1 LEGP_2 LEGP_3 LEGN_1 LEGN_2 LEGN_3]
set string_local [lsearch -all -inline -not -exact $string_local REF_LO]

# loads and resistor tails of the preamplifiers, their signal ends on top
# toward the pairs
lassign $rdev(LOAD1) d_load1 l_load1
lassign $rdev(LOAD2) d_load2 l_load2
lassign $rdev(FB) d_fb l_fb
set load_groups [list \
    [list $d_load1 $l_load1 {d {XRHILOAD1L HI_PRE1L VDD} {XRHILOAD1R HI_PRE1R VDD} d
        {XRLOLOAD1L LO_PRE1L VDD} {XRLOLOAD1R LO_PRE1R VDD} d
        {XRHITAIL2 HI_TAIL2 HI_TAIL2S} d {XRLOTAIL2 LO_TAIL2 LO_TAIL2S} d}] \
    [list $d_load2 $l_load2 {d {XRHILOAD2L HI_PRE2L VDD} {XRHILOAD2R HI_PRE2R VDD} d
        {XRLOLOAD2L LO_PRE2L VDD} {XRLOLOAD2R LO_PRE2R VDD} d}]]

# feedback resistors on top of the column, their gain node ends at the bottom
# next to the output stages
set feedback_groups [list [list $d_fb $l_fb [concat d \
    [chain {XRHIFB3 XRHIFB2 XRHIFB1} {HI_FB HI_FBB HI_FBA HI_GAIN}] d \
    [chain {XRLOFB3 XRLOFB2 XRLOFB1} {LO_FB LO_FBB LO_FBA LO_GAIN}] d]]]
set feedback_local {HI_FBA HI_FBB LO_FBA LO_FBB}

# comparator column, west of the channel: the bias mirror and the output
# stages on top, near the ports, then the gain stages, the pairs and the
# loads
set west_rows [list \
    fb    [list [list res $feedback_groups $feedback_local]] VSS \
    biasp [interleave {XMBIASP XMBIASM} 1] VDD \
    invp  [list {d XMHIINVP XMHIINVP XMHIINVP XMHIINVP d XMLOINVP XMLOINVP XMLOINVP XMLOINVP d XMPDINVP d}] VDD \
    pdp   [list {d XMHIPD d XMLOPD d XMPDPB d DVP XMHIFBP DVP XMLOFBP DVP}] VDD \
    mir   [list [concat d [quad XMHIMIRL XMHIMIRR 0] [quad XMLOMIRL XMLOMIRR 0] d]] VDD \
    invn  [list {d XMHIINVN XMHIINVN XMHIINVN XMHIINVN d XMLOINVN XMLOINVN XMLOINVN XMLOINVN d XMPDINVN d DV XMHIFBN DV XMLOFBN DV}] VSS \
    gain  [list {DV XMHIIN3L XMHIIN3L XMHIIN3R XMHIIN3R DV XMLOIN3L XMLOIN3L XMLOIN3R XMLOIN3R DV}] VSS \
    pre   [centroid_pairs {{XMHIIN2L XMHIIN2R} {XMLOIN2L XMLOIN2R}} 1] VSS \
    pair  [centroid_pairs {{XMHIIN1L XMHIIN1R} {XMLOIN1L XMLOIN1R}} 2] VSS \
    load  [list [list res $load_groups {}]] VSS]
set draw::column west
lassign [stack_rows $west_rows east east 0 0] y west_boxes

# threshold strings east of the channel, taps at their west ends, then the
# reference capacitors and the tails and bias below them
lassign $rdev(UNIT) d_unit l_unit
set east_rows [list \
    sense [list [list res [list [list $d_unit $l_unit $sense_units]] $string_local]] VSS \
    ref   [list [list res [list [list $d_unit $l_unit $ref_units]] $string_local]] VSS]
set tail_rows [list \
    tail  [interleave {XMHITAIL1 XMLOTAIL1 XMHITAIL3 XMLOTAIL3 XMBIASD} 2] VSS \
    sw    [list {d XMHITAIL2S d XMLOTAIL2S d}] VSS \
    bias  [list {d XMBIASN d}] VSS \
    pdn   [list {d XMPDNB d}] VSS]

# nets of a column's rows
proc row_nets {rowsets} {
    global devs
    set nets {}
    foreach {tag rows ring} $rowsets {
        lappend nets $ring
        foreach fingers $rows {
            if {[lindex $fingers 0] eq "res"} {
                foreach group [lindex $fingers 1] {
                    foreach unit [lindex $group 2] {
                        if {$unit ne "d"} { lappend nets {*}[lrange $unit 1 2] }
                    }
                }
                continue
            }
            foreach f $fingers {
                if {$f ne "d"} { lappend nets {*}[dict get $devs $f] }
            }
        }
    }
    return [lsort -unique $nets]
}

set west_nets [row_nets $west_rows]
foreach net $feedback_local { set west_nets [lsearch -all -inline -not -exact $west_nets $net] }
set east_nets [row_nets [concat $east_rows $tail_rows]]
foreach {name w l t b} $mim { lappend east_nets $t $b }
set east_nets [lsort -unique $east_nets]
foreach net $string_local { set east_nets [lsearch -all -inline -not -exact $east_nets $net] }

# The two sides of a preamplifier and of a gain stage swing apart, and the
# outputs switch, so their trunks stand 1.5 um from the next one. PD and
# PD_B stand apart as well: side by side they shared 24 fF, which kicked
# PD_B 0.2 V past the rails at each PD edge.
set quiet {ABOVE BELOW PD PD_B}
foreach side {HI LO} {
    foreach net {PRE1L PRE1R PRE2L PRE2R GAIN MIRROR} { lappend quiet ${side}_$net }
}

# routing channel: west trunks west of east trunks, so that no two rails
# meet; a net of both columns has a trunk on each side, joined on m4 above
# the rows
lassign [draw::channel_x $west_nets $east_nets west east 2.0 $quiet] trunk_x channel_east

set draw::column east
lassign [stack_rows $east_rows west west $channel_east 0] y east_boxes

set terminals {}
set ytop $y
foreach {name w l t b} $mim {
    set xc [expr {$channel_east + 1.0 + $w / 2.0 + 0.93}]
    set yc [expr {$ytop - 3.0 - $l / 2.0}]
    lassign [draw::mim $top $name $w $l $xc $yc east] tbox bbox cbox
    lappend terminals [list $t east $tbox $yc] [list $b east $bbox [expr {$yc + $l / 2.0 + 1.5}]]
    set ytop [lindex $cbox 1]
}

lassign [stack_rows $tail_rows west west $channel_east [expr {$ytop - 1.5}]] y tail_boxes

# trunks, rails, capacitor straps and joins; a net of both columns takes
# its port on the west trunk
set tops [draw::channel $trunk_x $terminals west east]
set trunk_top [dict create]
dict for {entry xy} $tops {
    set net [lindex $entry 0]
    if {![dict exists $trunk_top $net]} { dict set trunk_top $net $xy }
}

# ports, on their trunks up to the north edge
set edges {}
foreach net {VDD VSS OUTP OUTN VCM VBN ABOVE BELOW PD} {
    lassign [dict get $trunk_top $net] x y1
    lappend edges [list $net $x [expr {$y1 - 0.3}]]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

draw::north_ports $top $edges
select top cell
puts "window_comp: [box values]"
writeall force
gds write $top
quit -noprompt
