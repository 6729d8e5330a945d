# What Riot prints about a sizing, and reading the sizes back

namespace eval riot::report {}

# Cores this process may use. nproc follows OMP_NUM_THREADS, which riot::run_all sets to 1
# for ngspice, so it is asked without it.
proc riot::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] || ![string is integer -strict $count]} {
        return 2
    }
    return $count
}

proc riot::report::read_sizes {path} {
    return [riot::read_dict $path sizes sizes {devices rv_segments rb_segments rwidth segment caps capacitors divider flatness q0_law spec model ib ist idis ibleed decision}]
}

# The law's |Rin| over the swing, its extremes, and the margins at the corner factors.
proc riot::report::rin_summary {model amplitudes bench factors window} {
    lassign $window low high
    set lines {}
    foreach vdiff $bench {
        lappend lines [format "  |Rin| at vdiff %5.3f V: %6.1f kOhm" $vdiff [expr {[riot::negres::rin $model $vdiff] / 1e3}]]
    }
    lassign [riot::negres::extremes $model $amplitudes] least most
    lappend lines [format "  worst ratio over %.2f..%.2f V: %.3f (%.1f kOhm at %.3f V, %.1f kOhm at %.3f V)" \
        [lindex $amplitudes 0] [lindex $amplitudes end] [expr {[lindex $most 0] / [lindex $least 0]}] \
        [expr {[lindex $least 0] / 1e3}] [lindex $least 1] [expr {[lindex $most 0] / 1e3}] [lindex $most 1]]
    foreach factor $factors {
        set smallest [expr {[lindex $least 0] * $factor}]
        set largest [expr {[lindex $most 0] * $factor}]
        lappend lines [format "  corner factor %.2f: %.1f..%.1f kOhm, margin %+.1f kOhm to %g and %+.1f kOhm to %g" \
            $factor [expr {$smallest / 1e3}] [expr {$largest / 1e3}] [expr {($smallest - $low) / 1e3}] [expr {$low / 1e3}] \
            [expr {($high - $largest) / 1e3}] [expr {$high / 1e3}]]
    }
    return $lines
}

proc riot::report::negres {sizes} {
    set spec [dict get $sizes spec]
    set model [dict get $sizes model]
    set rin [dict get $spec rin]
    set lines [list "negres: predicted at [dict get $spec tables corner], [dict get $spec tables temp] C, every I_T switch on"]
    lappend lines {*}[rin_summary $model [dict get $sizes amplitudes] [dict get $rin bench] [dict get $rin factors] \
        [dict get $rin margins]]

    # no oscillation without drive: |Rin| stays above the tank's own resistance
    set least Inf
    foreach vdiff [riot::negres::sweep 0.001 2.2 40] {
        set least [expr {min($least, [riot::negres::rin $model $vdiff])}]
    }
    lappend lines [format "  smallest |Rin| over 1 mV..2.2 V: %.1f kOhm (floor %.0f kOhm)" [expr {$least / 1e3}] \
        [expr {[dict get $rin floor] / 1e3}]]
    if {$least <= [dict get $rin floor]} {
        riot::fail "impossible target: |Rin| falls to [riot::eng $least] Ohm, under the floor"
    }

    lappend lines [format "  law: Q0 %.1f mV, Rv %.1f kOhm (%d segments), Ik0 %.1f nA, I0 %.3f uA, I_T(2.0 V) %.2f uA" \
        [expr {[dict get $model q0] * 1e3}] [expr {[dict get $model rv] / 1e3}] [dict get $sizes rv_segments] \
        [expr {[dict get $sizes ik0] * 1e9}] [expr {[riot::negres::tail $model 0.0] * 1e6}] \
        [expr {[riot::negres::tail $model 2.0] * 1e6}]]
    lappend lines [format "  Q0 for the flattest netlist: %.1f mV (the law's flattest %.1f mV); max/min of its |Rin| at Q0 %s" \
        [expr {[dict get $sizes q0] * 1e3}] [expr {[dict get $sizes q0_law] * 1e3}] \
        [join [lmap point [dict get $sizes flatness] {format "%.1f mV: %.3f" [expr {[lindex $point 0] * 1e3}] [lindex $point 1]}] {, }]]
    lappend lines [format "  Q0 of the netlist at rest, tt: %.1f mV (law %.1f mV); its |Rin| at tt, 3.3 V: %s kOhm" \
        [expr {[dict get $sizes q0_rest] * 1e3}] [expr {[dict get $sizes q0] * 1e3}] \
        [join [lmap value [dict get $sizes rin_rest] {format %.1f $value}] {, }]]
    lassign [dict get $rin margins] low high
    set least [expr {[tcl::mathfunc::min {*}[dict get $sizes rin_rest]] * 1e3}]
    set most [expr {[tcl::mathfunc::max {*}[dict get $sizes rin_rest]] * 1e3}]
    foreach factor [dict get $rin factors] {
        lappend lines [format "  netlist at corner factor %.2f: %.1f..%.1f kOhm, margin %+.1f kOhm to %g and %+.1f kOhm to %g" \
            $factor [expr {$least * $factor / 1e3}] [expr {$most * $factor / 1e3}] [expr {($least * $factor - $low) / 1e3}] \
            [expr {$low / 1e3}] [expr {($high - $most * $factor) / 1e3}] [expr {$high / 1e3}]]
    }
    lappend lines [format "  bias: Ib %.0f nA, Rb %.1f kOhm (%d segments), stack %.1f nA (MRS W %.2f um), hold pull-up %.1f nA, bleed %.1f nA" \
        [expr {[dict get $sizes ib] * 1e9}] [expr {[dict get $sizes rb] / 1e3}] [dict get $sizes rb_segments] \
        [expr {[dict get $sizes ist] * 1e9}] [dict get $sizes stack_width] [expr {[dict get $sizes idis] * 1e9}] \
        [expr {[dict get $sizes ibleed] * 1e9}]]

    set divider [dict get $sizes divider]
    lappend lines [format "  detector: coupling %s um, divider %s um, hold %s um; attenuation %.3f, wiring %.1f %% of XA" \
        {*}[lmap key {coupling divider hold} {join [dict get $sizes caps $key] " x "}] \
        [dict get $divider attenuation] [expr {100 * [dict get $divider share]}]]

    # mismatch, by device group
    dict for {vdiff terms} [dict get $sizes spread] {
        set parts [lmap {name value} [dict remove $terms total] {format "%s %.1f" $name [expr {100 * $value}]}]
        lappend lines [format "  sigma/mean of |Rin| at vdiff %5.3f V: %.1f %% (%s)" $vdiff \
            [expr {100 * [dict get $terms total]}] [join $parts {, }]]
    }

    # supply at a 1.8 V LA peak (vdiff 2.0 V), per branch
    set branches [riot::negres::branches $sizes 2.0]
    lappend lines [format "  supply at a 1.8 V LA peak: tail %.2f uA, V-to-I and mirror %.2f uA, bias and detector %.2f uA, total %.2f uA" \
        {*}[lmap key {tail vtoi bias} {expr {[dict get $branches $key] * 1e6}}] \
        [expr {[riot::negres::supply $sizes 2.0] * 1e6}]]
    return [join $lines \n]
}

proc riot::report::decision {sizes} {
    set spec [dict get $sizes spec]
    set cell [dict get $sizes decision]
    set sigmas [dict get $cell sigmas]
    lassign [dict get $cell follower] length sampler replica keeper
    set lines [list "decision: predicted at [dict get $spec tables corner], [dict get $spec tables temp] C"]
    lappend lines [format "  followers: n %.3f, window ratio %.2f over a whole period, sampler W %.2f um, replica W %.2f um, peak holds W %.2f um, L %g um" \
        [dict get $cell n] [dict get $cell ratio] $sampler $replica $keeper $length]
    lappend lines [format "  threshold: LA peak %.4f V against VTGT %.3f V" [dict get $cell threshold] \
        [dict get $spec decision vtgt]]
    lappend lines [format "  offset sigma at LA: threshold %.2f mV (sampler %.2f, replica %.2f, pair %.2f, rest of the latch %.2f), memory %.2f mV (each peak hold %.2f); latch pair W %g L %g um, %d fingers" \
        {*}[lmap key {threshold sampler replica pair latch memory keeper} {expr {1e3 * [dict get $sigmas $key]}}] \
        {*}[dict get $cell pair]]
    lappend lines {*}[weight_table $cell]
    lappend lines [format "  holds: sample %s um (%.2f pF), keep %s um (%.2f pF)" \
        [join [dict get $cell caps sample] " x "] [expr {1e12 * [dict get $cell hold_values sample]}] \
        [join [dict get $cell caps keep] " x "] [expr {1e12 * [dict get $cell hold_values keep]}]]
    lappend lines [format "  droop at %s C, %s: %.3f mV over a dwell (sample), %.2f mV over %g ms (keep); reset leakage %.3f and %.3f pA" \
        [lindex [dict get $cell leak corner] 1] [lindex [dict get $cell leak corner] 0] \
        [expr {1e3 * [dict get $cell droop sample]}] [expr {1e3 * [dict get $cell droop keep]}] \
        [expr {1e3 * [dict get $spec decision keep]}] \
        [expr {1e12 * [dict get $cell leak sample]}] [expr {1e12 * [dict get $cell leak keep]}]]
    lappend lines [format "  supply: %.3f uA over one bench decision" [expr {1e6 * [dict get $cell supply]}]]
    lappend lines [format "  field floor: %.2f uA of drive at lfactor 1.15, tt (the weak-field peaks of design review U1 scaled)" \
        [expr {1e6 * [dict get $cell floor]}]]
    return [join $lines \n]
}

# The memory path by group: weight at LA per volt on one device's gate, measured at the first
# and the final pair (followers and the pair analytic), each device's sigma, and the group's
# share of the path's variance.
proc riot::report::weight_table {cell} {
    set first [dict get $cell weights first]
    set final [dict get $cell weights final]
    set terms [dict get $cell memory_terms]
    set total [expr {[riot::decision::path_sigma $terms] ** 2}]
    set lines [list [format "  memory path by group, weight at LA first (pair %s) / final (pair %s), device sigma, share of the variance:" \
        [pair_label [dict get $first pair]] [pair_label [dict get $final pair]]]]
    foreach term $terms {
        lassign $term name weight sigma count
        set share [expr {100.0 * $count * ($weight * $sigma) ** 2 / $total}]
        if {[dict exists $final groups $name] && $name ne "pair"} {
            set weights [format "%6.3f / %6.3f" [dict get $first groups $name weight] $weight]
        } else {
            set weights [format "%6.3f / %6.3f" $weight $weight]
        }
        set line [format "    %-11s %s  %5.2f mV x %d  %5.1f %%" $name $weights [expr {1e3 * $sigma}] $count $share]
        if {$name eq "pair"} {
            append line [format "  (measured %.3f at the final pair)" [dict get $final groups pair weight]]
        }
        lappend lines $line
    }
    lappend lines [format "  weight runs: %d at the first pair, %.1f s of ngspice; %d at the final pair, %.1f s" \
        [dict get $first runs] [dict get $first seconds] [dict get $final runs] [dict get $final seconds]]
    return $lines
}

proc riot::report::pair_label {pair} {
    lassign $pair width length fingers
    return "[format %g $width] x [format %g $length] um x $fingers"
}

proc riot::report::controller {sizes} {
    set cell [dict get $sizes controller]
    lassign [dict get $cell unit] uw ul
    lassign [dict get $cell keeper] kw kl
    set lines [list "controller: [dict get $cell count] MOS devices"]
    lappend lines [format "  unit device W %g L %g um: edge %.1f ns into the load at ss, 85 C, 3.0 V" $uw $ul \
        [expr {1e9 * [dict get $cell edge]}]]
    lappend lines [format "  keeper W %g L %g um: at least %s A, %.0f times the leakage of a stored node at %s (%s A); the write path %.1f times the keeper at worst (%s)" \
        $kw $kl [riot::eng [dict get $cell keeper_current]] \
        [expr {[dict get $cell keeper_current] / [dict get $cell leak]}] \
        [join [dict get $sizes spec controller leak_corner] " "] [riot::eng [dict get $cell leak]] \
        [dict get $cell write_ratio] [dict get $cell write_corner]]
    lappend lines [format "  without keepers a stored node would droop %.2f V over the %g ms hold of the stored code" \
        [dict get $cell droop] [expr {1e3 * [dict get $sizes spec controller hold]}]]
    lappend lines [format "  dwell D %d counts: tau %.1f cycles at the sweep's weight (%.1f at the highest), %d counts before TRACK leave %.1f %% of a step" \
        [dict get $cell dwell] [dict get $cell tau] [dict get $cell tau_top] [dict get $cell settle] \
        [expr {100 * [dict get $cell residual]}]]
    set sequence [dict get $cell sequence]
    lappend lines [format "  worst sequence: %d dwells, %d tank cycles clocked by CLKX, %d by the time-out at four periods a count, %d at the short dwell of %d counts" \
        [dict get $sequence dwells] [dict get $sequence clkx] [dict get $sequence timeout] [dict get $sequence short] \
        [dict get $cell short]]
    set projection [dict get $cell projection]
    lappend lines [format "  one tuning run of the tuner (%d devices) at tt on one thread: %.1f min projected" \
        [dict get $projection devices] [expr {[dict get $projection seconds] / 60.0}]]
    return [join $lines \n]
}
