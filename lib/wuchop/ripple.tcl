# wuchop::ripple -- the output ripple of a capacitively-coupled chopper amplifier (CCIA):
# the regime and the peak-to-peak ripple from the closed forms of T. N. Lin, B. Wang, A. Bermak,
# "Analysis of Output Ripple Shape and Amplitude in Chopper Instrumentation Amplifier" (IEEE
# TCAS-II, 2022), Section II, eqs. (5)-(13), and the exact periodic steady state of the full
# linear model.
#
# The linear model (one half of the fully differential amplifier; voltages are differential,
# gm1 and gm2 the transconductance of one device, every capacitor the one of one side):
#   input node  g: Cin to the (chopped, grounded) input, Cfb to the chopped output, Cp to ground
#   stage 1:    i1 = gm1 (v_g + Vos), chopped back to baseband at the first-stage output,
#               into node 1 (Ro1 to ground)
#   stage 2:    node 1 - Rm - Cm - out (Miller branch);  gm2 v1 pulled from out; Ro2, CL at out
# In baseband (everything multiplied by the chop sign m(t) = +-1) the input node follows the
# output through the capacitive divider, v_g = beta vout with
#   beta = Cfb / (Cin + Cfb + Cp),    G = 1/beta = 1 + (Cin + Cp)/Cfb   (eq 5 with Cp = 0),
# the output is loaded by CL' = CL + Cfb (1 - beta), and the offset enters as the square wave
# m(t) Vos. Between chop events the model is linear and time-invariant, driven by +-Vos.
# At each event the feedback chopper swaps the two Cfb plates (with their charge) between the
# outputs: charge conservation on each output (Cm keeps its charge: it sits behind Rm) gives
#   vout+ = rho vout-,   rho = (CL - c)/(CL + c),   c = Cfb (1 - beta)
# (found by the benches: 4.3 % per event with CL 4.5 pF, Cfb 100 fF; an ideal second stage
# restores the output at once, a finite gm2 within CL'/gm2).
#
# Closed forms (ideal second stage: node 1 a virtual ground, infinite loop gain):
#   tau = (Cm/gm1) G              (eq 5)      Tcp = 1/(2 fchop)          (eq 6)
#   tri = Vos gm1 Tcp / Cm        (eq 8)      rc  = 2 Vos G tanh(Tcp/(2 tau))   (eq 10)
#   sq  = 2 Vos G                 (eq 11)     step = 2 Vos G k/(1+k)     (eq 13)
# with d = Rm - 1/gm2 and k = gm1 d beta (eq 13 written as 2 Vos G gm1 d/(G + gm1 d)).
#
# How the step and the settling ripple combine (derived here; the paper says only that the
# step "stacks on the initial voltage" of eq 9). With node 1 at the quasi-static point
# v1 = iR/gm2 (CL/gm2 << Tcp), vout = -vc - d iR, where vc is the voltage on Cm and iR the
# first-stage current. The step in vout feeds back through beta, so
#   iR = gm1 (m Vos - beta vc)/(1+k),   vout = -(vc + d gm1 m Vos)/(1+k):
# vc settles with tau' = tau (1+k) towards m Vos G, and vout jumps by 2 d gm1 Vos/(1+k) at each
# chop event. Both signs of d give the same peak-to-peak (for d > 0 the jump runs with the
# following ramp, for d < 0 it overshoots the preceding one):
#   pp = 2 Vc/(1+k) + |step|,   Vc = Vos G tanh(Tcp/(2 tau'))
# i.e. the settling ripple of tau' scaled by 1/(1+k), plus |eq 13|. `closed` is the regime's
# form taken at tau' (tri' = Vos G Tcp/tau', rc', sq) divided by (1+k), plus |step|; with
# Rm = 1/gm2 (k = 0) it is eq 8, 10 or 11 itself. In the square regime with d > 0 it gives
# 2 Vos G again: the paper's "the step has little impact on the square ripple".
#
# Regimes (derived): eq 10 is exact for the ideal model; eq 8 over-predicts it by
# (x/2)/tanh(x/2) and eq 11 by 1/tanh(x/2), x = Tcp/tau'. The regime is triangular where eq 8
# stays within `formtol` of eq 10, square where eq 11 does, RC-settling between. The bounds
# on tau'/Tcp are solved below (formtol 3 %: triangular >= 1.66, square <= 0.237).
#
# Validity of the closed forms (includes the second stage): the output follows the ideal
# output through the lag tau2 = CL'/gm2 of the second stage. At each chop event the lagged
# output misses the extreme by (derived for a first-order lag, slopes s1 before and s2 after
# the event, jump J = |step|):
#   jump continuing the prior ramp (d <= 0): loss = s2 tau2 ln(1 + s1/s2 + J/(s2 tau2))
#   jump with the following ramp  (d > 0):   loss = J + s2 tau2 ln(1 + (s1 tau2 - J)/(s2 tau2)),
#                                            or s1 tau2 when s1 tau2 <= J
# and the feedback chopper's charge swap (below) cuts the lagged output's excursion past the
# event, leaving the pre-event value s1 tau2 short: the estimate takes the larger loss
# (a triangle gives 2 ln2 tau2/Tcp: with gm2 = 921 nS, CL = 4.5 pF, Tcp = 25 us eq 8 is ~35 %
# high). Finite loop gain beta A (A = gm1 Ro1 gm2 Ro2) lowers the ripple by 1/(1 + beta A).
# The closed form's estimated error against the full linear model is
#   esterr = form error of its regime at the point (eq 8: (x/2)/tanh(x/2) - 1, eq 11:
#            1/tanh(x/2) - 1, eq 10: 0; x = Tcp/tau') + lag + gain error,
# all three over-predictions, so they add. The closed form is valid (valid 1) when
# esterr <= `esttol` (4 %: 1 % under the 5 % that the benches hold it to, for the estimate's
# second-order terms) and tau2 <= tau'/10 and Tcp/10 (where the first-order lag estimate holds).
namespace eval ::wuchop::ripple {
    variable formtol 0.03     ;# regime bound: a regime's form within 3 % of eq 10
    variable esttol  0.04     ;# validity: estimated closed-form error (form + lag + gain) at most 4 %
    variable steptol 0.05     ;# step flag: |step| above 5 % of the closed ripple
    variable samples 2000     ;# samples of one half period in the exact model's extremum search
    variable shapetol 0.03    ;# waveform shape: a one-pole fit within 3 % rms of the half swing
    # Options of `wuchop ripple`: name -> {unit required meaning}
    variable options {
        gm1   {S   1 "first-stage transconductance (one input device)"}
        cm    {F   1 "Miller capacitor"}
        cin   {F   1 "input capacitor"}
        cfb   {F   1 "feedback capacitor"}
        fchop {Hz  1 "chopping frequency"}
        vos   {V   1 "input offset of the first stage (sign kept, ripple uses |vos|)"}
        gm2   {S   0 "second-stage transconductance (absent: ideal second stage)"}
        rm    {ohm 0 "nulling resistor (absent: 1/gm2)"}
        cl    {F   0 "load capacitor at each output (absent: 0)"}
        ro1   {ohm 0 "first-stage output resistance (absent: infinite)"}
        ro2   {ohm 0 "second-stage output resistance (absent: infinite)"}
        cp    {F   0 "parasitic capacitance of the input node (absent: 0)"}
    }
    # What `wuchop ripple` prints after its inputs (each input in its option's unit), in order:
    # key -> unit, SI; "-" for a number without a unit, a word or a flag.
    variable figures {
        tau s  tcp s  ratio -  regime -  tri V  rc V  sq V  step V  closed V  exact V
        valid -  stepflag -  tau2 s  lag -  gain -  esterr -  k -
    }
    # A sized design (`wuchop ripple -run JOB`): model parameter -> the key of the configuration
    # merged with its design (build/JOB/size/design.cfg) that holds it; the sizer writes the
    # ripple.* keys (::wuchop::size::design), Cin and Cfb are the design's own at tt.
    variable design_keys {
        gm1 ripple.gm1  gm2 ripple.gm2  cm ripple.cm  rm ripple.rm  cin sized.cin  cfb sized.cfb
        cp ripple.cp  cl ripple.cl  ro1 ripple.ro1  ro2 ripple.ro2  fchop fchop
    }
    # The offset a sized design is evaluated at unless -vos is given: 1 mV, the one the sizer's
    # report predicts its ripple at (size/report.txt, step 6), so that `wuchop ripple -run JOB`
    # prints the report's figures. The model is linear in |Vos|: the ripple at another offset
    # is this one scaled.
    variable design_vos 1e-3
    # Faults a test may plant in the model (never used by the flow):
    #   gm1x2    the model is fed twice gm1
    #   stepsign the step is subtracted from the settling ripple instead of added
    #   dsign    the model takes Rm - 1/gm2 with the wrong sign (pp is nearly even in it where
    #            the second stage is fast: the sign shows where the lag shapes the step)
    #   cpsign   the input parasitic Cp is subtracted from Cin instead of added
    variable faults {gm1x2 stepsign dsign cpsign}
}

# ---------------------------------------------------------------------------- input

# value OPT TEXT UNIT -- the SI number of TEXT given for option OPT: a number with an optional
# SI prefix (f p n u m k M G, or meg) and optionally the unit UNIT; e.g. 50p, 50pF, 1.2Mohm.
proc ::wuchop::ripple::value {opt text unit} {
    set pre {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 M 1e6 meg 1e6 Meg 1e6 MEG 1e6 G 1e9}
    set want "a positive number in $unit, e.g. [dict get {S 10uS F 50pF Hz 20kHz V 8mV ohm 1Meg} $unit]"
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} $text -> num suf]} {
        ::wuchop::util::die "option -$opt: '$text' is not a number; expected $want"
    }
    set mult 1.0
    set rest $suf
    foreach p {meg Meg MEG f p n u m k M G} {
        if {[string match $p* $suf] && [string length $suf] > 0} {
            set r [string range $suf [string length $p] end]
            if {$r eq "" || [string equal -nocase $r $unit]} {
                set mult [dict get $pre $p]; set rest $r; break
            }
        }
    }
    if {$rest ne "" && ![string equal -nocase $rest $unit]} {
        ::wuchop::util::die "option -$opt: unit suffix '$suf' in '$text' is not known; expected $want"
    }
    set v [expr {double($num) * $mult}]
    if {![string is double -strict $v] || $v != $v || abs($v) == Inf} {
        ::wuchop::util::die "option -$opt: '$text' is not finite; expected $want"
    }
    return $v
}

# vos TEXT -- the offset (V) of option -vos: any sign, not zero.
proc ::wuchop::ripple::vos {text} {
    set v [value vos $text V]
    if {$v == 0} { ::wuchop::util::die "option -vos: zero offset gives no ripple; expected a nonzero voltage, e.g. 8mV" }
    return $v
}

# params OPTS -- the checked parameter dict of the model from OPTS (option -> text, without
# the dash). Missing required options, zero or negative values and unknown options are errors
# naming the option and what was expected. Optional ones absent are left out.
proc ::wuchop::ripple::params {opts} {
    variable options
    set p [dict create]
    dict for {k text} $opts {
        if {![dict exists $options $k]} {
            ::wuchop::util::die "unknown option -$k; expected one of -[join [dict keys $options] {, -}]"
        }
        lassign [dict get $options $k] unit
        set v [value $k $text $unit]
        if {$k eq "vos"} {
            set v [vos $text]
        } elseif {$k in {cp cl}} {
            if {$v < 0} { ::wuchop::util::die "option -$k: '$text' is negative; expected 0 or more $unit" }
        } elseif {$v <= 0} {
            ::wuchop::util::die "option -$k: '$text' is [expr {$v == 0 ? {zero} : {negative}}]; expected a positive value in $unit ([lindex [dict get $options $k] 2])"
        }
        dict set p $k $v
    }
    dict for {k r} $options {
        if {[lindex $r 1] && ![dict exists $p $k]} {
            ::wuchop::util::die "option -$k missing; expected [lindex $r 2] in [lindex $r 0]"
        }
    }
    if {[dict exists $p rm] && ![dict exists $p gm2]} {
        ::wuchop::util::die "option -rm given without -gm2; expected -gm2 too (the step depends on Rm - 1/gm2)"
    }
    return $p
}

# ---------------------------------------------------------------------------- derived values

# derived P ?FAULT? -- dict of the quantities every form uses: G beta tau tcp d k tau2 clp gloop.
proc ::wuchop::ripple::derived {p {fault ""}} {
    set gm1 [dict get $p gm1]
    if {$fault eq "gm1x2"} { set gm1 [expr {2 * $gm1}] }
    set cm [dict get $p cm]; set cin [dict get $p cin]; set cfb [dict get $p cfb]
    set cp [::wuchop::util::dget $p cp 0.0]
    if {$fault eq "cpsign"} { set cp [expr {-$cp}] }
    set G [expr {1.0 + ($cin + $cp) / $cfb}]
    set beta [expr {1.0 / $G}]
    set tcp [expr {0.5 / [dict get $p fchop]}]
    set tau [expr {$cm / $gm1 * $G}]
    set clp [expr {[::wuchop::util::dget $p cl 0.0] + $cfb * (1.0 - $beta)}]
    set d 0.0; set tau2 0.0; set gm2 ""
    if {[dict exists $p gm2]} {
        set gm2 [dict get $p gm2]
        set rm [::wuchop::util::dget $p rm [expr {1.0 / $gm2}]]
        set d [expr {$rm - 1.0 / $gm2}]
        if {abs($d * $gm2) < 1e-9} { set d 0.0 }   ;# Rm = 1/gm2 to rounding
        if {$fault eq "dsign"} { set d [expr {-$d}] }
        set tau2 [expr {$clp / $gm2}]
    }
    set k [expr {$gm1 * $d * $beta}]
    if {$k <= -0.9} {
        ::wuchop::util::die "Rm - 1/gm2 = [format %.4g $d] ohm gives k = gm1 (Rm - 1/gm2) beta = [format %.3g $k]:\
            the step model needs k > -0.9; expected Rm nearer 1/gm2"
    }
    set gloop Inf
    if {[dict exists $p ro1] && [dict exists $p ro2] && $gm2 ne ""} {
        set gloop [expr {$beta * $gm1 * [dict get $p ro1] * $gm2 * [dict get $p ro2]}]
    }
    return [dict create gm1 $gm1 G $G beta $beta tau $tau tcp $tcp d $d k $k tau2 $tau2 \
        clp $clp gloop $gloop taup [expr {$tau * (1.0 + $k)}]]
}

# bounds -- {tri sq}: the tau/Tcp at which eq 8 (resp. eq 11) leaves formtol of eq 10,
# solved by bisection (x = Tcp/tau; (x/2)/tanh(x/2) and 1/tanh(x/2) are monotonic).
proc ::wuchop::ripple::bounds {} {
    variable formtol
    variable _bounds
    if {[info exists _bounds]} { return $_bounds }
    # triangular: (x/2)/tanh(x/2) = 1 + formtol, x in (1e-6, 10)
    set lo 1e-6; set hi 10.0
    for {set i 0} {$i < 200} {incr i} {
        set x [expr {($lo + $hi) / 2}]
        if {($x / 2) / tanh($x / 2) > 1 + $formtol} { set hi $x } else { set lo $x }
    }
    set rtri [expr {1.0 / $lo}]
    # square: 1/tanh(x/2) = 1 + formtol
    set lo 1e-6; set hi 100.0
    for {set i 0} {$i < 200} {incr i} {
        set x [expr {($lo + $hi) / 2}]
        if {1.0 / tanh($x / 2) > 1 + $formtol} { set lo $x } else { set hi $x }
    }
    set rsq [expr {1.0 / $hi}]
    set _bounds [list $rtri $rsq]
    return $_bounds
}

# regime RATIO -- triangular, rc-settling or square for tau'/Tcp = RATIO.
proc ::wuchop::ripple::regime {ratio} {
    lassign [bounds] rtri rsq
    if {$ratio >= $rtri} { return triangular }
    if {$ratio <= $rsq} { return square }
    return rc-settling
}

# ---------------------------------------------------------------------------- closed forms

# closed P ?FAULT? -- dict of the closed forms and the combined closed ripple:
# tri rc sq step (eqs 8, 10, 11, 13 as the paper writes them), regime, closed, and the
# validity estimate: lag (second-stage lag error), gain (finite loop gain error), esterr, valid.
proc ::wuchop::ripple::closed {p {fault ""}} {
    variable esttol
    variable steptol
    set q [derived $p $fault]
    dict with q {}
    set vos [expr {abs([dict get $p vos])}]
    set cm [dict get $p cm]
    set tri [expr {$vos * $gm1 * $tcp / $cm}]
    set rc  [expr {2 * $vos * $G * tanh($tcp / (2 * $tau))}]
    set sq  [expr {2 * $vos * $G}]
    set step [expr {2 * $vos * $G * $k / (1 + $k)}]
    set ratio [expr {$tau / $tcp}]
    set rp [expr {$taup / $tcp}]
    set reg [regime $rp]
    # the regime's form at tau', scaled by 1/(1+k), plus |step|
    set hx [expr {$tcp / (2 * $taup)}]
    switch -- $reg {
        triangular  { set ramp [expr {$vos * $G * $tcp / $taup}]; set ferr [expr {$hx / tanh($hx) - 1}] }
        rc-settling { set ramp [expr {2 * $vos * $G * tanh($hx)}];  set ferr 0.0 }
        square      { set ramp [expr {2 * $vos * $G}];              set ferr [expr {1.0 / tanh($hx) - 1}] }
    }
    set sgn [expr {$fault eq "stepsign" ? -1 : 1}]
    set cl [expr {$ramp / (1 + $k) + $sgn * abs($step)}]
    # second-stage lag estimate (see the header): slopes of the ideal output before (s1) and
    # after (s2) a chop event, the jump J
    set vc [expr {$vos * $G * tanh($tcp / (2 * $taup))}]
    set s2 [expr {($vos * $G + $vc) / ($taup * (1 + $k))}]
    set s1 [expr {($vos * $G - $vc) / ($taup * (1 + $k))}]
    set J [expr {abs($step)}]
    set loss 0.0
    if {$tau2 > 0} {
        if {$d <= 0} {
            set loss [expr {$s2 * $tau2 * log(1 + $s1 / $s2 + $J / ($s2 * $tau2))}]
        } elseif {$s1 * $tau2 > $J} {
            set loss [expr {$J + $s2 * $tau2 * log(1 + ($s1 * $tau2 - $J) / ($s2 * $tau2))}]
        } else {
            set loss [expr {$s1 * $tau2}]
        }
        set loss [expr {max($loss, $s1 * $tau2)}]
    }
    set pp0 [expr {2 * $vc / (1 + $k) + $J}]
    set lag [expr {2 * $loss / $pp0}]
    set gain [expr {$gloop == Inf ? 0.0 : 1.0 / (1.0 + $gloop)}]
    set esterr [expr {$ferr + $lag + $gain}]
    set valid [expr {$esterr <= $esttol && $tau2 <= 0.1 * $taup && $tau2 <= 0.1 * $tcp}]
    set flag [expr {$J > $steptol * $cl}]
    return [dict create tau $tau tcp $tcp ratio $ratio regime $reg tri $tri rc $rc sq $sq \
        step $step closed $cl valid $valid stepflag $flag tau2 $tau2 lag $lag gain $gain \
        esterr $esterr k $k]
}

# ---------------------------------------------------------------------------- exact model

# system P ?FAULT? -- {A B C D J}: the state equations x' = A x + B w, y = C x + D w of the
# baseband linear model with input w = m(t) Vos and output y = vout (differential), and the
# jump x+ = J x- at each chop event (the feedback chopper's charge swap).
#   gm2 given: x = (vc, vout), vc the voltage on Cm (Miller node minus out):
#     iR = (gm1 (beta vout + w) - g1 (vc + vout)) / (1 + g1 Rm)   (node 1 has no capacitor)
#     v1 = vc + vout + Rm iR
#     Cm  vc'   = iR
#     CL' vout' = iR - gm2 v1 - g2 vout
#   no gm2 (ideal second stage): x = (vc), vout = -vc (node 1 a virtual ground, Rm = 1/gm2).
proc ::wuchop::ripple::system {p {fault ""}} {
    set q [derived $p $fault]
    set gm1 [dict get $q gm1]; set beta [dict get $q beta]; set cm [dict get $p cm]
    if {![dict exists $p gm2]} {
        set a [expr {-$gm1 * $beta / $cm}]
        return [list [list [list $a]] [list [list [expr {$gm1 / $cm}]]] [list [list -1.0]] 0.0 {{1.0}}]
    }
    set gm2 [dict get $p gm2]
    # Rm from derived's d = Rm - 1/gm2 (where a planted fault already acted)
    set rm [expr {1.0 / $gm2 + [dict get $q d]}]
    set g1 [expr {[dict exists $p ro1] ? 1.0 / [dict get $p ro1] : 0.0}]
    set g2 [expr {[dict exists $p ro2] ? 1.0 / [dict get $p ro2] : 0.0}]
    set clp [dict get $q clp]
    set D [expr {1.0 + $g1 * $rm}]
    # iR = ac vc + ao vout + aw w
    set ac [expr {-$g1 / $D}]
    set ao [expr {($gm1 * $beta - $g1) / $D}]
    set aw [expr {$gm1 / $D}]
    # v1 = (1 + Rm ac) vc + (1 + Rm ao) vout + Rm aw w
    set h [expr {1.0 - $gm2 * $rm}]
    set A [list \
        [list [expr {$ac / $cm}] [expr {$ao / $cm}]] \
        [list [expr {($h * $ac - $gm2) / $clp}] [expr {($h * $ao - $gm2 - $g2) / $clp}]]]
    set B [list [list [expr {$aw / $cm}]] [list [expr {$h * $aw / $clp}]]]
    set c [expr {[dict get $p cfb] * (1.0 - $beta)}]
    set cl [::wuchop::util::dget $p cl 0.0]
    set rho [expr {($cl - $c) / ($cl + $c)}]
    return [list $A $B [list [list 0.0 1.0]] 0.0 [list {1.0 0.0} [list 0.0 $rho]]]
}

# flow A B T -- the augmented transition matrix over T: e^{[A B; 0 0] T} (n+1 square), whose
# last column carries the response to the constant input held over T.
proc ::wuchop::ripple::flow {A B t} {
    set n [llength $A]
    set aug {}
    foreach ra $A rb $B { lappend aug [lmap x [concat $ra $rb] { expr {$x * $t} }] }
    lappend aug [lrepeat [expr {$n + 1}] 0.0]
    return [::wuchop::linalg::expm $aug]
}

# pss P ?FAULT? -- dict {x0 A B C D tcp vos}: the periodic steady state just after the event
# that starts the +Vos half period. The steady state is antiperiodic (the input is the square
# wave +-Vos): J (Phi x0 + Gamma Vos) = -x0, so x0 = -(I + J Phi)^-1 J Gamma Vos, with Phi,
# Gamma the transition over one half period. No time stepping.
proc ::wuchop::ripple::pss {p {fault ""}} {
    lassign [system $p $fault] A B C D J
    set tcp [expr {0.5 / [dict get $p fchop]}]
    set vos [expr {abs([dict get $p vos])}]
    set n [llength $A]
    set M [flow $A $B $tcp]
    set Phi [lmap r [lrange $M 0 [expr {$n - 1}]] { lrange $r 0 [expr {$n - 1}] }]
    set Gam [lmap r [lrange $M 0 [expr {$n - 1}]] { list [expr {[lindex $r $n] * $vos}] }]
    set x0 [::wuchop::linalg::solve [::wuchop::linalg::add [::wuchop::linalg::ident $n] \
        [::wuchop::linalg::mul $J $Phi]] [::wuchop::linalg::scale [::wuchop::linalg::mul $J $Gam] -1.0]]
    return [dict create x0 [lmap r $x0 { lindex $r 0 }] A $A B $B C $C D $D tcp $tcp vos $vos]
}

# out S T -- the output of steady state S at time T into the +Vos half period (0 <= T <= Tcp).
proc ::wuchop::ripple::out {s t} {
    dict with s {}
    set M [flow $A $B $t]
    set z [::wuchop::linalg::mulv $M [concat $x0 $vos]]
    return [y_of $C $D $z $vos]
}

# y_of C D Z VOS -- the output C x + D Vos of augmented state Z = (x, Vos).
proc ::wuchop::ripple::y_of {C D z vos} {
    set y [expr {$D * $vos}]
    foreach c [lindex $C 0] x [lrange $z 0 end-1] { set y [expr {$y + $c * $x}] }
    return $y
}

# half S N -- the output at N+1 evenly spaced times of the +Vos half period: {t y ...}
# (exact: z(t+h) = e^{[A B;0 0] h} z(t), with the input as a constant state).
proc ::wuchop::ripple::half {s n} {
    dict with s {}
    set h [expr {$tcp / $n}]
    set M [flow $A $B $h]
    set z [concat $x0 $vos]
    set out {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend out [expr {$i * $h}] [y_of $C $D $z $vos]
        set z [::wuchop::linalg::mulv $M $z]
    }
    return $out
}

# exact P ?FAULT? -- the peak-to-peak ripple of the periodic steady state: the waveform's
# second half is the first negated, so pp = 2 max |vout| over one half period; the maximum is
# found on `samples` points and refined by golden-section search on the exact solution.
proc ::wuchop::ripple::exact {p {fault ""}} {
    variable samples
    set s [pss $p $fault]
    set w [half $s $samples]
    set best -1; set bi 0; set i 0
    foreach {t y} $w {
        if {abs($y) > $best} { set best [expr {abs($y)}]; set bi $i }
        incr i
    }
    set h [expr {[dict get $s tcp] / $samples}]
    set a [expr {max(0.0, ($bi - 1) * $h)}]
    set b [expr {min([dict get $s tcp], ($bi + 1) * $h)}]
    set g [expr {(sqrt(5.0) - 1) / 2}]
    for {set it 0} {$it < 40} {incr it} {
        set c [expr {$b - $g * ($b - $a)}]
        set d [expr {$a + $g * ($b - $a)}]
        if {abs([out $s $c]) > abs([out $s $d])} { set b $d } else { set a $c }
    }
    set yr [expr {abs([out $s [expr {($a + $b) / 2}]])}]
    return [expr {2 * max($best, $yr)}]
}

# waveform P N -- one whole chop period of the steady-state output, 2N+1 points {t y ...},
# starting at a +Vos chop event (for plots).
proc ::wuchop::ripple::waveform {p n} {
    set s [pss $p]
    set w [half $s $n]
    set tcp [dict get $s tcp]
    set out $w
    foreach {t y} [lrange $w 2 end] { lappend out [expr {$tcp + $t}] [expr {-$y}] }
    return $out
}

# shape P -- {regime ratio rms}: the regime the exact model's waveform shows, read from its
# shape (the closed forms' regime is read from tau'/Tcp, which the second stage's lag and the
# step can hide: the paper's prototype at 20 kHz has tau'/Tcp ~ 65 and settles like an RC).
# The half period from just after a chop event, scaled so that it runs from -1 to +1, is fitted
# (least squares on `samples`/10 points, over log(Tcp/tau)) by the one-pole settling
#   f(t) = -1 + 2 (1 - exp(-t/tau)) / (1 - exp(-Tcp/tau))
# (a ramp as tau/Tcp -> Inf, a square as -> 0); ratio = tau/Tcp of the fit and rms its rms
# misfit. regime is that ratio's (`regime`) when rms <= shapetol, else "none" (no one-pole
# shape: a step or the lag's overshoot dominates). For the ideal second stage the waveform is
# one-pole: ratio = tau'/Tcp, rms 0.
proc ::wuchop::ripple::shape {p} {
    variable samples
    variable shapetol
    set s [pss $p]
    set n [expr {$samples / 10}]
    set w [half $s $n]
    set y0 [lindex $w 1]; set yT [lindex $w end]
    set ts {}; set ys {}
    foreach {t y} $w {
        lappend ts [expr {$t / [dict get $s tcp]}]
        lappend ys [expr {($y - ($y0 + $yT) / 2.0) / (($yT - $y0) / 2.0)}]
    }
    # misfit at x = Tcp/tau (log-spaced search, then golden section on log x)
    set fit {{lx} {
        upvar ts ts ys ys
        set x [expr {exp($lx)}]
        set e 0.0
        foreach t $ts y $ys {
            set f [expr {$x < 1e-6 ? 2 * $t - 1 : -1 + 2 * (1 - exp(-$x * $t)) / (1 - exp(-$x))}]
            set e [expr {$e + ($y - $f) ** 2}]
        }
        return [expr {sqrt($e / [llength $ts])}]
    }}
    set best Inf; set bl 0
    for {set lx -7.0} {$lx <= 7.0} {set lx [expr {$lx + 0.25}]} {
        set e [apply $fit $lx]
        if {$e < $best} { set best $e; set bl $lx }
    }
    set a [expr {$bl - 0.25}]; set b [expr {$bl + 0.25}]
    set g [expr {(sqrt(5.0) - 1) / 2}]
    for {set it 0} {$it < 40} {incr it} {
        set c [expr {$b - $g * ($b - $a)}]
        set d [expr {$a + $g * ($b - $a)}]
        if {[apply $fit $c] < [apply $fit $d]} { set b $d } else { set a $c }
    }
    set lx [expr {($a + $b) / 2}]
    set rms [apply $fit $lx]
    set ratio [expr {exp(-$lx)}]
    return [list [expr {$rms <= $shapetol ? [regime $ratio] : "none"}] $ratio $rms]
}

# ---------------------------------------------------------------------------- report

# report P ?FAULT? -- the dict `wuchop ripple` prints: closed forms, regime, validity, exact.
proc ::wuchop::ripple::report {p {fault ""}} {
    set c [closed $p $fault]
    dict set c exact [exact $p $fault]
    return $c
}

# keys -- the figures `wuchop ripple` prints after its inputs, in order.
proc ::wuchop::ripple::keys {} {
    variable figures
    return [dict keys $figures]
}

# unit KEY -- the unit `wuchop ripple` prints KEY in: an input's option unit or a figure's
# ("-": none).
proc ::wuchop::ripple::unit {key} {
    variable figures
    variable options
    if {[dict exists $figures $key]} { return [dict get $figures $key] }
    return [lindex [dict get $options $key] 0]
}

# design_params D VOS -- the model's parameters of the sized design D (a configuration merged
# with its design, ::wuchop::design::sized) at offset VOS; PATH (the design file) names what is
# missing.
proc ::wuchop::ripple::design_params {d vos path} {
    variable design_keys
    set p [dict create]
    dict for {k key} $design_keys {
        if {![dict exists $d $key]} {
            ::wuchop::util::die "$path: no $key; expected a design written by this wuchop's `wuchop size` (make size)"
        }
        dict set p $k [dict get $d $key]
    }
    dict set p vos $vos
    return $p
}

# ---------------------------------------------------------------------------- command line

# cli OPTS -- `wuchop ripple`: the model from options (-gm1 S -cm F ...), from a macromodel
# configuration (-config FILE, kind macro), or from a chip configuration's sized design
# (-config CHIP.cfg -run JOB ?-vos V?: build/JOB/size/design.cfg, JOB by default the chip's
# name). Prints the inputs, then the figures: `key value unit` a line, SI.
proc ::wuchop::cli::ripple {opts} {
    set fault ""
    if {[dict exists $opts -fault]} {
        set fault [dict get $opts -fault]
        if {$fault ni $::wuchop::ripple::faults} {
            ::wuchop::util::die "option -fault: '$fault' is not a model fault; expected one of [join $::wuchop::ripple::faults {, }]"
        }
        dict unset opts -fault
    }
    if {[dict exists $opts -config]} {
        set path [dict get $opts -config]
        if {"chip" in [dict keys [::wuchop::config::read_pairs $path]]} {
            set p [::wuchop::ripple::sized_params $opts]
        } else {
            if {[dict size $opts] > 1} {
                ::wuchop::util::die "$path is a macromodel configuration: it holds every model value; expected\
                    no other option ([join [lsearch -all -inline -not [dict keys $opts] -config] {, }] given)"
            }
            set p [::wuchop::macro::params [::wuchop::config::load $path macro]]
        }
    } else {
        set o [dict create]
        dict for {k v} $opts { dict set o [string range $k 1 end] $v }
        set p [::wuchop::ripple::params $o]
    }
    set r [::wuchop::ripple::report $p $fault]
    foreach k [dict keys $::wuchop::ripple::options] {
        if {[dict exists $p $k]} { puts [::wuchop::ripple::line $k [dict get $p $k]] }
    }
    foreach k [::wuchop::ripple::keys] { puts [::wuchop::ripple::line $k [dict get $r $k]] }
}

# line KEY V -- one printed line: key, value (6 significant digits; flags and words as they
# are), unit.
proc ::wuchop::ripple::line {k v} {
    if {[string is double -strict $v] && $k ni {valid stepflag}} { set v [format %.6g $v] }
    return [format "%-8s %-12s %s" $k $v [unit $k]]
}

# sized_params OPTS -- the model's parameters of the sized design of OPTS' chip configuration
# (-config, -run) at -vos (default design_vos); an error naming the design file and what to run
# when the run has none, and naming the options that do not go with a design.
proc ::wuchop::ripple::sized_params {opts} {
    variable design_vos
    set path [dict get $opts -config]
    set extra [lsearch -all -inline -not -regexp [dict keys $opts] {^-(config|run|vos)$}]
    if {[llength $extra]} {
        ::wuchop::util::die "$path is a chip configuration: the model's values come from its sized design;\
            expected -run JOB and -vos V alone with it ([join $extra {, }] given)"
    }
    dict set opts -run [::wuchop::util::dget $opts -run ""]
    set cfg [::wuchop::config::load $path]
    set jobdir [file dirname [::wuchop::cli::job $opts $cfg size]]
    set dp [::wuchop::design::path $jobdir]
    if {![file exists $dp]} {
        ::wuchop::util::die "$path: a chip configuration holds no ripple design values (gm1, gm2, Cm, Rm, Cp, CL\
            come from the sizer) and this run has no sized design $dp; expected `make size CONFIG=$path\
            RUN=[file tail $jobdir]` (wuchop size -config $path -run [file tail $jobdir]) first, or a macromodel\
            configuration (kind macro, e.g. tests/cases/ripple/cm/cm-50p.cfg), or the model options"
    }
    set vos $design_vos
    if {[dict exists $opts -vos]} {
        set vos [vos [dict get $opts -vos]]
    }
    return [design_params [::wuchop::design::sized $opts] $vos $dp]
}
