# ring_core from the kit's device generators and straight wires, run by make layout
# Coordinates are in Magic's internal units of 5 nm.

# ring stage device counts
set p_half 8            ;# P in series from vin to pmid, and again from pmid to out
set p_feedback 16       ;# P in series from pmid to vss
set n_bank 48           ;# N in parallel in each pull-down position
set n_feedback 16       ;# feedback N in parallel from vin to nmid
set n_row 16            ;# N fingers in a row, a multiple of four
set dummy_fingers 2

# stages along the row, folded so that no wire, the return from stage 5 included, spans more than two
set stage_order {1 5 2 4 3}

# buffer stages
# name, input, output, P in series, N fingers, chain, slot
# The clk chain stands above the ring and the clkb chain below it, mirrored, with equal slots
# facing each other.
set buffer_stages {
    a1  osc  a1   16   16  clk   0
    a2  a1   a2    8   32  clk   1
    xa  a2   b1   16    8  clk   2
    a3  a2   clk   4   96  clk   3
    b1  osc  b1    8   32  clkb  1
    xb  b1   a2   16    8  clkb  2
    b2  b1   clkb  4   96  clkb  3
}
set buffer_rows 2       ;# N rows in every buffer stage
set buffer_width 0.42   ;# N finger width, um

set build [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set top ring_core

# geometry, from the sky130 rules at L 0.35 um
set pitch 128           ;# finger pitch
set pair_gap 94         ;# diffusion gap in a pair, so that the facing poly ends are 0.21 um apart
set shared_gate 110     ;# diffusion to diffusion across a shared row of N gate contacts
set gate_n 55           ;# diffusion edge to gate contact centre, N
set gate_p 64           ;# the same, P
set rail 26             ;# half height of a metal1 rail
set track 80            ;# metal1 track pitch
set stage_gap 54        ;# diffusion gap between stages

# ---------------------------------------------------------------- drawing primitives

# origin and vertical mirror of what is drawn next
set ox 0
set oy 0
set my 1

proc to_y {y} { return [expr {$::oy + $::my * $y}] }

proc rect {layer x1 y1 x2 y2} {
    set a [expr {$::ox + min($x1, $x2)}]
    set b [expr {$::ox + max($x1, $x2)}]
    set c [expr {min([to_y $y1], [to_y $y2])}]
    set d [expr {max([to_y $y1], [to_y $y2])}]
    box values ${a}i ${c}i ${b}i ${d}i
    paint $layer
}

proc li {x y1 y2} { rect locali [expr {$x - 17}] $y1 [expr {$x + 17}] $y2 }

proc hrail {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2) - 29}] [expr {$y - $::rail}] [expr {max($x1, $x2) + 29}] [expr {$y + $::rail}]
}

proc mcon {x y} { rect mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}] }

# metal1 to metal2 with 85 nm of both metals along the metal2 strap
proc via1 {x y} {
    rect metal1 [expr {$x - 34}] [expr {$y - 26}] [expr {$x + 34}] [expr {$y + 26}]
    rect metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# li strip to a metal2 strap
proc gate_via {x y} {
    mcon $x $y
    via1 $x $y
}

proc vstrap {x y1 y2} {
    rect metal2 [expr {$x - 26}] [expr {min($y1, $y2) - 32}] [expr {$x + 26}] [expr {max($y1, $y2) + 32}]
}

# ---------------------------------------------------------------- devices

# One generator cell for each kind, finger count, width and gate side, with its diffusion
# centre measured once.
proc device_cell {kind nf w up} {
    set key "$kind $nf $w $up"
    if {[info exists ::cells($key)]} { return $::cells($key) }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${kind}fet_01v8_lvt \
        w $w l 0.35 nf $nf m 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc $up botc [expr {1 - $up}]]
    load $name
    select top cell
    expand
    box values -1000000i -1000000i 1000000i 1000000i
    select area ${kind}diff
    set bbox [select bbox]
    select clear
    load $::top
    set ::cells($key) [list $name [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2}]]
    return $::cells($key)
}

# A row of fingers with its first contact column at x and its contacts centred on y. up = 1 puts
# the gate contacts above the diffusion (before the mirror). Returns the y of the gate contacts.
proc fingers {kind nf w x y up} {
    set physical_up [expr {($::my > 0) == ($up == 1)}]
    lassign [device_cell $kind $nf $w $physical_up] name centre
    set cx [expr {$::ox + $x + $nf * $::pitch / 2}]
    set cy [expr {[to_y $y] - $centre}]
    box values 0i 0i 0i 0i
    getcell $name child 0 0 parent ${cx}i ${cy}i
    set half [expr {round($w * 100)}]
    set edge [expr {$kind eq "n" ? $::gate_n : $::gate_p}]
    return [expr {$up ? $y + $half + $edge : $y - $half - $edge}]
}

proc column_x {x j} { return [expr {$x + $j * $::pitch}] }

# li strip over the gate contacts of fingers first..last (and on to reach, if given)
proc gate_strip {x first last y {reach {}}} {
    set x1 [expr {$x + $first * $::pitch + 29}]
    set x2 [expr {$x + $last * $::pitch + $::pitch - 29}]
    if {$reach ne ""} {
        set x1 [expr {min($x1, $reach - 17)}]
        set x2 [expr {max($x2, $reach + 17)}]
    }
    rect locali $x1 [expr {$y - 17}] $x2 [expr {$y + 17}]
}

# ---------------------------------------------------------------- pull-down banks

# Rows of N fingers in pairs: the upper row of a pair has its gate contacts above, the lower one
# below, and they face each other across three metal1 rails (slot 0 over the upper contacts,
# slot 1 between, slot 2 over the lower contacts). Pairs share their rows of gate contacts.
# Column j of every row carries net [lindex pattern j], cyclically, so the columns of a pair
# line up net for net and run straight through.
proc bank_rows {total per_row} {
    set rows {}
    for {set start 0} {$start < $total} {incr start $per_row} {
        lappend rows [expr {min($per_row, $total - $start)}]
    }
    return $rows
}

proc bank_geometry {y_top w rows} {
    set h [expr {round($w * 200)}]
    set ys {}
    set y $y_top
    for {set r 0} {$r < [llength $rows]} {incr r} {
        lappend ys $y
        set y [expr {$r % 2 == 0 ? $y - $h - $::pair_gap : $y - $h - $::shared_gate}]
    }
    return $ys
}

# Slot y of a rail in the pair whose upper row is at y.
proc slot_y {y w slot} {
    set h [expr {round($w * 200)}]
    set lower [expr {$y - $h - $::pair_gap}]
    return [lindex [list $y [expr {($y + $lower) / 2}] $lower] $slot]
}

# Draws the rows. Column nets repeat the pattern, slots gives the rail of each net, straps the
# metal2 x of the gate net and of the local nets, whose rails stop at this bank. The gate strap
# gets a via on every row of gate contacts. Dummies give the first and last finger of each row
# in span, and in tie the one net of all their columns and gates.
proc bank {x y_top w rows pattern slots gate straps local {span {}} {tie {}}} {
    set ys [bank_geometry $y_top $w $rows]
    set half [expr {round($w * 100)}]
    set spans {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set first 0
        set last [expr {[lindex $rows $r] - 1}]
        if {$span ne ""} { lassign [lindex $span $r] first last }
        lappend spans [list $first $last]
        set y [lindex $ys $r]
        set upper [expr {$r % 2 == 0}]
        set gy [fingers n [expr {$last - $first + 1}] $w [column_x $x $first] $y $upper]

        if {$tie ne ""} {
            # dummy gates to their own middle column
            gate_strip $x $first $last $gy
            li [column_x $x [expr {$first + 1}]] $y $gy
            continue
        }
        gate_strip $x $first $last $gy [dict get $straps $gate]
        if {$upper || $r == [llength $rows] - 1} { gate_via [dict get $straps $gate] $gy }
    }

    # columns, pair by pair, straight through where both rows have them
    for {set r 0} {$r < [llength $rows]} {incr r 2} {
        set y [lindex $ys $r]
        set lower [slot_y $y $w 2]
        lassign [lindex $spans $r] a_first a_last
        set b_first 1
        set b_last -1
        if {$r + 1 < [llength $rows]} { lassign [lindex $spans [expr {$r + 1}]] b_first b_last }
        set columns [lsort -integer -unique [concat \
            [integers $a_first [expr {$a_last + 1}]] [integers $b_first [expr {$b_last + 1}]]]]
        set on_rail {}
        foreach j $columns {
            set net [expr {$tie eq "" ? [lindex $pattern [expr {$j % [llength $pattern]}]] : $tie}]
            set cx [column_x $x $j]
            set ry [slot_y $y $w [dict get $slots $net]]
            set in_a [expr {$j >= $a_first && $j <= $a_last + 1}]
            set in_b [expr {$j >= $b_first && $j <= $b_last + 1}]
            set top [expr {$in_a ? $y : $ry + 17}]
            set bottom [expr {$in_b ? $lower : $ry - 17}]
            li $cx $bottom $top
            mcon $cx $ry
            dict lappend on_rail $net $cx
        }
        foreach net $local {
            set ry [slot_y $y $w [dict get $slots $net]]
            set xs [concat [dict get $on_rail $net] [dict get $straps $net]]
            hrail [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ry
            via1 [dict get $straps $net] $ry
        }
    }
    return $ys
}

proc integers {from to} {
    set values {}
    for {set i $from} {$i <= $to} {incr i} { lappend values $i }
    return $values
}

# ---------------------------------------------------------------- taps

proc tap {kind x1 x2 y} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diffusion $x1 [expr {$y - 34}] $x2 [expr {$y + 34}]
    rect $contact [expr {$x1 + 24}] [expr {$y - 17}] [expr {$x2 - 24}] [expr {$y + 17}]
    rect locali [expr {$x1 + 8}] [expr {$y - 17}] [expr {$x2 - 8}] [expr {$y + 17}]
    rect mcon [expr {$x1 + 48}] [expr {$y - 17}] [expr {$x2 - 48}] [expr {$y + 17}]
    rect metal1 [expr {$x1 + 24}] [expr {$y - $::rail}] [expr {$x2 - 24}] [expr {$y + $::rail}]
}

# ---------------------------------------------------------------- ring stage

# y of the ring rows, with the P contacts at 0
# The feedback P stands under the pull-up, so the four rails of the P pair lie between them and
# the stubs to the pmid rail keep 0.17 um from the contacts they pass.
set y_ntap 200
set y_pa 0
set y_p_vin -80
set y_p_pmid -160
set y_pb -257
set y_nf -528
set y_nf_nmid -608
set y_bank -788
set ring_rows [bank_rows [expr {2 * $n_bank}] $n_row]
if {$p_feedback > 2 * $p_half} { error "the feedback P stack is longer than the pull-up" }
set pb_first [expr {2 * $p_half - $p_feedback}]
set stage_columns [expr {max(2 * $p_half, $n_row)}]
set stage_pitch [expr {$stage_columns * $pitch + 58 + $stage_gap}]

# metal2 straps of a stage
set stage_in 1280
set stage_nmid 1360
set stage_out 1440

proc last_gate_y {ys rows w} {
    set r [expr {[llength $rows] - 1}]
    set half [expr {round($w * 100)}]
    set edge [expr {$half + $::gate_n}]
    return [expr {$r % 2 == 0 ? [lindex $ys $r] + $edge : [lindex $ys $r] - $edge}]
}

proc ring_stage {in out} {
    global p_half p_feedback pb_first n_feedback ring_rows stage_in stage_nmid stage_out
    global y_pa y_p_vin y_p_pmid y_pb y_nf y_nf_nmid y_bank

    # pull-up, 2 p_half in series: vin at column 0, pmid in the middle, out at the end
    set pa [expr {2 * $p_half}]
    set gy [fingers p $pa 0.42 0 $y_pa 1]
    gate_strip 0 0 [expr {$pa - 1}] $gy $stage_in
    gate_via $stage_in $gy
    li 0 [expr {$y_p_vin - 17}] $y_pa
    mcon 0 $y_p_vin
    set pmid_x [column_x 0 $p_half]
    li $pmid_x [expr {$y_p_pmid - 17}] $y_pa
    mcon $pmid_x $y_p_pmid
    set out_x [column_x 0 $pa]
    mcon $out_x $y_pa
    hrail $stage_out $out_x $y_pa
    via1 $stage_out $y_pa

    # feedback P from vss (first column) to pmid (last), and feedback N under its end
    # The generator's well reaches 0.5 um past the P diffusion on the gate contact side, so the N
    # stands 0.34 um clear of it and its gate contacts join those of the P in li and poly.
    set pb_x [column_x 0 $pb_first]
    set gy [fingers p $p_feedback 0.42 $pb_x $y_pb 0]
    mcon $pb_x $y_pb
    set pb_end [column_x $pb_x $p_feedback]
    li $pb_end $y_pb [expr {$y_p_pmid + 17}]
    mcon $pb_end $y_p_pmid
    hrail $pmid_x $pb_end $y_p_pmid
    set nf_first [expr {$p_feedback - $n_feedback}]
    set nf_x [column_x $pb_x $nf_first]
    set nf_gy [fingers n $n_feedback 0.42 $nf_x $y_nf 1]
    gate_strip $pb_x 0 [expr {$p_feedback - 1}] $gy $stage_out
    gate_via $stage_out $gy
    gate_strip $nf_x 0 [expr {$n_feedback - 1}] $nf_gy
    rect locali [expr {$nf_x + 29}] $nf_gy [expr {$nf_x + $n_feedback * $::pitch - 29}] $gy
    for {set i 0} {$i < $n_feedback} {incr i} {
        set gx [expr {$nf_x + $i * $::pitch + 64}]
        rect poly [expr {$gx - 35}] [expr {$nf_gy + 17}] [expr {$gx + 35}] [expr {$gy - 17}]
    }
    set nmid_xs $stage_nmid
    for {set j 0} {$j <= $n_feedback} {incr j} {
        set cx [column_x $nf_x $j]
        if {$j % 2 == 0} {
            mcon $cx $y_nf
        } else {
            li $cx [expr {$y_nf_nmid - 17}] $y_nf
            mcon $cx $y_nf_nmid
            lappend nmid_xs $cx
        }
    }
    hrail [tcl::mathfunc::min {*}$nmid_xs] [tcl::mathfunc::max {*}$nmid_xs] $y_nf_nmid
    via1 $stage_nmid $y_nf_nmid

    # pull-down bank
    set straps [dict create in $stage_in nmid $stage_nmid out $stage_out]
    set ys [bank 0 $y_bank 0.42 $ring_rows {out nmid vss nmid} {out 0 nmid 1 vss 2} in $straps {out nmid}]
    set last_pair [lindex $ys [expr {([llength $ring_rows] - 1) / 2 * 2}]]
    vstrap $stage_nmid $y_nf_nmid [slot_y $last_pair 0.42 1]
    pin $in $stage_in [last_gate_y $ys $ring_rows 0.42] top
    pin $out $stage_out $last_pair top
}

# Dummy fingers at one end of the row: side left draws the last fingers of a stage that would
# stand to the left of the first one, side right the first fingers of one to the right of the
# last. Of the two P rows only the one that reaches the end of the stage gets a dummy, since the
# other stands five micrometres from its neighbours anyway.
proc ring_dummy {side} {
    global p_half p_feedback pb_first dummy_fingers ring_rows y_pa y_p_vin y_pb y_bank
    set d $dummy_fingers

    # P dummies tied to vin through the vin rail of the P pair
    if {$side eq "left"} {
        set pb_x [column_x 0 $pb_first]
        set first [expr {$p_feedback - $d}]
        set gy [fingers p $d 0.42 [column_x $pb_x $first] $y_pb 0]
        gate_strip $pb_x $first [expr {$first + $d - 1}] $gy
        li [column_x $pb_x [expr {$first + 1}]] $y_pb $gy
        for {set j 0} {$j <= $d} {incr j} {
            set cx [column_x $pb_x [expr {$first + $j}]]
            li $cx $y_pb [expr {$y_p_vin + 17}]
            mcon $cx $y_p_vin
        }
    } else {
        set gy [fingers p $d 0.42 0 $y_pa 1]
        gate_strip 0 0 [expr {$d - 1}] $gy
        li [column_x 0 1] $y_pa $gy
        for {set j 0} {$j <= $d} {incr j} {
            set cx [column_x 0 $j]
            li $cx [expr {$y_p_vin - 17}] $y_pa
            mcon $cx $y_p_vin
        }
    }

    # N dummies with drain, gate and source on vss
    set span {}
    foreach f $ring_rows {
        set first [expr {$side eq "left" ? $f - $d : 0}]
        lappend span [list $first [expr {$first + $d - 1}]]
    }
    bank 0 $y_bank 0.42 $ring_rows {vss} {vss 2} {} {} {} $span vss
}

# ---------------------------------------------------------------- buffer stage

set buffer_in 256
set buffer_out 416
set buffer_half [expr {round($buffer_width * 100)}]
set y_buffer_out -80
set y_buffer_bank [expr {-220 - $buffer_half}]

proc buffer_rows_of {n_fingers} {
    set per_row [expr {($n_fingers + $::buffer_rows - 1) / $::buffer_rows}]
    return [bank_rows $n_fingers $per_row]
}

proc buffer_stage {in out p_series n_fingers channel} {
    global buffer_width buffer_in buffer_out y_buffer_out y_buffer_bank y_pa

    # pull-up, p_series in series from vin (column 0, on the vin rail) to out
    set gy [fingers p $p_series 0.42 0 $y_pa 1]
    gate_strip 0 0 [expr {$p_series - 1}] $gy $buffer_in
    gate_via $buffer_in $gy
    mcon 0 $y_pa
    set out_x [column_x 0 $p_series]
    li $out_x [expr {$y_buffer_out - 17}] $y_pa
    mcon $out_x $y_buffer_out
    hrail $out_x $buffer_out $y_buffer_out
    via1 $buffer_out $y_buffer_out

    # pull-down
    set rows [buffer_rows_of $n_fingers]
    set straps [dict create in $buffer_in out $buffer_out]
    set ys [bank 0 $y_buffer_bank $buffer_width $rows {out vss} {out 0 vss 2} in $straps {out}]
    set last_pair [lindex $ys [expr {([llength $rows] - 1) / 2 * 2}]]
    set last_gate [last_gate_y $ys $rows $buffer_width]
    vstrap $buffer_in $gy $last_gate
    vstrap $buffer_out $y_buffer_out $last_pair
    pin $in $buffer_in $gy $channel
    pin $out $buffer_out $y_buffer_out $channel
}

# ---------------------------------------------------------------- wiring between stages

# A pin is a metal2 strap end that runs on to its net's track in a channel.
set pins {}
proc pin {net x y channel} {
    lappend ::pins [list $net [expr {$::ox + $x}] [to_y $y] $channel]
}

# channel tracks, counted from the ring outwards
set tracks {
    top     {n1 0  n2 0  osc 1  n3 1  n4 2  a1 3  a2 4  b1 5}
    bottom  {osc 0  b1 1  a2 2}
}

# ---------------------------------------------------------------- assembly

load $top
drc off

# ring: y = 0 at the P contacts, x = 0 at the first stage
set oy 0
set my 1
foreach k $stage_order {
    set ox [expr {[lsearch $stage_order $k] * $stage_pitch}]
    set in [expr {$k == 1 ? "osc" : "n[expr {$k - 1}]"}]
    set out [expr {$k == 5 ? "osc" : "n$k"}]
    ring_stage $in $out
}
set ox [expr {-$stage_pitch}]
ring_dummy left
set ox [expr {5 * $stage_pitch}]
ring_dummy right
set ox 0

set d $dummy_fingers
set ring_left [expr {-$stage_pitch + min($pb_first + $p_feedback - $d, $n_row - $d) * $pitch - 29}]
set ring_right [expr {5 * $stage_pitch + $d * $pitch + 29}]

# buffer slots, the same in both chains
set slot_x {}
set x 0
foreach slot [lsort -integer -unique [lmap {- - - - - - s} $buffer_stages {set s}]] {
    set widest 0
    foreach {name in out p_series n_fingers chain s} $buffer_stages {
        if {$s == $slot} {
            set columns [expr {max($p_series, [lindex [buffer_rows_of $n_fingers] 0])}]
            set widest [expr {max($widest, $columns * $pitch + 58)}]
        }
    }
    dict set slot_x $slot $x
    set x [expr {$x + $widest + $stage_gap}]
}

set buffer_right [expr {$x - $stage_gap - 29}]

# end straps: from the outside in, vss and vin spines, then the wires that cross the ring
set x_vss_left [expr {$ring_left - 440}]
set x_vin_left [expr {$x_vss_left + 120}]
set x_cross(osc) [expr {$x_vin_left + 120}]
set x_cross(a2) [expr {max($ring_right, $buffer_right) + 200}]
set x_cross(b1) [expr {$x_cross(a2) + 120}]
set x_vin_right [expr {$x_cross(b1) + 120}]
set x_vss_right [expr {$x_vin_right + 120}]
set x_min [expr {$x_vss_left - 100}]
set x_max [expr {$x_vss_right + 100}]

# n-well of a row of P, reaching into the deep n-well's ring at both ends
set wells {}
proc well {y1 y2} {
    lappend ::wells [list [expr {$::x_min - 100}] [to_y $y1] [expr {$::x_max + 100}] [to_y $y2]]
}

# supply rails along a row, as net y pairs, each to both spines of its net
proc supply_rails {rails} {
    foreach {net y} $rails {
        hrail $::x_min $::x_max $y
        via1 [set ::x_${net}_left] $y
        via1 [set ::x_${net}_right] $y
    }
}

# ring supplies
set ring_ys [bank_geometry $y_bank 0.42 $ring_rows]
set last_pair [lindex $ring_ys [expr {([llength $ring_rows] - 1) / 2 * 2}]]
set y_ptap [expr {[slot_y $last_pair 0.42 2] - 200}]
tap n $x_min $x_max $y_ntap
tap p $x_min $x_max $y_ptap
well [expr {$y_pb - 142}] [expr {$y_ntap + 70}]
set rails [list vin $y_ntap vin $y_p_vin vss $y_pb vin $y_nf vin $y_ptap]
foreach {y -} $ring_ys { lappend rails vss [slot_y $y 0.42 2] }
supply_rails $rails

# channel tracks
proc track_y {channel t} {
    if {$channel eq "top"} { return [expr {$::y_ntap + ($t + 1) * $::track}] }
    return [expr {$::y_ptap - ($t + 1) * $::track}]
}
set top_tracks [lsort -integer -unique [dict values [dict get $tracks top]]]
set bottom_tracks [lsort -integer -unique [dict values [dict get $tracks bottom]]]
set y_top_channel [track_y top [lindex $top_tracks end]]
set y_bottom_channel [track_y bottom [lindex $bottom_tracks end]]

# buffer rows: the clk chain above the top channel, the clkb chain its mirror below the bottom one
set buffer_ys [bank_geometry $y_buffer_bank $buffer_width [lrepeat $buffer_rows 1]]
set buffer_last_pair [lindex $buffer_ys [expr {($buffer_rows - 1) / 2 * 2}]]
set y_buffer_ptap [expr {[slot_y $buffer_last_pair $buffer_width 2] - $buffer_half - 160}]
foreach chain {clk clkb} {
    if {$chain eq "clk"} {
        set oy [expr {$y_top_channel + $track - $y_buffer_ptap}]
        set my 1
        set channel top
    } else {
        set oy [expr {$y_bottom_channel - $track + $y_buffer_ptap}]
        set my -1
        set channel bottom
    }
    foreach {name in out p_series n_fingers ch slot} $buffer_stages {
        if {$ch ne $chain} continue
        set ox [dict get $slot_x $slot]
        buffer_stage $in $out $p_series $n_fingers $channel
    }
    set ox 0
    tap n $x_min $x_max $y_ntap
    tap p $x_min $x_max $y_buffer_ptap
    well [expr {$y_pa - 104}] [expr {$y_ntap + 70}]
    set rails [list vin $y_ntap vin $y_pa vin $y_buffer_ptap]
    foreach {y -} $buffer_ys { lappend rails vss [slot_y $y $buffer_width 2] }
    supply_rails $rails
    set far($chain) [to_y [expr {$y_ntap + 26}]]
    set edge($chain) [to_y [expr {$y_ntap + 70}]]
}
set oy 0
set my 1

# Deep n-well under everything, at vin through the n-wells. Its ring of n-well reaches 0.4 um
# outside it and 1.03 um inside, and every N sits in a p-well hole tied to vin by its own taps.
set inside [list [expr {$x_min - 100}] $edge(clkb) [expr {$x_max + 100}] $edge(clk)]
lassign $inside x1 y1 x2 y2
rect dnwell [expr {$x1 - 206}] [expr {$y1 - 206}] [expr {$x2 + 206}] [expr {$y2 + 206}]
rect nwell [expr {$x1 - 286}] [expr {$y1 - 286}] [expr {$x2 + 286}] [expr {$y2 + 286}]
rect pwell $x1 $y1 $x2 $y2
foreach w $wells { rect nwell {*}$w }

# spines over the full height
foreach x [list $x_vss_left $x_vin_left $x_vin_right $x_vss_right] {
    vstrap $x $far(clk) $far(clkb)
}

# tracks, pin straps and the wires across the ring
foreach {channel assignment} $tracks {
    foreach {net t} $assignment {
        set y [track_y $channel $t]
        set xs {}
        foreach p $pins {
            lassign $p pin_net x pin_y pin_channel
            if {$pin_net ne $net || $pin_channel ne $channel} continue
            vstrap $x $pin_y $y
            via1 $x $y
            lappend xs $x
        }
        if {[info exists x_cross($net)]} {
            lappend xs $x_cross($net)
            via1 $x_cross($net) $y
        }
        hrail [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    }
}
foreach net [array names x_cross] {
    vstrap $x_cross($net) [track_y top [dict get $tracks top $net]] \
        [track_y bottom [dict get $tracks bottom $net]]
}

# ports, labelled on metal
proc port_label {net layer x y index} {
    box values [expr {$x - 10}]i [expr {$y - 10}]i [expr {$x + 10}]i [expr {$y + 10}]i
    label $net c $layer
    port make $index
}
port_label vin metal1 [expr {$x_min + 200}] $y_ntap 1
port_label osc metal1 $x_cross(osc) [track_y top [dict get $tracks top osc]] 2
foreach p $pins {
    lassign $p net x y
    if {$net eq "clk"} { port_label clk metal2 $x $y 3 }
    if {$net eq "clkb"} { port_label clkb metal2 $x $y 4 }
}
port_label vss metal1 [expr {$x_min + 200}] [slot_y $y_bank 0.42 2] 5

# views
select top cell
puts "ring_core: [expr {([lindex [box values] 2] - [lindex [box values] 0]) / 200.0}] x \
[expr {([lindex [box values] 3] - [lindex [box values] 1]) / 200.0}] um"
file mkdir $build
set here [pwd]
cd $build
writeall force [concat $top [lmap key [array names cells] {lindex $cells($key) 0}]]
gds write $top.gds
cd $here
quit -noprompt
