# arrays bench: Cin and Cfb of both sides as the run's netlist draws them (P:
# ::wuchop::cellbench::run).
#
# Figures:
#   ratio_err   100 (Cin/Cfb / G - 1) (%), G = 10^(target.gain/20) the closed-loop gain the
#               configuration asks for (the sizer's step 3 turns it into cap.in.n/cap.fb.n units),
#               the worse side; Cin and Cfb each from an .ac at `f` of the array alone (deck `ac`):
#               C = Im(Y)/(2 pi f), one plate driven, the other held by a source whose current is Y
#   noise_gain  (Cin + Cfb + Cp)/Cin, the worse side, Cp the input pair's Cgg in the CCIA's checked
#               .op (::wuchop::cell::ccia::op, echo op_cgg1)
# Second methods:
#   ratio_err   a transient charge divider (deck `div`): Cin's plates held, a step dV on Cfb's free
#               plate moves the input node by dVx = dV Cfb/(Cin + Cfb): Cin/Cfb = (dV - dVx)/dVx
#   noise_gain  the kit's cap_mim_m3_1 model evaluated by hand (its carea expression at the
#               array's W, L and mult, times m: ::wuchop::kit::value) with the same Cp
namespace eval ::wuchop::cell::arrays {
    # the .ac frequency (Hz); the divider's step (V), its time (s), the end of the run (s) and
    # the bench-only resistor that gives the floating input node its DC (ohm: tau ~ 10 s)
    variable bench {f 1e3 step 0.1 t_step 1e-6 t_end 5e-6 rdc 1e12}
    # the second methods' agreement: ratio_err in % points, noise_gain relative
    variable tol {ratio_err 0.05 noise_gain 1e-3}
}

# decks P -- `ac` (the four arrays' admittances) and `div` (the charge divider).
proc ::wuchop::cell::arrays::decks {p} {
    variable bench
    set f ::wuchop::sim::fmt
    set cfg [dict get $p cfg]
    set vcm [$f [dict get $cfg vcm]]; set vocm [$f [dict get $cfg vocm]]
    set pi2f [$f [expr {2 * acos(-1) * [dict get $bench f]}]]
    # ac: xa drives Cin's plates (ap, an), xb Cfb's (fp, fn); x held by sources at vcm
    set t [::wuchop::cell::ccia::circuit $p]
    append t "Vxpa xpa 0 DC $vcm\nVxna xna 0 DC $vcm\nVda da 0 DC $vcm AC 1\nVdna dna 0 DC $vcm AC 1\nVfa fa 0 DC $vocm\n"
    append t "xa da dna xpa xna fa fa arrays\n"
    append t "Vxpb xpb 0 DC $vcm\nVxnb xnb 0 DC $vcm\nVdb db 0 DC $vocm AC 1\nVdnb dnb 0 DC $vocm AC 1\nVab ab 0 DC $vcm\n"
    append t "xb ab ab xpb xnb db dnb arrays\n"
    append t ".control\nset num_threads=1\nset noaskquit\nac lin 1 [$f [dict get $bench f]] [$f [dict get $bench f]]\n"
    foreach {name src} {cin_p vxpa cin_n vxna cfb_p vxpb cfb_n vxnb} {
        append t "let $name = abs(imag(i($src))) / $pi2f\necho \"@R $name \$&$name\"\n"
    }
    append t "echo \"@R done 1\"\n.endc\n.end\n"
    # div: Cin's plates held at vcm, a step on Cfb's plates
    lassign [lmap k {step t_step t_end rdc} {dict get $bench $k}] dv ts te rdc
    set d [::wuchop::cell::ccia::circuit $p]
    append d "Vh h 0 DC $vcm\nVs s 0 PWL(0 $vocm [$f $ts] $vocm [$f [expr {$ts + 10e-9}]] [$f [expr {[dict get $cfg vocm] + $dv}]])\n"
    append d "Vr vr 0 DC $vcm\nRdp xp vr [$f $rdc]\nRdn xn vr [$f $rdc]\n"
    append d "xc h h xp xn s s arrays\n"
    append d ".control\nset num_threads=1\nset noaskquit\noption reltol=1e-7 vntol=1e-12 abstol=1e-18\n"
    append d "tran [$f [expr {$ts / 100}]] [$f $te] 0 [$f [expr {$ts / 100}]]\n"
    set t0 [$f [expr {0.9 * $ts}]]
    foreach n {s xp xn} {
        append d "meas tran ${n}0 find v($n) at=$t0\nmeas tran ${n}1 find v($n) at=[$f $te]\nlet d_$n = ${n}1 - ${n}0\necho \"@R div_$n \$&d_$n\"\n"
    }
    append d "echo \"@R done 1\"\n.endc\n.end\n"
    return [dict create ac $t div $d]
}

# hand P -- dict cin cfb (F): the kit's cap_mim_m3_1 carea at each array's W, L and mult, times m.
proc ::wuchop::cell::arrays::hand {p} {
    set cell sky130_fd_pr__cap_mim_m3_1
    set models [dict get $p models]
    set e [dict get [::wuchop::kit::subckt $models $cell] params carea]
    set out [dict create]
    foreach {name kind nets props} [::wuchop::cells::devices arrays [dict get $p cfg]] {
        set m [dict get $props MF]
        set sc [::wuchop::kit::scope $models $cell [dict create w [dict get $props W] l [dict get $props L] mult $m]]
        dict set out $name [expr {[::wuchop::kit::value $e $sc] * $m}]
    }
    return $out
}

# parse P DIRS -- ratio_err (%) and noise_gain, each with its second.
proc ::wuchop::cell::arrays::parse {p dirs} {
    variable tol
    set cfg [dict get $p cfg]
    set e [::wuchop::cell::ccia::op $p $dirs]
    set where "arrays at [dict get $p run].[dict get $p reading]"
    set cp [expr {abs([::wuchop::cellbench::num $e op_cgg1 $where])}]
    set a [::wuchop::cellbench::echoes [::wuchop::cellbench::log $dirs arrays.ac]]
    set d [::wuchop::cellbench::echoes [::wuchop::cellbench::log $dirs arrays.div]]
    set h [hand $p]
    set g [expr {10 ** ([dict get $cfg target.gain] / 20.0)}]
    set units [expr {double([dict get $cfg cap.in.n]) / [dict get $cfg cap.fb.n]}]
    set dvs [::wuchop::cellbench::num $d div_s $where]
    set ratio_err ""; set ng ""; set ctx [dict create gain_ratio $g unit_ratio $units cp_F $cp]
    foreach s {p n} S {P N} {
        set cin [::wuchop::cellbench::num $a cin_$s $where]
        set cfb [::wuchop::cellbench::num $a cfb_$s $where]
        set err [expr {100 * ($cin / $cfb / $g - 1)}]
        set dvx [::wuchop::cellbench::num $d div_x$s $where]
        if {$dvx == 0} { ::wuchop::util::die "$where: the charge divider did not move x$s" CCIA }
        set err2 [expr {100 * (($dvs - $dvx) / $dvx / $g - 1)}]
        set n1 [expr {($cin + $cfb + $cp) / $cin}]
        set hin [dict get $h CIN$S]; set hfb [dict get $h CFB$S]
        set n2 [expr {($hin + $hfb + $cp) / $hin}]
        dict set ctx side_$s [dict create cin_pF [expr {1e12 * $cin}] cfb_pF [expr {1e12 * $cfb}] \
            ratio [expr {$cin / $cfb}] ratio_div [expr {($dvs - $dvx) / $dvx}] \
            units_err_pct [expr {100 * ($cin / $cfb / $units - 1)}] \
            cin_hand_pF [expr {1e12 * $hin}] cfb_hand_pF [expr {1e12 * $hfb}] noise_gain $n1]
        if {$ratio_err eq "" || abs($err) > abs($ratio_err)} { set ratio_err $err; set ratio_err2 $err2; set rs $s }
        if {$ng eq "" || $n1 > $ng} { set ng $n1; set ng2 $n2; set ns $s }
    }
    return [dict create \
        figures [dict create ratio_err $ratio_err noise_gain $ng] \
        second [dict create \
            ratio_err [dict create value $ratio_err2 abs [dict get $tol ratio_err] \
                method "transient charge divider on side $rs: a [dict get $::wuchop::cell::arrays::bench step] V step on Cfb's plate with Cin's held, Cin/Cfb = (dV - dVx)/dVx"] \
            noise_gain [dict create value $ng2 rel [dict get $tol noise_gain] \
                method "the kit's cap_mim_m3_1 carea at the drawn W, L, mult, times m (side $ns), with the .op's Cp"]] \
        ctx $ctx]
}
