# solver.tcl -- the 1e-9 specification solver.
#
# The specification figure is the bound X for which a fitted normal N(mean,
# sigma) falls outside -X..+X with probability P = 1e-9:
#
#   P(|Y| > X) = Q((X - mean)/sigma) + Q((X + mean)/sigma) = P,
#   Q(z) = erfc(z/sqrt(2)) / 2,
#
# solved by bisection on X, so a non-zero mean counts. Sign-off holds the
# looser |mean| + 6.109 sigma (6.109 = the two-sided 1e-9 point at zero mean);
# bound_linear is that figure.
#
# erfc is computed here, not taken from tcllib, to keep full precision at
# 6 sigma, from M. Abramowitz and I. A. Stegun, Handbook of Mathematical
# Functions (NBS AMS 55, 1964):
#   7.1.6   erf x = 2/sqrt(pi) exp(-x^2) sum_n 2^n x^(2n+1) / (1.3.5...(2n+1)),
#           all terms positive, used for 0 <= x < 2 (erfc = 1 - erf);
#   7.1.14  2 exp(x^2) int_x^inf exp(-t^2) dt
#             = 1/(x+ (1/2)/(x+ 1/(x+ (3/2)/(x+ 2/(x+ ...))))),
#           so erfc x = exp(-x^2)/sqrt(pi) times that fraction, used for
#           x >= 2 and evaluated from its 200th term back;
#   erfc(-x) = 2 - erfc(x).
#
#   ::mostrim::solver::erfc X
#   ::mostrim::solver::tail X MEAN SIGMA          -> P(|N(MEAN,SIGMA)| > X)
#   ::mostrim::solver::bound MEAN SIGMA ?P 1e-9?  -> X
#   ::mostrim::solver::stats VALUES               -> dict n mean sigma (n-1)
#   ::mostrim::solver::spec VALUES ?P 1e-9?       -> dict n mean sigma exact bound_linear

namespace eval ::mostrim::solver {
    variable pi [expr {acos(-1.0)}]
    variable linear_k 6.109
}

proc ::mostrim::solver::IsNumber {v} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} [string trim $v]
}

proc ::mostrim::solver::Number {what v} {
    if {![IsNumber $v]} { error "solver: $what is not a number: \"$v\"" }
    return [expr {double([string trim $v])}]
}

proc ::mostrim::solver::erfc {x} {
    variable pi
    set x [Number x $x]
    if {$x < 0} { return [expr {2.0 - [erfc [expr {-$x}]]}] }
    if {$x < 2.0} {
        # 7.1.6
        set term $x
        set sum $x
        for {set n 1} {$n < 200} {incr n} {
            set term [expr {$term * 2.0 * $x * $x / (2 * $n + 1)}]
            set sum [expr {$sum + $term}]
            if {$term < 1e-17 * $sum} break
        }
        return [expr {1.0 - 2.0 / sqrt($pi) * exp(-$x * $x) * $sum}]
    }
    # 7.1.14, partial numerators n/2
    set f $x
    for {set n 200} {$n >= 1} {incr n -1} {
        set f [expr {$x + ($n / 2.0) / $f}]
    }
    return [expr {exp(-$x * $x) / sqrt($pi) / $f}]
}

proc ::mostrim::solver::tail {x mean sigma} {
    set x [Number X $x]
    set mean [Number mean $mean]
    set sigma [Number sigma $sigma]
    if {!($sigma > 0)} { error "solver: sigma must be positive: $sigma" }
    set r2 [expr {sqrt(2.0)}]
    expr {0.5 * [erfc [expr {($x - $mean) / $sigma / $r2}]]
        + 0.5 * [erfc [expr {($x + $mean) / $sigma / $r2}]]}
}

proc ::mostrim::solver::bound {mean sigma {p 1e-9}} {
    set mean [Number mean $mean]
    set sigma [Number sigma $sigma]
    set p [Number P $p]
    if {!($sigma > 0)} { error "solver: sigma must be positive: $sigma" }
    if {!($p > 0 && $p < 1)} { error "solver: P must lie between 0 and 1: $p" }
    # tail(0) = 1 > P; widen hi until the tail is below P.
    set lo 0.0
    set hi [expr {abs($mean) + $sigma}]
    while {[tail $hi $mean $sigma] > $p} {
        set hi [expr {abs($mean) + 2.0 * ($hi - abs($mean))}]
    }
    for {set i 0} {$i < 200 && $hi - $lo > 1e-12 * $hi} {incr i} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {[tail $mid $mean $sigma] > $p} { set lo $mid } else { set hi $mid }
    }
    expr {0.5 * ($lo + $hi)}
}

proc ::mostrim::solver::stats {values} {
    set n [llength $values]
    if {$n < 2} { error "solver: stats needs at least 2 values, got $n" }
    set sum 0.0
    set xs {}
    foreach v $values {
        set v [Number value $v]
        lappend xs $v
        set sum [expr {$sum + $v}]
    }
    set mean [expr {$sum / $n}]
    set ss 0.0
    foreach v $xs { set ss [expr {$ss + ($v - $mean) ** 2}] }
    dict create n $n mean $mean sigma [expr {sqrt($ss / ($n - 1))}]
}

proc ::mostrim::solver::spec {values {p 1e-9}} {
    variable linear_k
    set s [stats $values]
    set mean [dict get $s mean]
    set sigma [dict get $s sigma]
    dict set s exact [bound $mean $sigma $p]
    dict set s bound_linear [expr {abs($mean) + $linear_k * $sigma}]
    return $s
}
