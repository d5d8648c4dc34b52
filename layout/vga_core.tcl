# vga_core layout

drc off
snap internal
cellname rename (UNNAMED) vga_core
set out build/layout
file mkdir $out

# grid and drawing helpers, in um on the 5 nm grid
proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# vias with the one-sided enclosures that the cut rules ask for
proc via1 {x y {along y}} {
    if {$along eq "y"} { pad metal1 $x $y 0.13 0.16 } else { pad metal1 $x $y 0.16 0.13 }
    pad metal2 $x $y 0.16 0.13
    pad via1 $x $y 0.13 0.13
}
proc via2 {x y} {
    pad metal2 $x $y 0.14 0.185
    pad metal3 $x $y 0.185 0.185
    pad via2 $x $y 0.14 0.14
}
proc via4 {x y} {
    pad metal4 $x $y 0.59 0.59
    pad metal5 $x $y 0.8 0.8
    pad via4 $x $y 0.59 0.59
}
proc via3 {x y} {
    pad metal3 $x $y 0.19 0.19
    pad metal4 $x $y 0.3 0.3
    pad via3 $x $y 0.16 0.16
}

# schematic devices: name -> {model nets w l}
proc read_schematic {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set devices [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] < 3 || ![string match -nocase {x*} [lindex $words 0]]} continue
        set params [dict create]
        set nets {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {[string match sky130_fd_pr__* $word]} {
                set model $word
            } else {
                lappend nets [string toupper $word]
            }
        }
        dict set devices [string toupper [lindex $words 0]] [list $model $nets [dict get $params w] [dict get $params l]]
    }
    return $devices
}

# one generated cell for each model and size
set generated [dict create]
proc generate {model w l {fingers 1}} {
    global generated
    set key "$model $w $l $fingers"
    if {[dict exists $generated $key]} { return [dict get $generated $key] }
    box 0 0 0 0
    if {[string match *res_high_po* $model]} {
        magic::gencell sky130::${model}_0p35 probe l $l w $w guard 1 viagb 100
    } elseif {[string match *cap_mim* $model]} {
        magic::gencell sky130::$model probe w $w l $l
    } else {
        magic::gencell sky130::$model probe w $w l $l nf $fingers guard 1 botc 0 viagb 100
    }
    select cell probe
    lassign [box values] x1 y1 x2 y2
    set cell [list [instance list celldef probe] [expr {($x2 - $x1) / 400.0}] [expr {($y2 - $y1) / 400.0}]]
    delete
    dict set generated $key $cell
    return $cell
}

# place a cell with its origin at x y
proc put {cell name x y} {
    box position [u $x] [u $y]
    getcell $cell child 0 0
    identify $name
}

# terminal geometry of a placed device: risers as {net x y up|down}
proc device_risers {model nets w l fingers x y half_x half_y} {
    set risers {}
    if {[string match *res_high_po* $model]} {
        lassign $nets top bottom body
        set inner [expr {$l / 2.0 - 0.055}]
        set outer [expr {$half_y - 0.805}]
        set middle [expr {($inner + $outer) / 2.0}]
        lappend risers [list $top $x [expr {$y + $middle}] up metal1]
        lappend risers [list $bottom $x [expr {$y - $middle}] down metal1]
        lappend risers [list $body [expr {$x + 0.7}] [expr {$y - $half_y + 0.21}] down metal1]
        return $risers
    }
    lassign $nets drain gate source body
    set pmos [string match *pfet* $model]
    set margin [expr {$pmos ? 0.15 : 0.095}]

    # Magic's bounding box of a cell whose short fingers take contacts on both sides is taller
    # than its drawn layers, so take the height from the width and the contact rows
    set both [expr {$fingers > 1 && $l < 0.5}]
    set half_y [expr {$w / 2.0 + ($pmos ? 0.92 : 0.84) + ($both ? ($pmos ? 0.205 : 0.155) : 0.0)}]
    set gate_top [expr {$half_y - $margin - 0.23 - ($pmos ? 0.285 : 0.28)}]
    set gate_middle [expr {$gate_top - 0.115}]
    set stripe_top [expr {$gate_top - 0.23 - ($pmos ? 0.205 : 0.16)}]
    set middle [expr {$stripe_top - $w / 2.0}]
    set pitch [expr {max($l + 0.29, 0.48)}]
    set guard [expr {$half_x - $margin - 0.115}]
    set gate_end [expr {$half_x - $margin - 0.23 - 0.15}]

    # join the gate contact, strap source and drain stripes on metal2
    rect metal1 [expr {$x - $gate_end}] [expr {$y + $gate_top - 0.23}] [expr {$x + $gate_end}] [expr {$y + $gate_top}]

    # short fingers take their gate contacts top and bottom in turn: join both rows at the left,
    # over the guard ring, which carries no metal1 on that side
    if {$both} {
        set bottom_gate [expr {$stripe_top - $w - ($pmos ? 0.205 : 0.16)}]
        set edge [expr {$x - $half_x + $margin + 0.245}]
        rect metal1 $edge [expr {$y + $bottom_gate - 0.23}] [expr {$x + $gate_end}] [expr {$y + $bottom_gate}]
        rect metal1 $edge [expr {$y + $bottom_gate - 0.23}] [expr {$edge + 0.14}] [expr {$y + $gate_top}]
        rect metal1 $edge [expr {$y + $gate_top - 0.23}] [expr {$x - $gate_end}] [expr {$y + $gate_top}]
    }
    set source_y [expr {$y + $middle + $w / 4.0}]
    set drain_y [expr {$y + $middle - $w / 4.0}]
    foreach bar_y [list $source_y $drain_y] {
        rect metal2 [expr {$x - $guard}] [expr {$bar_y - 0.13}] [expr {$x + $guard}] [expr {$bar_y + 0.13}]
    }
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        via1 [expr {$x + ($stripe - $fingers / 2.0) * $pitch}] [expr {$stripe % 2 ? $drain_y : $source_y}]
    }
    lappend risers [list $gate $x [expr {$y + $gate_middle}] up metal1]
    lappend risers [list $source [expr {$x - 0.7}] $source_y down metal2]
    lappend risers [list $drain [expr {$x + 0.7}] $drain_y down metal2]
    lappend risers [list $body $x [expr {$y - $half_y + $margin + 0.115}] down metal1]
    return $risers
}

# rows of devices, each between two channels of metal2 tracks
# an item is one device, several parallel units drawn as the fingers of one (A+B),
# or a dummy shaped like them (D:A+B) with every terminal on its rail
proc resolve {devices item} {
    set parts [split $item :]
    set members [split [lindex $parts end] +]
    lassign [dict get $devices [lindex $members 0]] model nets w l
    foreach member $members {
        if {[dict get $devices $member] ne [dict get $devices [lindex $members 0]]} {
            puts stderr "vga_core.tcl: $member is not a parallel unit of [lindex $members 0]"
            exit 1
        }
    }
    if {[llength $parts] == 2} {
        set rail [expr {[string match *pfet* $model] ? "VDD" : "VSS"}]
        set nets [list $rail $rail $rail $rail]
        set members {}
    }
    return [list $model $nets $w $l [expr {max(1, [llength [split [lindex $parts end] +]])}] $members]
}

proc riser_nets {model nets} {
    global joints
    if {[string match *res_high_po* $model]} {
        set up {}
        set down {}
        foreach net [list [lindex $nets 0]] { if {![dict exists $joints $net]} { lappend up $net } }
        foreach net [lrange $nets 1 2] { if {![dict exists $joints $net]} { lappend down $net } }
        return [list $up $down]
    }
    lassign $nets drain gate source body
    return [list [list $gate] [lsort -unique [list $source $drain $body]]]
}

# joints of a resistor chain: nets that join exactly two resistor ends
proc find_joints {devices} {
    set uses [dict create]
    dict for {name device} $devices {
        lassign $device model nets
        foreach net $nets { dict lappend uses $net $model }
    }
    set joints [dict create]
    dict for {net models} $uses {
        if {[llength $models] == 2 && [llength [lsearch -all -glob $models *res_high_po*]] == 2} {
            dict set joints $net {}
        }
    }
    return $joints
}

# VOUTP first and VOUTN last in every channel and among the trunks, so that the two outputs
# never run side by side: their coupling would load the differential signal twice
proc apart {nets} {
    set middle [lsearch -all -inline -not -regexp $nets {^VOUT[PN]$}]
    set first [lsearch -all -inline -exact $nets VOUTP]
    set last [lsearch -all -inline -exact $nets VOUTN]
    return [concat $first $middle $last]
}

set dummies 0
proc draw_rows {devices rows left gap pitch} {
    global placed trunk_spans joints
    set count [llength $rows]

    # nets of each channel: the row above reaches down, the row below reaches up
    for {set channel 0} {$channel <= $count} {incr channel} {
        set upper {}
        set lower {}
        if {$channel > 0} {
            foreach item [lindex $rows [expr {$channel - 1}]] {
                lassign [resolve $devices $item] model nets
                set upper [concat $upper [lindex [riser_nets $model $nets] 1]]
            }
        }
        if {$channel < $count} {
            foreach item [lindex $rows $channel] {
                lassign [resolve $devices $item] model nets
                set lower [concat $lower [lindex [riser_nets $model $nets] 0]]
            }
        }
        lappend channels [list [apart [lsort -unique $upper]] [apart [lsort -unique $lower]]]
    }

    # stack channels and rows downwards, one track a net
    set y 0.0
    set track_y [dict create]
    set row_y {}
    for {set channel 0} {$channel <= $count} {incr channel} {
        lassign [lindex $channels $channel] upper lower
        set y [expr {$y - 0.8}]
        foreach net $upper {
            dict set track_y $channel down $net $y
            set y [expr {$y - $pitch}]
        }
        foreach net $lower {
            dict set track_y $channel up $net $y
            set y [expr {$y - $pitch}]
        }
        if {$channel == $count} break
        set height 0.0
        foreach item [lindex $rows $channel] {
            lassign [resolve $devices $item] model nets w l fingers
            set height [expr {max($height, 2 * [lindex [generate $model $w $l $fingers] 2])}]
        }
        lappend row_y [expr {$y - 0.4 - $height / 2.0}]
        set y [expr {$y - 0.8 - $height}]
    }

    # place each row from the left edge, riser by riser to its track
    set reach [dict create]
    set row 0
    foreach items $rows center_y $row_y {
        set x $left
        foreach item $items {
            lassign [resolve $devices $item] model nets w l fingers members
            lassign [generate $model $w $l $fingers] cell half_x half_y
            set x [expr {$x + $half_x}]
            set name [expr {[llength $members] ? [lindex $members 0] : "DUMMY[incr ::dummies]"}]
            put $cell $name $x $center_y
            foreach member $members { lappend placed [list $member $x $center_y] }
            foreach riser [device_risers $model $nets $w $l $fingers $x $center_y $half_x $half_y] {
                lassign $riser net riser_x riser_y direction layer
                if {[dict exists $joints $net]} {
                    dict lappend joints $net [list $riser_x $riser_y]
                    continue
                }
                set channel [expr {$direction eq "up" ? $row : $row + 1}]
                set target [dict get $track_y $channel $direction $net]
                if {$layer eq "metal1"} { via1 $riser_x $riser_y [expr {$direction eq "up" ? "x" : "y"}] }
                via2 $riser_x $riser_y
                rect metal3 [expr {$riser_x - 0.19}] [expr {$riser_y}] [expr {$riser_x + 0.19}] $target
                via2 $riser_x $target
                set key [list $channel $direction $net]
                dict set reach $key [expr {max($riser_x, [expr {[dict exists $reach $key] ? [dict get $reach $key] : $riser_x}])}]
            }
            set x [expr {$x + $half_x + $gap}]
        }
        incr row
    }

    # join the resistor units of each chain end to end on metal2
    dict for {net ends} $joints {
        lassign $ends first second
        lassign $first x1 y1
        lassign $second x2 y2
        if {[llength $ends] != 2 || abs($y1 - $y2) > 0.001} {
            puts stderr "vga_core.tcl: resistor joint $net is not two ends side by side"
            exit 1
        }
        via1 $x1 $y1
        via1 $x2 $y2
        rect metal2 $x1 [expr {$y1 - 0.13}] $x2 [expr {$y1 + 0.13}]
    }

    # tracks back to the trunks at the left
    set names [apart [lsort -unique [lmap key [dict keys $reach] {lindex $key 2}]]]
    set index 0
    foreach net $names {
        dict set trunk_x $net [expr {$left - 1.5 - $index * $pitch}]
        incr index
    }
    dict for {key right} $reach {
        lassign $key channel direction net
        set track [dict get $track_y $channel $direction $net]
        set start [dict get $trunk_x $net]
        rect metal2 [expr {$start - 0.15}] [expr {$track - 0.15}] [expr {$right + 0.15}] [expr {$track + 0.15}]
        via2 $start $track
        extend_trunk $net $start $track
    }
    return $trunk_x
}

# vertical metal3 trunk of each net, drawn once every strap has reached it
set trunk_spans [dict create]
proc extend_trunk {net x y} {
    global trunk_spans
    if {[dict exists $trunk_spans $net]} {
        lassign [dict get $trunk_spans $net] x low high
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    } else {
        set low $y
        set high $y
    }
    dict set trunk_spans $net [list $x $low $high]
}

proc draw_trunks {} {
    global trunk_spans
    dict for {net span} $trunk_spans {
        lassign $span x low high
        rect metal3 [expr {$x - 0.2}] [expr {$low - 0.5}] [expr {$x + 0.2}] [expr {$high + 0.5}]
    }
}

# rows of capacitors under the devices: top plates on a metal5 bus, bottom plates on metal4
proc draw_caps {devices rows left top trunk_x gap} {
    global placed
    set y $top
    foreach row $rows {
        lassign [dict get $devices [lindex $row 0]] model nets w l
        lassign [generate $model $w $l] cell half_x half_y
        lassign $nets plate bottom
        set y [expr {$y - 2.0 - $half_y}]
        set bus [expr {$y - $half_y - 1.2}]
        set x $left
        foreach name $row {
            set x [expr {$x + $half_x}]
            put $cell $name $x $y
            lappend placed [list $name $x $y]
            set plate_x [expr {$x - 0.73}]
            via4 $plate_x $y
            set strip_x [expr {$x + $half_x - 0.26}]
            rect metal4 [expr {$strip_x - 0.24}] [expr {$bus - 0.3}] [expr {$strip_x + 0.24}] [expr {$y - $half_y + 0.1}]
            set x [expr {$x + $half_x + $gap}]
        }
        set plate_trunk [dict get $trunk_x $plate]
        set bottom_trunk [dict get $trunk_x $bottom]
        rect metal5 [expr {$plate_trunk - 0.8}] [expr {$y - 0.8}] [expr {$plate_x + 0.8}] [expr {$y + 0.8}]
        via4 $plate_trunk $y
        via3 $plate_trunk $y
        extend_trunk $plate $plate_trunk $y
        rect metal4 [expr {$bottom_trunk - 0.3}] [expr {$bus - 0.3}] [expr {$strip_x + 0.24}] [expr {$bus + 0.3}]
        via3 $bottom_trunk $bus
        extend_trunk $bottom $bottom_trunk $bus
        set y [expr {$bus - 1.0}]
    }
}

# port labels at the top of each trunk
proc label_ports {ports} {
    global trunk_spans
    set index 1
    foreach net $ports {
        lassign [dict get $trunk_spans $net] x low high
        box [u [expr {$x - 0.15}]] [u [expr {$high - 0.15}]] [u [expr {$x + 0.15}]] [u [expr {$high + 0.15}]]
        label $net c metal3
        port make $index
        incr index
    }
}

proc subckt_ports {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    regexp -nocase "\\.subckt\\s+$name\\s+(\[^\\n\]*)" $text -> ports
    return [string toupper [regexp -inline -all {\S+} $ports]]
}

# every class of a matched group must share one centroid, within a grid step
proc check_centroids {groups} {
    global placed
    set failures 0
    foreach {group classes} $groups {
        set centroids {}
        foreach pattern $classes {
            set count 0
            set sum_x 0.0
            set sum_y 0.0
            foreach device $placed {
                lassign $device name x y
                if {![string match $pattern $name]} continue
                incr count
                set sum_x [expr {$sum_x + $x}]
                set sum_y [expr {$sum_y + $y}]
            }
            if {$count == 0} {
                puts stderr "vga_core.tcl: group $group has no device $pattern"
                incr failures
                continue
            }
            lappend centroids [list $pattern [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
        }
        lassign [lindex $centroids 0] first first_x first_y
        foreach centroid [lrange $centroids 1 end] {
            lassign $centroid pattern x y
            if {abs($x - $first_x) > 0.005 || abs($y - $first_y) > 0.005} {
                puts stderr [format "vga_core.tcl: centroids of %s in group %s differ: %s at (%.3f, %.3f), %s at (%.3f, %.3f)" \
                    $pattern $group $first $first_x $first_y $pattern $x $y]
                incr failures
            }
        }
        puts [format "vga_core.tcl: group %s centred at (%.3f, %.3f)" $group $first_x $first_y]
    }
    return $failures
}

# matched rows, each framed by dummies; every pattern is ABBA or mirrored between two rows
set rows {
    {D:XMIP1 XMIP1 XMIN1 XMIN2 XMIP2 XMIR1 XMIP3 XMIN3 XMIN4 XMIP4 D:XMIP1}
    {D:XMIP1 XMIN5 XMIP5 XMIP6 XMIN6 XMIR2 XMIN7 XMIP7 XMIP8 XMIN8 D:XMIP1}
    {D:XMT1 XMT1 XMT2 XMT3 XMT4 XMTR XMT5 XMT6 XMT7 XMT8 D:XMT1}
    {D:XMFP1 XMFP1 XMFN1 XMFN2 XMFP2 XMFP3 XMFN3 XMFN4 XMFP4 XMFR1+XMFR2 XMFP5 XMFN5 XMFN6 XMFP6 XMFP7 XMFN7 XMFN8 XMFP8 D:XMFP1}
    {D:XMRP1 XMRP1 XMRN1 XMRN2 XMRP2 XMRR1 XMRP3 XMRN3 XMRN4 XMRP4 D:XMRP1}
    {D:XMRP1 XMRN5 XMRP5 XMRP6 XMRN6 XMRR2 XMRN7 XMRP7 XMRP8 XMRN8 D:XMRP1}
    {D:XMDP1 XMDP1+XMDP2 XMDN1+XMDN2 XMO2P1 XMO2N1 XMO2N2 XMO2P2 XMDN3+XMDN4 XMDP3+XMDP4 D:XMDP1}
    {D:XMPOP1 XMPOP1+XMPOP2+XMPOP3+XMPOP4 XMPON1+XMPON2+XMPON3+XMPON4 XMCD1+XMCD2 XMPON5+XMPON6+XMPON7+XMPON8 XMPOP5+XMPOP6+XMPOP7+XMPOP8 D:XMPOP1}
    {D:XMPOP1 XMPON9+XMPON10+XMPON11+XMPON12 XMPOP9+XMPOP10+XMPOP11+XMPOP12 XMCD3+XMCD4 XMPOP13+XMPOP14+XMPOP15+XMPOP16 XMPON13+XMPON14+XMPON15+XMPON16 D:XMPOP1}
}

# the output sinks in one row, four units a device, ABBA along the row
set sinks {D:XMO1P1+XMO1P2+XMO1P3+XMO1P4}
set count_p 0
set count_n 0
foreach side {P N N P P N N P P N N P P N N P P N N P} {
    set count [expr {$side eq "P" ? [incr count_p] : [incr count_n]}]
    set units {}
    for {set unit [expr {$count * 4 - 3}]} {$unit <= $count * 4} {incr unit} { lappend units XMO1$side$unit }
    lappend sinks [join $units +]
}
lappend rows [concat $sinks D:XMO1P1+XMO1P2+XMO1P3+XMO1P4]

# the common-mode amplifier's pairs cross-coupled beside the MO2 feeds, then the bias devices and the resistors
lappend rows {D:XMA1 XMA1 XMB1 D:XMA1 XMPMP} {D:XMA1 XMB2 XMA2 D:XMA1 XMPMN}
lappend rows {XMMB XMMP XMMN XMPMR XMLA1 XMLA2 XMLA3 XMLA4 XMLB1 XMLB2 XMLB3 XMLB4 XMLAO1 XMLBO1}
lappend rows {XMNB1 XMNB2 XMNB3 XMNB4 XMNB5 XMPMS1 XMPMS2 XMPMS3 XMPMS4 XMPMS5 XMPMS6 XMPMS7 XMPMS8 XMPMS9 XMPMS10 XMTA1 XMTA2 XMTB1 XMTB2 XMNC XMNO}
set resistors {}
for {set unit 1} {$unit <= 20} {incr unit} { lappend resistors XRA$unit }
for {set unit 1} {$unit <= 20} {incr unit} { lappend resistors XRB$unit }
lappend rows $resistors

set capacitors {{XCV3A XCV3B XCV3C XCV3D} {XCVCRA XCVCRB XCVCRC XCVCRD} {XCCA XCCB XCCC XCCD}}

set groups {
    input_pair {XMIP* XMIN* XMIR*}
    tails {XMT? XMTR}
    fold {XMFP* XMFN* XMFR*}
    removal {XMRP* XMRN* XMRR*}
    signal_mirror {XMDP* XMDN*}
    output_mo2 {XMO2P* XMO2N*}
    output_sources {XMPOP* XMPON* XMCD*}
    output_sinks {XMO1P* XMO1N*}
    common_mode_pairs {XMA? XMB?}
}

# draw, wire, label
set schematic cells/vga_core.spice
set devices [read_schematic $schematic]
set joints [find_joints $devices]
set placed {}
set trunk_x [draw_rows $devices $rows 0.0 1.4 0.8]
select top cell
lassign [box values] x1 y1 x2 y2
draw_caps $devices $capacitors 0.0 [expr {$y1 / 200.0}] $trunk_x 2.0
draw_trunks
label_ports [subckt_ports $schematic vga_core]

# every schematic device drawn once, every matched group centred
set drawn [lsort [lmap device $placed {lindex $device 0}]]
set missing 0
foreach name [lsort [dict keys $devices]] {
    if {[lsearch -exact $drawn $name] < 0} {
        puts stderr "vga_core.tcl: $name is not drawn"
        incr missing
    }
}
if {$missing + [check_centroids $groups] > 0} {
    puts stderr "vga_core.tcl: layout rejected"
    exit 1
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "vga_core.tcl: %d devices in %.1f x %.1f um" [llength $placed] [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write $out/vga_core.gds
save $out/vga_core.mag
quit -noprompt
