# wuchop::gmid -- gm/ID tables of the kit's nfet_01v8 and pfet_01v8: ngspice sweeps, one
# ngspice process and one model load per table (a kit section at a temperature), the table
# files, and the lookup the sizer uses (interpolation in L, VDS and gm/ID; an error outside).
#
# A table build/JOB/gmid/<set>.tcl (set = <section>_<temp>, e.g. tt_27, ss_m40) is a Tcl dict:
#   kit section temp fchop grid   what it was swept at
#   curves {{KIND W L VDS} {vgs {..} id {..} gm {..} gds {..} cgg {..} cdd {..} cgd {..} cgdo {..} vdsat {..} vth {..}} ...}
#   noise  {{KIND W L VDS} {vgs {..} fl10 {..} fl1k {..} flchop {..} white {..}} ...}
# Curves at every VDS of the grid, noise at its coarse subset `noise_vds` only (a table without
# noise_vds, swept on the coarse grid alone, has noise at every VDS: `noise_indices` reads it as
# all).
# Values are of one finger of width W (um) and length L (um), in SI, as magnitudes (a pfet's
# VGS, VDS, ID, VDSAT and VTH are given as positive numbers). cgd is BSIM4's intrinsic
# gate-drain capacitance (-@m[cgd], signed: a few aF negative deep in saturation), cgdo the
# overlap's (@m[cgdo]); ngspice's cgd leaves the overlap out, so a Miller Cgd is cgd + cgdo (an
# AC measurement of gate-drain C agreed within 0.1 % in triode and saturation, both kinds).
# Noise is the gate-referred density, V^2/Hz: the drain current noise of the device alone
# (ngspice's per-device noise summary: the BSIM4 flicker term `1overf` and the channel thermal
# term `id`) over gm^2 at the same bias; flicker at 10 Hz, 1 kHz and fchop, white from the
# thermal term.
#
# The bench: every (W, L) of both kinds in one circuit, each kind's drains on one source, the
# nfets' gates on one source and the pfets' on its mirror (an E source: one sweep serves both
# kinds), the drain current of each device through its own 0 V source; VGS swept by .dc at each
# VDS; noise by a .noise at every `noise_every`-th VGS point at each VDS of `noise_vds`, the
# output the difference of the kinds' sums of drain currents (a CCVS of 1 ohm on each kind's
# common sense source) so that one analysis gives every device's own density in the summary.
namespace eval ::wuchop::gmid {
    # The sweep grid. L (um): the kit's minimum to 20 um, near-log spaced and on the bin edges
    # (0.15 0.18 0.25 0.5 1 2 4 8 20) so that no interpolation straddles a bin; 0.6 besides: gds
    # falls steeply just above 0.5 um (short channel), which a power law from 0.5 to 0.7 missed by
    # up to 30 % (4 % with 0.6, on a 25 nm sweep at tt 27 C). W (um): the finger
    # widths a design may use (a finger's W selects its model bin; the sizer draws whole fingers
    # of one of these). VDS (V): the range the two-stage core's devices sit at (0.15 V, a tail at
    # ss -40 C, to 1.3 V, the second stage), in 50 mV steps to 0.4 V and 0.1 V to 0.7 V: gds falls
    # up to 30x across the saturation knee (VDS from VDSAT to ~3 VDSAT, 0.15..0.6 V at gm/ID 5..20
    # and L to 20 um), which a grid of 0.2 0.5 0.9 1.3 alone crosses in one step (gm/gds off by up
    # to 10x between them); on these points `point` reads log(gds) on the cubic through the four
    # around VDS (on a 25 mV sweep of all seven sets, L 0.5..20 um, gm/ID 5..20: within 4 %, 6.6 %
    # where a pfet's gm/ID is flat in VGS; log(gds) linear between them: 9.6 %). noise_vds: the VDS
    # the noise is swept at (a VDS of noise, 27 .noise runs, costs 6x its .dc sweep): those coarse
    # points and the low end. VGS (V): 0 to the supply in steps, by count.
    variable grid {
        L     {0.15 0.18 0.25 0.35 0.5 0.6 0.7 1 1.4 2 2.8 4 5.6 8 11 16 20}
        W     {1 2 4 8}
        vds   {0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.7 0.9 1.1 1.3}
        noise_vds {0.15 0.2 0.5 0.9 1.3}
        vgs   {0 1.8 90}
        noise_every 3
        noise_from  {nfet 0.24 pfet 0.6}
        nf    4
    }
    # (nf: each swept device has nf fingers of width W, and the table holds one finger's share.
    # At the skewed corners a finger's current depends on how many fingers share its device
    # (ss, 1 um fingers: 1 finger 3.44 uA, 2 of 2: 3.58 each, 8 of 8: 3.68 each): the sweep's nf
    # sits in the middle of the 2-16 fingers a sized device has.)
    # How `point` reads between the grid's VDS points: `knee` (every quantity linear between the
    # two around VDS, gds as log(gds) on the cubic through the four around) or `coarse`, a planted
    # fault: a table of the coarse noise_vds points alone (gds linear across the knee), which the
    # cross-check must catch.
    variable interp knee
    # Passives measured in the same run (same section and temperature): strips of each kit
    # resistor a design draws (res_xhigh_po: Rm; res_high_po: the PTAT's R1; w, l in um; R = V/I
    # at 0.1 V) and cap_mim_m3_1 squares (side in um; C = |I|/(2 pi f V) at 1 kHz). The sizer
    # interpolates R linearly in l at one of these widths, C in the side.
    variable passives {
        res  {sky130_fd_pr__res_xhigh_po {w {0.35 0.69 1.41} l {2 5 10 20 40 80}}
              sky130_fd_pr__res_high_po  {w {0.35 0.69} l {2 5 10 20 40 80}}}
        mim  {side {4 5 6 8 10 12 16 20 25 30}}
        vres 0.1
        fmim 1000
    }
    # Device kinds and their kit models.
    variable kinds {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8}
    # Operating-point quantities swept (ngspice BSIM4 names; cgd, cgdo: the sizer's Miller Cgd).
    variable params {id gm gds cgg cdd cgd cgdo vdsat vth}
    # Noise frequencies besides fchop (Hz) and the noise sweep: one decade point each, up to the
    # decade at or above fchop; fchop itself is read on the power law between its two decade
    # points (exact for a pure 1/f^a flicker; flicker is one power law over a decade).
    variable noise_f {10 1000}
    # Tables besides those of the spec's corners (the core's table: tt 27, ss -40, ff 85), which
    # the sizer reads: tt at the ends of the temperature range (the bias's) and the skewed process
    # corners at room temperature, for the designer (the sizer does not read them yet; the bias
    # over temperature is held by simulation, the core's tt run at -40 and 85 C).
    variable extra_sets {{tt -40} {tt 85} {sf 27} {fs 27}}
    # The cell whose spec table declares the table sets (conditions corners).
    variable spec_cell core
    # Smallest current density (A/um) at which a point counts: below it the device is off and
    # gm/ID is leakage, not a bias.
    variable jd_min 1e-12
    # Loaded tables, path -> dict (a table is read once a process).
    variable cache [dict create]
    # The table's cross-check: a device sized from the table (several fingers, L and VDS between
    # the grid's points) and simulated alone must give the ID, gm and VDSAT the table promised
    # within `check_tol` (5 %: a gm error moves the sized noise density by half of it, and an ID
    # error stays inside the sizer's 10 % supply margin, ::wuchop::size::choices idd), and
    # its gm/gds within `check_gds_tol`. Per kind, {finger-W nf L VDS gm/ID}: strong, moderate and
    # weak inversion, short to long L; then points in the saturation knee (VDS between VDSAT and
    # ~3 VDSAT, between the grid's VDS points), two of them where gds read linearly between the
    # coarse VDS points misses most: an ss pfet 14 x 1 um / 2 um at 0.4 V and gm/ID 8 (+524 %
    # that way), a tt pfet 4 x 2 um / 1.7 um at 0.3 V (+44 % at gm/ID 20; every table is checked
    # at both).
    variable check_points {
        nfet {{2 4 15 0.6 6} {1 8 0.65 1.0 14} {4 2 3 0.35 20}
              {2 14 14.5 0.35 8} {8 8 12.8 0.45 5} {1 4 6 0.175 12} {4 6 1.7 0.27 10}}
        pfet {{8 6 3 0.7 17} {2 4 12 0.45 8} {2 8 0.8 1.0 12}
              {1 14 2 0.4 8} {2 4 1.7 0.3 20} {2 14 18.4 0.42 8} {8 8 4.5 0.175 17} {4 4 9 0.55 5}}
    }
    variable check_tol 0.05
    # gm/gds within 10 %: a derivative read on curves that fall up to 30x across the knee, where
    # the sizer wants a stage's gain (10 % is 0.8 dB) and not the 5 % of ID and gm.
    variable check_gds_tol 0.10
}

# ---------------------------------------------------------------------------- sets

# set_name SECTION TEMP -- the name of a table: tt_27, ss_m40, ff_85.
proc ::wuchop::gmid::set_name {section temp} {
    set t [expr {$temp == round($temp) ? int(round($temp)) : $temp}]
    return ${section}_[string map {- m . p} $t]
}

# sets -- dict name -> {section S temp T} of every table: each corner the core's spec table
# declares (tt ss ff and the bias temperatures), then the extra sets; each once.
proc ::wuchop::gmid::sets {} {
    variable extra_sets; variable spec_cell
    set t [::wuchop::spec::named $spec_cell]
    set out [dict create]
    dict for {run c} [dict get $t conditions corners] {
        dict set out [set_name [dict get $c section] [dict get $c temp]] [dict create section [dict get $c section] temp [dict get $c temp]]
    }
    foreach st $extra_sets {
        lassign $st s tc
        dict set out [set_name $s $tc] [dict create section $s temp $tc]
    }
    return $out
}

# vgs_points -- the VGS grid (V).
proc ::wuchop::gmid::vgs_points {} {
    variable grid
    lassign [dict get $grid vgs] a b n
    return [lmap i [::wuchop::util::range 0 [expr {$n + 1}]] {expr {$a + ($b - $a) * $i / double($n)}}]
}

# noise_first KIND -- the first VGS index of the noise points of KIND: a multiple of
# noise_every at or above noise_from (below it the device is off at every L: gm/ID is leakage).
proc ::wuchop::gmid::noise_first {kind} {
    variable grid
    lassign [dict get $grid vgs] a b n
    set every [dict get $grid noise_every]
    set i [expr {int(ceil(([dict get $grid noise_from $kind] - $a) / (($b - $a) / double($n)) - 1e-9))}]
    return [expr {$every * int(ceil($i / double($every)))}]
}

# inst KIND W L -- the instance name of a swept device (ngspice lowercases it).
proc ::wuchop::gmid::inst {kind w l} {
    return x[string index $kind 0]_[string map {. p} $w]_[string map {. p} $l]
}

# ---------------------------------------------------------------------------- deck

# deck MODELS SECTION TEMP FCHOP -- the sweep deck of one table (models: the section's expanded
# model file). Output files: dc_<k>.txt (VDS index k of the grid, both kinds) and
# noise_<k>_<i>.txt (VDS index k of a noise_vds point, VGS index i).
proc ::wuchop::gmid::deck {models section temp fchop} {
    variable grid; variable kinds; variable params; variable noise_f
    set vds [dict get $grid vds]
    set t "* wuchop gm/ID sweep: kit section $section, $temp C (written by wuchop gmid)\n"
    append t ".include $models\n.temp $temp\n"
    # the gates: Vng sweeps the nfets', the pfets' follow it inverted (one .dc, one .noise for both)
    append t "Vng gn 0 DC 0 AC 1\nEpg gp 0 gn 0 -1\n"
    dict for {kind model} $kinds {
        lassign [polarity $kind] s k
        append t "V${k}d d$k 0 DC [expr {$s * [lindex $vds 0]}]\n"
        append t "V${k}m d$k dm$k 0\nH$k o$k 0 V${k}m 1\n"
        foreach l [dict get $grid L] {
            foreach w [dict get $grid W] {
                append t "[inst $kind $w $l] dm$k g$k 0 0 $model W=[expr {$w * [dict get $grid nf]}] L=$l nf=[dict get $grid nf]\n"
            }
        }
    }
    append t [passive_lines]
    lassign [dict get $grid vgs] a b n
    set step [expr {($b - $a) / double($n)}]
    set every [dict get $grid noise_every]
    set top [expr {10 ** int(ceil(log10($fchop) - 1e-9))}]
    append t ".control\nset num_threads=1\nset noaskquit\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
    set saves {}
    dict for {kind model} $kinds {
        foreach l [dict get $grid L] {
            foreach w [dict get $grid W] {
                foreach p $params { lappend saves "@m.[inst $kind $w $l].m$model\[$p\]" }
            }
        }
    }
    append t [chunked save $saves]
    # the .dc sweeps first, with the operating-point vectors saved; then `delete all` drops the
    # saves (with them active every .noise runs ~3x slower) and the noise analyses follow
    set ki 0
    foreach v $vds {
        append t "alter Vnd dc = $v\nalter Vpd dc = [expr {-$v}]\n"
        append t "dc Vng $a $b $step\n"
        # `all`: the saved vectors (looking up hundreds of names costs more than the sweep)
        append t "wrdata dc_$ki.txt all\ndestroy all\n"
        incr ki
    }
    append t "delete all\n"
    set first [tcl::mathfunc::min {*}[lmap kind [dict keys $kinds] {noise_first $kind}]]
    foreach ki [noise_indices $grid] {
        set v [lindex $vds $ki]
        append t "alter Vnd dc = $v\nalter Vpd dc = [expr {-$v}]\n"
        # noise at every `every`-th VGS point: one analysis gives every device's density, both
        # kinds (the spectral plot is noise1 again after each `destroy all`)
        for {set i $first} {$i <= $n} {incr i $every} {
            append t "alter Vng dc = [expr {$a + $step * $i}]\nnoise v(on,op) Vng dec 1 [lindex $noise_f 0] $top 1\nsetplot noise1\n"
            append t "wrdata noise_${ki}_$i.txt all\ndestroy all\n"
        }
    }
    append t "alter Vng dc = 0\n"
    append t [passive_control]
    append t "echo \"@R done 1\"\n.endc\n.end\n"
    return $t
}

# noise_indices GRID -- the indices in GRID's vds of its noise_vds points (all of them when GRID
# has no noise_vds: a table swept on the coarse grid alone), or an error naming a noise VDS
# that is not a VDS of the grid.
proc ::wuchop::gmid::noise_indices {grid} {
    if {![dict exists $grid noise_vds]} { return [::wuchop::util::range 0 [llength [dict get $grid vds]]] }
    set out {}
    foreach v [dict get $grid noise_vds] {
        set i [lsearch -real [dict get $grid vds] $v]
        if {$i < 0} { ::wuchop::util::die "gm/ID grid: noise VDS $v V is not a VDS of the grid ([join [dict get $grid vds] { }])" GMID }
        lappend out $i
    }
    return $out
}

# passive_lines -- the passive devices of the sweep deck, each through its own 0 V source.
proc ::wuchop::gmid::passive_lines {} {
    variable passives
    set t "* passives: kit resistor strips (node r at vres), cap_mim_m3_1 squares (node c, AC 1)\n"
    append t "Vr r 0 DC [dict get $passives vres]\nVc c 0 DC 0 AC 1\n"
    foreach {m w l} [res_strips] {
        set n [res_node $m $w $l]
        append t "Vs$n r m$n 0\nX$n m$n 0 0 $m w=$w l=$l\n"
    }
    foreach a [dict get $passives mim side] {
        set n c_[string map {. p} $a]
        append t "Vs$n c m$n 0\nX$n m$n 0 sky130_fd_pr__cap_mim_m3_1 w=$a l=$a\n"
    }
    return $t
}

# passive_control -- the .op and .ac that measure the passives, echoed as `@P res W L ohm` and
# `@P mim SIDE farad`.
proc ::wuchop::gmid::passive_control {} {
    variable passives
    set v [dict get $passives vres]; set f [dict get $passives fmim]
    set t "op\n"
    foreach {m w l} [res_strips] {
        set n [res_node $m $w $l]
        append t "let rr = $v / i(vs$n)\necho \"@P res $m $w $l \$&rr\"\n"
    }
    append t "ac lin 1 $f $f\n"
    foreach a [dict get $passives mim side] {
        set n c_[string map {. p} $a]
        append t "let cc = mag(i(vs$n)) / (2 * pi * $f)\necho \"@P mim $a \$&cc\"\n"
    }
    return $t
}

# polarity KIND -- {sign letter}: a pfet is swept at negative gate and drain voltages; the
# sources of each kind are named by its first letter.
proc ::wuchop::gmid::polarity {kind} {
    return [list [expr {$kind eq "nfet" ? 1 : -1}] [string index $kind 0]]
}

# chunked CMD VECS -- CMD applied to VECS in lines of at most 16 vectors (wrdata appends).
proc ::wuchop::gmid::chunked {cmd vecs} {
    set t ""
    for {set i 0} {$i < [llength $vecs]} {incr i 16} {
        append t "$cmd [join [lrange $vecs $i [expr {$i + 15}]] { }]\n"
    }
    return $t
}

# ---------------------------------------------------------------------------- parsing

# wrdata PATH -- {names rows} of an ngspice wrdata file written with wr_singlescale and
# wr_vecnames: the header's names (the scale first) and the data rows, each a list of numbers.
proc ::wuchop::gmid::wrdata {path} {
    set lines [split [string trim [::wuchop::util::read_file $path]] \n]
    # a line of numbers (or of vector names, which hold no braces or quotes) is a Tcl list
    set names [lrange [lindex $lines 0] 0 end]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set w [lrange $line 0 end]
        if {[llength $w] != [llength $names]} {
            ::wuchop::util::die "$path: a row of [llength $w] columns under a header of [llength $names]" GMID
        }
        lappend rows $w
    }
    if {![llength $rows]} { ::wuchop::util::die "$path: no data (the sweep did not run?)" GMID }
    return [list $names $rows]
}

# columns NAMES WANT PATH -- dict name -> column index of each of WANT in NAMES, or an error.
proc ::wuchop::gmid::columns {names want path} {
    set idx [dict create]
    set i 0
    foreach n $names { dict set idx $n $i; incr i }
    set out [dict create]
    foreach w $want {
        if {![dict exists $idx $w]} { ::wuchop::util::die "$path: no column $w" GMID }
        dict set out $w [dict get $idx $w]
    }
    return $out
}

# collect DIR SECTION TEMP FCHOP -- the table dict from the sweep's output files in DIR.
proc ::wuchop::gmid::collect {dir section temp fchop kit} {
    variable grid; variable kinds; variable params; variable noise_f
    set vgs [vgs_points]
    set n [llength $vgs]
    set every [dict get $grid noise_every]
    set nfr [dict get $grid nf]
    set vds [dict get $grid vds]
    set curves [dict create]; set noise [dict create]
    set ki 0
    foreach v $vds {
        set f [file join $dir dc_$ki.txt]
        lassign [wrdata $f] names rows
        if {[llength $rows] != $n} { ::wuchop::util::die "$f: [llength $rows] points, expected $n" GMID }
        dict for {kind model} $kinds {
            set want {}
            foreach l [dict get $grid L] { foreach w [dict get $grid W] { foreach p $params { lappend want "@m.[inst $kind $w $l].m$model\[$p\]" } } }
            set col [columns $names $want $f]
            foreach l [dict get $grid L] {
                foreach w [dict get $grid W] {
                    set c [dict create vgs $vgs]
                    foreach p $params {
                        set j [dict get $col "@m.[inst $kind $w $l].m$model\[$p\]"]
                        # one finger's share of currents, conductances and capacitances; cgd as a
                        # capacitance (-dQg/dVd), its sign kept: cgd + cgdo is the gate-drain C
                        set div [expr {$p in {vdsat vth} ? 1.0 : double($nfr)}]
                        set xs [lmap r $rows {lindex $r $j}]
                        set xs [expr {$p eq "cgd" ? [lmap x $xs {expr {-$x}}] : [lmap x $xs {expr {abs($x)}}]}]
                        dict set c $p [lmap x $xs {expr {$x / $div}}]
                    }
                    dict set curves [list $kind $w $l $v] $c
                }
            }
        }
        incr ki
    }
    # noise: one file per VDS of noise_vds and VGS point, both kinds' devices in it
    set first [dict create]
    dict for {kind model} $kinds { dict set first $kind [noise_first $kind] }
    foreach ki [noise_indices $grid] {
        set v [lindex $vds $ki]
        set cols [dict create]; set nvgs [dict create]
        unset -nocomplain nnames
        for {set i [tcl::mathfunc::min {*}[dict values $first]]} {$i < $n} {incr i $every} {
            set f [file join $dir noise_${ki}_$i.txt]
            lassign [wrdata $f] names rows
            set fr [lmap r $rows {lindex $r 0}]
            if {![info exists nnames] || $names ne $nnames} {
                set want {}
                dict for {kind model} $kinds {
                    foreach l [dict get $grid L] { foreach w [dict get $grid W] { foreach c {1overf id} { lappend want "onoise.m.[inst $kind $w $l].m$model.$c" } } }
                }
                set col [columns $names $want $f]
                set nnames $names
            }
            dict for {kind model} $kinds {
                if {$i < [dict get $first $kind]} continue
                dict lappend nvgs $kind [lindex $vgs $i]
                foreach l [dict get $grid L] {
                    foreach w [dict get $grid W] {
                        set key [list $kind $w $l $v]
                        # the device's gm (the curve holds one finger's); a finger's own gate-referred
                        # density is nf times the device's
                        set gm [expr {$nfr * [lindex [dict get $curves $key gm] $i]}]
                        set jf [dict get $col "onoise.m.[inst $kind $w $l].m$model.1overf"]
                        set jt [dict get $col "onoise.m.[inst $kind $w $l].m$model.id"]
                        set fl [lmap r $rows {lindex $r $jf}]
                        set th [lmap r $rows {lindex $r $jt}]
                        set g2 [expr {$gm > 0 ? $gm * $gm / $nfr : 1e-300}]
                        set row [dict create \
                            fl10   [expr {[at_freq $fr $fl [lindex $noise_f 0]] ** 2 / $g2}] \
                            fl1k   [expr {[at_freq $fr $fl [lindex $noise_f 1]] ** 2 / $g2}] \
                            flchop [expr {[at_freq $fr $fl $fchop] ** 2 / $g2}] \
                            white  [expr {[lindex $th 0] ** 2 / $g2}]]
                        dict for {q x} $row { dict lappend cols $key,$q $x }
                    }
                }
            }
        }
        dict for {kind model} $kinds {
            foreach l [dict get $grid L] {
                foreach w [dict get $grid W] {
                    set key [list $kind $w $l $v]
                    set c [dict create vgs [dict get $nvgs $kind]]
                    foreach q {fl10 fl1k flchop white} { dict set c $q [dict get $cols $key,$q] }
                    dict set noise $key $c
                }
            }
        }
    }
    set pas [dict create res {} mim {}]
    foreach line [split [::wuchop::util::read_file [file join $dir ngspice.log]] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] ne "@P"} continue
        switch -- [lindex $w 1] {
            res { if {[llength $w] == 6} { dict set pas res [lrange $w 2 4] [lindex $w 5] } }
            mim { if {[llength $w] == 4} { dict set pas mim [lindex $w 2] [lindex $w 3] } }
        }
    }
    variable passives
    foreach {m w l} [res_strips] {
        if {![dict exists $pas res [list $m $w $l]] || ![string is double -strict [dict get $pas res [list $m $w $l]]]} {
            ::wuchop::util::die "$dir/ngspice.log: no resistance of $m w=$w l=$l" GMID
        }
    }
    foreach a [dict get $passives mim side] {
        if {![dict exists $pas mim $a] || ![string is double -strict [dict get $pas mim $a]]} {
            ::wuchop::util::die "$dir/ngspice.log: no capacitance of cap_mim_m3_1 $a x $a um" GMID
        }
    }
    return [dict create kit $kit section $section temp $temp fchop $fchop grid $grid passives $pas curves $curves noise $noise]
}

# at_freq FREQS VALS F -- VALS (a density) at F: a point of FREQS, or the power law between the
# two points around F.
proc ::wuchop::gmid::at_freq {fr vals f} {
    set i 0
    foreach x $fr {
        if {abs($x / $f - 1) < 1e-6} { return [lindex $vals $i] }
        incr i
    }
    for {set i 0} {$i < [llength $fr] - 1} {incr i} {
        set a [lindex $fr $i]; set b [lindex $fr $i+1]
        if {$f > $a && $f < $b} {
            set va [lindex $vals $i]; set vb [lindex $vals $i+1]
            if {$va <= 0 || $vb <= 0} { return [expr {$va + ($vb - $va) * ($f - $a) / ($b - $a)}] }
            return [expr {exp(log($va) + (log($vb) - log($va)) * log($f / $a) / log($b / $a))}]
        }
    }
    ::wuchop::util::die "noise frequency $f Hz outside the swept [lindex $fr 0]..[lindex $fr end] Hz" GMID
}

# ---------------------------------------------------------------------------- build

# build CFG JOBDIR NAME -- sweep table NAME (a set of `sets`) into JOBDIR/gmid/NAME.tcl: one
# ngspice process in JOBDIR/gmid/NAME/. Returns the table's path.
proc ::wuchop::gmid::build {cfg jobdir name} {
    set all [sets]
    if {![dict exists $all $name]} {
        ::wuchop::util::die "gmid: no table set '$name'; expected one of: [join [dict keys $all] {, }]" GMID
    }
    set section [dict get $all $name section]; set temp [dict get $all $name temp]
    set kit [dict get $cfg pdk]
    set fchop [dict get $cfg fchop]
    set dir [file join $jobdir gmid $name]
    ::wuchop::sim::prepare $kit $dir ""
    set models [::wuchop::kit::model_file $kit $dir $section]
    ::wuchop::util::write_atomic [file join $dir run.sp] [deck $models $section $temp $fchop]
    set t0 [::tcl::clock::milliseconds]
    set done [::wuchop::sim::pool [dict create $name $dir] 1]
    lassign [dict get $done $name] rc secs
    ::wuchop::sim::parse_log [file join $dir ngspice.log]
    if {$rc} { ::wuchop::util::die "gmid $name: ngspice exited $rc (see $dir/ngspice.log)" GMID }
    set tab [collect $dir $section $temp $fchop $kit]
    dict set tab seconds [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
    set path [file join $jobdir gmid $name.tcl]
    write $path $tab
    foreach f [glob -nocomplain -directory $dir {dc_*.txt} {noise_*.txt}] { file delete $f }
    return $path
}

# write PATH TABLE -- the table file (a Tcl dict, one key a line; curves one a line).
proc ::wuchop::gmid::write {path tab} {
    set t "# wuchop gm/ID table: kit [dict get $tab kit], section [dict get $tab section],\
        [dict get $tab temp] C, fchop [dict get $tab fchop] Hz (written by wuchop gmid; a Tcl dict)\n"
    foreach k {kit section temp fchop grid passives} { append t [list $k [dict get $tab $k]] \n }
    if {[dict exists $tab seconds]} { append t [list seconds [dict get $tab seconds]] \n }
    foreach part {curves noise} {
        append t "$part \{\n"
        dict for {key c} [dict get $tab $part] { append t "  [list $key] [list $c]\n" }
        append t "\}\n"
    }
    return [::wuchop::util::write_atomic $path $t]
}

# load PATH -- the table in PATH (read once a process), checked to be one.
proc ::wuchop::gmid::load {path} {
    variable cache
    set path [file normalize $path]
    if {[dict exists $cache $path]} { return [dict get $cache $path] }
    set t [regsub -all -line {^#.*$} [::wuchop::util::read_file $path] ""]
    if {[catch {dict size $t}] || ![dict exists $t curves] || ![dict exists $t grid]} {
        ::wuchop::util::die "$path: not a wuchop gm/ID table (no curves or grid)" GMID
    }
    dict set t path $path
    dict set cache $path $t
    return $t
}

# ---------------------------------------------------------------------------- lookup

# bracket GRID X WHAT -- {i j f}: X lies between GRID(i) and GRID(j) at fraction f (log spacing
# when LOG), or an error naming WHAT and the table's range.
proc ::wuchop::gmid::bracket {grid x what path {log 0}} {
    set lo [lindex $grid 0]; set hi [lindex $grid end]
    set eps 1e-9
    if {$x < $lo * (1 - $eps) || $x > $hi * (1 + $eps)} {
        ::wuchop::util::die "$path: $what $x is outside the table ($lo .. $hi)" GMID
    }
    for {set i 0} {$i < [llength $grid] - 1} {incr i} {
        set a [lindex $grid $i]; set b [lindex $grid $i+1]
        if {$x <= $b * (1 + $eps)} {
            if {abs($x - $a) <= $eps * abs($a)} { return [list $i $i 0.0] }
            if {abs($x - $b) <= $eps * abs($b)} { return [list [expr {$i + 1}] [expr {$i + 1}] 0.0] }
            set f [expr {$log ? log(double($x) / $a) / log(double($b) / $a) : ($x - $a) / double($b - $a)}]
            return [list $i [expr {$i + 1}] $f]
        }
    }
    return [list [expr {[llength $grid] - 1}] [expr {[llength $grid] - 1}] 0.0]
}

# curve_at T KEY GMID -- the quantities of one swept curve KEY at gm/ID = GMID (S/A), on the
# curve's monotonic branch (from its gm/ID peak up in VGS, where the device is on): a dict
# vgs id gm gds cgg cdd cgd cgdo vdsat vth, or an error when GMID is outside the branch.
proc ::wuchop::gmid::curve_at {t key gmid {by gmid}} {
    variable jd_min
    variable touched
    if {[info exists touched]} { dict set touched curves $key 1 }
    set c [dict get $t curves $key]
    set vgs [dict get $c vgs]; set id [dict get $c id]; set gm [dict get $c gm]
    set w [lindex $key 1]
    set r {}
    foreach i [::wuchop::util::range 0 [llength $vgs]] {
        set x [lindex $id $i]
        lappend r [expr {$x > $jd_min * $w ? [lindex $gm $i] / $x : 0.0}]
    }
    # the branch: from the peak of gm/ID upward in VGS (gm/ID falls monotonically there, the
    # current density rises)
    set pk 0
    foreach i [::wuchop::util::range 0 [llength $r]] { if {[lindex $r $i] > [lindex $r $pk]} { set pk $i } }
    set hit -1
    if {$by eq "jd"} {
        # GMID is a current density (A/m): the finger's current id / (W in m)
        set q [lmap x $id {expr {$x / ($w * 1e-6)}}]
        for {set i $pk} {$i < [llength $q] - 1} {incr i} {
            set a [lindex $q $i]; set b [lindex $q $i+1]
            if {$gmid >= $a && $gmid <= $b && $b > $a} { set hit $i; break }
        }
        if {$hit < 0} {
            ::wuchop::util::die "[dict get $t path]: current density [format %.4g $gmid] A/m is outside the table for\
                [lindex $key 0] W=[lindex $key 1] L=[lindex $key 2] VDS=[lindex $key 3]\
                (its range: [format %.4g [lindex $q $pk]] .. [format %.4g [lindex $q end]] A/m)" GMID
        }
        set f [expr {($gmid - [lindex $q $hit]) / ([lindex $q $hit+1] - [lindex $q $hit])}]
    } else {
        for {set i $pk} {$i < [llength $r] - 1} {incr i} {
            set a [lindex $r $i]; set b [lindex $r $i+1]
            if {$gmid <= $a && $gmid >= $b && $a > $b} { set hit $i; break }
        }
        if {$hit < 0} {
            ::wuchop::util::die "[dict get $t path]: gm/ID [format %.4g $gmid] S/A is outside the table for\
                [lindex $key 0] W=[lindex $key 1] L=[lindex $key 2] VDS=[lindex $key 3]\
                (its range: [format %.4g [lindex $r end]] .. [format %.4g [lindex $r $pk]] S/A)" GMID
        }
        set f [expr {([lindex $r $hit] - $gmid) / ([lindex $r $hit] - [lindex $r $hit+1])}]
    }
    set out [dict create]
    dict for {q vals} $c {
        set a [lindex $vals $hit]; set b [lindex $vals $hit+1]
        dict set out $q [expr {$a + ($b - $a) * $f}]
    }
    return $out
}

# noise_at T KEY VGS -- the noise quantities fl10 fl1k flchop white of curve KEY (a VDS of the
# table's noise_vds) at VGS: log-linear in VGS between the noise points around it.
proc ::wuchop::gmid::noise_at {t key v} {
    variable touched
    if {[info exists touched]} { dict set touched noise $key 1 }
    set n [dict get $t noise $key]
    lassign [bracket [dict get $n vgs] $v "VGS" [dict get $t path]] i j g
    set out [dict create]
    foreach q {fl10 fl1k flchop white} {
        set a [lindex [dict get $n $q] $i]; set b [lindex [dict get $n $q] $j]
        dict set out $q [expr {($a > 0 && $b > 0) ? exp(log($a) + (log($b) - log($a)) * $g) : $a + ($b - $a) * $g}]
    }
    return $out
}

# point T KIND W L VDS GMID -- the table's device KIND (nfet/pfet), finger width W (um, one of
# the grid's), length L (um) and |VDS| (V) at gm/ID = GMID (S/A), interpolated: in VDS linear
# between the grid's two points around it, gds as log(gds) on the cubic through the four around
# (a quadratic through three at the grid's ends; see `grid` and `interp`), the noise linear between
# the two noise_vds points around it (each read at its own curve's VGS for GMID); power law
# (log-log) in L between the grid's lengths; linear in VGS along gm/ID. Returns a dict in SI of
# one finger of width W: vgs id gm gds cgg cdd cgd cgdo vdsat vth (and per unit width jd = id/W,
# cgg_w, cdd_w in per metre), gm_gds, ft, and the gate-referred noise fl10 fl1k flchop white
# (V^2/Hz, of this one finger). Outside the table: an error naming the table, what and the range.
proc ::wuchop::gmid::point {t kind w l vds gmid {by gmid}} {
    variable interp
    set g [dict get $t grid]
    set path [dict get $t path]
    if {$kind ni {nfet pfet}} { ::wuchop::util::die "$path: device kind '$kind'; expected nfet or pfet" GMID }
    if {$interp ni {knee coarse}} { ::wuchop::util::die "gm/ID lookup: interp '$interp'; expected knee or coarse" GMID }
    set wi [lsearch -real [dict get $g W] $w]
    if {$wi < 0} {
        ::wuchop::util::die "$path: finger width $w um is not a width of the table ([join [dict get $g W] {, }] um)" GMID
    }
    set w [lindex [dict get $g W] $wi]
    lassign [bracket [dict get $g L] $l "L (um)" $path 1] li lj lf
    # the VDS values (as the curves' keys spell them) of the grid and of its noise points
    set vs [dict get $g vds]
    set ns [lmap i [noise_indices $g] {lindex $vs $i}]
    if {$interp eq "coarse"} { set vs $ns }
    set lin [stencil $vs $vds $path]
    set cub [expr {$interp eq "knee" ? [stencil $vs $vds $path cubic] : $lin}]
    set nlin [stencil $ns $vds $path]
    set out [dict create]
    set byl {}
    foreach {lk lw} [list $li [expr {1 - $lf}] $lj $lf] {
        set key [list $kind $w [lindex [dict get $g L] $lk]]
        set at [dict create]
        foreach {v vw} $lin { dict set at $v [curve_at $t [list {*}$key $v] $gmid $by] }
        # gds on the cubic: its outer points too, when GMID is on their curves (else linear)
        set gw $cub
        foreach {v vw} $cub {
            if {[dict exists $at $v]} continue
            if {![dict exists $t curves [list {*}$key $v]]} { ::wuchop::util::die "$path: no curve [list {*}$key $v] in the table" GMID }
            if {[catch {curve_at $t [list {*}$key $v] $gmid $by} c]} { set gw $lin; break }
            dict set at $v $c
        }
        set row [dict create]
        foreach q [dict keys [dict get $at [lindex $lin 0]]] {
            set x 0.0
            if {$q eq "gds" && $gw ne $lin && [tcl::mathfunc::min {*}[lmap {v vw} $gw {dict get $at $v gds}]] > 0} {
                foreach {v vw} $gw { set x [expr {$x + $vw * log([dict get $at $v gds])}] }
                set x [expr {exp($x)}]
            } else {
                foreach {v vw} $lin { set x [expr {$x + $vw * [dict get $at $v $q]}] }
            }
            dict set row $q $x
        }
        # noise: at the noise points around VDS, each at its own curve's VGS for GMID
        foreach {v vw} $nlin {
            set c [expr {[dict exists $at $v] ? [dict get $at $v] : [curve_at $t [list {*}$key $v] $gmid $by]}]
            dict for {q x} [noise_at $t [list {*}$key $v] [dict get $c vgs]] { dict set row $q [expr {[::wuchop::util::dget $row $q 0.0] + $vw * $x}] }
        }
        lappend byl $row $lw
    }
    # L: log-log for positive quantities (a power law), linear otherwise
    lassign $byl a wa b wb
    dict for {q x} $a {
        set y [dict get $b $q]
        dict set out $q [expr {($x > 0 && $y > 0) ? exp(log($x) * $wa + log($y) * $wb) : $x * $wa + $y * $wb}]
    }
    set wm [expr {$w * 1e-6}]
    dict set out jd [expr {[dict get $out id] / $wm}]
    dict set out cgg_w [expr {[dict get $out cgg] / $wm}]
    dict set out cdd_w [expr {[dict get $out cdd] / $wm}]
    dict set out gm_gds [expr {[dict get $out gm] / [dict get $out gds]}]
    dict set out ft [expr {[dict get $out gm] / (2 * acos(-1) * [dict get $out cgg])}]
    dict set out gmid [expr {[dict get $out gm] / [dict get $out id]}]
    return $out
}

# stencil GRID X PATH ?cubic? -- {value weight ...}: the points of GRID (its own spelling) and
# weights that interpolate at X: linear between the two around X, or (cubic) Lagrange's cubic
# through the four around X (three at GRID's ends); the point alone when X is on one. An error
# naming the table's range when X is outside.
proc ::wuchop::gmid::stencil {grid x path {how linear}} {
    lassign [bracket $grid $x "VDS (V)" $path] i j f
    if {$i == $j} { return [list [lindex $grid $i] 1.0] }
    if {$how ne "cubic"} { return [list [lindex $grid $i] [expr {1 - $f}] [lindex $grid $j] $f] }
    set ks [lmap k [list [expr {$i - 1}] $i $j [expr {$j + 1}]] {expr {$k >= 0 && $k < [llength $grid] ? $k : [continue]}}]
    set out {}
    foreach k $ks {
        set wk 1.0
        foreach m $ks {
            if {$m != $k} { set wk [expr {$wk * ($x - [lindex $grid $m]) / double([lindex $grid $k] - [lindex $grid $m])}] }
        }
        lappend out [lindex $grid $k] $wk
    }
    return $out
}

# point_jd T KIND W L VDS JD -- as `point`, at a current density JD (A per metre of finger
# width) instead of a gm/ID: a device whose size and current are fixed, seen at another corner.
proc ::wuchop::gmid::point_jd {t kind w l vds jd} { return [point $t $kind $w $l $vds $jd jd] }

# res_strips -- the resistor strips of the passives: a flat list model w l.
proc ::wuchop::gmid::res_strips {} {
    variable passives
    set out {}
    dict for {m g} [dict get $passives res] {
        foreach w [dict get $g w] { foreach l [dict get $g l] { lappend out $m $w $l } }
    }
    return $out
}

# res_node MODEL W L -- the deck's name of a strip (its 0 V source is Vs<name>).
proc ::wuchop::gmid::res_node {m w l} {
    return [string map {sky130_fd_pr__res_ ""} $m]_[string map {. p} $w]_[string map {. p} $l]
}

# res_length T MODEL W R -- the length (um) of a MODEL strip of width W (um, one of the table's)
# that measures R ohm: R is linear in l at each width (head resistance + sheet x l / w), read
# between the table's two lengths around R (beyond the table: the line of its last two).
proc ::wuchop::gmid::res_length {t model w r} {
    set ls [res_points $t $model $w]
    set i 0
    while {$i < [llength $ls] - 2 && $r > [lindex $ls $i+1 1]} { incr i }
    lassign [lindex $ls $i] l1 r1; lassign [lindex $ls $i+1] l2 r2
    return [expr {$l1 + ($r - $r1) * ($l2 - $l1) / ($r2 - $r1)}]
}

# res_points T MODEL W -- the table's {l R} of the MODEL strips of width W (um), by length; an
# error when the table has fewer than two at that width.
proc ::wuchop::gmid::res_points {t model w} {
    set ls {}
    dict for {k v} [dict get $t passives res] {
        if {[lindex $k 0] eq $model && abs([lindex $k 1] - $w) < 1e-9} { lappend ls [list [lindex $k 2] $v] }
    }
    if {[llength $ls] < 2} { ::wuchop::util::die "[dict get $t path]: no $model of width $w um in the table (a table swept before this resistor was added: run `wuchop gmid` again)" GMID }
    return [lsort -real -index 0 $ls]
}

# res_value T MODEL W L -- the resistance (ohm) of a MODEL strip W x L (um) from the table.
proc ::wuchop::gmid::res_value {t model w l} {
    set ls [res_points $t $model $w]
    set i 0
    while {$i < [llength $ls] - 2 && $l > [lindex $ls $i+1 0]} { incr i }
    lassign [lindex $ls $i] l1 r1; lassign [lindex $ls $i+1] l2 r2
    return [expr {$r1 + ($l - $l1) * ($r2 - $r1) / ($l2 - $l1)}]
}

# mim_value T SIDE -- the capacitance (F) of a square cap_mim_m3_1 of SIDE um, read between the
# table's sides (C = ca (s + d)^2 in the kit: quadratic in the side, so interpolated in s^2).
proc ::wuchop::gmid::mim_value {t side} {
    set m [lsort -real -stride 2 -index 0 [dict get $t passives mim]]
    set lo [lindex $m 0]; set hi [lindex $m end-1]
    if {$side < $lo - 1e-9 || $side > $hi + 1e-9} { ::wuchop::util::die "[dict get $t path]: MiM side $side um outside the table ($lo .. $hi um)" GMID }
    for {set i 0} {$i < [llength $m] - 2} {incr i 2} {
        set a [lindex $m $i]; set ca [lindex $m $i+1]; set b [lindex $m $i+2]; set cb [lindex $m $i+3]
        if {$side <= $b + 1e-9} {
            return [expr {(sqrt($ca) + (sqrt($cb) - sqrt($ca)) * ($side - $a) / double($b - $a)) ** 2}]
        }
    }
}

# gmid_range T KIND W L VDS -- {lo hi} gm/ID (S/A) that the curve at grid L and VDS spans on its
# monotonic branch (for the sizer's search bounds).
proc ::wuchop::gmid::gmid_range {t kind w l vds} {
    variable jd_min
    set c [dict get $t curves [list $kind $w $l $vds]]
    set r {}
    foreach x [dict get $c id] g [dict get $c gm] { lappend r [expr {$x > $jd_min * $w ? $g / $x : 0.0}] }
    return [list [lindex $r end] [tcl::mathfunc::max {*}$r]]
}

# ---------------------------------------------------------------------------- cross-check

# check_deck T MODELS SECTION TEMP -- the deck that simulates each check point alone, sized from
# table T (VGS and W from the table's promise), at SECTION and TEMP (normally the table's own:
# another section is a planted fault). Echoes `@C kind k q value` for q in id gm gds vdsat.
proc ::wuchop::gmid::check_deck {t models section temp} {
    variable check_points; variable kinds
    set d "* wuchop gm/ID table cross-check: [dict get $t path] simulated at $section, $temp C\n"
    append d ".include $models\n.temp $temp\n"
    set ctl ".control\nset num_threads=1\nset noaskquit\nop\n"
    dict for {kind pts} $check_points {
        set model [dict get $kinds $kind]
        lassign [polarity $kind] s letter
        set k 0
        foreach pt $pts {
            lassign $pt wf nf l vds gmid
            set p [point $t $kind $wf $l $vds $gmid]
            set n c$letter$k
            append d "V${n}g g$n 0 DC [format %.6f [expr {$s * [dict get $p vgs]}]]\nV${n}d d$n 0 DC [expr {$s * $vds}]\n"
            append d "X$n d$n g$n 0 0 $model W=[expr {$wf * $nf}] L=$l nf=$nf\n"
            foreach q {id gm gds vdsat} {
                append ctl "let v = abs(@m.x$n.m$model\[$q\])\necho \"@C $kind $k $q \$&v\"\n"
            }
            incr k
        }
    }
    append ctl "echo \"@R done 1\"\n.endc\n"
    return "$d$ctl.end\n"
}

# check T JOBDIR ?SECTION? ?TEMP? -- simulate the check points of table T (see check_deck) in
# JOBDIR/gmid/check-<name>/ and compare: a list of dicts {kind wf nf l vds gmid q promised got
# err tol ok}, q one of id gm vdsat (promised = nf x the table's one-finger value; vdsat the
# finger's own) and gm_gds (the ratio, the same for one finger and nf).
proc ::wuchop::gmid::check {t jobdir {section ""} {temp ""}} {
    variable check_points
    if {$section eq ""} { set section [dict get $t section] }
    if {$temp eq ""} { set temp [dict get $t temp] }
    set name [file rootname [file tail [dict get $t path]]]
    set dir [file join $jobdir gmid check-$name]
    ::wuchop::sim::prepare [dict get $t kit] $dir ""
    set models [::wuchop::kit::model_file [dict get $t kit] $dir $section]
    ::wuchop::util::write_atomic [file join $dir run.sp] [check_deck $t $models $section $temp]
    set done [::wuchop::sim::pool [dict create check $dir] 1]
    lassign [::wuchop::sim::parse_log [file join $dir ngspice.log]] r
    set got [dict create]
    foreach line [split [::wuchop::util::read_file [file join $dir ngspice.log]] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] eq "@C" && [llength $w] == 5} { dict set got [lrange $w 1 3] [lindex $w 4] }
    }
    set rows {}
    dict for {kind pts} $check_points {
        set k 0
        foreach pt $pts {
            lassign $pt wf nf l vds gmid
            set p [point $t $kind $wf $l $vds $gmid]
            set sim [dict create]
            foreach q {id gm gds vdsat} {
                if {![dict exists $got [list $kind $k $q]]} {
                    ::wuchop::util::die "$dir/ngspice.log: no $q of check point $kind $k" GMID
                }
                dict set sim $q [dict get $got [list $kind $k $q]]
            }
            dict set sim gm_gds [expr {[dict get $sim gm] / [dict get $sim gds]}]
            foreach q {id gm vdsat gm_gds} {
                set want [expr {$q in {vdsat gm_gds} ? [dict get $p $q] : $nf * [dict get $p $q]}]
                set v [dict get $sim $q]
                set err [expr {($v - $want) / $want}]
                lappend rows [dict create kind $kind wf $wf nf $nf l $l vds $vds gmid $gmid q $q \
                    promised $want got $v err $err tol [tol_of $q] ok [within $err $q]]
            }
            incr k
        }
    }
    return $rows
}

# tol_of Q -- the cross-check's limit on quantity Q (a relative error): check_gds_tol for gm_gds,
# check_tol for the others.
proc ::wuchop::gmid::tol_of {q} {
    variable check_tol; variable check_gds_tol
    return [expr {$q eq "gm_gds" ? $check_gds_tol : $check_tol}]
}

# within ERR ?Q? -- does a relative error ERR of quantity Q (default id) keep the table's promise
# (|ERR| <= its limit, tol_of)?
proc ::wuchop::gmid::within {err {q id}} {
    return [expr {abs($err) <= [tol_of $q]}]
}

# check_text ROWS -- the cross-check as printed lines.
proc ::wuchop::gmid::check_text {rows} {
    set t ""
    foreach r $rows {
        append t [format "  %s %3d x %g um / %-5g VDS %-5g gm/ID %-4g %-6s table %-10.4g sim %-10.4g %+7.2f %% %s\n" \
            [dict get $r kind] [dict get $r nf] [dict get $r wf] [dict get $r l] [dict get $r vds] [dict get $r gmid] \
            [dict get $r q] [dict get $r promised] [dict get $r got] [expr {100 * [dict get $r err]}] \
            [expr {[dict get $r ok] ? "ok" : "FAIL (limit [expr {100 * [dict get $r tol]}] %)"}]]
    }
    return $t
}

# ---------------------------------------------------------------------------- fixture

# slice T KEYS ?NKEYS? -- table T cut down to the curves KEYS and the noise NKEYS (default: the
# noise of KEYS that the table has), the grid and passives kept: a fixture that answers exactly
# the lookups that touch only these, and errors on others.
proc ::wuchop::gmid::slice {t keys {nkeys ""}} {
    set out [dict create]
    foreach k {kit section temp fchop grid passives} { dict set out $k [dict get $t $k] }
    if {$nkeys eq ""} { set nkeys [lmap k $keys {expr {[dict exists $t noise $k] ? $k : [continue]}}] }
    set c [dict create]; set n [dict create]
    foreach key [lsort -unique $keys] { dict set c $key [dict get $t curves $key] }
    foreach key [lsort -unique $nkeys] { dict set n $key [dict get $t noise $key] }
    dict set out curves $c
    dict set out noise $n
    return $out
}

# fixture CFG TABLE OUT -- write OUT, the slice of TABLE (a full table) that the sizer (nominal
# table only, no closing simulation) and the table's cross-check points read (with the lookup as
# it is and as the planted fault `interp coarse` reads it): the committed fixture
# tests/cases/gmid/ that lets tests size without a sweep. Returns the number of curves.
proc ::wuchop::gmid::fixture {cfg table out} {
    variable touched
    variable check_points
    variable interp
    set t [load $table]
    set touched [dict create curves {} noise {}]
    set was $interp
    try {
        ::wuchop::size::chain $cfg [dict create $::wuchop::size::nominal $t]
        foreach interp {knee coarse} {
            dict for {kind pts} $check_points {
                foreach pt $pts { lassign $pt wf nf l vds gmid; point $t $kind $wf $l $vds $gmid }
            }
        }
    } finally {
        set interp $was
    }
    set keys [dict keys [dict get $touched curves]]
    set nkeys [dict keys [dict get $touched noise]]
    unset touched
    set s [slice $t $keys $nkeys]
    dict set s path $out
    write $out $s
    return [llength $keys]
}

# ---------------------------------------------------------------------------- CLI

# gmid-fixture: wuchop gmid-fixture ?-config C? ?-run JOB? ?-table NAME? -- write the committed
# fixture tests/cases/gmid/NAME.tcl from build/JOB/gmid/NAME.tcl (default tt_27).
proc ::wuchop::cli::gmid-fixture {opts} {
    set cfg [::wuchop::config::load [dict get $opts -config]]
    set dir [file dirname [job $opts $cfg gmid]]
    set n [expr {[dict exists $opts -table] ? [dict get $opts -table] : "tt_27"}]
    set out [file join [::wuchop::util::root] tests cases gmid $n.tcl]
    set k [::wuchop::gmid::fixture $cfg [::wuchop::gmid::table_path $dir $n] $out]
    puts "gmid fixture: $out ($k curves of [::wuchop::gmid::table_path $dir $n])"
}

# table_path JOBDIR NAME -- where table NAME of a flow lives.
proc ::wuchop::gmid::table_path {jobdir name} { return [file join $jobdir gmid $name.tcl] }

# gmid: wuchop gmid ?-config C? ?-run JOB? ?-table NAME? -- sweep table NAME (default: every
# set, one after the other; `make gmid` runs them in parallel, one process each).
proc ::wuchop::cli::gmid {opts} {
    set cfg [::wuchop::config::load [dict get $opts -config]]
    set dir [file dirname [job $opts $cfg gmid]]
    set names [expr {[dict exists $opts -table] ? [dict get $opts -table] : [dict keys [::wuchop::gmid::sets]]}]
    set bad {}
    foreach n $names {
        set p [::wuchop::gmid::build $cfg $dir $n]
        set t [::wuchop::gmid::load $p]
        puts [format "gmid %-7s %5.1fs  %s" $n [dict get $t seconds] $p]
        # the table's promise, checked by single devices sized from it and simulated alone
        set rows [::wuchop::gmid::check $t $dir]
        set fails [lmap r $rows {expr {[dict get $r ok] ? [continue] : $r}}]
        puts -nonewline [::wuchop::gmid::check_text $rows]
        if {[llength $fails]} { lappend bad "$n: [llength $fails] of [llength $rows] promises off by more than their limits ([expr {100 * $::wuchop::gmid::check_tol}] %, gm/gds [expr {100 * $::wuchop::gmid::check_gds_tol}] %)" }
    }
    if {[llength $bad]} { ::wuchop::util::die "gm/ID table cross-check failed: [join $bad {; }]" GMID }
}

# gmid-sets: the names of the table sets, one a line (for the Makefile).
proc ::wuchop::cli::gmid-sets {opts} {
    puts [join [dict keys [::wuchop::gmid::sets]] \n]
}
