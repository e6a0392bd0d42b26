snap internal
units microns
drc off
set pitch 0.7   ;# channel track pitch on metal3

# PAINT, VIAS AND WIRES
proc grid {value} {expr {round($value * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y2 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x2 + $h}] $y2
    }
}

# A via grows its metals along the wire that it ends (x or y) for the wider enclosure rule.
proc via {kind x y {along y}} {
    lassign [dict get {mcon {0.17 m1 0.06 0.03} via1 {0.26 m1 0.05 0} via2 {0.28 m3 0.05 0.05} via3 {0.32 m3 0.05 0}} $kind] size metal grow side
    set h [expr {$size / 2}]
    lassign [expr {$along eq "x" ? [list $grow $side] : [list $side $grow]}] gx gy
    rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $metal [expr {$x - $h - $gx}] [expr {$y - $h - $gy}] [expr {$x + $h + $gx}] [expr {$y + $h + $gy}]
    switch $kind {
        via1 {rect m2 [expr {$x - $h - $gx}] [expr {$y - $h - $gy}] [expr {$x + $h + $gx}] [expr {$y + $h + $gy}]}
        via2 {
            lassign [expr {$along eq "x" ? {0.05 0} : {0 0.05}}] gx gy
            rect m2 [expr {$x - $h - $gx}] [expr {$y - $h - $gy}] [expr {$x + $h + $gx}] [expr {$y + $h + $gy}]
        }
        via3 {rect m4 [expr {$x - $h - 0.005}] [expr {$y - $h - 0.005}] [expr {$x + $h + 0.005}] [expr {$y + $h + 0.005}]}
    }
}

# A vertical metal4 drop from a metal3 point to another
proc drop {x y1 y2} {
    via via3 $x $y1
    wire m4 0.4 $x $y1 $x $y2
    via via3 $x $y2
}

proc place {cell x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0 parent [grid $x] [grid $y]
}

proc pin {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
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
        if {![string match $pattern $layer]} continue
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
        if {$type eq "gap"} {set x [expr {$x + [lindex $entry 1]}]; continue}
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
            wire m2 0.26 $tx $ty $tx $track($side,$net)
            via via2 $tx $track($side,$net)
            lappend span($side,$net) $tx
        }
        foreach net $nets($side) {
            if {[info exists column($net)]} {lappend span($side,$net) $column($net); via via2 $column($net) $track($side,$net)}
            if {$net in $left} {lappend span($side,$net) -0.6}
            if {$net in $right} {lappend span($side,$net) $edge}
            set from [expr {min([::tcl::mathfunc::min {*}$span($side,$net)] - 0.2, [::tcl::mathfunc::max {*}$span($side,$net)] - 0.6)}]
            wire m3 0.4 $from $track($side,$net) [expr {max([::tcl::mathfunc::max {*}$span($side,$net)] + 0.2, $from + 0.8)}] $track($side,$net)
        }
    }
    foreach net $risers {wire m2 0.3 $column($net) $track(below,$net) $column($net) $track(above,$net)}
    foreach net $rails {wire m2 0.3 $column($net) $bottom $column($net) $ceiling}
    save $cell
    return [dict create width $edge bottom $bottom top $ceiling tracks [array get track] columns [array get column]]
}

proc shifter {prefix in out} {
    return [list \
        [list nfet_01v8 0.5 0.15 ${prefix}INB $in VSS VSS] \
        [list pfet_01v8 1 0.15 ${prefix}INB $in VDD VDD] \
        [list nfet_g5v0d10v5 3 0.5 ${prefix}XB $in VSS VSS] \
        [list nfet_g5v0d10v5 3 0.5 ${prefix}X ${prefix}INB VSS VSS] \
        [list nfet_g5v0d10v5 2 0.5 $out ${prefix}XB VSS VSS] \
        [list pfet_g5v0d10v5 0.42 0.5 ${prefix}XB ${prefix}X VB VB] \
        [list pfet_g5v0d10v5 0.42 0.5 ${prefix}X ${prefix}XB VB VB] \
        [list pfet_g5v0d10v5 4 0.5 $out ${prefix}XB VB VB]]
}

# SELECT LEVEL SHIFTER
set lvlshift [block lvlshift [shifter "" IN OUT] {VSS VDD VB} {IN} {OUT}]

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
} $trim $drivers \
    [lrange [shifter SP DP OUTP] 0 1] [lrange [shifter SN DN OUTN] 0 1] \
    [lrange [shifter SU HUP HUPB] 0 1] [lrange [shifter SD HDN HDNB] 0 1] \
    [lrange [shifter SP DP OUTP] 2 4] [lrange [shifter SN DN OUTN] 2 4] \
    [lrange [shifter SU HUP HUPB] 2 4] [lrange [shifter SD HDN HDNB] 2 4] {
    {nfet_g5v0d10v5 12 0.5 BPP OUTP DNP VSS} {nfet_g5v0d10v5 12 0.5 BPN OUTP DNN VSS}
    {nfet_g5v0d10v5 12 0.5 BPP OUTN UPP VSS} {nfet_g5v0d10v5 12 0.5 BPN OUTN UPN VSS}
    {nfet_g5v0d10v5 1 0.5 BPP HUPB UPP VSS} {nfet_g5v0d10v5 1 0.5 BPN HUPB UPN VSS}
    {nfet_g5v0d10v5 1 0.5 BPP HDNB DNP VSS} {nfet_g5v0d10v5 1 0.5 BPN HDNB DNN VSS}
} [lrange [shifter SP DP OUTP] 5 7] [lrange [shifter SN DN OUTN] 5 7] \
    [lrange [shifter SU HUP HUPB] 5 7] [lrange [shifter SD HDN HDNB] 5 7]] \
    {VSS VDD VB} {} {} {UPP DNP UPN DNN}]
puts "DECISION $decision"

load decision
gds write decision.gds
quit -noprompt
