# LAGRIM oscillator core

units microns
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out
load lagrim_core -silent
snap internal

# sizes kept as variables
set kick_w 42
set kick_nf 6
set lag_w 1
set lag_l 1.2
set couple_w 6

# tile rows, tile-local y
set rail_y0 -2.5
set rail_y1 2.0
set base_y 3.0
set track_y0 76.0
set track_pitch 1.0
set tracks {vss pbias vdd t1 t2 t3 t4 t5 t6 t7 ct sr sc k kn xp xn vb}
set global_tracks {vss pbias vdd t1 t2 t3 t4 t5 t6 t7}
set low_tracks {gp 13.5 gn 14.5}
set strap_lo_p 27.0
set strap_lo_n 17.0
set strap_hi_p 95.0
set mim_y 98.5
set strap_hi_n 125.5
set tile_pitch 130.0
set tile_x 13.5

# node capacitance trims: P in um of plate height, N in um of met3 along a vss rail
set tank_trim {p1 15.6 p2 19.7 p3 0 n1 61.0 n2 63.1 n3 0}

# Drawing helpers

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

# Everything is drawn relative to the origin of the tile being drawn (ox, oy).
set ox 0.0
set oy 0.0

proc rect {layer x1 y1 x2 y2} {
    global ox oy
    set a [q [expr {min($x1, $x2) + $ox}]]
    set b [q [expr {min($y1, $y2) + $oy}]]
    set c [q [expr {max($x1, $x2) + $ox}]]
    set d [q [expr {max($y1, $y2) + $oy}]]
    box $a $b $c $d
    paint $layer
}

proc mark {x y} {
    global ox oy
    set x [q [expr {$x + $ox}]]
    set y [q [expr {$y + $oy}]]
    box $x $y $x $y
}

# Paint a square via with its two metals, each pad wider than the cut area.
proc via {type x y} {
    switch $type {
        mcon { set s 0.17; set lo locali; set hi metal1; set el 0.0;  set eh 0.06 }
        via1 { set s 0.26; set lo metal1; set hi metal2; set el 0.06; set eh 0.06 }
        via2 { set s 0.4;  set lo metal2; set hi metal3; set el 0.06; set eh 0.0 }
        via3 { set s 0.4;  set lo metal3; set hi metal4; set el 0.06; set eh 0.0 }
        via4 { set s 1.3;  set lo metal4; set hi metal5; set el 0.06; set eh 0.15 }
    }
    set h [expr {$s / 2.0}]
    rect $lo [expr {$x-$h-$el}] [expr {$y-$h-$el}] [expr {$x+$h+$el}] [expr {$y+$h+$el}]
    rect $hi [expr {$x-$h-$eh}] [expr {$y-$h-$eh}] [expr {$x+$h+$eh}] [expr {$y+$h+$eh}]
    rect $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Wire of width w along a list of x y corners
proc wire {layer w points} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} { break }
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

proc track_y {net} {
    global tracks track_y0 track_pitch low_tracks
    if {[dict exists $low_tracks $net]} { return [dict get $low_tracks $net] }
    set i [lsearch $tracks $net]
    if {$i < 0} { error "no track $net" }
    return [expr {$track_y0 + $track_pitch * $i}]
}

# Vertical met3 drop from an m2 point (or from met3 when from3 is set) to a track,
# or up to the low tank strap of the tile's own P or N.
proc drop {x y net {from3 0}} {
    global strap_lo_p strap_lo_n extent used4
    if {!$from3} { via via2 $x $y }
    if {$net eq "P" || $net eq "N"} {
        set ty [expr {$net eq "P" ? $strap_lo_p : $strap_lo_n}]
        rect metal3 [expr {$x-0.2}] $y [expr {$x+0.2}] $ty
        via via3 $x $ty
        via via4 $x $ty
        lappend used4 $x
        lappend extent($net) $x
    } else {
        set ty [track_y $net]
        lappend extent($net) $x
        rect metal3 [expr {$x-0.2}] $y [expr {$x+0.2}] $ty
        via via2 $x $ty
    }
    claim3 $x
}

# Keep met3 drops apart
set used3 {}
proc claim3 {x} {
    global used3
    lappend used3 $x
}
proc free3 {x {gap 0.8}} {
    global used3
    foreach u $used3 { if {abs($u - $x) < $gap} { return 0 } }
    return 1
}
set used4 {}
proc free4 {x {gap 2.2}} {
    global used4
    foreach u $used4 { if {abs($u - $x) < $gap} { return 0 } }
    return 1
}

# vss strap in met2 from y down to the rail
proc to_rail {x y} {
    global rail_y0
    rect metal2 [expr {$x-0.2}] $rail_y0 [expr {$x+0.2}] $y
}

# Move a generated cell so that its centre is at cx cy of the tile
proc place_at {name cx cy} {
    global ox oy
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [q [expr {$cx + $ox - ($x2 - $x1) / 2.0}]] [q [expr {$cy + $oy - ($y2 - $y1) / 2.0}]]
    select clear
}

# Devices

# MOS from the kit generator, placed with its guard ring's bottom edge at base.
# Returns a dict of terminal places: sy and dy (met2 bar centres), x0 (outer column),
# gy (gate via centre at x0), by (body met1 centre), top, half (half width).
proc mos {name device w l nf cx base} {
    if {[string match *pfet* $device]} {
        set g0 0.205; set g1 0.435; set yg 0.83
    } else {
        set g0 0.16; set g1 0.39; set yg 0.785
    }
    set pitch [expr {$l < 0.2 ? 0.48 : $l + 0.29}]
    set hw [expr {$w / 2.0}]
    set x0 [expr {$nf / 2.0 * $pitch}]
    set cy [q [expr {$base + $hw + $yg + 0.2}]]
    set cx [q $cx]
    box $cx $cy $cx $cy
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf $nf
    place_at $name $cx $cy

    # source and drain bars
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2 == 0} {
            set y1 [expr {$cy-$hw+0.06}]
            set y2 [expr {$cy-0.21}]
        } else {
            set y1 [expr {$cy+0.21}]
            set y2 [expr {$cy+$hw-0.06}]
        }
        rect metal1 [expr {$x-0.13}] [expr {$y1-0.05}] [expr {$x+0.13}] [expr {$y2+0.05}]
        rect via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
    }

    # A bar wider than 3 um needs 0.28 um to the next, so the two bars stay 0.3 um apart.
    rect metal2 [expr {$cx-$x0-0.13}] [expr {$cy-$hw}] [expr {$cx+$x0+0.13}] [expr {$cy-0.15}]
    rect metal2 [expr {$cx-$x0-0.13}] [expr {$cy+0.15}] [expr {$cx+$x0+0.13}] [expr {$cy+$hw}]

    # gate bars and strap
    rect metal1 [expr {$cx-$x0-0.47}] [expr {$cy+$hw+$g0}] [expr {$cx+$x0+0.2}] [expr {$cy+$hw+$g1}]
    rect metal1 [expr {$cx-$x0-0.47}] [expr {$cy-$hw-$g1}] [expr {$cx+$x0+0.2}] [expr {$cy-$hw-$g0}]
    rect metal1 [expr {$cx-$x0-0.47}] [expr {$cy-$hw-$g1}] [expr {$cx-$x0-0.29}] [expr {$cy+$hw+$g1}]
    set gy [expr {$cy + $hw + $g0 + 0.4}]
    via via1 [expr {$cx+$x0}] $gy

    # body tie on the bottom side of the ring
    set by [expr {$cy - $hw - $yg}]
    rect mcon [expr {$cx-$x0}] [expr {$by-0.085}] [expr {$cx+$x0}] [expr {$by+0.085}]
    rect metal1 [expr {$cx-$x0-0.3}] [expr {$by-0.2}] [expr {$cx+$x0+0.3}] [expr {$by+0.2}]

    return [dict create cx $cx cy $cy sy [expr {$cy-($hw+0.15)/2.0}] dy [expr {$cy+($hw+0.15)/2.0}] \
                x0 $x0 gy $gy by $by top [expr {$cy+$hw+$yg+0.2}] half [expr {$x0+0.57}] hw $hw]
}

# Gate via to met2 pad (then a drop or a strap)
proc gate_pad {m} {
    set x [expr {[dict get $m cx] + [dict get $m x0]}]
    set y [dict get $m gy]
    rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    return [list $x $y]
}

# Source, drain, gate and body of a device all on vss
proc tie_all {m} {
    lassign [gate_pad $m] x y
    to_rail $x $y
    via via1 $x [dict get $m by]
}

# Source and body on vss
proc tie_source {m} {
    set x [expr {[dict get $m cx] - [dict get $m x0]}]
    to_rail $x [dict get $m sy]
    via via1 $x [dict get $m by]
}

# Body (and source) on vdd through the source bar
proc tie_body_to_source {m} {
    set x [expr {[dict get $m cx] - [dict get $m x0]}]
    rect metal2 [expr {$x-0.2}] [expr {[dict get $m by]-0.2}] [expr {$x+0.2}] [dict get $m sy]
    via via1 $x [dict get $m by]
}

# High-resistance poly resistor, vertical, guard ring bottom at base.
# Returns the top and bottom contact centres.
proc res {name w l cx base} {
    set cy [q [expr {$base + $l / 2.0 + 2.8}]]
    set cx [q $cx]
    box $cx $cy $cx $cy
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w $w l $l wmax $w
    place_at $name $cx $cy
    set t [expr {$cy + $l / 2.0 + 1.0}]
    set b [expr {$cy - $l / 2.0 - 1.0}]
    return [dict create cx $cx top $t bottom $b]
}

# Top contact to met2 at the contact
proc res_top {r} {
    set x [dict get $r cx]
    set y [dict get $r top]
    via via1 $x $y
    return [list $x $y]
}

# Bottom contact to met2, moved 1.4 um to the right (side 1) or left (side -1)
proc res_bottom {r {side 1}} {
    set x [dict get $r cx]
    set y [dict get $r bottom]
    set x2 [expr {$x + 1.4 * $side}]
    via via1 $x $y
    rect metal2 [expr {$x-0.2*$side}] [expr {$y-0.2}] [expr {$x2+0.2*$side}] [expr {$y+0.2}]
    return [list $x2 $y]
}

# MIM capacitor of side s with its bottom plate's lower edge at base.
# Returns the top plate's centre and span, and the bottom plate's span.
proc mim {name s cx base} {
    set cy [q [expr {$base + $s / 2.0 + 0.2}]]
    set cx [q $cx]
    box $cx $cy $cx $cy
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $s l $s
    place_at $name $cx $cy
    set left [expr {$cx - ($s + 1.86) / 2.0}]
    set cl [expr {$left + 0.2}]
    return [dict create cx $cx cy $cy tl [expr {$cl + 0.3}] tr [expr {$cl + $s - 0.3}] \
                tb [expr {$cy - $s / 2.0 + 0.25}] tt [expr {$cy + $s / 2.0 - 0.25}] \
                bl [expr {$left + 0.3}] br [expr {$cx + ($s + 1.86) / 2.0 - 0.3}] \
                bb [expr {$cy - $s / 2.0 - 0.2}]]
}

# Top plate to its tank strap: P from the strap below the row, N from the one above
# Only other top links share the MIM row's band: the drops in used4 end at the low straps.
proc mim_top {c net} {
    global used4 used4_hi strap_hi_p strap_hi_n
    set mid [expr {([dict get $c tl] + [dict get $c tr]) / 2.0}]
    set x ""
    for {set n 0} {$n < 400} {incr n} {
        set try [expr {$mid + ($n % 2 ? -1 : 1) * 0.05 * (($n + 1) / 2)}]
        if {$try - 1.0 < [dict get $c tl] || $try + 1.0 > [dict get $c tr]} { continue }
        set clear 1
        foreach u $used4_hi { if {abs($u - $try) < 2.2} { set clear 0 } }
        if {$clear} { set x $try; break }
    }
    if {$x eq ""} { error "no room for the top link of [dict get $c cx]" }
    if {$net eq "P"} {
        set ty $strap_hi_p
        rect metal4 [expr {$x-1.0}] [expr {$ty-0.8}] [expr {$x+1.0}] [expr {[dict get $c tb] + 1.0}]
    } else {
        set ty $strap_hi_n
        rect metal4 [expr {$x-1.0}] [expr {[dict get $c tt] - 1.0}] [expr {$x+1.0}] [expr {$ty+0.8}]
    }
    via via4 $x $ty
    lappend used4 $x
    lappend used4_hi $x
}

# Bottom plate down in met3 to a net or a met2 point, at a free x inside the plate
proc mim_bottom {c net {want ""} {stop ""}} {
    if {$want eq ""} { set want [dict get $c br] }
    set x ""
    for {set n 0} {$n < 1200} {incr n} {
        set try [expr {$want + ($n % 2 ? -1 : 1) * 0.05 * (($n + 1) / 2)}]
        if {$try < [dict get $c bl] || $try > [dict get $c br]} { continue }
        if {[free3 $try]} { set x $try; break }
    }
    if {$x eq ""} { error "no room for the bottom link of [dict get $c cx]" }
    set y [dict get $c bb]
    if {$net eq ""} {
        rect metal3 [expr {$x-0.2}] $stop [expr {$x+0.2}] [expr {$y+0.5}]
        via via2 $x $stop
        claim3 $x
    } else {
        rect metal3 [expr {$x-0.2}] [expr {$y-0.1}] [expr {$x+0.2}] [expr {$y+0.5}]
        drop $x $y $net 1
    }
}

# Stage tile
# Each tile is drawn in its own coordinates. Its tank nodes P and N are a low strap pair
# over the pairs and the kick, and a high strap pair either side of the MIM row; one
# vertical link joins the two straps of each node.

proc stage {k x0} {
    global base_y used3 used4 used4_hi kick_w kick_nf lag_w lag_l couple_w extent strap_lo_p strap_lo_n
    set used3 {}
    set used4 {}
    set used4_hi {}
    array unset extent
    set x $x0

    # tail mirror
    set m [mos mt$k pfet_01v8_lvt 5 0.5 40 [expr {$x + 17.5}] $base_y]
    tie_body_to_source $m
    lassign [gate_pad $m] gx gy
    drop $gx $gy pbias
    drop [expr {[dict get $m cx] - [dict get $m x0]}] [dict get $m dy] ct
    drop [dict get $m cx] [dict get $m sy] vdd
    set x [expr {$x + 37.0}]
    set pair_x0 $x

    # regeneration pair, ABAB with end dummies
    set pitch 3.0
    set units {D A B A B A B A B D}
    set i 0
    foreach u $units {
        set cx [expr {$x + 1.5 + $pitch * $i}]
        if {$u eq "D"} {
            tie_all [mos mrd${k}_$i nfet_01v8 5 0.15 2 $cx $base_y]
        } else {
            set m [mos mr${k}_$i nfet_01v8 5 0.15 2 $cx $base_y]
            lassign [gate_pad $m] gx gy
            drop [expr {$cx - 0.48}] [dict get $m dy] [expr {$u eq "A" ? "P" : "N"}]
            set net [expr {$u eq "A" ? "N" : "P"}]
            if {$i < 8} {
                # Move the gate's drop 0.6 um off its own drain's, which carries the other
                # node, and bridge it in met4 to the next unit's drain via, too close for a via4.
                set xd [expr {$gx + 0.6}]
                set ty [expr {$net eq "P" ? $strap_lo_p : $strap_lo_n}]
                rect metal2 [expr {$gx-0.2}] [expr {$gy-0.2}] [expr {$xd+0.2}] [expr {$gy+0.2}]
                via via2 $xd $gy
                rect metal3 [expr {$xd-0.2}] $gy [expr {$xd+0.2}] $ty
                via via3 $xd $ty
                rect metal4 [expr {$xd-0.26}] [expr {$ty-0.26}] [expr {$cx + $pitch - 0.48}] [expr {$ty+0.26}]
                claim3 $xd
            } else {
                drop $gx $gy $net
            }
            set last $m
        }
        incr i
    }
    set s0 [expr {$x + 1.5 + $pitch - 0.61}]
    set s1 [expr {$x + 1.5 + $pitch * 8 + 1.8}]
    set sy [dict get $last sy]
    set h [expr {([dict get $last hw] - 0.15) / 2.0}]
    rect metal2 $s0 [expr {$sy-$h}] $s1 [expr {$sy+$h}]
    drop [expr {$s1 - 0.3}] $sy sr
    set x [expr {$x + $pitch * 10 + 1.0}]

    # coupling pair, ABAB with end dummies
    set i 0
    foreach u $units {
        set cx [expr {$x + 1.5 + $pitch * $i}]
        if {$u eq "D"} {
            tie_all [mos mcd${k}_$i nfet_01v8 $couple_w 0.15 2 $cx $base_y]
        } else {
            set m [mos mc${k}_$i nfet_01v8 $couple_w 0.15 2 $cx $base_y]
            lassign [gate_pad $m] gx gy
            drop [expr {$cx - 0.48}] [dict get $m dy] [expr {$u eq "A" ? "P" : "N"}]
            drop $gx $gy [expr {$u eq "A" ? "gp" : "gn"}]
            set last $m
        }
        incr i
    }
    set s0 [expr {$x + 1.5 + $pitch - 0.61}]
    set s1 [expr {$x + 1.5 + $pitch * 8 + 1.8}]
    set sy [dict get $last sy]
    set h [expr {([dict get $last hw] - 0.15) / 2.0}]
    rect metal2 $s0 [expr {$sy-$h}] $s1 [expr {$sy+$h}]
    drop [expr {$s1 - 0.3}] $sy sc
    set x [expr {$x + $pitch * 10 + 1.0}]

    # coupling lag resistors, their tops fed from the stage before
    set r [res rl1$k $lag_w $lag_l [expr {$x + 1.0}] $base_y]
    set feed_cp [res_top $r]
    lassign [res_bottom $r] rx ry
    drop $rx $ry gp
    set r [res rl2$k $lag_w $lag_l [expr {$x + 5.8}] $base_y]
    set feed_cn [res_top $r]
    lassign [res_bottom $r -1] rx ry
    drop $rx $ry gn
    claim3 [lindex $feed_cp 0]
    claim3 [lindex $feed_cn 0]
    set x [expr {$x + 7.5}]

    # start-up kicks, P and N
    set kw [expr {$kick_w / double($kick_nf)}]
    set m [mos mk1$k nfet_01v8 $kw 0.15 $kick_nf [expr {$x + 2.75}] $base_y]
    tie_source $m
    lassign [gate_pad $m] gx gy
    drop [expr {[dict get $m cx] - [dict get $m x0]}] [dict get $m dy] P
    drop $gx $gy k
    set m [mos mk2$k nfet_01v8 $kw 0.15 $kick_nf [expr {$x + 7.75}] $base_y]
    tie_source $m
    lassign [gate_pad $m] gx gy
    drop [expr {[dict get $m cx] - [dict get $m x0]}] [dict get $m dy] N
    drop $gx $gy kn
    set x [expr {$x + 10.5}]
    set pair_x1 $x

    # fixed-capacitor NMOS pair, five units a side, ABAB with end dummies
    set pitch 11.7
    set units {D A B A B A B A B A B D}
    set i 0
    foreach u $units {
        if {$u eq "D"} {
            set cx [expr {$x + 1.5}]
            tie_all [mos mgd${k}_$i nfet_01v8 10 0.4 2 $cx $base_y]
            set x [expr {$x + 3.5}]
        } else {
            set cx [expr {$x + $pitch / 2.0}]
            set m [mos mg${k}_$i nfet_01v8 10 0.4 10 $cx $base_y]
            tie_source $m
            set xs [expr {$cx - [dict get $m x0]}]
            rect metal2 [expr {$xs-0.2}] [dict get $m sy] [expr {$xs+0.2}] [dict get $m dy]
            lassign [gate_pad $m] gx gy
            drop $gx $gy [expr {$u eq "A" ? "xp" : "xn"}]
            set x [expr {$x + $pitch}]
        }
        incr i
    }
    set x [expr {$x + 1.0}]

    # gate bias divider and feeds
    set r [res rd1$k 0.35 39.8 [expr {$x + 1.0}] $base_y]
    lassign [res_top $r] rx ry
    drop $rx $ry vdd
    lassign [res_bottom $r] rx ry
    drop $rx $ry vb
    set r [res rd2$k 0.35 65.6 [expr {$x + 4.0}] $base_y]
    lassign [res_top $r] rx ry
    drop $rx $ry vb
    set rx [dict get $r cx]
    set ry [dict get $r bottom]
    via via1 $rx $ry
    to_rail $rx $ry
    set r [res rb1$k 0.35 20.5 [expr {$x + 7.0}] $base_y]
    lassign [res_top $r] rx ry
    drop $rx $ry vb
    lassign [res_bottom $r] rx ry
    drop $rx $ry xp
    set r [res rb2$k 0.35 20.5 [expr {$x + 10.0}] $base_y]
    lassign [res_top $r] rx ry
    drop $rx $ry vb
    lassign [res_bottom $r] rx ry
    drop $rx $ry xn
    set left_end [expr {$x + 13.0}]

    # fixed tank MIMs, common centroid in one row: A B B A A B B A
    global mim_y
    set span [expr {$left_end - $x0}]
    set i 0
    foreach u {A B B A A B B A} {
        set cx [expr {$x0 + $span * ($i + 0.5) / 8.0}]
        set c [mim cm${k}_$i 18.6 $cx $mim_y]
        mim_top $c [expr {$u eq "A" ? "P" : "N"}]
        mim_bottom $c [expr {$u eq "A" ? "xp" : "xn"}]
        incr i
    }

    # tuning bank, one column a branch and side
    set x $left_end
    set sizes {7.91 8.25 8.55 8.89 9.28 9.69 9.94}
    set widths {26 28 30.5 32.5 35.5 38.5 41}
    for {set b 1} {$b <= 7} {incr b} {
        foreach side {P N} {
            set s [lindex $sizes [expr {$b - 1}]]
            set w [expr {[lindex $widths [expr {$b - 1}]] / 4.0}]
            set sx [expr {$x + 3.0}]
            set r [res rbk${k}$side$b 0.35 53 [expr {$x + 7.5}] $base_y]
            set top [dict get $r top]
            set m [mos mbk${k}$side$b nfet_01v8 $w 0.15 4 $sx [expr {$top - ($w / 2.0 + 0.15) / 2.0 - $w / 2.0 - 0.985}]]
            tie_source $m
            lassign [gate_pad $m] gx gy
            drop $gx $gy t$b
            set dy [dict get $m dy]
            via via1 [dict get $r cx] [dict get $r top]
            rect metal2 [expr {$sx + 1.0}] [expr {$dy-0.2}] [expr {[dict get $r cx]+0.2}] [expr {$dy+0.2}]
            lassign [res_bottom $r] rx ry
            drop $rx $ry ct
            set c [mim cb${k}$side$b $s [expr {$x + 6.75}] $mim_y]
            mim_top $c $side
            mim_bottom $c "" [expr {$sx - 0.96}] $dy
            set x [expr {$x + 13.5}]
        }
    }

    # tile tracks run only between their outermost drops
    global tracks global_tracks low_tracks
    foreach net [concat $tracks [dict keys $low_tracks]] {
        if {[lsearch $global_tracks $net] >= 0 || ![info exists extent($net)]} { continue }
        set y [track_y $net]
        set a [expr {[tcl::mathfunc::min {*}$extent($net)] - 1.0}]
        set b [expr {[tcl::mathfunc::max {*}$extent($net)] + 1.0}]
        rect metal2 $a [expr {$y-0.25}] $b [expr {$y+0.25}]
        mark $a $y
        label $net$k c metal2
    }

    # high tank straps either side of the MIM row
    global strap_lo_p strap_lo_n strap_hi_p strap_hi_n
    set x1 [expr {$x0 - 3.0}]
    rect metal5 $x1 [expr {$strap_hi_p-1.0}] [expr {$x + 2.0}] [expr {$strap_hi_p+1.0}]
    rect metal5 $x1 [expr {$strap_hi_n-1.0}] [expr {$x + 2.0}] [expr {$strap_hi_n+1.0}]

    # low straps over the pairs, linked up: P in met5 at the left end, N in met4 through a MIM gap
    set link_p [expr {$pair_x0 - 1.5}]
    set link_n ""
    for {set i 1} {$i < 8} {incr i} {
        set g [expr {$x0 + $span * $i / 8.0}]
        if {$g > $pair_x1 + 2.0} { set link_n $g; break }
    }
    set p_end [expr {[tcl::mathfunc::max {*}$extent(P)] + 1.0}]
    set n_start [expr {[tcl::mathfunc::min {*}$extent(N)] - 1.0}]
    rect metal5 [expr {$link_p - 0.8}] [expr {$strap_lo_p-1.0}] $p_end [expr {$strap_lo_p+1.0}]
    rect metal5 $n_start [expr {$strap_lo_n-1.0}] [expr {$link_n + 1.0}] [expr {$strap_lo_n+1.0}]
    rect metal5 [expr {$link_p - 0.8}] $strap_lo_p [expr {$link_p + 0.8}] $strap_hi_p
    via via4 $link_n $strap_lo_n
    rect metal4 [expr {$link_n - 0.5}] $strap_lo_n [expr {$link_n + 0.5}] $strap_hi_n
    via via4 $link_n $strap_hi_n

    # gap in the MIM row left of the lag resistors, for the P feed from below
    set gap ""
    for {set i 7} {$i >= 1} {incr i -1} {
        set g [expr {$x0 + $span * $i / 8.0}]
        if {$g < [lindex $feed_cp 0] - 2.0} { set gap $g; break }
    }
    return [dict create end [expr {$x + 2.0}] cp $feed_cp cn $feed_cn gap $gap \
                first_gap [expr {$x0 + $span / 8.0}] p_start [expr {$link_p - 0.8}] \
                n_first [tcl::mathfunc::min {*}$extent(N)] link_p $link_p]
}

# Ring block
# Six caps in two rows of three, folded so that every junction joins two neighbours:
# C1 C2 C3 on top, C6 C5 C4 below, bottom plates facing the next cap in ring order.
# The lower row is mirrored, so that its bottom-plate strips face left.
# Returns where each node meets the block: p2 and p3 from above, n3 and n2 from below,
# p1 from the left and n1 from the right.

proc ring_block {rx ym} {
    set s 17.9
    set cw [expr {$s + 1.86}]
    set ch [expr {$s + 0.4}]
    set px 26.0
    set py 25.0
    set y0 [expr {$ym - $py / 2.0}]
    set y1 [expr {$ym + $py / 2.0}]
    foreach c {0 1 2} { set cx($c) [expr {$rx + $cw / 2.0 + $c * $px}] }

    # caps, the lower row mirrored
    foreach {name col row} {ring1 0 1 ring2 1 1 ring3 2 1 ring4 2 0 ring5 1 0 ring6 0 0} {
        mim $name $s $cx($col) [expr {$row ? $y1 - $ch / 2.0 : $y0 - $ch / 2.0}]
        if {!$row} {
            select cell $name
            sideways
            select clear
            place_at $name $cx($col) $y0
        }
    }

    # places relative to a cap centre: bottom strip, top plate edges
    set strip [expr {$cw / 2.0 - 0.46}]
    set plate [expr {$cw / 2.0 - 0.4}]
    set half [expr {$s / 2.0}]
    set taps [dict create]

    # upper row junctions p2, p3: strip of the left cap to the top plate of the right one
    foreach {left net} {0 p2 1 p3} {
        set x1 [expr {$cx($left) + $strip - 0.24}]
        set x2 [expr {$cx([expr {$left + 1}]) - $plate + 1.0}]
        rect metal4 $x1 [expr {$y1-1.0}] $x2 [expr {$y1+1.0}]
        set x [expr {$cx($left) + $cw / 2.0 + 2.0}]
        via via4 $x $y1
        dict set taps $net [list $x $y1]
    }

    # lower row junctions n3, n2, mirrored
    foreach {left net} {0 n3 1 n2} {
        set x1 [expr {$cx($left) + $plate - 1.0}]
        set x2 [expr {$cx([expr {$left + 1}]) - $strip + 0.24}]
        rect metal4 $x1 [expr {$y0-1.0}] $x2 [expr {$y0+1.0}]
        dict set taps $net [list [expr {$cx($left) + $cw / 2.0 + 4.5}] $y0]
    }

    # side junctions: n1 joins C3's strip down to C4's plate, p1 joins C6's strip up to C1's plate
    set xs [expr {$cx(2) + $strip}]
    set yb [expr {$y1 - $half - 0.14}]
    set yt [expr {$y0 + $half - 0.195 - 1.0}]
    rect metal4 [expr {$xs-0.24}] [expr {$yb-0.3}] [expr {$xs+0.24}] [expr {$yb+0.3}]
    rect metal4 [expr {$cx(2)+7.9}] $yt [expr {$xs+0.24}] [expr {$yb-0.2}]
    rect metal4 [expr {$cx(2)+7.9}] [expr {$ym-1.0}] [expr {$cx(2) + $cw / 2.0 + 2.0}] [expr {$ym+1.0}]
    dict set taps n1 [list [expr {$cx(2) + $cw / 2.0 + 1.5}] $ym]

    set xs [expr {$cx(0) - $strip}]
    set yb [expr {$y0 + $half + 0.14}]
    set yt [expr {$y1 - $half + 0.195 + 1.0}]
    rect metal4 [expr {$xs-0.24}] [expr {$yb-0.3}] [expr {$xs+0.24}] [expr {$yb+0.3}]
    rect metal4 [expr {$xs-0.24}] [expr {$yb+0.2}] [expr {$cx(0)-7.9}] $yt
    rect metal4 [expr {$cx(0) - $cw / 2.0 - 2.0}] [expr {$ym-1.0}] [expr {$cx(0)-7.9}] [expr {$ym+1.0}]
    set x [expr {$cx(0) - $cw / 2.0 - 1.5}]
    via via4 $x $ym
    dict set taps p1 [list $x $ym]

    dict set taps top [expr {$y1 + $ch / 2.0}]
    dict set taps bottom [expr {$y0 - $ch / 2.0}]
    dict set taps right [expr {$cx(2) + $cw / 2.0}]
    return $taps
}

# Assemble
# Tiles 1 to 3 are stacked upwards, and the ring block sits right of tile 2.

set tile {}
for {set k 1} {$k <= 3} {incr k} {
    set oy [expr {($k - 1) * $tile_pitch}]
    dict set tile $k [stage $k $tile_x]
}
set oy 0.0
set tile_end [dict get $tile 1 end]
proc tile_y {k y} {
    global tile_pitch
    return [expr {($k - 1) * $tile_pitch + $y}]
}

# vss rails and the nets that all tiles share, joined by met3 columns at the left edge
set core_x0 0.0
set i 0
foreach net $global_tracks {
    set cx [expr {1.0 + 0.9 * $i}]
    set column($net) $cx
    for {set k 1} {$k <= 3} {incr k} {
        set y [tile_y $k [track_y $net]]
        rect metal2 $core_x0 [expr {$y-0.25}] $tile_end [expr {$y+0.25}]
        via via2 $cx $y
    }
    rect metal3 [expr {$cx-0.2}] [tile_y 1 [track_y $net]] [expr {$cx+0.2}] [tile_y 3 [track_y $net]]
    incr i
}
for {set k 1} {$k <= 3} {incr k} {
    rect metal2 $core_x0 [tile_y $k $rail_y0] $tile_end [tile_y $k $rail_y1]
    via via2 $column(vss) [tile_y $k 1.0]
}
rect metal3 [expr {$column(vss)-0.2}] 1.0 [expr {$column(vss)+0.2}] [tile_y 1 [track_y vss]]

# coupling feeds: stages 2 and 3 take theirs from the high straps of the tile below
foreach k {2 3} {
    set prev [expr {$k - 1}]
    lassign [dict get $tile $k cp] x y
    set y [tile_y $k $y]
    set yn [tile_y $prev $strap_hi_n]
    via via4 $x $yn
    via via3 $x $yn
    rect metal3 [expr {$x-0.2}] $yn [expr {$x+0.2}] $y
    via via2 $x $y
    lassign [dict get $tile $k cn] xc yc
    set yc [tile_y $k $yc]
    set g [dict get $tile $k gap]
    set yp [tile_y $prev $strap_hi_p]
    via via4 $g $yp
    wire metal4 0.6 [list $g $yp $g $yc $xc $yc]
    via via3 $xc $yc
    via via2 $xc $yc
}

# stage 1 takes p3 and n3 from the low straps of tile 3, p3 down the left edge of the tiles
# and n3 through their first MIM gap, then across above its pairs
set down_p [expr {$tile_x - 1.5}]
set down_n [expr {[dict get $tile 3 first_gap] - 1.4}]
set yp [tile_y 3 $strap_lo_p]
rect metal5 [expr {$down_p - 0.8}] [expr {$yp-1.0}] [dict get $tile 3 p_start] [expr {$yp+1.0}]
via via4 $down_p $yp
set yn [tile_y 3 $strap_lo_n]
wire metal4 0.4 [list [dict get $tile 3 n_first] $yn $down_n $yn]
foreach {net down ys across} [list cp $down_p $yp 59.5 cn $down_n $yn 72.5] {
    lassign [dict get $tile 1 $net] x y
    wire metal4 0.4 [list $down $ys $down $across $x $across]
    via via3 $x $across
    rect metal3 [expr {$x-0.2}] $y [expr {$x+0.2}] $across
    via via2 $x $y
}

# node trims
# P of a tile trims with a met3 plate over a vss met2 plate above its regeneration pair,
# fed from its low-to-high link. N of a tile extends the met3 of its coupling feed along
# the rail of the tile above. Tile 3's N has no rail above, and is the heaviest node, so
# it takes none.
for {set k 1} {$k <= 3} {incr k} {
    set x [dict get $tile $k link_p]
    set height [dict get $tank_trim p$k]
    if {$height > 0} {
        set oy [tile_y $k 0.0]
        rect metal2 [expr {$x + 2.5}] 31.0 [expr {$x + 26.5}] 58.0
        rect metal2 [expr {$x + 2.5}] 58.0 [expr {$x + 4.5}] [track_y vss]
        via via4 $x 32.0
        via via3 $x 32.0
        rect metal3 [expr {$x - 0.2}] 31.5 [expr {$x + 3.0}] 32.5
        rect metal3 [expr {$x + 3.0}] 31.5 [expr {$x + 26.0}] [expr {31.5 + $height}]
        set oy 0.0
    }
    set length [dict get $tank_trim n$k]
    if {$length > 0} {
        set x [lindex [dict get $tile [expr {$k + 1}] cp] 0]
        rect metal3 [expr {$x-0.2}] [tile_y [expr {$k + 1}] -2.3] [expr {$x + $length}] [tile_y [expr {$k + 1}] 1.8]
    }
}

# ring block and the six tank links
set rx [expr {$tile_end + 30.0}]
set taps [ring_block $rx [tile_y 2 70.0]]
set ring_right [dict get $taps right]
set channel_n2 [expr {$tile_end + 4.0}]
set channel_n3 [expr {$tile_end + 12.0}]
set channel_p1 [expr {$tile_end + 22.0}]
set below_n3 [expr {[dict get $taps bottom] - 4.0}]
set below_n2 [expr {[dict get $taps bottom] - 10.0}]
set start [expr {$tile_end - 1.0}]

lassign [dict get $taps p1] x y
wire metal5 2.0 [list $start [tile_y 1 $strap_hi_p] $channel_p1 [tile_y 1 $strap_hi_p] $channel_p1 $y $x $y]
lassign [dict get $taps p2] x y
wire metal5 2.0 [list $start [tile_y 2 $strap_hi_p] $x [tile_y 2 $strap_hi_p] $x $y]
lassign [dict get $taps p3] x y
wire metal5 2.0 [list $start [tile_y 3 $strap_hi_p] $x [tile_y 3 $strap_hi_p] $x $y]

foreach k {1 2 3} { via via4 $tile_end [tile_y $k $strap_hi_n] }
lassign [dict get $taps n1] x y
set around [expr {$ring_right + 6.0}]
wire metal4 1.0 [list $tile_end [tile_y 1 $strap_hi_n] $around [tile_y 1 $strap_hi_n] $around $y $x $y]
lassign [dict get $taps n2] x y
wire metal4 1.0 [list $tile_end [tile_y 2 $strap_hi_n] $channel_n2 [tile_y 2 $strap_hi_n] \
    $channel_n2 $below_n2 $x $below_n2 $x $y]
lassign [dict get $taps n3] x y
wire metal4 1.0 [list $tile_end [tile_y 3 $strap_hi_n] $channel_n3 [tile_y 3 $strap_hi_n] \
    $channel_n3 $below_n3 $x $below_n3 $x $y]

# Port labels on metal

proc pin {net layer x y} {
    box [q $x] [q $y] [q $x] [q $y]
    label $net c $layer
}
foreach net $global_tracks {
    if {$net ne "vss"} { pin $net metal2 [expr {$tile_end - 1.0}] [track_y $net] }
}
pin vss metal2 [expr {$tile_end - 1.0}] 1.0
for {set k 1} {$k <= 3} {incr k} {
    pin p$k metal5 [expr {$tile_end - 1.0}] [tile_y $k $strap_hi_p]
    pin n$k metal5 [expr {$tile_end - 1.0}] [tile_y $k $strap_hi_n]
}

select top cell
puts "lagrim_core: [box width] x [box height] um"
writeall force
gds write lagrim_core.gds
quit -noprompt
