# ---------------------------------------------------------------------------
# sample_switch.tcl  --  layout of the bootstrapped sampling switch
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

# ---------------------------------------------------------------------------
# Sizes (cells/sample_switch.spice)
# ---------------------------------------------------------------------------

# transistors: type, finger width (um), length (um), fingers, drain, gate, source
set mos {
    XMHBP   pfet   1     0.15   1   HB    HF    VDD
    XMHBN   nfet   0.5   0.15   1   HB    HF    VSS
    XMTBPT  pfet   1     0.15   1   TB    TF    VDD
    XMTBPH  pfet   1     0.15   1   TB    HB    VDD
    XMTBNH  nfet   1     0.15   1   TB    HB    TBS
    XMTBNT  nfet   0.42  0.15   1   TBS   TF    VSS
    XMTBK   nfet   0.5   0.15   1   TBS   HF    VSS
    XMTIP   pfet   1     0.15   1   TI    TB    VDD
    XMTIN   nfet   0.5   0.15   2   TI    TB    VSS
    XMTDP   pfet   1     0.15   1   TD    TI    VDD
    XMTDN   nfet   0.5   0.15   1   TD    TI    VSS
    XMSW    nfet   5     0.15   4   IN    G     BOT
    XMCHN   nfet   0.5   0.5    1   CBN   RF    VSS
    XMCHP   pfet   4     0.15   1   CBP   G     VDD
    XMBN    nfet   4     0.15   1   CBN   G     BOT
    XMKS    nfet   4     0.15   1   CBN   TI    BOT
    XMTP    pfet   0.42  0.3    1   G     Y     CBP
    XMYP    pfet   0.5   0.15   1   Y     TI    VDD
    XMYS    nfet   0.5   0.15   1   Y     TI    CBN
    XMYF    nfet   1     0.15   1   Y     G     CBN
    XMDG    nfet   4     0.15   1   G     G     X1
    XMDV    nfet   4     0.15   1   G     VDD   X1
    XMDC    nfet   4     0.15   2   X1    VDD   X2
    XMOFF   nfet   2     0.15   1   X2    TD    VSS
}

# resistors of the input filters: device, length (um), top, bottom
set res {
    XRT  sky130_fd_pr__res_high_po_0p35  10   T     TF
    XRR  sky130_fd_pr__res_high_po_0p35  10   RST   RF
    XRH  sky130_fd_pr__res_high_po_0p35  10   HOLD  HF
}

# MIM capacitors: width, length (um), top plate, bottom plate
set mim {
    XCB   18  18  CBP  CBN
    XCTF   3   3  TF   VSS
    XCRF   3   3  RF   VSS
    XCHF   3   3  HF   VSS
    XCTI   2   2  TI   VSS
    XCTD   2   2  TD   VSS
    XCHB   2   2  HB   VSS
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# Each column lists its rows north to south as tag, fingers and ring net;
# res stands for the filter resistors and guard for a p-tap ring around
# the rows above it since the last one. DV and DC are dummies of their own
# diffusion, for rows whose first device has no source on the ring net.
# The charging and lifting PMOS share the floating well on CBP.
set columns {
    filter {
        flt  res                                      VSS
        p1   {d XMHBP XMTBPH XMTIP XMTDP d}           VDD
    }
    logic {
        p1t  {d XMTBPT d}                             VDD
        p05  {d XMYP d}                               VDD
        n05  {d XMHBN XMTBK XMTIN XMTIN XMTDN d}      VSS
        n1   {DV XMTBNH DV}                           VSS
        n042 {d XMTBNT d}                             VSS
    }
    lift {
        off  {d XMOFF d}                              VSS
        chn  {d XMCHN d}                              VSS
        ys   {DV XMYS DV}                             VSS
        yf   {DV XMYF DV}                             VSS
    }
    boot {
        chp  {DC XMCHP d}                             CBP
        tp   {d XMTP d}                               CBP
        well guard                                    VSS
        n4   {DV XMKS XMDC XMDC XMDV XMDG XMBN DV}    VSS
    }
}
set switch_row {DV XMSW XMSW XMSW XMSW DV}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

set devs [dict create DV {VSS VSS VSS} DC {CBP CBP CBP}]
draw::tables $mos

# Every device must be drawn with the fingers of its table entry.
proc check_fingers {lists} {
    global size
    set count [dict create]
    foreach fingers $lists {
        foreach key $fingers {
            if {[info exists size($key)]} { dict incr count $key }
        }
    }
    foreach name [array names size] {
        set drawn [expr {[dict exists $count $name] ? [dict get $count $name] : 0}]
        if {$drawn != [lindex $size($name) 3]} {
            error "$name is drawn with $drawn fingers, not [lindex $size($name) 3]"
        }
    }
}
set lists [list $switch_row]
foreach {column rows} $columns {
    foreach {tag fingers ring} $rows { if {$fingers ni {res guard}} { lappend lists $fingers } }
}
check_fingers $lists

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc first_device {fingers} {
    foreach key $fingers {
        if {[info exists ::size($key)]} { return $key }
    }
    error "no device in $fingers"
}

# Stacks the rows of a column downward from ytop, west-aligned at x. PMOS
# rows on one ring abut in one well. Returns the column's boxes by tag.
proc stack_column {rows x ytop} {
    global size devs top res
    set y $ytop
    set last ""
    set boxes [dict create]
    set since {}
    foreach {tag fingers ring} $rows {
        if {$fingers eq "guard"} {
            set box [well_guard $since]
            set since {}
            set last guard
        } elseif {$fingers eq "res"} {
            set units {d}
            foreach {name device l t b} $res { lappend units [list $name $t $b] d }
            lassign [lrange $res 1 2] device l
            if {$last ne ""} { set y [expr {$y - 1.5}] }
            set box [draw::res_row $top $tag [list [list $device $l $units]] {} $ring west west $x $y]
            set last res
        } else {
            lassign $size([first_device $fingers]) type w l
            set well [expr {$type eq "pfet" ? "$type:$ring" : "n"}]
            if {$last ne "" && ($well ne $last || $type ne "pfet")} {
                set y [expr {$y - 1.5}]
            }
            set box [draw::mos_row $top $tag $type $w $l $fingers $devs $ring west west $x $y]
            set last $well
        }
        dict set boxes $tag $box
        lappend since $box
        set y [lindex $box 1]
    }
    return $boxes
}

proc extent {boxes} {
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# A p-tap ring on VSS around the floating well, 0.8 um clear of it, tied
# to a VSS rail along its south side. The kit's ring procedure fills its
# inside with substrate, which takes the well away, so the well of each
# row inside it is painted again.
proc well_guard {wells} {
    lassign [extent $wells] x0 y0 x1 y1
    set gap 0.8
    set xl [expr {$x0 - $gap}]
    set xr [expr {$x1 + $gap}]
    set yb [expr {$y0 - $gap}]
    set yt [expr {$y1 + $gap}]
    draw::ring p $xl $yb $xr $yt
    foreach box $wells { draw::rect nwell {*}$box }
    draw::tie [expr {$xl + 1.0}] $yb
    draw::add_rail guard VSS $yb [list [expr {$xl + 1.0}]]
    return [list [expr {$xl - 0.3}] [expr {$yb - 0.3}] [expr {$xr + 0.3}] [expr {$yt + 0.3}]]
}

# Nets of one row, each once.
proc row_nets {fingers ring} {
    global devs res
    set nets [list $ring]
    if {$fingers eq "res"} {
        foreach {name device l t b} $res { lappend nets $t $b }
    } elseif {$fingers ne "guard"} {
        foreach key $fingers {
            if {$key ne "d"} { lappend nets {*}[dict get $devs $key] }
        }
    }
    return [lsort -unique $nets]
}

# m4 in use by net. A join runs far beside its neighbours, so it keeps
# 1.5 um from the m4 of any other signal and 0.3 um from a supply.
set m4_shapes {}
proc m4_free {net x0 y0 x1 y1} {
    foreach s $::m4_shapes {
        lassign $s n a b c d
        set gap [expr {$n in {VDD VSS} || $net in {VDD VSS} ? 0.3 : 1.5}]
        if {$n ne $net && $x0 < $c + $gap && $x1 > $a - $gap && $y0 < $d + $gap && $y1 > $b - $gap} {
            return 0
        }
    }
    return 1
}
proc m4_take {net x0 y0 x1 y1} { lappend ::m4_shapes [list $net $x0 $y0 $x1 $y1] }

# Runs an m2 rail of ROW out along its track to x, for a side pin, and
# returns the track's y and width.
proc rail_out {row net x} {
    foreach r $draw::rails {
        lassign $r name n y w x0 x1
        if {$name ne $row || $n ne $net} { continue }
        set xa [expr {$x < $x0 ? $x : $x1}]
        set xb [expr {$x < $x0 ? $x0 : $x}]
        draw::claim m2 $net $xa [expr {$y - $w / 2.0}] $xb [expr {$y + $w / 2.0}]
        draw::rect m2 $xa [expr {$y - $w / 2.0}] $xb [expr {$y + $w / 2.0}]
        return [list $y $w]
    }
    error "no rail of $net in row $row"
}

proc rail_of {net} {
    foreach r $draw::rails {
        lassign $r row n y w x0 x1
        if {$n eq $net} { return [list $y $x0 $x1] }
    }
    error "no rail of $net"
}

# The LEF takes its pins from ports, numbered in the subcircuit's order:
# IN and BOT on their m2 at the side edges, the others on the labels that
# north_ports leaves at the north edge. Each guard ring leaves a fixed
# bounding box of its own on the cell, which the LEF would take for the
# cell's size, so it is cleared first.
proc make_ports {} {
    global ports edges west east in_y in_w bot_y bot_w scale
    property FIXED_BBOX ""
    select top cell
    set ytop [draw::grid [expr {[lindex [box values] 3] * $scale}]]
    set index 1
    foreach net $ports {
        switch -- $net {
            IN {
                set area [list $west [expr {$in_y - $in_w / 2.0}] [expr {$west + 0.5}] [expr {$in_y + $in_w / 2.0}]]
                set where {m2 w}
            }
            BOT {
                set area [list [expr {$east - 0.5}] [expr {$bot_y - $bot_w / 2.0}] $east [expr {$bot_y + $bot_w / 2.0}]]
                set where {m2 e}
            }
            default {
                set xt [lindex [lsearch -inline -index 0 $edges $net] 1]
                set area [list [expr {$xt - 0.1}] [expr {$ytop - 0.25}] [expr {$xt + 0.1}] [expr {$ytop - 0.05}]]
                set where {}
            }
        }
        lassign $area x0 y0 x1 y1
        box values [draw::grid $x0]um [draw::grid $y0]um [draw::grid $x1]um [draw::grid $y1]um
        if {$where ne ""} { label $net [lindex $where 1] [lindex $where 0] }
        port make $index
        switch -- $net {
            VDD     { port use power;  port class bidirectional }
            VSS     { port use ground; port class bidirectional }
            BOT     { port use signal; port class output }
            default { port use signal; port class input }
        }
        incr index
    }
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

set top sample_switch
load $top
snap internal
set ports {VDD VSS IN BOT T RST HOLD}
set north {VDD VSS T RST HOLD}

# signal rails as narrow as their vias
array set draw::width {VDD 0.5 VSS 0.5 IN 0.8 BOT 0.8}
foreach net {G CBP CBN Y X1 X2 TB TBS TI TD HB TF RF HF T RST HOLD} { set draw::width($net) 0.26 }

# The filter outputs and TB are weakly driven, and an edge coupled into one
# of them takes the gates that it drives past the rails, so their trunks
# stand 1.5 um from any other signal.
set quiet {TF RF HF TB}

# nets with a trunk in a column whatever its rows: the north ports, the
# capacitor straps and the switch row
set strapped [dict create \
    filter [concat $north {TF RF HF TI TD}] \
    logic  {} \
    lift   {} \
    boot   {CBP CBN G BOT VSS}]

# rows of every net in every column
set seen [dict create]
foreach {column rows} $columns {
    foreach {tag fingers ring} $rows {
        foreach net [row_nets $fingers $ring] { dict set seen $net $column $tag 1 }
    }
}

# A column takes an m3 trunk over its rows for each net that is on more
# than one of its rows, on another column too, or strapped to it.
proc trunk_nets {column} {
    global seen strapped
    set out [dict get $strapped $column]
    dict for {net where} $seen {
        if {$net eq "IN" || ![dict exists $where $column] || $net in $out} { continue }
        if {[dict size [dict get $where $column]] > 1 || [dict size $where] > 1} {
            lappend out $net
        }
    }
    return [lsort $out]
}

# Trunk order of each column, west to east. Each filter output stands
# beside its resistor, an inverter's input and output are never neighbours,
# and TB and TI stand between the supplies.
set trunk_order {
    filter  {TF RF HF VSS T RST HOLD TI HB TD VDD TB}
    logic   {HF TF VDD TB VSS TD HB TI TBS Y}
    lift    {TI RF VSS TD G X2 Y CBN}
    boot    {VDD TI VSS Y X2 CBN G CBP BOT}
}
foreach {column order} $trunk_order {
    if {[lsort $order] ne [trunk_nets $column]} {
        error "trunks of $column are [trunk_nets $column], not $order"
    }
}

# Columns stand west to east, each as wide as its rows or its trunks. The
# trunks are 0.5 um apart, so that the north ports keep their spacing, and
# the floating well stands below the top by its guard ring.
set x 0.0
set trunk_x [dict create]
set column_box [dict create]
foreach {column rows} $columns {
    set draw::column $column
    if {$column eq "boot"} {
        set boxes [stack_column $rows [expr {$x + 1.1}] -1.1]
    } else {
        set boxes [stack_column $rows $x 0.0]
    }
    lassign [extent [dict values $boxes]] bx0 by0 bx1 by1
    set cx [expr {$x + 0.8}]
    set prev VSS
    foreach net [dict get $trunk_order $column] {
        set wt [expr {$net in {VDD VSS} ? 0.6 : 0.42}]
        if {($net in $quiet && $prev ni {VDD VSS}) || ($prev in $quiet && $net ni {VDD VSS})} {
            set cx [expr {$cx + 1.0}]
        }
        set cx [expr {$cx + $wt / 2.0}]
        dict set trunk_x [list $net $column] [list [draw::grid $cx] $wt]
        set cx [expr {$cx + $wt / 2.0 + 0.5}]
        set prev $net
    }
    set bx1 [expr {max($bx1, $cx)}]
    dict set column_box $column [list $bx0 $by0 $bx1 $by1]
    set x [expr {$bx1 + 1.5}]
}

set y_band 0.0
dict for {column box} $column_box { set y_band [expr {min($y_band, [lindex $box 1] - 1.5)}] }
lassign [dict get $column_box boot] boot_x0

# switch row below the bootstrap column, on its trunks
set draw::column boot
draw::mos_row $top sw nfet 5 0.15 $switch_row $devs VSS west west $boot_x0 $y_band

# bootstrap capacitor west of the switch row, its bottom-plate strip away
# from the trunks
set terminals {}
lassign [lrange $mim 0 4] name w l t b
set xc [expr {$boot_x0 - 1.5 - $w / 2.0 - 0.93}]
set yc [expr {$y_band - 0.2 - $l / 2.0}]
lassign [draw::mim $top $name $w $l $xc $yc west] tbox bbox
lappend terminals [list $t boot $tbox $yc] [list $b boot $bbox [expr {$yc + $l / 2.0 + 1.5}]]

# filter and gate capacitors west of the filter column
set ytop 0.0
foreach {name w l t b} [lrange $mim 5 end] {
    set xc [expr {-1.5 - $w / 2.0 - 0.93}]
    set yc [expr {$ytop - 2.4 - $l / 2.0}]
    lassign [draw::mim $top $name $w $l $xc $yc west] tbox bbox cbox
    lappend terminals [list $t filter $tbox $yc] [list $b filter $bbox [expr {$yc + $l / 2.0 + 1.5}]]
    set ytop [expr {[lindex $cbox 1] - 0.4}]
}

# span of each trunk over its rails and straps
set span [dict create]
foreach r $draw::rails {
    lassign $r row net y w x0 x1 column
    dict lappend span [list $net $column] $y
}
foreach term $terminals {
    lassign $term net column tbox ys
    dict lappend span [list $net $column] $ys
    lassign $tbox a b c d
    lassign [dict get $trunk_x [list $net $column]] xt
    m4_take $net [expr {min($a, $xt - 0.3)}] [expr {$ys - 0.5}] [expr {max($c, $xt + 0.3)}] [expr {$ys + 0.5}]
}

# m4 joins between the trunks of a net in several columns, each on the
# free track that lengthens its trunks least
set columns_of [dict create]
dict for {entry xw} $trunk_x {
    lassign $entry net column
    dict lappend columns_of $net $column
}
set joins [dict create]
dict for {net cols} $columns_of {
    if {[llength $cols] < 2} { continue }
    set xs {}
    set spans {}
    foreach column $cols {
        lappend xs [lindex [dict get $trunk_x [list $net $column]] 0]
        set ys [dict get $span [list $net $column]]
        lappend spans [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set tracks {}
    for {set yj -0.8} {$yj > $y_band + 0.6} {set yj [expr {$yj - 0.6}]} {
        set cost 0.0
        foreach s $spans {
            lassign $s lo hi
            set cost [expr {$cost + max(0.0, $lo - $yj) + max(0.0, $yj - $hi)}]
        }
        lappend tracks [list $cost $yj]
    }
    set found 0
    foreach track [lsort -real -index 0 $tracks] {
        set yj [lindex $track 1]
        if {[m4_free $net $xa [expr {$yj - 0.3}] $xb [expr {$yj + 0.3}]]} { set found 1; break }
    }
    if {!$found} { error "no m4 track for the join of $net" }
    m4_take $net $xa [expr {$yj - 0.3}] $xb [expr {$yj + 0.3}]
    dict set joins $net [list $xa $xb $yj]
}

# trunks with their rails, straps and joins
set trunk_top [dict create]
dict for {entry xw} $trunk_x {
    lassign $entry net column
    lassign $xw xt wt
    set extra {}
    if {[dict exists $joins $net]} { lappend extra [lindex [dict get $joins $net] 2] }
    foreach term $terminals {
        lassign $term tnet tcolumn tbox ys
        if {$tnet eq $net && $tcolumn eq $column} { lappend extra $ys }
    }
    lassign [draw::trunk $net $column $xt $wt $extra] y0 y1
    dict set trunk_top $entry [list $xt $y1]
    foreach term $terminals {
        lassign $term tnet tcolumn tbox ys
        if {$tnet eq $net && $tcolumn eq $column} { draw::strap $net $tbox $xt $ys 1.0 }
    }
    if {[dict exists $joins $net]} { draw::via3 $xt [lindex [dict get $joins $net] 2] }
}
dict for {net join} $joins {
    lassign $join xa xb yj
    draw::rect m4 $xa [expr {$yj - 0.3}] $xb [expr {$yj + 0.3}]
}

# Every inner net is labelled in the top cell, on its trunk or else on its
# rail, so that the extraction keeps its name for the probes and the stress
# measure.
foreach net {G CBP CBN Y X1 X2 TB TBS TI TD HB TF RF HF} {
    set found 0
    dict for {entry xy} $trunk_top {
        if {[lindex $entry 0] eq $net} {
            lassign $xy xt y1
            draw::port $net $xt [expr {$y1 - 0.3}] m3
            set found 1
            break
        }
    }
    if {!$found} {
        lassign [rail_of $net] yr x0 x1
        draw::port $net [expr {$x0 + 0.3}] $yr m2
    }
}

# side pins: IN out to the west edge and BOT to the east edge, on m2
select top cell
set scale [expr {[cif scale out] * 1.0}]
lassign [box values] cx0 cy0 cx1 cy1
set west [draw::grid [expr {$cx0 * $scale}]]
set east [draw::grid [expr {$cx1 * $scale}]]
lassign [rail_out sw IN $west] in_y in_w
lassign [rail_out sw BOT $east] bot_y bot_w

# north ports on the filter column's trunks
set edges {}
foreach net $north {
    lassign [dict get $trunk_top [list $net filter]] xt y1
    lassign [dict get $trunk_x [list $net filter]] xt wt
    lappend edges [list $net $xt [expr {$y1 - 0.3}] $wt]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

draw::north_ports $top $edges
make_ports
select top cell
puts "sample_switch: [box values]"
writeall force
gds write $top
lef write $top
quit -noprompt
