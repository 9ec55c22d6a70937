# ---------------------------------------------------------------------------
# cgm_bias.tcl  --  layout of the constant-gm and threshold bias
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

# ---------------------------------------------------------------------------
# Sizes (cells/cgm_bias.spice)
# ---------------------------------------------------------------------------

# transistors: type, finger width (um), length (um), fingers, drain, gate, source
set mos {
    XMN1      nfet   4     1      1   VBN       VBN       VSS
    XMN2A     nfet   4     1      1   VBP       VBN       DEGEN
    XMN2B     nfet   4     1      1   VBP       VBN       DEGEN
    XMN2C     nfet   4     1      1   VBP       VBN       DEGEN
    XMN2D     nfet   4     1      1   VBP       VBN       DEGEN
    XMT1      nfet   4     1      1   LOOP      VGS_REF   VSS
    XMP1      pfet  16     0.5    1   VBN       VBP       VDD
    XMP2      pfet  16     0.5    1   VBP       VBP       VDD
    XMS1      pfet   0.5  20      1   START     PD        VDD
    XMS2      nfet   2     1      1   START     VBN       VSS
    XMS3      nfet   1     0.5    1   VBP       START     VSS
    XMT2      pfet   4     0.5    1   LOOP      VBP       VDD
    XMT3      nfet   2     1      1   MIRROR    LOOP      VSS
    XMT4      pfet   4     0.5    1   MIRROR    MIRROR    VDD
    XMT5A     pfet   4     0.5    1   VGS_REF   MIRROR    VDD
    XMT5B     pfet   4     0.5    1   VGS_REF   MIRROR    VDD
    XMS4      pfet   8     0.5    1   TSTART    MIRROR    VDD
    XMS5      nfet   2     1      1   TSTART    VBN       VSS
    XMS6      pfet   4     0.5    1   LOOP      TSTART    VDD
    XMN4A     nfet   2     1      1   VBP2      LOOP      VSS
    XMN4B     nfet   2     1      1   VBP2      LOOP      VSS
    XMN4C     nfet   2     1      1   VBP2      LOOP      VSS
    XMN4D     nfet   2     1      1   VBP2      LOOP      VSS
    XMN4E     nfet   2     1      1   VBP2      LOOP      VSS
    XMN4F     nfet   2     1      1   VBP2      LOOP      VSS
    XMN4G     nfet   2     1      1   VBP2      LOOP      VSS
    XMN4H     nfet   2     1      1   VBP2      LOOP      VSS
    XMN6A     nfet   3.5   1      1   VBP2      VBN       VSS
    XMN6B     nfet   3.5   1      1   VBP2      VBN       VSS
    XMP4A     pfet   8     0.5    1   VBP2      VBP2      VDD
    XMP4B     pfet   8     0.5    1   VBP2      VBP2      VDD
    XMP4C     pfet   8     0.5    1   VBP2      VBP2      VDD
    XMP4D     pfet   8     0.5    1   VBP2      VBP2      VDD
    XMP4E     pfet   8     0.5    1   VBP2      VBP2      VDD
    XMPDINVP  pfet   1     0.15   1   PD_B      PD        VDD
    XMPDINVN  nfet   0.5   0.15   1   PD_B      PD        VSS
    XMPDST    nfet   0.5   0.15   1   START     PD        VSS
    XMPDBN    nfet   1     0.15   1   VBN       PD        VSS
    XMPDBP    pfet   1     0.15   2   VBP       PD_B      VDD
    XMPDBP2   pfet   1     0.15   4   VBP2      PD_B      VDD
    XMPDLP    nfet   1     0.15   1   LOOP      PD        VSS
    XMPDTS    pfet   1     0.15   1   TSTART    PD_B      VDD
    XMPDDLP   pfet   0.5   0.15   1   PD_DELAY  PD_B      VDD
    XMPDDLN   nfet   0.42  0.5    1   PD_DELAY  PD_B      VSS
    XMPDSTD   nfet   1     0.15   2   START     PD_DELAY  VSS
}

# Resistor units, res_high_po_0p69. A unit adds its own end resistance,
# so the units are shorter than an even share of the former single
# device: 2 x 3.69 um reads 4527 ohm against 4529 ohm for l = 8.5 at
# 19 uA, and 8 x 8.52 um reads 36308 ohm against 36320 ohm for l = 76
# at 20 uA (tt, 27 C), which keeps both bias currents within 0.1 %.
set res_device sky130_fd_pr__res_high_po_0p69
set res {
    XRCORE   2   3.69   DEGEN     VSS
    XRTHR    8   8.52   VGS_REF   VSS
}

# MIM capacitors: width, length (um), top plate, bottom plate
set mim {
    XCLOOP   30  30   LOOP       VSS
    XCPDDL    7   7   PD_DELAY   VSS
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# Every row lists its fingers west to east: a device name for each of its
# fingers, d for a dummy. A row whose first device has no source on the
# ring net starts with DN, a dummy of its own diffusion, because a d there
# would share the device's source.
#
# The start-up and power-down rows stand above the PMOS rows, next to the
# pull-up XMS1, and the threshold mirrors at the foot of the PMOS rows, next
# to XMT3, XMT1 and XRTHR, so that START, MIRROR and VGS_REF stay short.
set upper_rows {
    dl     {d XMPDDLN d}
    st     {d XMS3 d}
    sink   {d XMS2 d}
    pdn2   {d XMPDINVN d XMPDST d}
    pdn    {d XMPDLP d XMPDBN XMPDSTD XMPDSTD d}
}
set pmos_rows {
    start  {d XMS1 d}
    pddl   {d XMPDDLP d}
    pdp    {d XMPDBP2 XMPDBP2 XMPDBP2 XMPDBP2 XMPDBP XMPDBP XMPDINVP d XMPDTS d}
    vbp2   {d XMP4A XMP4B XMP4C XMP4D XMP4E d XMS4 d}
    mirror {d XMP1 XMP2 d}
    thr    {d XMT5A XMT4 XMT5B d XMT2 XMS6 d}
}
set lower_rows {
    loop   {d XMN4A XMN4B XMN4C XMN4D XMT3 XMN4E XMN4F XMN4G XMN4H d XMS5 d}
    pair   {DN XMN2A XMN2B XMN1 XMN2C XMN2D d XMT1 d}
    vbn    {d XMN6A XMN6B d}
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

set devs [dict create DN {VSS VSS VSS}]
draw::tables $mos

# Every finger that a row lists must add up to the device's table entry.
proc check_fingers {rowsets} {
    global size
    set count [dict create]
    foreach {tag fingers} $rowsets {
        foreach key $fingers {
            if {$key ni {d DN}} { dict incr count $key }
        }
    }
    foreach name [array names size] {
        set nf [lindex $size($name) 3]
        if {![dict exists $count $name] || [dict get $count $name] != $nf} {
            error "$name is drawn with [expr {[dict exists $count $name] ? [dict get $count $name] : 0}] fingers, not $nf"
        }
    }
}
check_fingers [concat $upper_rows $pmos_rows $lower_rows]

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

set top cgm_bias
load $top
snap internal
set draw::column bias
array set draw::width {VDD 1.0 VSS 1.0}

# Stacks rows downward from ytop, east-aligned at x; the PMOS rows share
# one well and abut, every other row stands 1.5 um apart.
proc stack_rows {rowsets ring ytop boxesvar} {
    global size devs top
    upvar $boxesvar boxes
    set y $ytop
    set first 1
    foreach {tag fingers} $rowsets {
        set key [lsearch -inline -not -regexp $fingers {^(d|DN)$}]
        lassign $size($key) type w l
        if {!$first && $type ne "pfet"} { set y [expr {$y - 1.5}] }
        set box [draw::mos_row $top $tag $type $w $l $fingers $devs $ring east east 0 $y]
        dict set boxes $tag $box
        set y [lindex $box 1]
        set first 0
    }
    return $y
}

set boxes [dict create]
set y [stack_rows $upper_rows VSS 0 boxes]
set y [stack_rows $pmos_rows VDD [expr {$y - 1.5}] boxes]
set y [stack_rows $lower_rows VSS [expr {$y - 1.5}] boxes]

# resistor units in one row, each string between its dummies
set groups {}
set local {}
foreach {name n l hi lo} $res {
    set units {d}
    set prev $hi
    for {set k 1} {$k <= $n} {incr k} {
        set next [expr {$k == $n ? $lo : "[string range $name 1 end]$k"}]
        if {$k % 2} {
            lappend units [list ${name}$k $prev $next]
        } else {
            lappend units [list ${name}$k $next $prev]
        }
        if {$k < $n} { lappend local $next }
        set prev $next
    }
    lappend units d
    lappend groups [list $res_device $l $units]
}
set box [draw::res_row $top res $groups $local VSS east east 0 [expr {$y - 1.5}]]
dict set boxes res $box

# Routing channel east of the rows, one m3 trunk a net. The start-up and
# delay nodes are charged by a few uA or less, so their trunks stand
# first, nearest the rows, with 1.5 um to the next trunk. VSS and VDD
# stand on either side of VBN, because VBP beside it kicked VBN 0.16 V
# below VSS as VBP fell at the wake, and DEGEN keeps PD_B off PD.
set nets {START TSTART PD_DELAY MIRROR VGS_REF LOOP PD_B DEGEN PD VSS VBN VDD VBP VBP2}
set quiet {START TSTART PD_DELAY}
set trunk_x [dict create]
set cx 2.0
foreach net $nets {
    set wt [expr {$net in {VDD VSS} ? 2.0 : 0.5}]
    set cx [expr {$cx + $wt / 2.0}]
    dict set trunk_x $net [list [draw::grid $cx] $wt]
    set cx [expr {$cx + $wt / 2.0 + ($net in $quiet ? 1.5 : 0.5)}]
}

# Capacitors west of the rows they serve: XCLOOP beside the threshold
# mirrors, XCPDDL beside the delay inverter and the hold of START. Each
# stands 3 um west of every row that its height spans.
proc west_of {y0 y1} {
    global boxes
    set x 0
    dict for {tag box} $boxes {
        lassign $box bx0 by0 bx1 by1
        if {$by0 < $y1 && $by1 > $y0} { set x [expr {min($x, $bx0)}] }
    }
    return $x
}
set terminals {}
foreach {name w l t b} $mim {
    if {$name eq "XCLOOP"} {
        set ytop [lindex [dict get $boxes vbp2] 3]
    } else {
        set ytop [lindex [dict get $boxes dl] 3]
    }
    set yc [expr {$ytop - 3.0 - $l / 2.0}]
    set xw [west_of [expr {$yc - $l / 2.0 - 1.5}] [expr {$yc + $l / 2.0 + 2.5}]]
    set xc [expr {$xw - 3.0 - $w / 2.0 - 0.93}]
    lassign [draw::mim $top $name $w $l $xc $yc west] tbox bbox cbox
    lappend terminals [list $t $tbox $yc] [list $b $bbox [expr {$yc + $l / 2.0 + 1.5}]]
}

# trunks, rails and capacitor straps
set straps [dict create]
foreach term $terminals {
    lassign $term net tbox ys
    dict lappend straps $net [list $tbox $ys]
}
set trunk_top [dict create]
foreach net $nets {
    lassign [dict get $trunk_x $net] x wt
    set extra {}
    if {[dict exists $straps $net]} {
        foreach s [dict get $straps $net] { lappend extra [lindex $s 1] }
    }
    lassign [draw::trunk $net bias $x $wt $extra] y0 y1
    dict set trunk_top $net [list $x $y1]
    if {[dict exists $straps $net]} {
        foreach s [dict get $straps $net] {
            lassign $s tbox ys
            draw::strap $net $tbox $x $ys 1.0
        }
    }
}

# ports on their trunks, run on up to the north edge
set edges {}
foreach net {VDD VSS VBP VBN VBP2 PD} {
    lassign [dict get $trunk_top $net] x y1
    lappend edges [list $net $x [expr {$y1 - 0.3}]]
}

# The wake bench probes START and LOOP (xbias.start, xbias.loop), and a
# layout fault keeps only the top cell's labels, so both are labelled here.
foreach net {START LOOP} {
    lassign [dict get $trunk_top $net] x y1
    draw::port $net $x [expr {$y1 - 0.3}] m3
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

draw::north_ports $top $edges
select top cell
puts "cgm_bias: [box values]"
writeall force
gds write $top
quit -noprompt
