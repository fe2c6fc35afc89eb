# ==============================================================================
# core.tcl  Rows of generated devices wired with straight metal
# ==============================================================================

namespace eval core {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Dimensions in um
    variable group_gap     2.0
    variable track_width   0.2
    variable track_pitch   0.8
    variable track_min     1.0
    variable track_space   0.4
    variable row_margin    0.6
    variable zone_gap      0.7
    variable overhang      0.15
    variable spine_pitch   1.0

    variable devices   [dict create]
    variable instances [dict create]
    variable shapes    [dict create]
    variable groups    {}
    variable terminals {}
    variable spines    {}
    variable reach
    variable spine_at
    variable baseline
    variable height
}

# ---- cell hooks --------------------------------------------------------------
# A cell script redefines these after sourcing this file when it needs more
# than bare rows: room between groups and around rows, and wells of its own.

# Clearance between the frames of two groups, or between a group and the end
# of its row when one side is empty. By default the wells of neighbouring
# groups keep the group gap.
proc core::spacing {left right} {
    variable group_gap
    set gap [expr {$left eq "" || $right eq "" ? 0.0 : $group_gap}]
    if {$left ne ""} {
        set gap [expr {$gap + [outside $left right]}]
    }
    if {$right ne ""} {
        set gap [expr {$gap + [outside $right left]}]
    }
    return $gap
}

# Room below and above a group's row, beyond the device frames
proc core::clearance {group} {
    return {0.0 0.0}
}

# Terminals of the wells, called once the rows are spread out
proc core::well_ties {} {}

# Wells, called once the rows are stacked
proc core::wells {} {}

# ---- drawing -----------------------------------------------------------------

proc core::snap {value {grid 0.005}} {
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc core::rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc core::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ---- devices from the schematic netlist --------------------------------------

proc core::microns {value} {
    return [expr {[magic::spice2float $value] * 1e6}]
}

proc core::read_netlist {cell} {
    variable root
    variable devices
    set handle [open [file join $root build netlists $cell.spice]]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle

    # Every element must be a drawn MOS
    foreach line [split $text \n] {
        if {![regexp {^\s*[A-Za-z]} $line] || [regexp {^\s*\.} $line]} {
            continue
        }
        if {![regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$} \
                $line -> name drain gate source body model params]} {
            error "no drawn device for: $line"
        }
        set size [dict create ng 1 m 1]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $params] {
            dict set size [string map {nf ng} [string tolower $key]] $value
        }
        if {[dict get $size m] != 1} {
            error "$name: m = [dict get $size m] is not drawn"
        }
        dict set devices [string toupper $name] [dict create model [string tolower $model] \
            pins [list $drain $gate $source $body] w [microns [dict get $size w]] \
            l [microns [dict get $size l]] nf [dict get $size ng]]
    }
    if {![dict size $devices]} {
        error "$cell.spice holds no sg13_hv device"
    }
}

# A dummy:NAME entry copies NAME, with all four terminals on its body.
proc core::device {entry} {
    variable devices
    set name [template $entry]
    if {![dict exists $devices $name]} {
        error "$name is placed but not in the netlist"
    }
    set device [dict get $devices $name]
    if {$name ne $entry} {
        dict set device pins [lrepeat 4 [lindex [dict get $device pins] 3]]
    }
    return $device
}

proc core::template {entry} {
    regexp {^dummy:(.+)$} $entry -> entry
    return $entry
}

proc core::body {entry} {
    return [lindex [dict get [device $entry] pins] 3]
}

proc core::model {entry} {
    return [dict get [device $entry] model]
}

# How far the drawing of a group reaches out of its frame at one side
proc core::outside {group side} {
    variable instances
    if {$side eq "left"} {
        set shape [shape [dict get $instances [lindex [dict get $group members] 0] def]]
        return [expr {-[lindex [dict get $shape outline] 0]}]
    }
    set shape [shape [dict get $instances [lindex [dict get $group members] end] def]]
    return [expr {[lindex [dict get $shape outline] 2] - [lindex [dict get $shape frame] 2]}]
}

# ---- device generation -------------------------------------------------------
# The generator names each cell by a short hash of its parameters and draws a
# second size into the same cell when two hashes meet. Every piece therefore
# passes its own instance name as an extra parameter, and a shared cell stops
# the run.
#
# Gates are contacted at both ends, which also keeps the implant of the ring
# tap 0.40 um from the thick-oxide gate (pSD.i1, pSD.j1). The generator draws
# no gate vias, so they are placed later, at the lower end only. Drain and
# source stripes get a single via at their upper end, where the stub leaves,
# because Metal2 along the whole stripe only adds capacitance between them.

proc core::generate {rows} {
    variable devices
    variable instances
    variable groups

    # Pieces per device
    set pieces [dict create]
    foreach row $rows {
        foreach group $row {
            foreach entry $group {
                device $entry
                if {$entry eq [template $entry]} {
                    dict incr pieces $entry
                }
            }
        }
    }
    foreach name [dict keys $devices] {
        if {![dict exists $pieces $name]} {
            error "$name is in the netlist but not placed"
        }
    }


    # Instances, a dummy as large as one piece of its template
    array set count {}
    set index 0
    foreach row $rows {
        foreach group $row {
            set members {}
            foreach entry $group {
                set device [device $entry]
                set name [template $entry]
                set parts [dict get $pieces $name]
                if {$name ne $entry} {
                    set instance dummy_[incr count(dummy)]
                } elseif {$parts > 1} {
                    set instance ${name}_[incr count($name)]
                } else {
                    set instance $name
                }
                if {[model $entry] ne [model [lindex $group 0]] || [body $entry] ne [body [lindex $group 0]]} {
                    error "$entry does not share the well of [lindex $group 0]"
                }

                # Ring vias on the first device only
                dict with device {
                    set width [snap [expr {$w / $nf / $parts}]]
                    box 0um 0um 0um 0um
                    magic::gencell sg13g2::$model $instance w $width l $l nf $nf guard 1 \
                        viagate 0 viasrc -1 viadrn -1 viagl [expr {[llength $members] ? 0 : 100}] doports 0 \
                        instance $instance
                }
                dict set instances $instance [dict create entry $entry pins [dict get $device pins] \
                    nf [dict get $device nf] def [instance list celldef $instance]]
                lappend members $instance
            }
            lappend groups [dict create row $index entries $group members $members]
        }
        incr index
    }

    # One cell per instance
    set defs [lmap instance [dict keys $instances] {dict get $instances $instance def}]
    if {[llength [lsort -unique $defs]] != [llength $defs]} {
        error "two devices share one generated cell"
    }
}

# ---- generated cell geometry -------------------------------------------------
# Terminals are read back from the saved cell, in um from the lower left
# corner of its frame (the centre line of its guard ring). Via1 pieces merge
# into diffusion stripes, where drain and source alternate from the left, and
# into the ring tap. Poly contacts merge into gate pads.

proc core::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc core::merge {rects} {
    set merged {}
    foreach rect $rects {
        set changed 1
        while {$changed} {
            set changed 0
            set rest {}
            foreach other $merged {
                if {[overlaps $rect $other]} {
                    set rect [list \
                        [expr {min([lindex $rect 0], [lindex $other 0])}] \
                        [expr {min([lindex $rect 1], [lindex $other 1])}] \
                        [expr {max([lindex $rect 2], [lindex $other 2])}] \
                        [expr {max([lindex $rect 3], [lindex $other 3])}]]
                    set changed 1
                } else {
                    lappend rest $other
                }
            }
            set merged $rest
        }
        lappend merged $rect
    }
    return $merged
}

proc core::centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc core::from_frame {rect scale} {
    lassign $scale unit fx fy
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 - $fx) * $unit}] [expr {($y1 - $fy) * $unit}] \
        [expr {($x2 - $fx) * $unit}] [expr {($y2 - $fy) * $unit}]]
}

proc core::shape {def} {
    variable shapes
    if {[dict exists $shapes $def]} {
        return [dict get $shapes $def]
    }
    writeall force $def
    set handle [open $def.mag]
    set text [read $handle]
    close $handle

    set unit 0.01
    set layer ""
    set layers [dict create]
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set frame [list $x1 $y1 $x2 $y2]
        }
    }
    if {![info exists frame]} {
        error "$def has no frame"
    }
    lassign $frame fx1 fy1 fx2 fy2

    # Outline of everything drawn, from the frame corner
    set outline [list $fx1 $fy1 $fx2 $fy2]
    dict for {layer rects} $layers {
        if {$layer eq "checkpaint"} {
            continue
        }
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            lassign $outline ox1 oy1 ox2 oy2
            set outline [list [expr {min($ox1, $x1)}] [expr {min($oy1, $y1)}] \
                [expr {max($ox2, $x2)}] [expr {max($oy2, $y2)}]]
        }
    }

    # Stripes, taps and pads
    set contacts {}
    foreach layer {hvndiffc hvpdiffc} {
        if {[dict exists $layers $layer]} {
            lappend contacts {*}[dict get $layers $layer]
        }
    }
    set stripes {}
    set taps {}
    foreach piece [merge [dict get $layers via1]] {
        set kind tap
        foreach rect $contacts {
            if {[overlaps $piece $rect]} {
                set kind stripe
            }
        }
        lappend ${kind}s $piece
    }
    set pads [merge [dict get $layers polycont]]

    # Coordinates to um from the frame corner
    set scale [list $unit $fx1 $fy1]
    set result [dict create \
        frame   [from_frame $frame $scale] \
        outline [from_frame $outline $scale] \
        stripes [lsort -real -index 0 [lmap rect $stripes {from_frame $rect $scale}]] \
        taps    [lsort -real -index 0 [lmap rect $taps {from_frame $rect $scale}]] \
        pads    [lmap rect $pads {from_frame $rect $scale}] \
        middle  [expr {($fy2 - $fy1) * $unit / 2.0}]]
    dict set shapes $def $result
    return $result
}

# ---- placement ---------------------------------------------------------------
# Rows run from the bottom, centred on one axis. Devices in a group abut and
# share their guard rings. A terminal is {row net x y side}, with y from the
# row's baseline: drains, sources and ring ties go up to the channel above
# their row, gates down to the channel below.

proc core::terminal {row net x y side} {
    variable terminals
    lappend terminals [list $row $net $x $y $side]
}

proc core::spread {} {
    variable instances
    variable groups
    variable height
    variable at

    # Each row from the left, then centred on the widest
    set previous ""
    set row -1
    set index 0
    foreach group $groups {
        if {[dict get $group row] != $row} {
            if {$previous ne ""} {
                set length($row) [expr {$x + [spacing $previous ""]}]
            }
            set row [dict get $group row]
            set x [spacing "" $group]
        } else {
            set x [expr {$x + [spacing $previous $group]}]
        }
        set left($index) $x
        foreach instance [dict get $group members] {
            set at($instance) $x
            lassign [dict get [shape [dict get $instances $instance def]] frame] - - fx2 fy2
            set x [expr {$x + $fx2}]
            if {![info exists height($row)] || $fy2 > $height($row)} {
                set height($row) $fy2
            }
        }
        set right($index) $x
        set previous $group
        incr index
    }
    set length($row) [expr {$x + [spacing $previous ""]}]
    set width [tcl::mathfunc::max {*}[lmap {key value} [array get length] {set value}]]

    set index 0
    foreach group $groups {
        set row [dict get $group row]
        set shift [snap [expr {($width - $length($row)) / 2.0}] 0.01]
        foreach instance [dict get $group members] {
            set at($instance) [expr {$at($instance) + $shift}]
        }
        lset groups $index [dict merge $group [dict create \
            left [expr {$left($index) + $shift}] right [expr {$right($index) + $shift}]]]
        incr index
    }
    return $width
}

proc core::device_terminals {} {
    variable instances
    variable groups
    variable at
    foreach group $groups {
        set row [dict get $group row]
        set first [lindex [dict get $group members] 0]
        foreach instance [dict get $group members] {
            set shape [shape [dict get $instances $instance def]]
            lassign [dict get $instances $instance pins] drain gate source body
            set x0 $at($instance)

            # Drains and sources
            set strip 0
            foreach stripe [dict get $shape stripes] {
                lassign [centre $stripe] x y
                terminal $row [expr {$strip % 2 ? $source : $drain}] [expr {$x0 + $x}] $y up
                incr strip
            }
            if {$strip != [dict get $instances $instance nf] + 1} {
                error "$instance: $strip diffusion stripes for [dict get $instances $instance nf] fingers"
            }

            # Lower gate pads
            set lower 0
            foreach pad [dict get $shape pads] {
                lassign [centre $pad] x y
                if {$y < [dict get $shape middle]} {
                    terminal $row $gate [expr {$x0 + $x}] $y down
                    incr lower
                }
            }
            if {!$lower} {
                error "$instance: no lower gate contact"
            }

            # Ring tie
            if {$instance eq $first} {
                if {![llength [dict get $shape taps]]} {
                    error "$instance: no vias on its ring"
                }
                lassign [centre [lindex [dict get $shape taps] 0]] x y
                terminal $row $body [expr {$x0 + $x}] $y up
            }
        }
    }
}

# ---- channels ----------------------------------------------------------------
# Channel k lies below row k, with one more above the top row. Its lower zone
# holds the tracks of the nets going up from row k-1, its upper zone those of
# the nets going down from row k, so stubs of the two rows never meet. Nets
# with tracks in several zones meet on a Metal4 spine, placed where it keeps
# their tracks shortest. A track spans only its terminals and its spine, and
# tracks that do not overlap share a level.

proc core::key {terminal} {
    lassign $terminal row net - - side
    if {$side eq "up"} {
        return "[expr {$row + 1}],lower,$net"
    }
    return "$row,upper,$net"
}

# Total track length of a net with its spine at x
proc core::spine_cost {spans x} {
    set cost 0.0
    foreach span $spans {
        lassign $span x1 x2
        set cost [expr {$cost + max($x2, $x) - min($x1, $x)}]
    }
    return $cost
}

# The cost is convex, so the best free place is at a track end or next to a
# spine that blocks it. Two spines that reach a common channel are kept a
# pitch apart.
proc core::place_spine {spans low high} {
    variable spines
    variable spine_pitch

    set blocked {}
    foreach spine $spines {
        lassign $spine x first last
        if {$first <= $high && $low <= $last} {
            lappend blocked $x
        }
    }

    set candidates {}
    set sum 0.0
    foreach span $spans {
        lappend candidates {*}$span
        set sum [expr {$sum + [lindex $span 0] + [lindex $span 1]}]
    }
    set middle [expr {$sum / (2.0 * [llength $spans])}]
    foreach x $blocked {
        lappend candidates [expr {$x - $spine_pitch}] [expr {$x + $spine_pitch}]
    }
    set best ""
    foreach x $candidates {
        set x [snap $x]
        set free 1
        foreach other $blocked {
            if {abs($x - $other) < $spine_pitch - 0.001} {
                set free 0
                break
            }
        }
        if {!$free} {
            continue
        }
        set cost [expr {[spine_cost $spans $x] + 1e-3 * abs($x - $middle)}]
        if {$best eq "" || $cost < $best_cost} {
            set best $x
            set best_cost $cost
        }
    }
    lappend spines [list $best $low $high]
    return $best
}

# Spines by channel, those reaching fewest channels first
proc core::route {} {
    variable terminals
    variable reach
    variable spines
    variable spine_at

    foreach terminal $terminals {
        set key [key $terminal]
        if {![info exists reach($key)]} {
            lappend keys([lindex [split $key ,] 2]) $key
        }
        lappend reach($key) [lindex $terminal 2]
    }

    set order {}
    foreach net [array names keys] {
        if {[llength $keys($net)] < 2} {
            continue
        }
        set channels [lmap key $keys($net) {lindex [split $key ,] 0}]
        set low [tcl::mathfunc::min {*}$channels]
        set high [tcl::mathfunc::max {*}$channels]
        lappend order [list $net $low $high [expr {$high - $low}]]
    }
    set spines {}
    foreach entry [lsort -integer -index 3 [lsort -index 0 $order]] {
        lassign $entry net low high
        set spans [lmap key $keys($net) {
            list [tcl::mathfunc::min {*}$reach($key)] [tcl::mathfunc::max {*}$reach($key)]
        }]
        set spine_at($net) [place_spine $spans $low $high]
        foreach key $keys($net) {
            lappend reach($key) $spine_at($net)
        }
    }
}

# Metal3 extent of a track. It is kept 1 um long at least for the Metal3
# area rule (M3.d).
proc core::extent {key} {
    variable reach
    variable track_width
    variable track_min
    variable overhang
    set reserve [expr {$track_width / 2.0 + $overhang}]
    set x1 [expr {[tcl::mathfunc::min {*}$reach($key)] - $reserve}]
    set x2 [expr {max([tcl::mathfunc::max {*}$reach($key)] + $reserve, $x1 + $track_min)}]
    return [list $x1 $x2]
}

# Levels of one zone, filled from the left edge
proc core::levels {channel zone} {
    variable reach
    variable track_space
    set spans {}
    foreach key [array names reach $channel,$zone,*] {
        lappend spans [list [lindex [split $key ,] 2] {*}[extent $key]]
    }
    set ends {}
    set result {}
    foreach span [lsort -real -index 1 [lsort -index 0 $spans]] {
        lassign $span net x1 x2
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] + $track_space > $x1} {
            incr level
        }
        if {$level == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $level $x2
        }
        lappend result $net $level
    }
    return $result
}

proc core::stack {count} {
    variable groups
    variable height
    variable baseline
    variable track
    variable row_margin
    variable zone_gap
    variable track_pitch

    # Row extents from the baseline
    for {set row 0} {$row < $count} {incr row} {
        set bottom($row) 0.0
        set top($row) $height($row)
    }
    foreach group $groups {
        set row [dict get $group row]
        lassign [clearance $group] below above
        set bottom($row) [expr {min($bottom($row), -$below)}]
        set top($row) [expr {max($top($row), $height($row) + $above)}]
    }

    # Channels and rows upwards
    set y 0.0
    for {set row 0} {$row <= $count} {incr row} {
        set y [expr {$y + $row_margin - $zone_gap}]
        foreach zone {lower upper} {
            set levels [levels $row $zone]
            if {![llength $levels]} {
                continue
            }
            set base [expr {$y + $zone_gap}]
            foreach {net level} $levels {
                set track($row,$zone,$net) [snap [expr {$base + $level * $track_pitch}]]
                set y [expr {max($y, $base + $level * $track_pitch)}]
            }
        }
        set y [expr {$y + $row_margin}]
        if {$row == $count} {
            break
        }
        set baseline($row) [snap [expr {$y - $bottom($row)}]]
        set y [expr {$baseline($row) + $top($row)}]
    }
}

# ---- devices in place --------------------------------------------------------
# Every gate pad is grown to the Metal1 area rule. Only the lower pads get a
# via, so the drain and source stubs can pass over the upper ones.

proc core::settle {} {
    variable groups
    variable instances
    variable baseline
    variable at
    foreach group $groups {
        set y0 $baseline([dict get $group row])
        foreach instance [dict get $group members] {
            set shape [shape [dict get $instances $instance def]]
            set x0 $at($instance)
            lassign [dict get $shape outline] ox1 oy1
            select cell $instance
            move to [snap [expr {$x0 + $ox1}]]um [snap [expr {$y0 + $oy1}]]um
            lassign [instance list abutment $instance] ax1 ay1
            if {abs($ax1 - $x0) > 0.001 || abs($ay1 - $y0) > 0.001} {
                error "$instance landed at $ax1 $ay1, not $x0 $y0"
            }

            # Gate pads and lower vias
            foreach pad [dict get $shape pads] {
                lassign $pad px1 - px2
                lassign [centre $pad] - py
                set py [expr {$y0 + $py}]
                rect metal1 [expr {$x0 + $px1 - 0.05}] [expr {$py - 0.105}] \
                    [expr {$x0 + $px2 + 0.05}] [expr {$py + 0.105}]
                if {$py - $y0 < [dict get $shape middle]} {
                    square via1 [expr {$x0 + ($px1 + $px2) / 2.0}] $py 0.1
                }
            }
        }
    }
    select clear
}

# ---- wiring ------------------------------------------------------------------
# Metal2 stubs run from the terminals to Metal3 tracks, and Metal4 spines join
# the tracks of one net.

proc core::wire {} {
    variable terminals
    variable baseline
    variable track
    variable track_width
    variable overhang
    variable spine_at
    variable port_at

    # Stubs
    set half [expr {$track_width / 2.0}]
    foreach terminal $terminals {
        lassign $terminal row net x y
        set y [expr {$y + $baseline($row)}]
        set level $track([key $terminal])
        rect metal2 [expr {$x - $half}] [expr {min($y, $level) - $overhang}] \
            [expr {$x + $half}] [expr {max($y, $level) + $overhang}]
        square via2 $x $level $half
    }

    # Spines
    set keys [lsort -dictionary [array names track]]
    foreach key $keys {
        lappend levels([lindex [split $key ,] 2]) $track($key)
    }
    foreach net [array names spine_at] {
        set x $spine_at($net)
        rect metal4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$levels($net)] - $overhang}] \
            [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$levels($net)] + $overhang}]
        foreach level $levels($net) {
            square via3 $x $level $half
        }
    }

    # Tracks
    foreach key $keys {
        set net [lindex [split $key ,] 2]
        lassign [extent $key] x1 x2
        rect metal3 $x1 [expr {$track($key) - $half}] $x2 [expr {$track($key) + $half}]
        if {![info exists port_at($net)]} {
            set port_at($net) [list $x1 $track($key)]
        }
    }
}

# ---- flat cell, ports and files ----------------------------------------------

proc core::finish {cell ports} {
    variable port_at
    variable track_width
    flatten -nolabels $cell
    load $cell

    # Port labels on the tracks
    set index 0
    foreach net $ports {
        if {![info exists port_at($net)]} {
            error "port $net has no track"
        }
        lassign $port_at($net) x y
        set half [expr {$track_width / 2.0}]
        box [snap $x]um [snap [expr {$y - $half}]]um [snap [expr {$x + $track_width}]]um [snap [expr {$y + $half}]]um
        label $net c metal3
        select area label
        port make [incr index]
        select clear
    }

    select top cell
    puts "$cell: [box width] x [box height] um"
    save $cell
    gds write $cell
}

# ---- whole run ---------------------------------------------------------------
# Magic ends with status 0 when a script fails, so any error here ends it with
# status 1, and the files of an earlier run are removed first.

proc core::build {cell ports rows} {
    file delete -force $cell.gds $cell.mag {*}[glob -nocomplain sg13_hv_*.mag]
    if {[catch {
        drc off
        read_netlist $cell
        load ${cell}_placed -silent
        generate $rows
        spread
        device_terminals
        well_ties
        route
        stack [llength $rows]
        settle
        wells
        wire
        finish $cell $ports
    } message options]} {
        puts stderr [dict get $options -errorinfo]
        exit 1
    }
    quit -noprompt
}
