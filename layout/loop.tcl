snap internal
units microns
drc off
set pitch 0.7   ;# channel track pitch on metal3

# PAINT AND VIAS
proc grid {value} {expr {round($value * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# A via grows its metals along the wire that it ends (x or y) for the wider enclosure rule.
proc via {kind x y {along y}} {
    lassign [dict get {mcon {0.17 m1 0.06 0.03} via1 {0.26 m1 0.05 0} via2 {0.28 m3 0.05 0.05} via3 {0.32 m3 0.05 0}} $kind] size metal grow side
    set h [expr {$size / 2}]
    rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    lassign [expr {$along eq "x" ? [list $grow $side] : [list $side $grow]}] gx gy
    rect $metal [expr {$x - $h - $gx}] [expr {$y - $h - $gy}] [expr {$x + $h + $gx}] [expr {$y + $h + $gy}]
    if {$kind eq "via1"} {rect m2 [expr {$x - $h - $gx}] [expr {$y - $h - $gy}] [expr {$x + $h + $gx}] [expr {$y + $h + $gy}]}
    if {$kind eq "via2"} {rect m2 [expr {$x - $h}] [expr {$y - $h - 0.05}] [expr {$x + $h}] [expr {$y + $h + 0.05}]}
    if {$kind eq "via3"} {rect m4 [expr {$x - $h - 0.005}] [expr {$y - $h - 0.005}] [expr {$x + $h + 0.005}] [expr {$y + $h + 0.005}]}
}

proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y2 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x2 + $h}] $y2
    }
}

proc place {cell x y {orient 0}} {
    box values $x $y $x $y
    getcell $cell $orient child 0 0 parent $x $y
}

# DEVICES FROM THE KIT'S GENERATORS
# Every transistor is one finger in its own guard ring, gate contact on top. Terminals are read
# back from the saved cell: the two tall metal1 stripes, the gate pad and the ring's outline.
proc device {type args} {
    global terminal
    set name [string map {. p} "${type}_[join $args _]"]
    set type sky130_fd_pr__$type
    if {[info exists terminal($name)]} {return $name}
    set parent [cellname list self]
    file delete $name.mag
    load $name -silent
    set params [dict merge [sky130::${type}_defaults] {nf 1 guard 1 topc 1 botc 0} $args]
    catch {set params [sky130::${type}_check $params]}
    units internal
    sky130::${type}_draw $params
    units microns
    save $name
    load $parent -silent

    set layers {}
    set layer ""
    foreach line [split [read [set file [open $name.mag]]] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] eq "rect"} {dict lappend layers $layer [lmap value [lrange $line 1 4] {expr {$value * 0.005}}]}
    }
    close $file
    foreach r [dict get $layers viali] {
        lassign $r x1 y1 x2 y2
        set key [format %.2f [expr {($x1 + $x2) / 2}]]
        if {![info exists contact($key)]} {set contact($key) [list $key $y1 $y2]}
        lassign $contact($key) key low high
        set contact($key) [list $key [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
    }
    lassign [lsort -real -index 0 [lmap key [array names contact] {set contact($key)}]] d g s
    set outline {1e9 1e9 -1e9 -1e9}
    dict for {layer shapes} $layers {
        if {![string match *subdiff* $layer]} continue
        foreach tap $shapes {set outline [lmap a $outline b $tap f {min min max max} {expr "${f}(\$a, \$b)"}]}
    }
    set terminal($name) [dict create d $d s $s g [list [lindex $g 0] [expr {([lindex $g 1] + [lindex $g 2]) / 2}]] ring $outline]
    return $name
}

# DEVICE ROWS WITH TRACK CHANNELS
# Devices stand side by side. Gates go up on metal2 to a channel above, sources, drains and guard
# rings go down to a channel below; each net has one metal3 track a channel. A net in both channels
# is joined by a riser to the right of the devices, and rails run through the whole cell height.
proc block {cell devices rails {left {}} {right {}}} {
    global terminal pitch
    load $cell -silent
    set x 0
    set below {}
    set above {}
    set top 0
    foreach entry $devices {
        if {[lindex $entry 0] eq "gap"} {set x [expr {$x + [lindex $entry 1]}]; continue}
        lassign $entry type w l d g s b
        set name [device $type w $w l $l]
        set ring [dict get $terminal($name) ring]
        set dx [expr {$x - [lindex $ring 0] + 0.2}]
        set dy [expr {-[lindex $ring 1]}]
        place $name $dx $dy
        foreach net [list $d $s] key {d s} {
            lassign [dict get $terminal($name) $key] sx y1 y2
            lappend below [list $net [expr {$sx + $dx}] [expr {$y1 + $dy + 0.13}]]
        }
        lassign [dict get $terminal($name) g] gx gy
        lappend above [list $g [expr {$gx + $dx}] [expr {$gy + $dy}]]
        set cx [expr {[lindex $ring 0] + $dx + 0.145}]
        via mcon $cx 0.145
        lappend below [list $b $cx 0.145]
        set x [expr {[lindex $ring 2] + $dx + 0.2}]
        set top [expr {max($top, [lindex $ring 3] + $dy)}]
    }
    set nets(below) [lsort -unique [lmap t $below {lindex $t 0}]]
    set nets(above) [lsort -unique [lmap t $above {lindex $t 0}]]
    set risers [lmap net $nets(above) {expr {$net in $nets(below) && $net ni $rails ? $net : [continue]}}]
    set bottom [expr {-0.8 - $pitch * [llength $nets(below)]}]
    set ceiling [expr {$top + 0.8 + $pitch * [llength $nets(above)]}]
    set edge [expr {$x + 0.6 + $pitch * ([llength $risers] + [llength $rails])}]
    foreach net [concat $risers $rails] {set column($net) [expr {$x + 0.4 + $pitch * [incr count]}]}

    foreach side {below above} sign {-1 1} base [list 0 $top] along {y x} {
        foreach t [set $side] {
            lassign $t net tx ty
            set track($side,$net) [expr {$base + $sign * (0.8 + $pitch * [lsearch $nets($side) $net])}]
            via via1 $tx $ty $along
            wire m2 0.26 $tx $ty $tx $track($side,$net)
            via via2 $tx $track($side,$net)
            lappend span($side,$net) $tx
        }
        foreach net $nets($side) {
            if {[info exists column($net)]} {lappend span($side,$net) $column($net); via via2 $column($net) $track($side,$net)}
            if {$net in $left} {lappend span($side,$net) -0.6}
            if {$net in $right} {lappend span($side,$net) $edge}
            wire m3 0.4 [expr {[::tcl::mathfunc::min {*}$span($side,$net)] - 0.2}] $track($side,$net) [expr {[::tcl::mathfunc::max {*}$span($side,$net)] + 0.2}] $track($side,$net)
        }
    }
    foreach net $risers {wire m2 0.3 $column($net) $track(below,$net) $column($net) $track(above,$net)}
    foreach net $rails {wire m2 0.3 $column($net) $bottom $column($net) $ceiling}
    save $cell
    return [dict create width $edge bottom $bottom top $ceiling tracks [array get track] columns [array get column]]
}

# LEVEL SHIFTER
set shifter [block lvlshift {
    {nfet_01v8 0.5 0.15 INB IN VSS VSS}
    {pfet_01v8 1 0.15 INB IN VDD VDD}
    {gap 1.5}
    {nfet_g5v0d10v5 3 0.5 XB IN VSS VSS}
    {nfet_g5v0d10v5 3 0.5 X INB VSS VSS}
    {nfet_g5v0d10v5 2 0.5 OUT XB VSS VSS}
    {gap 0.6}
    {pfet_g5v0d10v5 0.42 0.5 XB X VB VB}
    {pfet_g5v0d10v5 0.42 0.5 X XB VB VB}
    {pfet_g5v0d10v5 4 0.5 OUT XB VB VB}
} {VSS VDD VB} {IN} {OUT}]
puts "SHIFTER $shifter"
load lvlshift
array set t [dict get $shifter tracks]
array set c [dict get $shifter columns]
pin IN m3 -0.5 $t(above,IN)
pin OUT m3 [expr {[dict get $shifter width] - 0.1}] $t(below,OUT)
foreach n {VDD VB VSS} {pin $n m2 $c($n) 0}

gds write lvlshift.gds
quit -noprompt
