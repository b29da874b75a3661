set root [file normalize [file join [file dirname [info script]] ..]]
set out $root/build/layout
file mkdir $out

# sizes
set f [open $root/cir/sizing.spice]
foreach line [split [read $f] \n] {
    if {[regexp {^\.param\s+(.*)$} $line -> rest]} {
        foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*([^\s=]+)} $rest] {set P($key) $value}
    }
}
close $f

# the slices' devices as the schematic sizes them, by instance and key
set f [open $root/cir/sbpa_core.spice]
set text [string map {"\n+" " "} [read $f]]
close $f
foreach line [split $text \n] {
    if {![regexp {^(x\w+)\s+(.*)$} $line -> inst rest]} continue
    set NETS($inst) {}
    foreach word $rest {
        if {[string match sky130_fd_pr__* $word]} {
            set MODEL($inst) $word
            break
        }
        lappend NETS($inst) $word
    }
    foreach {- key value} [regexp -all -inline {(\w+)=(\{\w+\}|[0-9.e+-]+)} $line] {
        if {[regexp {^\{(\w+)\}$} $value -> name]} {set value $P($name)}
        set S($inst,$key) $value
    }
}
proc sch {inst key} {
    global S
    if {![info exists S($inst,$key)]} {error "no $key for $inst in the schematic"}
    return $S($inst,$key)
}

load sbpa_core -silent
units microns
snap internal

# geometry helpers, in um on the 5 nm grid
proc g {v} {expr {round($v * 200) / 200.0}}
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}
set metal {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5}
set cut {1 via1 2 via2 3 via3 4 via4}

# m3 and m5 shapes that cross the rows and channels are claimed by net, so that a short between two
# nets stops the script where it is drawn instead of showing up later in LVS
set claims {}
proc clash {layer x1 y1 x2 y2 net} {
    global claims
    set s [expr {$layer eq "metal5" ? 1.6 : 0.3}]
    foreach c $claims {
        lassign $c l a1 b1 a2 b2 n
        if {$l ne $layer} continue
        set dx [expr {max($a1 - $x2, $x1 - $a2)}]
        set dy [expr {max($b1 - $y2, $y1 - $b2)}]
        # a net's own shapes may touch, but not nearly touch
        if {$n eq $net && $dx <= 0 && $dy <= 0} continue
        set gap [expr {$dx > 0 && $dy > 0 ? hypot($dx, $dy) : max($dx, $dy)}]
        if {$gap < $s - 1e-6} {return $n}
    }
    return {}
}
proc wire {layer x1 y1 x2 y2 net} {
    global claims
    set c [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}] $net]
    set other [clash {*}$c]
    if {$other ne {}} {error "$layer of $net at [lrange $c 1 4] meets $other"}
    lappend claims $c
    rect $layer {*}[lrange $c 1 4]
}
proc stack {x y lo hi {hx 0.2} {hy 0.2} {net {}}} {
    global metal cut
    for {set l $lo} {$l <= $hi} {incr l} {
        set m [expr {$l == 5 ? 0.15 : 0.07}]
        set box [list [expr {$x - $hx - $m}] [expr {$y - $hy - $m}] [expr {$x + $hx + $m}] [expr {$y + $hy + $m}]]
        if {$net ne {} && ($l == 3 || $l == 5)} {
            wire [dict get $metal $l] {*}$box $net
        } else {
            rect [dict get $metal $l] {*}$box
        }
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

# place a generator cell with its lower left near x y; D holds its box, centre and placing point
proc put {name gen params x y} {
    global D
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sky130::$gen $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set D($name) [dict create cx [expr {($x1 + $x2) / 2.0}] cy [expr {($y1 + $y2) / 2.0}] x1 $x1 x2 $x2 \
        y1 $y1 y2 $y2 px [g $x] py [g $y] gen $gen params $params m 0]
}
# a copy of a placed cell, mirrored about x = 0 (the cells are symmetric, so only the place moves)
proc mirror {name of} {
    global D
    set d $D($of)
    put $name [dict get $d gen] [dict get $d params] \
        [expr {[dict get $d px] - [dict get $d x1] - [dict get $d x2]}] [dict get $d py]
    if {abs([dict get $D($name) x2] + [dict get $d x1]) > 0.003} {error "$name does not mirror $of"}
    # MIM cells are not symmetric about their centre, so a mirrored one is also flipped
    if {[string match *cap_mim* [dict get $d gen]]} {
        select cell $name
        sideways
        lassign [box values] x1 - x2 -
        select clear
        if {abs($x1 - [dict get $D($name) x1]) > 0.003 || abs($x2 - [dict get $D($name) x2]) > 0.003} {error "$name moved when flipped"}
    }
    set D($name) [dict merge $d [dict filter $D($name) key cx x1 x2 px py] [dict create m 1]]
}
proc shift {names dx} {
    global D
    set dx [g $dx]
    if {$dx == 0} return
    foreach n $names {
        select cell $n
        if {$dx > 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
        select clear
        foreach key {cx x1 x2 px} {dict set D($n) $key [expr {[dict get $D($n) $key] + $dx}]}
    }
}
proc extent {names} {
    global D
    set a {}
    set b {}
    foreach n $names {lappend a [dict get $D($n) x1]; lappend b [dict get $D($n) x2]}
    list [tcl::mathfunc::min {*}$a] [tcl::mathfunc::max {*}$b]
}

# a transistor with the lower left of its boundary at x y; returns its half width
proc fet {name type x y w nf {ringmetal 0} {split 0}} {
    global kind D
    set k $kind($type)
    set params [list w $w l [dict get $k l] nf $nf viagl [expr {$ringmetal * 100}] viagr [expr {$ringmetal * 100}]]
    # a split fet contacts its sources on m1 in the lower part of each finger and its drains in the upper,
    # under their own straps, so the two sides' m1 never run side by side
    if {$split} {lappend params viasrc -$split viadrn +$split}
    put $name [dict get $k gen] $params $x $y
    set D($name) [dict merge $k $D($name) [dict create w $w nf $nf type $type]]
    return [halfwidth $name]
}
proc halfwidth {name} {
    global D
    expr {[dict get $D($name) cx] - [dict get $D($name) px]}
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

# m2 strap over the source (even) or drain (odd) strips, between y1 and y2 from the centre,
# reaching out to xa and xb if given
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
    set a [expr {[lindex $xs 0] - 0.2}]
    set b [expr {[lindex $xs end] + 0.2}]
    if {$xa ne {}} {set a [expr {min($a, $xa)}]}
    if {$xb ne {}} {set b [expr {max($b, $xb)}]}
    rect metal2 $a [expr {$cy + $y1}] $b [expr {$cy + $y2}]
}

# m1 bar over the gate pads on one side (1 top, -1 bottom), reaching xg; a via stack to m3 at xg;
# returns the stack's y
proc gatebar {name side xg {net {}}} {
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
    stack $xg $ys 1 3 0.2 0.2 $net
    return $ys
}

# channels of m4 tracks from the bottom up, one per net ("-" a gap); "a|b" is one track with a left of
# the centre line and b right of it, and such pairs joined by commas share a track end to end;
# "a/b" is a crossed pair, a on the lower track left of the crossing and on the upper one right of it,
# b the other way round, so both see the same tracks
proc channel {name y0 tracks} {
    global T XJ SLOT PARTNER PAIRS
    set y $y0
    set last {}
    foreach {net width} $tracks {
        if {[string match */* $net]} {
            lassign [split $net /] a b
            if {$last eq "pair"} {set y [expr {$y + max(1.5, [apart $width $a])}]}
            set y1 [expr {$y + $width / 2.0}]
            set y2 [expr {$y1 + $width + [apart $width $a]}]
            set T($name,$a) [list $y1 $width $y2]
            set T($name,$b) [list $y2 $width $y1]
            set XJ($name,$a) 0.0
            set XJ($name,$b) 0.0
            lappend PAIRS($name) [list $a $b]
            set y [expr {$y + 2 * $width + [apart $width $a] + 0.6}]
            set last pair
            continue
        }
        foreach slot [split $net ,] {
            set nets [split $slot |]
            foreach n $nets side {-1 1} {
                if {$n eq "-"} continue
                set T($name,$n) [list [expr {$y + $width / 2.0}] $width [expr {$y + $width / 2.0}]]
                if {[llength $nets] == 2} {
                    set SLOT($name,$n) $side
                    set PARTNER($name,$n) [lindex $nets [expr {$side < 0}]]
                }
            }
        }
        set y [expr {$y + $width + 0.6}]
        set last {}
    }
    return $y
}
proc height {tracks} {
    set y 0.0
    set last {}
    foreach {net width} $tracks {
        if {[string match */* $net]} {
            set a [lindex [split $net /] 0]
            if {$last eq "pair"} {set y [expr {$y + max(1.5, [apart $width $a])}]}
            set y [expr {$y + 2 * $width + [apart $width $a] + 0.6}]
            set last pair
        } else {
            set y [expr {$y + $width + 0.6}]
            set last {}
        }
    }
    return $y
}
# space between the two tracks of a pair: the drains' wide tracks further apart to keep dp-dn low, and
# the slices' gate pairs apart from each other and from their own partner, which would load the gates
proc apart {width {net {}}} {
    if {[string match g1* $net]} {return 2.4}
    expr {$width >= 6 ? 2.0 : 0.6}
}
# crossing of a pair of tracks: m3 jog half width, its via's half height, m5 jog's via half size and
# half height, offset of the m5 jog's vias; the drains' pair carries half a side's current across
proc crossing {width} {
    set wide [expr {$width >= 6}]
    set hj [expr {$wide ? 2.4 : 0.2}]
    set hb [expr {$wide ? 2.4 : 0.65}]
    list $hj [expr {min($width / 2.0 - 0.07, 1.0)}] $hb [expr {max(0.65, min($width / 2.0 - 0.07, 1.0))}] \
        [expr {$hj + 0.07 + 0.6 + $hb + 0.07}]
}
proc ty {ch net x} {
    global T XJ
    lassign $T($ch,$net) y1 width y2
    if {[info exists XJ($ch,$net)] && $x > $XJ($ch,$net)} {return $y2}
    return $y1
}
proc reach {ch net x} {
    global X T
    if {![info exists T($ch,$net)]} {error "no track for $net in $ch"}
    if {![info exists X($ch,$net)]} {set X($ch,$net) [list $x $x]}
    lassign $X($ch,$net) a b
    set X($ch,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
proc landing {ch net x hx} {
    global T XJ SLOT
    if {[info exists SLOT($ch,$net)] && $SLOT($ch,$net) * $x < 1.5} {error "$net lands on the wrong side in $ch at $x"}
    if {[info exists XJ($ch,$net)]} {
        lassign [crossing [lindex $T($ch,$net) 1]] hj hy hb hyb e
        set zone [expr {max($hj + 0.44 + $hx + 0.07, $e - $hb + $hx + 0.1)}]
        if {abs($x - $XJ($ch,$net)) < $zone} {error "$net lands on its crossing in $ch at $x"}
    }
}
proc drop {ch net x y lo {hx 0.2}} {
    set yc [ty $ch $net $x]
    set width [lindex $::T($ch,$net) 1]
    landing $ch $net $x $hx
    set hy [expr {$hx > 0.3 ? 0.6 : 0.2}]
    if {$lo < 3} {stack $x $y $lo 3 $hx $hy}
    wire metal3 [expr {$x - $hx - 0.07}] [expr {min($y, $yc)}] [expr {$x + $hx + 0.07}] [expr {max($y, $yc)}] $net
    stack $x $yc 3 4 $hx [expr {min($width / 2.0 - 0.07, 1.0)}] $net
    reach $ch $net $x
}
# x near want within lo..hi where a drop from y to a channel's track is clear of other nets
proc freex {want lo hi ch net y hx {sgn 1}} {
    set yc [ty $ch $net $want]
    for {set i 0} {$i <= 2000} {incr i} {
        foreach x [list [expr {$want + $sgn * $i * 0.05}] [expr {$want - $sgn * $i * 0.05}]] {
            if {$x < $lo || $x > $hi} continue
            set m [expr {max(1.0, [lindex $::T($ch,$net) 1] / 2.0)}]
            if {[clash metal3 [expr {$x - $hx - 0.07}] [expr {min($y, $yc) - $m}] [expr {$x + $hx + 0.07}] \
                [expr {max($y, $yc) + $m}] $net] eq {}} {return $x}
        }
    }
    error "no clear drop for $net near $want"
}
proc spine {net x chs {hx 0.3}} {
    set ys {}
    foreach ch $chs {
        set y [ty $ch $net $x]
        lappend ys $y
        stack $x $y 3 4 $hx [expr {min([lindex $::T($ch,$net) 1] / 2.0 - 0.07, 1.0)}] $net
        reach $ch $net $x
    }
    wire metal3 [expr {$x - $hx - 0.07}] [tcl::mathfunc::min {*}$ys] [expr {$x + $hx + 0.07}] [tcl::mathfunc::max {*}$ys] $net
}
# m5 straight over the rows between a net's tracks in two channels
proc riser {net x chs {hx 0.8}} {
    set ys {}
    foreach ch $chs {
        set y [ty $ch $net $x]
        landing $ch $net $x $hx
        lappend ys $y
        stack $x $y 4 5 $hx [expr {max(0.65, min([lindex $::T($ch,$net) 1] / 2.0 - 0.15, 0.8))}]
        reach $ch $net $x
    }
    wire metal5 [expr {$x - $hx - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.95}] [expr {$x + $hx + 0.15}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.95}] $net
}
# x near want where a riser over the given span is clear of other nets' m5
proc freeriser {want lo hi y1 y2 net {sgn 1} {hx 0.8}} {
    for {set i 0} {$i <= 2000} {incr i} {
        foreach x [list [expr {$want + $sgn * $i * 0.05}] [expr {$want - $sgn * $i * 0.05}]] {
            if {$x < $lo || $x > $hi} continue
            if {[clash metal5 [expr {$x - $hx - 0.15}] $y1 [expr {$x + $hx + 0.15}] $y2 $net] eq {}} {return $x}
        }
    }
    error "no clear riser for $net near $want"
}

# tracks drawn last, each as long as the farthest reach on either side, so the two sides match
proc tracks {} {
    global T X XJ SLOT PARTNER PAIRS
    set drawn {}
    foreach key [lsort [array names X]] {
        lassign [split $key ,] ch net
        if {[info exists XJ($key)]} continue
        lassign $T($key) yc width
        set ends $X($key)
        if {[info exists SLOT($key)]} {
            if {[info exists X($ch,$PARTNER($key))]} {lappend ends {*}$X($ch,$PARTNER($key))}
            set far -1e9
            set near 1e9
            foreach v $ends {
                set far [expr {max($far, abs($v))}]
                set near [expr {min($near, abs($v))}]
            }
            if {$near < 1.3} {error "$net reaches the centre line in $ch"}
            set s $SLOT($key)
            set a [expr {min($s * ($far + 1.0), $s * ($near - 1.0))}]
            set b [expr {max($s * ($far + 1.0), $s * ($near - 1.0))}]
        } else {
            set b -1e9
            foreach v $ends {set b [expr {max($b, abs($v) + 1.0)}]}
            set a [expr {-$b}]
        }
        foreach d $drawn {
            lassign $d c y a2 b2 other
            if {$c eq $ch && $y == $yc && $a < $b2 + 0.6 && $a2 < $b + 0.6} {error "$net meets $other on one track in $ch"}
        }
        lappend drawn [list $ch $yc $a $b $net]
        rect metal4 $a [expr {$yc - $width / 2.0}] $b [expr {$yc + $width / 2.0}]
    }
    foreach ch [array names PAIRS] {
        foreach pair $PAIRS($ch) {
            lassign $pair a b
            if {![info exists X($ch,$a)] && ![info exists X($ch,$b)]} continue
            # reach of a's left and b's right part (lower track), and of a's right and b's left part
            set lower 0.0
            set upper 0.0
            foreach n $pair sign {1 -1} {
                if {![info exists X($ch,$n)]} continue
                foreach v $X($ch,$n) {
                    if {$sign * ($v - $XJ($ch,$a)) < 0} {
                        set lower [expr {max($lower, abs($v))}]
                    } else {
                        set upper [expr {max($upper, abs($v))}]
                    }
                }
            }
            set lower [expr {$lower + 1.0}]
            set upper [expr {$upper + 1.0}]
            lassign $T($ch,$a) y1 width y2
            lassign [crossing $width] hj hy hb hyb e
            set xj $XJ($ch,$a)
            set h [expr {$width / 2.0}]
            # a: m3 jog at the crossing
            rect metal4 [expr {-$lower}] [expr {$y1 - $h}] [expr {$xj + $hj + 0.07}] [expr {$y1 + $h}]
            rect metal4 [expr {$xj - $hj - 0.07}] [expr {$y2 - $h}] $upper [expr {$y2 + $h}]
            stack $xj $y1 3 4 $hj $hy
            stack $xj $y2 3 4 $hj $hy
            wire metal3 [expr {$xj - $hj - 0.07}] $y1 [expr {$xj + $hj + 0.07}] $y2 $a
            # b: m5 jog over it, an L to keep it small
            set xl [expr {$xj - $e}]
            set xr [expr {$xj + $e}]
            rect metal4 [expr {-$upper}] [expr {$y2 - $h}] [expr {$xl + $hb + 0.07}] [expr {$y2 + $h}]
            rect metal4 [expr {$xr - $hb - 0.07}] [expr {$y1 - $h}] $lower [expr {$y1 + $h}]
            stack $xl $y2 4 5 $hb $hyb
            stack $xr $y1 4 5 $hb $hyb
            wire metal5 [expr {$xl - $hb - 0.15}] [expr {$y2 - $hyb - 0.15}] [expr {$xr + $hb + 0.15}] [expr {$y2 + $hyb + 0.15}] $b
            wire metal5 [expr {$xr - $hb - 0.15}] [expr {$y1 - $hyb - 0.15}] [expr {$xr + $hb + 0.15}] [expr {$y2 + $hyb + 0.15}] $b
        }
    }
}
proc pin {ch net} {
    global T X XJ SLOT
    lassign $T($ch,$net) y1 width y2
    if {[info exists XJ($ch,$net)]} {
        # each of a pair on its own lower track, beside the crossing
        lassign [crossing $width] hj hy hb hyb e
        set pair [lsearch -inline -index 0 $::PAIRS($ch) $net]
        set s [expr {$pair ne {} ? -1 : 1}]
        set x [expr {$XJ($ch,$net) + $s * ($e + $hb + 2.0)}]
        set yc [expr {min($y1, $y2)}]
    } else {
        lassign $X($ch,$net) a b
        set x [expr {($a + $b) / 2.0}]
        if {![info exists SLOT($ch,$net)]} {set x 0.0}
        set yc $y1
    }
    box values [g $x]um [g [expr {$yc - $width / 2.0}]]um [g $x]um [g [expr {$yc + $width / 2.0}]]um
    label $net FreeSans 0.5 0 0 0 c metal4
    port make
}

# via from a ring side's m1 to the source strap below the centre
proc ringvia {x cy h} {
    rect metal1 [expr {$x - 0.145}] [expr {$cy - $h + 0.1}] [expr {$x + 0.145}] [expr {$cy - 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$cy - $h + 0.16}] [expr {$x + 0.13}] [expr {$cy - 0.21}]
}

# a drop's x near want within lo..hi, clear of the m3 drops already taken from the other side of a
# channel, each {x half-width}
proc clear {want lo hi taken {half 0.52}} {
    for {set i 0} {$i <= 400} {incr i} {
        foreach x [list [expr {$want + $i * 0.05}] [expr {$want - $i * 0.05}]] {
            if {$x < $lo || $x > $hi} continue
            set ok 1
            foreach t $taken {
                lassign $t tx th
                if {abs($x - $tx) < $half + $th + 0.35} {set ok 0; break}
            }
            if {$ok} {return $x}
        }
    }
    error "no clear drop near $want"
}

# base unit of a row: fingers dividing every count, an even number of units a side
proc units {counts total want} {
    for {set u $want} {$u >= 1} {incr u -1} {
        set ok [expr {$total % $u == 0 && ($total / $u) % 2 == 0}]
        foreach c $counts {if {$c % $u} {set ok 0}}
        if {$ok} {return $u}
    }
    error "no even split of $total fingers"
}
# side of unit i of 2k in a mirror-symmetric ABAB..BABA row
proc side {i k} {
    if {$i >= $k} {set i [expr {2 * $k - 1 - $i}]}
    expr {$i % 2 == 0 ? "p" : "n"}
}
# cells of a run of fingers: big ones, the middle one taking the remainder, so a run takes no more
# cells than its whole big ones
proc cells {length big} {
    set n [expr {$length / $big}]
    set rest [expr {$length % $big}]
    if {$n == 0} {return [expr {$rest >= 2 ? $rest : {}}]}
    lreplace [lrepeat $n $big] [expr {$n / 2}] [expr {$n / 2}] [expr {$big + $rest}]
}
# pairs of a half row from its outer end, each {fingers p-slice n-slice}: the p cell and the n cell of a
# pair alike, every slice's cells together and the last slice outermost, so each gate track runs only as
# far as its own group. p takes the shares in the left half, n those in the right half (the p side's
# right shares), so the row is mirror-symmetric and each slice's cells match on the two sides.
proc pairs {counts left u big} {
    set ends(p) {}
    set ends(n) {}
    set at(p) 0
    set at(n) 0
    for {set k [expr {[llength $counts] - 1}]} {$k >= 0} {incr k -1} {
        set l [lindex $left $k]
        incr at(p) [expr {$u * $l}]
        incr at(n) [expr {$u * ([lindex $counts $k] / $u - $l)}]
        lappend ends(p) [list $at(p) $k]
        lappend ends(n) [list $at(n) $k]
    }
    set cuts [lsort -integer -unique [concat [lmap e $ends(p) {lindex $e 0}] [lmap e $ends(n) {lindex $e 0}]]]
    set list {}
    set a 0
    foreach b $cuts {
        if {$b == $a} continue
        foreach s {p n} {
            foreach e $ends($s) {
                if {[lindex $e 0] >= $b} {set slice($s) [lindex $e 1]; break}
            }
        }
        set run [cells [expr {$b - $a}] $big]
        if {$run eq {}} {return {}}
        foreach nf $run {lappend list [list $nf $slice(p) $slice(n)]}
        set a $b
    }
    return $list
}
# shares of the slices in the left half, in units: the most even split that needs no one-finger cell,
# then the one with the fewest cells; among equals the one found first, the search starting from odd
# counts' extra unit given to the halves in turn
proc halves {counts u big} {
    set near {}
    set extra 0
    set total 0
    foreach c $counts {
        set n [expr {$c / $u}]
        incr total $n
        set a [expr {$n / 2 + ($n % 2) * (1 - $extra)}]
        if {$n % 2} {set extra [expr {1 - $extra}]}
        set list {}
        foreach d {0 1 -1 2 -2 3 -3 4 -4} {
            set l [expr {$a + $d}]
            if {$l >= 0 && $l <= $n} {lappend list $l}
        }
        lappend near $list
    }
    set best {}
    foreach left [shares $near [expr {$total / 2}]] {
        set plan [pairs $counts $left $u $big]
        if {$plan eq {}} continue
        set uneven 0
        foreach c $counts l $left {incr uneven [expr {abs(2 * $l - $c / $u)}]}
        set cost [list $uneven [llength $plan]]
        if {$best eq {} || [lindex $cost 0] < [lindex $least 0] ||
            ([lindex $cost 0] == [lindex $least 0] && [lindex $cost 1] < [lindex $least 1])} {
            set least $cost
            set best $plan
        }
    }
    if {$best eq {}} {error "no split of slices $counts into cells of two fingers or more"}
    return $best
}
# every choice of one share a slice that adds up to want
proc shares {choices want} {
    if {$choices eq {}} {return [expr {$want == 0 ? [list {}] : {}}]}
    set found {}
    foreach l [lindex $choices 0] {
        if {$l > $want} continue
        foreach rest [shares [lrange $choices 1 end] [expr {$want - $l}]] {
            lappend found [concat $l $rest]
        }
    }
    return $found
}

# output stage arrays
set wf1 [expr {$P(w1) / $P(nf1)}]
set wf2 [expr {$P(w2) / $P(nf2)}]
set nfr $P(nfr)
set nf2r $P(nf2r)
if {abs($P(w1r) / $nfr - $wf1) > 0.005 || abs($P(w2r) / $nf2r - $wf2) > 0.005 || $nfr < 2 || $nf2r % 2} {
    error "replica fingers must be two or more, each as wide as M1's and M2's, M2r's an even count"
}
set slices {}
set counts {}
set sum 0
for {set k 0} {[info exists S(xm1p$k,nf)]} {incr k} {
    set nf [expr {int([sch xm1p$k nf])}]
    lappend slices $k
    lappend counts $nf
    incr sum $nf
    if {abs([sch xm1p$k w] / $nf - $wf1) > 0.005} {error "slice $k fingers differ from M1's"}
}
if {$sum != $P(nf1)} {error "slices hold $sum of M1's $P(nf1) fingers"}
set u2 [units {} $P(nf2) 8]
set k2 [expr {$P(nf2) / $u2}]
set dummy 2

# M1's cells as wide as the replica where the slices allow, the left half's pairs p first from the end,
# the right half's n first from the replica
set half [halves $counts [units $counts $P(nf1) $nfr] $nfr]
set cells1 [list dummy]
set fingers1 [list $dummy]
foreach pair $half {
    lassign $pair nf ps ns
    lappend cells1 p$ps n$ns
    lappend fingers1 $nf $nf
}
lappend cells1 r
lappend fingers1 $nfr
foreach pair [lreverse $half] {
    lassign $pair nf ps ns
    lappend cells1 n$ps p$ns
    lappend fingers1 $nf $nf
}
lappend cells1 dummy
lappend fingers1 $dummy

# resistors longer than lmax are split into pieces in series; an odd count keeps the ends on opposite
# sides of the row, an even one brings both to the channel above
set lmax 46.0
proc pieces {l {odd 0} {limit {}}} {
    global lmax
    if {$limit eq {}} {set limit $lmax}
    set n [expr {int(ceil($l / $limit - 1e-9))}]
    if {$odd && $n % 2 == 0} {incr n}
    return $n
}

# the slices' devices as the schematic has them, every one of a slice but its Cc, Cd and M1, in this
# order where known; the slice's gate, Cc and Cd nodes go to the channel above the row, the controls
# and supplies below, and its other nodes where the piece count of its resistors brings their ends
set order {rd rcs rgd rgs sp dn fc sn pd rs}
proc roles {s k} {
    global NETS order
    set found {}
    foreach inst [array names NETS] {
        if {[regexp "^x(\[a-z\]+)$s$k\$" $inst -> role] && $role ni {cc cd cb}} {lappend found $role}
    }
    concat [lmap r $order {expr {$r in $found ? $r : [continue]}}] [lsort [lmap r $found {expr {$r in $order ? [continue] : $r}}]]
}
proc local {net} {regexp {^.+[pn]\d+$} $net}
proc slice {s k} {
    global NETS MODEL vb1caps
    set at [dict create g1$s$k caps c$s$k caps d$s$k caps]
    set list {}
    foreach role [roles $s $k] {
        set inst x$role$s$k
        if {![regexp {res_high_po_(\w+)$} $MODEL($inst) -> width]} continue
        lassign $NETS($inst) a b
        set want {}
        foreach net [list $a $b] {
            if {[dict exists $at $net]} {
                lappend want [dict get $at $net]
            } elseif {$net eq "vb1" || [local $net]} {
                lappend want any
            } else {
                lappend want slice
            }
        }
        # ends on opposite sides take an odd number of pieces, ends on one side an even number
        set l [sch $inst l]
        set n [pieces $l]
        while 1 {
            set ok {}
            if {$n % 2} {
                foreach choice {{caps slice} {slice caps}} {
                    if {[lindex $want 0] in [list [lindex $choice 0] any] && [lindex $want 1] in [list [lindex $choice 1] any]} {
                        set ok $choice
                        break
                    }
                }
            } else {
                foreach side {caps slice} {
                    if {[lindex $want 0] in [list $side any] && [lindex $want 1] in [list $side any]} {
                        set ok [list $side $side]
                        break
                    }
                }
            }
            if {$ok ne {}} break
            incr n
        }
        foreach net [list $a $b] side $ok {
            if {[local $net]} {dict set at $net $side}
            if {$net eq "vb1" && $side eq "caps"} {set vb1caps 1}
        }
        lappend list [list res $role$s$k $width $l $a [lindex $ok 0] $b [lindex $ok 1] $n]
    }
    foreach role [roles $s $k] {
        set inst x$role$s$k
        if {![regexp {^sky130_fd_pr__(n|p)fet_(g5v0d10v5|01v8)$} $MODEL($inst) -> np thick]} continue
        set type [expr {$thick eq "01v8" ? "n18" : "${np}5"}]
        lassign $NETS($inst) d gate src
        set chs {}
        foreach net [list $d $gate $src] {
            lappend chs [expr {[dict exists $at $net] ? [dict get $at $net] : "slice"}]
        }
        lappend list [list fet $role$s$k $type [sch $inst w] [sch $inst nf] $d [lindex $chs 0] $gate [lindex $chs 1] \
            $src [lindex $chs 2] slice]
    }
    # resistors and fets back in the row's order
    set sorted {}
    foreach role [roles $s $k] {
        set what [lsearch -inline -index 1 $list $role$s$k]
        if {$what eq {}} {error "no generator here for x$role$s$k, a $MODEL(x$role$s$k)"}
        lappend sorted $what
    }
    return $sorted
}
set vb1caps 0
set families(caps) {}
set families(slice) {}
foreach s {p n} {
    set sliceA($s) {}
    foreach k [lreverse $slices] {
        foreach what [slice $s $k] {
            lappend sliceA($s) $what
            set rest [lassign $what device name]
            set ends [expr {$device eq "fet" ? [lrange $rest 3 8] : [lrange $rest 2 5]}]
            foreach {net ch} $ends {
                if {[local $net] && [regexp {^(.+)[pn]\d+$} $net -> family]} {
                    set used($net) 1
                    if {$family ni $families($ch)} {lappend families($ch) $family}
                }
            }
        }
    }
}

# vertical plan: channels and rows from the bottom channel up, the rest down
set top_tracks {iref_core 0.6 vg2c 0.6 vss 1.0 g2p/g2n 2.0 - 8.0 dp/dn 8.0}
set middle_tracks {xr 0.6 xp/xn 4.0}
# the slices' gate pairs next to the M1 row, the slices with the most units nearest, so that the gate
# drops are short and cross no ground
set bottom_tracks {dp|dn 0.8 - 1.0 vb1 0.6 vss 12.0 - 1.8}
foreach item [lsort -integer -index 1 [lmap k $slices c $counts {list $k $c}]] {
    set k [lindex $item 0]
    lappend bottom_tracks g1p$k/g1n$k 1.0
}
set cb_tracks {vdd 1.0 en_hv_b 0.6 nbp|nbn 0.6 vss 2.0 g2p|g2n 2.0}
# each slice's own nets stay within its part of the row, so the slices share these tracks
set share(g) {}
foreach k $slices {lappend share(g) g1p$k|g1n$k}
# the slices' own nodes in the channels above and below their row, by kind (g1, c, d, r, ...)
set caps_tracks [list [join $share(g) ,] 1.2]
foreach family [lsort $families(caps)] {
    if {$family eq "g1"} continue
    lappend caps_tracks [join [lmap k $slices {expr {[info exists used(${family}p$k)] ? "${family}p$k|${family}n$k" : [continue]}}] ,] 0.6
}
if {$vb1caps} {lappend caps_tracks vb1 0.6}
lappend caps_tracks vss 1.0 op|on 1.0
set slice_tracks {}
foreach family [lsort $families(slice)] {
    lappend slice_tracks [join [lmap k $slices {expr {[info exists used(${family}p$k)] ? "${family}p$k|${family}n$k" : [continue]}}] ,] 0.6
}
lappend slice_tracks vb1 0.6 vss 1.0 vdd 1.0 en_hv 0.6 en_hv_b 0.6 fc_hv 0.6
foreach k [lrange $slices 1 end] {lappend slice_tracks sl${k}_hv 0.6 sl${k}_hv_b 0.6}
set above_tracks {vdd 2.0 vss 1.0 g2p|g2n 1.0 en_hv_b 0.8 en_hv 0.8 fc_hv 0.8 fc_hv_b 0.8
    vg2f 0.8 nct 0.8 nctf 0.8 vgr 0.8 vgrf 0.8 sv 0.6 svf 0.6 iref_core 0.6 vbf 0.6 nsf 0.6 vb1 0.6}
set below_tracks {vdd 1.0 g2p|g2n 0.8 - 1.0 vss 1.0 vg2c 0.8 vg2f 0.8 vbf 0.6}

# rows: the replica at the centre with room on each side for the tracks' crossings
set cgap 7.0
set row1 [expr {[tcl::mathop::+ {*}$fingers1] * 0.48 + [llength $cells1] * 1.14 + 2 * $cgap}]
set row2 [expr {(2 * $k2 * $u2 + $nf2r + 2 * $dummy) * 0.79 + (2 * $k2 + 3) * 1.94 + 2 * $cgap}]
if {$row2 < $row1 + 8} {error "M2 row must overhang M1 row for its dummies' drops"}

set yb 0.0
set ym1 [channel bottom $yb $bottom_tracks]
set hm1 [expr {$wf1 + 1.57}]
set yx [expr {$ym1 + $hm1 + 1.0}]
set ym2 [channel middle $yx $middle_tracks]
# the x pair crosses beside the replica's own drop through this channel
set XJ(middle,xp) -2.0
set XJ(middle,xn) $XJ(middle,xp)
set ym2 [expr {$ym2 + 0.4}]
set hm2 [expr {$wf2 + 1.93}]
set yt [expr {$ym2 + $hm2 + 1.0}]
set ytop [channel top $yt $top_tracks]

# Cb (with Rb and Sb) under the bottom channel, the slices' capacitors under its channel, the slices'
# switches and resistors under theirs, then the bias row
set ycb [expr {-1.5 - $P(cb_w) - 0.4}]
set ycbch [expr {$ycb - 4.0 - [height $cb_tracks]}]
channel cb $ycbch $cb_tracks
set sidemax 0.0
foreach k $slices {
    set sidemax [expr {max($sidemax, [sch xccp$k w])}]
    if {$k > 0} {set sidemax [expr {max($sidemax, [sch xcdp$k w])}]}
}
set ysc [expr {$ycbch - 1.5 - $sidemax - 0.4}]
set ycc [expr {$ysc - 4.0 - [height $caps_tracks]}]
channel caps $ycc $caps_tracks

# a fet's fingers split into equal tiers stacked in its row, at most eight fingers a tier where the
# row's room allows; the slice row is made tall enough for its switches' tiers
proc tiers {nf wf room} {
    set best 1
    for {set t 1} {$t <= min($nf, 8)} {incr t} {
        if {$nf % $t} continue
        if {$t * ($wf + 2.6) > $room} break
        set best $t
        if {$nf / $t <= 8} break
    }
    return $best
}

set hA 0.0
foreach what $sliceA(p) {
    set rest [lassign $what device name]
    if {$device eq "res"} {
        lassign $rest width l
        set hA [expr {max($hA, $l / [lindex $rest end] + 8.0)}]
    } else {
        lassign $rest type w nf
        set wf [expr {double($w) / $nf}]
        set hA [expr {max($hA, [tiers $nf $wf 1e9] * ($wf + 2.6) + 4.0)}]
    }
}
set yA [expr {$ycc - 2.0 - $hA}]
set ysl [expr {$yA - 2.0 - [height $slice_tracks]}]
channel slice $ysl $slice_tracks

set hrow [expr {max($P(w2v) / 2.0, $P(w2vf) / (2.0 * $P(nfc)), $P(w1v) / 2.0, $P(w1vf) / (2.0 * $P(nfc)))}]
foreach l [list $P(rg_l) $P(rsf_l) $P(rbc_l) $P(rgc_l)] {set hrow [expr {max($hrow, $l / [pieces $l 1])}]}
set hrow [expr {$hrow + 8.0}]
set yd [expr {$ysl - 2.0 - [height $above_tracks]}]
channel above $yd $above_tracks
set yrow [expr {$yd - 2.0 - $hrow}]
set ye [expr {$yrow - 2.0 - [height $below_tracks]}]
channel below $ye $below_tracks

# M1 and M2 rows: p and n units mirror-symmetric, the replica at the centre, dummies at the ends
set cells2 [list dummy]
for {set i 0} {$i < 2 * $k2} {incr i} {
    if {$i == $k2} {lappend cells2 r}
    lappend cells2 [side $i $k2]
}
lappend cells2 dummy

set x [expr {-$row1 / 2.0}]
set names1 {}
set n 0
foreach c $cells1 nf $fingers1 {
    set name m1_[incr n]
    if {$c eq "r"} {
        set replica $name
        set x [expr {$x + $cgap}]
    }
    set hw [fet $name n18 $x $ym1 $wf1 $nf 1]
    set x [expr {$x + 2 * $hw}]
    if {$c eq "r"} {set x [expr {$x + $cgap}]}
    lappend names1 $name
}
lassign [extent $names1] a b
shift $names1 [expr {-($a + $b) / 2.0}]

set x [expr {-$row2 / 2.0}]
set names2 {}
set n 0
foreach c $cells2 {
    set name m2_[incr n]
    switch $c {
        dummy {set nf $dummy}
        r {set nf $nf2r; set x [expr {$x + $cgap}]}
        default {set nf $u2}
    }
    set hw [fet $name n5 $x $ym2 $wf2 $nf [expr {$c eq "dummy"}]]
    # separate guard rings: a shared one leaves the tip implants of neighbours 0.54 um apart (hvntm.2)
    set x [expr {$x + 2 * $hw + 0.6}]
    if {$c eq "r"} {set x [expr {$x + $cgap}]}
    lappend names2 $name
}
lassign [extent $names2] a b
shift $names2 [expr {-($a + $b) / 2.0}]

# M1 wiring; narrow units keep their drops clear of the gate's m3
set hx1 [expr {min(0.45, 0.48 * $nfr / 2.0 - 0.65)}]
# the gate pairs cross just beside the replica's ground drop, short of the g2 riser beside the replica
set xj [expr {[dict get $D($replica) cx] + 0.48 * $nfr / 4.0 + $hx1 + 1.0}]
foreach k $slices {
    set XJ(bottom,g1p$k) $xj
    set XJ(bottom,g1n$k) $xj
}
set m1_up {}
foreach name $names1 c $cells1 {
    set d $D($name)
    set cx [dict get $d cx]
    set cy [dict get $d cy]
    set nf [dict get $d nf]
    set hw [halfwidth $name]
    set h [expr {$wf1 / 2.0}]
    # source strap, continuous along the row with the ring sides
    strap $name 0 [expr {-$h + 0.1}] -0.15 [expr {$cx - $hw - 0.15}] [expr {$cx + $hw + 0.15}]
    foreach xr [list [expr {$cx - $hw}] [expr {$cx + $hw}]] {ringvia $xr $cy $h}
    # the gate's m3 as far from the drain's drop as the ring allows
    set xg [expr {$cx - max(0.48 * $nf / 4.0, 0.48 * $nf / 2.0 - 0.06)}]
    set xd [expr {$cx + 0.48 * $nf / 4.0}]
    # a narrower cell's drain drop is narrower too, midway between its gate's m3 and the next cell's,
    # and its drain strap reaches out to it
    set hd $hx1
    if {$nf < $nfr} {
        set hd 0.2
        set xd [expr {$cx + 0.63}]
    }
    switch -glob $c {
        dummy {set gnet vss}
        r {set gnet vb1}
        default {set gnet g1$c}
    }
    set yt1 [gatebar $name 1 $xg $gnet]
    set yb1 [gatebar $name -1 $xg $gnet]
    wire metal3 [expr {$xg - 0.27}] $yb1 [expr {$xg + 0.27}] $yt1 $gnet
    switch -glob $c {
        dummy {
            strap $name 1 [expr {-$h + 0.1}] -0.15
            drop bottom vss $xg $yb1 3
        }
        r {
            strap $name 1 0.15 [expr {$h - 0.15}]
            drop middle xr $xd [expr {$cy + $h / 2.0}] 2
            set m1r_drop $xd
            drop bottom vb1 $xg $yb1 3
            # its own ground, because the gaps beside it break the row's source strap
            drop bottom vss $xd [expr {$cy - $h / 2.0}] 2 $hx1
        }
        default {
            set s [string index $c 0]
            strap $name 1 0.15 [expr {$h - 0.15}] $xd $xd
            drop middle x$s $xd [expr {$cy + $h / 2.0}] 2 $hd
            lappend m1_up [list $xd [expr {$hd + 0.07}]]
            # narrow drops where they cross the gate tracks
            drop bottom vss $xd [expr {$cy - $h / 2.0}] 2 0.2
            drop bottom g1$c $xg $yb1 3 0.16
        }
    }
}

# M2 wiring
foreach name $names2 c $cells2 {
    set d $D($name)
    set cx [dict get $d cx]
    set cy [dict get $d cy]
    set nf [dict get $d nf]
    set hw [halfwidth $name]
    set h [expr {$wf2 / 2.0}]
    set xg [expr {$cx - 0.79 * $nf / 4.0}]
    set xd [expr {$cx + 0.79 * $nf / 4.0}]
    switch $c {
        dummy {set gnet vss}
        r {set gnet vg2c}
        default {set gnet g2$c}
    }
    set yg [gatebar $name 1 $xg $gnet]
    switch $c {
        dummy {
            strap $name 0 [expr {-$h + 0.1}] -0.15 [expr {$cx - $hw - 0.15}] [expr {$cx + $hw + 0.15}]
            strap $name 1 [expr {-$h + 0.1}] -0.15 [expr {$cx - $hw - 0.15}] [expr {$cx + $hw + 0.15}]
            foreach xr [list [expr {$cx - $hw}] [expr {$cx + $hw}]] {ringvia $xr $cy $h}
            wire metal3 [expr {$xg - 0.27}] [expr {$cy - $h / 2.0}] [expr {$xg + 0.27}] $yg vss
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

# devices of the lower rows: fets (type w nf, then net and channel of drain, gate and source, and the
# channel of a pfet's well ring) and resistors (width l, then net and channel of each end)
proc entry {what x y} {
    global D
    set rest [lassign $what kind name]
    if {$kind eq "fet"} {
        lassign $rest type w nf
        set wf [expr {double($w) / $nf}]
        set t [tiers $nf $wf $::room]
        set names {}
        for {set i 1} {$i <= $t} {incr i} {
            set split [expr {[regexp {^[sd]n[pn]\d+$} $name] && ($nf / $t) % 2 == 0 ? $::split : 0}]
            fet ${name}_$i $type [expr {$x + 20.0 * $i}] $y $wf [expr {$nf / $t}] [string match p* $type] $split
            lappend names ${name}_$i
        }
        # tiers stacked about y, guard rings 0.6 um apart
        set step [expr {[dict get $D(${name}_1) y2] - [dict get $D(${name}_1) y1] - 0.05}]
        set i 0
        foreach n $names {
            set dy [g [expr {$y + ($i - ($t - 1) / 2.0) * $step - [dict get $D($n) cy]}]]
            select cell $n
            if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
            select clear
            foreach key {cy y1 y2 py} {dict set D($n) $key [expr {[dict get $D($n) $key] + $dy}]}
            shift [list $n] [expr {[dict get $D(${name}_1) x1] - [dict get $D($n) x1]}]
            incr i
        }
        return $names
    }
    lassign $rest width l a cha b chb n
    if {$n eq {}} {
        set n [pieces $l 0 $::limit]
        if {($cha eq $chb) == ($n % 2)} {incr n}
    }
    set lp [expr {round($l / $n * 100) / 100.0}]
    set names {}
    for {set i 1} {$i <= $n} {incr i} {
        put ${name}_$i sky130_fd_pr__res_high_po_$width [list l $lp] [expr {$x + 10.0 * $i}] [expr {$y - $lp / 2.0 - 3.0}]
        dict set D(${name}_$i) l $lp
        dict set D(${name}_$i) up $::up
        lappend names ${name}_$i
    }
    return $names
}
# place a list of entries left to right from x; returns the names placed
proc row {entries x y} {
    global D
    set all {}
    set last {}
    foreach what $entries {
        set names [entry $what $x $y]
        set kind [expr {[lindex $what 0] eq "fet" ? [lindex $what 2] : "res"}]
        # thick nfets side by side keep their guard rings 0.6 um apart, as in the M2 row
        if {$kind eq "n5" && $last eq "n5"} {set x [expr {$x - 2.4}]}
        set gap [expr {$kind eq "res" ? 1.0 : 2.35}]
        if {$kind eq "res"} {
            foreach name $names {
                shift [list $name] [expr {$x - [dict get $D($name) x1]}]
                set x [expr {[dict get $D($name) x2] + $gap}]
            }
        } else {
            lassign [extent $names] a b
            shift $names [expr {$x - $a}]
            set x [expr {$b - $a + $x + $gap}]
        }
        set last $kind
        lappend all {*}$names
    }
    return $all
}
# drains, gates and sources dropped to their channels, a pfet's well ring to its own
proc small {name d dch gate gch src sch ringch {ring 1}} {
    global D
    set dd $D($name)
    set sgn [expr {[dict get $dd m] ? -1 : 1}]
    set cx [dict get $dd cx]
    set cy [dict get $dd cy]
    set nf [dict get $dd nf]
    set hw [halfwidth $name]
    set h [expr {[dict get $dd w] / 2.0}]
    set span [expr {$nf * [dict get $dd pitch]}]
    set off [expr {max(0.9, $span / 2.0 + 0.3)}]
    set xs [expr {$cx - $sgn * $off}]
    set xd [expr {$cx + $sgn * $off}]
    # a source dropping the same way as the well ring leaves from beyond the ring
    set pfet [expr {$ring && [string match p* [dict get $dd type]]}]
    if {$pfet && $sch eq $ringch} {set xs [expr {$cx - $sgn * ($hw + 0.85)}]}
    set ps [expr {[dict get $dd m] ? $nf % 2 : 0}]
    # source and drain straps up to 1 um apart, for less coupling across a switch that is off
    set inner [expr {min(0.5, $h / 2.0 - 0.2)}]
    strap $name $ps [expr {-$h + 0.15}] [expr {-$inner}] [expr {$xs - 0.3}] [expr {$xs + 0.3}]
    strap $name [expr {1 - $ps}] $inner [expr {$h - 0.15}] [expr {$xd - 0.3}] [expr {$xd + 0.3}]
    drop $sch $src $xs [expr {$cy - $h / 2.0}] 2
    drop $dch $d $xd [expr {$cy + $h / 2.0}] 2
    set yt [gatebar $name 1 $cx $gate]
    if {[dict get $dd alt] && $nf > 1} {
        set yb [gatebar $name -1 $cx $gate]
        wire metal3 [expr {$cx - 0.27}] $yb [expr {$cx + 0.27}] $yt $gate
    }
    drop $gch $gate $cx $yt 3
    if {$pfet} {
        set xr [expr {$cx - $sgn * $hw}]
        set yr [expr {$cy - $h - 0.55}]
        rect metal1 [expr {$xr - 0.145}] [expr {$yr - 0.3}] [expr {$xr + 0.145}] [expr {$yr + 0.3}]
        drop $ringch vdd $xr $yr 1
    }
}
# a resistor's pieces in series, joined on m2 alternately at the two ends; its first end on the side
# of its channel, above the row or below it
proc resistor {name a cha b chb} {
    global D
    set names [lsort -dictionary [array names D ${name}_*]]
    set ends {}
    foreach n $names {
        set d $D($n)
        set l [dict get $d l]
        lappend ends [list [dict get $d cx] [expr {[dict get $d cy] + $l / 2.0 + 1.0}] [expr {[dict get $d cy] - $l / 2.0 - 1.0}]]
    }
    set top [expr {$cha eq [dict get $D([lindex $names 0]) up]}]
    lassign [lindex $ends 0] cx yt yb
    drop $cha $a $cx [expr {$top ? $yt : $yb}] 1
    for {set i 0} {$i < [llength $ends] - 1} {incr i} {
        lassign [lindex $ends $i] xa ta ba
        lassign [lindex $ends [expr {$i + 1}]] xb tb bb
        set y [expr {($i % 2 == 0) == $top ? $ba : $ta}]
        stack $xa $y 1 2
        stack $xb $y 1 2
        rect metal2 $xa [expr {$y - 0.27}] $xb [expr {$y + 0.27}]
    }
    if {[llength $ends] % 2 == 0} {set top [expr {!$top}]}
    lassign [lindex $ends end] cx yt yb
    drop $chb $b $cx [expr {$top ? $yb : $yt}] 1
}
proc wireall {entries} {
    foreach what $entries {
        set rest [lassign $what kind name]
        if {$kind eq "fet"} {
            lassign $rest type w nf d dch gate gch src sch ringch
            # only the lowest tier's well ring drops to its channel; the rings above join it on m1
            set below {}
            foreach cell [lsort -dictionary [array names ::D ${name}_*]] {
                small $cell $d $dch $gate $gch $src $sch $ringch [expr {$below eq {}}]
                if {$below ne {} && [string match p* $type]} {
                    set hw [halfwidth $cell]
                    foreach xr [list [expr {[dict get $::D($cell) cx] - $hw}] [expr {[dict get $::D($cell) cx] + $hw}]] {
                        rect metal1 [expr {$xr - 0.145}] [dict get $::D($below) cy] [expr {$xr + 0.145}] [dict get $::D($cell) cy]
                    }
                }
                set below $cell
            }
        } else {
            lassign $rest width l a cha b chb
            resistor $name $a $cha $b $chb
        }
    }
}

# the slices' switches are split fets: their gate and Cc sides couple only through li and the gates
set split 40
set ymidA [expr {$yA + $hA / 2.0}]
set room [expr {$hA - 4.0}]
set up caps
set limit $lmax
set namesA(p) [row $sliceA(p) 0.0 $ymidA]
lassign [extent $namesA(p)] a b
shift $namesA(p) [expr {-2.0 - $b}]
set namesA(n) {}
foreach name $namesA(p) {
    regsub {p(\d*(_\d+)?)$} $name {n\1} copy
    mirror $copy $name
    lappend namesA(n) $copy
}
wireall $sliceA(p)
wireall $sliceA(n)

# slice capacitors over their switches: Cc over the gate switch, Cd over the off branch
proc cap {name x y w} {
    global D
    # the generator clamps a larger side to 30 um with only a message
    if {$w > 30.0} {error "$name: a MIM side of $w um is over the generator's 30 um"}
    put $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $w] $x $y
    dict set D($name) w $w
}
# bottom plate (m3) to a channel below; top plate (m4) down through an m3 island clear of the plate;
# each at x0 or the nearest x under the plate clear of other nets' drops
proc capbottom {name ch net x0 sgn} {
    global D
    set d $D($name)
    set cx [dict get $d cx]
    set w [dict get $d w]
    set y [expr {[dict get $d cy] - [dict get $d w] / 2.0 + 0.3}]
    set x [freex $x0 [expr {$cx - $w / 2.0 + 1.1}] [expr {$cx + $w / 2.0 - 1.1}] $ch $net $y 0.93 $sgn]
    drop $ch $net $x $y 3 0.93
}
proc captop {name ch net x0 sgn} {
    global D
    set d $D($name)
    set cx [dict get $d cx]
    set cy [dict get $d cy]
    set w [dict get $d w]
    set yi [expr {$cy - $w / 2.0 - 2.3}]
    set x [freex $x0 [expr {$cx - $w / 2.0 + 1.1}] [expr {$cx + $w / 2.0 - 1.1}] $ch $net $yi 0.93 $sgn]
    rect metal4 [expr {$x - 1.0}] $yi [expr {$x + 1.0}] [expr {$cy - $w / 2.0 + 0.5}]
    stack $x $yi 3 4 0.93 0.5 $net
    drop $ch $net $x $yi 3 0.93
}
proc offset {w} {expr {min(7.0, $w / 2.0 - 2.2)}}


# slice capacitors over their switches: Cc over the gate switch, Cd over the off branch
set capsC(p) {}
set xlast -1e9
foreach k [lreverse $slices] {
    set list [list ccp$k [sch xccp$k w] [concat [array names D spp${k}_*] [array names D snp${k}_*]]]
    if {$k} {set list [concat [list cdp$k [sch xcdp$k w] [concat [array names D rdp${k}_*] [array names D rcsp${k}_*]]] $list]}
    foreach {name w over} $list {
        lassign [extent $over] a b
        set x [expr {max(($a + $b) / 2.0 - ($w + 1.86) / 2.0, $xlast + 3.0)}]
        cap $name $x $ysc $w
        set xlast [dict get $D($name) x2]
        lappend capsC(p) $name
    }
}
lassign [extent $capsC(p)] a b
if {$b > -2.0} {shift $capsC(p) [expr {-2.0 - $b}]}
set capsC(n) {}
foreach name $capsC(p) {
    regsub {p(\d+)$} $name {n\1} copy
    mirror $copy $name
    lappend capsC(n) $copy
}
foreach s {p n} sgn {1 -1} {
    foreach name $capsC($s) {
        set cx [dict get $D($name) cx]
        set o [expr {$sgn * [offset [dict get $D($name) w]]}]
        regexp {^c([cd])[pn](\d+)$} $name -> what k
        if {$what eq "c"} {
            capbottom $name caps c$s$k [expr {$cx - $o}] $sgn
            captop $name caps o$s [expr {$cx + $o}] $sgn
        } else {
            captop $name caps d$s$k [expr {$cx - $o}] $sgn
            capbottom $name caps vss [expr {$cx + $o}] $sgn
        }
    }
}

# Cb under the M1 row, each side's units from the centre out. A gap that falls beside a slice's Cc is
# widened for that slice's gate riser, which then passes over no Cb top plate.
set wcap [expr {$P(cb_w) + 3.0}]
set xcb [expr {-2.0 - $wcap + 1.5}]
for {set i 1} {$i <= $P(cb_n)} {incr i} {
    set xcbp($i) $xcb
    set next [expr {$xcb - $wcap}]
    set c [expr {$xcb - 1.8}]
    foreach k $slices {
        if {$i < $P(cb_n) && ![info exists RX($k)] && $c >= [dict get $D(ccp$k) x1] - 1.5 && $c <= [dict get $D(ccp$k) x2] - 1.0} {
            set RX($k) $c
            set next [expr {$xcb - $wcap - 2.46}]
            break
        }
    }
    set xcb $next
}
foreach s {p n} sgn {-1 1} {
    for {set i 1} {$i <= $P(cb_n)} {incr i} {
        if {$s eq "p"} {
            cap cb$s$i $xcbp($i) $ycb $P(cb_w)
        } else {
            mirror cb$s$i cbp$i
        }
        set cx [dict get $D(cb$s$i) cx]
        set o [expr {-$sgn * [offset $P(cb_w)]}]
        capbottom cb$s$i cb vss [expr {$cx - $o}] [expr {-$sgn}]
        captop cb$s$i cb g2$s [expr {$cx + $o}] [expr {-$sgn}]
    }
}

# Rb and Sb beside each side's Cb, so the drain reaches Rb through a short spine to the bottom channel
set ytop_cb [expr {$ycbch + [height $cb_tracks]}]
set ymidC [expr {($ytop_cb + $yb) / 2.0}]
set room [expr {$yb - $ytop_cb - 4.0}]
set up bottom
set limit [expr {$room - 6.4}]
set sideC(p) [list [list fet sbp p5 4 1 g2p cb en_hv_b cb nbp cb cb] [list res rbp 1p41 $P(rb_l) dp bottom nbp cb]]
set sideC(n) [list [list fet sbn p5 4 1 g2n cb en_hv_b cb nbn cb cb] [list res rbn 1p41 $P(rb_l) dn bottom nbn cb]]
set namesC(p) [row $sideC(p) 0.0 $ymidC]
lassign [extent $namesC(p)] a b
shift $namesC(p) [expr {[dict get $D(cbp$P(cb_n)) x1] - 3.0 - $b}]
foreach name $namesC(p) {
    regsub {p(\d*(_\d+)?)$} $name {n\1} copy
    mirror $copy $name
}
wireall $sideC(p)
wireall $sideC(n)

# Cb's plates straight to M2's gates and to M1's ground, over the rows, in the middle of each side's units;
# each slice's gate from its switches up to its M1 units, over its Cc. Cb's top plates rise beside the
# replica and beyond the rows' ends, where they pass over no unit: over a unit they would couple to
# that unit's gate, which the mirrored riser cannot match.
lassign [extent [list $replica]] a r1
lassign [extent [list m2_[expr {$k2 + 2}]]] a r2
lassign [extent $names2] c d
foreach s {p n} sgn {-1 1} {
    riser g2$s [expr {$sgn * (min($r1 + $cgap, $r2 + $cgap + 0.6) - 1.4)}] {cb top}
    riser g2$s [expr {$sgn * ($d + 2.5)}] {cb top}
    set xc [expr {-$sgn * [dict get $D(cbp[expr {($P(cb_n) + 1) / 2}]) cx]}]
    riser vss [expr {$xc + 4.0}] {cb bottom}
    riser vss [expr {$xc - 4.0}] {cb bottom}
}
foreach s {p n} sgn {1 -1} {
    foreach k $slices {
        set cx [dict get $D(cc$s$k) cx]
        set y1 [expr {[ty caps g1$s$k $cx] - 1.0}]
        set y2 [expr {[ty bottom g1$s$k $cx] + 1.0}]
        if {[info exists RX($k)]} {
            set xg1 [expr {$sgn * $RX($k)}]
        } else {
            set xg1 [freeriser $cx [expr {[dict get $D(cc$s$k) x1] + 1.0}] [expr {[dict get $D(cc$s$k) x2] - 1.0}] $y1 $y2 g1$s$k $sgn 0.65]
        }
        riser g1$s$k $xg1 {caps bottom} 0.65
    }
}

# bias row: each side's switches and Rg at its own end, the n side mirrored, the shared chains between;
# dummies at the ends of each matched resistor group
proc bfet {name type w nf d gate src} {list fet $name $type $w $nf $d above $gate above $src above below}
proc bres {name width l top bottom} {list res $name $width $l $top above $bottom below}
foreach s {p n} {
    set sideB($s) [list [bfet sfp$s p5 60 6 g2$s fc_hv_b vg2f] [bfet sfn$s n5 20 2 g2$s fc_hv vg2f] \
        [bfet pdg$s n5 2 1 g2$s en_hv_b vss] \
        [bres rdum${s}1 1p41 $P(rg_l) vss vss] [bres rg$s 1p41 $P(rg_l) vgr g2$s] [bres rdum${s}2 1p41 $P(rg_l) vss vss]]
}
set nfc $P(nfc)
set shared [list [bfet sp p5 100 10 nct en_hv_b vdd] [bfet m2v n5 $P(w2v) 2 vgr vgr sv] \
    [bfet m1v n18 $P(w1v) 2 sv sv vss] [bfet spf p5 [expr {100 * $nfc}] [expr {10 * $nfc}] nctf fc_hv_b vdd] \
    [bfet m2vf n5 $P(w2vf) [expr {2 * $nfc}] vgrf vgrf svf] \
    [bfet m1vf n18 $P(w1vf) [expr {2 * $nfc}] svf svf vss] [bfet msf n5 10 1 vdd iref_core vbf] \
    [bfet msfen n5 4 1 nsf en_hv vss] [bfet pdt n5 2 1 iref_core en_hv_b vss] \
    [bfet pdb n5 2 1 vb1 en_hv_b vss] [bfet pdv n5 2 1 vgr en_hv_b vss] \
    [bres rdum3 5p73 $P(rgc_l) vss vss]]
for {set i 1} {$i <= $P(rbc_n)} {incr i} {lappend shared [bres rbc$i 5p73 $P(rbc_l) nct vg2c]}
for {set i 1} {$i <= $P(rgc_n)} {incr i} {lappend shared [bres rgc$i 5p73 $P(rgc_l) vgr vg2c]}
for {set i 1} {$i <= $P(rbcf_n)} {incr i} {lappend shared [bres rbcf$i 5p73 $P(rbc_l) nctf vg2f]}
for {set i 1} {$i <= $P(rgcf_n)} {incr i} {lappend shared [bres rgcf$i 5p73 $P(rgc_l) vgrf vg2f]}
lappend shared [bres rdum4 5p73 $P(rgc_l) vss vss] [bres rsf 0p69 $P(rsf_l) nsf vbf]

set ymidB [expr {$yrow + $hrow / 2.0}]
set room [expr {$hrow - 4.0}]
set up above
set limit $lmax
set namesB(p) [row $sideB(p) 0.0 $ymidB]
set namesB(s) [row $shared 1000.0 $ymidB]
lassign [extent $namesB(s)] a b
shift $namesB(s) [expr {-($a + $b) / 2.0}]
set ws [expr {$b - $a}]
lassign [extent $namesB(p)] a b
shift $namesB(p) [expr {-$ws / 2.0 - 3.0 - $b}]
foreach name $namesB(p) {
    regsub {p(\d*(_\d+)?)$} $name {n\1} copy
    mirror $copy $name
}
wireall $sideB(p)
wireall $shared
wireall $sideB(n)

# spines: nets in more than one channel, joined by m3 beyond the rows' ends, pairs and both-side nets
# at mirrored places
select top cell
lassign [box values] left - right -
select clear
set xl [expr {-max(-$left, $right) - 3.0}]
set xr [expr {-$xl}]
set vb1chs [concat bottom [expr {$vb1caps ? "caps" : ""}] slice above]
foreach {how nets hx chs} [subst {
    both vss 1.0 {top bottom cb caps slice above below}
    pair {dp dn} 0.3 {top bottom}
    both vdd 0.5 {cb slice above below}
    pair {g2p g2n} 0.7 {cb above below}
    left vb1 0.3 {$vb1chs}
    right iref_core 0.3 {top above}
    left en_hv 0.3 {slice above}
    left fc_hv 0.3 {slice above}
    right en_hv_b 0.3 {cb slice above}
    left vg2f 0.3 {above below}
    right vg2c 0.3 {top below}
    right vbf 0.3 {above below}
}] {
    switch $how {
        both - pair {
            set x [expr {max(-$xl, $xr) + $hx + 1.0}]
            spine [lindex $nets 0] [expr {-$x}] $chs $hx
            spine [lindex $nets end] $x $chs $hx
            set xl [expr {-$x - $hx - 1.0}]
            set xr [expr {$x + $hx + 1.0}]
        }
        left {
            set x [expr {$xl - $hx - 1.0}]
            spine $nets $x $chs $hx
            set xl [expr {$x - $hx - 1.0}]
        }
        right {
            set x [expr {$xr + $hx + 1.0}]
            spine $nets $x $chs $hx
            set xr [expr {$x + $hx + 1.0}]
        }
    }
}

tracks
foreach {ch net} {top dp top dn top iref_core bottom vb1 bottom vss caps op caps on above vbf
    above en_hv above en_hv_b above fc_hv above fc_hv_b above vdd} {
    pin $ch $net
}
foreach k [lrange $slices 1 end] {
    pin slice sl${k}_hv
    pin slice sl${k}_hv_b
}
select top cell
lassign [box values] x1 y1 x2 y2
puts "size: [g [expr {$x2 - $x1}]] x [g [expr {$y2 - $y1}]] um"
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
