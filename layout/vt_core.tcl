set root [file dirname [file dirname [file normalize [info script]]]]
set outdir $root/build/layout
file mkdir $outdir

# DEVICE SIZES
# Type, W and L in um, as in the schematic. The latch pair (XMA, XMB) and the
# input buffers (XMCX, XMCS) are drawn as two parallel halves each, so that
# every pair can be placed as a cross quad.
set latch_w 1.0
set latch_l 5.0
set buffer_w 2.0
set buffer_l 1.0

array set size [list \
    nswitch {n 1.0 0.45} \
    ntail   {n 1.0 0.45} \
    nlatch  [list n [expr {$latch_w / 2}] $latch_l] \
    ndiode  {n 1.0 5.0} \
    nbias   {n 1.0 8.0} \
    pswitch {p 1.0 0.45} \
    preset  {p 0.5 0.45} \
    pclamp  {p 4.0 0.45 bottom} \
    pbuffer [list p [expr {$buffer_w / 2}] $buffer_l] \
    pbias   {p 2.0 10.0} \
]

# PITCHES AND CLEARANCES (nm)
set track_pitch 500
set ring_gap    400     ;# between guard rings in one well or substrate
set well_gap    3040    ;# between guard rings in wells of different nets
set row_margin  200     ;# outer edge of a row to its nearest track
set row_gap     2000    ;# least space between the outlines of two rows
set ring_inset  770     ;# outline to guard ring centre line (NWell 620, ring 150)
set channel_gap 0       ;# extra room between facing channels of two rows

# UNITS
proc nm {micron} {expr {int(round($micron * 1000.0))}}
proc um {value} {format %.3fum [expr {$value / 1000.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {cut x y} {
    rect $cut [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
}

proc side {x} {expr {$x < 0 ? "L" : "R"}}

# DEVICE CELLS
# One cell for each type and size, drawn by the kit's generator with its guard
# ring. The gate is contacted at the top only, over a fifth of its length, to
# keep poly and Metal1 off the latch nodes. Drain and source then leave
# downwards on Metal2 and the gate upwards without crossing. A size marked
# gate_below has its gate contact at the bottom, and its gate stub joins the
# drain and source channel. The ring is held
# 0.41 um from the device (0.22 um by default), because with no bottom contact
# it would otherwise come closer to the gate than the pSD rules allow. A
# device whose well is a signal node has contacts and Metal1 on the bottom
# side of its ring only, to keep that node small.
proc device_cell {key} {
    global size geometry
    lassign $size($key) type w l ring
    set kind [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set name [string map {. p} vt_${kind}_w${w}_l${l}$ring]
    if {[info exists geometry($name,ring)]} {return $name}

    set options [list w $w l $l nf 1 m 1 guard 1 topc 1 botc 0 polycov 20 viagate 0 \
        set_y_to_guard 0.41 doports 1]
    if {$ring eq "bottom"} {lappend options full_metal 0 glc 0 grc 0 gtc 0}
    if {$ring eq "gate_below"} {lappend options topc 0 botc 1}
    set geometry($name,tap) [expr {$ring eq "bottom" ? "centre" : "corner"}]
    load $name -silent
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $options]
    foreach terminal {D S G} {
        findlabel $terminal
        lassign [box values] x y
        set geometry($name,$terminal) [list [nm $x] [nm $y]]
    }
    set geometry($name,ring) [lmap value [property FIXED_BBOX] {nm $value}]

    # The gate contact carries only 160 nm of Metal1, too little for a via.
    # Below 0.5 um of width the drain and source pads come within 0.18 um of
    # a full pad and are too small themselves, so the gate pad is narrower
    # and extends away from the contact, and the drain and source pads grow
    # away from the gate.
    lassign $geometry($name,G) gx gy
    set away [expr {$gy < 0 ? -1 : 1}]
    if {$w >= 0.5} {
        rect m1 [expr {$gx - 225}] [expr {$gy - 105}] [expr {$gx + 225}] [expr {$gy + 105}]
    } else {
        rect m1 [expr {$gx - 145}] [expr {$gy - $away * 80}] [expr {$gx + 145}] [expr {$gy + $away * 240}]
        incr gy [expr {$away * 30}]
        set geometry($name,G) [list $gx $gy]
        foreach terminal {D S} {
            lassign $geometry($name,$terminal) x y
            rect m1 [expr {$x - 150}] [expr {$y - $away * 205}] [expr {$x + 150}] [expr {$y + $away * 10}]
        }
    }
    via via1 $gx $gy

    select top cell
    set geometry($name,outline) [lmap value [box values] {nm $value}]
    load $::top_cell -silent
    return $name
}

# ROWS
# A row is a line of devices centred on x = 0 with a channel of horizontal
# Metal3 tracks below it (drains, sources and guard rings) and one above it
# (gates). Each terminal reaches its net's track by a straight Metal2 stub,
# and the tracks of a net meet on vertical Metal4 spines.
#
# Track lists run outwards from the row. An entry is a net over the whole
# width, a pair {LEFT RIGHT} that splits the track at the axis, or "-" for a
# track left empty. A terminal on the left half takes its net's left piece,
# and a spine left of the axis joins the left pieces; likewise on the right.
proc begin_cell {name} {
    global row_top outline_top channel_list pieces reach spines spine_x spine_end spine_limit row_devices pin_shape
    foreach var {pieces reach spines spine_x spine_end spine_limit row_devices pin_shape} {array unset $var}
    set row_top 0
    set outline_top -100000
    set channel_list {}
    set ::top_cell $name
    load $name -silent
}

proc channel_tracks {chan entries y0 step} {
    global pieces channel_list
    set index 0
    foreach entry $entries {
        set y [expr {$y0 + $index * $step}]
        incr index
        if {$entry eq "-"} continue
        if {[llength $entry] == 1} {
            lappend pieces($chan,$entry) [list $y F]
        } else {
            lassign $entry left right
            lappend pieces($chan,$left) [list $y L]
            lappend pieces($chan,$right) [list $y R]
        }
    }
    lappend channel_list $chan
}

# Items: NAME SIZE {LEFT GATE RIGHT BODY} ?mirror|centre?, "well" for a break
# between wells, "space NM" for extra room, or "at NM" to centre the next
# device at x = NM (a row with one is not centred). The body contact sits at the
# left-hand corner of the ring, at the right-hand one for a mirrored device,
# and in the middle of the bottom side for a device on the axis. A row that
# faces down is flipped, with its gate channel below it. A drain or source net
# written as ^NET leaves past the gate into the gate channel, which keeps it
# apart from the device's other terminal.
proc row {name sd_tracks gate_tracks items {facing up}} {
    global geometry row_top outline_top track_pitch row_margin row_gap ring_inset ring_gap well_gap

    set devices {}
    set width 0
    set gap 0
    set height 0
    set at ""
    set absolute 0
    foreach item $items {
        if {$item eq "well"} {
            set gap $well_gap
            continue
        }
        if {[lindex $item 0] eq "space"} {
            set width [expr {$width + [lindex $item 1]}]
            continue
        }
        if {[lindex $item 0] eq "at"} {
            set at [lindex $item 1]
            set absolute 1
            continue
        }
        lassign $item instance key nets placement
        set cell [device_cell $key]
        lassign $geometry($cell,ring) rx1 ry1 rx2 ry2
        set half [expr {$rx2 + 150}]
        if {$at ne ""} {
            if {$devices ne {} && $at - $half < $width + $gap} {error "row $name: $instance overlaps"}
            set width [expr {$at - $half}]
            set at ""
        } elseif {$devices ne {}} {
            set width [expr {$width + $gap}]
        }
        lappend devices [list $instance $cell $nets $placement [expr {$width + $half}]]
        lappend ::row_devices($name) [list $nets $placement]
        set width [expr {$width + 2 * $half}]
        set gap $ring_gap
        lassign $geometry($cell,outline) ox1 oy1 ox2 oy2
        set height [expr {max($height, $oy2 - $ry1)}]
    }

    if {$facing eq "up"} {
        lassign [list 1 "" sd g $sd_tracks $gate_tracks] sign orientation lower upper below above
    } else {
        lassign [list -1 v g sd $gate_tracks $sd_tracks] sign orientation lower upper below above
    }
    set bottom [expr {max($row_top + $row_margin + $::channel_gap + [llength $below] * $track_pitch, \
        $outline_top + $row_gap)}]
    if {$facing eq "up"} {
        set ring_line [expr {$bottom + $ring_inset}]
        set top [expr {$ring_line + $height}]
    } else {
        set ring_line [expr {$bottom + $height}]
        set top [expr {$ring_line + $ring_inset}]
    }
    channel_tracks $name.$lower $below [expr {$bottom - $row_margin - $track_pitch / 2}] -$track_pitch
    channel_tracks $name.$upper $above [expr {$top + $row_margin + $track_pitch / 2}] $track_pitch

    # devices, guard rings aligned on the drain and source side
    set left [expr {$absolute ? 0 : -$width / 2}]
    foreach device $devices {
        lassign $device instance cell nets placement offset
        lassign $geometry($cell,ring) rx1 ry1 rx2 ry2
        set x [expr {(($left + $offset) / 5) * 5}]
        set y [expr {$ring_line - $sign * $ry1}]
        box values 0 0 0 0
        getcell $cell {*}$orientation child 0 0 parent [um $x] [um $y]
        identify $instance

        lassign $nets left_net gate_net right_net body_net
        lassign $geometry($cell,D) dx dy
        lassign $geometry($cell,S) sx sy
        lassign $geometry($cell,G) gx gy
        set ::placed($instance) [list $x $y $cell $name]
        foreach net [list $left_net $right_net] tx [list $dx $sx] ty [list $dy $sy] {
            set chan $name.sd
            if {[string index $net 0] eq "^"} {
                set net [string range $net 1 end]
                set chan $name.g
            }
            stub $chan $net [expr {$x + $tx}] [expr {$y + $sign * $ty}]
        }
        set gate_chan [expr {$gy < 0 ? "$name.sd" : "$name.g"}]
        stub $gate_chan $gate_net [expr {$x + $gx}] [expr {$y + $sign * $gy}]
        if {$geometry($cell,tap) eq "centre"} {set placement centre}
        switch -- $placement {
            mirror  {set cx [expr {$x + $rx2}]}
            centre  {set cx $x}
            default {set cx [expr {$x + $rx1}]}
        }
        body_contact $name.sd $body_net $cx $ring_line
    }

    set row_top [expr {$top + $row_margin + [llength $above] * $track_pitch}]
    set outline_top $top
}

# The track piece that a terminal or spine at x reaches.
proc piece {chan net x} {
    global pieces
    if {[info exists pieces($chan,$net)]} {
        foreach piece $pieces($chan,$net) {
            lassign $piece y which
            if {$which eq "F" || $which eq [side $x]} {return $y}
        }
    }
    error "net $net has no track in channel $chan at x = $x"
}

# Metal2 from a terminal to its net's track, with a via onto the track.
proc stub {chan net x y} {
    global reach
    set ytrack [piece $chan $net $x]
    rect m2 [expr {$x - 100}] [expr {min($y, $ytrack) - 150}] \
        [expr {$x + 100}] [expr {max($y, $ytrack) + 150}]
    via via2 $x $ytrack
    lappend reach($chan,$net,$ytrack) $x
}

# The guard ring is 160 nm of Metal1, too narrow for a via, so a pad is added.
proc body_contact {chan net x y} {
    rect m1 [expr {$x - 145}] [expr {$y - 105}] [expr {$x + 145}] [expr {$y + 105}]
    via via1 $x $y
    stub $chan $net $x $y
}

# SPINES
# Declared first and drawn after the capacitors and bridges have added their
# contact points. A net with spines on both sides of the axis has its halves
# joined by a Metal5 bridge at a given offset from a track in a channel.
proc spine {net args} {
    global spine_x
    set spine_x($net) $args
}

# A spine limited to LOW..HIGH joins only the tracks in that range.
proc limited_spine {net x low high} {
    lappend ::spine_x($net) $x
    set ::spine_limit($net,$x) [list $low $high]
}

proc within_limit {net x y} {
    if {![info exists ::spine_limit($net,$x)]} {return 1}
    lassign $::spine_limit($net,$x) low high
    expr {$y >= $low && $y <= $high}
}

proc bridge {net chan {offset 0} {reference ""}} {
    global spine_x spine_end pieces
    if {$reference eq ""} {set reference $net}
    set y [expr {[lindex $pieces($chan,$reference) 0 0] + $offset}]
    set x1 [tcl::mathfunc::min {*}$spine_x($net)]
    set x2 [tcl::mathfunc::max {*}$spine_x($net)]
    if {$x1 >= 0 || $x2 <= 0} {error "bridge $net needs spines on both sides"}
    rect m5 [expr {$x1 - 150}] [expr {$y - 100}] [expr {$x2 + 150}] [expr {$y + 100}]
    foreach x [list $x1 $x2] {
        via via4 $x $y
        lappend spine_end($net,$x) $y
    }
}

proc draw_spines {} {
    global pieces channel_list reach spines spine_x spine_end
    foreach net [lsort [array names spine_x]] {
        foreach x $spine_x($net) {
            set ys {}
            foreach chan $channel_list {
                if {![info exists pieces($chan,$net)]} continue
                foreach piece $pieces($chan,$net) {
                    lassign $piece y which
                    if {$which ne "F" && $which ne [side $x]} continue
                    if {![within_limit $net $x $y]} continue
                    lappend reach($chan,$net,$y) $x
                    lappend ys $y
                    via via3 $x $y
                }
            }
            if {[info exists spine_end($net,$x)]} {lappend ys {*}$spine_end($net,$x)}
            if {$ys eq {}} {error "spine $net at $x reaches nothing"}
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 150}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + 150}]
            if {$y2 - $y1 < 800} {set y2 [expr {$y1 + 800}]}
            rect m4 [expr {$x - 100}] $y1 [expr {$x + 100}] $y2
            lappend spines($net) [list $x $y1 $y2]
        }
    }
}

# CAPACITORS
# The bottom plate (Metal5) lands on its net's spine through Via4. The top
# plate leaves on a TopMetal1 strap to the right (or left), down to a Metal5
# island over the other net's spine.
proc capacitor {instance w l cx cy top_net bottom_net {toward right}} {
    global spine_x spine_end
    set cell [string map {. p} vt_cap_cmim_w${w}_l${l}]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell -silent
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports 0]]
        load $::top_cell -silent
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $cx] [um $cy]
    identify $instance
    set ::placed($instance) [list $cx $cy $cell capacitors]

    set plate [expr {[nm $w] / 2 + 600}]
    set xb [nearest $spine_x($bottom_net) $cx]
    if {abs($xb - $cx) > $plate - 300} {error "$instance: spine $bottom_net misses the bottom plate"}
    via via4 $xb $cy
    lappend spine_end($bottom_net,$xb) $cy

    set sign [expr {$toward eq "left" ? -1 : 1}]
    set xt [nearest $spine_x($top_net) [expr {$cx + $sign * ($plate + 910)}]]
    if {$sign * ($xt - $cx) - 310 - $plate < 600} {error "$instance: spine $top_net is too close to the plate"}
    rect m5 [expr {$xt - 310}] [expr {$cy - 310}] [expr {$xt + 310}] [expr {$cy + 310}]
    via via4 $xt $cy
    rect via5 [expr {$xt - 310}] [expr {$cy - 310}] [expr {$xt + 310}] [expr {$cy + 310}]
    rect m6 $cx [expr {$cy - 820}] [expr {$xt + $sign * 820}] [expr {$cy + 820}]
    lappend spine_end($top_net,$xt) $cy
}

proc nearest {values target} {
    set best [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) < abs($best - $target)} {set best $value}
    }
    return $best
}

# TRACKS
# Drawn last, each piece from its leftmost to its rightmost stub or spine.
proc tracks {} {
    global pieces reach spines
    foreach key [lsort [array names pieces]] {
        lassign [split $key ,] chan net
        foreach piece $pieces($key) {
            set y [lindex $piece 0]
            if {![info exists reach($chan,$net,$y)]} {
                error "track $net in channel $chan is never reached"
            }
            set xs $reach($chan,$net,$y)
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 150}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 150}]

            # short pieces grow evenly, to keep the axis symmetric
            if {$x2 - $x1 < 800} {
                set grow [expr {((800 - ($x2 - $x1)) / 10 + 1) * 5}]
                set x1 [expr {$x1 - $grow}]
                set x2 [expr {$x2 + $grow}]
            }
            rect m3 $x1 [expr {$y - 100}] $x2 [expr {$y + 100}]
            lappend extent($chan,$y) [list $x1 $x2 $net]
        }
        if {![info exists spines($net)] && [llength [array names pieces *,$net]] > 1} {
            error "net $net spans channels but has no spine"
        }
    }

    # pieces on one track must not touch
    foreach key [array names extent] {
        set sorted [lsort -integer -index 0 $extent($key)]
        for {set i 1} {$i < [llength $sorted]} {incr i} {
            lassign [lindex $sorted [expr {$i - 1}]] a1 a2 anet
            lassign [lindex $sorted $i] b1 b2 bnet
            if {$b1 < $a2 + 210} {error "$anet and $bnet overlap on track $key"}
        }
    }

    # spines must not touch
    set all {}
    foreach net [array names spines] {
        foreach spine $spines($net) {lappend all [list $net {*}$spine]}
    }
    foreach a $all {
        foreach b $all {
            lassign $a anet ax ay1 ay2
            lassign $b bnet bx by1 by2
            if {$anet eq $bnet} continue
            if {abs($ax - $bx) < 410 && $ay1 < $by2 && $by1 < $ay2} {
                error "spines $anet and $bnet overlap at x = $ax and $bx"
            }
        }
    }
}

# MIRROR CHECK
# In a mirrored row the n-th device from the right must be the twin of the
# n-th from the left: nets exchanged by the twin map, left and right swapped.
proc check_mirror {twins rows} {
    set map {}
    foreach {x y} $twins {lappend map $x $y $y $x}
    foreach name $rows {
        set devices $::row_devices($name)
        set count [llength $devices]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex [lindex $devices $i] 0] left gate right body
            set twin [lindex [lindex $devices [expr {$count - 1 - $i}]] 0]
            set mapped {}
            foreach net [list $right $gate $left $body] {
                lappend mapped [expr {[dict exists $map $net] ? [dict get $map $net] : $net}]
            }
            if {$mapped ne $twin} {error "row $name: device [expr {$i + 1}] has no mirror twin"}
        }
    }
}

# MARKERS
# Rows of unlike devices leave slivers in the thick-oxide marker that Magic
# grows around each of them, so one marker covers the whole cell, or all of it
# above BOTTOM. An rppd under the marker is no longer extracted as a resistor.
proc thick_oxide {{bottom ""}} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$bottom ne ""} {set y1 [expr {$bottom / 1000.0}]}
    property MASKHINTS_THKOX "$x1 $y1 $x2 $y2"
}

# PORTS
# A port is labelled on its first spine, or on its track where it has none.
# A cell above repeats that wire in its own paint and labels it there.
proc pin {net index} {
    global spines pieces reach pin_shape
    if {[info exists spines($net)]} {
        lassign [lindex $spines($net) 0] x y1 y2
        set shape [list m4 [expr {$x - 100}] $y1 [expr {$x + 100}] $y2]
    } else {
        set key [lindex [array names pieces *,$net] 0]
        set y [lindex $pieces($key) 0 0]
        set xs $reach($key,$y)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 150}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 150}]
        set shape [list m3 $x1 [expr {$y - 100}] $x2 [expr {$y + 100}]]
    }
    set pin_shape($net) $shape
    label_port $net $index $shape
}

proc label_port {net index shape} {
    lassign $shape layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
}

# COMPARATOR
# The comparator is mirrored about x = 0: every device on the left has its
# twin on the right with the X and SAR nets exchanged (a and b, xn and yn, q
# and qn), so that both nets of a pair see the same capacitance. Drafts with
# 5 fF more on a than on b decided wrongly at the 1/16 LSB test step. The
# latch nets keep an empty track on each side, because the sidewall
# capacitance at the minimum pitch is about 0.15 fF/um.
begin_cell vt_comp

# hold latch and output latch, NMOS
row hold {VSS {stackq stackqn} {q qn} {xn yn} {lega legb} tail} {{qn q} {xn yn} {yn xn} phb} {
    {XMQN2 nswitch {VSS qn stackq VSS}}
    {XMQN1 nswitch {stackq xn q VSS}}
    {XMNA  nswitch {xn yn lega VSS}}
    {XMT1  ntail   {tail phb VSS VSS}}
    {XMT2  ntail   {VSS phb tail VSS} mirror}
    {XMNB  nswitch {legb xn yn VSS} mirror}
    {XMRN1 nswitch {qn yn stackqn VSS} mirror}
    {XMRN2 nswitch {stackqn q VSS VSS} mirror}
}

# hold latch and output latch, PMOS
row load {VDDA {q qn} {lega legb} {xn yn}} {phb {qn q} {xn yn} {yn xn}} {
    {XMQP2 pswitch {VDDA qn q VDDA}}
    {XMQP1 pswitch {q xn VDDA VDDA}}
    {XMRSA preset  {VDDA phb lega VDDA}}
    {XMRA  pswitch {VDDA phb xn VDDA}}
    {XMPA  pswitch {xn yn VDDA VDDA}}
    {XMPB  pswitch {VDDA xn yn VDDA} mirror}
    {XMRB  pswitch {yn phb VDDA VDDA} mirror}
    {XMRSB preset  {legb phb VDDA VDDA} mirror}
    {XMRP1 pswitch {VDDA yn qn VDDA} mirror}
    {XMRP2 pswitch {qn q VDDA VDDA} mirror}
}

# clamps in wells of their own, and the PMOS equalising switch
row clamp {{b a} - VSS VDDA} {bias phan} {
    {XMKB  pclamp  {b bias VSS b}}
    well
    {XMEP  pswitch {b phan a VDDA} centre}
    well
    {XMKA  pclamp  {VSS bias a a} mirror}
} down

# Input latch as a cross quad, the upper half flipped. No switched gate sits
# in these two rows, because the a and b bridges run between them and any
# phase coupled to one bridge more than to the other, by as little as 0.01 fF,
# outweighs the 1/16 LSB test step.
row quad_low {{b a} - VSS tail {lega legb}} {{a b}} {
    {XMB2  nlatch  {VSS a b VSS}}
    {XMIA  nswitch {lega a tail VSS}}
    {XMIB  nswitch {tail b legb VSS} mirror}
    {XMA2  nlatch  {a b VSS VSS} mirror}
}
row quad_high {{a b} - VSS} {{b a}} {
    {XMA1  nlatch  {VSS b a VSS}}
    {space 5100}
    {XMB1  nlatch  {b a VSS VSS} mirror}
} down

# latch path switches, equalising switch, steering switches and absorbing
# diodes
row steer {{a b} - {bufx bufsar} {pathx pathsar} VSS {sinkx sinksar} {sx ssar}} {{sinkx sinksar} phb phs phbn phsn pha} {
    {XMDX  ndiode  {VSS sinkx sinkx VSS}}
    {XMAX  nswitch {sinkx phb bufx VSS}}
    {XMSX  nswitch {bufx phs sx VSS}}
    {XMLX1 nswitch {bufx phbn pathx VSS}}
    {XMLX2 nswitch {pathx phsn a VSS}}
    {XMEN  nswitch {a pha b VSS} centre}
    {XMLS2 nswitch {b phsn pathsar VSS} mirror}
    {XMLS1 nswitch {pathsar phbn bufsar VSS} mirror}
    {XMSS  nswitch {ssar phs bufsar VSS} mirror}
    {XMAS  nswitch {bufsar phb sinksar VSS} mirror}
    {XMDS  ndiode  {sinksar sinksar VSS VSS} mirror}
}

# input buffers, a cross quad of halves in wells of their own
row buffer_low {{bufx bufsar} - {ix isar}} {- - - - bias} {
    {XMCX1 pbuffer {bufx bias ix ix}}
    well
    {XMCS1 pbuffer {isar bias bufsar isar} mirror}
}
row buffer_high {{bufsar bufx} - {isar ix}} {bias} {
    {XMCS2 pbuffer {bufsar bias isar isar}}
    well
    {XMCX2 pbuffer {ix bias bufx ix} mirror}
}

# bias diode and its copy of the shaper's bias
row diode {VSS bias} {bias} {
    {XMBD  nbias   {bias bias VSS VSS}}
}
row copy {VDDA bias} {vbp} {
    {XMBS  pbias   {bias vbp VDDA VDDA}}
}

check_mirror {a b xn yn q qn lega legb stackq stackqn pathx pathsar bufx bufsar ix isar
    sinkx sinksar sx ssar} {hold load clamp quad_low quad_high steer buffer_low buffer_high}

spine VSS     -16000 16000
spine VDDA    -15500 15500
spine phb     -13500 13500
spine bias    -12500 12500
spine a        -2500 4500
spine b        -4500 2500
spine lega     -9400
spine legb      9400
spine tail         0
spine sinkx   -11000
spine sinksar  11000
spine bufx     -5200 5800
spine bufsar   -5800 5200
spine ix        -800 300
spine isar      -300 800
spine xn       -2500 1800
spine yn       -1800 2500
spine q        -8000 10000
spine qn      -10000 8000

# Twins bridge at least 1 um apart, because two bridges side by side would
# couple them by 2 fF, and at heights that both of their spines reach anyway.
# The buffer bridges lie in pairs above and below the bias track, over empty
# tracks, so that each twin crosses the same wires. The input spines run
# between the buffer wells, away from the buffer output spines.
bridge a      quad_low.g
bridge b      quad_high.g
bridge xn     hold.g
bridge yn     hold.g 500
bridge q      load.sd
bridge qn     load.sd -1000
bridge bufx   buffer_low.g -1000 bias
bridge bufsar buffer_low.g 1000 bias
bridge ix     buffer_low.g -2000 bias
bridge isar   buffer_low.g 2000 bias

capacitor XCBD 6 6 -17100 [expr {$row_top + 4100}] bias VSS
draw_spines
tracks

thick_oxide

set index 0
foreach port {VDDA VSS vbp ix isar sx ssar pha phan phb phbn phs phsn q qn} {
    pin $port [incr index]
}
array set comparator_pins [array get pin_shape]
gds write $outdir/vt_comp.gds

# SHAPER SIZES
array set size [list \
    nunit    {n 0.5 10} \
    nfoot    {n 0.5 5.0} \
    nsampler {n 1.5 5.0} \
    nsample  {n 0.15 0.45 gate_below} \
    ncascode {n 2.0 1.0} \
    nkeeper  {n 1.0 1.0} \
    ngate    {n 8.0 1.0} \
    ndrive   {n 2.0 0.5} \
    nlogic   {n 0.3 0.45} \
    nwide    {n 0.6 0.45} \
    nslow    {n 0.3 2.0} \
    punit    {p 0.5 10} \
    pload    {p 0.5 8.0} \
    plimit   {p 4.0 2.0} \
    pmemory  {p 2.0 1.0} \
    pcopier  {p 14 1.0} \
    pcascode {p 7.0 0.5} \
    plogic   {p 0.6 0.45} \
    pnarrow  {p 0.3 0.45} \
    pdummy   {p 0.15 0.45} \
    pnor     {p 0.9 0.45} \
    pwide    {p 1.2 0.45} \
    pstack   {p 2.0 0.5} \
    pdiode   {p 1.0 5.0} \
    pslow    {p 0.3 2.0} \
]

# UNIT ROWS
proc unit_list {prefix count key nets} {
    set items {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend items [list $prefix$i $key $nets]
    }
    return $items
}

proc unique {values} {
    set result {}
    foreach value $values {
        if {$value ni $result} {lappend result $value}
    }
    return $result
}

# Tracks in the order of first use, with the supplies nearest the row.
proc auto_row {name items {facing up}} {
    set supplies {}
    set others {}
    set gates {}
    foreach item $items {
        if {$item eq "well" || [lindex $item 0] in {space at}} continue
        lassign [lindex $item 2] left gate right body
        foreach net [list $left $right] {
            if {[string index $net 0] eq "^"} {
                lappend gates [string range $net 1 end]
            } elseif {$net in {VDDA VSS}} {
                lappend supplies $net
            } else {
                lappend others $net
            }
        }
        lappend supplies $body
        lappend gates $gate
    }
    row $name [quiet_first [unique [concat $supplies $others]]] [quiet_first [unique $gates]] $items $facing
}

# Supplies and bias lines first, then an empty track, then switched nets.
proc quiet_first {nets} {
    set quiet {}
    set switched {}
    foreach net $nets {
        if {$net in $::quiet_nets || $net in {VDDA VSS}} {lappend quiet $net} else {lappend switched $net}
    }
    if {$quiet ne {} && $switched ne {}} {return [concat $quiet - $switched]}
    concat $quiet $switched
}

proc unit_rows {name items count} {
    set index 0
    for {set first 0} {$first < [llength $items]} {incr first $count} {
        auto_row $name[incr index] [lrange $items $first [expr {$first + $count - 1}]]
    }
}

proc terminal {instance which} {
    lassign $::placed($instance) x y cell
    expr {$x + [lindex $::geometry($cell,$which) 0]}
}

# AUTOMATIC SPINES
# Every net that spans channels and has no spine gets one, as near the middle
# of its terminals as the spines already there allow, and never inside a zone
# kept for other nets. They keep 1 um apart, which halves the coupling of
# neighbours at the 500 nm pitch, and bias lines keep 5 um from switched
# nets: a bias line decoupled by 1 pF moves by 1 mV for 0.3 fF to a phase.
proc keep_out {x1 y1 x2 y2 nets} {
    lappend ::zones [list $x1 $y1 $x2 $y2 $nets]
}

proc spine_span {net x} {
    global pieces spine_end
    set ys {}
    foreach key [array names pieces *,$net] {
        foreach piece $pieces($key) {
            lassign $piece y which
            if {($which eq "F" || $which eq [side $x]) && [within_limit $net $x $y]} {lappend ys $y}
        }
    }
    if {[info exists spine_end($net,$x)]} {lappend ys {*}$spine_end($net,$x)}
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 150}]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 150, $y1 + 800)}]
    return [list $y1 $y2]
}

proc spine_free {net x y1 y2 taken} {
    foreach spine $taken {
        lassign $spine other sx sy1 sy2
        set room [expr {($net in $::quiet_nets) == ($other in $::quiet_nets) ? 1000 : 5000}]
        if {abs($x - $sx) < $room && $y1 < $sy2 + 300 && $sy1 < $y2 + 300} {return 0}
    }
    foreach zone $::zones {
        lassign $zone zx1 zy1 zx2 zy2 nets
        if {$net ni $nets && $x > $zx1 && $x < $zx2 && $y1 < $zy2 && $zy1 < $y2} {return 0}
    }
    return 1
}

proc auto_spines {} {
    global pieces spine_x reach
    set taken {}
    foreach net [array names spine_x] {
        foreach x $spine_x($net) {
            lappend taken [list $net $x {*}[spine_span $net $x]]
        }
    }
    set nets {}
    foreach key [array names pieces] {
        set net [lindex [split $key ,] 1]
        if {$net ni $nets && ![info exists spine_x($net)] && [llength [array names pieces *,$net]] > 1} {
            lappend nets $net
        }
    }
    foreach net [lsort $nets] {
        set xs {}
        set ys {}
        foreach key [array names pieces *,$net] {
            set chan [lindex [split $key ,] 0]
            foreach piece $pieces($key) {
                set y [lindex $piece 0]
                lappend ys $y
                lappend xs {*}$reach($chan,$net,$y)
            }
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 150}]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 150, $y1 + 800)}]
        set middle [lindex [lsort -integer $xs] [expr {[llength $xs] / 2}]]
        set middle [expr {($middle / 5) * 5}]
        set found 0
        for {set step 0} {$step < 2000} {incr step} {
            set x [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 250}]
            if {[spine_free $net $x $y1 $y2 $taken]} {
                set found 1
                break
            }
        }
        if {!$found} {error "no room for a spine of $net"}
        set spine_x($net) [list $x]
        lappend taken [list $net $x $y1 $y2]
    }
}

# Where a spine leaves the cell for a wire of the cell above.
proc spine_exit {net x y} {
    lappend ::spine_x($net) $x
    lappend ::spine_end($net,$x) $y
}

# RESISTOR
# Straight rppd pieces side by side, joined in series at alternate ends by
# Metal1, flipped so that both ends of the chain are at the top. Magic writes
# no EXTBlock for rppd, so the cell carries it as a mask hint 0.18 um beyond
# the poly.
proc resistor {instance pieces_count l cx cy first_net last_net body_net limit} {
    set cell [string map {. p} vt_rppd_w0p5_l${l}_n$pieces_count]
    load $cell -silent
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
        [list w 0.5 l $l nx $pieces_count bar 0 vias 0 doports 1]]
    for {set i 0} {$i < $pieces_count} {incr i} {
        foreach end {1 2} {
            findlabel R${end}_$i
            lassign [box values] x y
            set pad($end,$i) [list [nm $x] [nm $y]]
        }
    }
    findlabel B
    lassign [box values] x y
    set ring [list [nm $x] [nm $y]]
    set reach_x [expr {abs([lindex $pad(1,0) 0]) + 250 + 200}]
    set reach_y [expr {abs([lindex $pad(1,0) 1]) + 150 + 200}]
    property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" [expr {-$reach_x / 1000.0}] \
        [expr {-$reach_y / 1000.0}] [expr {$reach_x / 1000.0}] [expr {$reach_y / 1000.0}]]
    load $::top_cell -silent
    box values 0 0 0 0
    getcell $cell v child 0 0 parent [um $cx] [um $cy]
    identify $instance

    for {set i 0} {$i < $pieces_count - 1} {incr i} {
        set end [expr {$i % 2 ? 2 : 1}]
        lassign $pad($end,$i) x1 y
        lassign $pad($end,[expr {$i + 1}]) x2
        rect m1 [expr {$cx + $x1 - 230}] [expr {$cy - $y - 100}] [expr {$cx + $x2 + 230}] [expr {$cy - $y + 100}]
    }
    set last [expr {$pieces_count - 1}]
    foreach net [list $first_net $last_net $body_net] point [list $pad(2,0) $pad(2,$last) $ring] {
        lassign $point x y
        set x [expr {$cx + $x}]
        set y [expr {$cy - $y - ($net eq $body_net ? 0 : 40)}]
        rect m1 [expr {$x - 145}] [expr {$y - 105}] [expr {$x + 145}] [expr {$y + 105}]
        foreach layer {m2 m3} {
            rect $layer [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
        }
        foreach cut {via1 via2 via3} {via $cut $x $y}
        lappend ::spine_x($net) $x
        lappend ::spine_end($net,$x) $y
    }
    set ::spine_limit($body_net,[expr {$cx + [lindex $ring 0]}]) [list 0 $limit]
}

# DECOUPLING
# Capacitors left to right from X0 in rows of at most WIDTH, upwards from Y0,
# each on a spine of its supply under the plate and of its line at the island
# beside it. A supply spine here joins only the tracks up to LIMIT.
proc decoupling {x0 y0 width limit caps} {
    set x $x0
    set y $y0
    set height 0
    set placed {}
    foreach cap $caps {
        lassign $cap instance w line supply
        set plate [expr {[nm $w] / 2 + 600}]
        if {$x > $x0 && $x + 2 * $plate + 2900 > $x0 + $width} {
            set x $x0
            set y [expr {$y + $height + 2000}]
            set height 0
        }
        set cx [expr {$x + $plate}]
        set under ""
        foreach other [spine_list $supply] {
            if {abs($other - $cx) <= $plate - 300 && [within_limit $supply $other $y0]} {set under $other}
        }
        if {$under eq ""} {
            foreach step {0 500 -500 1000 -1000 1500 -1500 2000 -2000} {
                set under [expr {$cx + $step}]
                if {[spine_room $supply $under]} break
            }
            if {![spine_room $supply $under]} {error "$instance: no room for a $supply spine"}
            limited_spine $supply $under $y0 $limit
        }
        # An island on a line that has spines of its own stays in the field, so that it
        # runs beside no switched net.
        set island [expr {$cx + $plate + 910}]
        while {![spine_room $line $island]} {incr island 500}
        if {[spine_list $line] ne {}} {
            limited_spine $line $island $y0 $limit
        } else {
            lappend ::spine_x($line) $island
        }
        lappend placed [list $instance $w $cx [expr {$y + $plate}] $line $supply]
        set x [expr {$island + 2000}]
        set height [expr {max($height, 2 * $plate)}]
    }
    return $placed
}

# Room for a new spine of NET at X: no spine within 500 nm.
proc spine_room {net x} {
    foreach key [array names ::spine_x] {
        foreach other $::spine_x($key) {
            if {abs($other - $x) < 500} {return 0}
        }
    }
    return 1
}

proc spine_list {net} {
    expr {[info exists ::spine_x($net)] ? $::spine_x($net) : {}}
}

# COMMON-CENTROID CHECK
# The halves of the two samplers, and of their hold capacitors, must form cross
# quads: each pair split across the axis and across the two rows, and both
# pairs of a quad with one centroid.
proc check_centroid {quads} {
    foreach {first second} $quads {
        set centroids {}
        foreach pair [list $first $second] {
            lassign $pair a b
            lassign $::placed($a) ax ay
            lassign $::placed($b) bx by
            if {$ax * $bx >= 0 || $ay == $by} {error "$a and $b are not split across the quad"}
            lappend centroids [list [expr {$ax + $bx}] [expr {$ay + $by}]]
        }
        lassign [lindex $first 0] a
        lassign [lindex $second 0] b
        if {[lindex $::placed($a) 1] != [lindex $::placed($b) 1]} {error "$a and $b are not in one row"}
        lassign $centroids one two
        if {abs([lindex $one 0] - [lindex $two 0]) > 10 || abs([lindex $one 1] - [lindex $two 1]) > 10} {
            error "[join $first] and [join $second] have different centroids"
        }
    }
}

# SHAPER
# The two samplers and their hold capacitors form the top of the cell, nearest
# the comparator, mirrored about x = 0 with the X and SAR nets exchanged (sx
# and ssar, gx and gs, xd and sd). Below them are the copier and holder, whose
# gate nodes (gp, gf, gh) sit in one channel between the memory devices and
# their switches, under the Metal5 plates of their own hold capacitors. Logic,
# bias lines and decoupling fill the lower part.
begin_cell vt_shaper
set zones {}
set quiet_nets {ibias vbpf vbn vnc vncm vpc vph vmo vbo vbl vsw vswp vhc vpre va ri v1 v2 w1 w2
    api bi hs os qxs qss}

# Facing channels 500 nm apart let two stubs at one x end 200 nm apart, and
# couple their outer tracks along their whole length.
set channel_gap 1000

# bias units, 1 LSB each
set nmos_units [concat \
    [unit_list XAP 18 nunit {api vbn VSS VSS}] \
    [unit_list XNB 8 nunit {vbn vbn VSS VSS}] \
    [unit_list XNV 2 nunit {vswp vbn VSS VSS}] \
    [unit_list XNP 8 nunit {vpc vbn VSS VSS}] \
    [unit_list XNM 2 nunit {vmo vbn VSS VSS}] \
    [unit_list XNH 4 nunit {vph vbn VSS VSS}] \
    [unit_list XNL 4 nunit {vbl vbn VSS VSS}] \
    [unit_list XRR 6 nunit {vpre vbn VSS VSS}] \
    [unit_list XVB 6 nunit {vhc vbn VSS VSS}] \
    [unit_list XMB 6 nunit {bi vbn VSS VSS}] \
    [unit_list XNO 4 nunit {vbo vbo VSS VSS}]]
unit_rows nunits $nmos_units 10

set pmos_units [concat \
    [unit_list XPB 4 punit {ibias ibias VDDA VDDA}] \
    [unit_list XPN 8 punit {vbn vbpf VDDA VDDA}] \
    [unit_list XPC 2 punit {vnc vbpf VDDA VDDA}] \
    [unit_list XPO 4 punit {vbo vbpf VDDA VDDA}] \
    [unit_list XPW 2 punit {vsw vbpf VDDA VDDA}] \
    [unit_list XQX 8 punit {qxs vbpf VDDA VDDA}] \
    [unit_list XQS 8 punit {qss vbpf VDDA VDDA}] \
    [unit_list XPP 4 pload {vpc vpc VDDA VDDA}] \
    [unit_list XPH 2 pload {vph vph VDDA VDDA}] \
    [list {XPM pload {vmo vmo VDDA VDDA}}]]
unit_rows punits $pmos_units 9

# limiters of the holder and of its tracking copy
auto_row holder_limit [concat [unit_list XHL 20 plimit {hs vbl VDDA VDDA}] [unit_list XPL 2 plimit {vbl vbl VDDA VDDA}]]
auto_row output_limit [concat [unit_list XOL 20 plimit {os vbl VDDA VDDA}] \
    [list {XPL3 plimit {vbl vbl VDDA VDDA}} {XPL4 plimit {vbl vbl VDDA VDDA}}]]
set bias_top $row_top

# cascode gates, switch drive levels, replica and offset sources
auto_row lines_n {
    {XNC1 ngate    {vnc vnc vncm VSS}}
    {XNC2 nfoot    {vncm vncm VSS VSS}}
    {XW1  ndrive   {vsw vsw w1 VSS}}
    {XW2  ndiode   {w1 w1 w2 VSS}}
    {XW3  ndiode   {w2 w2 VSS VSS}}
    {XMBC nkeeper  {bd vnc bi VSS}}
}
auto_row lines_p {
    {XMR  pmemory {ri vpre VDDA VDDA}}
    {XMRC pmemory {vpre vph ri VDDA}}
    {XMV1 pmemory {va va VDDA VDDA}}
    {XMV2 pmemory {vhc vhc va VDDA}}
    {XV1  pstack  {v1 v1 VDDA VDDA}}
    {XV2  pdiode  {v2 v2 v1 VDDA}}
    {XV3  pdiode  {vswp vswp v2 VDDA}}
    {XDQX plogic  {qxs qs VSS VDDA}}
    {XDQS plogic  {qss qs VSS VDDA}}
}

# phase logic: sampler switch drive, copier gate NOR, fine switch drive,
# latches A, F and H
auto_row logic_n1 {
    {XWI1  nlogic {ph1i ph1 VSS VSS}}
    {XWI3  nwide  {ph1r ph1i VSS VSS}}
    {XCG1  nlogic {cgn ph1 VSS VSS}}
    {XCG2  nlogic {cgn phs VSS VSS}}
    {XCG3  nlogic {cgn php VSS VSS}}
    {XCG7  nlogic {cg cgn VSS VSS}}
    {XFO1  nlogic {pfn cg VSS VSS}}
    {XFO2  nlogic {pfn phf VSS VSS}}
    {XLA4  nlogic {qa ph1 VSS VSS}}
    {XLA5  nlogic {qa ph2 VSS VSS}}
    {XLA6  nlogic {qa qan VSS VSS}}
    {XLA9  nlogic {qan php VSS VSS}}
    {XLA10 nlogic {qan qa VSS VSS}}
    {XLB3  nwide  {pxn qh lb1 VSS}}
    {XLB4  nwide  {lb1 qan VSS VSS}}
}
auto_row logic_n2 {
    {XLF3  nlogic {qf ph2 VSS VSS}}
    {XLF4  nlogic {qf qfn VSS VSS}}
    {XLF7  nlogic {qfn phf VSS VSS}}
    {XLF8  nlogic {qfn qf VSS VSS}}
    {XPG3  nwide  {pren qf pg VSS}}
    {XPG4  nwide  {pg phfn pg2 VSS}}
    {XPG6  nwide  {pg2 pfe VSS VSS}}
    {XLE1  nslow  {pfe1 pfn VSS VSS}}
    {XLE3  nslow  {pfe pfe1 VSS VSS}}
    {XLH17 nlogic {hx qf VSS VSS}}
    {XLH18 nlogic {hx ph2 VSS VSS}}
    {XLH3  nwide  {hrn pha lh1 VSS}}
    {XLH4  nwide  {lh1 hx VSS VSS}}
    {XLH7  nwide  {hk qh lh2 VSS}}
    {XLH8  nwide  {lh2 hrn VSS VSS}}
    {XLH11 nwide  {qh hk lh3 VSS}}
    {XLH12 nwide  {lh3 pren VSS VSS}}
    {XLH13 nlogic {qhb qh VSS VSS}}
    {XQN3  nwide  {qsn ph1 qn1 VSS}}
    {XQN4  nwide  {qn1 phsn VSS VSS}}
    {XQI1  nlogic {qs qsn VSS VSS}}
}
auto_row logic_p1 {
    {XWI2  plogic {ph1i ph1 VDDA VDDA}}
    {XWI4  pwide  {ph1r ph1i vsw VDDA}}
    {XCG4  pnor   {cgn ph1 cg1 VDDA}}
    {XCG5  pnor   {cg1 phs cg2 VDDA}}
    {XCG6  pnor   {cg2 php VDDA VDDA}}
    {XCG8  plogic {cg cgn VDDA VDDA}}
    {XFO3  plogic {pfn cg fo1 VDDA}}
    {XFO4  plogic {fo1 phf VDDA VDDA}}
    {XLA1  plogic {qa1 ph1 VDDA VDDA}}
    {XLA2  plogic {qa2 ph2 qa1 VDDA}}
    {XLA3  plogic {qa qan qa2 VDDA}}
    {XLA7  plogic {qan1 php VDDA VDDA}}
    {XLA8  plogic {qan qa qan1 VDDA}}
    {XLB1  plogic {pxn qh VDDA VDDA}}
    {XLB2  plogic {pxn qan VDDA VDDA}}
}
auto_row logic_p2 {
    {XLF1  plogic {qf1 ph2 VDDA VDDA}}
    {XLF2  plogic {qf qfn qf1 VDDA}}
    {XLF5  plogic {qfn1 phf VDDA VDDA}}
    {XLF6  plogic {qfn qf qfn1 VDDA}}
    {XPG1  plogic {pren qf VDDA VDDA}}
    {XPG2  plogic {pren phfn VDDA VDDA}}
    {XPG5  plogic {pren pfe VDDA VDDA}}
    {XLE2  pslow  {pfe1 pfn VDDA VDDA}}
    {XLE4  pslow  {pfe pfe1 VDDA VDDA}}
    {XLH15 plogic {hx1 qf VDDA VDDA}}
    {XLH16 plogic {hx ph2 hx1 VDDA}}
    {XLH1  plogic {hrn pha VDDA VDDA}}
    {XLH2  plogic {hrn hx VDDA VDDA}}
    {XLH5  plogic {hk qh VDDA VDDA}}
    {XLH6  plogic {hk hrn VDDA VDDA}}
    {XLH9  plogic {qh hk VDDA VDDA}}
    {XLH10 plogic {qh pren VDDA VDDA}}
    {XLH14 plogic {qhb qh VDDA VDDA}}
    {XQN1  plogic {qsn ph1 VDDA VDDA}}
    {XQN2  plogic {qsn phsn VDDA VDDA}}
    {XQI2  plogic {qs qsn VDDA VDDA}}
}

# sink of the tracking output, next to its switches so that o stays short
auto_row output_sink [concat [unit_list XOB 6 nunit {o vbo VSS VSS}] [list {XSOG nwide {o ph2n VSS VSS}}]]

# holder output steering and the tracking output switch
auto_row output {
    {XSHR plogic  {h qh hc VDDA}}
    {XHC  pmemory {hc vhc ires VDDA}}
    {XSBR plogic  {bd qh ires VDDA}}
    {XSOR plogic  {o ph2n ires VDDA}}
    {XSBX plogic  {bd qhb h VDDA}}
}

# Copier and holder. Each memory device has its cascode below and its gate
# switch and half-size dummy above, and its hold capacitor's island sits on
# the gate spine, so that each gate node stays in the one channel between the
# memory row and the switch row. The holder is on the left, next to XSHX; the
# fine and coarse copiers are on either side of x = 0, where pd rises to the
# samplers' drain switches. The capacitors are 8 um tall (LVS compares
# capacitor areas), so that their plates end below the samplers.
set xh -10500
set xo [expr {$xh - 3100}]
set xf 1500
set xp 6100
row cascodes {VDDA VSS api VSS o h pd pi fi hi oi} {vnc vpc vph vmo -} [list \
    [list at $xo] {XMOC pmemory {oi vmo o VDDA}} \
    [list at $xh] {XMHC pmemory {hi vph h VDDA}} \
    [list at $xf] {XMFC pmemory {fi vpc pd VDDA}} \
    [list at $xp] {XMPC pcascode {pi vpc pd VDDA}} \
    {at 12000} {XAPC ncascode {pd vnc api VSS}} \
] down
row memory {VDDA hs os pi fi hi oi} {gp gf gh} [list \
    [list at $xo] {XMO pmemory {os gh oi VDDA}} \
    [list at $xh] {XMH pmemory {hs gh hi VDDA}} \
    [list at $xf] {XMF pmemory {VDDA gf fi VDDA}} \
    [list at $xp] {XMP pcopier {VDDA gp pi VDDA}} \
]
set gate_y [lindex $pieces(memory.g,gf) 0 0]
# A supply track parts pfr from pfd. Side by side they shared 2.3 fF, and ph2n lay
# beside pfd, which left 5 mV on gf as the fine switch opened. The gate node tracks
# lie next to the row, so that their stubs run only briefly beside those of pd.
row switches {VDDA gf gp gh VDDA VSS VDDA pd h VDDA} {cgn cg pfr VDDA pfd VDDA ph2n ph2} [list \
    [list at [expr {$xh - 415}]] {XSHG pnarrow {h ph2n gh VDDA}} \
    [list at [expr {$xh + 2165}]] {XDHG pdummy {gh ph2 gh VDDA}} \
    [list at [expr {$xf - 415}]] {XSFG pnarrow {pd pfr gf VDDA}} \
    [list at [expr {$xf + 2165}]] {XDFG pdummy {gf pfd gf VDDA}} \
    [list at [expr {$xp + 415}]] {XSPG plogic {gp cgn pd VDDA}} \
    [list at [expr {$xp + 2965}]] {XDPG pnarrow {gp cg gp VDDA}} \
]
set copier_top $row_top

# The fine switch and its dummy are driven from vswp by the inverters in the row
# above them, with the inverter for pf. Their gate lines swing by 3 V as the fine
# switch opens, after the coarse copier has stopped, so any coupling into gp stays in
# the copy: 0.05 fF more from pfr than from pfd cost 0.2 LSB when the drivers sat
# beyond the coarse switch. They also keep away from the pd spine, which kicks gf while
# the switch is still closing: beside it, pfr and pfd put 0.6 fF on pd and 0.2 LSB on
# the residue. Their spines stand over the dummy, and the drivers follow to the right.
row drive {VDDA VSS vswp VDDA pfr VSS pfd VDDA} {VDDA pf VDDA pfn VDDA} {
    {at 4400} {XFR3 nwide {pfd pfn vswp VSS}}
    {at 6950} {XFR1 nwide {pfr pf vswp VSS}}
    {at 9500} {XFO5 nlogic {^pf pfn VSS VSS}}
    {at 14750} {XFO6 plogic {^pf pfn VDDA VDDA}}
    {at 17300} {XFR2 plogic {pfr pf VDDA VDDA}}
    {at 19850} {XFR4 plogic {pfd pfn VDDA VDDA}}
}

# Instance, W, L, island (the gate spine), line and side of the island.
set copier_caps [list \
    [list XCH 16.5 8 $xh gh right] \
    [list XCF 8 8 $xf gf right] \
    [list XCP 23.5 8 $xp gp left]]
set row_top [expr {max($row_top, $gate_y + 4600 + 1500)}]

# sampler switches on the drains; the SAR side carries dummies of the X side's
# VDDA tracks keep pd and h off sx and ssar, which swing by 2 V.
row sampler_p {VDDA vpre {qxs qss} pd VDDA h VDDA {sx ssar}} {VDDA qsn qhb pren pxn qan} {
    {XSHX plogic  {h qhb sx VDDA}}
    {XSPR pswitch {vpre pren sx VDDA}}
    {XSQX plogic  {qxs qsn sx VDDA}}
    {XSPX plogic  {pd pxn sx VDDA}}
    {XSPS plogic  {ssar qan pd VDDA} mirror}
    {XSQS plogic  {ssar qsn qss VDDA} mirror}
    {XDSR pswitch {ssar VDDA vpre VDDA} mirror}
    {XDSH plogic  {ssar VDDA VDDA VDDA} mirror}
} down
set sampler_bottom [lindex $pieces(sampler_p.g,VDDA) 0 0]

# Sampling switches and cascodes. The switches have their gate contact below
# and their hold-side terminal leaves upwards, so that ph1r and the sampler
# drains stay on one side and the hold nodes on the other. A draft with both
# leaving upwards put 1.3 fF between ph1r and each hold node and moved both
# by 24 mV as ph1 fell.
row sampler_n {VSS {xd sd} ph1r {sx ssar}} {vnc - {gx gs}} {
    {XSX  nsample  {^gx ph1r sx VSS}}
    {XMXC ncascode {sx vnc xd VSS}}
    {XMSC ncascode {sd vnc ssar VSS} mirror}
    {XSS  nsample  {ssar ph1r ^gs VSS} mirror}
}

# memory devices as a cross quad of halves, the lower row flipped so that
# its gates face the sampling switches
row quad_low {VSS {xd sd}} {{gx gs}} {
    {XMX1 nsampler {VSS gx xd VSS}}
    {XMS1 nsampler {sd gs VSS VSS} mirror}
} down
# VSS between the two drain tracks
row quad_high {VSS xd VSS sd} {{gs gx}} {
    {XMS2 nsampler {VSS gs sd VSS}}
    {XMX2 nsampler {xd gx VSS VSS} mirror}
}

# Hold capacitors, a cross quad of halves above the memory quad. Each hold
# node has a spine near the axis for its lower half and one well outside for
# its upper half, joined by a Metal5 bridge, so that the gx and gs spines
# never run side by side: gs dips by 40 mV while the X sampler holds, and gx
# by 50 mV while the copier takes I_SAR*, and a draft with 2.2 fF between
# them carried those dips across.
set hold_w 4.07
set hold_plate [expr {[nm $hold_w] / 2 + 600}]
set hold_inner 2000
set hold_outer 9090
set hold_x [expr {$hold_inner + 910 + $hold_plate}]
set hold_low [expr {$row_top + 4500 + $hold_plate}]
set hold_high [expr {$hold_low + 2 * $hold_plate + 6000}]
set exit_y [expr {$hold_high + $hold_plate + 1500}]

check_mirror {sx ssar gx gs ^gx ^gs xd sd} {sampler_n quad_low quad_high}

# SHAPER SPINES
# Supplies, the comparator's nets and the pd, h, vpre, vnc and ph1r lines are
# placed by hand, so that both samplers see the same wiring; the copier gate
# nodes and the sampler nets are kept apart from every other spine.
foreach x {-16000 16000} {spine_exit VSS $x $exit_y}
foreach x {-15500 15500} {spine_exit VDDA $x $exit_y}
spine sx -2600
spine ssar 2600
set drain_y [lindex $pieces(sampler_n.sd,sx) 0 0]
foreach {net x} {sx -17500 ssar 17500} {
    spine_exit $net $x $exit_y
    set spine_limit($net,$x) [list $drain_y $drain_y]
}
spine_exit phs 56000 $exit_y
spine_exit pha 57000 $exit_y
spine_exit phsn 58000 $exit_y
# The bias comes down left of the logic's outer spines, so that no logic track
# crosses it. Among them, cgn, pren and ph2 put 2.2 fF on ibias and 0.025 LSB on
# the residue.
spine_exit ibias -66000 $exit_y

foreach x [list -$hold_x $hold_x] {limited_spine VSS $x $sampler_bottom $exit_y}
set lower [list [lindex $pieces(sampler_n.g,gx) 0 0] [lindex $pieces(quad_low.g,gx) 0 0]]
set upper [lindex $pieces(quad_high.g,gx) 0 0]
foreach {net sign} {gx -1 gs 1} {
    limited_spine $net [expr {$sign * $hold_inner}] [tcl::mathfunc::min {*}$lower] [tcl::mathfunc::max {*}$lower]
    limited_spine $net [expr {-$sign * $hold_outer}] $upper $upper
}
bridge gx quad_high.g 1000
bridge gs quad_high.g 3000
spine xd [terminal XMXC S]
spine sd [terminal XMSC D]
spine gp $xp
spine gf $xf
spine gh $xh
spine pd 0
spine h -7000
spine vpre -45000 45000
spine vnc -48000 48000
spine ph1r -38000 38000
spine qxs -42000
spine qss 42000

set copier_low [expr {[tcl::mathfunc::min {*}[lmap key [array names pieces cascodes.sd,*] {lindex $pieces($key) 0 0}]] - 400}]
foreach cap $copier_caps {
    lassign $cap instance w l island line side
    set plate [expr {[nm $w] / 2 + 600}]
    set cx [expr {$side eq "right" ? $island - 910 - $plate : $island + 910 + $plate}]
    limited_spine VDDA $cx $copier_low $copier_top
    capacitor $instance $w $l $cx $gate_y $line VDDA $side
}

foreach {instance line side column y} [list XCX1 gx right -1 $hold_low XCS1 gs left 1 $hold_low \
        XCS2 gs left -1 $hold_high XCX2 gx right 1 $hold_high] {
    capacitor $instance $hold_w $hold_w [expr {$column * $hold_x}] $y $line VSS $side
}
check_centroid {{XMX1 XMX2} {XMS1 XMS2} {XCX1 XCX2} {XCS1 XCS2}}

# filter resistor and decoupling over the bias rows
resistor XRF 24 40 0 -23000 ibias vbpf VSS $bias_top
set field [decoupling -62000 0 140000 $bias_top {
    {XKF  36 vbpf  VDDA}
    {XKBP 26 ibias VDDA}
    {XKPR 36 vpre  VSS}
    {XKBN 26 vbn   VSS}
    {XKBL 26 vbl   VDDA}
    {XKPC 26 vpc   VDDA}
    {XKNC 26 vnc   VSS}
    {XKPH 26 vph   VDDA}
    {XKBO 18 vbo   VSS}
    {XKMO 18 vmo   VDDA}
    {XKW  18 vsw   VSS}
    {XKV  18 vswp  VSS}
    {XKHC 18 vhc   VSS}
}]
foreach cap $field {
    lassign $cap instance w cx cy line supply
    capacitor $instance $w $w $cx $cy $line $supply
}

# The copier offset line api has a spine of its own beside XAPC, and a VSS track parts
# it from o. With its spine beside those of hs and os it shared 9.5 fF with hs, and
# with its track under the holder 1.3 fF with o, which together cost 0.07 LSB.
spine api 13900

# fine switch drive, over the dummy and clear of the pd spine
spine pfd [expr {$xf + 2165}]
spine pfr [expr {$xf + 3400}]

# Only the memory-to-cascode links and the fine switch drive may cross the
# copier and sampler area.
keep_out -29800 $copier_low 32300 $exit_y {pi fi hi oi pfr pfd}
auto_spines
draw_spines
tracks
thick_oxide 0

set index 0
foreach port {VDDA VSS ibias sx ssar ires pha ph1 phs phsn php phf phfn ph2 ph2n} {
    pin $port [incr index]
}
array set shaper_pins [array get pin_shape]

# A second gds write in one session drops the pSD over an rppd body, which is
# then no longer read back as a resistor, so the shaper is written only once,
# inside vt_core.

# CORE
# The shaper hangs 3 um below the comparator on the same axis. The supplies
# continue the comparator's spines downwards; sx and ssar leave the
# comparator's steering channel sideways and come down outside its rows. The
# shared phases come down far out on the right and the bias far out on the
# left: at 5 um from sx or ssar over the comparator's height they added 1 fF
# to one of them only.
begin_cell vt_core
box values 0 0 0 0
getcell vt_comp child 0 0 parent 0 0
identify Xcomp
set shaper_y [expr {-3000 - $exit_y}]
box values 0 0 0 0
getcell vt_shaper child 0 0 parent 0 [um $shaper_y]
identify Xshaper

foreach {net x} {VSS -16000 VSS 16000 VDDA -15500 VDDA 15500} {
    lassign $comparator_pins($net) layer sx1 y1
    rect m4 [expr {$x - 100}] -3000 [expr {$x + 100}] [expr {$y1 + 300}]
}
foreach {net x} {sx -17500 ssar 17500 phs 56000 pha 57000 phsn 58000 vbp -66000} {
    lassign $comparator_pins($net) layer x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    rect m3 [expr {min($x1, $x - 150)}] $y1 [expr {max($x2, $x + 150)}] $y2
    via via3 $x $y
    rect m4 [expr {$x - 100}] -3000 [expr {$x + 100}] [expr {$y + 150}]
}

# The phase tracks run on to the left as far as on the right. Drawn to the right
# only, pha lay beside the isar piece of the next channel and not beside ix, and
# put 0.5 fF on isar alone: the extracted comparator then took the same side at
# either sign of the 1/16 LSB step.
foreach {net x} {phs 56000 pha 57000 phsn 58000} {
    lassign $comparator_pins($net) layer x1 y1 x2 y2
    rect m3 [expr {-$x - 150}] $y1 $x1 $y2
}

set index 0
foreach port {VDDA VSS ibias ix isar ires pha phan phb phbn phs phsn ph1 php
              phf phfn ph2 ph2n q qn} {
    incr index
    set source [expr {$port eq "ibias" ? "vbp" : $port}]
    if {[info exists comparator_pins($source)]} {
        label_port $port $index $comparator_pins($source)
    } else {
        lassign $shaper_pins($port) layer x1 y1 x2 y2
        label_port $port $index [list $layer $x1 [expr {$y1 + $shaper_y}] $x2 [expr {$y2 + $shaper_y}]]
    }
}
gds write $outdir/vt_core.gds
quit -noprompt
