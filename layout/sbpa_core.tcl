set root [file normalize [file join [file dirname [info script]] ..]]
set out $root/build/layout
file mkdir $out

# sizes
set f [open $root/cir/sizing.spice]
foreach line [split [read $f] \n] {
    if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)} $line -> key value]} {set P($key) $value}
}
close $f

load sbpa_core -silent
units microns
snap internal

# geometry helpers, in um on the 5 nm grid
proc g {v} {expr {round($v * 200) / 200.0}}
proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
set metal {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5}
set cut {1 via1 2 via2 3 via3 4 via4}
proc stack {x y lo hi {hx 0.2} {hy 0.2}} {
    global metal cut
    for {set l $lo} {$l <= $hi} {incr l} {
        set m [expr {$l == 5 ? 0.15 : 0.07}]
        rect [dict get $metal $l] [expr {$x - $hx - $m}] [expr {$y - $hy - $m}] [expr {$x + $hx + $m}] [expr {$y + $hy + $m}]
    }
    for {set l $lo} {$l < $hi} {incr l} {
        rect [dict get $cut $l] [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

# transistor kinds: finger pitch, gate pad offset from the diffusion edge, pads alternating top and bottom
array set kind {
    n18 {gen sky130_fd_pr__nfet_01v8 l 0.15 pitch 0.48 pad 0.16 alt 1}
    n5  {gen sky130_fd_pr__nfet_g5v0d10v5 l 0.5 pitch 0.79 pad 0.16 alt 0}
    p5  {gen sky130_fd_pr__pfet_g5v0d10v5 l 0.5 pitch 0.79 pad 0.205 alt 0}
}

# place a transistor with the lower left of its boundary at x y; returns its half width
proc fet {name type x y w nf {ringmetal 0}} {
    global kind D
    set k $kind($type)
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sky130::[dict get $k gen] $name w $w l [dict get $k l] nf $nf \
        viagl [expr {$ringmetal * 100}] viagr [expr {$ringmetal * 100}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set D($name) [dict merge $k [dict create cx $cx cy $cy w $w nf $nf]]
    select clear
    return [expr {$cx - $x}]
}

# x of strip i (0..nf) and of finger j, relative to the device centre
proc strip {name i} {
    global D
    set d $D($name)
    expr {[dict get $d cx] + ($i - [dict get $d nf] / 2.0) * [dict get $d pitch]}
}
proc finger {name j} {
    global D
    set d $D($name)
    expr {[dict get $d cx] + ($j - ([dict get $d nf] - 1) / 2.0) * [dict get $d pitch]}
}

# m2 strap over the source (even) or drain (odd) strips, between y1 and y2 from the centre
proc strap {name parity y1 y2 {xa {}} {xb {}}} {
    global D
    set d $D($name)
    set cy [dict get $d cy]
    set xs {}
    for {set i $parity} {$i <= [dict get $d nf]} {incr i 2} {lappend xs [strip $name $i]}
    foreach x $xs {
        rect metal1 [expr {$x - 0.145}] [expr {$cy + $y1}] [expr {$x + 0.145}] [expr {$cy + $y2}]
        rect via1 [expr {$x - 0.13}] [expr {$cy + $y1 + 0.06}] [expr {$x + 0.13}] [expr {$cy + $y2 - 0.06}]
    }
    if {$xa eq {}} {set xa [expr {[lindex $xs 0] - 0.2}]}
    if {$xb eq {}} {set xb [expr {[lindex $xs end] + 0.2}]}
    rect metal2 $xa [expr {$cy + $y1}] $xb [expr {$cy + $y2}]
}

# m1 bar over the gate pads on one side (1 top, -1 bottom), reaching xg; a via stack to m3 at xg;
# returns the stack's y
proc gatebar {name side xg} {
    global D
    set d $D($name)
    set nf [dict get $d nf]
    set e [expr {[dict get $d w] / 2.0 + [dict get $d pad]}]
    set xs [list $xg]
    for {set j 0} {$j < $nf} {incr j} {
        if {[dict get $d alt] && $nf > 1 && ($j % 2 == 0) == ($side > 0)} continue
        lappend xs [finger $name $j]
    }
    set xs [lsort -real $xs]
    set cy [dict get $d cy]
    set ya [expr {$cy + $side * $e}]
    set yb [expr {$cy + $side * ($e + 0.23)}]
    rect metal1 [expr {[lindex $xs 0] - 0.27}] [expr {min($ya, $yb)}] [expr {[lindex $xs end] + 0.27}] [expr {max($ya, $yb)}]
    set ys [expr {$cy + $side * ($e + 0.27)}]
    stack $xg $ys 1 3
    return $ys
}

# channels of m4 tracks, one per net ("-" a gap); m3 drops from devices land on them through via3
proc channel {name y0 tracks} {
    global T
    set y $y0
    foreach {net width} $tracks {
        if {$net ne "-"} {set T($name,$net) [list [expr {$y + $width / 2.0}] $width]}
        set y [expr {$y + $width + 0.6}]
    }
    return $y
}
proc reach {ch net x} {
    global X
    if {![info exists X($ch,$net)]} {set X($ch,$net) [list $x $x]}
    lassign $X($ch,$net) a b
    set X($ch,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
proc drop {ch net x y lo {hx 0.2}} {
    global T
    lassign $T($ch,$net) yc width
    if {$lo < 3} {stack $x $y $lo 3 $hx [expr {$hx > 0.3 ? 0.6 : 0.2}]}
    rect metal3 [expr {$x - $hx - 0.07}] [expr {min($y, $yc)}] [expr {$x + $hx + 0.07}] [expr {max($y, $yc)}]
    stack $x $yc 3 4 $hx [expr {min($width / 2.0 - 0.07, 1.0)}]
    reach $ch $net $x
}
proc spine {net x chs {hx 0.3}} {
    global T
    set ys {}
    foreach ch $chs {
        lappend ys [lindex $T($ch,$net) 0]
        stack $x [lindex $T($ch,$net) 0] 3 4 $hx [expr {min([lindex $T($ch,$net) 1] / 2.0 - 0.07, 1.0)}]
        reach $ch $net $x
    }
    rect metal3 [expr {$x - $hx - 0.07}] [tcl::mathfunc::min {*}$ys] [expr {$x + $hx + 0.07}] [tcl::mathfunc::max {*}$ys]
}
# m5 straight over the rows between a net's tracks in two channels
proc riser {net x chs {hx 0.8}} {
    global T
    set ys {}
    foreach ch $chs {
        lassign $T($ch,$net) yc width
        lappend ys $yc
        stack $x $yc 4 5 $hx [expr {min($width / 2.0 - 0.15, 0.8)}]
        reach $ch $net $x
    }
    rect metal5 [expr {$x - $hx - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + $hx + 0.15}] [tcl::mathfunc::max {*}$ys]
}
proc tracks {} {
    global T X
    foreach key [array names X] {
        lassign [split $key ,] ch net
        lassign $T($key) yc width
        lassign $X($key) a b
        rect metal4 [expr {$a - 1.0}] [expr {$yc - $width / 2.0}] [expr {$b + 1.0}] [expr {$yc + $width / 2.0}]
    }
}
proc pin {ch net} {
    global T X
    lassign $T($ch,$net) yc width
    lassign $X($ch,$net) a b
    box values [g [expr {($a + $b) / 2.0}]]um [g [expr {$yc - $width / 2.0}]]um \
        [g [expr {($a + $b) / 2.0}]]um [g [expr {$yc + $width / 2.0}]]um
    label $net FreeSans 0.5 0 0 0 c metal4
    port make
}

# via from a ring side's m1 to the source strap below the centre
proc ringvia {x cy h} {
    rect metal1 [expr {$x - 0.145}] [expr {$cy - $h + 0.1}] [expr {$x + 0.145}] [expr {$cy - 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$cy - $h + 0.16}] [expr {$x + 0.13}] [expr {$cy - 0.21}]
}

# a drop's x near want within lo..hi, clear of the m3 drops already taken from the other side of a channel
proc clear {want lo hi taken {half 0.52}} {
    for {set i 0} {$i <= 400} {incr i} {
        foreach x [list [expr {$want + $i * 0.05}] [expr {$want - $i * 0.05}]] {
            if {$x < $lo || $x > $hi} continue
            set ok 1
            foreach t $taken {
                if {abs($x - $t) < $half + 0.52 + 0.35} {set ok 0; break}
            }
            if {$ok} {return $x}
        }
    }
    error "no clear drop near $want"
}

# units per side: fingers per generator cell, an even count of them a side (mirror-symmetric rows)
proc units {nf want} {
    for {set u $want} {$u >= 1} {incr u -1} {
        if {$nf % $u == 0 && ($nf / $u) % 2 == 0} {return $u}
    }
    error "no even split of $nf fingers"
}
# side of unit i of 2k in a mirror-symmetric ABAB..BABA row
proc side {i k} {
    if {$i >= $k} {set i [expr {2 * $k - 1 - $i}]}
    expr {$i % 2 == 0 ? "p" : "n"}
}

# output stage arrays
set wf1 [expr {$P(w1) / $P(nf1)}]
set wf2 [expr {$P(w2) / $P(nf2)}]
set nfr $P(nfr)
if {abs($P(w1r) / $nfr - $wf1) > 0.005 || abs($P(w2r) / $nfr - $wf2) > 0.005 || $nfr < 2} {
    error "replica fingers must be two or more, each as wide as M1's and M2's"
}
set u1 [units $P(nf1) 8]
set u2 [units $P(nf2) 8]
set k1 [expr {$P(nf1) / $u1}]
set k2 [expr {$P(nf2) / $u2}]
set dummy 2

# rows centred on x = 0; widths of the generator boundaries
set row1 [expr {(2 * $k1 * $u1 + $nfr + 2 * $dummy) * 0.48 + (2 * $k1 + 3) * 1.14}]
set row2 [expr {(2 * $k2 * $u2 + $nfr + 2 * $dummy) * 0.79 + (2 * $k2 + 3) * 1.94}]
if {$row2 < $row1 + 8} {error "M2 row must overhang M1 row for its dummies' drops"}

set yb 0.0
set ym1 [channel bottom $yb {g1n 2.0 g1p 2.0 - 1.5 vb1 0.6 vss 12.0}]
set hm1 [expr {$wf1 + 1.57}]
set yx [expr {$ym1 + $hm1 + 1.0}]
set ym2 [channel middle $yx {xr 0.6 xn 4.0 xp 4.0}]
set ym2 [expr {$ym2 + 0.4}]
set hm2 [expr {$wf2 + 1.93}]
set yt [expr {$ym2 + $hm2 + 1.0}]
set ytop [channel top $yt {iref_core 0.6 vg2c 0.6 vss 1.0 g2p 2.0 g2n 2.0 - 8.0 dn 8.0 dp 8.0}]

# x of M1 drops rising into the middle channel and falling into the bottom one
set m1_up {}
set m1_down {}

# M1 row: p and n units mirror-symmetric, the replica M1r's fingers at the centre, dummies at the ends
set x [expr {-$row1 / 2.0}]
set cells [list dummy]
for {set i 0} {$i < 2 * $k1} {incr i} {
    if {$i == $k1} {lappend cells r}
    lappend cells [side $i $k1]
}
lappend cells dummy
set n 0
foreach c $cells {
    set name m1_[incr n]
    switch $c {
        dummy {set nf $dummy}
        r {set nf $nfr}
        default {set nf $u1}
    }
    set hw [fet $name n18 $x $ym1 $wf1 $nf 1]
    set cx [dict get $D($name) cx]
    set cy [dict get $D($name) cy]
    set x [expr {$x + 2 * $hw}]
    set h [expr {$wf1 / 2.0}]
    # source strap, continuous along the row with the ring sides
    strap $name 0 [expr {-$h + 0.1}] -0.15 [expr {$cx - $hw - 0.15}] [expr {$cx + $hw + 0.15}]
    foreach xr [list [expr {$cx - $hw}] [expr {$cx + $hw}]] {ringvia $xr $cy $h}
    set xg [expr {$cx - 0.48 * $nf / 4.0}]
    set xd [expr {$cx + 0.48 * $nf / 4.0}]
    set yt1 [gatebar $name 1 $xg]
    set yb1 [gatebar $name -1 $xg]
    rect metal3 [expr {$xg - 0.27}] $yb1 [expr {$xg + 0.27}] $yt1
    switch $c {
        dummy {
            strap $name 1 [expr {-$h + 0.1}] -0.15
            drop bottom vss $xg $yb1 3
        }
        r {
            strap $name 1 0.15 [expr {$h - 0.15}]
            drop middle xr $xd [expr {$cy + $h / 2.0}] 2
            set m1r_drop $xd
            drop bottom vb1 $xg $yb1 3
            lappend m1_down $xg
        }
        default {
            strap $name 1 0.15 [expr {$h - 0.15}]
            drop middle x$c $xd [expr {$cy + $h / 2.0}] 2 0.45
            lappend m1_up $xd
            drop bottom vss $xd [expr {$cy - $h / 2.0}] 2 0.45
            drop bottom g1$c $xg $yb1 3
            lappend m1_down $xg
        }
    }
}

# M2 row: the same order, the replica M2r at the centre
set x [expr {-$row2 / 2.0}]
set n 0
foreach c $cells {
    set name m2_[incr n]
    switch $c {
        dummy {set nf $dummy}
        r {set nf $nfr}
        default {set nf $u2}
    }
    set hw [fet $name n5 $x $ym2 $wf2 $nf [expr {$c eq "dummy"}]]
    set cx [dict get $D($name) cx]
    set cy [dict get $D($name) cy]
    # separate guard rings: a shared one leaves the tip implants of neighbours 0.54 um apart (hvntm.2)
    set x [expr {$x + 2 * $hw + 0.6}]
    set h [expr {$wf2 / 2.0}]
    set xg [expr {$cx - 0.79 * $nf / 4.0}]
    set xd [expr {$cx + 0.79 * $nf / 4.0}]
    set yg [gatebar $name 1 $xg]
    switch $c {
        dummy {
            strap $name 0 [expr {-$h + 0.1}] -0.15 [expr {$cx - $hw - 0.15}] [expr {$cx + $hw + 0.15}]
            strap $name 1 [expr {-$h + 0.1}] -0.15 [expr {$cx - $hw - 0.15}] [expr {$cx + $hw + 0.15}]
            foreach xr [list [expr {$cx - $hw}] [expr {$cx + $hw}]] {ringvia $xr $cy $h}
            rect metal3 [expr {$xg - 0.27}] [expr {$cy - $h / 2.0}] [expr {$xg + 0.27}] $yg
            drop bottom vss $xg [expr {$cy - $h / 2.0}] 2
        }
        r {
            strap $name 1 0.15 [expr {$h - 0.15}]
            drop top vg2c $xg $yg 3
            drop top iref_core $xd [expr {$cy + $h / 2.0}] 2
            # lands on M1r's drop, the same net
            set xs $m1r_drop
            strap $name 0 [expr {-$h + 0.1}] -0.15 [expr {min($xs - 0.3, [strip $name 0] - 0.2)}] [expr {max($xs + 0.3, [strip $name $nf] + 0.2)}]
            drop middle xr $xs [expr {$cy - $h / 2.0}] 2
        }
        default {
            strap $name 0 [expr {-$h + 0.1}] -0.15
            strap $name 1 0.15 [expr {$h - 0.15}]
            drop top g2$c $xg $yg 3
            drop top d$c $xd [expr {$cy + $h / 2.0}] 2 0.45
            set xs [clear $xd [expr {$cx - $hw + 0.5}] [expr {$cx + $hw - 0.5}] $m1_up]
            drop middle x$c $xs [expr {$cy - $h / 2.0}] 2 0.45
        }
    }
}

# Cb and Cc units under the M1 row
proc height {tracks} {
    set y 0.0
    foreach {net width} $tracks {set y [expr {$y + $width + 0.6}]}
    return $y
}
proc cap {name x y w} {
    global D
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set D($name) [dict create cx [expr {($x1 + $x2) / 2.0}] cy [expr {($y1 + $y2) / 2.0}] w $w]
    select clear
    return [expr {$x2 - $x1}]
}
# bottom plate (m3) up or down to a channel; top plate (m4) down, through an m3 island clear of the plate
proc capbottom {name ch net x side} {
    global D
    set d $D($name)
    set e [expr {[dict get $d w] / 2.0 + 0.2}]
    drop $ch $net $x [expr {[dict get $d cy] + $side * ($e - 0.5)}] 3 0.93
}
proc captop {name ch net x} {
    global D
    set d $D($name)
    set cy [dict get $d cy]
    set w [dict get $d w]
    set yi [expr {$cy - $w / 2.0 - 2.3}]
    rect metal4 [expr {$x - 1.0}] $yi [expr {$x + 1.0}] [expr {$cy - $w / 2.0 + 0.5}]
    stack $x $yi 3 4 0.93 0.5
    drop $ch $net $x $yi 3 0.93
}

set wcap [expr {max($P(cb_w), $P(cc_w)) + 3.0}]
set ncap [expr {2 * $P(cb_n) + 2 * $P(cc_n)}]
set ycap [expr {-1.5 - max($P(cb_w), $P(cc_w)) - 0.4}]
set capacitors {}
for {set i 1} {$i <= $P(cb_n)} {incr i} {lappend capacitors cbp$i}
for {set i 1} {$i <= $P(cc_n)} {incr i} {lappend capacitors ccp$i}
for {set i 1} {$i <= $P(cc_n)} {incr i} {lappend capacitors ccn$i}
for {set i 1} {$i <= $P(cb_n)} {incr i} {lappend capacitors cbn$i}
set caps_tracks {vss 2.0 g2n 2.0 g2p 2.0 on 2.0 op 2.0}
set yc [expr {$ycap - 4.0 - [height $caps_tracks]}]
channel caps $yc $caps_tracks
set x [expr {-$ncap * $wcap / 2.0}]
foreach c $capacitors {
    set cw [expr {[string match cb* $c] ? $P(cb_w) : $P(cc_w)}]
    cap $c [expr {$x + ($wcap - $cw - 1.86) / 2.0}] [expr {$ycap + max($P(cb_w), $P(cc_w)) - $cw}] $cw
    set cx [dict get $D($c) cx]
    set sd [string index $c 2]
    if {[string match cb* $c]} {
        capbottom $c caps vss [expr {$cx - 8.0}] -1
        captop $c caps g2$sd [expr {$cx + 6.0}]
    } else {
        # Cc's bottom plate is M1's gate, straight up into the channel above, clear of M1's drops
        capbottom $c bottom g1$sd [clear $cx [expr {$cx - 12.0}] [expr {$cx + 12.0}] $m1_down 1.0] 1
        captop $c caps o$sd [expr {$cx + 6.0}]
    }
    set x [expr {$x + $wcap}]
}

# Cb's plates straight to M2's gates and to M1's ground, over the rows, in the middle of each side's units
foreach sd {p n} sign {-1 1} {
    set xc [expr {$sign * ($P(cc_n) + $P(cb_n) / 2.0) * $wcap}]
    riser g2$sd $xc {caps top}
    riser vss [expr {$xc + 4.0}] {caps bottom}
    riser vss [expr {$xc - 4.0}] {caps bottom}
}

# switches, replica and charge chains, resistors: one row between two channels
# a transistor with its drain, gate and source dropped to the channel above, a pfet's well ring to the one below
proc small {name type x y w nf d gate src} {
    global D
    set pf [string match p* $type]
    set hw [fet $name $type $x $y [expr {double($w) / $nf}] $nf $pf]
    set dd $D($name)
    set cx [dict get $dd cx]
    set cy [dict get $dd cy]
    set h [expr {[dict get $dd w] / 2.0}]
    set span [expr {$nf * [dict get $dd pitch]}]
    set off [expr {max(0.9, $span / 2.0 + 0.3)}]
    set xs [expr {$cx - $off}]
    set xd [expr {$cx + $off}]
    strap $name 0 [expr {-$h + 0.15}] -0.15 [expr {$xs - 0.3}] {}
    strap $name 1 0.15 [expr {$h - 0.15}] {} [expr {$xd + 0.3}]
    drop above $src $xs [expr {$cy - $h / 2.0}] 2
    drop above $d $xd [expr {$cy + $h / 2.0}] 2
    set yt [gatebar $name 1 $cx]
    if {[dict get $dd alt] && $nf > 1} {
        set yb [gatebar $name -1 $cx]
        rect metal3 [expr {$cx - 0.27}] $yb [expr {$cx + 0.27}] $yt
    }
    drop above $gate $cx $yt 3
    if {$pf} {
        set xr [expr {$cx - $hw}]
        set yr [expr {$cy - $h - 0.55}]
        rect metal1 [expr {$xr - 0.145}] [expr {$yr - 0.3}] [expr {$xr + 0.145}] [expr {$yr + 0.3}]
        drop below vdd $xr $yr 1
    }
    return [expr {2 * $hw}]
}
# a resistor unit: its top terminal to the channel above, its bottom one to the channel below
proc res {name width x y l top bottom} {
    global D
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_$width $name l $l
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    drop above $top $cx [expr {$cy + $l / 2.0 + 1.0}] 1
    drop below $bottom $cx [expr {$cy - $l / 2.0 - 1.0}] 1
    return [expr {$x2 - $x1}]
}

set above_tracks {vdd 1.0 vss 1.0 g2p 1.0 g2n 1.0 en_hv_b 0.8 en_hv 0.8 fc_hv 0.8 fc_hv_b 0.8 nbp 0.6 nbn 0.6
    vg2f 0.8 nct 0.8 nctf 0.8 vgr 0.8 vgrf 0.8 sv 0.6 svf 0.6 iref_core 0.6 vbf 0.6 nsf 0.6 vb1 0.6}
set below_tracks {vdd 1.0 dp 0.8 - 1.0 dn 0.8 - 1.0 g2p 0.8 - 1.0 g2n 0.8 - 1.0 g1p 0.8 - 1.0 g1n 0.8 vss 1.0
    vg2c 0.8 vg2f 0.8 vbf 0.6}
set hrow [expr {max($P(w2v) / 2.0, $P(rb_l)) + 8.0}]
set yd [expr {$yc - 2.0 - [height $above_tracks]}]
channel above $yd $above_tracks
set yrow [expr {$yd - 2.0 - $hrow}]
set ye [expr {$yrow - 2.0 - [height $below_tracks]}]
channel below $ye $below_tracks

# row entries: fets (type w nf drain gate source) and resistors (width l top bottom); each side's at its own end,
# the n side mirrored, the shared chains between; dummies at the ends of each matched resistor group
foreach sd {p n} {
    set side$sd [list [list fet sfp$sd p5 60 6 g2$sd fc_hv_b vg2f] [list fet sfn$sd n5 20 2 g2$sd fc_hv vg2f] \
        [list fet pdg$sd n5 2 1 g2$sd en_hv_b vss] [list fet sb$sd p5 4 1 g2$sd en_hv_b nb$sd] \
        [list res rdum${sd}1 1p41 $P(rg_l) vss vss] [list res rb$sd 1p41 $P(rb_l) nb$sd d$sd] \
        [list res rg$sd 1p41 $P(rg_l) vgr g2$sd] [list res rcs$sd 1p41 $P(rcs_l) vb1 g1$sd] \
        [list res rdum${sd}2 1p41 $P(rg_l) vss vss]]
}
set nfc $P(nfc)
set shared [list [list fet sp p5 100 10 nct en_hv_b vdd] [list fet m2v n5 $P(w2v) 2 vgr vgr sv] \
    [list fet m1v n18 $P(w1v) 2 sv sv vss] [list fet spf p5 [expr {100 * $nfc}] [expr {10 * $nfc}] nctf fc_hv_b vdd] \
    [list fet m2vf n5 $P(w2vf) [expr {2 * $nfc}] vgrf vgrf svf] \
    [list fet m1vf n18 $P(w1vf) [expr {2 * $nfc}] svf svf vss] [list fet msf n5 10 1 vdd iref_core vbf] \
    [list fet msfen n5 4 1 nsf en_hv vss] [list fet pdt n5 2 1 iref_core en_hv_b vss] \
    [list fet pdb n5 2 1 vb1 en_hv_b vss] [list fet pdv n5 2 1 vgr en_hv_b vss] \
    [list res rdum3 5p73 $P(rgc_l) vss vss]]
for {set i 1} {$i <= $P(rbc_n)} {incr i} {lappend shared [list res rbc$i 5p73 $P(rbc_l) nct vg2c]}
for {set i 1} {$i <= $P(rgc_n)} {incr i} {lappend shared [list res rgc$i 5p73 $P(rgc_l) vgr vg2c]}
for {set i 1} {$i <= $P(rbcf_n)} {incr i} {lappend shared [list res rbcf$i 5p73 $P(rbc_l) nctf vg2f]}
for {set i 1} {$i <= $P(rgcf_n)} {incr i} {lappend shared [list res rgcf$i 5p73 $P(rgc_l) vgrf vg2f]}
lappend shared [list res rdum4 5p73 $P(rgc_l) vss vss] [list res rsf 0p69 $P(rsf_l) nsf vbf]

set x -200.0
set ymid [expr {$yrow + $hrow / 2.0}]
foreach entry [concat $sidep $shared [lreverse $siden]] {
    set rest [lassign $entry what]
    if {$what eq "fet"} {
        lassign $rest name type w nf d gate src
        set hh [expr {double($w) / $nf / 2.0 + 1.0}]
        set x [expr {$x + [small $name $type $x [expr {$ymid - $hh}] $w $nf $d $gate $src] + 3.0}]
    } else {
        lassign $rest name width l top bottom
        set x [expr {$x + [res $name $width $x [expr {$ymid - $l / 2.0 - 3.0}] $l $top $bottom] + 1.0}]
    }
}

# spines: nets in more than one channel, joined by m3 beyond the rows' ends
select top cell
lassign [box values] left - right -
select clear
set xl [expr {$left - 3.0}]
set xr [expr {$right + 3.0}]
foreach {net side hx chs} {
    vss l 1.0 {top bottom caps above below}  vss r 1.0 {top bottom caps above below}  dp l 0.3 {top below}  dn r 0.3 {top below}
    vdd l 0.5 {above below}  vdd r 0.5 {above below}  g2p l 0.7 {top caps above below}  g2n r 0.7 {top caps above below}
    g1p l 0.3 {bottom below}  g1n r 0.3 {bottom below}  vdd l 0.5 {above below}  vdd r 0.5 {above below}
    vb1 l 0.3 {bottom above}  iref_core r 0.3 {top above}
    vg2f l 0.3 {above below}  vg2c r 0.3 {top below}  vbf r 0.3 {above below}
} {
    if {$side eq "l"} {
        set xl [expr {$xl - $hx - 1.0}]
        spine $net $xl $chs $hx
        set xl [expr {$xl - $hx - 1.0}]
    } else {
        set xr [expr {$xr + $hx + 1.0}]
        spine $net $xr $chs $hx
        set xr [expr {$xr + $hx + 1.0}]
    }
}

tracks
foreach {ch net} {top dp top dn top iref_core bottom vb1 bottom vss caps op caps on above vbf
    above en_hv above en_hv_b above fc_hv above fc_hv_b above vdd} {
    pin $ch $net
}
select top cell
cd $out
save sbpa_core
gds write sbpa_core.gds

# full rules after the GDS: Magic's DRC style leaves its own CIF output style behind
drc style drc(full)
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "drc: [llength $boxes] x $why, first at [lindex $boxes 0] um"
}
quit -noprompt
