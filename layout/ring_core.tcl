# ring_core from the kit's device generators and straight wires, run by make layout
# Coordinates are in Magic's internal units of 5 nm.

# ring stage device counts
set p_half 12           ;# P in series from vin to pmid, and again from pmid to out
set p_feedback 48       ;# P in series from pmid to vss
set n_bank 38           ;# N in parallel in each pull-down position
set n_feedback 16       ;# feedback N in parallel from vin to nmid
set stage_lines 12      ;# poly lines across a stage
set dummy_fingers 2

# stages along the row, folded so that no wire, the return from stage 5 included, spans more than two
set stage_order {1 5 2 4 3}

# buffer stages, from the left in each site
# name, input, output, P in series, N fingers, site
# a1 and b1 share one gate strip on osc, and each stage's output drops straight into the next.
set buffer_stages {
    a2  a1   a2    12  14  top
    a1  osc  a1    24   8  top
    b1  osc  b1    12  14  top
    a3  a2   clk    6  56  bottom
    b2  b1   clkb   6  56  bottom
}

set build [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set top ring_core

# geometry, from the sky130 rules at W 0.42 and L 0.35 um
set pitch 128           ;# poly line pitch
set stripe_pitch 138    ;# diffusion stripes crossed by the same poly lines, 0.27 um apart
set stage_gap 112       ;# contact column to contact column between two generator cells
set rail 26             ;# half height of a metal1 rail
set strap 26            ;# half width of a metal2 strap
set track 30            ;# half height of a metal3 track

# ---------------------------------------------------------------- drawing primitives

set ox 0

proc rect {layer x1 y1 x2 y2} {
    set a [expr {$::ox + min($x1, $x2)}]
    set b [expr {$::ox + max($x1, $x2)}]
    box values ${a}i [expr {min($y1, $y2)}]i ${b}i [expr {max($y1, $y2)}]i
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

proc via2 {x y} {
    rect metal2 [expr {$x - 28}] [expr {$y - 37}] [expr {$x + 28}] [expr {$y + 37}]
    rect metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# li strip to a metal2 strap
proc gate_via {x y} {
    mcon $x $y
    via1 $x $y
}

proc vstrap {x y1 y2} {
    rect metal2 [expr {$x - $::strap}] [expr {min($y1, $y2) - 32}] [expr {$x + $::strap}] [expr {max($y1, $y2) + 32}]
}

proc htrack {x1 x2 y} {
    rect metal3 [expr {min($x1, $x2) - 33}] [expr {$y - $::track}] [expr {max($x1, $x2) + 33}] [expr {$y + $::track}]
}

proc column_x {x j} { return [expr {$x + $j * $::pitch}] }
proc line_x {x j} { return [expr {$x + $j * $::pitch + $::pitch / 2}] }

proc integers {from to} {
    set values {}
    for {set i $from} {$i <= $to} {incr i} { lappend values $i }
    return $values
}

# ---------------------------------------------------------------- devices

# One generator cell for each kind and finger count, without gate contacts, since the poly lines
# run on through several stripes and get their contacts from gate_group.
proc device_cell {kind nf} {
    set key "$kind $nf"
    if {[info exists ::cells($key)]} { return $::cells($key) }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${kind}fet_01v8_lvt \
        w 0.42 l 0.35 nf $nf m 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0]
    load $::top
    set ::cells($key) $name
    return $name
}

# A stripe of fingers with its first contact column at x and its diffusion centred on y
proc fingers {kind nf x y} {
    set name [device_cell $kind $nf]
    box values 0i 0i 0i 0i
    getcell $name child 0 0 parent [expr {$::ox + $x + $nf * $::pitch / 2}]i ${y}i
}

# ---------------------------------------------------------------- sites

# A site is a row of gate contacts at y with P stripes on one side of it and N stripes on the
# other, so that each poly line gates both. dir 1 puts the P above the contacts. Stripe 0 is
# next to the contacts. The N diffusion stands 0.34 um clear of the generator's n-well.
proc stripe_y {site kind k} {
    lassign $site y dir
    if {$kind eq "p"} { return [expr {$y + $dir * (117 + $k * $::stripe_pitch)}] }
    return [expr {$y - $dir * (97 + $k * $::stripe_pitch)}]
}

# Draws the stripes of one gate at x: p_rows and n_rows give each stripe's first and last line,
# from the contacts outwards, and every line must cross the stripes nearer the contacts. Poly
# fills the 0.27 um gaps between stripes and runs through a contact on each line. Returns the y
# of the gate strip.
proc gate_group {site x p_rows n_rows {reach {}}} {
    lassign $site y dir
    foreach kind {p n} rows [list $p_rows $n_rows] {
        set k 0
        foreach row $rows {
            lassign $row first last
            fingers $kind [expr {$last - $first + 1}] [column_x $x $first] [stripe_y $site $kind $k]
            incr k
        }
    }
    set all [concat $p_rows $n_rows]
    set first_line [tcl::mathfunc::min {*}[lmap row $all {lindex $row 0}]]
    set last_line [tcl::mathfunc::max {*}[lmap row $all {lindex $row 1}]]

    foreach j [integers $first_line $last_line] {
        set lx [line_x $x $j]
        set crossed {}
        foreach kind {p n} rows [list $p_rows $n_rows] {
            set count 0
            foreach row $rows {
                lassign $row first last
                if {$j < $first || $j > $last} break
                incr count
            }
            dict set crossed $kind $count
        }
        set np [dict get $crossed p]
        set nn [dict get $crossed n]

        # through the contact row, from the nearest stripe on each side or past the contact
        set y_p [expr {$np ? [stripe_y $site p 0] - $dir * 42 : $y + $dir * 33}]
        set y_n [expr {$nn ? [stripe_y $site n 0] + $dir * 42 : $y - $dir * 33}]
        rect poly [expr {$lx - 35}] $y_p [expr {$lx + 35}] $y_n
        foreach kind {p n} count [list $np $nn] {
            for {set k 1} {$k < $count} {incr k} {
                set a [stripe_y $site $kind [expr {$k - 1}]]
                set b [stripe_y $site $kind $k]
                rect poly [expr {$lx - 35}] [expr {($a + $b) / 2 - 27}] [expr {$lx + 35}] [expr {($a + $b) / 2 + 27}]
            }
        }
        rect polycont [expr {$lx - 19}] [expr {$y - 17}] [expr {$lx + 19}] [expr {$y + 17}]
    }

    # gate strip, on to reach if given
    set x1 [expr {[line_x $x $first_line] - 35}]
    set x2 [expr {[line_x $x $last_line] + 35}]
    if {$reach ne ""} {
        set x1 [expr {min($x1, $reach - 17)}]
        set x2 [expr {max($x2, $reach + 17)}]
    }
    rect locali $x1 [expr {$y - 17}] $x2 [expr {$y + 17}]
    return $y
}

# li over column c of the N stripes in rows (as in gate_group), on to y_reach if given
proc n_column {site x rows c {y_reach {}}} {
    set ys {}
    set k 0
    foreach row $rows {
        lassign $row first last
        if {$c >= $first && $c <= $last + 1} { lappend ys [stripe_y $site n $k] }
        incr k
    }
    if {$y_reach ne ""} { lappend ys $y_reach }
    li [column_x $x $c] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# An N bank in parallel: column c carries net [lindex pattern c], cyclically. Each net in rails
# gets a contact at its y on every one of its columns, and ties runs the columns of its nets to a
# tap at that y. Returns the x of each net's columns.
proc n_bank {site x rows pattern rails {ties {}}} {
    set last [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 1}]]
    set first [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 0}]]
    set columns {}
    foreach c [integers $first [expr {$last + 1}]] {
        set net [lindex $pattern [expr {$c % [llength $pattern]}]]
        set cx [column_x $x $c]
        if {[dict exists $ties $net]} {
            n_column $site $x $rows $c [dict get $ties $net]
        } elseif {[dict exists $rails $net]} {
            n_column $site $x $rows $c [dict get $rails $net]
            mcon $cx [dict get $rails $net]
        } else {
            n_column $site $x $rows $c
        }
        dict lappend columns $net $cx
    }
    return $columns
}

# P in series through the stripes ks of a site, columns from..to, starting at column start and
# turning at each end. Returns the column where it ends.
proc p_snake {site x ks from to start} {
    set c $start
    set previous {}
    foreach k $ks {
        set y [stripe_y $site p $k]
        if {$previous ne ""} { li [column_x $x $c] $previous $y }
        set c [expr {$c == $from ? $to : $from}]
        set previous $y
    }
    return $c
}

# ---------------------------------------------------------------- taps

proc tap {kind x1 x2 y} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diffusion $x1 [expr {$y - 34}] $x2 [expr {$y + 34}]
    rect $contact [expr {$x1 + 24}] [expr {$y - 17}] [expr {$x2 - 24}] [expr {$y + 17}]
    rect locali [expr {$x1 + 8}] [expr {$y - 17}] [expr {$x2 - 8}] [expr {$y + 17}]
    rect mcon [expr {$x1 + 48}] [expr {$y - 17}] [expr {$x2 - 48}] [expr {$y + 17}]
}

# ---------------------------------------------------------------- ring stage

# Sites of the ring, y = 0 at the gate contacts of the pull-up and the pull-down bank. The
# feedback P and the feedback N share the upper row of contacts, on out. The n-well taps run
# between the two groups of P.
set n_rows [expr {(2 * $n_bank + $stage_lines - 1) / $stage_lines}]
set nf_rows [expr {($n_feedback + $stage_lines - 1) / $stage_lines}]
set pf_rows [expr {$p_feedback / $stage_lines}]
if {$pf_rows * $stage_lines != $p_feedback} { error "the feedback P does not fill its stripes" }

set tap_step 130        ;# centre of the outer stripe to the centre of the tap beyond it
set bottom_site {0 1}
set y_ntap [expr {[stripe_y $bottom_site p 1] + $tap_step}]
set top_site [list [expr {$y_ntap + $tap_step + 117 + ($pf_rows - 1) * $stripe_pitch}] -1]
set y_ptap_low [expr {[stripe_y $bottom_site n [expr {$n_rows - 1}]] - $tap_step}]
set y_ptap_ring [expr {[stripe_y $top_site n [expr {$nf_rows - 1}]] + $tap_step}]
set pu_lines $p_half
set stage_pitch [expr {$stage_lines * $pitch + $stage_gap}]

set y_out_rail [stripe_y $bottom_site n 0]
set y_nmid_rail [stripe_y $bottom_site n [expr {$n_rows / 2}]]
set y_vss_rail [stripe_y $bottom_site n [expr {$n_rows - 1}]]
set y_pf_vss [stripe_y $top_site p 0]
set y_nf [stripe_y $top_site n 0]

# metal3 tracks between stages, two of them over the P
set track_a $y_ntap
set track_b [expr {([stripe_y $bottom_site p 0] + [stripe_y $bottom_site p 1]) / 2}]
set tracks [dict create osc $track_a n3 $track_a n4 $track_a n1 $track_b n2 $track_b]

# x of the metal2 of each net between stages, where it meets its track
set pins {}
proc pin {net x} { lappend ::pins [list $net [expr {$::ox + $x}]] }

# The pull-up and the short bank stripe stand at the side of the stage that side names, where
# the pull-up's out and the out strap face the next stage. in_side is where in comes from.
proc ring_stage {in out side in_side} {
    global pu_lines n_bank n_feedback n_rows nf_rows pf_rows stage_lines bottom_site top_site tracks
    global y_ntap y_ptap_ring y_out_rail y_nmid_rail y_vss_rail y_pf_vss y_nf

    set last [expr {$stage_lines - 1}]
    set p0 [expr {$side eq "left" ? 0 : $stage_lines - $pu_lines}]
    set p1 [expr {$p0 + $pu_lines - 1}]
    set fold [expr {$side eq "left" ? $p0 : $p1 + 1}]
    set vin_column [expr {$side eq "left" ? $p1 + 1 : $p0}]

    # pull-down bank and pull-up on in
    set bank {}
    set left [expr {2 * $n_bank}]
    for {set k 0} {$k < $n_rows} {incr k} {
        set count [expr {min($stage_lines, $left)}]
        set first [expr {$side eq "left" ? 0 : $stage_lines - $count}]
        lappend bank [list $first [expr {$first + $count - 1}]]
        incr left -$count
    }
    set x_in [expr {$in_side eq "left" ? [line_x 0 0] : [line_x 0 $last]}]
    set y_in [gate_group $bottom_site 0 [list [list $p0 $p1] [list $p0 $p1]] $bank]
    set rails [dict create out $y_out_rail nmid $y_nmid_rail vss $y_vss_rail]
    set columns [n_bank $bottom_site 0 $bank {vss nmid out nmid} $rails]

    # feedback N and feedback P on out
    set feedback {}
    set left $n_feedback
    for {set k 0} {$k < $nf_rows} {incr k} {
        set count [expr {min($stage_lines, $left)}]
        lappend feedback [list 0 [expr {$count - 1}]]
        incr left -$count
    }
    set y_out [gate_group $top_site 0 [lrepeat $pf_rows [list 0 $last]] $feedback]
    set nf_columns [n_bank $top_site 0 $feedback {vin nmid} [dict create nmid $y_nf] \
        [dict create vin $y_ptap_ring]]

    # pull-up: vin next to the taps, pmid at the fold, out next to the contacts
    set y_far [stripe_y $bottom_site p 1]
    set y_near [stripe_y $bottom_site p 0]
    set out_x [column_x 0 $vin_column]
    set pmid_x [column_x 0 $fold]
    li $out_x $y_far $y_ntap
    li $pmid_x $y_near $y_far
    mcon $out_x $y_near

    # feedback P from pmid over the taps to vss next to the contacts
    set y_pf_far [stripe_y $top_site p [expr {$pf_rows - 1}]]
    li $pmid_x $y_far $y_pf_far
    set ks [lreverse [integers 0 [expr {$pf_rows - 1}]]]
    set vss_column [p_snake $top_site 0 $ks 0 $stage_lines $fold]
    mcon [column_x 0 $vss_column] $y_pf_vss

    # out strap from the upper contacts down to the bank, facing the next stage
    set x_out [expr {$side eq "left" ? [line_x 0 [expr {$last - 1}]] : [line_x 0 2]}]
    gate_via $x_out $y_out
    hrail $out_x $x_out $y_near
    via1 $x_out $y_near
    hrail [tcl::mathfunc::min $x_out {*}[dict get $columns out]] [tcl::mathfunc::max $x_out {*}[dict get $columns out]] $y_out_rail
    via1 $x_out $y_out_rail
    vstrap $x_out $y_out $y_out_rail
    via2 $x_out [dict get $tracks $out]
    pin $out $x_out

    # nmid from the feedback N down to the bank
    set x_nmid [line_x 0 [expr {$stage_lines / 2}]]
    foreach {y xs} [list $y_nf [dict get $nf_columns nmid] $y_nmid_rail [dict get $columns nmid]] {
        hrail [tcl::mathfunc::min $x_nmid {*}$xs] [tcl::mathfunc::max $x_nmid {*}$xs] $y
        via1 $x_nmid $y
    }
    vstrap $x_nmid $y_nf $y_nmid_rail

    # in from the lower contacts up to its track
    gate_via $x_in $y_in
    vstrap $x_in $y_in [dict get $tracks $in]
    via2 $x_in [dict get $tracks $in]
    pin $in $x_in

    return $pmid_x
}

# Dummy fingers at one end of the ring rows, all tied to vin: the S/D columns run to the taps
# and the gate strips to the outer column.
proc ring_dummy {side} {
    global dummy_fingers n_rows nf_rows pf_rows bottom_site top_site y_ntap y_ptap_low y_ptap_ring
    set d $dummy_fingers
    set last [expr {$d - 1}]
    set outer [expr {$side eq "left" ? 0 : $d}]
    set x_outer [column_x 0 $outer]

    set y [gate_group $bottom_site 0 [lrepeat 2 [list 0 $last]] [lrepeat $n_rows [list 0 $last]] $x_outer]
    n_bank $bottom_site 0 [lrepeat $n_rows [list 0 $last]] {vin} {} [dict create vin $y_ptap_low]
    li $x_outer $y [stripe_y $bottom_site n 0]
    foreach c [integers 0 $d] {
        li [column_x 0 $c] [stripe_y $bottom_site p 0] $y_ntap
    }

    set y [gate_group $top_site 0 [lrepeat $pf_rows [list 0 $last]] [lrepeat $nf_rows [list 0 $last]] $x_outer]
    n_bank $top_site 0 [lrepeat $nf_rows [list 0 $last]] {vin} {} [dict create vin $y_ptap_ring]
    li $x_outer $y [stripe_y $top_site n 0]
    foreach c [integers 0 $d] {
        li [column_x 0 $c] [stripe_y $top_site p 0] $y_ntap
    }
}

# ---------------------------------------------------------------- buffer stage

# The buffer's sites are the ring's, with four N stripes above the upper one.
set buffer_top_site $top_site
set buffer_top_rows 4
set y_ptap_buffer [expr {[stripe_y $buffer_top_site n [expr {$buffer_top_rows - 1}]] + $tap_step}]

proc spread {count rows} {
    set base [expr {$count / $rows}]
    set extra [expr {$count % $rows}]
    set lines {}
    for {set k 0} {$k < $rows} {incr k} { lappend lines [expr {$base + ($k < $extra)}] }
    return $lines
}

# One inverter: a P stack folded over the site's p_rows stripes, from vin next to the taps to out
# next to the contacts, and N columns alternating vss and out.
proc buffer_stage {site p_rows n_rows p_series n_fingers y_vss} {
    global y_ntap
    set per_row [expr {$p_series / $p_rows}]
    set n_lines [lmap count [spread $n_fingers $n_rows] {expr {$count - 1}}]
    set n_spans [lmap last $n_lines {list 0 $last}]
    gate_group $site 0 [lrepeat $p_rows [list 0 [expr {$per_row - 1}]]] $n_spans

    # pull-up
    li 0 [stripe_y $site p [expr {$p_rows - 1}]] $y_ntap
    set out_x [column_x 0 [p_snake $site 0 [lreverse [integers 0 [expr {$p_rows - 1}]]] 0 $per_row 0]]
    mcon $out_x [stripe_y $site p 0]

    # pull-down
    set columns [n_bank $site 0 $n_spans {vss out} [dict create vss $y_vss out [stripe_y $site n 0]]]
    set out_xs [concat $out_x [dict get $columns out]]
    set y_p [stripe_y $site p 0]
    set y_n [stripe_y $site n 0]
    rect metal1 [expr {$out_x - 26}] [expr {$y_p + ($y_p > $y_n ? 32 : -32)}] [expr {$out_x + 26}] $y_n
    hrail [tcl::mathfunc::min {*}$out_xs] [tcl::mathfunc::max {*}$out_xs] $y_n
}

# ---------------------------------------------------------------- assembly

load $top
drc off

# buffer stages from x = 0, each site from the left
set buffer_vss [stripe_y $buffer_top_site n [expr {$buffer_top_rows - 1}]]
set buffer_sites [dict create top [list $buffer_top_site $pf_rows $buffer_top_rows $buffer_vss] \
    bottom [list $bottom_site 2 $n_rows $y_vss_rail]]
# A stage of the lower site stands right-aligned under the upper stage that drives it, so that
# the driver's strap drops onto its gate strip.
foreach site_name {top bottom} {
    set x 0
    foreach {name in out p_series n_fingers site} $buffer_stages {
        if {$site ne $site_name} continue
        lassign [dict get $buffer_sites $site] geometry p_rows rows y_vss
        set lines [expr {max($p_series / $p_rows, ($n_fingers + $rows - 1) / $rows)}]
        foreach {driver - driven - - -} $buffer_stages {
            if {$driven eq $in && [info exists stage_x($driver)]} {
                set x [expr {max($x, $stage_x($driver) + ($stage_lines_of($driver) - $lines) * $pitch)}]
            }
        }
        set ox $x
        buffer_stage $geometry $p_rows $rows $p_series $n_fingers $y_vss
        set stage_x($name) $x
        set stage_lines_of($name) $lines
        set x [expr {$x + $lines * $pitch + $stage_gap}]
    }
    set buffer_end($site_name) [expr {$x - $stage_gap}]
}
set ox 0
set buffer_right [expr {max($buffer_end(top), $buffer_end(bottom))}]

# Wiring inside the buffer. a1 reaches the gate strip of a2 beside it in metal1 from its P, a2
# and b1 drop to the finals below them, and osc comes in at the right-hand end of the upper gate
# strip.
set y_top_out [stripe_y $buffer_top_site n 0]
set y_top_gate [lindex $buffer_top_site 0]
set x_a1_to_a2 [line_x $stage_x(a2) [expr {$stage_lines_of(a2) - 1}]]
hrail $x_a1_to_a2 $stage_x(a1) $y_top_gate
mcon $x_a1_to_a2 $y_top_gate
foreach from {a2 b1} {
    set x [column_x $stage_x($from) 2]
    via1 $x $y_top_out
    vstrap $x $y_top_out 0
    gate_via $x 0
}
set x_osc [line_x $stage_x(b1) [expr {$stage_lines_of(b1) - 1}]]
rect locali [line_x $stage_x(a1) 0] [expr {$y_top_gate - 17}] $x_osc [expr {$y_top_gate + 17}]
gate_via $x_osc $y_top_gate
vstrap $x_osc $y_top_gate [dict get $tracks osc]
via2 $x_osc [dict get $tracks osc]
lappend pins [list osc $x_osc]

# ring: x = 0 at the first stage, past the buffer, its dummies and the well spacing
set ring_x [expr {$buffer_right + 300 + $dummy_fingers * $pitch + $stage_gap}]
set pmid_xs {}
foreach k $stage_order {
    set position [lsearch $stage_order $k]
    set ox [expr {$ring_x + $position * $stage_pitch}]
    set in [expr {$k == 1 ? "osc" : "n[expr {$k - 1}]"}]
    set out [expr {$k == 5 ? "osc" : "n$k"}]
    set next [lsearch $stage_order [expr {$k % 5 + 1}]]
    set previous [lsearch $stage_order [expr {($k + 3) % 5 + 1}]]
    set side [expr {$next > $position ? "left" : "right"}]
    set in_side [expr {$previous < $position || $position == 0 ? "left" : "right"}]
    lappend pmid_xs [expr {$ox + [ring_stage $in $out $side $in_side]}]
}
set ox [expr {$ring_x - $dummy_fingers * $pitch - $stage_gap}]
ring_dummy left
set ox [expr {$ring_x + 5 * $stage_pitch}]
ring_dummy right
set ox 0

set d $dummy_fingers
set ring_left [expr {$ring_x - $d * $pitch - $stage_gap - 29}]
set ring_right [expr {$ring_x + 5 * $stage_pitch + $d * $pitch + 29}]

# end straps: from the outside in, vss and vin spines
set x_vss_left -380
set x_vin_left -260
set x_vin_right [expr {$ring_right + 230}]
set x_vss_right [expr {$x_vin_right + 120}]
set x_min [expr {$x_vss_left - 100}]
set x_max [expr {$x_vss_right + 100}]

# supply rails, each from x1 to x2 and to the spines of its net that it reaches
proc supply_rail {net x1 x2 y} {
    hrail $x1 $x2 $y
    foreach x [list [set ::x_${net}_left] [set ::x_${net}_right]] {
        if {$x >= $x1 && $x <= $x2} { via1 $x $y }
    }
}

# taps: n-well taps along the whole row, broken where pmid crosses them
set x1 [expr {$x_min + 40}]
foreach x [concat [lsort -integer $pmid_xs] [expr {$x_max + 20}]] {
    if {$x - 60 - $x1 > 200} { tap n $x1 [expr {$x - 60}] $y_ntap }
    set x1 [expr {$x + 60}]
}
tap p [expr {$x_min + 40}] [expr {$x_max - 40}] $y_ptap_low
tap p [expr {$ring_left - 40}] [expr {$x_max - 40}] $y_ptap_ring
tap p [expr {$x_min + 40}] [expr {$buffer_right + 29}] $y_ptap_buffer

supply_rail vin $x_min $x_max $y_ntap
supply_rail vin $x_min $x_max $y_ptap_low
supply_rail vin [expr {$ring_left - 40}] $x_max $y_ptap_ring
supply_rail vin $x_min [expr {$buffer_right + 29}] $y_ptap_buffer
supply_rail vss $x_min $x_max $y_vss_rail
supply_rail vss [expr {$ring_left - 40}] $x_max $y_pf_vss
supply_rail vss $x_min [expr {$buffer_right + 29}] $buffer_vss

# spines
vstrap $x_vss_left $y_vss_rail $buffer_vss
vstrap $x_vin_left $y_ptap_low $y_ptap_buffer
vstrap $x_vin_right $y_ptap_low $y_ptap_ring
vstrap $x_vss_right $y_vss_rail $y_pf_vss

# tracks between the pins of each net
foreach net [dict keys $tracks] {
    set xs [lmap p $pins {if {[lindex $p 0] ne $net} continue; lindex $p 1}]
    htrack [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [dict get $tracks $net]
}

# Wells. The P of the ring and of the buffer share one n-well, whose ends reach into the deep
# n-well's ring. The deep n-well lies under everything, at vin through the
# n-wells; its ring of n-well reaches 0.4 um outside it and 1.03 um inside, and every N sits in
# a p-well hole tied to vin by its own taps.
set y_low [expr {$y_ptap_low - 134}]
set y_high [expr {max($y_ptap_buffer, $y_ptap_ring) + 134}]
rect dnwell [expr {$x_min - 206}] [expr {$y_low - 206}] [expr {$x_max + 206}] [expr {$y_high + 206}]
rect nwell [expr {$x_min - 286}] [expr {$y_low - 286}] [expr {$x_max + 286}] [expr {$y_high + 286}]
rect pwell $x_min $y_low $x_max $y_high
rect nwell $x_min [expr {[stripe_y $bottom_site p 0] - 104}] $x_max [expr {[stripe_y $top_site p 0] + 104}]

# ports, labelled on metal
proc port_label {net layer x y index} {
    box values [expr {$x - 10}]i [expr {$y - 10}]i [expr {$x + 10}]i [expr {$y + 10}]i
    label $net c $layer
    port make $index
}
port_label vin metal1 [expr {$x_min + 200}] $y_ntap 1
port_label osc metal2 $x_osc [expr {([dict get $tracks osc] + $y_top_gate) / 2}] 2
port_label clk metal1 [column_x $stage_x(a3) 1] $y_out_rail 3
port_label clkb metal1 [column_x $stage_x(b2) 1] $y_out_rail 4
port_label vss metal1 [expr {$x_min + 200}] $y_vss_rail 5

# views
select top cell
puts "ring_core: [expr {([lindex [box values] 2] - [lindex [box values] 0]) / 200.0}] x \
[expr {([lindex [box values] 3] - [lindex [box values] 1]) / 200.0}] um"
file mkdir $build
set here [pwd]
cd $build
writeall force [concat $top [lmap key [array names cells] {set cells($key)}]]
gds write $top.gds
cd $here
quit -noprompt
