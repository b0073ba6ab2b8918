set root [pwd]
file mkdir $root/build/layout
cd $root/build/layout
drc off

# geometry helpers

proc g {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}

proc hwire {layer w x0 x1 y} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x0 - $h}] [expr {$y - $h}] [expr {$x1 + $h}] [expr {$y + $h}]
}

proc vwire {layer w x y0 y1} {
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y0 - $h}] [expr {$x + $h}] [expr {$y1 + $h}]
}

proc via {layer x y {sx 0.4} {sy 0.4}} {
    set margins {viali {locali 0 metal1 0.06} via1 {metal1 0.06 metal2 0.06} \
        via2 {metal2 0.09 metal3 0.05} via3 {metal3 0.06 metal4 0.01}}
    foreach {metal m} [dict get $margins $layer] {
        rect $metal [expr {$x - $sx / 2.0 - $m}] [expr {$y - $sy / 2.0 - $m}] \
            [expr {$x + $sx / 2.0 + $m}] [expr {$y + $sy / 2.0 + $m}]
    }
    rect $layer [expr {$x - $sx / 2.0}] [expr {$y - $sy / 2.0}] \
        [expr {$x + $sx / 2.0}] [expr {$y + $sy / 2.0}]
}

# via stack between two metal levels, 1 = metal1 .. 4 = metal4
proc stack {x y from to {size 0.4}} {
    set cuts {via1 via2 via3}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $cuts [expr {$level - 1}]] $x $y $size $size
    }
}

proc label_at {name layer x y {index ""}} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make {*}$index
}

# deep n-wells and the isolated p-wells inside their collars, for the junction
# diodes that extraction leaves out
set wells {}

proc well {cell kind net x0 y0 x1 y1} {
    global wells
    set w [expr {abs($x1 - $x0)}]
    set h [expr {abs($y1 - $y0)}]
    lappend wells [format "%s %s %s %.3f %.3f" $cell $kind $net [expr {$w * $h}] [expr {2.0 * ($w + $h)}]]
}

# device generation

array set genmag {}

proc readmag {cell} {
    set shapes [dict create]
    set fh [open $cell.mag]
    set layer ""
    foreach line [split [read $fh] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $fh
    return $shapes
}

proc gencell {type args} {
    global genmag
    set key [list $type {*}$args]
    if {![info exists genmag($key)]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
        global editcell
        load $cell
        save $cell
        load $editcell
        set genmag($key) [list $cell [readmag $cell]]
    }
    return $genmag($key)
}

proc extent {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc shift {r dx dy} {
    lassign $r a b c d
    return [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
}

proc newcell {name} {
    global editcell
    set editcell $name
    cellname create $name
    load $name
}

proc place {cell x y {orient ""} {name ""}} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    if {$name ne ""} {identify $name}
}

# a transistor placed by its origin, fingers strapped: gate on metal1 above the
# channel, source and drain on metal2 (sources on even stripes, counted from the
# side named by start)
array set pin {}

proc flipy {shapes} {
    set out [dict create]
    dict for {layer rects} $shapes {
        dict set out $layer [lmap r $rects {
            lassign $r a b c d
            list $a [expr {-$d}] $c [expr {-$b}]
        }]
    }
    return $out
}

proc mos {name type w nf x y {start left} {flip 0}} {
    global pin devices
    lassign [gencell $type w $w l 0.5 nf $nf guard 1 topc 1 botc 0] cell shapes
    place $cell $x $y [expr {$flip ? "v" : ""}] $name
    lappend devices $name
    if {$flip} {set shapes [flipy $shapes]}
    if {[string match n* $type]} {
        set dc mvndiffc; set tc mvpsubdiffcont; set tap mvpsubdiff
    } else {
        set dc mvpdiffc; set tc mvnsubdiffcont; set tap mvnsubdiff
    }
    set stripes [lsort -real -index 0 [dict get $shapes $dc]]
    if {$start eq "right"} {set stripes [lreverse $stripes]}
    set gates [dict get $shapes polycont]
    lassign [extent $gates] gx0 gy0 gx1 gy1
    rect metal1 [expr {$x + $gx0 - 0.06}] [expr {$y + $gy0 - 0.03}] \
        [expr {$x + $gx1 + 0.06}] [expr {$y + $gy1 + 0.03}]
    set pin($name,G) [list [expr {$x + ($gx0 + $gx1) / 2.0}] [expr {$y + ($gy0 + $gy1) / 2.0}]]
    lassign [lindex $stripes 0] a cy0 b cy1
    set cy0 [expr {$y + $cy0}]; set cy1 [expr {$y + $cy1}]
    set mid [expr {($cy0 + $cy1) / 2.0}]
    set index 0
    set xs {}; set xd {}
    foreach s $stripes {
        set xc [expr {$x + ([lindex $s 0] + [lindex $s 2]) / 2.0}]
        if {$index % 2 == 0} {lappend xs $xc} else {lappend xd $xc}
        incr index
    }
    if {$nf == 1} {
        foreach xc [concat $xs $xd] {
            rect metal1 [expr {$xc - 0.16}] [expr {$cy0 - 0.03}] [expr {$xc + 0.16}] [expr {$cy1 + 0.03}]
            rect via1 [expr {$xc - 0.16}] $cy0 [expr {$xc + 0.16}] $cy1
            rect metal2 [expr {$xc - 0.2}] $cy0 [expr {$xc + 0.2}] $cy1
        }
        set pin($name,S) [list [lindex $xs 0] $mid]
        set pin($name,D) [list [lindex $xd 0] $mid]
    } else {
        set sy1 [expr {$mid - 0.2}]
        set dy0 [expr {$mid + 0.2}]
        foreach xc $xs {
            rect metal1 [expr {$xc - 0.16}] [expr {$cy0 - 0.03}] [expr {$xc + 0.16}] [expr {$sy1 + 0.03}]
            rect via1 [expr {$xc - 0.16}] $cy0 [expr {$xc + 0.16}] $sy1
        }
        foreach xc $xd {
            rect metal1 [expr {$xc - 0.16}] [expr {$dy0 - 0.03}] [expr {$xc + 0.16}] [expr {$cy1 + 0.03}]
            rect via1 [expr {$xc - 0.16}] $dy0 [expr {$xc + 0.16}] $cy1
        }
        set ends [lsort -real [concat $xs $xd]]
        set left [expr {[lindex $ends 0] - 0.16}]
        set right [expr {[lindex $ends end] + 0.16}]
        rect metal2 [expr {$left - 0.05}] $cy0 [expr {$right + 0.05}] $sy1
        rect metal2 [expr {$left - 0.05}] $dy0 [expr {$right + 0.05}] $cy1
        set pin($name,S) [list $left $right [expr {($cy0 + $sy1) / 2.0}]]
        set pin($name,D) [list $left $right [expr {($dy0 + $cy1) / 2.0}]]
    }
    set ring [extent [dict get $shapes $tap]]
    set pin($name,box) [shift $ring $x $y]
    set top [lindex [lsort -real -index 3 [dict get $shapes $tc]] [expr {$flip ? 0 : "end"}]]
    set pin($name,B) [shift $top $x $y]
}

# the generator's cells call their own guard ring the substrate, which sends every
# substrate capacitance of the flattened core to one well: merge them into the parent,
# where the rings join the wells that hold them
set devices {}

proc flatten_devices {} {
    global devices
    foreach name $devices {flatten -doinplace $name}
    set devices {}
}

# the channel edge of a device: top of its tap ring
proc ringtop {name} {
    global pin
    return [lindex $pin($name,box) 3]
}

# metal1 from the gate strap up to a metal2 rail
proc gate_to {name xo rail} {
    global pin
    lassign $pin($name,G) x y
    set x [expr {$x + $xo}]
    set far [expr {$rail > $y ? $rail + 0.15 : $rail - 0.15}]
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $far
    via via1 $x $rail 0.32 0.4
}

# metal3 from a source or drain strap up to a metal2 rail
proc sd_to {name term xo rail} {
    global pin
    set p $pin($name,$term)
    if {[llength $p] == 2} {
        lassign $p x y
    } else {
        lassign $p left right y
        set x [expr {($left + $right) / 2.0 + $xo}]
    }
    via via2 $x $y 0.3 0.4
    vwire metal3 0.4 $x $y $rail
    via via2 $x $rail 0.3 0.4
}

# tap ring to a metal2 rail through mcon and metal1
proc tap_to {name xo rail} {
    global pin
    lassign $pin($name,B) a b c d
    set x [expr {($a + $c) / 2.0 + $xo}]
    set y [expr {($b + $d) / 2.0}]
    rect viali [expr {$x - 0.085}] $b [expr {$x + 0.085}] $d
    rect metal1 [expr {$x - 0.15}] [expr {$b - 0.06}] [expr {$x + 0.15}] [expr {$d + 0.06}]
    vwire metal1 0.3 $x $y $rail
    via via1 $x $rail 0.32 0.4
}

# mirrored halves: side -1 draws the A half to the left of the axis, +1 the B half
proc X {d} {
    global side
    return [expr {$side * $d}]
}

proc row {devices d ybase {flip 0} {gap 0.6}} {
    global side
    foreach dev $devices {
        lassign $dev name type w nf
        lassign [gencell $type w $w l 0.5 nf $nf guard 1 topc 1 botc 0] cell shapes
        set tap [expr {[string match n* $type] ? "mvpsubdiff" : "mvnsubdiff"}]
        lassign [extent [dict get $shapes $tap]] a b c e
        set half [expr {($c - $a) / 2.0}]
        set d [expr {$d + $half}]
        set y [expr {$flip ? $ybase + $e : $ybase - $b}]
        mos $name $type $w $nf [X $d] $y [expr {$side < 0 ? "right" : "left"}] $flip
        set d [expr {$d + $half + $gap}]
    }
    return [expr {$d - $gap}]
}

proc rowtop {names} {
    set top -1e9
    foreach n $names {set top [expr {max($top, [ringtop $n])}]}
    return $top
}

# tap strip of width 0.5 centred on a line, with its contacts and local interconnect
proc tapline {diff cont x0 y0 x1 y1 {inset 0.12}} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    rect $diff $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set box [list [expr {$x0 + $inset}] [expr {$y0 + 0.12}] [expr {$x1 - $inset}] [expr {$y1 - 0.12}]]
    } else {
        set box [list [expr {$x0 + 0.12}] [expr {$y0 + $inset}] [expr {$x1 - 0.12}] [expr {$y1 - $inset}]]
    }
    rect $cont {*}$box
    rect locali $x0 $y0 $x1 $y1
    rect viali {*}$box
}

# stage

set stage(dnw_y0) 8.0
set stage(pitch) 0.9

proc stage_half {s} {
    global side stage pin
    set side $s
    set h [expr {$s < 0 ? "A" : "B"}]
    set l [string tolower $h]
    set y0 $stage(dnw_y0)
    set p $stage(pitch)

    # outer well: switch to the output, its well-select pair, idle ties
    set outer [list [list MO$h nfet_g5v0d10v5 5 6] [list MSO${h}1 nfet_g5v0d10v5 2 1] \
        [list MSO${h}2 nfet_g5v0d10v5 2 1] [list MT$h nfet_g5v0d10v5 1 1]]
    if {$h eq "A"} {lappend outer [list MTO nfet_g5v0d10v5 1 1]}
    set end1 [row $outer 2.2 [expr {$y0 + 3.0}]]
    set names [lmap d $outer {lindex $d 0}]
    set top [rowtop $names]
    foreach net {OUT N wo HOLD GND GO} k {0 1 2 3 4 5} {
        set rail($net) [expr {$top + 0.9 + $k * $p}]
    }
    set ch1 [expr {$rail(GO) + 0.25}]

    # inner well: switch to the input and its well-select pair
    set y1 [expr {$ch1 + 3.0}]
    set inner [list [list MI$h nfet_g5v0d10v5 5 6] [list MSI${h}1 nfet_g5v0d10v5 8 1] \
        [list MSI${h}2 nfet_g5v0d10v5 2 1]]
    set end2 [row $inner 2.2 [expr {$y1 + 1.0}]]
    set names2 [lmap d $inner {lindex $d 0}]
    set top2 [rowtop $names2]
    foreach net {IN N2 wi GI} k {0 1 2 3} {
        set rail($net) [expr {$top2 + 0.9 + $k * $p}]
    }
    set ch2 [expr {$rail(GI) + 0.25}]
    set y2 [expr {$ch2 + 1.0}]

    set dend [expr {max($end1, $end2)}]

    # the B half takes the A half's width, which holds the extra output tie
    if {[info exists stage(dend)]} {set dend [expr {max($dend, $stage(dend))}]}
    set stage(dend) $dend
    set dnw [expr {$dend + 3.0}]
    set stage(dnw) $dnw
    set stage(top) [expr {$y2 + 2.0}]
    set stage(out) $rail(OUT)
    set stage(in) $rail(IN)

    # device straps to the channel rails
    set o [expr {-$s * 1.2}]
    gate_to MO$h 0 $rail(GO)
    sd_to MO$h S [expr {-$o}] $rail(N)
    sd_to MO$h D $o $rail(OUT)
    tap_to MO$h [expr {-$s * 2.0}] $rail(wo)
    gate_to MSO${h}1 0 $rail(N)
    sd_to MSO${h}1 S 0 $rail(OUT)
    sd_to MSO${h}1 D 0 $rail(wo)
    tap_to MSO${h}1 [expr {$s * 0.75}] $rail(wo)
    gate_to MSO${h}2 0 $rail(OUT)
    sd_to MSO${h}2 S 0 $rail(N)
    sd_to MSO${h}2 D 0 $rail(wo)
    tap_to MSO${h}2 [expr {$s * 0.75}] $rail(wo)
    gate_to MT$h 0 $rail(HOLD)
    sd_to MT$h S 0 $rail(N)
    sd_to MT$h D 0 $rail(GND)
    if {$h eq "A"} {
        gate_to MTO 0 $rail(HOLD)
        sd_to MTO S 0 $rail(OUT)
        sd_to MTO D 0 $rail(GND)
    }
    gate_to MI$h 0 $rail(GI)
    sd_to MI$h S [expr {-$o}] $rail(N2)
    sd_to MI$h D $o $rail(IN)
    tap_to MI$h [expr {-$s * 2.0}] $rail(wi)
    gate_to MSI${h}1 0 $rail(IN)
    sd_to MSI${h}1 S 0 $rail(N2)
    sd_to MSI${h}1 D 0 $rail(wi)
    tap_to MSI${h}1 [expr {$s * 0.75}] $rail(wi)
    gate_to MSI${h}2 0 $rail(N2)
    sd_to MSI${h}2 S 0 $rail(IN)
    sd_to MSI${h}2 D 0 $rail(wi)
    tap_to MSI${h}2 [expr {$s * 0.75}] $rail(wi)

    # columns of the trunks outside the well ring
    set dgo [expr {$dnw + 3.0}]
    set dgi [expr {$dnw + 4.0}]
    set dhold [expr {$dnw + 5.0}]
    set dna [expr {$dnw + 6.5}]
    set dgnd [expr {$dnw + 0.25}]

    # channel rails
    hwire metal2 0.5 0 [X $dend] $rail(OUT)
    hwire metal2 0.5 [X 0.7] [X $dna] $rail(N)
    hwire metal2 0.5 [X 0.7] [X $dend] $rail(wo)
    hwire metal2 0.5 [X 0.7] [X $dhold] $rail(HOLD)
    hwire metal2 0.5 [X 0.7] [X $dgnd] $rail(GND)
    hwire metal2 0.5 [X 0.7] [X $dgo] $rail(GO)
    hwire metal2 0.5 0 [X $dend] $rail(IN)
    hwire metal2 0.5 [X 0.7] [X $dna] $rail(N2)
    set dcc 17.0
    hwire metal2 0.5 [X 0.7] [X [expr {max($dend, $dcc)}]] $rail(wi)
    hwire metal2 0.5 [X 0.7] [X $dgi] $rail(GI)
    box [g [X 1.0]]um [g $rail(wo)]um [g [X 1.0]]um [g $rail(wo)]um
    label wo$l FreeSans 0.3 0 0 0 c metal2
    box [g [X 1.0]]um [g $rail(wi)]um [g [X 1.0]]um [g $rail(wi)]um
    label wi$l FreeSans 0.3 0 0 0 c metal2
    box [g [X 1.0]]um [g $rail(N)]um [g [X 1.0]]um [g $rail(N)]um
    label N$h FreeSans 0.3 0 0 0 c metal2

    # trunks to the bottom edge
    foreach d [list $dgo $dgi $dhold] net {GO GI HOLD} {
        via via2 [X $d] $rail($net)
        vwire metal3 0.5 [X $d] 0.25 $rail($net)
    }
    via via1 [X $dgnd] $rail(GND) 0.32 0.4
    foreach r {N N2} {via via2 [X $dna] $rail($r)}

    # well ring: deep n-well, n-well collar with its tap, substrate tap, ground band
    set yb [expr {$y0 - 0.6}]
    set yt [expr {$stage(top) + 0.6}]
    rect dnwell [X 0] $y0 [X $dnw] $stage(top)
    well stage pw2dn wo$l 1.0 [expr {$y0 + 2.0}] [expr {$dnw - 2.0}] $ch1
    well stage pw2dn wi$l 1.0 [expr {$ch1 + 2.0}] [expr {$dnw - 2.0}] [expr {$stage(top) - 2.0}]
    if {$s > 0} {well stage ps2dn GND [expr {-$dnw}] $y0 $dnw $stage(top)}
    rect nwell [X 0] $yb [X [expr {$dnw + 0.6}]] [expr {$y0 + 2.0}]
    rect nwell [X 0] [expr {$stage(top) - 2.0}] [X [expr {$dnw + 0.6}]] $yt
    rect nwell [X [expr {$dnw - 2.0}]] $yb [X [expr {$dnw + 0.6}]] $yt
    rect nwell [X 0] $ch1 [X [expr {$dnw + 0.6}]] [expr {$ch1 + 2.0}]
    rect nwell [X 0] $yb [X 1.0] $yt
    set n0 [expr {$dnw - 1.25}]
    tapline mvnsubdiff mvnsubdiffcont [X [expr {$n0 - 0.25}]] [expr {$y0 + 0.5}] [X [expr {$n0 + 0.25}]] [expr {$stage(top) - 0.5}] 0.7
    tapline mvnsubdiff mvnsubdiffcont [X 0] [expr {$y0 + 0.5}] [X [expr {$n0 + 0.25}]] [expr {$y0 + 1.0}] 0.7
    tapline mvnsubdiff mvnsubdiffcont [X 0] [expr {$stage(top) - 1.0}] [X [expr {$n0 + 0.25}]] [expr {$stage(top) - 0.5}] 0.7
    set p0 [expr {$dnw + 1.6}]
    tapline mvpsubdiff mvpsubdiffcont [X [expr {$p0 - 0.25}]] [expr {$yb - 1.5}] [X [expr {$p0 + 0.25}]] [expr {$yt + 1.5}]
    tapline mvpsubdiff mvpsubdiffcont [X 0] [expr {$yb - 1.5}] [X [expr {$p0 + 0.25}]] [expr {$yb - 1.0}] 0.7
    tapline mvpsubdiff mvpsubdiffcont [X 0] [expr {$yt + 1.0}] [X [expr {$p0 + 0.25}]] [expr {$yt + 1.5}] 0.7
    rect metal1 [X [expr {$n0 - 0.4}]] [expr {$yb - 1.6}] [X [expr {$p0 + 0.4}]] [expr {$yt + 1.6}]
    rect metal1 [X 0] [expr {$yb - 1.6}] [X [expr {$p0 + 0.4}]] [expr {$y0 + 1.1}]
    rect metal1 [X 0] [expr {$stage(top) - 1.1}] [X [expr {$p0 + 0.4}]] [expr {$yt + 1.6}]
    set stage(gnd) [list [X $n0] [expr {$yb - 1.6}]]

    # flying capacitor, two columns of 30 x 29 um units, bottom plate down to the driver
    lassign [gencell cap_mim_m3_1 w 30 l 29] unit shapes
    set dc2 [expr {$dna + 1.5 + 15.93}]
    set dc1 [expr {$dc2 + 33.0}]
    set yc0 [expr {4.0 + 14.7}]
    set orient [expr {$s < 0 ? "h" : ""}]
    foreach dc [list $dc1 $dc2] units {9 8} {
        for {set k 0} {$k < $units} {incr k} {
            place $unit [X $dc] [expr {$yc0 + $k * 30.6}] $orient
        }
        set ytop [expr {$yc0 + ($units - 1) * 30.6}]
        rect metal3 [X [expr {$dc - 15.93}]] 0.25 [X [expr {$dc + 15.93}]] [expr {$ytop + 14.7}]
        vwire metal4 2.0 [X [expr {$dc - 0.73}]] 2.0 $ytop
        set stage(ytop) [expr {$yc0 + 8 * 30.6 + 14.7}]
    }
    rect metal3 [X [expr {$dc2 + 15.0}]] 0.25 [X [expr {$dc1 - 15.0}]] [expr {$yc0 + 7 * 30.6 + 14.7}]
    label_at B$h metal3 [X [expr {$dc2 + 10.0}]] 1.5

    # top plates to the flying node: metal4 bus under the array onto the node's metal3
    # trunk, kept narrow for 1.34 um to the array's capm (capm.11)
    rect metal3 [X [expr {$dna - 0.5}]] 0.5 [X [expr {$dna + 0.3}]] [expr {$stage(top) + 7.5}]
    rect metal4 [X [expr {$dna - 0.5}]] 0.5 [X [expr {$dc1 + 0.27}]] 2.5
    via via3 [X [expr {$dna - 0.1}]] 1.5 0.6 1.6

    # coupling capacitor from the inner well to the flying node
    lassign [gencell cap_mim_m3_1 w 7 l 7] cc shapes
    set ycc [expr {$stage(top) + 5.5}]
    place $cc [X $dcc] $ycc $orient
    stack [X $dcc] $rail(wi) 2 4
    vwire metal4 0.6 [X $dcc] $rail(wi) [expr {$ycc - 2.0}]
    rect metal3 [X [expr {$dcc + 3.0}]] [expr {$ycc - 1.0}] [X [expr {$dna}]] [expr {$ycc + 1.0}]

    # ports of this half
    label_at GO$h metal3 [X $dgo] 0.5
    label_at GI$h metal3 [X $dgi] 0.5
    set stage(hold,$h) [X $dhold]
    array set stage [list dgo $dgo dgi $dgi dhold $dhold bus [list [expr {$dc2 - 1.73}] [expr {$dc1 + 0.27}]]]
}

proc stage {} {
    global stage
    array unset stage dend
    newcell stage
    stage_half -1
    stage_half 1

    # common nets on the axis: output on metal3, input on metal4
    vwire metal3 1.0 0 0.5 $stage(out)
    via via2 0 $stage(out) 0.8 0.4
    stack 0 $stage(in) 2 4
    vwire metal4 1.0 0 0.5 $stage(in)
    label_at OUT metal3 0 1.0
    label_at IN metal4 0 1.0
    hwire metal2 0.5 $stage(hold,A) $stage(hold,B) 1.2
    via via2 $stage(hold,A) 1.2
    via via2 $stage(hold,B) 1.2
    label_at HOLD metal2 0 1.2
    lassign $stage(gnd) x y
    label_at GND metal1 $x [expr {$y + 0.3}]
    flatten_devices
    save stage
}


# isolated p-well: deep n-well with its n-well collar and tap, ground tap ring and band
proc isowell {cell net x0 y0 x1 y1} {
    rect dnwell $x0 $y0 $x1 $y1
    well $cell pw2dn $net [expr {$x0 + 2.0}] [expr {$y0 + 2.0}] [expr {$x1 - 2.0}] [expr {$y1 - 2.0}]
    well $cell ps2dn GND $x0 $y0 $x1 $y1
    rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y0 + 2.0}]
    rect nwell [expr {$x0 - 0.6}] [expr {$y1 - 2.0}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x0 + 2.0}] [expr {$y1 + 0.6}]
    rect nwell [expr {$x1 - 2.0}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    set a [expr {$x0 + 0.5}]; set b [expr {$x0 + 1.0}]
    set c [expr {$x1 - 1.0}]; set d [expr {$x1 - 0.5}]
    tapline mvnsubdiff mvnsubdiffcont $a [expr {$y0 + 0.5}] $b [expr {$y1 - 0.5}]
    tapline mvnsubdiff mvnsubdiffcont $c [expr {$y0 + 0.5}] $d [expr {$y1 - 0.5}]
    tapline mvnsubdiff mvnsubdiffcont $a [expr {$y0 + 0.5}] $d [expr {$y0 + 1.0}] 0.7
    tapline mvnsubdiff mvnsubdiffcont $a [expr {$y1 - 1.0}] $d [expr {$y1 - 0.5}] 0.7
    set a [expr {$x0 - 2.1}]; set b [expr {$x0 - 1.6}]
    set c [expr {$x1 + 1.6}]; set d [expr {$x1 + 2.1}]
    set e [expr {$y0 - 2.1}]; set f [expr {$y1 + 2.1}]
    tapline mvpsubdiff mvpsubdiffcont $a $e $b $f
    tapline mvpsubdiff mvpsubdiffcont $c $e $d $f
    tapline mvpsubdiff mvpsubdiffcont $a $e $d [expr {$e + 0.5}] 0.7
    tapline mvpsubdiff mvpsubdiffcont $a [expr {$f - 0.5}] $d $f 0.7
    foreach {p q r t} [list $a $e [expr {$x0 + 1.1}] $f  [expr {$x1 - 1.1}] $e $d $f \
        $a $e $d [expr {$y0 + 1.1}]  $a [expr {$y1 - 1.1}] $d $f] {
        rect metal1 [expr {$p - 0.1}] [expr {$q - 0.1}] [expr {$r + 0.1}] [expr {$t + 0.1}]
    }
}

# driver

proc driver_half {s} {
    global side pin driver
    set side $s
    if {$s < 0} {
        lassign {A 1 PA pa_n BA S1 s1_n s1_p x1 y1 GOA GIB O1 X1 B1} h k in inn bp sn snn snp x y go gi co cx cb
        set mro MRO1; set mri MRI1
    } else {
        lassign {B 2 PB pb_n BB S2 s2_n s2_p x2 y2 GOB GIA O2 X2 B2} h k in inn bp sn snn snp x y go gi co cx cb
        set mro MRO2; set mri MRI2
    }
    set p 0.9

    # restore devices in the well at OUT on the axis
    row [list [list $mro nfet_g5v0d10v5 2 1] [list $mri nfet_g5v0d10v5 1 1]] 0.4 $driver(yr)
    set rtop [rowtop [list $mro $mri]]
    foreach net {OUT GOA GOB GIA GIB} j {0 1 2 3 4} {
        set rr($net) [expr {$rtop + 0.9 + $j * $p}]
    }
    set driver(rout) $rr(OUT)
    set driver(rtop) [expr {$rr(GIB) + 1.25}]
    gate_to $mro 0 $rr([expr {$s < 0 ? "GOB" : "GOA"}])
    sd_to $mro S 0 $rr(OUT)
    sd_to $mro D 0 $rr($go)
    tap_to $mro [expr {$s * 0.75}] $rr(OUT)
    gate_to $mri 0 $rr([expr {$s < 0 ? "GIA" : "GIB"}])
    sd_to $mri S 0 $rr(OUT)
    sd_to $mri D 0 $rr($gi)
    tap_to $mri [expr {$s * 0.75}] $rr(OUT)
    hwire metal2 0.5 0 [X 7.0] $rr(OUT)
    foreach net {GOA GOB GIA GIB} {hwire metal2 0.5 0 [X 9.0] $rr($net)}

    # bottom-plate inverters, pre-drivers and bootstrap on the channel
    set nrow [list [list MN${h}3 nfet_g5v0d10v5 9 4] [list MN${h}1 nfet_g5v0d10v5 3 1] \
        [list MNS${k}1 nfet_g5v0d10v5 1 1] [list MNS${k}2 nfet_g5v0d10v5 3 1] \
        [list MX${k}N nfet_g5v0d10v5 2 1]]
    set endn [row $nrow 16.0 2.0]
    set top [rowtop [lmap d $nrow {lindex $d 0}]]
    set nets {in sn inn snn snp bp x}
    set j 0
    foreach net [concat $nets GND] {
        set lo($net) [expr {$top + 0.9 + $j * $p}]
        incr j
    }
    foreach net [concat $nets y VPUMP] {
        set hi($net) [expr {$top + 0.9 + $j * $p}]
        incr j
    }
    set base [expr {$hi(VPUMP) + 0.9}]
    set prow [list [list MP${h}3 pfet_g5v0d10v5 9 10] [list MP${h}1 pfet_g5v0d10v5 6 1] \
        [list MPS${k}1 pfet_g5v0d10v5 2 1] [list MPS${k}2 pfet_g5v0d10v5 6 1]]
    set endp [row $prow 16.0 $base 1]
    set endy [row [list [list MY$k pfet_g5v0d10v5 2 1] [list MX${k}P pfet_g5v0d10v5 4 1]] \
        [expr {$endp + 2.8}] $base 1]
    set ptop -1e9
    foreach n [list MP${h}3 MP${h}1 MPS${k}1 MPS${k}2 MY$k MX${k}P] {
        set ptop [expr {max($ptop, [lindex $pin($n,box) 3])}]
    }
    set driver(ptop) $ptop

    set o [expr {-$s * 1.2}]
    gate_to MN${h}3 0 $lo(inn)
    sd_to MN${h}3 S [expr {-$o}] $lo(GND)
    sd_to MN${h}3 D $o $lo(bp)
    tap_to MN${h}3 [expr {-$s * 2.0}] $lo(GND)
    gate_to MN${h}1 0 $lo(in)
    sd_to MN${h}1 S 0 $lo(GND)
    sd_to MN${h}1 D 0 $lo(inn)
    tap_to MN${h}1 [expr {$s * 0.75}] $lo(GND)
    gate_to MNS${k}1 0 $lo(sn)
    sd_to MNS${k}1 S 0 $lo(GND)
    sd_to MNS${k}1 D 0 $lo(snn)
    tap_to MNS${k}1 [expr {$s * 0.75}] $lo(GND)
    gate_to MNS${k}2 0 $lo(snn)
    sd_to MNS${k}2 S 0 $lo(GND)
    sd_to MNS${k}2 D 0 $lo(snp)
    tap_to MNS${k}2 [expr {$s * 0.75}] $lo(GND)
    gate_to MX${k}N 0 $lo(snn)
    sd_to MX${k}N S 0 $lo(GND)
    sd_to MX${k}N D 0 $lo(x)
    tap_to MX${k}N [expr {$s * 0.75}] $lo(GND)

    gate_to MP${h}3 0 $hi(inn)
    sd_to MP${h}3 S [expr {-$o}] $hi(VPUMP)
    sd_to MP${h}3 D $o $hi(bp)
    tap_to MP${h}3 [expr {-$s * 2.0}] $hi(VPUMP)
    gate_to MP${h}1 0 $hi(in)
    sd_to MP${h}1 S 0 $hi(VPUMP)
    sd_to MP${h}1 D 0 $hi(inn)
    tap_to MP${h}1 [expr {$s * 0.75}] $hi(VPUMP)
    gate_to MPS${k}1 0 $hi(sn)
    sd_to MPS${k}1 S 0 $hi(VPUMP)
    sd_to MPS${k}1 D 0 $hi(snn)
    tap_to MPS${k}1 [expr {$s * 0.75}] $hi(VPUMP)
    gate_to MPS${k}2 0 $hi(snn)
    sd_to MPS${k}2 S 0 $hi(VPUMP)
    sd_to MPS${k}2 D 0 $hi(snp)
    tap_to MPS${k}2 [expr {$s * 0.75}] $hi(VPUMP)
    gate_to MY$k 0 $hi(x)
    sd_to MY$k S 0 $hi(VPUMP)
    sd_to MY$k D 0 $hi(y)
    tap_to MY$k [expr {$s * 0.75}] $hi(y)
    gate_to MX${k}P 0 $hi(snn)
    sd_to MX${k}P S 0 $hi(y)
    sd_to MX${k}P D 0 $hi(x)
    tap_to MX${k}P [expr {$s * 0.75}] $hi(y)

    # trunks beyond the rows
    set dend [expr {max($endn, $endy)}]
    set j 0
    foreach net [list VPUMP GND in sn bp inn snn snp x y] {
        set tr($net) [expr {$dend + 1.5 + $j * 1.0}]
        incr j
    }
    foreach net [concat $nets GND] {hwire metal2 0.5 [X 15.0] [X $tr($net)] $lo($net)}
    foreach net [concat $nets y VPUMP] {hwire metal2 0.5 [X 15.0] [X $tr($net)] $hi($net)}
    hwire metal2 0.5 [X 10.0] [X 15.0] $lo(GND)
    via via1 [X 10.0] $lo(GND) 0.32 0.4
    foreach net $nets {
        via via2 [X $tr($net)] $lo($net)
        via via2 [X $tr($net)] $hi($net)
        vwire metal3 0.5 [X $tr($net)] $lo($net) $hi($net)
    }
    via via2 [X $tr(GND)] $lo(GND)
    via via2 [X $tr(VPUMP)] $hi(VPUMP)
    via via2 [X $tr(y)] $hi(y)
    foreach net {GND in sn} {vwire metal3 0.5 [X $tr($net)] 0.25 $lo($net)}
    vwire metal3 0.5 [X $tr(VPUMP)] 0.25 $hi(VPUMP)
    foreach key {inn snn snp x y} net [list $inn $snn $snp $x $y] {
        box [g [X 15.5]]um [g $hi($key)]um [g [X 15.5]]um [g $hi($key)]um
        label $net FreeSans 0.3 0 0 0 c metal2
    }

    # capacitors in a column; the couplers turn their bottom-plate contacts to the
    # trunks, the bootstrap keeps its contact outward and its top plate inward
    set douter [expr {$tr(y) + 3.0 + 55.0}]
    set inward [expr {$s < 0 ? "" : "h"}]
    set outward [expr {$s < 0 ? "h" : ""}]
    set yc 2.0
    foreach c [list $cx $cb $co] size {24 27 20} orient [list $inward $outward $inward] {
        lassign [gencell cap_mim_m3_1 w $size l $size] cell shapes
        set dc [expr {$douter - $size / 2.0 - 0.93}]
        set cy [expr {$yc + $size / 2.0 + 0.2}]
        place $cell [X $dc] $cy $orient
        set cap($c) [list $dc $cy $size]
        set yc [expr {$cy + $size / 2.0 + 0.2 + 2.0}]
    }
    set driver(ctop) $yc
    set top [expr {max($yc, $ptop + 3.0)}]

    # coupler bottom plates and the bootstrap top plate from their trunks on metal4
    foreach c [list $cx $cb $co] net [list x y snp] {
        lassign $cap($c) dc cy size
        set dreach [expr {$c eq $cb ? $dc - $size / 2.0 + 0.5 : $dc - $size / 2.0 - 0.67}]
        stack [X $tr($net)] $cy 3 4
        hwire metal4 1.0 [X $tr($net)] [X $dreach] $cy
    }
    vwire metal3 0.5 [X $tr(snp)] $hi(snp) [lindex $cap($co) 1]
    vwire metal3 0.5 [X $tr(x)] $hi(x) [lindex $cap($cx) 1]
    vwire metal3 0.5 [X $tr(y)] $hi(y) [lindex $cap($cb) 1]

    # bootstrap bottom plate joins the gate coupler's on metal3
    lassign $cap($cb) dc cy size
    set ygap [expr {$cy + $size / 2.0 + 0.2}]
    rect metal3 [X [expr {$douter - 21.86}]] $ygap [X $douter] [expr {$ygap + 2.0}]

    # gate coupler top plates round the outside to the restore well
    set ytop [expr {$top + 1.5}]
    set driver(ytop) [expr {$ytop + 1.5}]
    foreach c [list $co $cx] net [list $go $gi] dv {1.5 3.0} yv {0 1.5} ddrop {8.5 6.5} {
        lassign $cap($c) dc cy size
        hwire metal4 1.0 [X [expr {$dc + $size / 2.0}]] [X [expr {$douter + $dv}]] $cy
        vwire metal4 1.0 [X [expr {$douter + $dv}]] $cy [expr {$ytop + $yv}]
        hwire metal4 1.0 [X [expr {$douter + $dv}]] [X $ddrop] [expr {$ytop + $yv}]
        vwire metal4 1.0 [X $ddrop] $rr($net) [expr {$ytop + $yv}]
        stack [X $ddrop] $rr($net) 2 4
        label_at $net metal4 [X [expr {$ddrop + 4.0}]] [expr {$ytop + $yv}]
    }

    # ports
    vwire metal3 0.5 [X $tr(bp)] $hi(bp) [expr {$ytop + 3.0}]
    label_at $bp metal3 [X $tr(bp)] [expr {$ytop + 2.8}]
    label_at $in metal3 [X $tr(in)] 0.5
    label_at $sn metal3 [X $tr(sn)] 0.5
    array set driver [list bp $tr(bp) in $tr(in) sn $tr(sn) gomax [expr {$douter + 1.5}]]
    set driver(vpump,$h) [X $tr(VPUMP)]
    set driver(gnd,$h) [X $tr(GND)]
}

proc driver {} {
    global driver
    newcell driver
    set driver(yr) 5.0
    driver_half -1
    driver_half 1
    isowell driver OUT -8.9 [expr {$driver(yr) - 3.0}] 8.9 [expr {$driver(rtop) + 2.0}]
    vwire metal3 1.0 0 $driver(rout) [expr {$driver(ytop) + 1.5}]
    via via2 0 $driver(rout) 0.8 0.4
    label_at OUT metal3 0 [expr {$driver(ytop) + 1.3}]
    hwire metal2 0.6 $driver(vpump,A) $driver(vpump,B) 0.5
    hwire metal2 0.6 $driver(gnd,A) $driver(gnd,B) 1.5
    foreach h {A B} {
        via via2 $driver(vpump,$h) 0.5
        via via2 $driver(gnd,$h) 1.5
    }
    label_at VPUMP metal2 0 0.5
    label_at GND metal2 0 1.5
    flatten_devices
    save driver
}

# pump core: three columns of driver and stage

proc pumpcore {} {
    global stage driver side
    stage
    driver
    newcell pumpcore

    set pitch 236.0
    set ydt [expr {$driver(ytop) + 2.0}]
    set ys [expr {$ydt + 14.0}]
    foreach net {GIA GIB HOLD GND tb ta} dy {2.0 3.0 4.0 5.0 7.0 10.0} {
        set t($net) [expr {$ydt + $dy}]
    }
    set xleft [expr {-$pitch / 2.0}]
    set xlast [expr {2 * $pitch}]
    set dx [expr {$stage(dgi) + 3.0}]

    for {set i 0} {$i < 3} {incr i} {
        set ax [expr {$i * $pitch}]
        place driver $ax 0 "" xd[expr {$i + 1}]
        place stage $ax $ys "" xs[expr {$i + 1}]

        # gate couplers up to the switch gates
        foreach s {-1 1} {
            set side $s
            stack [expr {$ax + [X $stage(dgo)]}] [expr {$driver(ytop) - 1.5}] 3 4
            vwire metal3 0.5 [expr {$ax + [X $stage(dgo)]}] [expr {$driver(ytop) - 1.5}] [expr {$ys + 0.5}]
            stack [expr {$ax + [X $dx]}] $driver(ytop) 3 4
            set track [expr {$s < 0 ? $t(GIB) : $t(GIA)}]
            vwire metal3 0.5 [expr {$ax + [X $dx]}] $driver(ytop) $track
            via via2 [expr {$ax + [X $dx]}] $track
            hwire metal2 0.5 [expr {$ax + [X $dx]}] [expr {$ax - [X $stage(dgi)]}] $track
            via via2 [expr {$ax - [X $stage(dgi)]}] $track
            vwire metal3 0.5 [expr {$ax - [X $stage(dgi)]}] $track [expr {$ys + 0.5}]

            # bottom plates
            set xb [expr {$ax + [X $driver(bp)]}]
            vwire metal3 0.5 $xb [expr {$driver(ytop) + 1.0}] [expr {$ys + 1.5}]
        }

        # output up to the stage and on to the next input
        vwire metal3 1.0 $ax [expr {$driver(ytop) + 1.0}] [expr {$ys + 1.0}]
        vwire metal4 1.0 $ax $t(ta) [expr {$ys + 1.0}]
        if {$i < 2} {
            set xj [expr {$ax + $pitch / 2.0}]
            via via3 $ax $t(tb)
            hwire metal4 1.0 $ax $xj $t(tb)
            box [g $xj]um [g $t(tb)]um [g $xj]um [g $t(tb)]um
            label n[expr {$i + 1}] FreeSans 0.5 0 0 0 c metal4
            vwire metal4 1.0 $xj $t(tb) $t(ta)
            hwire metal4 1.0 $xj [expr {$ax + $pitch}] $t(ta)
        } else {
            label_at VOUT metal3 $ax $t(tb) 7
        }

        # hold and ground of the stage
        set xh [expr {$ax + $stage(hold,A)}]
        vwire metal3 0.5 $xh $t(HOLD) [expr {$ys + 1.2}]
        via via2 $xh $t(HOLD)
        set xg [expr {$ax - 20.0}]
        stack $xg [expr {$ys + 7.0}] 1 3
        vwire metal3 0.5 $xg $t(GND) [expr {$ys + 7.0}]
        via via2 $xg $t(GND)

        # clock inputs to the buses below
        set side -1
        set xa [expr {$ax + [X $driver(in)]}]
        set xs [expr {$ax + [X $driver(sn)]}]
        vwire metal3 0.5 $xa -2.0 0.5
        via via2 $xa -2.0
        vwire metal3 0.5 $xs -4.0 0.5
        via via2 $xs -4.0
        set side 1
        set xa [expr {$ax + [X $driver(in)]}]
        set xs [expr {$ax + [X $driver(sn)]}]
        vwire metal3 0.5 $xa -3.0 0.5
        via via2 $xa -3.0
        vwire metal3 0.5 $xs -5.0 0.5
        via via2 $xs -5.0
    }

    # buses
    set xa [expr {-$driver(in) - 1.0}]
    set xb [expr {$xlast + $driver(in) + 1.0}]
    foreach y {-2.0 -3.0 -4.0 -5.0} net {PA PB S1 S2} index {1 2 3 4} {
        hwire metal2 0.5 $xa $xb $y
        label_at $net metal2 [expr {$xa + 0.5}] $y $index
    }
    hwire metal2 0.6 [expr {$driver(vpump,A)}] [expr {$xlast + $driver(vpump,B)}] 0.5
    hwire metal2 0.6 $xleft [expr {$xlast + $driver(gnd,B)}] 1.5
    hwire metal2 0.5 $xleft [expr {$xlast - 20.0}] $t(GND)
    hwire metal2 0.5 [expr {$stage(hold,A)}] [expr {$xlast + $stage(hold,A)}] $t(HOLD)
    foreach y [list 1.5 $t(GND)] {via via2 $xleft $y}
    vwire metal3 0.5 $xleft 1.5 $t(ta)

    via via3 $xleft $t(ta)
    hwire metal4 1.0 $xleft 0 $t(ta)
    label_at VPUMP metal2 [expr {$driver(vpump,A) + 0.5}] 0.5 5
    label_at GND metal2 [expr {$xleft + 0.5}] 1.5 8
    label_at HOLD metal2 [expr {$stage(hold,A) + 0.5}] $t(HOLD) 6
    save pumpcore
}

pumpcore
load pumpcore
gds write pumpcore.gds
set fh [open wells.txt w]
puts $fh [join $wells \n]
close $fh
quit -noprompt
