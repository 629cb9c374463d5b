# driver_core: the kit's device generators in two facing rows, each terminal strapped
# straight to its net's metal3 bus in the channel that the row faces

set root [file normalize [file join [file dirname [info script]] ..]]
set build $root/build/layout
file delete -force $build/mag
file mkdir $build/mag $root/build/gds

snap internal
drc off
load driver_core

# lengths are in Magic's internal grid of 5 nm
proc um {length} { return [expr {int(round($length * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# generated cells

proc shapes_of {def} {
    global build
    if {![file exists $build/mag/$def.mag]} {
        load $def
        save $build/mag/$def
        load driver_core
    }
    set found [dict create]
    set layer ""
    # a file without magscale is in lambda, twice the internal grid
    set scale 2
    set file [open $build/mag/$def.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend found $layer [lmap value [list $a $b $c $d] {expr {$value * $scale}}]
        }
    }
    close $file
    return $found
}

# place a device with its well's left edge at left and its centre at height y
proc device {name model width length fingers left y} {
    set w [format %.3f [expr {double($width) / $fingers}]]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $length nf $fingers \
        guard 1 glc 1 grc 1 gtc 1 gbc 1 viagl 100 viagr 0 viagt 0 viagb 0 topc 1 botc 1
    select cell $name
    set def [instance list celldef]
    lassign [box values] x1 y1 x2 y2
    set half_x [expr {($x2 - $x1) / 2}]
    set half_y [expr {($y2 - $y1) / 2}]
    move to $left [expr {$y - $half_y}]
    select clear
    set x [expr {$left + $half_x}]

    set edge [expr {int(round($w * 100.0))}]
    set shapes [shapes_of $def]
    set ring_type [expr {[string match n* $model] ? "psubdiffcont" : "nsubdiffcont"}]
    set ring_left 0
    set ring_top 0
    foreach r [dict get $shapes $ring_type] {
        lassign $r a b c d
        if {$d - $b > $c - $a && $a < $ring_left} { set ring_left [expr {($a + $c) / 2}] }
        if {$c - $a > $d - $b && $b > $ring_top} { set ring_top [expr {($b + $d) / 2}] }
    }
    set stripes {}
    set top {}
    set bottom {}
    set top_y {0 0}
    set bottom_y {0 0}
    foreach r [dict get $shapes viali] {
        lassign $r a b c d
        set middle [expr {($a + $c) / 2}]
        if {$middle <= $ring_left + 20} continue
        if {$b > $edge} {
            lappend top [expr {$x + $middle}]
            set top_y [list [expr {$y + $b}] [expr {$y + $d}]]
        } elseif {$d < -$edge} {
            lappend bottom [expr {$x + $middle}]
            set bottom_y [list [expr {$y + $b}] [expr {$y + $d}]]
        } else {
            lappend stripes [expr {$x + $middle}]
        }
    }
    return [dict create x $x y $y edge $edge half_x $half_x half_y $half_y fingers $fingers \
        stripes [lsort -integer -unique $stripes] \
        top [lsort -integer -unique $top] bottom [lsort -integer -unique $bottom] \
        top_y $top_y bottom_y $bottom_y \
        ring_left [expr {$x + $ring_left}] ring_top $ring_top]
}

# channel buses

set buses [dict create]
set reach [dict create]

proc bus {net y width} {
    global buses channel
    dict set buses $channel:$net [list [expr {$y - $width / 2}] [expr {$y + $width / 2}]]
}

# strap a terminal from height from on layer m2 or m4 to its net's bus; side is +1 up, -1 down
proc strap {net layer x1 x2 from side} {
    global buses reach channel
    set net $channel:$net
    lassign [dict get $buses $net] bottom top
    if {$x2 - $x1 < [um 0.3]} {
        set middle [expr {($x1 + $x2) / 2}]
        set x1 [expr {$middle - [um 0.13]}]
        set x2 [expr {$middle + [um 0.13]}]
    }
    if {$layer eq "m2"} {
        set far [expr {$side > 0 ? $top + [um 0.06] : $bottom - [um 0.06]}]
        rect m2 $x1 $from $x2 $far
        set pad_x1 [expr {min($x1, ($x1 + $x2) / 2 - [um 0.15])}]
        set pad_x2 [expr {max($x2, ($x1 + $x2) / 2 + [um 0.15])}]
        rect m2 $pad_x1 [expr {$bottom - [um 0.06]}] $pad_x2 [expr {$top + [um 0.06]}]
        rect via2 [expr {$pad_x1 + [um 0.01]}] [expr {$bottom + [um 0.025]}] \
            [expr {$pad_x2 - [um 0.01]}] [expr {$top - [um 0.025]}]
    } else {
        set middle [expr {($x1 + $x2) / 2}]
        set x1 [expr {min($x1, $middle - [um 0.17])}]
        set x2 [expr {max($x2, $middle + [um 0.17])}]
        set far [expr {$side > 0 ? $top - [um 0.035] : $bottom + [um 0.035]}]
        rect m4 $x1 $from $x2 $far
        rect via3 [expr {$x1 + [um 0.005]}] [expr {$bottom + [um 0.04]}] \
            [expr {$x2 - [um 0.005]}] [expr {$top - [um 0.04]}]
    }
    set low [expr {$x1 - [um 0.25]}]
    set high [expr {$x2 + [um 0.25]}]
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] old_low old_high
        set low [expr {min($low, $old_low)}]
        set high [expr {max($high, $old_high)}]
    }
    dict set reach $net [list $low $high]
}

proc draw_buses {} {
    global buses reach
    global ports
    dict for {key span} $reach {
        lassign [dict get $buses $key] bottom top
        lassign $span low high
        rect m3 $low $bottom $high $top
        set net [lindex [split $key :] 1]
        set y [expr {($bottom + $top) / 2}]
        box values [expr {$low + [um 0.2]}] $y [expr {$low + [um 0.2]}] $y
        label $net c metal3
        if {$net in $ports} { port make }
    }
}

# wells and taps

proc tap {diffusion x1 x2 y} {
    tap_box $diffusion $x1 [expr {$y - [um 0.2]}] $x2 [expr {$y + [um 0.2]}]
}

proc tap_box {diffusion x1 y1 x2 y2} {
    set contact [expr {$diffusion eq "nsd" ? "nsc" : "psc"}]
    set horizontal [expr {$x2 - $x1 > $y2 - $y1}]
    set ix [expr {$horizontal ? [um 0.12] : [um 0.115]}]
    set iy [expr {$horizontal ? [um 0.115] : [um 0.12]}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + $ix}] [expr {$y1 + $iy}] [expr {$x2 - $ix}] [expr {$y2 - $iy}]
    set lx [expr {$horizontal ? [um 0.04] : [um 0.115]}]
    set ly [expr {$horizontal ? [um 0.115] : [um 0.04]}]
    rect li [expr {$x1 + $lx}] [expr {$y1 + $ly}] [expr {$x2 - $lx}] [expr {$y2 - $ly}]
    set mx [expr {$horizontal ? [um 0.2] : [um 0.115]}]
    set my [expr {$horizontal ? [um 0.115] : [um 0.2]}]
    rect mcon [expr {$x1 + $mx}] [expr {$y1 + $my}] [expr {$x2 - $mx}] [expr {$y2 - $my}]
    set ox [expr {$horizontal ? [um 0.14] : [um 0.055]}]
    set oy [expr {$horizontal ? [um 0.055] : [um 0.14]}]
    rect m1 [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 - $ox}] [expr {$y2 - $oy}]
}

# a guard ring of four tap strips, with nwell under an N+ ring, strapped to its supply at the top left
proc guard_ring {diffusion net x1 y1 x2 y2 side} {
    set t [um 0.4]
    if {$diffusion eq "nsd"} {
        rect nwell [expr {$x1 - [um 0.45]}] [expr {$y1 - [um 0.45]}] [expr {$x2 + [um 0.45]}] [expr {$y1 + $t + [um 0.45]}]
        rect nwell [expr {$x1 - [um 0.45]}] [expr {$y2 - $t - [um 0.45]}] [expr {$x2 + [um 0.45]}] [expr {$y2 + [um 0.45]}]
        rect nwell [expr {$x1 - [um 0.45]}] [expr {$y1 - [um 0.45]}] [expr {$x1 + $t + [um 0.45]}] [expr {$y2 + [um 0.45]}]
        rect nwell [expr {$x2 - $t - [um 0.45]}] [expr {$y1 - [um 0.45]}] [expr {$x2 + [um 0.45]}] [expr {$y2 + [um 0.45]}]
    }
    tap_box $diffusion $x1 $y1 $x2 [expr {$y1 + $t}]
    tap_box $diffusion $x1 [expr {$y2 - $t}] $x2 $y2
    tap_box $diffusion $x1 $y1 [expr {$x1 + $t}] $y2
    tap_box $diffusion [expr {$x2 - $t}] $y1 $x2 $y2
    rect m1 [expr {$x1 + [um 0.055]}] [expr {$y1 + [um 0.055]}] [expr {$x1 + $t - [um 0.055]}] [expr {$y2 - [um 0.055]}]
    set x [expr {$x1 + $t / 2}]
    set y [expr {$side > 0 ? $y2 - $t / 2 : $y1 + $t / 2}]
    via1_pad $x $y
    strap $net m2 $x $x $y $side
}

# a P+ strip to VSS and an N+ strip to VDDIO across a row, between its VDD and VDDIO devices
proc guard_strips {y side} {
    global cursor previous well_end
    set half [um 5.5]
    set x [expr {$cursor + [um 0.8]}]
    tap_box psd $x [expr {$y - $half}] [expr {$x + [um 0.4]}] [expr {$y + $half}]
    via1_pad [expr {$x + [um 0.2]}] [expr {$y + $side * ($half - [um 0.3])}]
    strap VSS m2 [expr {$x + [um 0.2]}] [expr {$x + [um 0.2]}] [expr {$y + $side * ($half - [um 0.3])}] $side
    set x [expr {$x + [um 1.9]}]
    rect nwell [expr {$x - [um 0.45]}] [expr {$y - $half - [um 0.45]}] [expr {$x + [um 0.85]}] [expr {$y + $half + [um 0.45]}]
    tap_box nsd $x [expr {$y - $half}] [expr {$x + [um 0.4]}] [expr {$y + $half}]
    via1_pad [expr {$x + [um 0.2]}] [expr {$y + $side * ($half - [um 0.3])}]
    strap VDDIO m2 [expr {$x + [um 0.2]}] [expr {$x + [um 0.2]}] [expr {$y + $side * ($half - [um 0.3])}] $side
    set cursor [expr {$x + [um 0.85]}]
    set well_end $cursor
    set previous pw
}

# an isolated p-well: deep n-well under the device, its n-well ring tied to VDDIO by a strap
proc isolate {d side} {
    set x [dict get $d x]
    set y [dict get $d y]
    set hx [expr {[dict get $d half_x] + [um 1.33]}]
    set hy [expr {[dict get $d half_y] + [um 1.33]}]
    set x1 [expr {$x - $hx}]
    set x2 [expr {$x + $hx}]
    set y1 [expr {$y - $hy}]
    set y2 [expr {$y + $hy}]
    set inner [um 1.03]
    set outer [um 0.4]
    rect dnwell $x1 $y1 $x2 $y2
    rect pwell [expr {$x1 + $inner}] [expr {$y1 + $inner}] [expr {$x2 - $inner}] [expr {$y2 - $inner}]
    rect nwell [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x1 + $inner}] [expr {$y2 + $outer}]
    rect nwell [expr {$x2 - $inner}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
    rect nwell [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y1 + $inner}]
    rect nwell [expr {$x1 - $outer}] [expr {$y2 - $inner}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
    set tap_y [expr {$side > 0 ? $y2 - [um 0.3] : $y1 + [um 0.3]}]
    tap nsd [expr {$x1 - [um 0.2]}] [expr {$x2 + [um 0.2]}] $tap_y
    set strap_x [expr {$x1 + [um 0.3]}]
    via1_pad $strap_x $tap_y
    strap VDDIO m2 $strap_x $strap_x $tap_y $side
}

proc via1_pad {x y} {
    rect m1 [expr {$x - [um 0.16]}] [expr {$y - [um 0.13]}] [expr {$x + [um 0.16]}] [expr {$y + [um 0.13]}]
    rect via1 [expr {$x - [um 0.13]}] [expr {$y - [um 0.13]}] [expr {$x + [um 0.13]}] [expr {$y + [um 0.13]}]
    rect m2 [expr {$x - [um 0.13]}] [expr {$y - [um 0.16]}] [expr {$x + [um 0.13]}] [expr {$y + [um 0.16]}]
}

# terminals: drains on metal2, sources lifted to metal3 and strapped on metal4, gate and body on metal2
proc wire {d drain gate source body side wide} {
    set stripes [dict get $d stripes]
    set count [llength $stripes]
    set edge [dict get $d edge]
    set y [dict get $d y]
    set drains {}
    set sources {}
    for {set i 0} {$i < $count} {incr i} {
        lappend [expr {$i % 2 ? "sources" : "drains"}] [lindex $stripes $i]
    }
    set last [lindex $stripes end]

    if {$count == 2} {
        set xd [lindex $drains 0]
        set xs [lindex $sources 0]
        via1_pad $xd $y
        strap $drain m2 $xd $xd $y $side
        rect m1 [expr {$xs - [um 0.13]}] [expr {$y - [um 0.16]}] [expr {$xs + [um 0.13]}] [expr {$y + [um 0.16]}]
        rect via1 [expr {$xs - [um 0.13]}] [expr {$y - [um 0.13]}] [expr {$xs + [um 0.13]}] [expr {$y + [um 0.13]}]
        rect m2 [expr {$xs - [um 0.14]}] [expr {$y - [um 0.185]}] [expr {$xs + [um 0.14]}] [expr {$y + [um 0.185]}]
        rect via2 [expr {$xs - [um 0.14]}] [expr {$y - [um 0.14]}] [expr {$xs + [um 0.14]}] [expr {$y + [um 0.14]}]
        rect m3 [expr {$xs - [um 0.25]}] [expr {$y - [um 0.25]}] [expr {$xs + [um 0.25]}] [expr {$y + [um 0.25]}]
        rect via3 [expr {$xs - [um 0.16]}] [expr {$y - [um 0.16]}] [expr {$xs + [um 0.16]}] [expr {$y + [um 0.16]}]
        strap $source m4 $xs $xs [expr {$y - $side * [um 0.17]}] $side
    } else {
        set band [expr {min([um 1.5], ($edge * 2 - [um 0.6]) / 2)}]
        set near [expr {$y + $side * ($edge - [um 0.08])}]
        set near_in [expr {$near - $side * $band}]
        set far [expr {$y - $side * ($edge - [um 0.08])}]
        set far_in [expr {$far + $side * $band}]
        set sign $side
        foreach x $drains {
            rect m1 [expr {$x - [um 0.13]}] $near [expr {$x + [um 0.13]}] $near_in
            rect via1 [expr {$x - [um 0.13]}] [expr {$near - $sign * [um 0.03]}] \
                [expr {$x + [um 0.13]}] [expr {$near_in + $sign * [um 0.03]}]
        }
        set d1 [expr {[lindex $drains 0] - [um 0.13]}]
        set d2 [expr {[lindex $drains end] + [um 0.13]}]
        rect m2 $d1 $near $d2 $near_in
        foreach x $sources {
            rect m1 [expr {$x - [um 0.13]}] $far [expr {$x + [um 0.13]}] $far_in
            rect via1 [expr {$x - [um 0.13]}] [expr {$far + $sign * [um 0.03]}] \
                [expr {$x + [um 0.13]}] [expr {$far_in - $sign * [um 0.03]}]
            rect m2 [expr {$x - [um 0.185]}] $far [expr {$x + [um 0.185]}] $far_in
            rect via2 [expr {$x - [um 0.14]}] [expr {$far + $sign * [um 0.045]}] \
                [expr {$x + [um 0.14]}] [expr {$far_in - $sign * [um 0.045]}]
        }
        set s1 [expr {[lindex $sources 0] - [um 0.25]}]
        set s2 [expr {[lindex $sources end] + [um 0.25]}]
        rect m3 $s1 $far $s2 $far_in
        set middle [expr {([lindex $stripes 0] + $last) / 2}]
        switch $wide {
            full {
                set drain_span [list $d1 $d2]
                set source_span [list [expr {[dict get $d ring_left] + [um 0.45]}] [expr {$last + [um 0.3]}]]
            }
            left {
                set drain_span [list $d1 [expr {$middle - [um 0.5]}]]
                set source_span [list [expr {$middle + [um 0.5]}] [expr {$s2 - [um 0.055]}]]
            }
            right {
                set drain_span [list [expr {$middle + [um 0.5]}] $d2]
                set source_span [list [expr {$s1 + [um 0.055]}] [expr {$middle - [um 0.5]}]]
            }
            default {
                set xs [lindex $sources [expr {[llength $sources] / 2}]]
                set drain_span [list [lindex $drains 0] [lindex $drains 0]]
                set source_span [list $xs $xs]
            }
        }
        lassign $source_span x1 x2
        if {$x2 - $x1 < [um 0.34]} {
            set v1 [expr {$x1 - [um 0.16]}]
            set v2 [expr {$x2 + [um 0.16]}]
        } else {
            set v1 [expr {max($x1 + [um 0.01], $s1 + [um 0.06])}]
            set v2 [expr {min($x2 - [um 0.01], $s2 - [um 0.06])}]
        }
        rect via3 $v1 [expr {$far + $sign * [um 0.04]}] $v2 [expr {$far_in - $sign * [um 0.04]}]
        strap $source m4 $x1 $x2 $far $side
        strap $drain m2 {*}$drain_span $near $side
    }

    # gate bars join the contacts on each side; a jumper past the last stripe joins the bars
    set xj [expr {$last + [um 0.62]}]
    set bar [dict create]
    set primary [expr {$side > 0 ? "top" : "bottom"}]
    set other [expr {$side > 0 ? "bottom" : "top"}]
    set interleaved [expr {[llength [dict get $d $primary]] < [dict get $d fingers]}]
    foreach end [list $primary $other] {
        set gates [dict get $d $end]
        if {![llength $gates]} continue
        lassign [dict get $d ${end}_y] g1 g2
        set g1 [expr {$g1 - [um 0.03]}]
        set g2 [expr {$g2 + [um 0.03]}]
        rect m1 [expr {[lindex $gates 0] - [um 0.115]}] $g1 [expr {$xj + [um 0.16]}] $g2
        set gy [expr {($g1 + $g2) / 2}]
        if {$end eq $primary || $interleaved} { via1_pad $xj $gy }
        dict set bar $end $gy
    }
    if {$interleaved} {
        rect m2 [expr {$xj - [um 0.13]}] [dict get $bar $other] [expr {$xj + [um 0.13]}] [dict get $bar $primary]
    }
    strap $gate m2 $xj $xj [dict get $bar $primary] $side

    # a body on the source is tied to it across the device on metal3, which saves a strap
    # beside the drain's
    set xb [dict get $d ring_left]
    if {$body eq $source} {
        set yt [expr {$count == 2 ? $y : ($far + $far_in) / 2}]
        set xt [expr {$count == 2 ? $xs : [lindex $sources 0]}]
        via1_pad $xb $yt
        rect m2 [expr {$xb - [um 0.185]}] [expr {$yt - [um 0.185]}] [expr {$xb + [um 0.185]}] [expr {$yt + [um 0.185]}]
        rect via2 [expr {$xb - [um 0.14]}] [expr {$yt - [um 0.14]}] [expr {$xb + [um 0.14]}] [expr {$yt + [um 0.14]}]
        rect m3 [expr {$xb - [um 0.25]}] [expr {$yt - [um 0.25]}] $xt [expr {$yt + [um 0.25]}]
        return
    }
    set yb [expr {$y + $side * ([dict get $d ring_top] - [um 0.3])}]
    via1_pad $xb $yb
    strap $body m2 $xb $xb $yb $side
}

# rows

set row_gap {sub,sub 0.4 sub,pw 0.6 pw,sub 0.6 pw,pw 1.4 sub,iso 0.6 iso,sub 0.6 pw,iso 4.2 iso,pw 4.2 iso,iso -0.8 pw,res 1.5 res,iso 1.5}

proc kind {model body} {
    if {[string match p* $model]} { return pw }
    if {$body eq "VSS"} { return sub }
    return iso
}

# devices: {name model W L nf drain gate source body ?well?}; wide maps a device to the half of it
# (left or right, or full) that its drain strap covers, its source strap taking the other.
# Deep n-wells keep 6.3 um from each other unless they touch, and 4.5 um from every other n-well.
proc row {devices y side {wide {}}} {
    global row_gap cursor previous deep_end well_end placed
    foreach one $devices {
        lassign $one name model width length fingers drain gate source body well
        set k [expr {$well eq "" ? [kind $model $body] : $well}]
        set margin [expr {$k eq "iso" ? [um 1.73] : 0}]
        set left [expr {$cursor + ($previous eq "" ? 0 : [um [dict get $row_gap $previous,$k]])}]
        if {$k eq "pw"} {
            set left [expr {max($left, $deep_end + [um 4.6])}]
        } elseif {$k eq "iso" && $previous ne "iso"} {
            set left [expr {max($left, $well_end + [um 4.2], $deep_end + [um 6.0])}]
        }
        if {$k eq "res"} {
            set d [resistor $name $model $length $left $y $side $drain $source]
            dict set placed $name [list [expr {[dict get $d x] - [dict get $d half_x]}] [expr {[dict get $d x] + [dict get $d half_x]}]]
            set cursor [expr {[dict get $d x] + [dict get $d half_x]}]
            set previous $k
            continue
        }
        set d [device $name $model $width $length $fingers [expr {$left + $margin}] $y]
        dict set placed $name [list [expr {[dict get $d x] - [dict get $d half_x]}] [expr {[dict get $d x] + [dict get $d half_x]}]]
        wire $d $drain $gate $source $body $side [expr {[dict exists $wide $name] ? [dict get $wide $name] : {}}]
        if {$k eq "iso"} { isolate $d $side }
        set cursor [expr {[dict get $d x] + [dict get $d half_x] + $margin}]
        if {$k eq "iso"} { set deep_end [expr {$cursor - [um 0.4]}] }
        if {$k eq "pw"} { set well_end $cursor }
        set previous $k
    }
}

# a spine joins a net's buses in two channels at x, on metal2 or on metal4
proc spine {net x width {from A} {to B} {layer m2}} {
    global buses reach
    set x1 [expr {$x - $width / 2}]
    set x2 [expr {$x + $width / 2}]
    set ends {}
    foreach key [list $from:$net $to:$net] {
        lassign [dict get $buses $key] bottom top
        lappend ends $bottom $top
        if {$layer eq "m2"} {
            rect via2 [expr {$x1 + [um 0.01]}] [expr {$bottom + [um 0.025]}] [expr {$x2 - [um 0.01]}] [expr {$top - [um 0.025]}]
        } else {
            rect via3 [expr {$x1 + [um 0.01]}] [expr {$bottom + [um 0.04]}] [expr {$x2 - [um 0.01]}] [expr {$top - [um 0.04]}]
        }
        if {[dict exists $reach $key]} {
            lassign [dict get $reach $key] low high
        } else {
            lassign [list $x1 $x2] low high
        }
        dict set reach $key [list [expr {min($low, $x1 - [um 0.25])}] [expr {max($high, $x2 + [um 0.25])}]]
    }
    set margin [expr {$layer eq "m2" ? [um 0.06] : [um -0.035]}]
    rect $layer $x1 [expr {[tcl::mathfunc::min {*}$ends] - $margin}] $x2 [expr {[tcl::mathfunc::max {*}$ends] + $margin}]
}

# a MIM capacitor with its plates strapped on metal4; the kit's generator puts the bottom
# plate's via3 column at the right edge
proc capacitor {name w l left y side top bottom} {
    global build
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    select cell $name
    set def [instance list celldef]
    lassign [box values] x1 y1 x2 y2
    set half_x [expr {($x2 - $x1) / 2}]
    set half_y [expr {($y2 - $y1) / 2}]
    move to $left [expr {$y - $half_y}]
    select clear
    set x [expr {$left + $half_x}]
    set shapes [shapes_of $def]
    lassign [lindex [dict get $shapes mimcapcontact] 0] a b c d
    set middle [expr {$x + ($a + $c) / 2}]
    set edge [expr {$y + $side * ($d - [um 0.5])}]
    strap $top m4 [expr {$middle - [um 1]}] [expr {$middle + [um 1]}] $edge $side
    set a 1000000
    set c -1000000
    foreach r [dict get $shapes via3] {
        lassign $r ra rb rc rd
        set a [expr {min($a, $ra)}]
        set c [expr {max($c, $rc)}]
        set d $rd
    }
    strap $bottom m4 [expr {$x + $a - [um 0.08]}] [expr {$x + $c + [um 0.08]}] [expr {$y + $side * ($d - [um 0.5])}] $side
    return [expr {$x + $half_x}]
}

# a string of 400 um res_high_po units as one snake of 50 um stripes, with no guard ring, its left
# edge at left and its bottom at y; both ends sit at the bottom, where li runs down past the
# poly contact to a metal1 pad, since an mcon cannot sit on the contact itself
proc resistor_string {name units left y from to} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l 50 nx [expr {8 * $units}] snake 1 guard 0
    select cell $name
    set def [instance list celldef]
    lassign [box values] x1 y1 x2 y2
    set half_x [expr {($x2 - $x1) / 2}]
    set half_y [expr {($y2 - $y1) / 2}]
    move to $left $y
    select clear
    set x [expr {$left + $half_x}]
    set middle_y [expr {$y + $half_y}]
    set ends [lsort -integer -index 0 [dict get [shapes_of $def] xpolycontact]]
    foreach end $ends net [list $from $to] {
        lassign $end a b c d
        set cx [expr {$x + ($a + $c) / 2}]
        set bottom [expr {$middle_y + $b}]
        rect li [expr {$x + $a}] [expr {$bottom - [um 0.6]}] [expr {$x + $c}] [expr {$middle_y + $d}]
        rect mcon [expr {$cx - [um 0.085]}] [expr {$bottom - [um 0.485]}] [expr {$cx + [um 0.085]}] [expr {$bottom - [um 0.315]}]
        via1_pad $cx [expr {$bottom - [um 0.4]}]
        strap $net m2 $cx $cx [expr {$bottom - [um 0.4]}] -1
    }
    return [expr {$x + $half_x}]
}

# a poly resistor standing in the row, each contact strapped up on metal2 beside the other's
proc resistor {name model length left y side top bottom} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name l $length guard 0
    select cell $name
    set def [instance list celldef]
    lassign [box values] x1 y1 x2 y2
    set half_x [expr {($x2 - $x1) / 2}]
    set half_y [expr {($y2 - $y1) / 2}]
    move to $left [expr {$y - $half_y}]
    select clear
    set x [expr {$left + $half_x}]
    foreach r [dict get [shapes_of $def] viali] {
        lassign $r a b c d
        set contact([expr {$b > 0 ? "upper" : "lower"}]) [expr {$y + ($b + $d) / 2}]
    }
    set near [expr {$side > 0 ? "upper" : "lower"}]
    set far [expr {$side > 0 ? "lower" : "upper"}]
    set offset [expr {$half_x / 2}]
    via1_pad [expr {$x - $offset}] $contact($near)
    strap $top m2 [expr {$x - $offset}] [expr {$x - $offset}] $contact($near) $side
    via1_pad [expr {$x + $offset}] $contact($far)
    strap $bottom m2 [expr {$x + $offset}] [expr {$x + $offset}] $contact($far) $side
    return [dict create x $x half_x $half_x]
}

# schematic devices, {name model W L nf drain gate source body}, with nets named as signoff flattens them

proc output_unit {k bit} {
    set up xoutput_up_mid$k
    set down xoutput_down_mid$k
    return [list \
        [list xoutput_XM5_$k nfet_01v8 0.42 1 1 VDDIO VN $up $up] \
        [list xoutput_XM1_$k pfet_01v8_lvt 48 0.6 12 $up PG$bit VDDIO VDDIO] \
        [list xoutput_XM2_$k pfet_01v8_lvt 435 0.35 87 xoutput_up_drain$k VP $up VDDIO] \
        [list xoutput_XR_$k res_high_po_5p73 5.73 1.2 1 PAD - xoutput_up_drain$k VSS res] \
        [list xoutput_XM3_$k nfet_01v8_lvt 200 0.15 40 PAD VN $down $down] \
        [list xoutput_XM4_$k nfet_01v8 10 0.15 2 $down NG$bit VSS VSS] \
        [list xoutput_XM6_$k pfet_01v8_lvt 0.42 16 1 VSS VP $down $down]]
}

proc output_dummy {k} {
    return [list \
        [list xdummy_XM1_$k pfet_01v8_lvt 48 0.6 12 VDDIO VDDIO VDDIO VDDIO] \
        [list xdummy_XM2_$k pfet_01v8_lvt 435 0.35 87 VDDIO VDDIO VDDIO VDDIO] \
        [list xdummy_XM3_$k nfet_01v8_lvt 200 0.15 40 VSS VSS VSS VSS iso] \
        [list xdummy_XM4_$k nfet_01v8 10 0.15 2 VSS VSS VSS VSS]]
}

# decoupling of the cascode gates, {top bottom count} of 20 x 20 um MIM capacitors, and each
# unit's 10 x 10 um capacitor from down_mid to VSS
set decoupling {VDDIO VN 8 VN VSS 6 VDDIO VP 12 VP VSS 16}
set middle_capacitor {10 10}

# the pull-up's and pull-down's straps to PAD sit side by side, clear of both middle nodes
set unit_straps {XM1 right XM2 right XM3 left XM4 full}

set predriver_devices {
    {XM1 nfet_01v8 1 0.15 1 data_b DIN VSS VSS}
    {XM2 pfet_01v8 2 0.15 1 data_b DIN VDD VDD}
    {XM64 nfet_01v8 2 2 1 VSS data_b VSS VSS}
    {XM66 nfet_01v8 3 0.15 1 ready_b OFF0 ready_b_stack1 VSS}
    {XM67 nfet_01v8 3 0.15 1 ready_b_stack1 OFF1 ready_b_stack2 VSS}
    {XM68 nfet_01v8 3 0.15 1 ready_b_stack2 OFF2 VSS VSS}
    {XM69 pfet_01v8 1 0.15 1 ready_b OFF0 VDD VDD}
    {XM70 pfet_01v8 1 0.15 1 ready_b OFF1 VDD VDD}
    {XM71 pfet_01v8 1 0.15 1 ready_b OFF2 VDD VDD}
    {XM11 nfet_01v8 3 0.15 1 down_b_stack1 OE VSS VSS}
    {XM12 nfet_01v8 3 0.15 1 down_b data_b down_b_stack1 VSS}
    {XM13 nfet_01v8 2 0.15 1 down ready_b VSS VSS}
    {XM14 pfet_01v8 1 0.15 1 down_b OE VDD VDD}
    {XM15 pfet_01v8 2 0.15 1 down_b data_b VDD VDD}
    {XM16 pfet_01v8 8 0.15 1 down ready_b down_stack VDD}
    {XM17 nfet_01v8 2 0.15 1 down down_b VSS VSS}
    {XM18 pfet_01v8 8 0.15 1 down_stack down_b VDD VDD}
    {XM19 nfet_01v8 2 0.15 1 up_b_stack1 OE VSS VSS}
    {XM20 nfet_01v8 2 0.15 1 up_b DIN up_b_stack1 VSS}
    {XM21 pfet_01v8 2 0.15 1 up_b OE VDD VDD}
    {XM22 pfet_01v8 4 0.15 1 up_b DIN VDD VDD}
    {XM23 nfet_01v8 6 0.15 1 up up_b VSS VSS}
    {XM24 pfet_01v8 6 0.15 1 up up_b VDD VDD}
    {XM65 nfet_01v8 2 2 1 VSS up_b VSS VSS}
    {XM25 nfet_01v8 3 0.15 1 NG0_b_stack1 NCODE0 VSS VSS}
    {XM26 nfet_01v8 3 0.15 1 NG0_b down NG0_b_stack1 VSS}
    {XM27 pfet_01v8 2 0.15 1 NG0_b down VDD VDD}
    {XM28 pfet_01v8 1 0.15 1 NG0_b NCODE0 VDD VDD}
    {XM29 nfet_01v8 1 0.15 1 NG0 NG0_b VSS VSS}
    {XM30 pfet_01v8 1.26 0.15 1 NG0 NG0_b VDD VDD}
    {XM31 nfet_01v8 4 0.15 1 PIB0_stack1 PCODE0 VSS VSS}
    {XM32 nfet_01v8 4 0.15 1 PIB0 up PIB0_stack1 VSS}
    {XM33 pfet_01v8 8 0.15 1 PIB0 up VDD VDD}
    {XM34 pfet_01v8 4 0.15 1 PIB0 PCODE0 VDD VDD}
    {XM35 nfet_01v8 3 0.15 1 PI0 PIB0 VSS VSS}
    {XM36 pfet_01v8 8 0.15 1 PI0 PIB0 VDD VDD}
    {XM37 nfet_01v8 3 0.15 1 NG1_b_stack1 NCODE1 VSS VSS}
    {XM38 nfet_01v8 3 0.15 1 NG1_b down NG1_b_stack1 VSS}
    {XM39 pfet_01v8 2 0.15 1 NG1_b down VDD VDD}
    {XM40 pfet_01v8 1 0.15 1 NG1_b NCODE1 VDD VDD}
    {XM41 nfet_01v8 2 0.15 1 NG1 NG1_b VSS VSS}
    {XM42 pfet_01v8 2.5 0.15 1 NG1 NG1_b VDD VDD}
    {XM43 nfet_01v8 4 0.15 1 PIB1_stack1 PCODE1 VSS VSS}
    {XM44 nfet_01v8 4 0.15 1 PIB1 up PIB1_stack1 VSS}
    {XM45 pfet_01v8 8 0.15 1 PIB1 up VDD VDD}
    {XM46 pfet_01v8 4 0.15 1 PIB1 PCODE1 VDD VDD}
    {XM47 nfet_01v8 3 0.15 1 PI1 PIB1 VSS VSS}
    {XM48 pfet_01v8 8 0.15 1 PI1 PIB1 VDD VDD}
    {XM49 nfet_01v8 3 0.15 1 NG2_b_stack1 NCODE2 VSS VSS}
    {XM50 nfet_01v8 3 0.15 1 NG2_b down NG2_b_stack1 VSS}
    {XM51 pfet_01v8 2 0.15 1 NG2_b down VDD VDD}
    {XM52 pfet_01v8 1 0.15 1 NG2_b NCODE2 VDD VDD}
    {XM53 nfet_01v8 4 0.15 1 NG2 NG2_b VSS VSS}
    {XM54 pfet_01v8 5 0.15 1 NG2 NG2_b VDD VDD}
    {XM55 nfet_01v8 4 0.15 1 PIB2_stack1 PCODE2 VSS VSS}
    {XM56 nfet_01v8 4 0.15 1 PIB2 up PIB2_stack1 VSS}
    {XM57 pfet_01v8 8 0.15 1 PIB2 up VDD VDD}
    {XM58 pfet_01v8 4 0.15 1 PIB2 PCODE2 VDD VDD}
    {XM59 nfet_01v8 3 0.15 1 PI2 PIB2 VSS VSS}
    {XM60 pfet_01v8 8 0.15 1 PI2 PIB2 VDD VDD}
}
set predriver_ports {DIN OE NCODE0 NCODE1 NCODE2 PCODE0 PCODE1 PCODE2 NG0 NG1 NG2 PI0 PI1 PI2 PIB0 PIB1 PIB2 OFF0 OFF1 OFF2 VDD VSS}

set shifter_devices {
    {XM12 pfet_01v8 0.42 1 1 VSS VP foot_a foot_a}
    {XM14 pfet_01v8_lvt 0.42 2 1 VSS VP out_foot out_foot}
    {XM19 pfet_01v8_hvt 0.42 1 1 vdd_missing VDD VN VN}
    {XM16 pfet_01v8_lvt 200 0.35 40 out_center VPS OUT OUT}
    {XM2 pfet_01v8_lvt 20 0.35 4 center_a VPS top_a top_a}
    {XM13 pfet_01v8 0.42 1 1 VSS VP foot_b foot_b}
    {XM6 pfet_01v8_lvt 30 0.35 6 center_b VPS top_b top_b}
    {XM15 pfet_01v8 48 0.15 12 OUT top_b VDDIO VDDIO}
    {XM1 pfet_01v8 2.4 0.15 1 top_a top_b VDDIO VDDIO}
    {XM5 pfet_01v8 4.8 0.15 1 top_b top_a VDDIO VDDIO}
    {XM4 nfet_01v8 2 0.15 1 foot_a IN VSS VSS}
    {XM8 nfet_01v8 6 0.15 1 foot_b INB VSS VSS}
    {XM18 nfet_01v8 8 0.15 1 out_foot IN VSS VSS}
    {XM20 nfet_01v8 0.42 0.15 1 vdd_missing VDD VSS VSS}
    {XM21 nfet_01v8 0.42 0.15 1 foot_b vdd_missing VSS VSS}
    {XM44 nfet_01v8 3 2 1 VSS foot_a VSS VSS}
    {XM45 nfet_01v8 3 2 1 VSS foot_b VSS VSS}
    {XM10 nfet_01v8 2 0.5 1 VDDIO VN top_b top_b}
    {XM9 nfet_01v8 2 0.5 1 VDDIO VN top_a top_a}
    {XM3 nfet_01v8_lvt 20 0.15 4 cascode_a VN foot_a foot_a}
    {XM57 nfet_01v8_lvt 20 0.15 4 center_a center_a cascode_a cascode_a}
    {XM7 nfet_01v8_lvt 20 0.15 4 cascode_b VN foot_b foot_b}
    {XM58 nfet_01v8_lvt 20 0.15 4 center_b center_b cascode_b cascode_b}
    {XM17 nfet_01v8_lvt 200 0.15 40 out_cascode VN out_foot out_foot}
    {XM59 nfet_01v8_lvt 100 0.15 20 out_center out_center out_cascode out_cascode}
    {XM11 nfet_01v8 0.42 8 1 VDDIO VN OUT OUT}
    {XM46 pfet_01v8_lvt 10 0.6 2 sense_top OUT VDDIO VDDIO}
    {XM47 pfet_01v8_lvt 30 0.6 6 sense_mid VP sense_top sense_top}
    {XM55 nfet_01v8_lvt 0.42 8 1 VDDIO VN sense_top sense_top}
    {XM60 nfet_01v8_lvt 8 0.15 1 sense_mid sense_mid sense_cascode sense_cascode}
    {XM54 nfet_01v8_lvt 8 0.15 1 sense_cascode VN sense_low VSS}
    {XM48 nfet_01v8_lvt 8 0.15 1 sense_low VDD sense VSS}
    {XM49 nfet_01v8 6 0.5 1 sense VP sense_foot VSS}
    {XM53 nfet_01v8 2 0.15 1 sense_foot INB VSS VSS}
    {XM56 nfet_01v8 0.42 0.5 1 sense INB VSS VSS}
    {XM50 pfet_01v8 0.42 1 1 sense OFF VDD VDD}
    {XM51 nfet_01v8_lvt 4 0.15 1 OFF sense VSS VSS}
    {XM52 pfet_01v8 4 0.15 1 OFF sense VDD VDD}
}
set shifter_ports {IN INB OUT OFF VN VP VPS VDD VDDIO VSS}

set pbias_devices {
    {XM6 pfet_01v8 2 4 1 mirror mirror VDD VDD}
    {XM7 pfet_01v8 2 4 1 gate mirror VDD VDD}
    {XM1 pfet_01v8_lvt 2 8 1 VPS VPS drop drop}
    {XM4 nfet_01v8 4 2 1 mirror vset tail VSS}
    {XM5 nfet_01v8 4 2 1 gate fb tail VSS}
    {XM3 nfet_01v8_lvt 4 2 1 cascode gate fb VSS}
    {XM2 nfet_01v8 1 1 1 VPS VN cascode VSS}
}
set pbias_ports {VREF VPS VN VDD VDDIO VSS}
set pbias_nets {mirror gate drop cascode fb vset tail}
# the resistor strings of 400 um res_high_po units, {from to units}, a snake each, the sense and
# drop strings side by side since their ratio sets the drop
set pbias_strings {VREF vset 12 vset VSS 12 VSS tail 14 VDDIO drop 31 VSS fb 18 VPS fb 29}
# the VPS capacitors, {top bottom count}, 20 x 20 um each
set shifter_capacitors {VDDIO VPS 6 VPS VSS 8}
# the edge kicks and the sense capacitor, {name top bottom size}, placed in the row after the devices
set shifter_row_capacitors {{XC18 sense_mid sense_low 4} {XC15 top_b IN 7} {XC16 top_a INB 7}}

# an instance of a cell: its ports mapped to nets, and the rest prefixed with the instance name
proc renamed {devices ports nets prefix} {
    set map [dict create]
    foreach port $ports net $nets { dict set map $port $net }
    set out {}
    foreach one $devices {
        lassign $one name model width length fingers drain gate source body
        set terminals {}
        foreach net [list $drain $gate $source $body] {
            lappend terminals [expr {[dict exists $map $net] ? [dict get $map $net] : "${prefix}_$net"}]
        }
        lappend out [list ${prefix}_$name $model $width $length $fingers {*}$terminals]
    }
    return $out
}

# floor plan

set ports {DIN OE NCODE0 NCODE1 NCODE2 PCODE0 PCODE1 PCODE2 VN VP VREF PAD VDD VDDIO VSS}
set pitch [um 0.8]

set channel A
set y [um 11.5]
for {set k 0} {$k < 7} {incr k} {
    bus xoutput_up_mid$k [expr {$y + [um 1]}] [um 2]
    bus xoutput_down_mid$k [expr {$y + [um 1]}] [um 2]
}
set y [expr {$y + [um 3]}]
for {set k 0} {$k < 7} {incr k} { bus xoutput_up_drain$k [expr {$y + [um 1]}] [um 2] }
set y [expr {$y + [um 3]}]
foreach {net width} {PAD 12 VSS 12 VDDIO 12} {
    bus $net [expr {$y + [um $width] / 2}] [um $width]
    set y [expr {$y + [um $width] + [um 1]}]
}
set y [expr {$y + [um 0.5]}]
foreach {net width} {VN 2 VP 2} {
    bus $net [expr {$y + [um $width] / 2}] [um $width]
    set y [expr {$y + [um $width] + [um 0.5]}]
}
set y [expr {$y + [um 0.2]}]
foreach net {NG0 NG1 NG2 PG0 PG1 PG2} {
    bus $net $y [um 0.4]
    set y [expr {$y + $pitch}]
}

set channel B
set y [expr {$y + [um 3]}]
set predriver_locals {}
foreach one $predriver_devices {
    foreach net [lrange $one 5 8] {
        if {$net ni $predriver_ports && $net ni $predriver_locals} { lappend predriver_locals $net }
    }
}
foreach net {NG0 NG1 NG2 PG0 PG1 PG2 DIN OE NCODE0 NCODE1 NCODE2 PCODE0 PCODE1 PCODE2} {
    bus $net $y [um 0.4]
    set y [expr {$y + $pitch}]
}

# the shifter bias's own nodes
foreach net $pbias_nets {
    bus xpbias_$net $y [um 0.4]
    set y [expr {$y + $pitch}]
}

# the shifters' inputs, with a free track between each two
foreach net {PI0 PI1 PI2 PIB0 PIB1 PIB2 OFF0 OFF1 OFF2} {
    bus $net $y [um 0.4]
    set y [expr {$y + 2 * $pitch}]
}

# each shifter's latch and cascode nodes lie between quiet buses, since a few fF between
# top_a and top_b or between center_a and center_b slows the latch
foreach net {sense_foot sense - sense_low - sense_cascode - sense_mid - sense_top - vdd_missing - out_foot VPS out_center - out_cascode - foot_a VP foot_b - cascode_a - cascode_b - center_a VN center_b VSS top_a VDDIO top_b} {
    if {$net in {VDDIO VN VP VPS VSS}} {
        bus $net $y [um 0.4]
    } elseif {$net ne "-"} {
        for {set k 0} {$k < 3} {incr k} { bus xshifter${k}_$net $y [um 0.4] }
    }
    set y [expr {$y + $pitch}]
}

# the predriver's own nodes, and the supplies that most straps reach, lie nearest row B, the
# delay line's nearest of all since small devices drive it, with a free track between two of
# its nodes; one node of each code bit's gates shares a track with its likes, whose spans do
# not overlap
set shared {}
foreach net $predriver_locals {
    if {[regexp {^(NG|PIB)[0-2](_.*)$} $net -> kind rest]} {
        set key $kind$rest
        if {![dict exists $shared $key]} {
            dict set shared $key $y
            set y [expr {$y + $pitch}]
        }
        bus xpredriver_$net [dict get $shared $key] [um 0.4]
    }
}
foreach net [lreverse $predriver_locals] {
    if {![regexp {^(NG|PIB)[0-2]_} $net]} {
        if {$net in {ready_b down_b data_b}} { set y [expr {$y + $pitch}] }
        bus xpredriver_$net $y [um 0.4]
        set y [expr {$y + $pitch}]
    }
}
foreach net {VDD VSS} {
    bus $net [expr {$y + [um 0.3]}] [um 1]
    set y [expr {$y + [um 1.6]}]
}
set row_b [expr {$y + [um 6.5]}]

# channel C, below row A, faces the row of MIM capacitors
set channel C
set y [um -12.8]
for {set k 0} {$k < 7} {incr k} { bus xoutput_down_mid$k [expr {$y - [um 0.5]}] [um 1] }
set y [expr {$y - [um 1.6]}]
foreach {net width} {VN 3 VP 3 VSS 6 VDDIO 6} {
    bus $net [expr {$y - [um $width] / 2}] [um $width]
    set y [expr {$y - [um $width] - [um 0.8]}]
}
set row_m [expr {$y - [um 1.8]}]

# row A: the output stage, facing up
set channel A
set cursor 0
set previous ""
set deep_end -1000000
set well_end -1000000
set wide [dict create]
set units [list [output_dummy 0]]
foreach bit {0 1 1 2 2 2 2} k {0 1 2 3 4 5 6} { lappend units [output_unit $k $bit] }
lappend units [output_dummy 1]
foreach unit $units {
    foreach one $unit {
        set name [lindex $one 0]
        set device [lindex [split $name _] 1]
        if {[dict exists $unit_straps $device]} { dict set wide $name [dict get $unit_straps $device] }
    }
    row $unit 0 1 $wide
    set cursor [expr {$cursor + [um 2]}]
}
set row_a_end $cursor
guard_ring psd VSS [um -1.4] [um -6.0] [expr {$cursor - [um 1]}] [um 6.0] 1
guard_ring nsd VDDIO [um -3.8] [um -10.4] [expr {$cursor + [um 1.4]}] [um 10.4] 1

# links through row A: each down_mid between its switch and its keeper, the bias and supply
# buses between one unit's keeper and the next unit's
set links {}
for {set k 0} {$k < 7} {incr k} {
    set x [expr {([lindex [dict get $placed xoutput_XM4_$k] 1] + [lindex [dict get $placed xoutput_XM6_$k] 0]) / 2}]
    dict set links $k $x
    spine xoutput_down_mid$k $x [um 0.6] A C
    if {$k < 6} {
        set x [expr {[lindex [dict get $placed xoutput_XM6_$k] 1] + [um 1.1]}]
        foreach net {VN VP VSS VDDIO} {
            spine $net $x [um 0.8] A C
            set x [expr {$x + [um 1.3]}]
        }
    }
}

# row M: the MIM capacitors, each unit's middle-node capacitor under its link
set channel C
set queue {}
set counts $decoupling
for {set round 0} {$round < 64} {incr round} {
    set more {}
    foreach {top bottom count} $counts {
        if {$count > 0} {
            lappend queue [list $top $bottom]
            incr count -1
        }
        lappend more $top $bottom $count
    }
    set counts $more
}
set place [um 0]
set index 0
set decoupler 0
for {set k 0} {$k <= 7} {incr k} {
    set target [expr {$k < 7 ? [dict get $links $k] - [um 6] : 1000000000}]
    while {$decoupler < [llength $queue] && $place + [um 24] <= $target} {
        lassign [lindex $queue $decoupler] top bottom
        set place [expr {[capacitor xcap_decoupling$decoupler 20 20 $place [expr {$row_m - [um 10.2]}] 1 $top $bottom] + [um 1.5]}]
        incr decoupler
    }
    if {$k < 7} {
        set place [expr {[capacitor xoutput_XC_$k {*}$middle_capacitor [expr {max($place, $target)}] [expr {$row_m - [um 5.2]}] 1 xoutput_down_mid$k VSS] + [um 1.5]}]
    }
}

# row B: predriver and level shifters, facing down
set channel B
set cursor 0
set previous ""
set deep_end -1000000
set well_end -1000000
# the predriver's devices are small, so its row sits lower, closer to its nodes
row [renamed $predriver_devices $predriver_ports $predriver_ports xpredriver] [expr {$row_b - [um 3.5]}] -1
guard_strips $row_b -1

# the three shifters side by side, nearest the predriver, each with its row capacitors after
# its devices
set shifter_span {}
for {set k 0} {$k < 3} {incr k} {
    set cursor [expr {$cursor + [um 3]}]
    set start $cursor
    set nets [list PI$k PIB$k PG$k OFF$k VN VP VPS VDD VDDIO VSS]
    row [renamed $shifter_devices $shifter_ports $nets xshifter$k] $row_b -1
    set map [dict create]
    foreach port $shifter_ports net $nets { dict set map $port $net }
    foreach one $shifter_row_capacitors {
        lassign $one name top bottom size
        set plates {}
        foreach net [list $top $bottom] {
            lappend plates [expr {[dict exists $map $net] ? [dict get $map $net] : "xshifter${k}_$net"}]
        }
        set cursor [expr {[capacitor xshifter${k}_$name $size $size [expr {$cursor + [um 2]}] $row_b -1 {*}$plates] + [um 1]}]
    }
    lappend shifter_span $start $cursor
}

# the shifter bias after them, with room for the links of its nodes to channel E
set cursor [expr {$cursor + [um 3]}]
row [renamed $pbias_devices $pbias_ports $pbias_ports xpbias] $row_b -1
set pbias_links [expr {$cursor + [um 2]}]

# channel D above row B, and row N of the shifters' VPS capacitors facing it; links after
# each shifter join the VPS and VDDIO buses of channels B and D
set channel D
bus VPS [expr {$row_b + [um 8]}] [um 1]
bus VDDIO [expr {$row_b + [um 10.1]}] [um 2]
bus VSS [expr {$row_b + [um 12.9]}] [um 2]
set row_n [expr {$row_b + [um 15.7]}]
set place 0
foreach {start end} $shifter_span {
    set x [expr {$end + [um 1.2]}]
    foreach net {VPS VDDIO VSS} {
        spine $net $x [um 0.8] B D
        set x [expr {$x + [um 1.3]}]
    }
    set place [expr {max($place, $start)}]
    set n 0
    foreach {top bottom count} $shifter_capacitors {
        for {set i 0} {$i < $count} {incr i} {
            set place [expr {[capacitor xcap_shift${start}_[incr n] 20 20 $place [expr {$row_n + [um 10.2]}] -1 $top $bottom] + [um 1.5]}]
        }
    }
}

# channel E above row N, and row R of the bias's resistor strings facing it; links join the
# bias's nodes to channel B and its supplies and output to channel D
set channel E
set y [expr {$row_n + [um 22]}]
foreach net [list VSS VDDIO VPS VREF {*}[lmap net $pbias_nets {string cat xpbias_ $net}]] {
    bus $net $y [um 0.4]
    set y [expr {$y + $pitch}]
}
set row_r [expr {$y + [um 2.5]}]
set place [expr {[capacitor xpbias_XC1 16 16 [expr {max($place, $pbias_links + [um 20])}] [expr {$row_n + [um 10.2]}] 1 xpbias_gate VSS] + [um 1.5]}]
set x 0
set n 0
foreach {from to units} $pbias_strings {
    foreach net [list $from $to] {
        if {$net ni $pbias_ports} { lset pbias_strings [expr {3 * $n + ($net eq $to)}] xpbias_$net }
    }
    lassign [lrange $pbias_strings [expr {3 * $n}] [expr {3 * $n + 1}]] one two
    set x [expr {[resistor_string xpbias_string$n $units $x $row_r $one $two] + [um 1.5]}]
    incr n
}
set x $pbias_links
foreach net {vset fb drop tail gate} {
    spine xpbias_$net $x [um 0.4] E B
    set x [expr {$x + [um 1.2]}]
}
foreach net {VPS VDDIO VSS} {
    spine $net $x [um 0.8] E D
    set x [expr {$x + [um 1.5]}]
}

# each gate line crosses between the channels on metal4, above the first unit of its bit
# nearest its driver, where no strap of either row reaches
foreach bit {0 1 2} units {{0} {1 2} {3 4 5 6}} {
    set low [lindex [dict get $placed xoutput_XM5_[lindex $units 0]] 0]
    set high [lindex [dict get $placed xoutput_XM6_[lindex $units end]] 1]
    set drivers [list NG$bit [lindex {xpredriver_XM29 xpredriver_XM41 xpredriver_XM53} $bit] PG$bit xshifter${bit}_XM16]
    foreach {net driver} $drivers offset {0 3} {
        lassign [dict get $placed $driver] x1 x2
        set x [expr {min(max(($x1 + $x2) / 2, $low + [um 8]), $high - [um 8]) + [um $offset]}]
        spine $net $x [um 0.5] A B m4
    }
}
set x [um -5.5]
foreach net {VN VP} {
    spine $net $x [um 0.3]
    set x [expr {$x - [um 1]}]
}
foreach net {VSS VDDIO} {
    spine $net [expr {$x - [um 0.5]}] [um 2]
    set x [expr {$x - [um 3]}]
}
foreach net {VN VP VSS VDDIO} {
    spine $net $x [um 1] A C
    spine $net [expr {max($row_a_end, $place) + [um 3] - $x}] [um 1] A C
    set x [expr {$x - [um 1.6]}]
}

draw_buses

select top cell
gds write $root/build/gds/driver_core.gds
quit -noprompt
