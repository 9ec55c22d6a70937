# ---------------------------------------------------------------------------
# driver_core.tcl  --  layout of the amplifier, CMFB and feedback network
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

# ---------------------------------------------------------------------------
# Sizes (cells/driver_core.spice)
# ---------------------------------------------------------------------------

# transistors: type, finger width (um), length (um), fingers, drain, gate, source
set mos {
    XMT    pfet   8     0.5    60   TAIL      VBP       VDD
    XM3P   pfet   8     0.5     3   A1P       VBP       VDD
    XM3N   pfet   8     0.5     3   A1N       VBP       VDD
    XMET   pfet   8     0.5    22   ETAIL     VBP       VDD
    XM6P   pfet   8     0.5    65   OUTP      VBP2      VDD
    XM6N   pfet   8     0.5    65   OUTN      VBP2      VDD
    XM1    pfet  22.5   0.22   32   A1N       GP        TAIL
    XM2    pfet  22.5   0.22   32   A1P       GN        TAIL
    XME1   pfet  10     0.2    16   VCTL_OUT  SENSE     ETAIL
    XME2   pfet  10     0.2    16   ED2       REF       ETAIL
    XM5P   nfet   5     0.15    8   OUTP      A1P       VSS
    XM5N   nfet   5     0.15    8   OUTN      A1N       VSS
    XMLFP  nfet   4     2      12   A1P       VCTL_IN   VSS
    XMLSP  nfet   4     2      12   A1P       VCS       VSS
    XMLFN  nfet   4     2      12   A1N       VCTL_IN   VSS
    XMLSN  nfet   4     2      12   A1N       VCS       VSS
    XMD    nfet   4     2       8   VCTL_OUT  VCTL_OUT  VSS
    XMD2   nfet   4     2       8   ED2       ED2       VSS
    XMSWP  nfet  10     0.15    4   FBP       GAIN_ON   LEG2P
    XMSWN  nfet  10     0.15    4   FBN       GAIN_ON   LEG2N
    XMGBP  pfet   1     0.5     1   GAIN_B    GAIN      VDD
    XMGOP  pfet   1     0.5     4   GAIN_ON   GAIN_B    VDD
    XMGBN  nfet   0.5   0.5     1   GAIN_B    GAIN      VSS
    XMGON  nfet   0.5   0.5     4   GAIN_ON   GAIN_B    VSS
}

# resistors: device, length (um)
set res {
    RIN    sky130_fd_pr__res_high_po_1p41   2.92
    RIN2   sky130_fd_pr__res_high_po_1p41   2.35
    RF     sky130_fd_pr__res_high_po_1p41   3.14
    RZ     sky130_fd_pr__res_high_po_1p41   0.51
    RDIV   sky130_fd_pr__res_high_po_1p41  50
    RS     sky130_fd_pr__res_high_po_0p35   6
}

# MIM capacitors: width, length (um), top plate, bottom plate
set mim {
    XCCP   36.2  36.2  CZP    OUTP
    XCCN   36.2  36.2  CZN    OUTN
    XCSP    8.2   8.2  OUTP   SENSE
    XCSN    8.2   8.2  OUTN   SENSE
    XCR    15    15    REF    VSS
    XCS    15    15    VCS    VSS
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

draw::tables $mos $res

proc fingers_of {name} { lindex $::size($name) 3 }

proc interleave {names rows} {
    global size
    set fingers [dict create]
    foreach name $names { dict set fingers $name [lindex $size($name) 3] }
    draw::interleave $fingers $names $rows
}

# Common-centroid rows of a pair: ABBA in one row, BAAB in the next.
proc centroid {a b rows} {
    set units [expr {[fingers_of $a] / 2 / $rows}]
    if {$units * 2 * $rows != [fingers_of $a] || [fingers_of $a] != [fingers_of $b]} {
        error "$a and $b do not fill $rows common-centroid rows"
    }
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        if {$r % 2} { set quad [list $b $a $a $b] } else { set quad [list $a $b $b $a] }
        set row [list d]
        for {set u 0} {$u < 2 * $units} {incr u} {
            set name [lindex $quad [expr {$u % 4}]]
            lappend row $name $name
        }
        lappend row d
        lappend out $row
    }
    return $out
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

set top driver_core
load $top
snap internal
array set draw::width {VDD 1.0 VSS 1.0 TAIL 0.8 OUTP 0.8 OUTN 0.8}

# Stacks transistor rows downward from ytop; rows in one well abut.
proc stack_mos {rowsets side anchor x ytop} {
    global size devs top
    set y $ytop
    set last ""
    set boxes {}
    foreach {tag rows ring} $rowsets {
        set r 0
        foreach fingers $rows {
            set first [lsearch -inline -not $fingers d]
            lassign $size($first) type w l
            set well [expr {$type eq "pfet" ? "$type:$ring" : "n"}]
            if {$last ne "" && ($well ne $last || $type ne "pfet")} {
                set y [expr {$y - 1.5}]
            }
            set box [draw::mos_row $top "${tag}$r" $type $w $l $fingers $devs $ring $side $anchor $x $y]
            lappend boxes $box
            set y [lindex $box 1]
            set last $well
            incr r
        }
    }
    return [list $y $boxes]
}

# amplifier column, east of its compensation capacitors
set amp_rows [list \
    vbp2 [interleave {XM6P XM6N} 2] VDD \
    vbp  [interleave {XMT XM3P XM3N XMET} 2] VDD \
    pair [centroid XM1 XM2 2] TAIL \
    cs   [interleave {XM5P XM5N} 1] VSS \
    load [interleave {XMLFP XMLSP XMLFN XMLSN XMD XMD2} 2] VSS \
    sw   [list [concat [lrepeat 4 XMSWP] [lrepeat 4 XMSWN]]] VSS \
    gbn  [interleave {XMGBN XMGON} 1] VSS \
    gbp  [interleave {XMGBP XMGOP} 1] VDD]
set draw::column amp
lassign [stack_mos $amp_rows east east 0 0] y amp_boxes

lassign $rdev(RIN) d_in l_in
lassign $rdev(RIN2) d_in2 l_in2
lassign $rdev(RF) d_f l_f
lassign $rdev(RZ) d_z l_z
set fb_groups [list \
    [list $d_in2 $l_in2 {d {XRIN2P INP LEG2P} {XRIN2N INN LEG2N} d}] \
    [list $d_in $l_in {d {XRINP INP FBP} {XRINN INN FBN} d}] \
    [list $d_f $l_f {d {XRFP OUTP FBP} {XRSHP VSS FBP} {XRSHN VSS FBN} {XRFN OUTN FBN} d}] \
    [list $d_z $l_z {d {XRZP A1P CZP} {XRZN A1N CZN} d}]]
set box [draw::res_row $top fb $fb_groups {} VSS east east 0 [expr {$y - 1.5}]]
lappend amp_boxes $box

set amp_west 0
foreach b $amp_boxes { set amp_west [expr {min($amp_west, [lindex $b 0])}] }

# routing channel: one m3 trunk a net and column, amplifier trunks west of
# CMFB trunks so that no two rails meet; a net of both columns has a trunk
# on each side, joined by m4 above the rows
set amp_nets {}
set cm_nets {}
foreach {name type w l nf d g s} $mos {
    if {$name in {XME1 XME2}} { lappend cm_nets $d $g $s } else { lappend amp_nets $d $g $s }
}
foreach {name w l t b} $mim {
    if {$name in {XCCP XCCN}} { lappend amp_nets $t $b } else { lappend cm_nets $t $b }
}
lappend amp_nets INP INN FBP FBN OUTP OUTN A1P A1N CZP CZN LEG2P LEG2N VSS
lappend cm_nets VCM OUTP OUTN REF SENSE VCTL_IN VCS VSS
set amp_nets [lsort -unique $amp_nets]
set cm_nets [lsort -unique $cm_nets]
lassign [draw::channel_x $amp_nets $cm_nets amp cm 2.0] trunk_x channel_east

# CMFB column, west-aligned on the channel
set draw::column cm
set local {SP1 SP2 SP3 SP4 SN1 SN2 SN3 SN4 SB1 R1 R2 R3 R4 R5 R6 R7 R8 R9
    R11 R12 R13 R14 R15 R16 R17 S1 S2 S3}
set cm_rows [list ep [centroid XME1 XME2 2] ETAIL]
lassign [stack_mos $cm_rows west west $channel_east 0] y cm_boxes

lassign $rdev(RDIV) d_div l_div
set divider {d
    {XRR1 VCM R1} {XRR2 R2 R1} {XRR3 R2 R3} {XRR4 R4 R3} {XRR5 R4 R5}
    {XRR11 REF R11} {XRR12 R12 R11} {XRR13 R12 R13} {XRR14 R14 R13}
    {XRSP1 OUTP SP1} {XRSP2 SP2 SP1} {XRSP3 SP2 SP3} {XRSP4 SP4 SP3} {XRSP5 SP4 SENSE}
    {XRSB1 SB1 SENSE} {XRSB2 SB1 VSS}
    {XRSN5 SN4 SENSE} {XRSN4 SN4 SN3} {XRSN3 SN2 SN3} {XRSN2 SN2 SN1} {XRSN1 OUTN SN1}
    {XRR15 R14 R15} {XRR16 R16 R15} {XRR17 R16 R17} {XRR18 VSS R17}
    {XRR6 R6 R5} {XRR7 R6 R7} {XRR8 R8 R7} {XRR9 R8 R9} {XRR10 REF R9}
    d}
set box [draw::res_row $top div [list [list $d_div $l_div $divider]] $local VSS west west \
    $channel_east [expr {$y - 1.5}]]
lappend cm_boxes $box

lassign $rdev(RS) d_s l_s
set box [draw::res_row $top rc [list [list $d_s $l_s {d {XRS1 VCTL_IN S1} {XRS2 S2 S1} {XRS3 S2 S3} {XRS4 VCS S3} d}]] \
    $local VSS west west $channel_east [expr {[lindex $box 1] - 1.5}]]
lappend cm_boxes $box

set cm_east $channel_east
foreach b $cm_boxes { set cm_east [expr {max($cm_east, [lindex $b 2])}] }

# compensation capacitors west of the amplifier, CMFB capacitors east of it
set terminals {}
set ytop 0
foreach {name w l t b} $mim {
    if {$name ni {XCCP XCCN}} { continue }
    set xc [expr {$amp_west - 3.0 - $w / 2.0 - 0.93}]
    set yc [expr {$ytop - 3.0 - $l / 2.0}]
    lassign [draw::mim $top $name $w $l $xc $yc west] tbox bbox cbox
    lappend terminals [list $t amp $tbox $yc] [list $b amp $bbox [expr {$yc + $l / 2.0 + 1.5}]]
    set ytop [lindex $cbox 1]
}
set ytop 0
foreach {name w l t b} $mim {
    if {$name in {XCCP XCCN}} { continue }
    set xc [expr {$cm_east + 3.0 + $w / 2.0 + 0.93}]
    set yc [expr {$ytop - 3.0 - $l / 2.0}]
    lassign [draw::mim $top $name $w $l $xc $yc east] tbox bbox cbox
    lappend terminals [list $t cm $tbox $yc] [list $b cm $bbox [expr {$yc + $l / 2.0 + 1.5}]]
    set ytop [lindex $cbox 1]
}

# trunks, rails, capacitor straps and joins; a net of both columns takes
# its port on the CMFB's trunk
set tops [draw::channel $trunk_x $terminals amp cm]
set trunk_top [dict create]
dict for {entry xy} $tops { dict set trunk_top [lindex $entry 0] $xy }

# ports, on their trunks: each trunk runs on up to the north edge, where the
# macro joins it
set edges {}
foreach net {VDD VSS INP INN OUTP OUTN VCM VBP VBP2 FBP FBN GP GN VCTL_OUT VCTL_IN A1P A1N GAIN} {
    lassign [dict get $trunk_top $net] x y1
    lappend edges [list $net $x [expr {$y1 - 0.3}] [expr {$net in {VDD VSS} ? 2.0 : 0.5}]]
}

# The slow-path node is labelled in the top cell as well, because the stab
# and model benches probe it (xcore.vcs) and a layout fault keeps only the
# top cell's labels.
lassign [dict get $trunk_top VCS] x y1
draw::port VCS $x [expr {$y1 - 0.3}] m3

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

draw::north_ports $top $edges
select top cell
puts "driver_core: [box values]"
writeall force
gds write $top
quit -noprompt
