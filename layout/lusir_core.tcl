# lusir_core: input device, gain string and range switch
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lusir_core.tcl
# Coordinates are in microns. The devices come from the kit's generators and
# everything else is drawn here. layout/core_metal.py reads the strap sizes
# below to compute the metal in series with R_G, layout/m1_metal.py the
# sizes of M1's gate feed and source collection, and layout/string_metal.py
# those of the string's links, columns and S trunk.

set out [expr {[info exists env(CORE_OUT)] ? $env(CORE_OUT) : "build/layout"}]
file mkdir $out
drc off
load lusir_core

proc on_grid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]; set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]; set yb [on_grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Device placed by its centre
proc place {type name cx cy args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    box 0 0 1um 1um
    set unit [lindex [box values] 2]
    # The generator puts the lower left of FIXED_BBOX at the box. Cells
    # without one are symmetric about their origin.
    set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    set b [box values]
    if {$fixed ne ""} {
        set ox [expr {-[lindex $fixed 0]}]
        set oy [expr {-[lindex $fixed 1]}]
    } else {
        set ox [expr {([lindex $b 0] + [lindex $b 2]) / 2}]
        set oy [expr {([lindex $b 1] + [lindex $b 3]) / 2}]
    }
    set dx [expr {round($cx * $unit) - $ox}]
    set dy [expr {round($cy * $unit) - $oy}]
    move to [expr {[lindex $b 0] + $dx}]i [expr {[lindex $b 1] + $dy}]i
    select clear
}

# Contact stacks: drawn contact areas carry their own cut borders
proc via12 {x1 y1 x2 y2} { rect via1 $x1 $y1 $x2 $y2 }
proc via23 {x1 y1 x2 y2} { rect via2 $x1 $y1 $x2 $y2 }
proc via34 {x1 y1 x2 y2} { rect via3 $x1 $y1 $x2 $y2 }
proc via45 {x1 y1 x2 y2} { rect via4 $x1 $y1 $x2 $y2 }

# via on a 0.23 um source or drain stripe, widened to carry it
proc stripe_via {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
    via12 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Floorplan
set x0 153.0
set unit_pitch 7.21
set y_rg 14.0
set y_row0 44.3
set row_pitch 18.19
set y_rf 200.5

# ---------------------------------------------------------------------------
# M1: 16 rows of 62 fingers (16 um, L 0.5) with a shorted dummy at each end
# ---------------------------------------------------------------------------
set w1 16.0
set nf1 64
set p1 0.79
set row_count 8
set col_offset 29.0
set col_x [list [expr {$x0 - $col_offset}] [expr {$x0 + $col_offset}]]
set s_straps {{-7.3 -4.1} {0.3 3.5}}
set d_straps {{-3.5 -0.3} {4.1 7.3}}
set stripe_pitch 6.4
set stripe_half 2.5
set s_bus_lo 31.0
set s_bus_hi 37.0
set s_bus_half 55.0

proc stripe_x {cx j} { return [expr {$cx + ($j - $::nf1 / 2.0) * $::p1}] }
proc gate_x {cx i} { return [expr {$cx + ($i - ($::nf1 - 1) / 2.0) * $::p1}] }

set row_top [expr {$y_row0 + ($row_count - 1) * $row_pitch}]
set y_mid [expr {($y_row0 + $row_top) / 2}]

# Gate bands run between the rows, and past the end rows by band_outer
set band_inner 8.205
set band_outer 8.8
proc gate_band {r} {
    set ya [expr {$::y_row0 + $r * $::row_pitch + $::band_inner}]
    set yb [expr {$::y_row0 + ($r + 1) * $::row_pitch - $::band_inner}]
    if {$r == -1} { set ya [expr {$::y_row0 - $::band_outer}] }
    if {$r == $::row_count - 1} { set yb [expr {$::row_top + $::band_outer}] }
    return [list $ya $yb]
}

set rows 0
foreach cx $col_x {
    for {set r 0} {$r < $row_count} {incr r} {
        set cy [expr {$y_row0 + $r * $row_pitch}]
        place pfet_01v8_lvt m1_$rows $cx $cy w $w1 l 0.5 nf $nf1
        incr rows

        # dummy gates and guard ring to S
        foreach {g s0 s1} [list 0 0 1 [expr {$nf1 - 1}] [expr {$nf1 - 1}] $nf1] {
            set xg [gate_x $cx $g]
            foreach side {1 -1} {
                rect m1 [expr {[stripe_x $cx $s0] - 0.115}] [expr {$cy + $side * 7.6}] \
                    [expr {[stripe_x $cx $s1] + 0.115}] [expr {$cy + $side * 8.0}]
                rect m1 [expr {$xg - 0.23}] [expr {$cy + $side * 7.6}] \
                    [expr {$xg + 0.23}] [expr {$cy + $side * 8.435}]
            }
        }
        set ring [expr {$nf1 * $p1 / 2 + 0.145 + 0.51}]
        rect li [expr {$cx - $ring}] [expr {$cy - 8.0}] \
            [expr {[stripe_x $cx 0] + 0.085}] [expr {$cy + 8.0}]
        rect li [expr {[stripe_x $cx $nf1] - 0.085}] [expr {$cy - 8.0}] \
            [expr {$cx + $ring}] [expr {$cy + 8.0}]

        # source and drain straps
        set xa [expr {[stripe_x $cx 0] - 0.2}]
        set xb [expr {[stripe_x $cx $nf1] + 0.2}]
        foreach strap $s_straps {
            lassign $strap ya yb
            rect m2 $xa [expr {$cy + $ya}] $xb [expr {$cy + $yb}]
        }
        foreach strap $d_straps {
            lassign $strap ya yb
            rect m2 $xa [expr {$cy + $ya}] $xb [expr {$cy + $yb}]
        }
        for {set j 0} {$j <= $nf1} {incr j} {
            set xs [stripe_x $cx $j]
            set is_source [expr {$j == 0 || $j == $nf1 || $j % 2 == 1}]
            set straps [expr {$is_source ? $s_straps : $d_straps}]
            foreach strap $straps {
                lassign $strap ya yb
                stripe_via $xs [expr {$cy + $ya + 0.1}] [expr {$cy + $yb - 0.1}]
            }
        }

        # vertical S and D1 stripes on metal 3
        for {set k 0} {$k < 8} {incr k} {
            set mx [expr {$cx + ($k - 3.5) * $stripe_pitch}]
            set straps [expr {$k % 2 == 0 ? $s_straps : $d_straps}]
            foreach strap $straps {
                lassign $strap ya yb
                via23 [expr {$mx - $stripe_half + 0.1}] [expr {$cy + $ya + 0.1}] \
                    [expr {$mx + $stripe_half - 0.1}] [expr {$cy + $yb - 0.1}]
            }
        }
    }

    # gate bands between rows, on metal 1 and metal 2
    set xa [expr {[gate_x $cx 1] - 0.23}]
    set xb [expr {[gate_x $cx [expr {$nf1 - 2}]] + 0.23}]
    for {set r -1} {$r < $row_count} {incr r} {
        lassign [gate_band $r] ya yb
        rect m1 $xa $ya $xb $yb
        via12 [expr {$xa + 0.05}] [expr {$ya + 0.03}] [expr {$xb - 0.05}] [expr {$yb - 0.03}]
    }

    # S stripes run down to the S bus, D1 stripes up to the D1 bus
    for {set k 0} {$k < 8} {incr k} {
        set mx [expr {$cx + ($k - 3.5) * $stripe_pitch}]
        set xa [expr {$mx - $stripe_half}]
        set xb [expr {$mx + $stripe_half}]
        if {$k % 2 == 0} {
            rect m3 $xa $s_bus_lo $xb [expr {$row_top + 8.0}]
            via34 [expr {$xa + 0.1}] [expr {$s_bus_lo + 0.1}] [expr {$xb - 0.1}] [expr {$s_bus_hi - 0.1}]
        } else {
            rect m3 $xa [expr {$y_row0 - 8.0}] $xb [expr {$row_top + 13.5}]
            via34 [expr {$xa + 0.1}] [expr {$row_top + 10.6}] [expr {$xb - 0.1}] [expr {$row_top + 13.4}]
        }
    }
}

# Gate feed. IN lands on metal 5 beside the S trunk at the middle of the
# array, spreads on a metal 4 band to three metal 3 lines, and the lines
# reach every gate band.
set in_pitch 58.5
set in_half 3.0
set band_half 61.5
set feed_half 10.0
set pad_inner 3.0
set pad_outer 23.0
set in_x [list [expr {$x0 - $in_pitch}] $x0 [expr {$x0 + $in_pitch}]]
for {set r -1} {$r < $row_count} {incr r} {
    lassign [gate_band $r] ya yb
    rect m2 [expr {$x0 - $band_half}] $ya [expr {$x0 + $band_half}] $yb
    foreach ix $in_x {
        via23 [expr {$ix - $in_half + 0.1}] [expr {$ya + 0.05}] [expr {$ix + $in_half - 0.1}] [expr {$yb - 0.05}]
    }
}
set ya [expr {$y_mid - $feed_half}]
set yb [expr {$y_mid + $feed_half}]
foreach ix $in_x {
    rect m3 [expr {$ix - $in_half}] [expr {$y_row0 - $band_outer}] [expr {$ix + $in_half}] [expr {$row_top + $band_outer}]
    via34 [expr {$ix - $in_half + 0.1}] [expr {$ya + 0.1}] [expr {$ix + $in_half - 0.1}] [expr {$yb - 0.1}]
}
rect m4 [expr {$x0 - $in_pitch - $in_half}] $ya [expr {$x0 + $in_pitch + $in_half}] $yb
via45 [expr {$x0 - $pad_outer + 0.2}] [expr {$ya + 0.2}] [expr {$x0 - $pad_inner - 0.2}] [expr {$yb - 0.2}]
pin IN m5 [expr {$x0 - $pad_outer}] $ya [expr {$x0 - $pad_inner}] $yb

# S and D1 buses
rect m4 [expr {$x0 - $s_bus_half}] $s_bus_lo [expr {$x0 + $s_bus_half}] $s_bus_hi
pin S m4 [expr {$x0 - $s_bus_half}] $s_bus_lo [expr {$x0 - $s_bus_half + 3}] $s_bus_hi
rect m4 [expr {$x0 - 56}] [expr {$row_top + 10.5}] [expr {$x0 + 56}] [expr {$row_top + 13.5}]
pin D1 m4 [expr {$x0 - 56}] [expr {$row_top + 10.5}] [expr {$x0 - 53}] [expr {$row_top + 13.5}]

# M1 reaches R_G only through this bridge, at the strap's middle
set bridge_half 10.0
set bridge_lo 26.0
rect m4 [expr {$x0 - $bridge_half}] $bridge_lo [expr {$x0 + $bridge_half}] $s_bus_hi

# ---------------------------------------------------------------------------
# R_G: 33 units in parallel, S strap above and CAP strap below
# ---------------------------------------------------------------------------
set nrg 33
set rg_half [expr {($nrg * $unit_pitch - 0.21) / 2}]
place res_generic_po rg $x0 $y_rg w 7 l 22.7 nx $nrg guard 0

# Straps are stacked metal 2 to 5 over the heads and half the body, with
# metal 1 joining the heads. The gap between them is metal 5 spacing.
set strap_inner 1.0
set strap_outer 13.45
set head_inner 11.405
foreach side {1 -1} {
    set yi [expr {$y_rg + $side * $strap_inner}]
    set yo [expr {$y_rg + $side * $strap_outer}]
    set hi [expr {$y_rg + $side * $head_inner}]
    set xa [expr {$x0 - $rg_half}]
    set xb [expr {$x0 + $rg_half}]
    rect m1 $xa $hi $xb $yo
    foreach layer {m2 m3 m4 m5} { rect $layer $xa $yi $xb $yo }
    via12 [expr {$xa + 0.1}] [expr {$hi + $side * 0.1}] [expr {$xb - 0.1}] [expr {$yo - $side * 0.1}]
    via23 [expr {$xa + 0.1}] [expr {$yi + $side * 0.1}] [expr {$xb - 0.1}] [expr {$yo - $side * 0.1}]
    via34 [expr {$xa + 0.1}] [expr {$yi + $side * 0.1}] [expr {$xb - 0.1}] [expr {$yo - $side * 0.1}]
    via45 [expr {$xa + 0.2}] [expr {$yi + $side * 0.2}] [expr {$xb - 0.2}] [expr {$yo - $side * 0.2}]
}
pin CAP m5 [expr {$x0 - 10}] [expr {$y_rg - $strap_outer}] [expr {$x0 + 10}] [expr {$y_rg - $strap_outer + 2}]

# ---------------------------------------------------------------------------
# R_F (32 units) and R_B (8 units) interleaved in one row, plain poly dummies
# ---------------------------------------------------------------------------
set nrf 40
place res_generic_po rf $x0 $y_rf w 7 l 22.7 nx $nrf guard 0
proc unit_x {u} { return [expr {$::x0 + ($u - ($::nrf - 1) / 2.0) * $::unit_pitch}] }

# Plain poly dummies sit at the poly resistor spacing (poly.9), not the
# units' own 0.21 um.
foreach {u shift} [list -1 -0.27 $nrf 0.27] {
    set xu [expr {[unit_x $u] + $shift}]
    rect poly [expr {$xu - 3.5}] [expr {$y_rf - 13.5}] [expr {$xu + 3.5}] [expr {$y_rf + 13.5}]
}

# Every fifth unit belongs to R_B, so both strings share one centroid
set f_units {}
set b_units {}
for {set u 0} {$u < $nrf} {incr u} {
    if {$u % 5 == 2} { lappend b_units $u } else { lappend f_units $u }
}

# Link metal. A head's metal 1 reaches head_half either side of its unit
# and runs from head_inner to head_outer off the row's middle. R_F's links
# are metal 2 and 3 plates over both heads and f_body of the bodies. Where a
# link passes an R_B unit it keeps to a neck over that unit's body,
# neck_clear short of its head. R_B's links are metal 4 plates from the
# heads to b_inner off the middle, reached through a stack on every R_B head.
# The insets keep wide metal spacing between neighbouring heads.
set head_half 3.48
set head_outer 13.45
set f_body 5.0
set neck_clear 0.5
set b_inner 1.0
set inset2 0.05
set inset3 0.1
set via_edge 0.1

proc row_y {side d} { return [expr {$::y_rf + $side * $d}] }

# via 1 over one head
proc head_cuts {u side} {
    set xu [unit_x $u]
    set c [expr {$::head_half - $::via_edge}]
    via12 [expr {$xu - $c}] [row_y $side [expr {$::head_inner + $::via_edge}]] \
        [expr {$xu + $c}] [row_y $side [expr {$::head_outer - $::via_edge}]]
}

# pad over one head, stacked from metal 2 up to metal 3 or 4
proc head_stack {u side top} {
    set xu [unit_x $u]
    set yi [row_y $side $::head_inner]
    set yo [row_y $side $::head_outer]
    set vi [row_y $side [expr {$::head_inner + $::via_edge}]]
    set vo [row_y $side [expr {$::head_outer - $::via_edge}]]
    set c [expr {$::head_half - $::inset3 - $::via_edge}]
    rect m2 [expr {$xu - $::head_half + $::inset2}] $yi [expr {$xu + $::head_half - $::inset2}] $yo
    head_cuts $u $side
    rect m3 [expr {$xu - $::head_half + $::inset3}] $yi [expr {$xu + $::head_half - $::inset3}] $yo
    via23 [expr {$xu - $c}] $vi [expr {$xu + $c}] $vo
    if {$top == 4} {
        rect m4 [expr {$xu - $::head_half + $::inset3}] $yi [expr {$xu + $::head_half - $::inset3}] $yo
        via34 [expr {$xu - $c}] $vi [expr {$xu + $c}] $vo
    }
}

# R_F link: a band over the bodies, and the heads joined across their gap
# unless an R_B unit lies between them
proc f_link {ua ub side} {
    set h $::head_half
    set xa [unit_x $ua]
    set xb [unit_x $ub]
    set yb [row_y $side [expr {$::head_inner - $::f_body}]]
    set yn [row_y $side [expr {$::head_inner - $::neck_clear}]]
    set yo [row_y $side $::head_outer]
    if {$ub == $ua + 1} {
        set heads [list [list $xa $xb]]
    } else {
        set heads [list [list $xa $xa] [list $xb $xb]]
    }
    foreach layer {m2 m3} inset [list $::inset2 $::inset3] {
        rect $layer [expr {$xa - $h + $inset}] $yb [expr {$xb + $h - $inset}] $yn
        foreach span $heads {
            lassign $span x1 x2
            rect $layer [expr {$x1 - $h + $inset}] $yn [expr {$x2 + $h - $inset}] $yo
        }
    }
    head_cuts $ua $side
    head_cuts $ub $side

    set c [expr {$h - $::inset3 - $::via_edge}]
    via23 [expr {$xa - $c}] [row_y $side [expr {$::head_inner - $::f_body + $::via_edge}]] \
        [expr {$xb + $c}] [row_y $side [expr {$::head_inner - $::neck_clear - $::via_edge}]]
    foreach span $heads {
        lassign $span x1 x2
        via23 [expr {$x1 - $c}] [row_y $side [expr {$::head_inner - $::neck_clear + $::via_edge}]] \
            [expr {$x2 + $c}] [row_y $side [expr {$::head_outer - $::via_edge}]]
    }
}

proc b_link {ua ub side} {
    rect m4 [expr {[unit_x $ua] - $::head_half + $::inset3}] [row_y $side $::b_inner] \
        [expr {[unit_x $ub] + $::head_half - $::inset3}] [row_y $side $::head_outer]
}

# Series links alternate between the heads; both ends of each string are
# left on the lower heads.
for {set k 0} {$k < [llength $f_units] - 1} {incr k} {
    f_link [lindex $f_units $k] [lindex $f_units [expr {$k + 1}]] [expr {$k % 2 == 0 ? 1 : -1}]
}
foreach u $b_units {
    head_stack $u 1 4
    head_stack $u -1 4
}
for {set k 0} {$k < [llength $b_units] - 1} {incr k} {
    b_link [lindex $b_units $k] [lindex $b_units [expr {$k + 1}]] [expr {$k % 2 == 0 ? 1 : -1}]
}

# String ends. Both FB ends join on a metal 4 plate under their heads, with
# the pin at R_F's end.
set u_fb_f [lindex $f_units 0]
set u_fb_b [lindex $b_units 0]
set u_s [lindex $f_units end]
set u_b [lindex $b_units end]
head_stack $u_fb_f -1 4
head_stack $u_s -1 4
set fb_lo 181.0
rect m4 [expr {[unit_x $u_fb_f] - $head_half + $inset3}] $fb_lo \
    [expr {[unit_x $u_fb_b] + $head_half - $inset3}] [row_y -1 $head_inner]
pin FB m4 [expr {[unit_x $u_fb_f] - 1.0}] $fb_lo [expr {[unit_x $u_fb_f] + 1.0}] [expr {$fb_lo + 2.0}]

# ---------------------------------------------------------------------------
# Range switch, body switches and driver, wired to vertical metal 3 buses
# ---------------------------------------------------------------------------
set xc 240.0
set bus_x(RANGE) 254.0
set bus_x(RB) 258.0
set bus_x(PW) 262.0
set bus_x(NW) 266.0
set bus_x(VDD) 270.0
set bus_x(VSS) 274.0
set bus_x(B) [unit_x $u_b]
set bus_x(S) [unit_x $u_s]
foreach net [array names bus_x] { set bus_lo($net) 1e9; set bus_hi($net) -1e9 }

# metal 2 wire from x to a bus, with its via
proc to_bus {net x ya yb} {
    set bx $::bus_x($net)
    rect m2 $x $ya [expr {$bx + 1.0}] $yb
    via23 [expr {$bx - 0.9}] [expr {$ya + 0.05}] [expr {$bx + 0.9}] [expr {$yb - 0.05}]
    set ::bus_lo($net) [expr {min($::bus_lo($net), $ya - 0.5)}]
    set ::bus_hi($net) [expr {max($::bus_hi($net), $yb + 0.5)}]
}

# Small device, nf 1: the left terminal equals the body and is tied to the
# guard ring in local interconnect, the ring is contacted at its bottom side.
proc small_mos {type name cx cy w l right gate body} {
    set pmos [string match p* $type]
    set pad [expr {$pmos ? 0.205 : 0.16}]
    set ring [expr {$pmos ? 0.745 : 0.7}]
    place $type $name $cx $cy w $w l $l nf 1
    set dh [expr {($l + 0.29) / 2 + 0.145}]
    set sx [expr {($l + 0.29) / 2}]
    set h [expr {$w / 2.0}]

    # left terminal to ring
    rect li [expr {$cx - $dh - 0.51}] [expr {$cy - $h}] [expr {$cx - $sx + 0.085}] [expr {$cy + $h}]

    # right terminal
    set xs [expr {$cx + $sx}]
    stripe_via $xs [expr {$cy - 0.17}] [expr {$cy + 0.17}]
    to_bus $right [expr {$xs - 0.18}] [expr {$cy - 0.22}] [expr {$cy + 0.22}]

    # gate, top pad
    set ya [expr {$cy + $h + $pad}]
    rect m1 [expr {$cx - 0.2}] $ya [expr {$cx + 0.2}] [expr {$ya + 0.44}]
    via12 [expr {$cx - 0.13}] [expr {$ya + 0.06}] [expr {$cx + 0.13}] [expr {$ya + 0.38}]
    to_bus $gate [expr {$cx - 0.2}] $ya [expr {$ya + 0.44}]

    # unused bottom pad, grown to the minimum metal 1 area
    set yp [expr {$cy - $h - $pad}]
    rect m1 [expr {$cx - 0.25}] [expr {$yp - 0.23}] [expr {$cx + 0.25}] $yp

    # ring, bottom side
    set r1 [expr {$cy - $h - $ring}]
    set r0 [expr {$r1 - 0.17}]
    rect mcon [expr {$cx - 0.3}] $r0 [expr {$cx + 0.3}] $r1
    rect m1 [expr {$cx - 0.36}] [expr {$r0 - 0.06}] [expr {$cx + 0.36}] [expr {$r1 + 0.06}]
    via12 [expr {$cx - 0.2}] [expr {$r0 - 0.045}] [expr {$cx + 0.2}] [expr {$r1 + 0.045}]
    to_bus $body [expr {$cx - 0.36}] [expr {$r0 - 0.15}] [expr {$r1 + 0.15}]
}

# Range switch device, sw_nf fingers of 20 um: even stripes to S, odd ones
# to B. The S and B straps run from sw_near to sw_far off its middle.
set sw_nf 20
set sw_near 1.0
set sw_far 9.5
proc switch_mos {type name cx cy l gate body} {
    set pmos [string match p* $type]
    set pad [expr {$pmos ? 0.205 : 0.16}]
    set nf $::sw_nf
    set w 20.0
    set h 10.0
    # the generator spreads short fingers to fit their staggered gate contacts
    set p [expr {max($l + 0.29, 0.48)}]
    place $type $name $cx $cy w $w l $l nf $nf
    set dh [expr {$nf * $p / 2 + 0.145}]

    # source and B straps
    set near $::sw_near
    set far $::sw_far
    rect m2 [expr {$cx - $dh}] [expr {$cy - $far}] [expr {$cx + $dh}] [expr {$cy - $near}]
    rect m2 [expr {$cx - $dh}] [expr {$cy + $near}] [expr {$cx + $dh}] [expr {$cy + $far}]
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$cx + ($j - $nf / 2.0) * $p}]
        if {$j % 2 == 0} {
            stripe_via $xs [expr {$cy - $far + 0.1}] [expr {$cy - $near - 0.1}]
        } else {
            stripe_via $xs [expr {$cy + $near + 0.1}] [expr {$cy + $far - 0.1}]
        }
    }
    to_bus S [expr {$cx + $dh - 0.5}] [expr {$cy - $far}] [expr {$cy - $near}]
    to_bus B [expr {$cx + $dh - 0.5}] [expr {$cy + $near}] [expr {$cy + $far}]

    # gate bars above and below, joined on the left
    set xg0 [expr {$cx - ($nf - 1) / 2.0 * $p - 0.145}]
    set xg1 [expr {$cx + ($nf - 1) / 2.0 * $p + 0.145}]
    set xj [expr {$cx - $dh - 1.4}]
    foreach side {1 -1} {
        set ya [expr {$cy + $side * ($h + $pad)}]
        set yb [expr {$cy + $side * ($h + $pad + 0.44)}]
        rect m1 $xj $ya $xg1 $yb
    }
    rect m1 $xj [expr {$cy - $h - $pad - 0.44}] [expr {$xj + 0.5}] [expr {$cy + $h + $pad + 0.44}]
    set ya [expr {$cy + $h + $pad}]
    via12 [expr {$xg0 + 0.1}] [expr {$ya + 0.06}] [expr {$xg1 - 0.1}] [expr {$ya + 0.38}]
    to_bus $gate $xg0 $ya [expr {$ya + 0.44}]

    # guard ring, right side
    set rx [expr {$cx + $dh + 0.34}]
    rect mcon $rx [expr {$cy - 0.4}] [expr {$rx + 0.17}] [expr {$cy + 0.4}]
    rect m1 [expr {$rx - 0.1}] [expr {$cy - 0.5}] [expr {$rx + 0.27}] [expr {$cy + 0.5}]
    via12 [expr {$rx - 0.045}] [expr {$cy - 0.3}] [expr {$rx + 0.215}] [expr {$cy + 0.3}]
    to_bus $body [expr {$rx - 0.1}] [expr {$cy - 0.4}] [expr {$cy + 0.4}]
}

switch_mos pfet_01v8_lvt sp $xc 163.0 0.35 RANGE NW
switch_mos nfet_01v8_lvt sn $xc 130.0 0.15 RB PW
small_mos nfet_01v8_lvt bn1 $xc 114.5 2 0.15 S RB PW
small_mos pfet_01v8_lvt bp1 $xc 101.0 4 4 S RANGE NW
small_mos pfet_01v8 bp2 $xc 93.0 4 0.15 NW RB VDD
small_mos pfet_01v8 dp $xc 86.0 2 0.15 RB RANGE VDD
small_mos nfet_01v8 dn $xc 80.0 1 0.15 RB RANGE VSS
small_mos nfet_01v8 bn2 $xc 75.0 2 0.15 PW RANGE VSS

# Isolated p-well of SN and BN1: deep n-well inside an n-well ring tied to VDD
set dx1 [expr {$xc - 8.155}]
set dx2 [expr {$xc + 8.155}]
set dy1 109.93
set dy2 143.57
rect dnwell $dx1 $dy1 $dx2 $dy2
rect nwell [expr {$dx1 - 0.6}] [expr {$dy1 - 0.6}] [expr {$dx2 + 0.6}] [expr {$dy1 + 1.2}]
rect nwell [expr {$dx1 - 0.6}] [expr {$dy2 - 1.2}] [expr {$dx2 + 0.6}] [expr {$dy2 + 0.6}]
rect nwell [expr {$dx1 - 0.6}] [expr {$dy1 - 0.6}] [expr {$dx1 + 1.2}] [expr {$dy2 + 0.6}]
rect nwell [expr {$dx2 - 1.2}] [expr {$dy1 - 0.6}] [expr {$dx2 + 0.6}] [expr {$dy2 + 0.6}]
rect nsd [expr {$xc - 5}] 109.6 [expr {$xc + 5}] 110.9
rect nsc [expr {$xc - 4.5}] 110.165 [expr {$xc + 4.5}] 110.335
rect li [expr {$xc - 4.6}] 110.165 [expr {$xc + 4.6}] 110.335
rect mcon [expr {$xc - 4.5}] 110.165 [expr {$xc + 4.5}] 110.335
rect m1 [expr {$xc - 4.6}] 110.0 [expr {$xc + 4.6}] 110.5
via12 [expr {$xc - 4.5}] 110.0 [expr {$xc + 4.5}] 110.5
to_bus VDD [expr {$xc - 4.6}] 109.95 110.55

# Driver and switch buses, ports at their lower ends
foreach net {RANGE RB PW NW VDD VSS} {
    set bx $bus_x($net)
    set lo [expr {$net in {RANGE VDD VSS} ? 29.0 : $bus_lo($net)}]
    rect m3 [expr {$bx - 1.0}] $lo [expr {$bx + 1.0}] $bus_hi($net)
    if {$lo == 29.0} { pin $net m3 [expr {$bx - 1.0}] 29.0 [expr {$bx + 1.0}] 31.0 }
}

# B and S columns on metal 3 and 4, under R_B's and R_F's last units, from
# below their lowest taps
set b_col_lo 130.0
set s_col_lo 100.0
foreach net {B S} lo [list $b_col_lo $s_col_lo] {
    if {$lo > $bus_lo($net)} { error "the $net column starts above its lowest tap" }
    set x1 [expr {$bus_x($net) - $head_half + $inset3}]
    set x2 [expr {$bus_x($net) + $head_half - $inset3}]
    rect m3 $x1 $lo $x2 [row_y -1 $head_inner]
    rect m4 $x1 $lo $x2 [row_y -1 $head_inner]
    via34 [expr {$x1 + $via_edge}] [expr {$lo + $via_edge}] \
        [expr {$x2 - $via_edge}] [row_y -1 [expr {$head_outer + $via_edge}]]
}

# S trunk on metal 5, from the S column to the middle of R_G's S strap. Its
# drop narrows beside the IN pad to keep metal 5 spacing.
set trunk_lo 160.0
set trunk_hi 186.5
set drop_half 10.0
set in_clear 1.6
set xs1 [expr {$bus_x(S) - $head_half + $inset3}]
set xs2 [expr {$bus_x(S) + $head_half - $inset3}]
rect m5 [expr {$x0 - $drop_half}] $trunk_lo $xs2 $trunk_hi
via45 [expr {$xs1 + 0.2}] [expr {$trunk_lo + 0.2}] [expr {$xs2 - 0.2}] [expr {$trunk_hi - 0.2}]
set y_strap [expr {$y_rg + $strap_inner}]
set x_notch [expr {$x0 - $pad_inner + $in_clear}]
rect m5 $x_notch $y_strap [expr {$x0 + $drop_half}] $trunk_lo
rect m5 [expr {$x0 - $drop_half}] $y_strap $x_notch [expr {$y_mid - $feed_half - $in_clear}]
rect m5 [expr {$x0 - $drop_half}] [expr {$y_mid + $feed_half + $in_clear}] $x_notch $trunk_lo

# Write
select top cell
gds write $out/lusir_core.gds
save $out/lusir_core.mag
quit -noprompt
