# pseudores bench: the pseudo-resistors xprp, xprn (input node x to vcm) in the CCIA's checked
# .op, and one cell alone (P: ::wuchop::cellbench::run).
#
# Figures (from ::wuchop::cell::ccia::op, the worse of the two sides):
#   r       small-signal R (Gohm): the devices in series, each 1/(gds + gbd): its channel and its
#           drain junction, which lies across it (gate, source and well on one net); ngspice puts
#           its gmin (1e-12 S) inside gbd, so R cannot read above ~2 Tohm a pair: at tt and ss the
#           figure is gmin's, a lower bound of the device's (tens of Tohm and more); at ff 85 C the
#           junction's own leakage sets it
#   dc_err  the DC displacement of the input nodes (mV): max |v(x) - vcm| of both sides. The .op
#           check refuses an input node more than its `x` limit (20 mV) off vcm before any figure
#           is read, so a node pulled to a rail (wells at vdd) is refused, never reported
# Second methods:
#   r       deck `r`: one cell alone between vcm and a source at vcm, .ac 1/Re(Y) at `f`; and a
#           two-point .dc (vcm -+ `dv`): R = 2 dv/dI, kept beside it (ctx)
#   dc_err  the same displacement read through the cells' own devices: v(a) - v(b) = the sum over
#           the pairs of VDS(MB) - VDS(MA) (the .op's device quantities, not its node voltages)
namespace eval ::wuchop::cell::pseudores {
    variable bench {f 0.1 dv 1e-3}
    # the second methods' agreement: r relative, dc_err absolute (mV)
    variable tol {r 0.05 dc_err 0.01}
}

# decks P -- `r`: one cell alone at vcm.
proc ::wuchop::cell::pseudores::decks {p} {
    variable bench
    set f ::wuchop::sim::fmt
    set vcm [dict get $p cfg vcm]; set dv [dict get $bench dv]
    set t [::wuchop::cell::ccia::circuit $p]
    append t "Vb b 0 DC [$f $vcm]\nVa a 0 DC [$f $vcm] AC 1\nx1 a b pseudores\n"
    append t ".control\nset num_threads=1\nset noaskquit\noption reltol=1e-6 abstol=1e-20 vntol=1e-10\n"
    append t "ac lin 1 [$f [dict get $bench f]] [$f [dict get $bench f]]\nlet y = -i(va)\nlet rac = 1 / real(y)\necho \"@R r_ac \$&rac\"\n"
    append t "dc Va [$f [expr {$vcm - $dv}]] [$f [expr {$vcm + $dv}]] [$f [expr {2 * $dv}]]\n"
    append t "let ia = i(va)\nlet i0 = ia\[0\]\nlet i1 = ia\[1\]\nlet rdc = [$f [expr {2 * $dv}]] / (i0 - i1)\necho \"@R r_dc \$&rdc\"\n"
    append t "echo \"@R done 1\"\n.endc\n.end\n"
    return [dict create r $t]
}

# parse P DIRS -- r (Gohm) and dc_err (mV), each with its second.
proc ::wuchop::cell::pseudores::parse {p dirs} {
    variable tol
    set cfg [dict get $p cfg]
    set e [::wuchop::cell::ccia::op $p $dirs]
    set where "pseudores at [dict get $p run].[dict get $p reading]"
    set vcm [dict get $cfg vcm]
    set devs [::wuchop::cells::devices pseudores $cfg]
    set r ""; set err ""; set ctx [dict create]
    foreach inst {xprp xprn} x {xp xn} {
        set ri 0.0; set vab 0.0
        foreach {dn kind nets props} $devs {
            set d [string tolower $dn]
            set g [expr {[::wuchop::cellbench::num $e dev_${inst}_${d}_gds $where] + [::wuchop::cellbench::num $e dev_${inst}_${d}_gbd $where]}]
            set ri [expr {$ri + 1.0 / $g}]
            set vds [::wuchop::cellbench::num $e dev_${inst}_${d}_vds $where]
            # MA (source on the a side) counts -VDS, MB (source on the b side) +VDS
            set vab [expr {$vab + ([string match MA* $dn] ? -$vds : $vds)}]
        }
        set ex [expr {1e3 * abs([::wuchop::cellbench::num $e op_$x $where] - $vcm)}]
        dict set ctx $inst [dict create r_Gohm [expr {$ri / 1e9}] dc_err_mV $ex dc_err_dev_mV [expr {1e3 * abs($vab)}]]
        if {$r eq "" || $ri < $r} { set r $ri }
        if {$err eq "" || $ex > $err} { set err $ex; set err2 [expr {1e3 * abs($vab)}] }
    }
    set s [::wuchop::cellbench::echoes [::wuchop::cellbench::log $dirs pseudores.r]]
    set rac [::wuchop::cellbench::num $s r_ac $where]
    set rdc [::wuchop::cellbench::num $s r_dc $where]
    dict set ctx r_dc_Gohm [expr {$rdc / 1e9}]
    dict set ctx gmin_limited [expr {$r > 0.5e12}]
    return [dict create \
        figures [dict create r [expr {$r / 1e9}] dc_err $err] \
        second [dict create \
            r [dict create value [expr {$rac / 1e9}] rel [dict get $tol r] \
                method "one cell alone at vcm: .ac 1/Re(Y) at [dict get $::wuchop::cell::pseudores::bench f] Hz (two-point .dc beside it in ctx)" dc_Gohm [expr {$rdc / 1e9}]] \
            dc_err [dict create value $err2 abs [dict get $tol dc_err] \
                method "the displacement through the cells' devices: sum of VDS(MB) - VDS(MA) at the .op"]] \
        ctx $ctx]
}
