# wuchop::gmid -- gm/ID tables of the kit's nfet_01v8 and pfet_01v8: ngspice sweeps, one
# ngspice process and one model load per table (a kit section at a temperature), the table
# files, and the lookup the sizer uses (interpolation in L, VDS and gm/ID; an error outside).
#
# A table build/JOB/gmid/<set>.tcl (set = <section>_<temp>, e.g. tt_27, ss_m40) is a Tcl dict:
#   kit section temp fchop grid   what it was swept at
#   curves {{KIND W L VDS} {vgs {..} id {..} gm {..} gds {..} cgg {..} cdd {..} vdsat {..} vth {..}} ...}
#   noise  {{KIND W L VDS} {vgs {..} fl10 {..} fl1k {..} flchop {..} white {..}} ...}
# Values are of one finger of width W (um) and length L (um), in SI, as magnitudes (a pfet's
# VGS, VDS, ID, VDSAT and VTH are given as positive numbers). Noise is the gate-referred
# density, V^2/Hz: the drain current noise of the device alone (ngspice's per-device noise
# summary: the BSIM4 flicker term `1overf` and the channel thermal term `id`) over gm^2 at the
# same bias; flicker at 10 Hz, 1 kHz and fchop, white from the thermal term.
#
# The bench: every (W, L) of both kinds in one circuit, gate and drain of each kind on one
# source each, the drain current of each device through its own 0 V source; VGS swept by .dc at
# each VDS; noise by a .noise at every `noise_every`-th VGS point, the output the sum of a
# kind's drain currents (a CCVS of 1 ohm on a common sense source) so that one analysis gives
# every device's own density in the summary.
namespace eval ::wuchop::gmid {
    # The sweep grid. L (um): the kit's minimum to 20 um, near-log spaced and on the bin edges
    # (0.15 0.18 0.25 0.5 1 2 4 8 20) so that no interpolation straddles a bin. W (um): the finger
    # widths a design may use (a finger's W selects its model bin; the sizer draws whole fingers
    # of one of these). VDS (V): the range the two-stage core's devices sit at (0.2 V tail to
    # 1.3 V second stage). VGS (V): 0 to the supply in steps, by count.
    variable grid {
        L     {0.15 0.18 0.25 0.35 0.5 0.7 1 1.4 2 2.8 4 5.6 8 11 16 20}
        W     {1 2 4 8}
        vds   {0.2 0.5 0.9 1.3}
        vgs   {0 1.8 90}
        noise_every 3
        noise_from  {nfet 0.24 pfet 0.6}
        nf    4
    }
    # (nf: each swept device has nf fingers of width W, and the table holds one finger's share.
    # At the skewed corners a finger's current depends on how many fingers share its device
    # (ss, 1 um fingers: 1 finger 3.44 uA, 2 of 2: 3.58 each, 8 of 8: 3.68 each): the sweep's nf
    # sits in the middle of the 2-16 fingers a sized device has.)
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
    # Operating-point quantities swept (ngspice BSIM4 names).
    variable params {id gm gds cgg cdd vdsat vth}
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
    # the grid's points) and simulated alone must give the gm, ID and VDSAT the table promised
    # within `check_tol` (the issue's 5 %). Three points per kind, {finger-W nf L VDS gm/ID}:
    # strong, moderate and weak inversion, short to long L.
    variable check_points {
        nfet {{2 4 15 0.6 6} {1 8 0.6 1.1 14} {4 2 3 0.35 20}}
        pfet {{8 6 3 0.7 17} {2 4 12 0.45 8} {2 8 0.8 1.0 12}}
    }
    variable check_tol 0.05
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
# model file). Output files: dc_<kind>_<k>.txt (VDS index k) and noise_<kind>_<k>.txt.
proc ::wuchop::gmid::deck {models section temp fchop} {
    variable grid; variable kinds; variable params; variable noise_f
    set t "* wuchop gm/ID sweep: kit section $section, $temp C (written by wuchop gmid)\n"
    append t ".include $models\n.temp $temp\n"
    dict for {kind model} $kinds {
        lassign [polarity $kind] s k
        append t "V${k}g g$k 0 DC 0 AC 1\nV${k}d d$k 0 DC [expr {$s * [lindex [dict get $grid vds] 0]}]\n"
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
    foreach {ki vds kind s k} [biases] {
        append t "alter V${k}d dc = [expr {$s * $vds}]\n"
        append t "dc V${k}g [expr {$s * $a}] [expr {$s * $b}] [expr {$s * $step}]\n"
        # `all`: the saved vectors (looking up hundreds of names costs more than the sweep)
        append t "wrdata dc_${kind}_$ki.txt all\ndestroy all\n"
    }
    append t "delete all\n"
    foreach {ki vds kind s k} [biases] {
        append t "alter V${k}d dc = [expr {$s * $vds}]\n"
        # noise at every `every`-th VGS point: one analysis gives every device's density
        # (the spectral plot is noise1 again after each `destroy all`)
        for {set i [noise_first $kind]} {$i <= $n} {incr i $every} {
            set v [expr {$s * ($a + $step * $i)}]
            append t "alter V${k}g dc = $v\nnoise v(o$k) V${k}g dec 1 [lindex $noise_f 0] $top 1\nsetplot noise1\n"
            append t "wrdata noise_${kind}_${ki}_$i.txt all\ndestroy all\n"
        }
        append t "alter V${k}g dc = 0\n"
    }
    append t [passive_control]
    append t "echo \"@R done 1\"\n.endc\n.end\n"
    return $t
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

# biases -- the deck's bias points in sweep order: {index vds kind sign letter ...}, every kind at
# every VDS of the grid (the index names the VDS in the output files).
proc ::wuchop::gmid::biases {} {
    variable grid; variable kinds
    set out {}
    set ki 0
    foreach vds [dict get $grid vds] {
        foreach kind [dict keys $kinds] { lappend out $ki $vds $kind {*}[polarity $kind] }
        incr ki
    }
    return $out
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
    set curves [dict create]; set noise [dict create]
    set ki 0
    foreach vds [dict get $grid vds] {
        dict for {kind model} $kinds {
            set f [file join $dir dc_${kind}_$ki.txt]
            lassign [wrdata $f] names rows
            if {[llength $rows] != $n} { ::wuchop::util::die "$f: [llength $rows] points, expected $n" GMID }
            set want {}
            foreach l [dict get $grid L] { foreach w [dict get $grid W] { foreach p $params { lappend want "@m.[inst $kind $w $l].m$model\[$p\]" } } }
            set col [columns $names $want $f]
            foreach l [dict get $grid L] {
                foreach w [dict get $grid W] {
                    set c [dict create vgs $vgs]
                    foreach p $params {
                        set j [dict get $col "@m.[inst $kind $w $l].m$model\[$p\]"]
                        # one finger's share of currents, conductances and capacitances
                        set div [expr {$p in {vdsat vth} ? 1.0 : double($nfr)}]
                        dict set c $p [lmap r $rows {expr {abs([lindex $r $j]) / $div}}]
                    }
                    dict set curves [list $kind $w $l $vds] $c
                }
            }
            # noise
            set nvgs {}; set cols [dict create]
            unset -nocomplain nnames
            for {set i [noise_first $kind]} {$i < $n} {incr i $every} {
                set f [file join $dir noise_${kind}_${ki}_$i.txt]
                lassign [wrdata $f] names rows
                lappend nvgs [lindex $vgs $i]
                set fr [lmap r $rows {lindex $r 0}]
                if {![info exists nnames] || $names ne $nnames} {
                    set want {}
                    foreach l [dict get $grid L] { foreach w [dict get $grid W] { foreach c {1overf id} { lappend want "onoise.m.[inst $kind $w $l].m$model.$c" } } }
                    set col [columns $names $want $f]
                    set nnames $names
                }
                foreach l [dict get $grid L] {
                    foreach w [dict get $grid W] {
                        set key [list $kind $w $l $vds]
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
                        dict for {q v} $row { dict lappend cols $key,$q $v }
                    }
                }
            }
            foreach l [dict get $grid L] {
                foreach w [dict get $grid W] {
                    set key [list $kind $w $l $vds]
                    set c [dict create vgs $nvgs]
                    foreach q {fl10 fl1k flchop white} { dict set c $q [dict get $cols $key,$q] }
                    dict set noise $key $c
                }
            }
        }
        incr ki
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
# vgs id gm gds cgg cdd vdsat vth (and the noise quantities at that VGS), or an error when
# GMID is outside the branch.
proc ::wuchop::gmid::curve_at {t key gmid {by gmid}} {
    variable jd_min
    variable touched
    if {[info exists touched]} { dict set touched $key 1 }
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
    # noise at that VGS: log-linear in VGS between the noise points around it
    set n [dict get $t noise $key]
    set nv [dict get $n vgs]
    set v [dict get $out vgs]
    lassign [bracket $nv $v "VGS" [dict get $t path]] i j g
    foreach q {fl10 fl1k flchop white} {
        set a [lindex [dict get $n $q] $i]; set b [lindex [dict get $n $q] $j]
        dict set out $q [expr {($a > 0 && $b > 0) ? exp(log($a) + (log($b) - log($a)) * $g) : $a + ($b - $a) * $g}]
    }
    return $out
}

# point T KIND W L VDS GMID -- the table's device KIND (nfet/pfet), finger width W (um, one of
# the grid's), length L (um) and |VDS| (V) at gm/ID = GMID (S/A), interpolated: linear in VDS,
# power law (log-log) in L between the grid's lengths, linear in VGS along gm/ID. Returns a dict
# in SI of one finger of width W: vgs id gm gds cgg cdd vdsat vth (and per unit width jd = id/W,
# cgg_w, cdd_w in per metre), gm_gds, ft, and the gate-referred noise fl10 fl1k flchop white
# (V^2/Hz, of this one finger). Outside the table: an error naming the table, what and the range.
proc ::wuchop::gmid::point {t kind w l vds gmid {by gmid}} {
    set g [dict get $t grid]
    set path [dict get $t path]
    if {$kind ni {nfet pfet}} { ::wuchop::util::die "$path: device kind '$kind'; expected nfet or pfet" GMID }
    set wi [lsearch -real [dict get $g W] $w]
    if {$wi < 0} {
        ::wuchop::util::die "$path: finger width $w um is not a width of the table ([join [dict get $g W] {, }] um)" GMID
    }
    set w [lindex [dict get $g W] $wi]
    lassign [bracket [dict get $g L] $l "L (um)" $path 1] li lj lf
    lassign [bracket [dict get $g vds] $vds "VDS (V)" $path] vi vj vf
    set pts {}
    foreach {lk lw} [list $li [expr {1 - $lf}] $lj $lf] {
        set row {}
        foreach {vk vw} [list $vi [expr {1 - $vf}] $vj $vf] {
            lappend row [curve_at $t [list $kind $w [lindex [dict get $g L] $lk] [lindex [dict get $g vds] $vk]] $gmid $by] $vw
        }
        lappend pts $row $lw
    }
    # VDS: linear; L: log-log for positive quantities (a power law), linear otherwise
    set out [dict create]
    foreach q [dict keys [lindex $pts 0 0]] {
        set byl {}
        foreach {row lw} $pts {
            lassign $row a wa b wb
            lappend byl [expr {[dict get $a $q] * $wa + [dict get $b $q] * $wb}] $lw
        }
        lassign $byl x wx y wy
        dict set out $q [expr {($x > 0 && $y > 0) ? exp(log($x) * $wx + log($y) * $wy) : $x * $wx + $y * $wy}]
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
# another section is a planted fault). Echoes `@C kind k id gm vdsat`.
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
            foreach q {id gm vdsat} {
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
# err ok}, promised = nf x the table's one-finger value (vdsat: the finger's own).
proc ::wuchop::gmid::check {t jobdir {section ""} {temp ""}} {
    variable check_points; variable check_tol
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
            foreach q {id gm vdsat} {
                set want [expr {$q eq "vdsat" ? [dict get $p $q] : $nf * [dict get $p $q]}]
                if {![dict exists $got [list $kind $k $q]]} {
                    ::wuchop::util::die "$dir/ngspice.log: no $q of check point $kind $k" GMID
                }
                set v [dict get $got [list $kind $k $q]]
                set err [expr {($v - $want) / $want}]
                lappend rows [dict create kind $kind wf $wf nf $nf l $l vds $vds gmid $gmid q $q \
                    promised $want got $v err $err ok [within $err]]
            }
            incr k
        }
    }
    return $rows
}

# within ERR -- does a relative error ERR keep the table's promise (|ERR| <= check_tol)?
proc ::wuchop::gmid::within {err} {
    variable check_tol
    return [expr {abs($err) <= $check_tol}]
}

# check_text ROWS -- the cross-check as printed lines.
proc ::wuchop::gmid::check_text {rows} {
    variable check_tol
    set t ""
    foreach r $rows {
        append t [format "  %s %3d x %g um / %-5g VDS %-4g gm/ID %-4g %-5s table %-10.4g sim %-10.4g %+6.2f %% %s\n" \
            [dict get $r kind] [dict get $r nf] [dict get $r wf] [dict get $r l] [dict get $r vds] [dict get $r gmid] \
            [dict get $r q] [dict get $r promised] [dict get $r got] [expr {100 * [dict get $r err]}] \
            [expr {[dict get $r ok] ? "ok" : "FAIL (limit [expr {100 * $check_tol}] %)"}]]
    }
    return $t
}

# ---------------------------------------------------------------------------- fixture

# slice T KEYS -- table T cut down to the curves KEYS (and their noise), the grid and passives
# kept: a fixture that answers exactly the lookups that touch only KEYS, and errors on others.
proc ::wuchop::gmid::slice {t keys} {
    set out [dict create]
    foreach k {kit section temp fchop grid passives} { dict set out $k [dict get $t $k] }
    set c [dict create]; set n [dict create]
    foreach key [lsort -unique $keys] {
        dict set c $key [dict get $t curves $key]
        dict set n $key [dict get $t noise $key]
    }
    dict set out curves $c
    dict set out noise $n
    return $out
}

# fixture CFG TABLE OUT -- write OUT, the slice of TABLE (a full table) that the sizer (nominal
# table only, no closing simulation) and the table's cross-check points read: the committed
# fixture tests/cases/gmid/ that lets tests size without a sweep. Returns the number of curves.
proc ::wuchop::gmid::fixture {cfg table out} {
    variable touched
    variable check_points
    set t [load $table]
    set touched [dict create]
    ::wuchop::size::chain $cfg [dict create $::wuchop::size::nominal $t]
    dict for {kind pts} $check_points {
        foreach pt $pts { lassign $pt wf nf l vds gmid; point $t $kind $wf $l $vds $gmid }
    }
    set keys [dict keys $touched]
    unset touched
    set s [slice $t $keys]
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
        if {[llength $fails]} { lappend bad "$n: [llength $fails] of [llength $rows] promises off by more than [expr {100 * $::wuchop::gmid::check_tol}] %" }
    }
    if {[llength $bad]} { ::wuchop::util::die "gm/ID table cross-check failed: [join $bad {; }]" GMID }
}

# gmid-sets: the names of the table sets, one a line (for the Makefile).
proc ::wuchop::cli::gmid-sets {opts} {
    puts [join [dict keys [::wuchop::gmid::sets]] \n]
}
