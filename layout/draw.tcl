# ------------------------------------------------------------------- draw.tcl
# Drawing primitives shared by the cell scripts
# ---------------------------------------------------------------------------

# --------------------------------------------------------------- cell frame
# A cell is drawn in build/layout/NAME/ and its GDS written beside that folder.
proc begin {name} {
    global out taps track extent
    set out build/layout/$name
    file mkdir $out
    cellname rename (UNNAMED) $name
    load $name
    snap internal
    drc off
    set taps   {}
    set track  {}
    set extent {}
}

proc finish {name} {
    global out
    cd $out
    writeall force $name
    gds write ../$name.gds
    quit -noprompt
}

# --------------------------------------------------------------- primitives
proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

proc pin {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}

# One generated cell per parameter set, placed by its origin
set made {}
proc place {inst type x y params {orient 0}} {
    global made
    set key "$type $params"
    if {![dict exists $made $key]} {
        box values -200 -200 -200 -200
        magic::gencell sg13g2::$type tmp {*}$params
        dict set made $key [instance list celldef tmp]
        select cell tmp
        delete
    }
    getcell [dict get $made $key] $orient child 0 0 parent [grid $x]um [grid $y]um
    identify $inst
    select clear
}

# Kit standard cell from the kit's GDS, read once with its layers kept
set stdlib_read 0
set cells {}
proc stdcell {inst type x y {orient 0}} {
    global stdlib_read env cells
    dict set cells $inst [list $type $x $y $orient]
    if {!$stdlib_read} {
        set here [cellname list self]
        gds readonly true
        gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
        load $here
        set stdlib_read 1
    }
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $type $orient child 0 0 parent [grid $x]um [grid $y]um
    identify $inst
    select clear
}

# Spot for a via on a kit cell's pin: the centre of the pin's widest Metal1
# rectangle in the kit's LEF (the larger of two as wide), or the offset
# given, mirrored with the cell
set lefpins {}
proc lefread {} {
    global lefpins env
    set file [open $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef]
    set macro ""
    set pin ""
    while {[gets $file line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO { set macro [lindex $words 1] }
            PIN   { set pin [lindex $words 1]; set best {0 0} }
            END   { if {[lindex $words 1] eq $pin} { set pin "" } }
            RECT {
                if {$pin eq ""} continue
                lassign [lrange $words 1 4] x1 y1 x2 y2
                set score [list [expr {min($x2 - $x1, $y2 - $y1)}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
                if {[lindex $score 0] > [lindex $best 0] + 1e-6 ||
                    ([lindex $score 0] > [lindex $best 0] - 1e-6 && [lindex $score 1] > [lindex $best 1])} {
                    set best $score
                    dict set lefpins $macro:$pin [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
                }
            }
        }
    }
    close $file
}

proc cellpin {inst pin {offset {}}} {
    global cells lefpins
    if {$lefpins eq {}} lefread
    lassign [dict get $cells $inst] type x y orient
    if {$offset eq {}} { set offset [dict get $lefpins $type:$pin] }
    lassign $offset dx dy
    if {$orient in {h 180}} { set dx [expr {-$dx}] }
    if {$orient in {v 180}} { set dy [expr {-$dy}] }
    return [list [grid [expr {$x + $dx}]] [grid [expr {$y + $dy}]]]
}

# Kit cell pin wired by Via1 and an M2 stub to a channel track. A stub
# shorter than the M2 minimum area runs on past the track.
proc attach {inst pin key {offset {}}} {
    global track
    lassign [cellpin $inst $pin $offset] x y
    set ty [dict get $track $key]
    set lo [expr {min($y, $ty) - 0.15}]
    set hi [expr {max($y, $ty) + 0.15}]
    if {$hi - $lo < 0.72} {
        if {$ty < $y} { set lo [expr {$hi - 0.72}] } else { set hi [expr {$lo + 0.72}] }
    }
    via via1 $x $y
    rect metal2 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
    via via2 $x $ty
    reach $key $x
    return $x
}

# Devices placed left to right from a cursor, with gap um of diffusion
# space between neighbours; returns the centre of an nf-finger device
set gap 0.8
proc next {nf l} {
    global cursor gap
    set span [expr {$nf * ($l + 0.38)}]
    set x [grid [expr {$cursor + 0.15 + $span / 2}]]
    set cursor [expr {$cursor + $span + 0.3 + $gap}]
    return $x
}

# ------------------------------------------------------------------ channels
# Each channel holds a lower group of tracks for the strips of the row below
# and an upper group for the gates of the row above, so that their M2 stubs
# never meet. A "-" leaves a track empty between nets that must not couple,
# and a list puts nets whose spans never overlap on one track.
set pitch 0.42
proc channel {name ybase lower upper} {
    global track pitch
    set y $ybase
    foreach nets $lower {
        foreach net $nets { if {$net ne "-"} { dict set track $name:l:$net $y } }
        set y [expr {$y + $pitch}]
    }
    set y [expr {$y + 0.21}]
    foreach nets $upper {
        foreach net $nets { if {$net ne "-"} { dict set track $name:u:$net $y } }
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch}]
}

proc reach {key x} {
    global extent
    if {[dict exists $extent $key]} {
        lassign [dict get $extent $key] lo hi
        dict set extent $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set extent $key [list $x $x]
    }
}

proc stub {x y key} {
    global track
    set ty [dict get $track $key]
    if {$ty > $y} { rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + 0.15}]
    } else {        rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] $y }
    via via2 $x $ty
    reach $key $x
}

# Device with its strips wired up into channel above and gates down into
# channel below; "-" leaves a strip or gate to the device itself
proc device {inst type w l nf x y above below strips gates} {
    set params [list w $w l $l nf $nf topc 0 botc 1]
    set p [expr {$l + 0.38}]
    set top [expr {$w / 2.0 - 0.05}]
    set bottom [expr {-$w / 2.0 - 0.15}]

    # Narrow devices: the kit generator puts the gate contact too close to
    # the source and drain metal, so it is moved out
    if {$w <= 0.5 && $l < 0.2} {
        lappend params gate_to_polycont 0.35
        lassign [dict get {0.15 {0.245 -0.345} 0.3 {0.205 -0.385} 0.5 {0.28 -0.485}} $w] top bottom
        if {$w < 0.3} { set p 0.57 }
    }
    # Short fingers: adjacent gate contacts would touch, so they are joined
    if {$l < 0.2 && $nf > 1} { lappend params conn_gates 1 }
    place $inst sg13_lv_$type $x $y $params

    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $strips $k]
        if {$net eq "-"} continue
        set sx [expr {$x + ($k - $nf / 2.0) * $p}]
        if {$w < 0.5} {
            rect metal1 [expr {$sx - 0.1}] [expr {$y + $top - 0.1}] [expr {$sx + 0.1}] [expr {$y + $top + 0.3}]
        }
        stub $sx [expr {$y + $top}] $above:l:$net
        tie $above $net $sx
    }
    for {set k 0} {$k < $nf} {incr k} {
        set net [lindex $gates $k]
        if {$net eq "-"} continue
        stub [expr {$x + ($k + 0.5 - $nf / 2.0) * $p}] [expr {$y + $bottom}] $below:u:$net
    }
}

proc tracks {} {
    global track extent width
    dict for {key y} $track {
        if {![dict exists $extent $key]} continue
        lassign [dict get $extent $key] lo hi
        if {$hi - $lo < 0.5} { set lo [expr {($lo + $hi) / 2 - 0.25}]; set hi [expr {$lo + 0.5}] }
        rect metal3 [expr {$lo - 0.15}] [expr {$y - 0.1}] [expr {$hi + 0.15}] [expr {$y + 0.1}]
    }
}

# Rails across the whole cell, every channel track, and a pin at the left
# end of each rail so that cells abut
proc railtracks {rails} {
    global track width
    foreach key $rails {
        reach $key 0.15
        reach $key [expr {$width - 0.15}]
    }
    tracks
    foreach key $rails {
        set net [lindex [split $key :] 2]
        set y [dict get $track $key]
        pin $net metal3 0 [expr {$y - 0.1}] 0.4 [expr {$y + 0.1}]
    }
}

# Vertical M4 joining every listed track of a net, optionally down to the
# bottom edge as a pin
proc riser {net x keys {pin 0}} {
    global track
    set ys {}
    foreach key $keys {
        lappend ys [dict get $track $key]
        reach $key $x
        via via3 $x [dict get $track $key]
    }
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    if {$pin} {
        set lo 0
        pin $net metal4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.4
    }
    rect metal4 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
    return $hi
}

# Tap strip along a channel, with M1 on its contacts; stubs of its own net
# are tied to it where they cross
proc tap {channel net type x1 x2 y} {
    global taps
    dict lappend taps $channel:$net [list $x1 $x2 $y]
    rect ${type}subdiff $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
    rect ${type}subdiffcont [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc tie {channel net x} {
    global taps
    if {![dict exists $taps $channel:$net]} return
    foreach span [dict get $taps $channel:$net] {
        lassign $span x1 x2 y
        if {$x > $x1 + 0.2 && $x < $x2 - 0.2} { via via1 $x $y }
    }
}

# Port label on the left end of a drawn track
proc trackpin {net key} {
    global track extent
    set y [dict get $track $key]
    lassign [dict get $extent $key] lo hi
    if {$hi - $lo < 0.5} { set lo [expr {($lo + $hi) / 2 - 0.25}] }
    pin $net metal3 [expr {$lo - 0.15}] [expr {$y - 0.1}] [expr {$lo + 0.1}] [expr {$y + 0.1}]
}

# Kit row rails carried across the whole cell, each net labelled once at the
# left; rows above the first are flipped, so the rails alternate
proc rails {width {rows 1}} {
    for {set k 0} {$k <= $rows} {incr k} {
        set y [expr {$k * 3.78}]
        rect metal1 0 [expr {$y - 0.22}] $width [expr {$y + 0.22}]
        if {$k < 2} { pin [expr {$k ? "VDD" : "VSS"}] metal1 0 [expr {$y - 0.22}] 0.4 [expr {$y + 0.22}] }
    }
}
