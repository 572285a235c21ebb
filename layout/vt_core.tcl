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
# downwards on Metal2 and the gate upwards without crossing. The ring is held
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
    lassign $geometry($name,G) gx gy
    rect m1 [expr {$gx - 225}] [expr {$gy - 105}] [expr {$gx + 225}] [expr {$gy + 105}]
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
    global row_top outline_top channel_list pieces reach spines spine_x spine_end row_devices pin_shape
    foreach var {pieces reach spines spine_x spine_end row_devices pin_shape} {array unset $var}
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
# between wells, or "space NM" for extra room. The body contact sits at the
# left-hand corner of the ring, at the right-hand one for a mirrored device,
# and in the middle of the bottom side for a device on the axis. A row that
# faces down is flipped, with its gate channel below it.
proc row {name sd_tracks gate_tracks items {facing up}} {
    global geometry row_top outline_top track_pitch row_margin row_gap ring_inset ring_gap well_gap

    set devices {}
    set width 0
    set gap 0
    set height 0
    foreach item $items {
        if {$item eq "well"} {
            set gap $well_gap
            continue
        }
        if {[lindex $item 0] eq "space"} {
            set width [expr {$width + [lindex $item 1]}]
            continue
        }
        lassign $item instance key nets placement
        set cell [device_cell $key]
        lassign $geometry($cell,ring) rx1 ry1 rx2 ry2
        set half [expr {$rx2 + 150}]
        if {$devices ne {}} {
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
    set bottom [expr {max($row_top + $row_margin + [llength $below] * $track_pitch, \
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
    set left [expr {-$width / 2}]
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
        stub $name.sd $left_net [expr {$x + $dx}] [expr {$y + $sign * $dy}]
        stub $name.sd $right_net [expr {$x + $sx}] [expr {$y + $sign * $sy}]
        stub $name.g $gate_net [expr {$x + $gx}] [expr {$y + $sign * $gy}]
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
# plate leaves on a TopMetal1 strap to the right, down to a Metal5 island over
# the other net's spine.
proc capacitor {instance w l cx cy top_net bottom_net} {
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

    set plate [expr {[nm $w] / 2 + 600}]
    set xb [nearest $spine_x($bottom_net) $cx]
    if {abs($xb - $cx) > $plate - 300} {error "$instance: spine $bottom_net misses the bottom plate"}
    via via4 $xb $cy
    lappend spine_end($bottom_net,$xb) $cy

    set xt [nearest $spine_x($top_net) [expr {$cx + $plate + 910}]]
    if {$xt - 310 - ($cx + $plate) < 600} {error "$instance: spine $top_net is too close to the plate"}
    rect m5 [expr {$xt - 310}] [expr {$cy - 310}] [expr {$xt + 310}] [expr {$cy + 310}]
    via via4 $xt $cy
    rect via5 [expr {$xt - 310}] [expr {$cy - 310}] [expr {$xt + 310}] [expr {$cy + 310}]
    rect m6 $cx [expr {$cy - 820}] [expr {$xt + 820}] [expr {$cy + 820}]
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
                error "spines $anet and $bnet overlap"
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
# grows around each of them, so one marker covers the whole cell.
proc thick_oxide {} {
    select top cell
    lassign [box values] x1 y1 x2 y2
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

# CORE
# The shaper half is not drawn yet, so vt_core holds the comparator alone and
# labels the ports that the comparator carries.
begin_cell vt_core
box values 0 0 0 0
getcell vt_comp child 0 0 parent 0 0
identify Xcomp

set index 0
foreach port {VDDA VSS ibias ix isar ires pha phan phb phbn phs phsn ph1 ph1n php phpn
              phf phfn ph2 ph2n q qn} {
    incr index
    if {[info exists comparator_pins($port)]} {
        label_port $port $index $comparator_pins($port)
    }
}
gds write $outdir/vt_core.gds
quit -noprompt
