# LAGRIM oscillator core

units microns
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out
load lagrim_core -silent
snap internal

# sizes kept as variables
set kick_w 28
set kick_nf 4
set lag_w 1
set lag_l 1.2
set couple_w 6

# rows and tracks
set rail_y0 0.0
set rail_y1 2.0
set base_y 3.0
set track_y0 76.0
set track_pitch 1.0
set tracks {vss vdd pbias t1 t2 t3 t4 t5 t6 t7 ct sr sc k gp gn xp xn vb}
set global_tracks {vss vdd pbias t1 t2 t3 t4 t5 t6 t7}
set tank_y0 97.0
set tank_pitch 4.0
set tank_top [expr {$tank_y0 + 6 * $tank_pitch + 0.4}]
set tank_names {p1 p2 p3 n1 n2 n3}
set strap_p_y [expr {$tank_top + 2.6}]
set strap_n_y [expr {$strap_p_y + 4.0}]
set mim_y [expr {$strap_n_y + 3.0}]
set tank_trim {p1 39 p2 23 p3 22 n1 103 n2 110 n3 97}

# Drawing helpers

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set a [q [expr {min($x1, $x2)}]]
    set b [q [expr {min($y1, $y2)}]]
    set c [q [expr {max($x1, $x2)}]]
    set d [q [expr {max($y1, $y2)}]]
    box $a $b $c $d
    paint $layer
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

# Centre of a tank track: vss shields 0.4 um wide at every pitch, tracks midway
proc tank_y {net} {
    global tank_y0 tank_pitch tank_names
    return [expr {$tank_y0 + $tank_pitch * ([lsearch $tank_names $net] + 0.5) + 0.2}]
}

# Vertical met3 drop from an m2 point (or from met3 when from3 is set) up to a net.
proc drop {x y net {from3 0}} {
    global tracks track_y0 track_pitch tank_names tank_y0 strap_p_y strap_n_y
    if {!$from3} { via via2 $x $y }
    if {[lsearch $tracks $net] >= 0} {
        global extent
        lappend extent($net) $x
        set ty [expr {$track_y0 + $track_pitch * [lsearch $tracks $net]}]
        rect metal3 [expr {$x-0.2}] $y [expr {$x+0.2}] $ty
        via via2 $x $ty
    } elseif {[lsearch $tank_names $net] >= 0} {
        set ty [tank_y $net]
        global tank_top
        rect metal3 [expr {$x-0.2}] $y [expr {$x+0.2}] [expr {$tank_top - 0.2}]
        via via3 $x $ty
    } elseif {$net eq "P" || $net eq "N"} {
        set ty [expr {$net eq "P" ? $strap_p_y : $strap_n_y}]
        rect metal3 [expr {$x-0.2}] $y [expr {$x+0.2}] $ty
        via via3 $x $ty
        via via4 $x $ty
        global used4
        lappend used4 $x
    } else {
        error "no net $net"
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

# Move a generated cell so that its centre is at cx cy
proc place_at {name cx cy} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [q [expr {$cx - ($x2 - $x1) / 2.0}]] [q [expr {$cy - ($y2 - $y1) / 2.0}]]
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

# vss shield in met3 from the rail up to just under the tank region
proc shield {x} {
    via via2 $x 1.0
    global strap_p_y
    rect metal3 [expr {$x-0.2}] 1.0 [expr {$x+0.2}] [expr {$strap_p_y - 1.5}]
    claim3 $x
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
                tb [expr {$cy - $s / 2.0 + 0.25}] bl [expr {$left + 0.3}] \
                br [expr {$cx + ($s + 1.86) / 2.0 - 0.3}] bb [expr {$cy - $s / 2.0 - 0.2}]]
}

# Top plate down to a local strap in met4, at the free x nearest the plate's centre
proc mim_top {c net} {
    global used4 strap_p_y strap_n_y
    set ty [expr {$net eq "P" ? $strap_p_y : $strap_n_y}]
    set mid [expr {([dict get $c tl] + [dict get $c tr]) / 2.0}]
    set x ""
    for {set n 0} {$n < 400} {incr n} {
        set try [expr {$mid + ($n % 2 ? -1 : 1) * 0.05 * (($n + 1) / 2)}]
        if {$try - 1.0 < [dict get $c tl] || $try + 1.0 > [dict get $c tr]} { continue }
        if {[free4 $try]} { set x $try; break }
    }
    if {$x eq ""} { error "no room for the top link of [dict get $c cx]" }
    rect metal4 [expr {$x-1.0}] [expr {$ty-0.8}] [expr {$x+1.0}] [expr {[dict get $c tb] + 1.0}]
    via via4 $x $ty
    lappend used4 $x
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

proc stage {k x0} {
    global base_y used3 used4 kick_w kick_nf lag_w lag_l couple_w extent
    set used3 {}
    set used4 {}
    array unset extent
    set prev [expr {$k == 1 ? 3 : $k - 1}]
    set cp [expr {$k == 1 ? "p3" : "n$prev"}]
    set cn [expr {$k == 1 ? "n3" : "p$prev"}]
    set x $x0

    # tail mirror
    set m [mos mt$k pfet_01v8_lvt 5 0.5 40 [expr {$x + 17.5}] $base_y]
    tie_body_to_source $m
    lassign [gate_pad $m] gx gy
    drop $gx $gy pbias
    drop [expr {[dict get $m cx] - [dict get $m x0]}] [dict get $m dy] ct
    drop [dict get $m cx] [dict get $m sy] vdd
    set x [expr {$x + 37.0}]

    # regeneration pair, ABAB with end dummies
    # A vss shield runs up beside every unit, so that each gate drop has its own drain on
    # one side and ground on the other, alike on the p and the n side.
    set pitch 3.0
    set units {D A B A B A B A B D}
    set i 0
    foreach u $units {
        set cx [expr {$x + 1.5 + $pitch * $i}]
        if {$u eq "D"} {
            tie_all [mos mrd${k}_$i nfet_01v8 5 0.15 2 $cx $base_y]
        } else {
            set m [mos mr${k}_$i nfet_01v8 5 0.15 2 $cx $base_y]
            shield [expr {$cx - 1.5}]
            lassign [gate_pad $m] gx gy
            drop [expr {$cx - 0.48}] [dict get $m dy] [expr {$u eq "A" ? "P" : "N"}]
            drop $gx $gy [expr {$u eq "A" ? "N" : "P"}]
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
            shield [expr {$cx - 1.5}]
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

    # coupling lag resistors, between vss shields so that cp and cn see alike
    shield [expr {$x + 0.0}]
    shield [expr {$x + 6.8}]
    set r [res rl1$k $lag_w $lag_l [expr {$x + 1.0}] $base_y]
    lassign [res_top $r] rx ry
    drop $rx $ry $cp
    lassign [res_bottom $r] rx ry
    drop $rx $ry gp
    set r [res rl2$k $lag_w $lag_l [expr {$x + 5.8}] $base_y]
    lassign [res_top $r] rx ry
    drop $rx $ry $cn
    lassign [res_bottom $r -1] rx ry
    drop $rx $ry gn
    set x [expr {$x + 7.5}]

    # start-up kick and its dummy twin
    set kw [expr {$kick_w / double($kick_nf)}]
    set m [mos mk1$k nfet_01v8 $kw 0.15 $kick_nf [expr {$x + 1.5}] $base_y]
    tie_source $m
    lassign [gate_pad $m] gx gy
    drop [expr {[dict get $m cx] - [dict get $m x0]}] [dict get $m dy] P
    drop $gx $gy k
    set m [mos mk2$k nfet_01v8 $kw 0.15 $kick_nf [expr {$x + 4.5}] $base_y]
    tie_source $m
    lassign [gate_pad $m] gx gy
    drop [expr {[dict get $m cx] - [dict get $m x0]}] [dict get $m dy] N
    drop $gx $gy vss
    set x [expr {$x + 7.0}]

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
            set m [mos mg${k}_$i nfet_01v8 10 0.4 14 $cx $base_y]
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
        set c [mim cm${k}_$i 22.4 $cx $mim_y]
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

    # local tank straps and their links to the tank tracks
    global strap_p_y strap_n_y tank_y0
    set x1 [expr {$x0 - 3.0}]
    rect metal5 $x1 [expr {$strap_p_y-1.0}] $x [expr {$strap_p_y+1.0}]
    rect metal5 $x1 [expr {$strap_n_y-1.0}] $x [expr {$strap_n_y+1.0}]
    # tile tracks run only between their outermost drops
    global tracks global_tracks track_y0 track_pitch
    foreach net $tracks {
        if {[lsearch $global_tracks $net] >= 0 || ![info exists extent($net)]} { continue }
        set y [expr {$track_y0 + $track_pitch * [lsearch $tracks $net]}]
        set a [expr {[tcl::mathfunc::min {*}$extent($net)] - 1.0}]
        set b [expr {[tcl::mathfunc::max {*}$extent($net)] + 1.0}]
        rect metal2 $a [expr {$y-0.25}] $b [expr {$y+0.25}]
        box $a $y $a $y
        label $net$k c metal2
    }

    lappend used4 [expr {$x0 - 2.0}] $x0
    foreach {net sy lx} [list p$k $strap_p_y [expr {$x0 - 2.0}] n$k $strap_n_y [expr {$x0 + 0.0}]] {
        via via4 $lx $sy
        via via3 $lx $sy
        set ty [tank_y $net]
        rect metal3 [expr {$lx-0.2}] [expr {$tank_y0 + 0.2}] [expr {$lx+0.2}] $sy
        via via3 $lx $ty
    }
    return $x
}

# Ring block
# Six caps in two rows of three, folded so that every junction joins two neighbours:
# C1 C2 C3 on top, C6 C5 C4 below, bottom plates facing the next cap in ring order.
# The lower row is mirrored, so that its bottom-plate strips face left.

# m3 tap from a point on m4 down to a tank track
proc tap {x y net} {
    global tank_y0
    set ty [tank_y $net]
    via via3 $x $y
    rect metal3 [expr {$x-0.2}] [expr {$tank_y0 + 0.2}] [expr {$x+0.2}] $y
    via via3 $x $ty
}

proc ring_block {rx} {
    set s 17.9
    set cw [expr {$s + 1.86}]
    set ch [expr {$s + 0.4}]
    set px 26.0
    set py 25.0
    global tank_top
    set y0 [expr {$tank_top + 2.0 + $ch / 2.0}]
    set y1 [expr {$y0 + $py}]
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

    # upper row junctions p2, p3: strip of the left cap to the top plate of the right one
    foreach {left net} {0 p2 1 p3} {
        set x1 [expr {$cx($left) + $strip - 0.24}]
        set x2 [expr {$cx([expr {$left + 1}]) - $plate + 1.0}]
        rect metal4 $x1 [expr {$y1-1.0}] $x2 [expr {$y1+1.0}]
        tap [expr {$cx($left) + $cw / 2.0 + 2.0}] $y1 $net
    }

    # vss shields between the upper and lower taps that share a gap
    global tank_y0
    foreach left {0 1} {
        set x [expr {$cx($left) + $cw / 2.0 + 3.25}]
        via via3 $x [expr {$tank_y0 + 0.2}]
        rect metal3 [expr {$x-0.2}] [expr {$tank_y0 + 0.2}] [expr {$x+0.2}] [expr {$y1 - $ch / 2.0 + 0.5}]
    }

    # lower row junctions n2, n3, mirrored
    foreach {left net} {0 n3 1 n2} {
        set x1 [expr {$cx($left) + $plate - 1.0}]
        set x2 [expr {$cx([expr {$left + 1}]) - $strip + 0.24}]
        rect metal4 $x1 [expr {$y0-1.0}] $x2 [expr {$y0+1.0}]
        tap [expr {$cx($left) + $cw / 2.0 + 4.5}] $y0 $net
    }

    # side junctions: n1 joins C3's strip down to C4's plate, p1 joins C6's strip up to C1's plate
    set xs [expr {$cx(2) + $strip}]
    set yb [expr {$y1 - $half - 0.14}]
    set yt [expr {$y0 + $half - 0.195 - 1.0}]
    rect metal4 [expr {$xs-0.24}] [expr {$yb-0.3}] [expr {$xs+0.24}] [expr {$yb+0.3}]
    rect metal4 [expr {$cx(2)+7.9}] $yt [expr {$xs+0.24}] [expr {$yb-0.2}]
    set ym [expr {($y0 + $y1) / 2.0}]
    rect metal4 [expr {$cx(2)+7.9}] [expr {$ym-1.0}] [expr {$cx(2) + $cw / 2.0 + 2.0}] [expr {$ym+1.0}]
    tap [expr {$cx(2) + $cw / 2.0 + 1.5}] $ym n1

    set xs [expr {$cx(0) - $strip}]
    set yb [expr {$y0 + $half + 0.14}]
    set yt [expr {$y1 - $half + 0.195 + 1.0}]
    rect metal4 [expr {$xs-0.24}] [expr {$yb-0.3}] [expr {$xs+0.24}] [expr {$yb+0.3}]
    rect metal4 [expr {$xs-0.24}] [expr {$yb+0.2}] [expr {$cx(0)-7.9}] $yt
    rect metal4 [expr {$cx(0) - $cw / 2.0 - 2.0}] [expr {$ym-1.0}] [expr {$cx(0)-7.9}] [expr {$ym+1.0}]
    tap [expr {$cx(0) - $cw / 2.0 - 1.5}] $ym p1

    return [expr {$rx + 2 * $px + $cw}]
}

# Assemble
# Every m3 that joins a tank node to its track spans the whole track region, so that
# each node crosses every other node's track alike and the tracks couple them evenly.

set tile_x {}
set x 8.0
foreach k {1 2 3} {
    lappend tile_x $x
    set end [stage $k $x]
    lappend tile_end $end
    set x [expr {$end + 8.0}]
}

# ring block
set ring_x [expr {$x + 4.0}]
set core_x1 [expr {[ring_block $ring_x] + 6.0}]

# vss rail
rect metal2 0 $rail_y0 $core_x1 $rail_y1

# channel tracks that run the whole width
set i 0
foreach net $tracks {
    set y [expr {$track_y0 + $track_pitch * $i}]
    if {[lsearch $global_tracks $net] >= 0} {
        rect metal2 0 [expr {$y-0.25}] $core_x1 [expr {$y+0.25}]
    }
    incr i
}

# vss track to the rail at the left edge
via via2 1.0 $track_y0
rect metal3 0.8 $rail_y0 1.2 $track_y0
via via2 1.0 1.0

# tank tracks with vss shields between them, shields tied at the left edge
# Each track runs on past the ring by its trim length, which evens out the node
# capacitances that the stage tiles leave unequal (tank_trim, in um).
set trim_max 0.0
foreach {net length} $tank_trim { set trim_max [expr {max($trim_max, $length)}] }
for {set j 0} {$j < 7} {incr j} {
    set y [expr {$tank_y0 + $tank_pitch * $j}]
    rect metal4 2.0 $y [expr {$core_x1 + $trim_max}] [expr {$y+0.4}]
}
foreach net $tank_names {
    set y [tank_y $net]
    rect metal4 4.0 [expr {$y-0.3}] [expr {$core_x1 + [dict get $tank_trim $net]}] [expr {$y+0.3}]
}
rect metal4 2.0 $tank_y0 2.8 $tank_top
via via3 2.4 [expr {$tank_y0 + 0.2}]
rect metal3 2.2 $track_y0 2.6 [expr {$tank_y0 + 0.2}]
via via2 2.4 $track_y0

# Port labels on metal

proc pin {net layer x y} {
    box $x $y $x $y
    label $net c $layer
}
set i 0
foreach net $tracks {
    set y [expr {$track_y0 + $track_pitch * $i}]
    if {[lsearch $global_tracks $net] >= 0 && $net ne "vss"} {
        pin $net metal2 [expr {$core_x1 - 1.0}] $y
    }
    incr i
}
pin vss metal2 [expr {$core_x1 - 1.0}] 1.0
set j 0
foreach net $tank_names {
    pin $net metal4 [expr {$core_x1 - 1.0}] [tank_y $net]
    incr j
}

select top cell
puts "lagrim_core: [box width] x [box height] um"
writeall force
gds write lagrim_core.gds
quit -noprompt
