# ---------------------------------------------------------------------------
# baikal_drive.tcl  --  analog macro from its four drawn leaves
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

# ---------------------------------------------------------------------------
# Floorplan and nets
# ---------------------------------------------------------------------------

# leaves west to east, north edges aligned
set leaves {out_clamp driver_core cgm_bias window_comp}
set leaf_gap 6.0

# net, macro pin (1) or inner net (0), track width (um), leaf ports joined
set nets {
    VDD    1  4.0  {out_clamp.VDD driver_core.VDD cgm_bias.VDD window_comp.VDD}
    VSS    1  4.0  {out_clamp.VSS driver_core.VSS cgm_bias.VSS window_comp.VSS}
    OUTP   1  1.5  {out_clamp.OUTP driver_core.OUTP window_comp.OUTP}
    OUTN   1  1.5  {out_clamp.OUTN driver_core.OUTN window_comp.OUTN}
    INP    1  0.5  {driver_core.INP}
    INN    1  0.5  {driver_core.INN}
    VCM    1  0.5  {driver_core.VCM window_comp.VCM}
    GAIN   1  0.5  {driver_core.GAIN}
    CLAMP  1  0.5  {out_clamp.CLAMP}
    PD     1  0.5  {cgm_bias.PD window_comp.PD}
    ABOVE  1  0.5  {window_comp.ABOVE}
    BELOW  1  0.5  {window_comp.BELOW}
    A1P    0  0.5  {out_clamp.A1P driver_core.A1P}
    A1N    0  0.5  {out_clamp.A1N driver_core.A1N}
    FBP    0  0.5  {driver_core.FBP driver_core.GP}
    FBN    0  0.5  {driver_core.FBN driver_core.GN}
    VCTL   0  0.5  {driver_core.VCTL_OUT driver_core.VCTL_IN}
    VBP    0  0.5  {cgm_bias.VBP driver_core.VBP}
    VBP2   0  0.5  {cgm_bias.VBP2 driver_core.VBP2}
    VBN    0  0.5  {cgm_bias.VBN window_comp.VBN}
}

# ---------------------------------------------------------------------------
# Leaves
# ---------------------------------------------------------------------------

set top baikal_drive
set scale [cif scale out]

# box of each leaf in its own um
foreach leaf $leaves {
    load $leaf
    select top cell
    set bbox($leaf) [lmap v [box values] {expr {$v * $scale}}]
}

load $top
snap internal

# ports of each leaf, as its script wrote them: net x ytop width
foreach leaf $leaves {
    set f [open "${leaf}.ports"]
    foreach line [split [string trim [read $f]] \n] {
        lassign $line net x ytop w
        set port($leaf.$net) [list $x $ytop $w]
    }
    close $f
}

# every leaf port joined exactly once
set joined {}
foreach {net pin wt members} $nets {
    foreach m $members {
        if {![info exists port($m)]} { error "no port $m in the leaves' port lists" }
        if {$m in $joined} { error "port $m is joined twice" }
        lappend joined $m
    }
}
foreach m [array names port] {
    if {$m ni $joined} { error "port $m is joined to no net" }
}

# placement: every north edge at y = 0
set cursor 0.0
foreach leaf $leaves {
    lassign $bbox($leaf) x0 y0 x1 y1
    set origin($leaf) [list [expr {$cursor - $x0}] [expr {-$y1}]]
    draw::place $leaf {*}$origin($leaf)
    set cursor [expr {$cursor + ($x1 - $x0) + $leaf_gap}]
}
set macro_east [expr {$cursor - $leaf_gap}]

# ---------------------------------------------------------------------------
# Channel
# ---------------------------------------------------------------------------

# One m4 track a net north of the leaves. Each leaf port runs on in m3
# straight up to its net's track. A pin's track runs to the west edge, where
# its label stands, and the supply tracks run the whole width.
proc via_array {x y w h} {
    set nx [expr {max(1, int(($w - 0.1) / 0.6))}]
    set ny [expr {max(1, int(($h - 0.1) / 0.6))}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            draw::via3 [expr {$x + ($i - ($nx - 1) / 2.0) * 0.6}] [expr {$y + ($j - ($ny - 1) / 2.0) * 0.6}]
        }
    }
}

set y 2.0
foreach {net pin wt members} $nets {
    set yt [expr {$y + $wt / 2.0}]
    set xs {}
    foreach m $members {
        lassign [split $m .] leaf name
        lassign $port($m) x ytop w
        lassign $origin($leaf) ox oy
        set xa [expr {$x + $ox}]
        draw::rect m3 [expr {$xa - $w / 2.0}] [expr {$ytop + $oy - 0.1}] [expr {$xa + $w / 2.0}] [expr {$yt + $wt / 2.0}]
        via_array $xa $yt $w $wt
        lappend xs [expr {$xa - $w / 2.0}] [expr {$xa + $w / 2.0}]
    }
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    if {$pin} { set x0 0.0 }
    if {$net in {VDD VSS}} { set x1 $macro_east }
    draw::rect m4 $x0 [expr {$yt - $wt / 2.0}] $x1 [expr {$yt + $wt / 2.0}]
    if {$pin} { set pins($net) [list $x0 $yt $wt] }
    set y [expr {$y + $wt + 0.6}]
}

# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

foreach {net pin wt members} $nets {
    if {!$pin} { continue }
    lassign $pins($net) x0 yt w
    box values [draw::grid $x0]um [draw::grid [expr {$yt - $w / 2.0}]]um \
        [draw::grid [expr {$x0 + 1.0}]]um [draw::grid [expr {$yt + $w / 2.0}]]um
    label $net w m4
    port make
    if {$net eq "VDD"} {
        port use power
        port class bidirectional
    } elseif {$net eq "VSS"} {
        port use ground
        port class bidirectional
    } elseif {$net in {ABOVE BELOW}} {
        port use signal
        port class output
    } else {
        port use signal
        port class inout
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
puts "baikal_drive: [box values]"
save $top
gds write $top
lef write $top
quit -noprompt
