#-----------------------------------------------------------------------------
# ota1.tcl -- Magic layout generator for wuchop's ota1 (pfet-input first stage)
#
# Sourced by a Magic batch script that wuchop writes (lib/wuchop/layout.tcl):
#     source params.tcl        ;# array P: device sizes in microns, from the config
#     source mag/ota1.tcl
#     ota1::build P            ;# draws cell ota1 in the current Magic session
#     ota1::marks FILE         ;# boxes that fault planting and checks refer to
#
# Every device is drawn (no kit generator, no kit cell): a device is an "island" of
# one diffusion with fingers sharing source/drain strips. Islands sit in rows:
#     top     C3  channel: ibias
#             bias row (MB, MT) in nwell, n-tap ring
#             C2  channel: bias-row terminals (down) and pair gates (up); the tracks
#                 of inp and inn side by side between two vdd tracks (floor: balance)
#             pair row (dummies | M1/M2 common-centroid | dummies), n-tap guard ring
#             C1  channel: pair source/drains (down) and load gates (up)
#             load row (M3, M4) in p-substrate, p-tap ring
#     bottom  C0  channel: load source/drains
# A channel holds horizontal metal2 tracks, one a net; every terminal reaches its track
# by a vertical metal1 strap and a via1. A net that has tracks in several channels
# gets one vertical metal3 column, to the right of the rows, with a via2 at each track.
# Coordinates are microns; all values are snapped to the 5 nm grid.
#-----------------------------------------------------------------------------

namespace eval ota1 {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # Design rules used by this generator (microns). Magic style values, sky130A.
    variable rules [dict create]
    dict set rules grid         0.005  ;# manufacturing grid
    dict set rules cont         0.17   ;# licon / mcon size (licon.1, mcon.1)
    dict set rules cont_sp      0.17   ;# licon spacing (licon.2): contact pitch is cont + cont_sp
    dict set rules diff_cont    0.06   ;# diffusion surrounds licon (licon.5c)
    dict set rules cont_gate    0.055  ;# licon to gate poly spacing (licon.11)
    dict set rules diff_ext     0.29   ;# diffusion beyond gate, butting-safe (diff/tap.4, poly.7)
    dict set rules gate_ext     0.13   ;# poly endcap beyond diffusion (poly.8)
    dict set rules poly_sp      0.21   ;# poly spacing (poly.2)
    dict set rules poly_min_w   0.15   ;# poly minimum width (poly.1a)
    dict set rules poly_diff    0.075  ;# poly to diffusion spacing (poly.4)
    dict set rules poly_cont    0.05   ;# poly surrounds poly contact (licon.8)
    dict set rules poly_cont_d  0.08   ;# ... in one direction (licon.8a)
    dict set rules pc_diff      0.19   ;# poly contact to diffusion spacing (licon.14)
    dict set rules pad_gap      0.20   ;# diffusion edge to gate pad (>= pc_diff - poly_cont_d)
    dict set rules li_cont      0.08   ;# li surrounds licon, one direction (li.5)
    dict set rules li_sp        0.17   ;# li spacing (li.3)
    dict set rules m1_w         0.32   ;# metal1 strap width (>= via1 0.26 + 2*0.03)
    dict set rules m1_sp        0.14   ;# metal1 spacing (met1.2)
    dict set rules m1_min_w     0.14   ;# metal1 minimum width (met1.1)
    dict set rules m1_area      0.083  ;# metal1 minimum area, um2 (met1.6)
    dict set rules m1_mcon      0.06   ;# metal1 surrounds mcon, one direction (met1.5)
    dict set rules via1         0.26   ;# via1 as Magic draws it (via.1a + 2*via.4a)
    dict set rules track_h      0.40   ;# metal2 track height (via1 0.26, via2 0.28 + surround)
    dict set rules track_sp     0.30   ;# metal2 track spacing (met2.2 is 0.14; kept wide)
    dict set rules via2         0.28   ;# via2 as Magic draws it (via2.1a + 2*via2.4)
    dict set rules m3_w         0.40   ;# metal3 column width (>= via2 + 2*0.025)
    dict set rules m3_sp        0.40   ;# metal3 column spacing (met3.2 is 0.30)
    dict set rules island_sp    0.40   ;# diffusion to diffusion between islands (diff/tap.3 0.27)
    dict set rules tap_band     0.41   ;# tap ring band width (licon 0.17 + 2*0.12)
    dict set rules tap_clear    0.40   ;# tap ring to device diffusion/poly (diff/tap.3, licon.14)
    dict set rules well_tap     0.18   ;# nwell surrounds n-tap / pdiff (nwell.5a, diff/tap.8)
    dict set rules chan_margin  0.40   ;# tap ring to first metal2 track
    dict set rules col_margin   0.60   ;# rows' right edge to the first metal3 column

    # Outputs of build: per channel the tracks, per net its columns, and named boxes.
    variable tracks      ;# tracks(chan,net) -> {x1 y1 x2 y2}
    variable marks       ;# dict name -> box
    variable dry 0       ;# 1: compute geometry only, paint nothing

    # Floor plan: rows and channels bottom up; where each row's terminals go; the tap
    # ring of each row, its net and the direction of its strap.
    variable floor {
        stack   {C0 load C1 pair C2 bias C3}
        chans   {C0 C1 C2 C3}
        below   {load C0 pair C1 bias C2}
        above   {load C1 pair C2 bias C3}
        ringnet {load vss pair vdd bias vdd}
        ringdir {load down pair up bias down}
        balance {inp inn}
        shield  vdd
    }
    # balance, shield: the input pair's gate tracks (balance) must see the same surroundings,
    # so that C(inp) = C(inn) in the extraction: in their channel they sit side by side between
    # two tracks of the shield net (the pair's guard-ring net), "S inp inn S": each input has
    # one shield track and the other input as its neighbours, the same track length, and gate
    # straps of the same length (each runs under the other input's track; see route). An extra shield track is named "vdd:s<k>"; it
    # is tied to its net by a via1 wherever a strap of that net crosses it (the ring's strap).
}

#--------------------------------------------------------------------------
# Small helpers: rule lookup, grid, boxes.
#--------------------------------------------------------------------------
proc ota1::r {name} {
    variable rules
    return [dict get $rules $name]
}

# snap V -- V rounded to the manufacturing grid.
proc ota1::snap {v} {
    set g [r grid]
    return [format %.3f [expr {round($v / $g) * $g}]]
}

# bx X1 Y1 X2 Y2 -- a snapped, normalised box.
proc ota1::bx {x1 y1 x2 y2} {
    return [list [snap [min $x1 $x2]] [snap [min $y1 $y2]] [snap [max $x1 $x2]] [snap [max $y1 $y2]]]
}

# centred XC YC W H -- the box of size W x H centred at XC YC.
proc ota1::centred {xc yc w h} {
    return [bx [- $xc [/ $w 2.0]] [- $yc [/ $h 2.0]] [+ $xc [/ $w 2.0]] [+ $yc [/ $h 2.0]]]
}

# grow B D -- box B grown by D on every side.
proc ota1::grow {b d} {
    lassign $b x1 y1 x2 y2
    return [bx [- $x1 $d] [- $y1 $d] [+ $x2 $d] [+ $y2 $d]]
}

# union A B -- the bounding box of boxes A and B ({} is empty).
proc ota1::union {a b} {
    if {$a eq ""} { return $b }
    if {$b eq ""} { return $a }
    lassign $a a1 a2 a3 a4
    lassign $b b1 b2 b3 b4
    return [bx [min $a1 $b1] [min $a2 $b2] [max $a3 $b3] [max $a4 $b4]]
}

# paint LAYER B -- paint LAYER over box B.
proc ota1::paint {layer b} {
    variable dry
    if {$dry} return
    lassign $b x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    magic::paint $layer
}

# mark NAME B -- remember box B under NAME (written by ota1::marks).
proc ota1::mark {name b} {
    variable marks
    variable dry
    if {$dry} return
    dict lappend marks $name $b
}

#--------------------------------------------------------------------------
# Devices.
#--------------------------------------------------------------------------

# pitch_of L -- {sdw padw}: source/drain strip width and gate-pad width for length L,
# the smallest that keep contacts, pads and straps of neighbouring fingers legal.
proc ota1::pitch_of {l} {
    set padw [max $l [+ [r cont] [* 2 [r poly_cont]]]]
    set sdw [max [r diff_ext] [+ [r cont] [* 2 [r cont_gate]]] \
                 [- [+ $padw [r poly_sp]] $l] \
                 [- [+ [r m1_w] [r m1_sp]] $l] \
                 [- [+ [r cont] [r li_sp]] $l]]
    return [list [snap $sdw] [snap $padw]]
}

# island KIND X Y W L DNETS GNETS -- one diffusion at lower-left X Y, height W, with
# [llength GNETS] gates of length L; DNETS names the source/drain strips left to right
# (one more than the gates). Draws diffusion, gates, pads, contacts, li and mcon.
# Returns a dict: box (diffusion, endcaps and pads), width, terms {net x ytop dir ...}
# where a "down" terminal is a source/drain strip and an "up" one a gate pad.
proc ota1::island {kind x y w l dnets gnets} {
    set n [llength $gnets]
    if {[llength $dnets] != $n + 1} { error "island: [llength $dnets] strips for $n gates" }
    if {$w < [+ [r cont] [* 2 [r diff_cont]]]} { error "island: width $w below contact size" }
    lassign [pitch_of $l] sdw padw
    set p [+ $l $sdw]
    set dtype [expr {$kind eq "pfet" ? "pdiff" : "ndiff"}]
    set ctype [expr {$kind eq "pfet" ? "pdc" : "ndc"}]
    set width [+ [* $n $l] [* [+ $n 1] $sdw]]
    set ytop [+ $y $w]
    paint $dtype [bx $x $y [+ $x $width] $ytop]
    set terms {}
    set box [bx $x [- $y [r gate_ext]] [+ $x $width] $ytop]
    # gates: poly stripe, pad above the diffusion, poly contact, li, mcon
    set pady [+ $ytop [r pad_gap]]
    set padh [+ [r cont] [* 2 [r poly_cont_d]]]
    for {set i 0} {$i < $n} {incr i} {
        set gx [+ $x $sdw [* $i $p]]
        set gc [+ $gx [/ $l 2.0]]
        paint poly [bx $gx [- $y [r gate_ext]] [+ $gx $l] [+ $pady $padh]]
        # the first gate's endcap below the diffusion: real poly for the DRC probes (faults)
        if {$i == 0} { mark gate0_endcap [bx $gx [- $y [r gate_ext]] [+ $gx $l] $y] }
        set pad [bx [- $gc [/ $padw 2.0]] $pady [+ $gc [/ $padw 2.0]] [+ $pady $padh]]
        paint poly $pad
        set cy [+ $pady [/ $padh 2.0]]
        paint pc [centred $gc $cy [r cont] [r cont]]
        paint li [centred $gc $cy [r cont] [+ [r cont] [* 2 [r li_cont]]]]
        paint mcon [centred $gc $cy [r cont] [r cont]]
        set box [union $box $pad]
        lappend terms [lindex $gnets $i] $gc [- $cy [/ [r cont] 2.0] [r m1_mcon]] up
    }
    # source/drain strips: licon column, li strip, mcon column
    for {set j 0} {$j <= $n} {incr j} {
        set sc [+ $x [/ $sdw 2.0] [* $j $p]]
        set c [bx [- $sc [/ [r cont] 2.0]] [+ $y [r diff_cont]] [+ $sc [/ [r cont] 2.0]] [- $ytop [r diff_cont]]]
        paint $ctype $c
        paint li [bx [lindex $c 0] [- [lindex $c 1] [r li_cont]] [lindex $c 2] [+ [lindex $c 3] [r li_cont]]]
        paint mcon $c
        lappend terms [lindex $dnets $j] $sc [+ [lindex $c 3] [r m1_mcon]] down
    }
    return [dict create box $box width $width terms $terms]
}

# fingers S D G NF -- strip and gate nets of an NF-finger device: S D S D ... .
proc ota1::fingers {s d g nf} {
    set dn [list $s]
    for {set i 0} {$i < $nf} {incr i} { lappend dn [expr {$i % 2 ? $s : $d}] }
    return [list $dn [lrepeat $nf $g]]
}

# centroid_order NF -- the pair's gate sequence, A for M1, B for M2, NF fingers each.
# Drains are shared by finger pairs (A A, B B), so the slots of two fingers follow
# A B B A A B B A ...: common-centroid when NF is a multiple of 4, interdigitated otherwise.
proc ota1::centroid_order {nf} {
    set slots {}
    set pat {A B B A}
    for {set k 0} {$k < $nf} {incr k} { lappend slots [lindex $pat [expr {$k % 4}]] }
    set seq {}
    foreach s $slots { lappend seq $s $s }
    return $seq
}

# pair_nets NF -- strip and gate nets of the input pair row: tail xl tail out tail ...
proc ota1::pair_nets {nf} {
    set gate {A inp B inn}
    set drain {A xl B out}
    set seq [centroid_order $nf]
    set dn {tail}; set gn {}
    for {set i 0} {$i < [llength $seq]} {incr i} {
        set s [lindex $seq $i]
        lappend gn [dict get $gate $s]
        lappend dn [expr {$i % 2 ? "tail" : [dict get $drain $s]}]
    }
    return [list $dn $gn]
}

# row X Y SPECS -- islands left to right from X, diffusions bottom-aligned at Y.
# SPECS is a list of {kind w l dnets gnets}. Returns {box terms}.
proc ota1::row {x y specs} {
    set box {}; set terms {}
    foreach s $specs {
        lassign $s kind w l dn gn
        set isl [island $kind $x $y $w $l $dn $gn]
        set box [union $box [dict get $isl box]]
        lappend terms {*}[dict get $isl terms]
        set x [+ $x [dict get $isl width] [r island_sp]]
    }
    return [list $box $terms]
}

# ring KIND INNER -- a tap ring (n-tap "ntap" or p-tap "ptap") whose inner edge is the
# box INNER; diffusion, a contact loop and li. Returns the outer box.
proc ota1::ring {kind inner} {
    set t [r tap_band]
    set outer [grow $inner $t]
    lassign $inner i1 i2 i3 i4
    lassign $outer o1 o2 o3 o4
    set d [expr {$kind eq "ntap" ? "nsd" : "psd"}]
    set c [expr {$kind eq "ntap" ? "nsc" : "psc"}]
    set bands [list [bx $o1 $o2 $o3 $i2] [bx $o1 $i4 $o3 $o4] [bx $o1 $i2 $i1 $i4] [bx $i3 $i2 $o3 $i4]]
    foreach b $bands { paint $d $b; paint li $b }
    set h [/ $t 2.0]
    set k [- $h [/ [r cont] 2.0]]
    foreach b $bands {
        lassign $b x1 y1 x2 y2
        if {$x2 - $x1 > $y2 - $y1} {
            paint $c [bx [+ $x1 $k] [+ $y1 $k] [- $x2 $k] [- $y2 $k]]
        } else {
            paint $c [bx [+ $x1 $k] [- $y1 $h] [- $x2 $k] [+ $y2 $h]]
        }
    }
    return $outer
}

# ring_tap RING CORNER DIR NET -- a terminal on the ring's corner (ll ul lr ur): an mcon
# on the ring li, reaching its channel in direction DIR (up/down).
proc ota1::ring_tap {outer corner dir net} {
    lassign $outer o1 o2 o3 o4
    set h [/ [r tap_band] 2.0]
    set xc [expr {[string index $corner 1] eq "l" ? $o1 + $h : $o3 - $h}]
    set yc [expr {[string index $corner 0] eq "l" ? $o2 + $h : $o4 - $h}]
    paint mcon [centred $xc $yc [r cont] [r cont]]
    set ye [expr {$dir eq "up" ? $yc - [r cont] / 2.0 - [r m1_mcon] : $yc + [r cont] / 2.0 + [r m1_mcon]}]
    return [list $net $xc $ye $dir]
}

#--------------------------------------------------------------------------
# Channels and routing.
#--------------------------------------------------------------------------

# order_tracks ABOVE BELOW -- the channel's nets top to bottom: nets of the row above
# first, the one net both rows share at the boundary, nets of the row below last.
proc ota1::order_tracks {chan above below} {
    set shared {}
    foreach n $above { if {$n in $below && $n ni $shared} { lappend shared $n } }
    if {[llength $shared] > 1} {
        error "channel $chan: rows above and below share nets $shared; only one can sit on the boundary"
    }
    set top {}; set bot {}
    foreach n $above { if {$n ni $shared && $n ni $top} { lappend top $n } }
    foreach n $below { if {$n ni $shared && $n ni $bot} { lappend bot $n } }
    return [concat $top $shared $bot]
}

# uniq_nets NETS -- NETS without repeats, in first-seen order.
proc ota1::uniq_nets {nets} {
    set ns {}
    foreach n $nets { if {$n ni $ns} { lappend ns $n } }
    return $ns
}

# base_net KEY -- the net of a track key ("vdd:s1" -> vdd).
proc ota1::base_net {key} {
    return [lindex [split $key :] 0]
}

# balance_tracks CHAN ORDER PAIR SHIELD -- ORDER (a channel's track keys, top to bottom) with
# the nets of PAIR moved to the bottom, side by side, between two tracks of SHIELD: the first
# is the shield net's own track if it is the last of the others, else a shield track "S:s1";
# the last is a shield track. ORDER is returned unchanged if it lacks a net of PAIR.
proc ota1::balance_tracks {chan order pair shield} {
    foreach n $pair { if {$n ni $order} { return $order } }
    set rest {}
    foreach n $order { if {$n ni $pair} { lappend rest $n } }
    set k 0
    if {[lindex $rest end] ne $shield} { lappend rest $shield:s[incr k] }
    return [concat $rest $pair [list $shield:s[incr k]]]
}

# groups XS PITCH -- sorted positions XS split into runs whose neighbours are closer than PITCH.
proc ota1::groups {xs pitch} {
    set out {}; set cur {}
    foreach x $xs {
        if {[llength $cur] && $x - [lindex $cur end] >= $pitch - 1e-9} { lappend out $cur; set cur {} }
        lappend cur $x
    }
    if {[llength $cur]} { lappend out $cur }
    return $out
}

# channel_height NETS -- height of a channel holding tracks for NETS.
proc ota1::channel_height {nets} {
    set k [llength $nets]
    return [expr {$k * [r track_h] + ($k - 1) * [r track_sp]}]
}

#--------------------------------------------------------------------------
# The cell.
#--------------------------------------------------------------------------

# sizes ARR -- the checked sizes of global array ARR as a dict (pair.w ... pair.dummies).
proc ota1::sizes {arrname} {
    upvar #0 $arrname P
    set s [dict create]
    foreach d {pair load tail bias} {
        foreach k {w l nf} {
            set key $d.$k
            if {![info exists P($key)]} { error "ota1 parameters: missing P($key)" }
            set v $P($key)
            set ok [expr {$k eq "nf" ? [string is integer -strict $v] : [string is double -strict $v]}]
            if {!$ok || $v <= 0} {
                error "ota1 parameters: P($key) = '$v', expected a positive [expr {$k eq "nf" ? "integer" : "number (um)"}]"
            }
            dict set s $key $v
        }
    }
    set nd [expr {[info exists P(pair.dummies)] ? $P(pair.dummies) : 0}]
    if {![string is integer -strict $nd] || $nd < 0} {
        error "ota1 parameters: P(pair.dummies) = '$nd', expected an integer >= 0"
    }
    dict set s pair.dummies $nd
    # the dummies' finger size: the pair's unless given (planted faults change the pair alone)
    foreach k {w l} {
        set v [expr {[info exists P(dummy.$k)] ? $P(dummy.$k) : [dict get $s pair.$k]}]
        if {![string is double -strict $v] || $v <= 0} {
            error "ota1 parameters: P(dummy.$k) = '$v', expected a positive number (um)"
        }
        dict set s dummy.$k $v
    }
    # swap.inputs 1 puts the inp label and port on the inn track and back (planted fault only)
    set sw [expr {[info exists P(swap.inputs)] ? $P(swap.inputs) : 0}]
    if {![string is boolean -strict $sw]} { error "ota1 parameters: P(swap.inputs) = '$sw', expected 0 or 1" }
    dict set s swap.inputs $sw
    if {[dict get $s pair.nf] % 2} {
        error "ota1 parameters: P(pair.nf) = [dict get $s pair.nf], expected an even number"
    }
    return $s
}

# row_specs S -- dict row -> island specs {kind w l strip-nets gate-nets} for sizes S.
proc ota1::row_specs {s} {
    dict with s {}
    set dum [list pfet ${dummy.w} ${dummy.l} [lrepeat [+ ${pair.dummies} 1] vdd] [lrepeat ${pair.dummies} vdd]]
    set pair {}
    if {${pair.dummies}} { lappend pair $dum }
    lappend pair [list pfet ${pair.w} ${pair.l} {*}[pair_nets ${pair.nf}]]
    if {${pair.dummies}} { lappend pair $dum }
    set bias [list [list pfet ${bias.w} ${bias.l} {*}[fingers vdd ibias ibias ${bias.nf}]] \
                   [list pfet ${tail.w} ${tail.l} {*}[fingers vdd tail ibias ${tail.nf}]]]
    set load [list [list nfet ${load.w} ${load.l} {*}[fingers vss xl xl ${load.nf}]] \
                   [list nfet ${load.w} ${load.l} {*}[fingers vss out xl ${load.nf}]]]
    return [dict create load $load pair $pair bias $bias]
}

# plan SPECS -- a dry run of each row (nothing painted): dict with, per row, its device
# box and nets by direction (info), and per channel its nets top to bottom (cnets).
proc ota1::plan {specs} {
    variable dry
    variable floor
    set dry 1
    set info [dict create]
    dict for {name sp} $specs {
        lassign [row 0 0 $sp] b terms
        set up {}; set dn {}
        foreach {n x y d} $terms { if {$d eq "up"} { lappend up $n } else { lappend dn $n } }
        # the ring's own strap joins its channel too
        if {[dict get $floor ringdir $name] eq "up"} { lappend up [dict get $floor ringnet $name] } \
        else { lappend dn [dict get $floor ringnet $name] }
        dict set info $name [dict create box $b up [uniq_nets $up] down [uniq_nets $dn]]
    }
    set dry 0
    set fromabove [dict create]; set frombelow [dict create]
    foreach c [dict get $floor chans] { dict set fromabove $c {}; dict set frombelow $c {} }
    dict for {name i} $info {
        dict lappend fromabove [dict get $floor below $name] {*}[dict get $i down]
        dict lappend frombelow [dict get $floor above $name] {*}[dict get $i up]
    }
    set cnets [dict create]
    foreach c [dict get $floor chans] {
        set order [order_tracks $c [dict get $fromabove $c] [dict get $frombelow $c]]
        dict set cnets $c [balance_tracks $c $order [dict get $floor balance] [dict get $floor shield]]
    }
    return [dict create info $info cnets $cnets]
}

# place PLAN -- vertical placement, bottom up: dict with ytrack (chan -> net -> {y1 y2})
# and rowy (row -> y of its diffusion bottoms).
proc ota1::place {plan} {
    variable floor
    set off [+ [r tap_band] [r tap_clear]]
    set y 0.0
    set ytrack [dict create]; set rowy [dict create]
    foreach step [dict get $floor stack] {
        if {[string match C* $step]} {
            set yt [+ $y [channel_height [dict get $plan cnets $step]]]
            set k 0
            foreach n [dict get $plan cnets $step] {
                set top [- $yt [* $k [+ [r track_h] [r track_sp]]]]
                dict set ytrack $step $n [list [- $top [r track_h]] $top]
                incr k
            }
            set y [+ $yt [r chan_margin]]
        } else {
            lassign [dict get $plan info $step box] b1 b2 b3 b4
            set ydev [+ $y $off [- $b2]]
            dict set rowy $step $ydev
            set y [+ $ydev $b4 $off [r chan_margin]]
        }
    }
    return [dict create ytrack $ytrack rowy $rowy]
}

# draw_rows SPECS ROWY -- paint the rows, their tap rings and the nwell. Returns a dict:
# cterms (chan -> {net x yend dir ...}), rings (row -> {inner outer}), right (x).
proc ota1::draw_rows {specs rowy} {
    variable floor
    set x0 [+ [r tap_band] [r tap_clear]]
    set cterms [dict create]; set rings [dict create]; set right 0.0
    dict for {name sp} $specs {
        lassign [row $x0 [dict get $rowy $name] $sp] b terms
        set inner [grow $b [r tap_clear]]
        set outer [ring [expr {$name eq "load" ? "ptap" : "ntap"}] $inner]
        dict set rings $name [list $inner $outer]
        set right [max $right [lindex $outer 2]]
        set dir [dict get $floor ringdir $name]
        set tap [ring_tap $outer [expr {$dir eq "up" ? "ul" : "ll"}] $dir [dict get $floor ringnet $name]]
        lappend terms {*}$tap
        # the metal1 over the ring's tap contact, where its strap starts (faults place probes
        # beside it and move the pair ring's strap)
        lassign $tap - xc ye
        set hm [+ [r cont] [* 2 [r m1_mcon]]]
        mark ${name}_ring_tap [bx [- $xc [/ [r m1_w] 2.0]] $ye [+ $xc [/ [r m1_w] 2.0]] [expr {$dir eq "up" ? $ye + $hm : $ye - $hm}]]
        foreach {n x ye d} $terms {
            dict lappend cterms [dict get $floor [expr {$d eq "up" ? "above" : "below"}] $name] $n $x $ye $d
        }
    }
    lassign [dict get $rings pair] pi po
    mark pair_ring_outer $po
    mark pair_ring_inner $pi
    paint nwell [grow [union $po [lindex [dict get $rings bias] 1]] [r well_tap]]
    return [dict create cterms $cterms rings $rings right $right]
}

# columns CNETS RIGHT -- dict net -> x of a metal3 column, for every net with tracks in more
# than one channel; columns stand right of RIGHT.
proc ota1::columns {cnets right} {
    set cols [dict create]
    set xc [+ $right [r col_margin] [/ [r m3_w] 2.0]]
    dict for {c nets} $cnets {
        foreach n $nets {
            if {[dict exists $cols $n] || [base_net $n] ne $n} continue
            set k 0
            dict for {c2 n2} $cnets { if {$n in $n2} { incr k } }
            if {$k > 1} { dict set cols $n $xc; set xc [+ $xc [r m3_w] [r m3_sp]] }
        }
    }
    return $cols
}

# route CNETS YTRACK CTERMS COLS RIGHT -- straps (metal1), vias, tracks (metal2) and
# columns (metal3). Fills tracks(chan,net).
proc ota1::route {cnets ytrack cterms cols right} {
    variable tracks
    variable floor
    set bal [dict get $floor balance]
    dict for {c nets} $cnets {
        set xs [dict create]
        # the balanced nets' straps all end at the far edge of the farthest balanced track
        # (passing under the other's track without a via): equal strap length and crossings
        set bt1 {}; set bt2 {}
        foreach n $bal {
            if {$n ni $nets} continue
            lassign [dict get $ytrack $c $n] t1 t2
            lappend bt1 $t1; lappend bt2 $t2
        }
        if {[dict exists $cterms $c]} {
            foreach {n x ye d} [dict get $cterms $c] {
                lassign [dict get $ytrack $c $n] t1 t2
                set yend [expr {$d eq "up" ? $t2 : $t1}]
                if {$n in $bal && [llength $bt1] == [llength $bal]} {
                    set yend [expr {$d eq "up" ? [max {*}$bt2] : [min {*}$bt1]}]
                }
                paint m1 [bx [- $x [/ [r m1_w] 2.0]] $ye [+ $x [/ [r m1_w] 2.0]] $yend]
                dict lappend xs $n $x
            }
        }
        # straps of one net closer than metal1 spacing (from the rows above and below, or
        # neighbouring fingers) share one metal1 bridge and one via1 run
        dict for {n xl} $xs {
            lassign [dict get $ytrack $c $n] t1 t2
            set yc [/ [+ $t1 $t2] 2.0]
            foreach g [groups [lsort -real -unique $xl] [+ [r m1_w] [r m1_sp]]] {
                set a [lindex $g 0]; set b [lindex $g end]
                if {$b > $a} { paint m1 [bx [- $a [/ [r m1_w] 2.0]] $t1 [+ $b [/ [r m1_w] 2.0]] $t2] }
                paint via1 [bx [- $a [/ [r via1] 2.0]] [- $yc [/ [r via1] 2.0]] [+ $b [/ [r via1] 2.0]] [+ $yc [/ [r via1] 2.0]]]
            }
        }
        # shield tracks: a via1 wherever a strap of their net crosses them
        foreach n $nets {
            if {[base_net $n] eq $n || ![dict exists $cterms $c]} continue
            lassign [dict get $ytrack $c $n] t1 t2
            set yc [/ [+ $t1 $t2] 2.0]
            foreach {tn x ye d} [dict get $cterms $c] {
                if {$tn ne [base_net $n]} continue
                lassign [dict get $ytrack $c $tn] m1 m2
                set yend [expr {$d eq "up" ? $m2 : $m1}]
                if {[min $ye $yend] <= $t1 && [max $ye $yend] >= $t2} {
                    paint via1 [centred $x $yc [r via1] [r via1]]
                    dict lappend xs $n $x
                }
            }
            if {![dict exists $xs $n]} { error "channel $c: shield track $n is crossed by no strap of its net" }
        }
        foreach n $nets {
            lassign [dict get $ytrack $c $n] t1 t2
            set x1 0.0; set x2 $right
            if {[dict exists $xs $n]} { set x1 [min $x1 [- [min {*}[dict get $xs $n]] [r m1_w]]] }
            if {[dict exists $cols $n]} {
                set x2 [+ [dict get $cols $n] [/ [r m3_w] 2.0] 0.1]
                paint via2 [centred [dict get $cols $n] [/ [+ $t1 $t2] 2.0] [r via2] [r via2]]
            }
            set tracks($c,$n) [bx $x1 $t1 $x2 $t2]
            paint m2 $tracks($c,$n)
            if {$n in $bal} { mark track_$n $tracks($c,$n) }
        }
    }
    dict for {n x} $cols {
        set ys {}
        foreach k [array names tracks *,$n] { lappend ys [lindex $tracks($k) 1] [lindex $tracks($k) 3] }
        set cb [bx [- $x [/ [r m3_w] 2.0]] [min {*}$ys] [+ $x [/ [r m3_w] 2.0]] [max {*}$ys]]
        paint m3 $cb
        mark col_$n $cb
    }
}

# label_net NET PORT ?TEXT? -- a metal2 label TEXT (default NET) on the first track of NET (top
# channel first) at its left end; PORT > 0 makes it port number PORT.
proc ota1::label_net {net port {text ""}} {
    variable tracks
    variable floor
    foreach c [lreverse [dict get $floor chans]] {
        if {![info exists tracks($c,$net)]} continue
        lassign $tracks($c,$net) x1 y1 x2 y2
        set lb [bx $x1 $y1 [+ $x1 [r track_h]] $y2]
        lassign $lb a b c2 d
        box values ${a}um ${b}um ${c2}um ${d}um
        label [expr {$text eq "" ? $net : $text}] c m2
        if {$port > 0} { port make $port; mark pin_$net $lb }
        return
    }
    error "ota1: net $net has no metal2 track to label"
}

# build ARR -- draw cell ota1 from the sizes in global array ARR (see params.tcl).
# Returns the cell's bounding box in microns.
proc ota1::build {arrname} {
    variable tracks
    variable marks
    array unset tracks
    set marks [dict create]
    set sizes [sizes $arrname]
    set specs [row_specs $sizes]

    drc off
    load ota1 -silent
    select top cell
    erase *

    set plan [plan $specs]
    set pl [place $plan]
    set rows [draw_rows $specs [dict get $pl rowy]]
    set cols [columns [dict get $plan cnets] [dict get $rows right]]
    route [dict get $plan cnets] [dict get $pl ytrack] [dict get $rows cterms] $cols [dict get $rows right]

    # pins in subcircuit order; internal nets labelled so extracted netlists name them. With
    # swap.inputs the inp track carries label and port number of inn, and the other way round.
    set pins {vdd vss inp inn out ibias}
    set text [expr {[dict get $sizes swap.inputs] ? {inp inn inn inp} : {}}]
    foreach pin $pins {
        set t [expr {[dict exists $text $pin] ? [dict get $text $pin] : $pin}]
        label_net $pin [expr {[lsearch $pins $t] + 1}] $t
    }
    foreach net {tail xl} { label_net $net 0 }

    set bb [cellbbox]
    mark cell $bb
    return $bb
}

# cellbbox -- the bounding box of cell ota1 in microns.
proc ota1::cellbbox {} {
    select top cell
    set v [box values]
    return [bx {*}[lmap q $v {expr {$q * 0.005}}]]   ;# internal unit: 5 nm (magscale 1 2)
}

# marks FILE -- write the named boxes (microns) as a Tcl dict, for checks and faults.
proc ota1::marks {path} {
    variable marks
    set f [open $path.tmp w]
    puts $f "# ota1 layout marks (microns): name {x1 y1 x2 y2} ... ; written by mag/ota1.tcl"
    dict for {k v} $marks { puts $f [list $k $v] }
    close $f
    file rename -force $path.tmp $path
}
