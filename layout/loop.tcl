snap internal
units microns
drc off
set pitch 0.7   ;# channel track pitch on metal3

# PAINT AND WIRES
proc snapped {value} {expr {round($value * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [snapped [expr {min($x1, $x2)}]] [snapped [expr {min($y1, $y2)}]] [snapped [expr {max($x1, $x2)}]] [snapped [expr {max($y1, $y2)}]]
    paint $layer
}

proc strap {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y2 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x2 + $h}] $y2
    }
}

# VIAS
# Cut box, then each metal's growth along and across the wire that the via ends (x or y), which
# meets the wider enclosure on two opposite sides.
set vias {
    mcon {0.17 m1 0.06 0.03}
    via1 {0.26 m1 0.05 0 m2 0.05 0}
    via2 {0.28 m2 0.05 0 m3 0.05 0.05}
    via3 {0.32 m3 0.05 0 m4 0.005 0.005}
}

proc via {kind x y {along y}} {
    set spec [dict get $::vias $kind]
    set h [expr {[lindex $spec 0] / 2}]
    rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    foreach {metal grow side} [lrange $spec 1 end] {
        lassign [expr {$along eq "x" ? [list $grow $side] : [list $side $grow]}] gx gy
        rect $metal [expr {$x - $h - $gx}] [expr {$y - $h - $gy}] [expr {$x + $h + $gx}] [expr {$y + $h + $gy}]
    }
}

# A vertical metal4 drop from a metal3 point to another
proc descend {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.35}] [expr {$x + 0.2}] [expr {$y1 + 0.35}]
    via via3 $x $y1
    strap m4 0.4 $x $y1 $x $y2
    via via3 $x $y2 x
}

proc place {cell x y {turn 0}} {
    box values [snapped $x] [snapped $y] [snapped $x] [snapped $y]
    getcell $cell $turn child 0 0 parent [snapped $x] [snapped $y]
}

# A label lies on paint of the top cell, so each gets a small patch of its metal.
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [snapped $x] [snapped $y] [snapped $x] [snapped $y]
    label $name c $layer
}

# KIT GENERATORS
# The generated cell is saved and read back for its contacts, taps and wells.
proc pcell {type args} {
    global shapes
    set name [string map {. p} "${type}_[join $args _]"]
    if {[info exists shapes($name)]} {return $name}
    file delete $name.mag
    load $name -silent
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] $args]
    catch {set params [sky130::sky130_fd_pr__${type}_check $params]}
    units internal
    sky130::sky130_fd_pr__${type}_draw $params
    units microns
    save $name
    if {[info exists ::current]} {load $::current -silent}

    set layers {}
    set file [open $name.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] eq "rect"} {dict lappend layers $layer [lmap value [lrange $line 1 4] {expr {$value * 0.005}}]}
    }
    close $file
    set shapes($name) $layers
    return $name
}

proc outline {name pattern} {
    global shapes
    set found {1e9 1e9 -1e9 -1e9}
    dict for {layer rects} $shapes($name) {
        if {![string match $pattern $layer] || $layer eq "checkpaint"} continue
        foreach r $rects {set found [lmap a $found b $r f {min min max max} {expr "${f}(\$a, \$b)"}]}
    }
    return $found
}

# One finger in its own guard ring, gate contact on top (or below when flipped). Terminals: left contact column (d),
# gate contact (g) and right contact column (s), each as {x bottom top}.
proc mos {type w l {flip 0}} {
    global terminal
    set name [pcell $type w $w l $l nf 1 guard 1 topc [expr {!$flip}] botc $flip]
    if {[info exists terminal($name)]} {return $name}
    global shapes
    foreach r [dict get $shapes($name) viali] {
        lassign $r x1 y1 x2 y2
        set key [format %.2f [expr {($x1 + $x2) / 2}]]
        if {![info exists contact($key)]} {set contact($key) [list $key $y1 $y2]}
        lassign $contact($key) key low high
        set contact($key) [list $key [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
    }
    lassign [lsort -real -index 0 [lmap key [array names contact] {set contact($key)}]] d g s
    set terminal($name) [dict create d $d g $g s $s ring [outline $name *subdiff*] well [outline $name nwell]]
    return $name
}

# A device turned a quarter clockwise, so its contact columns become rows: the drain row above
# the centre line, the source row below, the gate contact at the right end.
proc turned {name} {
    global terminal
    lassign [dict get $terminal($name) d] dx from to
    lassign [dict get $terminal($name) s] sx
    lassign [dict get $terminal($name) g] gx gy1 gy2
    lassign [dict get $terminal($name) ring] rx1 ry1 rx2 ry2
    return [dict create drain [expr {-$dx}] source [expr {-$sx}] from $from to $to gate [expr {($gy1 + $gy2) / 2}] left $ry1 right $ry2]
}

# DEVICE ROWS WITH TRACK CHANNELS
# Devices stand side by side. Gates go up on metal2 to a channel above, sources, drains and guard
# rings go down to a channel below, and nets share metal3 tracks there wherever their spans leave
# room. A net in both channels is joined by a riser, placed where the entries ask ({riser NET})
# or else right of the devices, and rails run through the whole cell height.
# Options: split (widest finger), first (tracks nearest the devices, in order, for each side; a
# group shares one track and "-" is a VSS shield), pairs (nets given the same span, on one side
# if it is named first), deep (a
# net whose wires and riser run on, past its own track, as far as another's) and reach.
proc block {cell entries rails {left {}} {right {}} {up {}} {options {}}} {
    global terminal pitch
    set split [expr {[dict exists $options split] ? [dict get $options split] : 7.0}]
    load [set ::current $cell] -silent
    set x 0
    set below {}
    set above [lmap net $up {list $net}]
    set top 0
    set last ""
    foreach entry $entries {
        lassign $entry type
        if {$type eq "riser"} {
            set column([lindex $entry 1]) [expr {$x + 0.425}]
            set x [expr {$x + 0.85}]
            continue
        }
        if {[string match sky130_fd_sc_* $type]} {
            lassign $entry type pins
            if {$last ne "" && ![string match sky130_fd_sc_* $last]} {set x [expr {$x + 2.0}]}
            set base 0.6
            place sky130_fd_sc_hd__tapvpwrvgnd_1 $x $base
            lappend below [list VDD [expr {$x + 0.23}] [expr {$base + 2.72}]]
            place $type [expr {$x + 0.46}] $base
            foreach {net px py} $pins {
                via mcon [expr {$x + 0.46 + $px}] [expr {$base + $py}]
                lappend below [list $net [expr {$x + 0.46 + $px}] [expr {$base + $py}]]
            }
            set x [expr {$x + 0.46 + [lindex $entry 2]}]
            place sky130_fd_sc_hd__tapvpwrvgnd_1 $x $base
            lappend below [list VSS [expr {$x + 0.23}] $base]
            set x [expr {$x + 0.46}]
            set top [expr {max($top, $base + 3.2)}]
            set last $type
            continue
        }
        lassign $entry type w l d g s b flip
        if {$flip eq ""} {set flip 0}
        set fingers [expr {int(ceil(double($w) / $split))}]
        set name [mos $type [expr {$fingers > 1 ? double($w) / $fingers : $w}] $l $flip]
        lassign [dict get $terminal($name) ring] rx1 ry1 rx2 ry2
        set thick [string match *g5v0d10v5 $type]
        set kind [string index $type 0]
        if {$last ne ""} {
            if {[string match sky130_fd_sc_* $last] || $thick != [string match *g5v0d10v5 $last]} {
                set x [expr {$x + 2.5}]
            } elseif {$thick && $kind ne [string index $last 0]} {
                set x [expr {$x + 0.6}]
            }
        }
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set dx [expr {$x - $rx1 + 0.2}]
            set dy [expr {-$ry1}]
            place $name $dx $dy
            lassign [dict get $terminal($name) well] wx1 wy1 wx2 wy2
            if {$kind eq "p" && $last eq $type} {
                rect nwell [expr {min($x - 0.4, $wellend - 0.01)}] [expr {$wy1 + $dy}] [expr {$wx1 + $dx + 0.01}] [expr {$wy2 + $dy}]
            }
            if {$kind eq "p"} {set wellend [expr {$wx2 + $dx}]}
            foreach net [list $d $s] key {d s} {
                lassign [dict get $terminal($name) $key] sx y1 y2
                if {$flip} {
                    lappend above [list $net [expr {$sx + $dx}] [expr {$y2 + $dy - 0.13}] y]
                } else {
                    lappend below [list $net [expr {$sx + $dx}] [expr {$y1 + $dy + 0.13}] y]
                }
            }
            lassign [dict get $terminal($name) g] gx y1 y2
            lappend [expr {$flip ? "below" : "above"}] [list $g [expr {$gx + $dx}] [expr {($y1 + $y2) / 2 + $dy}] x]
            set cx [expr {$rx1 + $dx + 0.145}]
            via mcon $cx 0.145
            lappend below [list $b $cx 0.145]
            set x [expr {$rx2 + $dx + 0.2}]
            set top [expr {max($top, $ry2 + $dy)}]
            set last $type
        }
    }
    set nets(below) [lsort -unique [lmap t $below {lindex $t 0}]]
    set nets(above) [lsort -unique [lmap t $above {lindex $t 0}]]
    set risers [lmap net $nets(above) {expr {$net in $nets(below) && $net ni $rails && ![info exists column($net)] ? $net : [continue]}}]
    set edge [expr {$x + 0.6 + $pitch * ([llength $risers] + [llength $rails])}]
    foreach net [concat $risers $rails] {set column($net) [expr {$x + 0.4 + $pitch * [incr count]}]}
    set joined [lmap net $nets(above) {expr {$net in $nets(below) && $net ni $rails ? $net : [continue]}}]

    # Spans, then tracks: the ordered ones first, the rest packed from the left
    foreach side {below above} {
        foreach t [set $side] {
            lassign $t net tx ty
            if {$ty ne ""} {lappend span($side,$net) $tx}
        }
        foreach net $nets($side) {
            if {[info exists column($net)]} {lappend span($side,$net) $column($net)}
            if {$net in $left} {lappend span($side,$net) -0.6}
            if {$net in $right} {lappend span($side,$net) $edge}
            if {[dict exists $options reach $side,$net]} {lappend span($side,$net) {*}[dict get $options reach $side,$net]}
            set from [expr {min([::tcl::mathfunc::min {*}$span($side,$net)] - 0.2, [::tcl::mathfunc::max {*}$span($side,$net)] - 0.6)}]
            set to [expr {max([::tcl::mathfunc::max {*}$span($side,$net)] + 0.2, $from + 0.8)}]
            set extent($side,$net) [list $from $to]
        }
        if {[dict exists $options pairs]} {
            foreach pair [dict get $options pairs] {
                if {[llength $pair] == 3} {
                    lassign $pair only a b
                    if {$only ne $side} continue
                } else {
                    lassign $pair a b
                }
                if {![info exists extent($side,$a)] || ![info exists extent($side,$b)]} continue
                set both [list [expr {min([lindex $extent($side,$a) 0], [lindex $extent($side,$b) 0])}] [expr {max([lindex $extent($side,$a) 1], [lindex $extent($side,$b) 1])}]]
                set extent($side,$a) $both
                set extent($side,$b) $both
            }
        }
        set index 0
        set shields($side) {}
        if {[dict exists $options first $side]} {
            foreach group [dict get $options first $side] {
                foreach net $group {
                    if {$net eq "-"} {lappend shields($side) $index} elseif {$net in $nets($side)} {set slot($side,$net) $index}
                }
                incr index
            }
        }
        set order [lsort -real -index 0 [lmap net $nets($side) {expr {[info exists slot($side,$net)] ? [continue] : [list [lindex $extent($side,$net) 0] $net]}}]]
        set ends {}
        foreach item $order {
            lassign $item from net
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] + 0.6 > $from} {incr k}
            if {$k == [llength $ends]} {lappend ends 0}
            lset ends $k [lindex $extent($side,$net) 1]
            set slot($side,$net) [expr {$index + $k}]
        }
        set used($side) [expr {$index + [llength $ends]}]
    }
    set bottom [expr {-0.8 - $pitch * $used(below)}]
    set ceiling [expr {$top + 0.8 + $pitch * $used(above)}]

    foreach side {below above} sign {-1 1} base [list 0 $top] {
        foreach net $nets($side) {set track($side,$net) [expr {$base + $sign * (0.8 + $pitch * $slot($side,$net))}]}
        foreach t [set $side] {
            lassign $t net tx ty along
            if {$ty eq ""} continue
            if {$along eq ""} {set along [expr {$side eq "below" ? "y" : "x"}]}
            set end $track($side,$net)
            if {[dict exists $options deep $side,$net]} {set end $track($side,[dict get $options deep $side,$net])}
            via via1 $tx $ty $along
            strap m2 0.26 $tx $ty $tx $end
            via via2 $tx $track($side,$net)
        }
        foreach net $nets($side) {
            if {[info exists column($net)]} {via via2 $column($net) $track($side,$net)}
            strap m3 0.4 {*}[lindex $extent($side,$net) 0] $track($side,$net) [lindex $extent($side,$net) 1] $track($side,$net)
            set reach($side,$net) $extent($side,$net)
        }
        foreach index $shields($side) {
            set y [expr {$base + $sign * (0.8 + $pitch * $index)}]
            strap m3 0.4 -0.6 $y $edge $y
            via via2 $column(VSS) $y
        }
    }
    foreach net $joined {
        set end $track(below,$net)
        if {[dict exists $options deep below,$net]} {set end $track(below,[dict get $options deep below,$net])}
        strap m2 0.3 $column($net) $end $column($net) $track(above,$net)
    }
    foreach net $rails {strap m2 0.3 $column($net) $bottom $column($net) $ceiling}
    save $cell
    return [dict create width $edge bottom $bottom top $ceiling tracks [array get track] reach [array get reach] columns [array get column]]
}

# Device widths in list order, for the common cell and the column-select cell
set strength(common) {0.75 1.5 4 2 3 2 2 0.5 0.5 4}
set strength(column) {1 2 6 3 8 5 5 0.5 0.5 7}

# Devices in the order of the switching path, each internal net rising between the devices
# that it joins
proc shifter {prefix in out {kind common}} {
    lassign $::strength($kind) n0 p0 n1 n2 n3 p1 p1l p2 p2l p3
    return [list \
        [list nfet_01v8 $n0 0.15 ${prefix}INB $in VSS VSS] \
        [list pfet_01v8 $p0 0.15 ${prefix}INB $in VDD VDD] \
        [list riser ${prefix}INB] \
        [list nfet_g5v0d10v5 $n2 0.5 ${prefix}X ${prefix}INB VSS VSS] \
        [list pfet_g5v0d10v5 $p2l 0.5 ${prefix}X ${prefix}INB ${prefix}XM VB] \
        [list riser ${prefix}X] \
        [list pfet_g5v0d10v5 $p2 0.5 ${prefix}XM ${prefix}XB VB VB] \
        [list pfet_g5v0d10v5 $p1 0.5 VB ${prefix}X ${prefix}XBM VB] \
        [list pfet_g5v0d10v5 $p1l 0.5 ${prefix}XBM $in ${prefix}XB VB] \
        [list nfet_g5v0d10v5 $n1 0.5 ${prefix}XB $in VSS VSS] \
        [list riser ${prefix}XB] \
        [list nfet_g5v0d10v5 $n3 0.5 $out ${prefix}XB VSS VSS] \
        [list pfet_g5v0d10v5 $p3 0.5 $out ${prefix}XB VB VB]]
}

# The far side of a mirrored row: order reversed, drain and source exchanged, sides renamed
proc mirrored {entries {names {}}} {
    lmap entry [lreverse $entries] {
        if {[lindex $entry 0] eq "riser"} {
            list riser [expr {[dict exists $names [lindex $entry 1]] ? [dict get $names [lindex $entry 1]] : [lindex $entry 1]}]
        } else {
            lassign $entry type w l d g s b flip
            lmap field [concat [list $type $w $l $s $g $d $b] $flip] {expr {[dict exists $names $field] ? [dict get $names $field] : $field}}
        }
    }
}

# SELECT LEVEL SHIFTERS
set lvlshift [block lvlshift [shifter "" IN OUT] {VSS VDD VB} {IN} {OUT} {} {split 8.5}]
set lvlshift_column [block lvlshift_column [shifter "" IN OUT column] {VSS VDD VB} {IN} {OUT} {} {split 8.5}]

# HAND-DRAWN DEVICES
# Diffusion strips along x with the kit generator's contacted pitch: 0.31 um end regions, 0.33 um
# between gates, contacts 0.06 um inside the diffusion ends. Items alternate net and gate net.
set diffusion {n ndiff p pdiff l ndiff}
set contact {n ndc p pdc l ndc}
set channel {n nmos p pmos l nmoslvt}

proc strip {kind x0 y w l items} {
    set x $x0
    set regions {}
    set gates {}
    set last [expr {[llength $items] - 1}]
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {$i % 2 == 0} {
            set size [expr {$i == 0 || $i == $last ? 0.31 : 0.33}]
            if {$i == 0} {
                set cx [expr {$x + 0.145}]
            } elseif {$i == $last} {
                set cx [expr {$x + $size - 0.145}]
            } else {
                set cx [expr {$x + $size / 2}]
            }
            rect [dict get $::diffusion $kind] $x $y [expr {$x + $size}] [expr {$y + $w}]
            rect li [expr {$cx - 0.085}] [expr {$y - 0.02}] [expr {$cx + 0.085}] [expr {$y + $w + 0.02}]
            rect [dict get $::contact $kind] [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $w - 0.06}]
            lappend regions $item $cx
        } else {
            set size $l
            rect [dict get $::channel $kind] $x $y [expr {$x + $l}] [expr {$y + $w}]
            rect poly $x [expr {$y - 0.13}] [expr {$x + $l}] $y
            rect poly $x [expr {$y + $w}] [expr {$x + $l}] [expr {$y + $w + 0.13}]
            lappend gates $item [expr {$x + $l / 2}]
        }
        set x [expr {$x + $size}]
    }
    return [dict create regions $regions gates $gates right $x]
}

# Poly contact with its li landing
proc polycontact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Stacked vias from li up to a metal
proc stack {x y top {along y} {from 1}} {
    if {$from <= 1} {via mcon $x $y $along}
    if {$top >= 2} {via via1 $x $y $along}
    if {$top >= 3} {via via2 $x $y $along}
    if {$top >= 4} {via via3 $x $y $along}
}

# COMPARATOR CORE
# Hand-placed about x = 0, the P side on the right. The pair is one lvt strip in the order
# AABBBBAA with the tail below it, the trim varactors stand beside it in common-centroid order on
# their own side, and the latch sits above with its cross-coupling in li1.
proc core {} {
    # Input pair, the strap levels above it and the bars below
    set pair [strip l -2.665 0 2.0 0.3 {TAIL INP XP INP TAIL INN XN INN TAIL INN XN INN TAIL INP XP INP TAIL}]
    set at [dict get $pair regions]
    foreach x {-1.89 1.89} {rect li [expr {$x - 0.085}] 2.0 [expr {$x + 0.085}] 2.70}
    foreach x {-0.63 0.63} {rect li [expr {$x - 0.085}] 2.0 [expr {$x + 0.085}] 2.36}
    rect li -0.715 2.19 0.715 2.36
    foreach {net x} $at {if {$net eq "TAIL"} {rect li [expr {$x - 0.085}] -0.70 [expr {$x + 0.085}] 0}}
    rect li -2.605 -0.70 2.605 -0.53
    foreach {x1 x2} {-2.355 -1.425 -1.095 1.095 1.425 2.355} {rect poly $x1 -0.44 $x2 -0.11}
    foreach x {-1.89 -0.63 0.63 1.89} {polycontact $x -0.275}

    # Tail and the bottom tap
    strip n -0.625 -1.95 1.0 0.15 {VSS STRB TAIL STRB VSS}
    rect li -0.085 -0.93 0.085 -0.53
    rect poly -0.315 -2.39 0.315 -2.06
    polycontact 0 -2.225
    foreach x {-0.48 0.48} {rect li [expr {$x - 0.085}] -2.59 [expr {$x + 0.085}] -1.95}

    # Varactors, mirrored, in two rows about the gate strap. Each bit's halves stand point-symmetric
    # about the middle of the side's array, the lower row hanging from the strap and the upper row
    # rising from it.
    set rows {
        {low 2.0 {{5 3.36 2} {4 3.36 1} {3 1.68 1} {2 0.84 1} {1 0.42 1} {0 0.42 1}}}
        {high 2.55 {{d 0.42 1} {1 0.42 1} {2 0.84 1} {3 1.68 1} {4 3.36 1} {5 3.36 2}}}
    }
    set islands {}
    foreach side {1 -1} gate {XP XN} {
        set gates {}
        set found {}
        foreach row $rows {
            lassign $row level base order
            set x 3.165
            foreach item $order {
                lassign $item bit w fingers
                if {$bit eq "d"} {
                    set net [expr {$side > 0 ? "VSS" : "VDD"}]
                } elseif {($bit == 5) == ($side > 0)} {
                    set net T${bit}B
                } else {
                    set net T${bit}D
                }
                set items [list $net]
                for {set f 0} {$f < $fingers} {incr f} {lappend items $gate $net}
                set width [expr {0.31 * 2 + 0.15 * $fingers + 0.33 * ($fingers - 1)}]
                set left [expr {$side > 0 ? $x : -$x - $width}]
                set bottom [expr {$level eq "low" ? $base - $w : $base}]
                set shape [strip n $left $bottom $w 0.15 $items]
                set xs [lmap {n c} [dict get $shape regions] {set c}]
                if {$level eq "low"} {
                    set y1 -1.72
                    set y2 $bottom
                    set strap -1.635
                } else {
                    set y1 [expr {$bottom + $w}]
                    set y2 6.27
                    set strap 6.185
                }
                foreach c $xs {rect li [expr {$c - 0.085}] [expr {min($y1, $y2)}] [expr {$c + 0.085}] [expr {max($y1, $y2)}]}
                rect li [expr {[lindex $xs 0] - 0.085}] [expr {$strap - 0.085}] [expr {[lindex $xs end] + 0.085}] [expr {$strap + 0.085}]
                foreach {n g} [dict get $shape gates] {lappend gates $g}
                lappend found [list $net $xs $strap [expr {abs($x + $width)}]]
                set x [expr {$x + $width + 0.27}]
            }
        }

        # Gate contacts: gates closer than a contact pad and its spacing share one poly bar
        set gates [lsort -real -increasing [lmap g $gates {expr {abs($g)}}]]
        set groups [list [list [lindex $gates 0]]]
        foreach g [lrange $gates 1 end] {
            if {$g - [lindex $groups end end] < 0.54} {
                lset groups end [concat [lindex $groups end] $g]
            } else {
                lappend groups [list $g]
            }
        }
        foreach group $groups {
            set g1 [expr {$side * [lindex $group 0]}]
            set g2 [expr {$side * [lindex $group end]}]
            rect poly [expr {min($g1, $g2) - 0.165}] 2.11 [expr {max($g1, $g2) + 0.165}] 2.44
            set pad [expr {($g1 + $g2) / 2}]
            polycontact $pad 2.275
            lappend pads($side) $pad
        }

        # Each island drops to its trim line at the outermost of its contact columns that keeps a
        # metal2 pitch from the drops already placed
        set taken {}
        foreach item [lsort -real -index 3 $found] {
            lassign $item net xs strap
            set pick ""
            foreach c [lsort -real -decreasing [lmap c $xs {expr {abs($c)}}]] {
                if {[llength [lmap t $taken {if {abs($t - $c) < 0.48} {set t} else continue}]] == 0} {
                    set pick $c
                    break
                }
            }
            if {$pick eq ""} {error "no drop for $net"}
            lappend taken $pick
            lappend islands [list $net [expr {$side * $pick}] $strap]
        }
    }
    set edge [expr {$x - 0.27}]

    # XP joins its drains over XN's and runs on in li1 along the gate contacts. XN reaches its
    # varactors and the latch in metal1.
    rect li -1.975 2.53 1.975 2.70
    rect li 1.805 2.19 [expr {[lindex $pads(1) end] + 0.165}] 2.36
    rect li [expr {[lindex $pads(-1) end] - 0.165}] 2.19 [expr {[lindex $pads(-1) 0] + 0.165}] 2.36
    via mcon -0.63 2.275 x
    strap m1 0.23 -0.63 2.275 [lindex $pads(-1) 0] 2.275
    via mcon [lindex $pads(-1) 0] 2.275 x

    # Latch tap
    rect psd -2.6 3.0 2.6 3.41
    rect li -2.6 3.04 2.6 3.37
    rect psc -2.5 3.12 2.5 3.29

    # Latch and output inverters: nmos, then the pmos rows in the well
    strip n 0.75 3.71 1.0 0.15 {XP ON OP}
    strip n -1.52 3.71 1.0 0.15 {ON OP XN}
    strip n 1.79 3.71 1.0 0.15 {VSS OP DP}
    strip n -2.56 3.71 1.0 0.15 {DN ON VSS}
    strip p 0.75 5.65 1.0 0.15 {VDD ON OP}
    strip p -1.52 5.65 1.0 0.15 {ON OP VDD}
    strip p 1.79 5.65 0.42 0.15 {VDD OP DP}
    strip p -2.56 5.65 0.42 0.15 {DN ON VDD}
    strip p 0.27 7.15 0.5 0.15 {XP STRB VDD STRB OP}
    strip p -1.52 7.15 0.5 0.15 {OP STRB VDD STRB XN}
    foreach x {-2.175 -1.135 1.135 2.175} {rect poly [expr {$x - 0.075}] 4.71 [expr {$x + 0.075}] 5.65}
    foreach x {-1.935 1.935} {rect li [expr {$x - 0.085}] 3.37 [expr {$x + 0.085}] 3.71}

    # Cross-coupling: ON on the lower level, OP on the upper
    polycontact 1.135 4.985
    polycontact -2.175 4.985
    rect li -2.34 4.90 1.30 5.07
    polycontact -1.135 5.325
    polycontact 2.175 5.325
    rect li -1.30 5.24 2.34 5.41
    via mcon -1.375 4.985
    via mcon 1.375 5.325
    foreach x {-1.375 1.375} {
        via mcon $x 4.21
        via mcon $x 6.15
        strap m1 0.23 $x 4.21 $x 6.15
    }

    # Pull-ups and resets: shared VDD and outputs joined in li1
    foreach x {-1.375 -0.895 0.895 1.375} {rect li [expr {$x - 0.085}] 6.65 [expr {$x + 0.085}] 7.15}
    foreach x {-1.935 -0.895 0.895 1.935} {rect li [expr {$x - 0.085}] 7.65 [expr {$x + 0.085}] 8.34}
    foreach x {-1.935 1.935} {rect li [expr {$x - 0.085}] 6.07 [expr {$x + 0.085}] 8.34}
    rect poly -1.21 7.76 1.21 8.09
    polycontact 0 7.925

    # XP and XN up to the latch and its resets
    foreach side {1 -1} from {2.615 2.275} {
        set x [expr {$side * 0.895}]
        if {$side > 0} {via mcon $x $from}
        strap m1 0.23 $x $from $x 6.90
        via mcon $x 4.21
        strap m1 0.23 $x 6.90 [expr {$side * 0.415}] 6.90
        strap m1 0.23 [expr {$side * 0.415}] 6.90 [expr {$side * 0.415}] 7.40
        via mcon [expr {$side * 0.415}] 7.40
    }

    # Outputs
    foreach side {1 -1} {
        set x [expr {$side * 2.415}]
        via mcon $x 4.21
        via mcon $x 5.86
        strap m1 0.23 $x 4.21 $x 5.86
    }

    # Well tap
    rect nsd -2.6 8.34 2.6 8.75
    rect li -2.6 8.34 2.6 8.71
    rect nsc -2.5 8.46 2.5 8.63
    rect nwell -2.8 5.47 2.8 8.93

    rect psd [expr {-$edge}] -3.0 $edge -2.59
    rect li [expr {-$edge}] -3.0 $edge -2.59
    rect psc [expr {0.2 - $edge}] -2.88 [expr {$edge - 0.2}] -2.71
    foreach item $islands {
        lassign $item net x y
        if {$net ne "VSS"} continue
        via mcon $x $y
        via via1 $x $y
        strap m2 0.26 $x $y $x -2.795
        via via1 $x -2.795
    }

    # Inputs: INP on metal2, INN on metal1, each up to a port above the latch
    foreach x {-1.89 1.89} {
        via mcon $x -0.275
        via via1 $x -0.275
    }
    strap m2 0.26 -1.89 -0.275 3.0 -0.275
    strap m2 0.26 3.0 -0.275 3.0 11.3
    foreach x {-0.63 0.63} {via mcon $x -0.275 x}
    strap m1 0.23 -0.63 -0.275 0.63 -0.275
    strap m1 0.23 -0.63 -0.275 -0.63 -0.815
    strap m1 0.23 -0.63 -0.815 -3.0 -0.815
    via via1 -3.0 -0.815
    strap m2 0.26 -3.0 -0.815 -3.0 11.3
    foreach x {-3.0 3.0} {
        via via2 $x 11.3
        rect m3 [expr {$x - 0.45}] 11.1 [expr {$x + 0.45}] 11.5
    }

    # Strobe from the reset bar over the top and down the left side on metal4 to the tail
    set drop [expr {-$edge - 0.6}]
    via mcon 0 -2.225 x
    strap m1 0.23 0 -2.225 $drop -2.225
    stack $drop -2.225 4 y 2
    rect m3 [expr {$drop - 0.2}] -2.575 [expr {$drop + 0.2}] -1.875
    strap m4 0.4 $drop -2.225 $drop 10.6
    via mcon 0 7.925
    strap m1 0.23 0 7.925 0 10.6
    stack 0 10.6 3 y 2
    via via3 $drop 10.6 x
    strap m3 0.4 $drop 10.6 0 10.6

    # Outputs to the right edge on metal3
    # DP leaves beside its inverter, DN over the top, so the two never run side by side.
    foreach x {2.415 -2.415} y {5.0 9.2} {
        via via1 $x 5.86
        strap m2 0.26 $x 5.86 $x $y
        via via2 $x $y
        strap m3 0.4 $x $y [expr {$edge + 0.6}] $y
    }

    return [dict create islands $islands edge $edge drop $drop]
}

# Trim drivers from the row generator, left of the core, with their outputs carried under the
# core on metal3 to metal2 drops from each varactor's strap
proc comparator_cell {} {
    global pitch
    set inverting {}
    set delaying {}
    foreach bit {0 1 2 3 4 5} p {1.68 1.68 1.68 3.36 6.72 13.44} n {0.84 0.84 0.84 1.68 3.36 6.72} {
        lappend inverting [list pfet_01v8 $p 0.15 T${bit}B T$bit VDD VDD] [list nfet_01v8 $n 0.15 T${bit}B T$bit VSS VSS]
        lappend delaying [list pfet_01v8 $p 0.15 T${bit}D T${bit}B VDD VDD] [list nfet_01v8 $n 0.15 T${bit}D T${bit}B VSS VSS]
    }
    set outputs {}
    foreach bit {0 1 2 3 4 5} {lappend outputs T${bit}B T${bit}D}
    set trim [block trim [concat $inverting $delaying] {VSS VDD} {T5 T4 T3 T2 T1 T0} $outputs {} {split 3.5}]

    load [set ::current comparator] -silent
    set core [core]
    set edge [dict get $core edge]
    set tx [expr {[dict get $core drop] - 1.5 - [dict get $trim width]}]
    set ty -2.6
    place trim $tx $ty
    set right [expr {$tx + [dict get $trim width]}]

    # Band under the core: each output's track runs on to its farthest drop
    foreach item [dict get $core islands] {lappend drops([lindex $item 0]) [lrange $item 1 2]}
    set vdd [expr {$tx + [dict get $trim columns VDD]}]
    set vss [expr {$tx + [dict get $trim columns VSS]}]
    set low [expr {$ty + [dict get $trim bottom] - 0.3}]
    strap m2 0.3 $vdd [expr {$low - 0.3}] $vdd [expr {$ty + [dict get $trim bottom]}]
    set line(VDD) $low
    via via2 $vdd $low
    foreach net $outputs {set line($net) [expr {$ty + [dict get $trim tracks below,$net]}]}
    foreach net [array names drops] {
        if {$net eq "VSS"} continue
        set far [::tcl::mathfunc::max {*}[lmap drop $drops($net) {lindex $drop 0}]]
        set from [expr {$net eq "VDD" ? $vdd : $right - 0.3}]
        strap m3 0.4 $from $line($net) [expr {$far + 0.3}] $line($net)
        foreach drop $drops($net) {
            lassign $drop x y
            via mcon $x $y
            via via1 $x $y
            strap m2 0.26 $x $y $x $line($net)
            via via2 $x $line($net)
        }
    }

    # Supplies to the trim rails on metal1, and the rails up to the top
    set top 11.8
    foreach net {VSS VSS VDD} y {-2.795 3.205 8.545} {
        set rail [expr {$tx + [dict get $trim columns $net]}]
        set reach [expr {$y < 0 ? $edge - 0.3 : -2.3}]
        strap m1 0.23 $rail $y $reach $y
        via via1 $rail $y x
        for {set x [expr {$y < 0 ? 0.3 - $edge : -2.3}]} {$x <= $reach} {set x [expr {$x + 1.0}]} {via mcon $x $y x}
    }
    foreach net {VSS VDD} {
        set rail [expr {$tx + [dict get $trim columns $net]}]
        strap m2 0.3 $rail [expr {$ty + [dict get $trim top]}] $rail $top
    }

    # Ports
    set tracks [dict create below,DP 5.0 below,DN 9.2 above,INP 11.3 above,INN 11.3 above,STRB 10.6]
    set reach [dict create below,DP [list 2.415 [expr {$edge + 0.6}]] below,DN [list -2.415 [expr {$edge + 0.6}]] \
        above,INP {2.55 3.45} above,INN {-3.3 -2.55} above,STRB [list [dict get $core drop] 0]]
    foreach bit {5 4 3 2 1 0} {
        dict set tracks above,T$bit [expr {$ty + [dict get $trim tracks above,T$bit]}]
        dict set reach above,T$bit [lmap value [dict get $trim reach above,T$bit] {expr {$value + $tx}}]
    }
    set columns [dict create VSS [expr {$tx + [dict get $trim columns VSS]}] VDD [expr {$tx + [dict get $trim columns VDD]}]]
    return [dict create width [expr {$edge + 0.6}] bottom $low top $top tracks $tracks reach $reach columns $columns]
}

set comparator [comparator_cell]

# Ports labelled in the cell itself, so that it is checked and extracted alone
proc tag {shape net side bx by {name ""}} {
    if {$name eq ""} {set name $net}
    set reach [dict get [dict get $shape reach] $side,$net]
    pin $name m3 [expr {$bx + [lindex $reach 0] + 0.3}] [expr {$by + [dict get $shape tracks $side,$net]}]
}
load [set current comparator] -silent
foreach net {INP INN STRB T5 T4 T3 T2 T1 T0} {tag $comparator $net above 0 0}
foreach net {DP DN} {tag $comparator $net below 0 0}
foreach net {VSS VDD} {pin $net m2 [dict get $comparator columns $net] [expr {[dict get $comparator top] - 0.5}]}
save comparator
gds write comparator.gds

# DECISION TO THE CONTROL
# The kit buffer and inverter that pass DN and DP on, with DP and DN running through
set decision [block decision {
    {sky130_fd_sc_hd__buf_2 {DN 0.23 1.19 ABOVE 1.145 1.87} 1.84}
    {sky130_fd_sc_hd__inv_1 {DP 0.445 1.19} 1.38}
} {VSS VDD} {DP DN} {DP DN}]

# LOOK-AHEAD AND HOLD GATES
# Mirrored like the comparator. Each bus meets its two gates on a track of its own span, and a
# VSS shield runs between the bus tracks and the bottom-plate tracks.
set gateside {
    {nfet_g5v0d10v5 12 0.5 BPP OUTP DNP VSS} {riser DNP} {nfet_g5v0d10v5 1 0.5 DNP HDNB BPP VSS}
    {nfet_g5v0d10v5 1 0.5 BPP HUPB UPP VSS} {riser UPP} {nfet_g5v0d10v5 12 0.5 UPP OUTN BPP VSS}
}

# LADDER ROW
# One ladder unit (four res_high_po in parallel) and the four single-finger tap switches of its
# lower tap, turned so that each lies along the row: UP and DN of the P side, then of the N side.
# Each switch takes the tap on its source row. Drains and gates leave on metal2 at their own
# heights to the right edge, where the array's wires take them on to their tracks.
set row 12.0
set tap 3.3
set resistor [pcell res_high_po_5p73 w 5.73 l 5 nx 4]
lassign [outline $resistor *] rx1 ry1 rx2 ry2
set rdx [expr {-$rx1}]
set rdy [expr {$row / 2 - ($ry1 + $ry2) / 2}]
foreach end {bottom top} {
    set plate($end) {1e9 1e9 -1e9 -1e9}
    foreach r [dict get $shapes($resistor) metal1] {
        if {($end eq "bottom") == ([lindex $r 1] < 0)} {set plate($end) [lmap a $plate($end) b $r f {min min max max} {expr "${f}(\$a, \$b)"}]}
    }
    set plate($end) [lmap value $plate($end) offset [list $rdx $rdy $rdx $rdy] {expr {$value + $offset}}]
}
set switch [mos nfet_g5v0d10v5 12 0.5]
set turn [turned $switch]
set sx [expr {26.5 - [dict get $turn left]}]
set edge [expr {$sx + [dict get $turn right] + 0.6}]
set sources [expr {$sx + [dict get $turn from] + 0.25}]

load [set current unit] -silent
place $resistor $rdx $rdy
rect m1 {*}$plate(bottom)
rect m1 {*}$plate(top)
via via1 [expr {[lindex $plate(bottom) 2] - 0.5}] $tap x
strap m2 0.3 [expr {[lindex $plate(bottom) 2] - 0.7}] $tap $sources $tap
set drains {}
set gates {}
foreach finger {0 1 2 3} {
    set y [expr {1.75 + 2.82 * $finger}]
    place $switch $sx $y 90
    via via1 $sources [expr {$y + [dict get $turn source]}] x
    set drain [expr {$y + [dict get $turn drain]}]
    via via1 [expr {$sx + [dict get $turn to] - 0.3}] $drain x
    strap m2 0.2 [expr {$sx + [dict get $turn to] - 0.3}] $drain $edge $drain
    via via1 [expr {$sx + [dict get $turn gate] + 0.06}] $y x
    strap m2 0.26 [expr {$sx + [dict get $turn gate] + 0.06}] $y $edge $y
    lappend drains $drain
    lappend gates $y
}
strap m2 0.3 $sources [expr {1.75 + [dict get $turn source]}] $sources [expr {1.75 + 8.46 + [dict get $turn source]}]
save unit

# ROW SWITCH
# One 20 um finger, turned like the tap switches. Source, drain and gate leave to the left at
# heights that no ladder row uses in the track field.
set switch [mos nfet_g5v0d10v5 20 0.5]
set wide [turned $switch]
set rowx [expr {-[dict get $wide left]}]
set rowy 3.36
load [set current rowswitch] -silent
place $switch $rowx $rowy 90
set rowsource [expr {$rowy + [dict get $wide source]}]
set rowdrain [expr {$rowy + [dict get $wide drain]}]
set start [expr {$rowx + [dict get $wide from] + 0.3}]
via via1 $start $rowsource x
via via1 $start $rowdrain x
via via1 [expr {$rowx + [dict get $wide gate] + 0.06}] $rowy x
strap m2 0.2 0 $rowsource $start $rowsource
strap m2 0.2 0 $rowdrain $start $rowdrain
strap m2 0.2 0 $rowy [expr {$rowx + [dict get $wide gate] + 0.06}] $rowy
save rowswitch

# ARRAY
# Tracks run on metal3 right of the rows: column gates, the row buses in pieces of one group of
# eight taps, the UP and DN buses with room either side, and row gates. Each track runs only
# between its first and last connection. Rows -1 and 64 hold the dummy units, and row -1 dummy
# switches with every terminal on the tap.
load [set current loop] -silent
set names {}
set at [expr {$edge + 0.9}]
foreach side {U D} {foreach column {0 1 2 3 4 5 6 7} {lappend names ${side}C${column}H; set x(${side}C${column}H) $at; set at [expr {$at + 1.2}]}}
set at [expr {$at + 1.0}]
foreach name {UPPR DNPR UPNR DNNR} {lappend names $name; set x($name) $at; set at [expr {$at + 1.5}]}
set at [expr {$at + 0.6}]
foreach name {DNP UPP UPN DNN} {lappend names $name; set x($name) $at; set at [expr {$at + 2.0}]}
set at [expr {$at + 0.6}]
foreach side {U D} {foreach group {0 1 2 3 4 5 6 7 8} {lappend names ${side}R${group}H; set x(${side}R${group}H) $at; set at [expr {$at + 1.2}]}}
set column [expr {$at + 0.6}]
set floor -1.5

proc hit {name y} {
    via via2 $::x($name) $y x
    lappend ::hits($name) $y
}

for {set r -1} {$r <= 64} {incr r} {
    set y [expr {($r + 1) * $row}]
    place unit 0 $y
    if {$r < 64} {rect m1 [lindex $plate(top) 0] [expr {[lindex $plate(top) 1] + $y}] [lindex $plate(top) 2] [expr {[lindex $plate(bottom) 3] + $y + $row}]}
    if {$r == -1 || $r == 64} {rect m1 [lindex $plate(bottom) 0] [expr {[lindex $plate(bottom) 1] + $y}] [expr {[lindex $plate(bottom) 0] + 0.6}] [expr {[lindex $plate(top) 3] + $y}]}
    if {$r == -1} {
        strap m2 0.3 [expr {$edge - 0.15}] [expr {[lindex $gates 0] + $y}] [expr {$edge - 0.15}] [expr {[lindex $drains end] + $y}]
        via via2 [expr {$edge - 0.15}] [expr {$tap + $y}]
        via via2 $sources [expr {$tap + $y}]
        strap m3 0.4 $sources [expr {$tap + $y}] [expr {$edge - 0.15}] [expr {$tap + $y}]
        continue
    }
    set mirror [expr {64 - $r}]
    foreach bus {UPPR DNPR UPNR DNNR} gate [list UC[expr {$r % 8}]H DC[expr {$r % 8}]H UC[expr {$mirror % 8}]H DC[expr {$mirror % 8}]H] \
        level $drains high $gates {
        strap m2 0.2 [expr {$edge - 0.1}] [expr {$level + $y}] $x($bus) [expr {$level + $y}]
        hit $bus [expr {$level + $y}]
        strap m2 0.26 [expr {$edge - 0.1}] [expr {$high + $y}] $x($gate) [expr {$high + $y}]
        hit $gate [expr {$high + $y}]
    }
}

# Row switches: each row bus in pieces, one for each group and its switch
foreach bus {UPP DNP UPN DNN} gate {UR DR UR DR} offset {2 4 6 7} {
    for {set group 0} {$group <= 8} {incr group} {
        if {$bus in {UPP DNP}} {
            set first [expr {8 * $group}]
            set last [expr {$group == 8 ? 65 : $first + 7}]
            set r [expr {$group == 8 ? ($bus eq "UPP" ? 64 : 65) : $first + $offset}]
        } else {
            set last [expr {64 - 8 * $group}]
            set first [expr {$group == 8 ? -1 : $last - 7}]
            set r [expr {$group == 8 ? ($bus eq "UPN" ? 0 : -1) : $last - 8 + $offset}]
        }
        set y [expr {($r + 1) * $row}]
        strap m3 0.4 $x(${bus}R) [expr {($first + 1) * $row + 0.2}] $x(${bus}R) [expr {($last + 2) * $row - 0.2}]
        place rowswitch $column $y
        foreach level [list $rowsource $rowdrain $rowy] target [list ${bus}R $bus $gate${group}H] {
            strap m2 0.2 $x($target) [expr {$level + $y}] [expr {$column + 0.2}] [expr {$level + $y}]
            if {$target eq "${bus}R"} {via via2 $x($target) [expr {$level + $y}] x} else {hit $target [expr {$level + $y}]}
        }
    }
}

# Select level shifters, two rows apart, left of the ladder. A row select takes the free place
# nearest its two row switches, and the column selects fill the rest. Each output crosses the
# array on metal4 between the second and third tap switches of a row, clear of their wires.
set right -12.0
foreach net {VSS VDD VB} {set rail($net) [expr {$right - [dict get $lvlshift width] + [dict get $lvlshift columns $net]}]}
set free {}
for {set index 0} {$index < 34} {incr index} {lappend free $index}
set wanted {}
foreach name [lrange $names 24 end] {
    set low [::tcl::mathfunc::min {*}$hits($name)]
    set high [::tcl::mathfunc::max {*}$hits($name)]
    lappend wanted [list [expr {$high - $low}] $name [expr {($low + $high) / 2}]]
}
foreach item [lsort -real -index 0 $wanted] {
    lassign $item width name middle
    set best [lindex $free 0]
    foreach index $free {if {abs(6.0 + 24 * $index - $middle) < abs(6.0 + 24 * $best - $middle)} {set best $index}}
    set slot($name) $best
    set free [lsearch -all -inline -not -exact $free $best]
}
foreach name [lrange $names 0 15] {set slot($name) [lindex $free 0]; set free [lrange $free 1 end]}
foreach name [concat [lrange $names 0 15] [lrange $names 24 end]] {
    set cell [expr {[string match *C*H $name] ? "lvlshift_column" : "lvlshift"}]
    set shape [set $cell]
    set shift [expr {$right - [dict get $shape width]}]
    set y [expr {6.0 + 24 * $slot($name)}]
    place $cell $shift $y
    set top($slot($name)) [expr {$y + [dict get $shape top]}]
    set out [expr {[dict get $shape tracks below,OUT] + $y}]
    set land [expr {round(($out - 5.98) / $row) * $row + 5.98}]
    set reach [expr {$right + 0.5}]
    strap m3 0.4 [expr {$reach - 1.0}] $out $reach $out
    via via3 $reach $out x
    rect m4 [expr {$reach - 0.2}] [expr {min($out, $land) - 0.2}] [expr {$reach + 0.2}] [expr {max($out, $land) + 0.2}]
    strap m4 0.4 $reach $land $x($name) $land
    via via3 $x($name) $land
    lappend hits($name) $land
    pin [string range $name 0 end-1] m3 [expr {$shift - 0.5}] [expr {[dict get $shape tracks above,IN] + $y}]
}
set summit [::tcl::mathfunc::max {*}[lmap {index value} [array get top] {set value}]]

# DECISION ROW BELOW THE ARRAY
# Supplies cross under the array on metal3. The gates sit under the buses, the four shifters of
# the decision stand left of them, and the comparator left of those.
set supply(VSS) -3.2
set supply(VDD) -4.8
set supply(VB) -6.4
set ceiling -10.5
set gate [block gates [concat $gateside [mirrored $gateside {BPP BPN UPP UPN DNP DNN}]] {VSS} {OUTP OUTN HUPB HDNB} {} {} {
    split 13 first {below {{DNP UPP UPN DNN} - {BPP BPN}}}
}]
load [set current loop] -silent

# Placement: gates centred under the buses, the shifters stacked left of them, the comparator
# left of the shifters, every block hanging from the same line
proc hang {shape} {expr {$::ceiling - [dict get $shape top]}}
set gx [expr {($x(DNP) + $x(DNN)) / 2 - [dict get $gate width] / 2}]
set gy [hang $gate]
place gates $gx $gy
set height [expr {[dict get $lvlshift top] - [dict get $lvlshift bottom] + 1.0}]
set lx [expr {$gx - 7.0 - [dict get $lvlshift width]}]
foreach net {OUTP OUTN HUPB HDNB} index {0 1 2 3} {
    set ly($net) [expr {[hang $lvlshift] - $height * $index}]
    place lvlshift $lx $ly($net)
}
set decx [expr {$lx - 7.0 - [dict get $decision width]}]
set decy [hang $decision]
place decision $decx $decy
set cx [expr {$decx - 7.0 - [dict get $comparator width]}]
set cy [hang $comparator]
place comparator $cx $cy

# Joins between blocks: metal3 out of one block, metal4 across, metal3 into the next
proc jog {x1 y1 middle x2 y2} {
    strap m3 0.4 $x1 $y1 $middle $y1
    via via3 $middle $y1 x
    strap m4 0.4 $middle $y1 $middle $y2
    via via3 $middle $y2 x
    strap m3 0.4 $middle $y2 $x2 $y2
}
foreach net {DP DN} out {OUTP OUTN} middle {2.5 4.5} {
    set y1 [expr {$cy + [dict get $comparator tracks below,$net]}]
    set y2 [expr {$decy + [dict get $decision tracks below,$net]}]
    jog [expr {[dict get $comparator width] + $cx - 0.2}] $y1 [expr {$cx + [dict get $comparator width] + $middle}] [expr {$decx - 0.4}] $y2
    set y3 [expr {$ly($out) + [dict get $lvlshift tracks above,IN]}]
    jog [expr {[dict get $decision width] + $decx - 0.2}] $y2 [expr {$decx + [dict get $decision width] + $middle}] [expr {$lx - 0.4}] $y3
}
foreach net {OUTP OUTN HUPB HDNB} middle {1.5 3.0 4.5 6.0} {
    set y1 [expr {$ly($net) + [dict get $lvlshift tracks below,OUT]}]
    set y2 [expr {$gy + [dict get $gate tracks above,$net]}]
    jog [expr {$lx + [dict get $lvlshift width] - 0.2}] $y1 [expr {$lx + [dict get $lvlshift width] + $middle}] [expr {$gx - 0.4}] $y2
}

# Buses: each riser of the gates rises out of the block, turns on metal3 and climbs on metal4
foreach bus {DNP UPP UPN DNN} level {-7.3 -8.0 -8.7 -9.4} {
    set rise [expr {$gx + [dict get $gate columns $bus]}]
    strap m2 0.3 $rise [expr {$gy + [dict get $gate tracks below,$bus]}] $rise $level
    via via2 $rise $level x
    strap m3 0.4 $rise $level $x($bus) $level
    via via3 $x($bus) $level x
    strap m4 0.4 $x($bus) $level $x($bus) $floor
    via via3 $x($bus) $floor
    lappend hits($bus) $floor
}

# Supplies: the select rails and every block's rails reach down or up to their line
foreach net {VSS VDD VB} {
    strap m2 0.3 $rail($net) [expr {$supply($net) - 0.4}] $rail($net) $summit
    via via2 $rail($net) $supply($net)
    set ends [list $rail($net)]
    foreach {shape bx by cell} [list $comparator $cx $cy comparator $decision $decx $decy decision $lvlshift $lx $ly(HDNB) lvlshift $gate $gx $gy gates] {
        if {![dict exists $shape columns $net]} continue
        set rise [expr {$bx + [dict get $shape columns $net]}]
        strap m2 0.3 $rise [expr {$by + [dict get $shape top]}] $rise [expr {$supply($net) + 0.4}]
        via via2 $rise $supply($net)
        lappend ends $rise
    }
    if {$net ne "VSS"} {strap m2 0.3 [expr {$lx + [dict get $lvlshift columns $net]}] [expr {$ly(HDNB) + [dict get $lvlshift bottom]}] [expr {$lx + [dict get $lvlshift columns $net]}] $ceiling}
    strap m3 0.8 [expr {[::tcl::mathfunc::min {*}$ends] - 0.4}] $supply($net) [expr {[::tcl::mathfunc::max {*}$ends] + 0.4}] $supply($net)
}
set vss [expr {$lx + [dict get $lvlshift columns VSS]}]
strap m2 0.3 $vss [expr {$ly(HDNB) + [dict get $lvlshift bottom]}] $vss $ceiling

# Array tracks, each between its first and last connection
foreach name $names {
    if {[string match *R $name]} continue
    strap m3 0.4 $x($name) [expr {[::tcl::mathfunc::min {*}$hits($name)] - 0.4}] $x($name) [expr {[::tcl::mathfunc::max {*}$hits($name)] + 0.4}]
}

# PINS
pin REFN m1 5.0 [expr {$row + [lindex $plate(bottom) 1] + 0.5}]
pin REFP m1 5.0 [expr {65 * $row + [lindex $plate(bottom) 1] + 0.5}]
foreach net {VSS VDD VB} {pin $net m2 $rail($net) [expr {$supply($net) + 1.0}]}
foreach net {INP INN STRB T5 T4 T3 T2 T1 T0} name {TOPP TOPN STRB T5 T4 T3 T2 T1 T0} {tag $comparator $net above $cx $cy $name}
tag $decision ABOVE below $decx $decy
foreach net {BPP BPN} {tag $gate $net below $gx $gy}
foreach net {HUP HDN} out {HUPB HDNB} {
    pin $net m3 [expr {$lx - 0.3}] [expr {$ly($out) + [dict get $lvlshift tracks above,IN]}]
}

save loop
gds write loop.gds
quit -noprompt
