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

proc place {cell x y} {
    box values [snapped $x] [snapped $y] [snapped $x] [snapped $y]
    getcell $cell child 0 0 parent [snapped $x] [snapped $y]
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

# One finger in its own guard ring, gate contact on top. Terminals: left contact column (d),
# gate contact (g) and right contact column (s), each as {x bottom top}.
proc mos {type w l} {
    global terminal
    set name [pcell $type w $w l $l nf 1 guard 1 topc 1 botc 0]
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

# DEVICE ROWS WITH TRACK CHANNELS
# Devices stand side by side. Gates go up on metal2 to a channel above, sources, drains and guard
# rings go down to a channel below, and each net has one metal3 track a channel. A net in both
# channels is joined by a riser right of the devices, and rails run through the whole cell height.
# Devices wider than 7 um are split into equal fingers, each in its own ring.
proc block {cell entries rails {left {}} {right {}} {up {}}} {
    global terminal pitch
    load [set ::current $cell] -silent
    set x 0
    set below {}
    set above [lmap net $up {list $net}]
    set top 0
    set last ""
    foreach entry $entries {
        lassign $entry type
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
        lassign $entry type w l d g s b
        set fingers [expr {int(ceil($w / 7.0))}]
        set name [mos $type [expr {$w / $fingers}] $l]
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
            if {$kind eq "p" && $last eq $type} {
                lassign [dict get $terminal($name) well] wx1 wy1 wx2 wy2
                rect nwell [expr {$x - 0.4}] [expr {$wy1 + $dy}] [expr {$wx1 + $dx + 0.01}] [expr {$wy2 + $dy}]
            }
            foreach net [list $d $s] key {d s} {
                lassign [dict get $terminal($name) $key] sx y1
                lappend below [list $net [expr {$sx + $dx}] [expr {$y1 + $dy + 0.13}]]
            }
            lassign [dict get $terminal($name) g] gx y1 y2
            lappend above [list $g [expr {$gx + $dx}] [expr {($y1 + $y2) / 2 + $dy}]]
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
    set risers [lmap net $nets(above) {expr {$net in $nets(below) && $net ni $rails ? $net : [continue]}}]
    set bottom [expr {-0.8 - $pitch * [llength $nets(below)]}]
    set ceiling [expr {$top + 0.8 + $pitch * [llength $nets(above)]}]
    set edge [expr {$x + 0.6 + $pitch * ([llength $risers] + [llength $rails])}]
    foreach net [concat $risers $rails] {set column($net) [expr {$x + 0.4 + $pitch * [incr count]}]}

    foreach side {below above} sign {-1 1} base [list 0 $top] along {y x} {
        foreach net $nets($side) {set track($side,$net) [expr {$base + $sign * (0.8 + $pitch * [lsearch $nets($side) $net])}]}
        foreach t [set $side] {
            lassign $t net tx ty
            if {$ty eq ""} continue
            via via1 $tx $ty $along
            strap m2 0.26 $tx $ty $tx $track($side,$net)
            via via2 $tx $track($side,$net)
            lappend span($side,$net) $tx
        }
        foreach net $nets($side) {
            if {[info exists column($net)]} {lappend span($side,$net) $column($net); via via2 $column($net) $track($side,$net)}
            if {$net in $left} {lappend span($side,$net) -0.6}
            if {$net in $right} {lappend span($side,$net) $edge}
            set from [expr {min([::tcl::mathfunc::min {*}$span($side,$net)] - 0.2, [::tcl::mathfunc::max {*}$span($side,$net)] - 0.6)}]
            set to [expr {max([::tcl::mathfunc::max {*}$span($side,$net)] + 0.2, $from + 0.8)}]
            strap m3 0.4 $from $track($side,$net) $to $track($side,$net)
            set reach($side,$net) [list $from $to]
        }
    }
    foreach net $risers {strap m2 0.3 $column($net) $track(below,$net) $column($net) $track(above,$net)}
    foreach net $rails {strap m2 0.3 $column($net) $bottom $column($net) $ceiling}
    save $cell
    return [dict create width $edge bottom $bottom top $ceiling tracks [array get track] reach [array get reach] columns [array get column]]
}

# Device widths in list order, for the common cell and the column-select cell
set strength(common) {0.75 1.5 4 2 3 2 2 0.5 0.5 4}
set strength(column) {1 2 6 3 8 5 5 0.5 0.5 7}

proc shifter {prefix in out {kind common}} {
    lassign $::strength($kind) n0 p0 n1 n2 n3 p1 p1l p2 p2l p3
    return [list \
        [list nfet_01v8 $n0 0.15 ${prefix}INB $in VSS VSS] \
        [list pfet_01v8 $p0 0.15 ${prefix}INB $in VDD VDD] \
        [list nfet_g5v0d10v5 $n1 0.5 ${prefix}XB $in VSS VSS] \
        [list nfet_g5v0d10v5 $n2 0.5 ${prefix}X ${prefix}INB VSS VSS] \
        [list nfet_g5v0d10v5 $n3 0.5 $out ${prefix}XB VSS VSS] \
        [list pfet_g5v0d10v5 $p1 0.5 ${prefix}XBM ${prefix}X VB VB] \
        [list pfet_g5v0d10v5 $p1l 0.5 ${prefix}XB $in ${prefix}XBM VB] \
        [list pfet_g5v0d10v5 $p2 0.5 ${prefix}XM ${prefix}XB VB VB] \
        [list pfet_g5v0d10v5 $p2l 0.5 ${prefix}X ${prefix}INB ${prefix}XM VB] \
        [list pfet_g5v0d10v5 $p3 0.5 $out ${prefix}XB VB VB]]
}

# SELECT LEVEL SHIFTERS
set lvlshift [block lvlshift [shifter "" IN OUT] {VSS VDD VB} {IN} {OUT}]
set lvlshift_column [block lvlshift_column [shifter "" IN OUT column] {VSS VDD VB} {IN} {OUT}]

# DECISION ROW
# The comparator, its trim, the look-ahead and hold gates and their level shifters. The input
# pair is split ABBA and each trim varactor into halves placed mirror-wise about one centre.
set trim {}
set drivers {}
foreach bit {0 1 2 3 4 5} p {1.68 1.68 1.68 3.36 6.72 13.44} n {0.84 0.84 0.84 1.68 3.36 6.72} {
    lappend drivers [list pfet_01v8 $p 0.15 T${bit}B T$bit VDD VDD] [list nfet_01v8 $n 0.15 T${bit}B T$bit VSS VSS]
    lappend drivers [list pfet_01v8 $p 0.15 T${bit}D T${bit}B VDD VDD] [list nfet_01v8 $n 0.15 T${bit}D T${bit}B VSS VSS]
}
foreach bit {5 4 3 2 1} w {6.72 3.36 1.68 0.84 0.42} {
    set onp [expr {$bit == 5 ? "T5B" : "T${bit}D"}]
    set onn [expr {$bit == 5 ? "T5D" : "T${bit}B"}]
    lappend trim [list nfet_01v8 $w 0.15 $onp XP $onp VSS] [list nfet_01v8 $w 0.15 $onn XN $onn VSS]
}
set trim [concat $trim {
    {nfet_01v8 0.42 0.15 T0D XP T0D VSS} {nfet_01v8 0.42 0.15 T0B XN T0B VSS}
    {nfet_01v8 0.42 0.15 VDD XN VDD VSS} {nfet_01v8 0.42 0.15 VSS XP VSS VSS}} [lreverse $trim]]

set shifters {SP DP OUTP SN DN OUTN SU HUP HUPB SD HDN HDNB}
foreach part {thin thick pull} range {{0 1} {2 4} {5 9}} {
    set $part {}
    foreach {prefix in out} $shifters {lappend $part {*}[lrange [shifter $prefix $in $out] {*}$range]}
}

set decision [block decision [concat {
    {sky130_fd_sc_hd__buf_2 {DN 0.23 1.19 ABOVE 1.145 1.87} 1.84}
    {sky130_fd_sc_hd__inv_1 {DP 0.445 1.19} 1.38}
    {nfet_01v8 1 0.15 DP OP VSS VSS} {pfet_01v8 0.42 0.15 DP OP VDD VDD}
    {pfet_01v8 0.42 0.15 DN ON VDD VDD} {nfet_01v8 1 0.15 DN ON VSS VSS}
    {nfet_01v8 1 0.15 OP ON XP VSS} {nfet_01v8 1 0.15 ON OP XN VSS}
    {pfet_01v8 1 0.15 OP ON VDD VDD} {pfet_01v8 1 0.15 ON OP VDD VDD}
    {pfet_01v8 0.5 0.15 OP STRB VDD VDD} {pfet_01v8 0.5 0.15 ON STRB VDD VDD}
    {pfet_01v8 0.5 0.15 XP STRB VDD VDD} {pfet_01v8 0.5 0.15 XN STRB VDD VDD}
    {nfet_01v8 2 0.15 TAIL STRB VSS VSS}
    {nfet_01v8_lvt 4 0.3 XP TOPP TAIL VSS} {nfet_01v8_lvt 4 0.3 XN TOPN TAIL VSS}
    {nfet_01v8_lvt 4 0.3 XN TOPN TAIL VSS} {nfet_01v8_lvt 4 0.3 XP TOPP TAIL VSS}
} $trim $drivers $thin $thick {
    {nfet_g5v0d10v5 12 0.5 BPP OUTP DNP VSS} {nfet_g5v0d10v5 12 0.5 BPN OUTP DNN VSS}
    {nfet_g5v0d10v5 12 0.5 BPP OUTN UPP VSS} {nfet_g5v0d10v5 12 0.5 BPN OUTN UPN VSS}
    {nfet_g5v0d10v5 1 0.5 BPP HUPB UPP VSS} {nfet_g5v0d10v5 1 0.5 BPN HUPB UPN VSS}
    {nfet_g5v0d10v5 1 0.5 BPP HDNB DNP VSS} {nfet_g5v0d10v5 1 0.5 BPN HDNB DNN VSS}
} $pull] {VSS VDD VB} {} {} {UPP DNP UPN DNN VSS VDD VB}]

# LADDER ROW
# One ladder unit (four res_high_po in parallel) and the four tap switches of its lower tap, each
# switch two 6 um fingers: UP and DN of the P side, then UP and DN of the N side. The tap goes to
# every switch on one metal2 wire. Drains and gates leave on metal2 at their own heights, to the
# right edge, where the array's wires take them on to their tracks.
set row 12.0
set edge 49.2
set tap 3.3
set drains {4.1 4.6 5.1 5.6}
set gates {10.45 10.95 11.45 11.95}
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
set switch [mos nfet_g5v0d10v5 6 0.5]
lassign [dict get $terminal($switch) ring] sx1 sy1 sx2 sy2

load [set current unit] -silent
place $resistor $rdx $rdy
rect m1 {*}$plate(bottom)
rect m1 {*}$plate(top)
via via1 [expr {[lindex $plate(bottom) 2] - 0.5}] $tap x
strap m2 0.3 [expr {[lindex $plate(bottom) 2] - 0.7}] $tap $edge $tap
for {set finger 0} {$finger < 8} {incr finger} {
    set dx [expr {26.5 + 2.82 * $finger - $sx1}]
    set dy [expr {2.2 - $sy1}]
    place $switch $dx $dy
    set pair [expr {$finger / 2}]
    via via1 [expr {[lindex [dict get $terminal($switch) d] 0] + $dx}] $tap
    set drain [expr {[lindex [dict get $terminal($switch) s] 0] + $dx}]
    via via1 $drain [lindex $drains $pair]
    lassign [dict get $terminal($switch) g] gx y1 y2
    set gx [expr {$gx + $dx}]
    set gy [expr {($y1 + $y2) / 2 + $dy}]
    if {$finger % 2 == 0} {
        strap m2 0.3 $drain [lindex $drains $pair] $edge [lindex $drains $pair]
        set first $gx
    } else {
        strap m1 0.23 $first $gy $gx $gy
        set middle [expr {($first + $gx) / 2}]
        strap m1 0.26 $middle $gy $middle [lindex $gates $pair]
        via via1 $middle [lindex $gates $pair] x
        strap m2 0.3 $middle [lindex $gates $pair] $edge [lindex $gates $pair]
    }
}
save unit

# ROW SWITCH
# Four 5 um fingers. Source, drain and gate leave to the left at heights that no ladder row uses
# in the track field.
set rowsource 7.0
set rowdrain 8.0
set switch [mos nfet_g5v0d10v5 5 0.5]
lassign [dict get $terminal($switch) ring] sx1 sy1 sx2 sy2
load [set current rowswitch] -silent
for {set finger 0} {$finger < 4} {incr finger} {
    set dx [expr {0.5 + 2.82 * $finger - $sx1}]
    set dy [expr {3.045 - $sy1}]
    place $switch $dx $dy
    via via1 [expr {[lindex [dict get $terminal($switch) d] 0] + $dx}] $rowsource
    via via1 [set last [expr {[lindex [dict get $terminal($switch) s] 0] + $dx}]] $rowdrain
    lassign [dict get $terminal($switch) g] gx y1 y2
    lappend pads [expr {$gx + $dx}]
    set rowgate [expr {($y1 + $y2) / 2 + $dy}]
}
strap m2 0.3 0 $rowsource [expr {$last - 0.7}] $rowsource
strap m2 0.3 0 $rowdrain $last $rowdrain
strap m1 0.23 [lindex $pads 0] $rowgate [lindex $pads end] $rowgate
via via1 [lindex $pads 0] $rowgate x
strap m2 0.3 0 $rowgate [lindex $pads 0] $rowgate
save rowswitch

# ARRAY
# Tracks run on metal3 right of the rows: column gates, the row buses in pieces of one group of
# eight taps, the UP and DN buses, and row gates. Rows -1 and 64 hold the dummy units, and row -1
# dummy switches with every terminal on the tap.
load [set current loop] -silent
set names {}
foreach side {U D} {foreach column {0 1 2 3 4 5 6 7} {lappend names ${side}C${column}H}}
lappend names UPPR DNPR UPNR DNNR UPP DNP UPN DNN
foreach side {U D} {foreach group {0 1 2 3 4 5 6 7 8} {lappend names ${side}R${group}H}}
foreach name $names {set x($name) [expr {50.2 + 0.8 * [llength [array names x]]}]}
set floor [expr {-1 * $row}]
set ceiling [expr {67 * $row}]

for {set r -1} {$r <= 64} {incr r} {
    set y [expr {($r + 1) * $row}]
    place unit 0 $y
    if {$r < 64} {rect m1 [lindex $plate(top) 0] [expr {[lindex $plate(top) 1] + $y}] [lindex $plate(top) 2] [expr {[lindex $plate(bottom) 3] + $y + $row}]}
    if {$r == -1 || $r == 64} {rect m1 [lindex $plate(bottom) 0] [expr {[lindex $plate(bottom) 1] + $y}] [expr {[lindex $plate(bottom) 0] + 0.6}] [expr {[lindex $plate(top) 3] + $y}]}
    if {$r == -1} {
        strap m2 0.3 [expr {$edge - 0.15}] [expr {$tap + $y}] [expr {$edge - 0.15}] [expr {[lindex $gates end] + $y}]
        continue
    }
    set mirror [expr {64 - $r}]
    foreach bus {UPPR DNPR UPNR DNNR} gate [list UC[expr {$r % 8}]H DC[expr {$r % 8}]H UC[expr {$mirror % 8}]H DC[expr {$mirror % 8}]H] \
        level $drains high $gates {
        strap m2 0.3 [expr {$edge - 0.1}] [expr {$level + $y}] $x($bus) [expr {$level + $y}]
        via via2 $x($bus) [expr {$level + $y}] x
        strap m2 0.3 [expr {$edge - 0.1}] [expr {$high + $y}] $x($gate) [expr {$high + $y}]
        via via2 $x($gate) [expr {$high + $y}] x
    }
}

# Row switches: each row bus in pieces, one for each group and its switch
set column [expr {$x(DR8H) + 1.0}]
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
        foreach level [list $rowsource $rowdrain $rowgate] target [list ${bus}R $bus $gate${group}H] {
            strap m2 0.3 $x($target) [expr {$level + $y}] [expr {$column + 0.2}] [expr {$level + $y}]
            via via2 $x($target) [expr {$level + $y}] x
        }
    }
}
foreach name $names {
    if {[string match *R $name]} continue
    strap m3 0.4 $x($name) [expr {$floor - ($name in {UPP DNP UPN DNN} ? 1.0 : 0)}] $x($name) $ceiling
}

# Select level shifters, two rows apart, left of the ladder: the column selects, then the rows.
# Both cells are placed flush right, where their rails stand at the same offsets.
set right -12.0
foreach net {VSS VDD VB} {set rail($net) [expr {$right - [dict get $lvlshift width] + [dict get $lvlshift columns $net]}]}
set index 0
foreach name [lrange $names 0 15] {lappend selects $name lvlshift_column}
foreach name [lrange $names 24 end] {lappend selects $name lvlshift}
foreach {name cell} $selects {
    set shape [set $cell]
    set shift [expr {$right - [dict get $shape width]}]
    set y [expr {$floor + 6.0 + 2 * $row * $index}]
    place $cell $shift $y
    set out [expr {[dict get $shape tracks below,OUT] + $y}]
    set reach [expr {$right + 0.5}]
    strap m3 0.4 [expr {$reach - 1.0}] $out $reach $out
    via via3 $reach $out x
    strap m4 0.4 $reach $out $x($name) $out
    via via3 $x($name) $out
    pin [string range $name 0 end-1] m3 [expr {$shift - 0.5}] [expr {[dict get $shape tracks above,IN] + $y}]
    incr index
}
foreach net {VSS VDD VB} {strap m2 0.3 $rail($net) [expr {$floor - 1.0}] $rail($net) [expr {$y + [dict get $shape top]}]}

# DECISION ROW BELOW THE ARRAY
set base [expr {$floor - 5.0 - [dict get $decision top]}]
set left [expr {$right - [dict get $lvlshift width] - 1.0}]
place decision $left $base
set lanes [dict get $decision tracks]
set spans [dict get $decision reach]
foreach net {UPP DNP UPN DNN VSS VDD VB} {
    set at [expr {$net in {VSS VDD VB} ? $rail($net) : $x($net)}]
    set from [expr {$floor - 1.0}]
    if {$net in {VSS VDD VB}} {via via2 $at $from}
    set y [expr {[dict get $lanes above,$net] + $base}]
    descend $at $from $y
    lassign [dict get $spans above,$net] x1 x2
    strap m3 0.4 [expr {min($at, $x1 + $left) - 0.2}] $y [expr {max($at, $x2 + $left) + 0.2}] $y
}

# PINS
pin REFN m1 5.0 [expr {$row + [lindex $plate(bottom) 1] + 0.5}]
pin REFP m1 5.0 [expr {65 * $row + [lindex $plate(bottom) 1] + 0.5}]
foreach net {VSS VDD VB} {pin $net m2 $rail($net) [expr {$floor - 0.5}]}
foreach net {TOPP TOPN STRB T5 T4 T3 T2 T1 T0 HUP HDN} {pin $net m3 [expr {[lindex [dict get $spans above,$net] 0] + $left + 0.3}] [expr {[dict get $lanes above,$net] + $base}]}
foreach net {BPP BPN ABOVE} {pin $net m3 [expr {[lindex [dict get $spans below,$net] 0] + $left + 0.3}] [expr {[dict get $lanes below,$net] + $base}]}

save loop
gds write loop.gds
quit -noprompt
