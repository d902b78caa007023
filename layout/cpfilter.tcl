set root [file normalize [file join [file dirname [info script]] ..]]
set out $root/build/layout
file mkdir $out/cells
addpath $out/cells
drc off
snap internal
units microns
locking disable

set ports {vb wcode[2] wcode[1] wcode[0] range up upb dn dnb pump_en preset_en preset_sel[1] preset_sel[0] vtune vdda vss}
set wide {vss 0.8 vdda 0.8 vdrv 0.8 vwp 0.8 vbuf 0.6}
set row_length 360.0

# placement groups from the bottom: kind, device patterns, fingers a piece (0 for whole devices) and the guard
# ring that holds them; the first two take the devices that no other group names
set groups {
    {p {} 0 {}}
    {n {} 0 {}}
    {p {MPG2* MPG3* MPG4* MPG5* MPI8 MPI10 MPI11 MPI12 MP12} 0 {}}
    {n {MNG2* MNG3* MNG4* MNG5* MNI8 MNI10 MNI11 MNI12} 0 {}}
    {n {MN7 MN70 MN71 MN72 MN7r MN70r MN71r MN72r} 43 pump}
    {n {MN8 MN9} 4 pump}
    {p {MP8 MP9} 6 pump}
    {p {MP7 MP7r} 43 pump}
    {p {MP10 MP11} 4 core}
    {n {MN10 MN11} 2 core}
    {n {MN12 MN3} 0 core}
    {p {MP1 MP4 MP6 MP3} 3 core}
    {n {MNT?a MNTcg*} 0 core}
    {n {MN4 MN40 MN41 MN42 MN4r MN4h MN4hs MN40h MN40hs MN41r MN42r} 1 core}
    {n {MN5 MN50 MN51 MN52 MN5r MN50r MN51r MN52r MNT8} 1 core}
    {n {MN2 MN20 MN21 MN22 MN2r MN2h MN2hs MN20h MN20hs MN21r MN22r} 1 core}
    {n {MN?c MNGcg* MNT?b MNTrg* MN?d MNGrg*} 0 core}
    {p {MPT?a MPTcg* MPT?b MPTrg* MPT8} 0 core}
    {r {R2 R3 R4 R5 R6 R90 R91 R93} 0 {}}
}
set capacitors {C3 C4 C91 C92 C93 C90}
set array_columns 7
set array_rows 6
set array_centre {2 3}

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# a substrate or well tie along a diffusion rectangle
proc tie {type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    set contact [expr {$type eq "nsd" ? "nsc" : "psc"}]
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
        rect metal1 [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
        rect metal1 [expr {$x - 0.13}] [expr {$y1 + 0.02}] [expr {$x + 0.13}] [expr {$y2 - 0.02}]
    }
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# netlist
set devices {}
set order {}
set handle [open $root/build/xschem/cpfilter.spice]
foreach line [split [read $handle] \n] {
    if {![string match X* $line]} continue
    set words [regexp -all -inline {\S+} $line]
    set at [lsearch -regexp $words {^(sg13_lv_[np]mos|rppd|cap_cmim)$}]
    if {$at < 0} {error "no drawn device for: $line"}
    set model [lindex $words $at]
    set params [dict create m 1 ng 1 model $model nets [lrange $words 1 [expr {$at - 1}]]]
    foreach word [lrange $words [expr {$at + 1}] end] {
        regexp {^(\w+)=([0-9.]+)} $word -> key value
        dict set params [string tolower $key] $value
    }
    set name [string range [lindex $words 0] 1 end]
    dict set devices $name $params
    lappend order $name
}
close $handle

# generated cells, one for each parameter set, with their labels in um
set home scratch
load scratch
set library {}
set scratch_x 0
proc generate {generator params} {
    global library scratch_x out
    set key [list $generator {*}$params]
    if {[dict exists $library $key]} {return [dict get $library $key]}
    load scratch
    box values ${scratch_x}um 0 ${scratch_x}um 0
    set scratch_x [expr {$scratch_x + 300}]
    set instance made[dict size $library]
    magic::gencell $generator $instance {*}$params
    set cell [instance list celldef $instance]
    load $cell
    select top cell
    set box [box values]
    save $out/cells/$cell
    load scratch
    set labels {}
    set handle [open $out/cells/$cell.mag]
    foreach line [split [read $handle] \n] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> layer x1 y1 x2 y2 text]} {
            lappend labels [list $text $layer [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
        }
    }
    close $handle
    load $::home
    dict set library $key [list $cell $labels $box]
    return [list $cell $labels $box]
}

proc mos_cell {name fingers} {
    global devices
    set params [dict get $devices $name]
    set width [expr {[dict get $params w] / [dict get $params ng]}]
    set saved [dict get $sg13g2::ruleset gate_to_polycont]
    # a finger narrower than its contact needs the poly contact further out for metal1 spacing
    if {$width < 0.2} {dict set sg13g2::ruleset gate_to_polycont 0.30}
    set made [generate sg13g2::[dict get $params model] [list w $width l [dict get $params l] nf $fingers m 1 \
        topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 conn_gates 1 full_metal 1 guard 0 doports 1]]
    dict set sg13g2::ruleset gate_to_polycont $saved
    return $made
}

# pieces of a group, interleaved by their place within each device
proc pieces {names unit} {
    global devices
    set list {}
    foreach name $names {
        set params [dict get $devices $name]
        set fingers [expr {[dict get $params ng] * [dict get $params m]}]
        set size [expr {$unit > 0 ? $unit : $fingers}]
        if {$fingers % $size} {error "$name: $fingers fingers do not split into $size"}
        set count [expr {$fingers / $size}]
        for {set i 0} {$i < $count} {incr i} {
            lappend list [list [expr {($i + 0.5) / $count}] $name $size]
        }
    }
    return [lsort -real -index 0 $list]
}

# group patterns to device names; devices of no group go to the first rows of their kind
set placed {}
set expanded {}
foreach group $groups {
    lassign $group kind patterns unit ring
    set names {}
    foreach pattern $patterns {
        foreach name $order {
            if {[string match $pattern $name] && $name ni $placed} {
                lappend names $name
                lappend placed $name
            }
        }
    }
    lappend expanded [list $kind $names $unit $ring]
}
set groups $expanded
foreach kind {p n} {
    set rest($kind) {}
    foreach name $order {
        if {$name ni $placed && [dict get $devices $name model] eq "sg13_lv_${kind}mos"} {
            lappend rest($kind) $name
        }
    }
}
set rest(p) [lsort -command {apply {{a b} {
    global devices
    string compare [lindex [dict get $devices $a nets] 3] [lindex [dict get $devices $b nets] 3]
}}} $rest(p)]

# rows: kind, ring, and pieces {name kind body cell labels x width box fingers}
set rows {}
set row {}
set row_kind ""
set row_ring ""
set x 0.0
set body ""
foreach group $groups {
    lassign $group kind names unit ring
    if {$names eq ""} {set names $rest($kind)}
    foreach piece [pieces $names $unit] {
        lassign $piece - name fingers
        set params [dict get $devices $name]
        if {$kind eq "r"} {
            set made [generate sg13g2::rppd [list w [dict get $params w] l [dict get $params l] m 1 nx 1 \
                bar 0 guard 1 doports 1]]
            set piece_body vss
        } else {
            set made [mos_cell $name $fingers]
            set piece_body [lindex [dict get $params nets] 3]
        }
        lassign $made cell labels box
        set width [expr {[lindex $box 2] - [lindex $box 0]}]
        set gap [expr {$kind eq "r" ? 1.5 : 0.6}]
        if {$body ne "" && $piece_body ne $body} {set gap 8.0}
        if {$kind ne $row_kind || $ring ne $row_ring || $x + $gap + $width > $row_length} {
            if {[llength $row]} {lappend rows [list $row_kind $row $row_ring]}
            set row {}
            set x 0.0
            set gap 0.0
        }
        set x [expr {$x + $gap}]
        lappend row [list $name $kind $piece_body $cell $labels $x $width $box $fingers]
        set x [expr {$x + $width}]
        set row_kind $kind
        set row_ring $ring
        set body $piece_body
    }
}
lappend rows [list $row_kind $row $row_ring]

# channels: {net y ...} each, and terminals {x y net track_y layer channel}
set channels {}
set terminals {}
set track_space 0.6
proc track_width {net} {
    global wide
    return [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.2}]
}

# tracks from base upwards; the filter nodes go next to the devices to keep their stubs short
set near_nets {x vctl vtune pu pd vdum}
proc stack_tracks {nets base devices_above} {
    global track_space near_nets
    set nets [lsort -unique $nets]
    set near {}
    foreach net $near_nets {
        if {$net in $nets} {lappend near $net}
    }
    set far {}
    foreach net $nets {
        if {$net ni $near} {lappend far $net}
    }
    set order [expr {$devices_above ? [concat $far [lreverse $near]] : [concat $near $far]}]
    set tracks {}
    set y $base
    foreach net $order {
        set width [track_width $net]
        set y [expr {$y + $track_space + $width / 2.0}]
        lappend tracks $net $y
        set y [expr {$y + $width / 2.0}]
    }
    return [list $tracks [expr {$y + $track_space}]]
}

# C1's units and C2 in one array above the core, C2 at its centre; top plates (x) are joined on TopMetal1 and
# C1's bottom plates (vctl) on metal5 round C2, whose own bottom plate drops to vss on metal4 in a column gap
proc filter_array {y} {
    global devices left right terminals channels channel_count array_columns array_rows array_centre
    set w [dict get $devices C2 w]
    if {[dict get $devices C1 w] != $w || [dict get $devices C1 l] != $w || [dict get $devices C2 l] != $w} {
        error "C1 and C2 differ from one square unit"
    }
    set count [expr {[dict get $devices C1 m] + 1}]
    if {$count != $array_columns * $array_rows} {error "$count units do not fill the filter array"}
    lassign [dict get $devices C1 nets] c1_top c1_bottom
    lassign [dict get $devices C2 nets] c2_top c2_bottom
    if {$c1_top ne $c2_top} {error "C1 and C2 do not share a top plate"}

    set half [expr {$w / 2.0 + 0.6}]
    set column_gap 1.0
    set row_gap 2.6
    set column_pitch [expr {2 * $half + $column_gap}]
    set row_pitch [expr {2 * $half + $row_gap}]
    lassign [stack_tracks [list $c1_top $c1_bottom $c2_bottom] $y 1] tracks base
    set cell [lindex [generate sg13g2::cap_cmim [list w $w l $w lmax 60 wmax 60 doports 1]] 0]
    lassign $array_centre centre_row centre_column
    for {set r 0} {$r < $array_rows} {incr r} {
        for {set c 0} {$c < $array_columns} {incr c} {
            set cx [expr {$left + $half + $c * $column_pitch}]
            set cy [expr {$base + 5.0 + $half + $r * $row_pitch}]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [snap $cx]um [snap $cy]um
            set centre [expr {$r == $centre_row && $c == $centre_column}]

            # top plates along each row, and rows joined in the middle column only
            if {$c + 1 < $array_columns} {
                rect metal6 [expr {$cx + $w / 2.0 - 0.4}] [expr {$cy - 2.82}] [expr {$cx + $column_pitch - $w / 2.0 + 0.4}] [expr {$cy - 1.18}]
            }
            if {$r + 1 < $array_rows && $c == $centre_column} {
                rect metal6 [expr {$cx - 2.82}] [expr {$cy + $w / 2.0 - 0.4}] [expr {$cx - 1.18}] [expr {$cy + $row_pitch - $w / 2.0 + 0.4}]
            }

            # bottom plates of C1 to the right and upwards, never to C2
            set right_is_centre [expr {$r == $centre_row && $c + 1 == $centre_column}]
            set up_is_centre [expr {$r + 1 == $centre_row && $c == $centre_column}]
            if {!$centre && !$right_is_centre && $c + 1 < $array_columns} {
                rect metal5 [expr {$cx + $half - 0.01}] [expr {$cy + 2.0}] [expr {$cx + $column_pitch - $half + 0.01}] [expr {$cy + 3.0}]
            }
            if {!$centre && !$up_is_centre && $r + 1 < $array_rows} {
                rect metal5 [expr {$cx + 2.0}] [expr {$cy + $half - 0.01}] [expr {$cx + 3.0}] [expr {$cy + $row_pitch - $half + 0.01}]
            }
            set foot [expr {$cy - $half}]

            # C2's bottom plate: a metal5 tab into the gap below, then metal4 to the next column gap
            if {$centre} {
                rect metal5 [expr {$cx - 0.5}] [expr {$foot - 2.0}] [expr {$cx + 0.5}] [expr {$foot + 0.01}]
                via via4 $cx [expr {$foot - 1.6}]
                set drop [expr {$cx + $half + $column_gap / 2.0}]
                rect metal4 [expr {$cx - 0.15}] [expr {$foot - 1.75}] [expr {$drop + 0.15}] [expr {$foot - 1.45}]
                lappend terminals [list $drop [expr {$foot - 1.6}] $c2_bottom [dict get $tracks $c2_bottom] metal4 $channel_count]
            }

            # the bottom row's middle unit takes the vctl and x tabs
            if {$r == 0 && $c == $centre_column} {
                set bx [expr {$cx - $half + 0.7}]
                rect metal5 [expr {$bx - 0.5}] [expr {$foot - 2.0}] [expr {$bx + 0.5}] [expr {$foot + 0.01}]
                via via4 $bx [expr {$foot - 1.6}]
                lappend terminals [list $bx [expr {$foot - 1.6}] $c1_bottom [dict get $tracks $c1_bottom] metal4 $channel_count]
                set tx [expr {$cx + $w / 2.0 - 1.12}]
                rect metal6 [expr {$tx - 0.82}] [expr {$foot - 4.0}] [expr {$tx + 0.82}] [expr {$cy - $w / 2.0 + 2.2}]
                rect via5 [expr {$tx - 0.31}] [expr {$foot - 3.49}] [expr {$tx + 0.31}] [expr {$foot - 2.87}]
                rect metal5 [expr {$tx - 0.5}] [expr {$foot - 4.5}] [expr {$tx + 0.5}] [expr {$foot - 2.87}]
                via via4 $tx [expr {$foot - 4.2}]
                lappend terminals [list $tx [expr {$foot - 4.2}] $c1_top [dict get $tracks $c1_top] metal4 $channel_count]
            }
            set right [expr {max($right, $cx + $half)}]
        }
    }
    lappend channels $tracks
    incr channel_count
    return [expr {$base + 5.0 + $array_rows * $row_pitch - $row_gap + 2.0}]
}

set home cpfilter
load cpfilter
set channel_count 0
set left 4.0
set y 0.0
set right 0.0
set previous_ring ""
foreach entry $rows next [lrange $rows 1 end] {
    lassign $entry kind row ring
    set ring_start [expr {$ring ne "" && $ring ne $previous_ring}]
    if {$ring_start} {
        set ring_bottom [expr {$y + 0.6}]
        set ring_right 0.0
        set y [expr {$y + 2.6}]
    }
    set lower {}
    set upper {}
    set pending {}
    set top 0.0
    foreach piece $row {
        lassign $piece name - body cell labels x width box
        set nets [dict get $devices $name nets]
        set origin [expr {$left + $x - [lindex $box 0]}]
        set top [expr {max($top, [lindex $box 3] - [lindex $box 1])}]
        set gate_done 0
        set strips {}
        foreach label $labels {
            lassign $label text layer lx ly
            set lx [expr {$origin + $lx}]
            set ly [expr {$ly - [lindex $box 1]}]
            switch -regexp -- $kind$text {
                {^[np][DS]} {lappend strips [list $lx $ly [string index $text 0]]; continue}
                {^[np]G} {
                    if {$gate_done} continue
                    set gate_done 1
                    set net [lindex $nets 1]
                    set side lower
                }
                {^rR1} {set net [lindex $nets 0]; set side upper}
                {^rR2} {set net [lindex $nets 1]; set side lower}
                default continue
            }
            lappend pending [list $kind $lx $ly $net $side]
            lappend $side $net
        }

        # the generator labels one strip too few where the fingers are even, so every strip is placed by pitch
        if {[llength $strips]} {
            set strips [lsort -real -index 0 $strips]
            lassign [lindex $strips 0] first ly type
            set pitch [expr {[lindex $strips 1 0] - $first}]
            set count [lindex $piece 8]
            for {set k 0} {$k <= $count} {incr k} {
                set drain [expr {($k % 2 == 0) == ($type eq "D")}]
                set net [lindex $nets [expr {$drain ? 0 : 2}]]
                lappend pending [list $kind [expr {$first + $k * $pitch}] $ly $net upper]
                lappend upper $net
            }
        }
    }
    set right [expr {max($right, $left + $x + $width)}]

    # lower channel: a tap strip under each well, then the tracks
    set taps {}
    if {$kind eq "n"} {
        lappend taps [list vss [expr {$left - 3.0}] [expr {$left + $x + $width}]]
    } elseif {$kind eq "p"} {
        set start ""
        set body ""
        foreach piece $row {
            lassign $piece - - piece_body - - px pw
            if {$piece_body ne $body} {
                if {$body ne ""} {lappend taps [list $body $start $end]}
                set start [expr {$left + $px - 3.0}]
                set body $piece_body
            }
            set end [expr {$left + $px + $pw}]
        }
        lappend taps [list $body $start $end]
    }
    foreach tap $taps {lappend lower [lindex $tap 0]}
    if {$ring_start} {lappend lower vss}
    lassign [stack_tracks $lower $y 1] lower_tracks device_y
    set device_y [expr {$device_y + 2.6}]
    set tap_y [expr {$device_y - 1.2}]
    lassign [stack_tracks $upper [expr {$device_y + $top + 0.8}] 0] upper_tracks next_y

    # taps and wells; an n+ tie is drawn 1 um wide, and its well reaches 1 um past it
    foreach tap $taps {
        lassign $tap net x1 x2
        if {$kind eq "p"} {
            rect nwell [expr {$x1 - 1.1}] [expr {$tap_y - 1.6}] [expr {$x2 + 1.1}] [expr {$device_y + $top}]
            set half 0.5
            set type nsd
        } else {
            set half 0.15
            set type psd
        }
        tie $type $x1 [expr {$tap_y - $half}] $x2 [expr {$tap_y + $half}]
        set vx [expr {$x1 + 0.4}]
        via via1 $vx $tap_y
        lappend terminals [list $vx $tap_y $net [dict get $lower_tracks $net] metal2 $channel_count]
    }

    # devices and their contacts up to metal2
    foreach piece $row {
        lassign $piece name - - cell - x - box
        box values 0 0 0 0
        getcell $cell child 0 0 parent [snap [expr {$left + $x - [lindex $box 0]}]]um [snap [expr {$device_y - [lindex $box 1]}]]um
    }
    foreach item $pending {
        lassign $item kind lx ly net side
        set ly [expr {$device_y + $ly}]
        if {$kind eq "r"} {
            set vy $ly
        } elseif {$side eq "upper"} {
            rect metal1 [expr {$lx - 0.13}] [expr {$ly - 0.08}] [expr {$lx + 0.13}] [expr {$ly + 0.28}]
            set vy [expr {$ly + 0.07}]
            via via1 $lx $vy
        } else {
            rect metal1 [expr {$lx - 0.13}] [expr {$ly - 0.30}] [expr {$lx + 0.13}] [expr {$ly + 0.08}]
            set vy [expr {$ly - 0.11}]
            via via1 $lx $vy
        }
        set tracks [expr {$side eq "upper" ? $upper_tracks : $lower_tracks}]
        lappend terminals [list $lx $vy $net [dict get $tracks $net] metal2 [expr {$channel_count + ($side eq "upper")}]]
    }

    # guard ring round a run of rows, tied to vss at its lower left corner
    if {$ring_start} {
        set ring_left [expr {$left - 6.0}]
        set vx [expr {$ring_left + 0.25}]
        set vy [expr {$ring_bottom + 0.8}]
        rect metal1 [expr {$vx - 0.13}] [expr {$ring_bottom + 0.02}] [expr {$vx + 0.13}] [expr {$vy + 0.2}]
        via via1 $vx $vy
        lappend terminals [list $vx $vy vss [dict get $lower_tracks vss] metal2 $channel_count]
    }
    lappend channels $lower_tracks $upper_tracks
    incr channel_count 2
    set y $next_y
    if {$ring ne ""} {set ring_right [expr {max($ring_right, $left + $x + $width)}]}
    if {$ring ne "" && [lindex $next 2] ne $ring} {
        set ring_top [expr {$y + 1.1}]
        set ring_right [expr {$ring_right + 2.0}]
        tie psd $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.5}]
        tie psd $ring_left [expr {$ring_top - 0.5}] $ring_right $ring_top
        tie psd $ring_left $ring_bottom [expr {$ring_left + 0.5}] $ring_top
        tie psd [expr {$ring_right - 0.5}] $ring_bottom $ring_right $ring_top
        set y [expr {$ring_top + 1.5}]
        if {$ring eq "core"} {set y [filter_array $y]}
    }
    set previous_ring $ring
}

# capacitor rows: the channel below, then the plates; each top plate comes down on a TopMetal1 tab
set units {}
foreach name $capacitors {
    for {set i 0} {$i < [dict get $devices $name m]} {incr i} {lappend units $name}
}
set cap_rows {}
set row {}
set x 0.0
foreach name $units {
    set half [expr {[dict get $devices $name w] / 2.0 + 0.6}]
    if {$x + 2 * $half > $row_length && [llength $row]} {
        lappend cap_rows $row
        set row {}
        set x 0.0
    }
    lappend row [list $name [expr {$x + $half}] $half]
    set x [expr {$x + 2 * $half + 3.0}]
}
lappend cap_rows $row
foreach row $cap_rows {
    set nets {}
    set top 0.0
    foreach unit $row {
        lappend nets {*}[dict get $devices [lindex $unit 0] nets]
        set top [expr {max($top, 2 * [lindex $unit 2])}]
    }
    lassign [stack_tracks $nets $y 1] tracks base
    foreach unit $row {
        lassign $unit name cx half
        lassign [dict get $devices $name nets] plate_top plate_bottom
        set w [dict get $devices $name w]
        set cx [expr {$left + $cx}]
        set cy [expr {$base + 5.0 + $half}]
        set cell [lindex [generate sg13g2::cap_cmim [list w $w l $w lmax 60 wmax 60 doports 1]] 0]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [snap $cx]um [snap $cy]um
        set foot [expr {$cy - $half}]

        # bottom plate: a metal5 tab well clear of the MIM for via4
        set bx [expr {$cx - $half + 0.7}]
        rect metal5 [expr {$bx - 0.5}] [expr {$foot - 2.0}] [expr {$bx + 0.5}] [expr {$foot + 0.01}]
        via via4 $bx [expr {$foot - 1.6}]
        lappend terminals [list $bx [expr {$foot - 1.6}] $plate_bottom [dict get $tracks $plate_bottom] metal4 $channel_count]

        # top plate
        set tx [expr {$cx + $w / 2.0 - 1.12}]
        rect metal6 [expr {$tx - 0.82}] [expr {$foot - 4.0}] [expr {$tx + 0.82}] [expr {$cy - $w / 2.0 + 2.2}]
        rect via5 [expr {$tx - 0.31}] [expr {$foot - 3.49}] [expr {$tx + 0.31}] [expr {$foot - 2.87}]
        rect metal5 [expr {$tx - 0.5}] [expr {$foot - 4.5}] [expr {$tx + 0.5}] [expr {$foot - 2.87}]
        via via4 $tx [expr {$foot - 4.2}]
        lappend terminals [list $tx [expr {$foot - 4.2}] $plate_top [dict get $tracks $plate_top] metal4 $channel_count]
        set right [expr {max($right, $cx + $half)}]
    }
    lappend channels $tracks
    incr channel_count
    set y [expr {$base + 5.0 + $top + 2.0}]
}

# spines: one vertical metal4 line for each net that leaves its channel or is a port
set uses {}
foreach terminal $terminals {
    lassign $terminal - - net - - channel
    dict lappend uses $net $channel
}
set spines {}
set taken {}
foreach terminal $terminals {
    if {[lindex $terminal 4] eq "metal4"} {lappend taken [list [expr {[lindex $terminal 0] - 0.5}] [expr {[lindex $terminal 0] + 0.5}]]}
}
foreach net [concat $near_nets $ports [lsort [dict keys $uses]]] {
    if {[dict exists $spines $net] || ![dict exists $uses $net]} continue
    if {$net ni $ports && [llength [lsort -unique [dict get $uses $net]]] < 2} continue
    set xs {}
    set ends {}
    foreach terminal $terminals {
        lassign $terminal tx - terminal_net - - channel
        if {$terminal_net ne $net} continue
        lappend xs $tx
        if {[dict exists $ends $channel]} {
            lassign [dict get $ends $channel] x1 x2
            dict set ends $channel [list [expr {min($x1, $tx)}] [expr {max($x2, $tx)}]]
        } else {
            dict set ends $channel [list $tx $tx]
        }
    }

    # vctl's line goes to the median of its tracks' ends, not of its terminals, so that the many drains of the
    # core's output family do not pull it away from the pump, the capacitors and R2
    if {$net eq "vctl"} {set xs [concat {*}[dict values $ends]]}
    set xs [lsort -real $xs]
    set target [lindex $xs [expr {[llength $xs] / 2}]]
    set half [expr {[track_width $net] / 2.0}]
    for {set k 0} {$k < 20000} {incr k} {
        set x [expr {$target + ($k % 2 ? -1 : 1) * (($k + 1) / 2) * 0.1}]
        set free [expr {$x - $half > 2.0 && $x + $half < $right}]
        foreach span $taken {
            if {$x + $half + 0.3 > [lindex $span 0] && $x - $half - 0.3 < [lindex $span 1]} {set free 0; break}
        }
        if {$free} break
    }
    if {!$free} {error "no room for the vertical line of $net"}
    dict set spines $net $x

    # the filter nodes' lines keep other nets' lines 2 um off
    set keep [expr {$net in $near_nets ? 2.0 : 0.0}]
    lappend taken [list [expr {$x - $half - $keep}] [expr {$x + $half + $keep}]]
}

# stubs, tracks and spines
set spans {}
foreach terminal $terminals {
    lassign $terminal tx vy net ty layer channel
    set low [expr {min($vy, $ty) - 0.15}]
    set high [expr {max($vy, $ty) + 0.15}]
    rect $layer [expr {$tx - 0.1}] $low [expr {$tx + 0.1}] $high
    via [expr {$layer eq "metal2" ? "via2" : "via3"}] $tx $ty
    set key [list $channel $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] x1 x2
        dict set spans $key [list [expr {min($x1, $tx)}] [expr {max($x2, $tx)}] $ty]
    } else {
        dict set spans $key [list $tx $tx $ty]
    }
}
set reach {}
dict for {key span} $spans {
    lassign $key channel net
    lassign $span x1 x2 ty
    if {[dict exists $spines $net]} {
        set spine [dict get $spines $net]
        set x1 [expr {min($x1, $spine)}]
        set x2 [expr {max($x2, $spine)}]
        via via3 $spine $ty
        dict lappend reach $net $ty
    }
    set x2 [expr {max($x2, $x1 + 0.8)}]
    set half [expr {[track_width $net] / 2.0}]
    rect metal3 [expr {$x1 - 0.15}] [expr {$ty - $half}] [expr {$x2 + 0.15}] [expr {$ty + $half}]
    if {$net ni $ports} {
        box values [snap [expr {$x1 - 0.15}]]um [snap [expr {$ty - $half}]]um [snap [expr {$x1 + 0.05}]]um [snap [expr {$ty + $half}]]um
        label $net c metal3
    }
}
dict for {net sx} $spines {
    set levels [lsort -real [dict get $reach $net]]
    set half [expr {[track_width $net] / 2.0}]
    set top [expr {[lindex $levels end] + 1.5}]
    rect metal4 [expr {$sx - $half}] [expr {[lindex $levels 0] - 0.15}] [expr {$sx + $half}] $top
    if {$net in $ports} {
        box values [snap [expr {$sx - $half}]]um [snap [expr {$top - 1.0}]]um [snap [expr {$sx + $half}]]um [snap $top]um
        label $net c metal4
        port make [expr {[lsearch -exact $ports $net] + 1}]
    }
}

# outputs
load cpfilter
select top cell
gds write $out/cpfilter.gds
extract path $out
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $out/cpfilter_extracted.spice
quit -noprompt
