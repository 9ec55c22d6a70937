# ---------------------------------------------------------------------------
# draw.tcl  --  rows, rails and trunks for the core layout
# ---------------------------------------------------------------------------

namespace eval draw {
    variable rails   {}
    variable column  west
    variable straps  {}
    variable m2_used {}
    variable m4_used {}
    variable cells
    array set cells {}
    variable width
    array set width {}
}

# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------

proc draw::grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc draw::rect {layer x0 y0 x1 y1} {
    set xa [grid [expr {min($x0, $x1)}]]
    set xb [grid [expr {max($x0, $x1)}]]
    set ya [grid [expr {min($y0, $y1)}]]
    set yb [grid [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc draw::via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2   [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc draw::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2   [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3   [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc draw::via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4   [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3   [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

# li to m2 on a guard ring side
proc draw::tie {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1   [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    via1 $x $y
}

proc draw::railw {net} {
    variable width
    if {[info exists width($net)]} { return $width($net) }
    return 0.4
}

# Places CELL with its origin at (x, y) in the edit cell.
proc draw::place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
}

# Draws a kit device into a cell of its own, once, and returns the cell.
# The cell's name starts with the top cell's, so the cells of two blocks
# never clash in the folder that the macro reads.
proc draw::device {name device params top} {
    variable cells
    set name "${top}_${name}"
    if {[info exists cells($name)]} { return $name }
    load $name
    set merged [dict merge [sky130::${device}_defaults] $params]
    sky130::${device}_draw $merged
    load $top
    set cells($name) 1
    return $name
}

proc draw::ring {kind xl yb xr yt} {
    tech unlock *
    set save [snap]
    snap internal
    if {$kind eq "n"} {
        set p [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
    } else {
        set p [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
    }
    box values [grid [expr {($xl + $xr) / 2.0}]]um [grid [expr {($yb + $yt) / 2.0}]]um \
        [grid [expr {($xl + $xr) / 2.0}]]um [grid [expr {($yb + $yt) / 2.0}]]um
    sky130::guard_ring [grid [expr {$xr - $xl}]] [grid [expr {$yt - $yb}]] $p
    snap $save
    tech revert
}

# Stacks rail tracks from y0 outwards (dir 1 up, -1 down) and returns
# a dict net -> centre.
proc draw::tracks {nets y0 dir} {
    set out [dict create]
    set y $y0
    foreach net $nets {
        set w [railw $net]
        dict set out $net [expr {$y + $dir * $w / 2.0}]
        set y [expr {$y + $dir * ($w + 0.35)}]
    }
    return [list $out $y]
}

proc draw::add_rail {row net y xs} {
    variable rails
    variable column
    set w [railw $net]
    set x0 [expr {min([tcl::mathfunc::min {*}$xs], [tcl::mathfunc::max {*}$xs]) - 0.2}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    rect m2 $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]
    lappend rails [list $row $net $y $w $x0 $x1 $column]
}

# ---------------------------------------------------------------------------
# Transistor rows
# ---------------------------------------------------------------------------

# Splits a finger list into diffusion segments and names every stripe.
# A segment starts with a source, and a finger whose device can't share the
# stripe before it starts a new segment. A dummy takes the ring net on both
# sides, so a dummy after a drain also starts a new segment: LVS drops only
# dummies with every terminal on one net.
proc draw::stripes {fingers devs off} {
    set segments {}
    set gates {}
    set nets {}
    set pending 0
    set n [llength $fingers]
    for {set i 0} {$i < $n} {incr i} {
        set key [lindex $fingers $i]
        if {$key eq "d"} {
            if {[llength $nets] == 0} {
                incr pending
            } elseif {[lindex $nets end] eq $off} {
                lappend gates [list d $off]
                lappend nets $off
            } else {
                lappend segments [list $gates $nets]
                set gates {}
                set nets {}
                set pending 1
            }
            continue
        }
        lassign [dict get $devs $key] drain gate source
        if {[llength $nets] == 0} {
            if {$pending > 0 && $source ne $off} { error "$key has no source on $off for its dummy" }
            set nets [list $source]
            for {set p 0} {$p < $pending} {incr p} {
                lappend gates [list d $off]
                lappend nets $source
            }
            set pending 0
        }
        set left [lindex $nets end]
        if {$left eq $source} {
            set right $drain
        } elseif {$left eq $drain} {
            set right $source
        } else {
            lappend segments [list $gates $nets]
            set gates {}
            set nets {}
            incr i -1
            continue
        }
        lappend gates [list $key $gate]
        lappend nets $right
    }
    if {$pending > 0} {
        set nets [list $off]
        for {set p 0} {$p < $pending} {incr p} {
            lappend gates [list d $off]
            lappend nets $off
        }
    }
    if {[llength $nets] > 0} { lappend segments [list $gates $nets] }
    return $segments
}

proc draw::pitch {l} {
    set half [expr {max($l, 0.25) / 2.0 + 0.29}]
    set half [expr {ceil($half / 0.005 - 1e-6) * 0.005}]
    return [grid [expr {2 * $half - 0.29}]]
}

# Draws one row of fingers of equal w and l with its rails and guard ring.
# The row is aligned with its ANCHOR side ("west" or "east") at x and its
# top at ytop. Returns the row's box {x0 y0 x1 y1}.
proc draw::mos_row {top row type w l fingers devs ring side anchor x ytop} {
    set off $ring
    set segments [stripes $fingers $devs $off]
    set dx [pitch $l]
    set gap 1.2
    if {$type eq "pfet"} { set gpc 0.32 } else { set gpc 0.275 }

    # With gate contacts on top only, the generator centres the device's
    # box rather than its diffusion, which then sits this far below the
    # cell origin.
    set lift [grid [expr {($gpc + 0.165 - 0.13) / 2.0}]]

    # nets of the two rail zones
    set sdnets {}
    set gnets {}
    foreach seg $segments {
        lassign $seg gates nets
        foreach net $nets { if {$net ni $sdnets} { lappend sdnets $net } }
        foreach g $gates {
            lassign $g key net
            if {$key ne "d" && $net ni $gnets} { lappend gnets $net }
        }
    }
    if {$ring ni $sdnets} { lappend sdnets $ring }

    # extents relative to the row centre line
    set ytrack_top [expr {$w / 2.0 + $gpc + 0.115 + 0.4}]
    lassign [tracks $gnets $ytrack_top 1] gy gend
    set ytrack_bot [expr {-$w / 2.0 - 0.5}]
    lassign [tracks $sdnets $ytrack_bot -1] sy send
    set rt [expr {max($gend, $w / 2.0 + $gpc + 0.5) + 0.3}]
    set rb [expr {$send - 0.3}]
    set span 0.0
    foreach seg $segments {
        set span [expr {$span + [llength [lindex $seg 0]] * $dx + $gap}]
    }
    set span [expr {$span - $gap}]
    set margin [expr {0.145 + 0.9}]
    set rl [expr {-$margin}]
    set rr [expr {$span + $margin}]
    set well [expr {$type eq "pfet" ? 0.6 : 0.3}]

    # placement
    set y0 [grid [expr {$ytop - $rt - $well}]]
    if {$anchor eq "west"} {
        set xs [grid [expr {$x - $rl + $well}]]
    } else {
        set xs [grid [expr {$x - $rr - $well}]]
    }

    # segments and wiring
    set railx [dict create]
    set cursor $xs
    foreach seg $segments {
        lassign $seg gates nets
        set nf [llength $gates]
        set params [list w $w l $l nf $nf guard 0 topc 1 botc 0 min_allc 0 \
            viasrc 100 viadrn 100 viagate 100]
        if {$l < 0.26} { lappend params min_effl 0.25 }
        set name [string map {. p} "${row}_${type}_w${w}_l${l}_nf${nf}"]
        set name [device $name sky130_fd_pr__${type}_01v8 $params $top]
        place $name [expr {$cursor + $nf * $dx / 2.0}] [expr {$y0 + $lift}]

        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$cursor + $k * $dx}]
            set net [lindex $nets $k]
            set yr [expr {$y0 + [dict get $sy $net]}]
            rect m1 [expr {$xk - 0.115}] $yr [expr {$xk + 0.115}] [expr {$y0 - $w / 2.0 + 0.1}]
            via1 $xk $yr
            dict lappend railx $net $xk
        }
        set ypad [expr {$y0 + $w / 2.0 + $gpc}]
        for {set k 0} {$k < $nf} {incr k} {
            set xf [expr {$cursor + ($k + 0.5) * $dx}]
            lassign [lindex $gates $k] key net
            if {$key eq "d"} {
                rect li [expr {$xf - 0.085}] $ypad [expr {$xf + 0.085}] [expr {$y0 + $rt}]
                rect m1 [expr {$xf - 0.145}] [expr {$ypad - 0.115}] [expr {$xf + 0.145}] [expr {$ypad + 0.25}]
            } else {
                set yr [expr {$y0 + [dict get $gy $net]}]
                rect m1 [expr {$xf - 0.115}] $ypad [expr {$xf + 0.115}] $yr
                via1 $xf $yr
                dict lappend railx "g:$net" $xf
            }
        }
        set cursor [expr {$cursor + $nf * $dx + $gap}]
    }

    # guard ring, tied where the ring's rail crosses it
    set xl [expr {$xs + $rl}]
    set xr [expr {$xs + $rr}]
    ring [expr {$type eq "pfet" ? "n" : "p"}] $xl [expr {$y0 + $rb}] $xr [expr {$y0 + $rt}]
    set xtie [expr {$side eq "east" ? $xr : $xl}]
    set ytie [expr {$y0 + [dict get $sy $ring]}]
    tie $xtie $ytie
    dict lappend railx $ring $xtie

    foreach net $sdnets {
        add_rail $row $net [expr {$y0 + [dict get $sy $net]}] [dict get $railx $net]
    }
    foreach net $gnets {
        add_rail $row $net [expr {$y0 + [dict get $gy $net]}] [dict get $railx "g:$net"]
    }

    set bx0 [expr {$xl - $well}]
    set bx1 [expr {$xr + $well}]
    set by0 [expr {$y0 + $rb - $well}]
    set by1 [expr {$y0 + $rt + $well}]
    if {$type eq "pfet"} { rect nwell $bx0 $by0 $bx1 $by1 }
    return [list $bx0 $by0 $bx1 $by1]
}

# ---------------------------------------------------------------------------
# Resistor rows
# ---------------------------------------------------------------------------

# GROUPS is a list of {device l units}; a unit is {name top bottom} or d.
# Neighbours with a net in common at the same end are strapped on m1. Nets
# not in LOCAL, and local nets with ends apart, get a rail.
proc draw::res_row {top row groups local ring side anchor x ytop} {
    set gap 3.0
    set placed {}
    set width 0.0
    set ymax 0.0
    foreach group $groups {
        lassign $group device l units
        set w [dict get [sky130::${device}_defaults] w]
        set dx [grid [expr {$w + 0.48}]]
        set n [llength $units]
        set i 0
        foreach unit $units {
            if {$unit eq "d"} {
                set a $ring
                set b $ring
            } else {
                lassign $unit name a b
            }
            set t $a
            set u $b
            lappend placed [list $width $device $l $w $i $t $u]
            set width [expr {$width + $dx}]
            incr i
        }
        set width [expr {$width - $dx + $w + $gap}]
        set ymax [expr {max($ymax, $l / 2.0 + 2.05)}]
    }
    set width [expr {$width - $gap}]

    # railed nets and their zones
    set count [dict create]
    foreach p $placed {
        lassign $p x0 device l w i t u
        dict incr count $t
        dict incr count $u
    }
    set railed {}
    dict for {net n} $count {
        if {$net ni $local || ![strapped_all $net $placed]} { lappend railed $net }
    }
    if {$ring ni $railed} { lappend railed $ring }
    set topnets {}
    set botnets {}
    foreach p $placed {
        lassign $p x0 device l w i t u
        if {$t in $railed && $t ni $topnets} { lappend topnets $t }
        if {$u in $railed && $u ni $botnets} { lappend botnets $u }
    }
    if {$ring ni $botnets} { lappend botnets $ring }
    lassign [tracks $topnets [expr {$ymax + 0.5}] 1] ty tend
    lassign [tracks $botnets [expr {-$ymax - 0.5}] -1] by bend
    set rt [expr {$tend + 0.3}]
    set rb [expr {$bend - 0.3}]
    set rl -1.5
    set rr [expr {$width + 1.5}]
    set y0 [grid [expr {$ytop - $rt - 0.3}]]
    if {$anchor eq "west"} {
        set xs [grid [expr {$x - $rl + 0.3}]]
    } else {
        set xs [grid [expr {$x - $rr - 0.3}]]
    }

    # one generator call for each group
    set gx $xs
    foreach group $groups {
        lassign $group device l units
        set w [dict get [sky130::${device}_defaults] w]
        set dx [grid [expr {$w + 0.48}]]
        set n [llength $units]
        set name [string map {. p} "${row}_${device}_l${l}_n${n}"]
        set name [device $name $device [list l $l nx $n guard 0] $top]
        place $name [expr {$gx + $w / 2.0 + ($n - 1) * $dx / 2.0}] $y0
        set gx [expr {$gx + ($n - 1) * $dx + $w + $gap}]
    }

    # straps between neighbours, jogs to rails
    set railx [dict create]
    set prev {}
    foreach p $placed {
        lassign $p x0 device l w i t u
        set xc [expr {$xs + $x0 + $w / 2.0}]
        set ypad [expr {$l / 2.0 + 0.9975}]
        if {$i > 0} {
            lassign $prev px pt pu
            if {$t eq $pt} {
                set yc [expr {$y0 + $ypad}]
                rect m1 $px [expr {$yc - 0.3}] $xc [expr {$yc + 0.3}]
            }
            if {$u eq $pu} {
                set yc [expr {$y0 - $ypad}]
                rect m1 $px [expr {$yc - 0.3}] $xc [expr {$yc + 0.3}]
            }
        }
        set prev [list $xc $t $u]
        foreach {net sign zone} [list $t 1 $ty $u -1 $by] {
            if {$net ni $railed} { continue }
            set yr [expr {$y0 + [dict get $zone $net]}]
            set yp [expr {$y0 + $sign * ($l / 2.0 + 0.5)}]
            set hw [expr {min(0.15, ($w - 0.1) / 2.0)}]
            rect m1 [expr {$xc - $hw}] $yp [expr {$xc + $hw}] $yr
            via1 $xc $yr
            dict lappend railx "$sign:$net" $xc
        }
    }

    # guard ring, tied on the ring's bottom rail
    set xl [expr {$xs + $rl}]
    set xr [expr {$xs + $rr}]
    ring p $xl [expr {$y0 + $rb}] $xr [expr {$y0 + $rt}]
    set xtie [expr {$side eq "east" ? $xr : $xl}]
    tie $xtie [expr {$y0 + [dict get $by $ring]}]
    dict lappend railx "-1:$ring" $xtie
    foreach net $topnets {
        add_rail $row $net [expr {$y0 + [dict get $ty $net]}] [dict get $railx "1:$net"]
    }
    foreach net $botnets {
        add_rail $row $net [expr {$y0 + [dict get $by $net]}] [dict get $railx "-1:$net"]
    }
    return [list [expr {$xl - 0.3}] [expr {$y0 + $rb - 0.3}] [expr {$xr + 0.3}] [expr {$y0 + $rt + 0.3}]]
}

# True when every end of NET is joined to its neighbour by a strap.
proc draw::strapped_all {net placed} {
    set prev {}
    set ends 0
    set joined 0
    foreach p $placed {
        lassign $p x0 device l w i t u
        foreach end [list $t $u] { if {$end eq $net} { incr ends } }
        if {$i > 0} {
            lassign $prev pt pu
            if {$t eq $net && $pt eq $net} { incr joined }
            if {$u eq $net && $pu eq $net} { incr joined }
        }
        set prev [list $t $u]
    }
    return [expr {$joined == $ends - 1}]
}

# ---------------------------------------------------------------------------
# MIM capacitors
# ---------------------------------------------------------------------------

# Places a capacitor centred at (xc, yc), bottom-plate strip toward FACING
# ("west" or "east"), and returns its two m4 terminals as boxes.
proc draw::mim {top name w l xc yc facing} {
    set cell [string map {. p} "mim_w${w}_l${l}"]
    set cell [device $cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] $top]
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    set t0 [expr {-($hw + 0.535)}]
    set t1 [expr {$hw - 0.925}]
    set b0 [expr {$hw + 0.43}]
    set b1 [expr {$hw + 0.91}]
    if {$facing eq "east"} {
        place $cell $xc $yc
        set topbox [list [expr {$xc + $t0}] [expr {$yc - $hl + 0.195}] [expr {$xc + $t1}] [expr {$yc + $hl - 0.195}]]
        set botbox [list [expr {$xc + $b0}] [expr {$yc - $hl - 0.14}] [expr {$xc + $b1}] [expr {$yc + $hl + 0.14}]]
    } else {
        place $cell $xc $yc h
        set topbox [list [expr {$xc - $t1}] [expr {$yc - $hl + 0.195}] [expr {$xc - $t0}] [expr {$yc + $hl - 0.195}]]
        set botbox [list [expr {$xc - $b1}] [expr {$yc - $hl - 0.14}] [expr {$xc - $b0}] [expr {$yc + $hl + 0.14}]]
    }
    return [list $topbox $botbox [list [expr {$xc - $hw - 0.93}] [expr {$yc - $hl - 0.2}] \
        [expr {$xc + $hw + 0.93}] [expr {$yc + $hl + 0.2}]]]
}

# ---------------------------------------------------------------------------
# Trunks
# ---------------------------------------------------------------------------

proc draw::claim {kind net x0 y0 x1 y1} {
    variable m2_used
    variable m4_used
    upvar 0 ${kind}_used used
    foreach r $used {
        lassign $r n a b c d
        if {$n ne $net && $x0 < $c && $x1 > $a && $y0 < $d && $y1 > $b} {
            error "$kind of $net crosses $n near ($x0, $y0)"
        }
    }
    lappend used [list $net $x0 $y0 $x1 $y1]
}

# Draws the m3 trunk of NET at x and brings every rail of NET in COLUMN
# to it.
proc draw::trunk {net column x wt {extra {}}} {
    variable rails
    set ys $extra
    foreach r $rails {
        lassign $r row n y w x0 x1 c
        if {$n ne $net || $c ne $column} { continue }
        if {$x > $x1} {
            claim m2 $net $x1 [expr {$y - $w / 2.0}] [expr {$x + 0.2}] [expr {$y + $w / 2.0}]
            rect m2 $x1 [expr {$y - $w / 2.0}] [expr {$x + 0.2}] [expr {$y + $w / 2.0}]
        } elseif {$x < $x0} {
            claim m2 $net [expr {$x - 0.2}] [expr {$y - $w / 2.0}] $x0 [expr {$y + $w / 2.0}]
            rect m2 [expr {$x - 0.2}] [expr {$y - $w / 2.0}] $x0 [expr {$y + $w / 2.0}]
        }
        via2 $x $y
        lappend ys $y
    }
    if {[llength $ys] == 0} { error "no rail of $net in the $column column" }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect m3 [expr {$x - $wt / 2.0}] $y0 [expr {$x + $wt / 2.0}] $y1
    return [list $y0 $y1]
}

# Runs an m4 strap from a capacitor terminal box to the trunk at x.
proc draw::strap {net tbox x y wt} {
    lassign $tbox a b c d
    set hw [expr {$wt / 2.0}]
    if {$y - $hw < $b || $y + $hw > $d} {
        # the bottom plate's strip runs on past the capacitor to its strap
        rect m4 $a [expr {min($b, $y - $hw)}] $c [expr {max($d, $y + $hw)}]
    }
    if {$x > $c} {
        claim m4 $net $a [expr {$y - $hw}] [expr {$x + 0.3}] [expr {$y + $hw}]
        rect m4 $a [expr {$y - $hw}] [expr {$x + 0.3}] [expr {$y + $hw}]
    } else {
        claim m4 $net [expr {$x - 0.3}] [expr {$y - $hw}] $c [expr {$y + $hw}]
        rect m4 [expr {$x - 0.3}] [expr {$y - $hw}] $c [expr {$y + $hw}]
    }
    via3 $x $y
}

proc draw::port {net x y layer} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
}

# ---------------------------------------------------------------------------
# Size tables
# ---------------------------------------------------------------------------

# Fills the caller's size array (name -> type w l fingers) and devs dict
# (name -> drain gate source) from a MOS table of rows "name type w l
# fingers drain gate source", and its rdev array (name -> device l) from a
# resistor table of rows "name device l".
proc draw::tables {mos {res {}}} {
    upvar 1 size size devs devs rdev rdev
    array set size {}
    if {![info exists devs]} { set devs [dict create] }
    foreach {name type w l nf d g s} $mos {
        set size($name) [list $type $w $l $nf]
        dict set devs $name [list $d $g $s]
    }
    foreach {name device l} $res {
        set rdev($name) [list $device $l]
    }
}

# ---------------------------------------------------------------------------
# Unit order and routing channel
# ---------------------------------------------------------------------------

# Spreads two-finger units of NAMES evenly over ROWS rows, with a dummy at
# both ends. FINGERS is a dict name -> finger count. The odd finger of a
# device stands at a row's west end, after a dummy of its own.
proc draw::interleave {fingers names rows} {
    set units {}
    set total 0
    set odd {}
    foreach name $names {
        set n [dict get $fingers $name]
        dict set units $name [expr {$n / 2}]
        incr total [expr {$n / 2}]
        if {$n % 2} { lappend odd $name }
    }
    set placed [dict create]
    foreach name $names { dict set placed $name 0 }
    set sequence {}
    for {set t 0} {$t < $total} {incr t} {
        set best ""
        set lag -1e9
        foreach name $names {
            set u [dict get $units $name]
            if {$u == 0} { continue }
            set behind [expr {($t + 1.0) * $u / $total - [dict get $placed $name]}]
            if {$behind > $lag + 1e-9} { set lag $behind; set best $name }
        }
        dict incr placed $best
        lappend sequence $best
    }
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        set a [expr {$r * $total / $rows}]
        set b [expr {($r + 1) * $total / $rows}]
        set row {}
        for {set k $r} {$k < [llength $odd]} {incr k $rows} { lappend row d [lindex $odd $k] }
        lappend row d
        foreach name [lrange $sequence $a [expr {$b - 1}]] { lappend row $name $name }
        lappend row d
        lappend out $row
    }
    return $out
}

# Places the m3 trunks of a channel between a WEST and an EAST column from
# x0 on: nets of the west column alone first, then a trunk on each side for
# the nets of both, then the nets of the east column alone, so that no two
# rails meet. Supply trunks are 2 um wide and the others 0.5 um, with 0.5 um
# between trunks, or 1.5 um next to a net in QUIET. Returns the dict
# {net column} -> {x width} and the east edge of the channel.
proc draw::channel_x {west_nets east_nets west east x0 {quiet {}}} {
    set order {}
    foreach net $west_nets { if {$net ni $east_nets} { lappend order [list $net $west] } }
    foreach net $west_nets { if {$net in $east_nets} { lappend order [list $net $west] } }
    foreach net $east_nets { if {$net in $west_nets} { lappend order [list $net $east] } }
    foreach net $east_nets { if {$net ni $west_nets} { lappend order [list $net $east] } }
    set trunk_x [dict create]
    set cx $x0
    foreach entry $order {
        lassign $entry net column
        set wt [expr {$net in {VDD VSS} ? 2.0 : 0.5}]
        set gap [expr {$net in $quiet ? 1.5 : 0.5}]
        set cx [expr {$cx + $wt / 2.0}]
        dict set trunk_x $entry [list [grid $cx] $wt]
        set cx [expr {$cx + $wt / 2.0 + $gap}]
    }
    return [list $trunk_x [expr {$cx + 1.5}]]
}

# Draws every trunk of TRUNK_X with the rails of its column, the m4 straps
# from the capacitor TERMINALS ({net column box y}) to their trunks, and an
# m4 join above the rows for each net with a trunk in both columns. Returns
# the dict {net column} -> {x ytop} of the trunks.
proc draw::channel {trunk_x terminals west east} {
    set straps [dict create]
    foreach term $terminals {
        lassign $term net column tbox ys
        dict lappend straps [list $net $column] [list $tbox $ys]
    }
    set join_y [dict create]
    set yj 2.0
    dict for {entry xw} $trunk_x {
        lassign $entry net column
        if {$column eq $west && [dict exists $trunk_x [list $net $east]]} {
            dict set join_y $net $yj
            set yj [expr {$yj + 1.6}]
        }
    }
    set tops [dict create]
    dict for {entry xw} $trunk_x {
        lassign $entry net column
        lassign $xw x wt
        set extra {}
        if {[dict exists $join_y $net]} { lappend extra [dict get $join_y $net] }
        if {[dict exists $straps $entry]} {
            foreach s [dict get $straps $entry] { lappend extra [lindex $s 1] }
        }
        lassign [trunk $net $column $x $wt $extra] y0 y1
        dict set tops $entry [list $x $y1]
        if {[dict exists $straps $entry]} {
            foreach s [dict get $straps $entry] {
                lassign $s tbox ys
                strap $net $tbox $x $ys 1.0
            }
        }
    }
    dict for {net yj} $join_y {
        set xa [lindex [dict get $trunk_x [list $net $west]] 0]
        set xb [lindex [dict get $trunk_x [list $net $east]] 0]
        claim m4 $net $xa [expr {$yj - 0.5}] $xb [expr {$yj + 0.5}]
        rect m4 [expr {$xa - 0.3}] [expr {$yj - 0.5}] [expr {$xb + 0.3}] [expr {$yj + 0.5}]
        via3 $xa $yj
        via3 $xb $yj
    }
    return $tops
}

# ---------------------------------------------------------------------------
# Ports on the north edge, for the macro
# ---------------------------------------------------------------------------

# The macro joins its leaves from a channel north of them, so every port of
# a leaf is an m3 stub that runs straight up from (x, y) to the north edge of
# the leaf, with its label at the edge. EDGES is a list of {net x y ?width?},
# 0.5 um wide unless given (a supply stub can be as wide as its trunk). Stubs
# must keep 0.5 um apart and cross no m3 of another net on their way. The
# edge is the top of the cell's box at the call, so the call comes last.
# Each port is written to TOP.ports as "net x ytop width" in the cell's own
# um, which the macro script reads.
proc draw::north_ports {top edges} {
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    set scale [expr {[cif scale out] * 1.0}]
    set ytop [grid [expr {$by1 * $scale}]]
    set placed {}
    foreach e $edges {
        lassign $e net x y w
        if {$w eq ""} { set w 0.5 }
        foreach p $placed {
            lassign $p pnet px pw
            if {abs($px - $x) - ($pw + $w) / 2.0 < 0.499} {
                error "port $net at x $x stands within 0.5 um of port $pnet"
            }
        }
        lappend placed [list $net $x $w]
    }
    set f [open "${top}.ports" w]
    foreach e $edges {
        lassign $e net x y w
        if {$w eq ""} { set w 0.5 }
        rect m3 [expr {$x - $w / 2.0}] [expr {$y - 0.25}] [expr {$x + $w / 2.0}] $ytop
        port $net $x [expr {$ytop - 0.15}] m3
        puts $f "$net [grid $x] $ytop $w"
    }
    close $f
}
