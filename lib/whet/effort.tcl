namespace eval ::whet::effort {
    namespace export bound failed fo4_load fo4_step folder member path pin_capacitance points \
        predicted reff stage unseen wanted work
    namespace path ::whet
    variable fit_h {1 1.5 2 3 4 6 8}
    # A fit takes all its points, or from fit_low up where the line of all of them strays past
    # fit_share of the unseen-stage bound at one of them, so that a stage between two points keeps
    # a margin. The unseen h lie beside each end of both ranges, between the fit points, and
    # closest where a line through a bending delay strays most (h = 2.5 to 3.5).
    variable fit_low 2
    variable fit_share 0.9
    variable unseen_h {1.05 1.1 1.25 1.75 2.1 2.25 2.5 2.75 3.5 5 7 7.5 7.9}
    variable reff_h 16
    variable fo4_h 4
    variable fo4_tolerance 0.01
    variable fo4_runs 5
    # largest FO4 spread between sessions
    variable fo4_agreement 0.001
    variable family {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4
        sky130_fd_sc_hd__inv_6 sky130_fd_sc_hd__inv_8}
    variable edges {rise fall}
}

# the line of least worst share of the unseen-stage bound (PCT of the delay or PS, whichever is
# larger) over all the points, or over those from fit_low up where that line strays past fit_share
proc effort::fit {points pct ps} {
    variable fit_low
    variable fit_share
    # refuse a short fit, because two points always lie on a line
    set n [llength $points]
    if {$n < 3} {
        error "effort fit needs three points or more, got $n"
    }
    effort::fit_heights $points
    set used $points
    set below {}
    lassign [effort::minimax $used $pct $ps] slope intercept share
    set full $share
    if {$share > $fit_share} {
        set upper [lmap point $points {
            if {[lindex $point 0] < $fit_low} continue
            set point
        }]
        if {[llength [lsort -real -unique [lmap point $upper {lindex $point 0}]]] >= 3} {
            set used $upper
            set below [lmap point $points {
                if {[lindex $point 0] >= $fit_low} continue
                set point
            }]
            lassign [effort::minimax $used $pct $ps] slope intercept share
        }
    }
    set hs [lsort -real -unique [lmap point $used {lindex $point 0}]]
    lassign [fit_residuals $used $slope $intercept $pct $ps] residuals largest
    lassign [fit_residuals $below $slope $intercept $pct $ps] below
    return [dict create slope $slope intercept $intercept h_min [lindex $hs 0] h_max [lindex $hs end] \
        residuals $residuals largest $largest share $share full $full below $below]
}

# a stage's unseen-stage bound: PCT of its delay or PS, whichever is larger
proc effort::bound {delay pct ps} {
    return [expr {max($pct / 100.0 * $delay, $ps * 1e-12)}]
}

# The weighted Chebyshev line: slope, intercept and the least worst share of the bound. On any
# three points of distinct h, the line whose shares are equal and alternate in sign levels them;
# the three whose levelled share is largest give the line of least worst share over every point
# (the reference of the exchange method), which is checked against every point before it is kept.
# Two points at one h that lie further apart than that share would need a line through their
# middle, of any slope, so no one line is found and the fit fails.
proc effort::minimax {points pct ps} {
    set weighted [lsort -real -index 0 [lmap point $points {
        lassign $point h delay
        list $h $delay [effort::bound $delay $pct $ps]
    }]]
    set n [llength $weighted]
    set best ""
    for {set i 0} {$i < $n - 2} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n - 1} {incr j} {
            for {set k [expr {$j + 1}]} {$k < $n} {incr k} {
                set levelled [effort::levelled [lindex $weighted $i] [lindex $weighted $j] [lindex $weighted $k]]
                if {$levelled ne "" && ($best eq "" || abs([lindex $levelled 2]) > abs([lindex $best 2]))} {
                    set best $levelled
                }
            }
        }
    }
    if {$best eq ""} {
        error "effort fit needs points at three distinct h"
    }
    lassign $best slope intercept level
    set share [expr {abs($level)}]
    set worst 0.0
    foreach point $weighted {
        lassign $point h delay bound
        set worst [expr {max($worst, abs($slope * $h + $intercept - $delay) / $bound)}]
    }
    if {$worst > $share * (1 + 1e-9) + 1e-12} {
        lassign [effort::same_h $weighted] apart at
        if {$apart > $share} {
            error [format "effort fit: two points at h = %g lie %.6g of the bound apart, more than the %.6g that three points of distinct h level, so no one line is of least worst share" \
                $at $apart $share]
        }
        error [format "effort fit: the line of largest levelled share %.6g strays %.6g of the bound at one of its points" $share $worst]
    }
    return [list $slope $intercept $share]
}

# the largest share that two points of one h need, the gap between them over the sum of their
# bounds, and that h, from points {h delay bound} in order of h
proc effort::same_h {weighted} {
    set apart 0.0
    set at ""
    set n [llength $weighted]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lindex $weighted $i] h1 d1 w1
        for {set j [expr {$i + 1}]} {$j < $n && [lindex $weighted $j 0] == $h1} {incr j} {
            lassign [lindex $weighted $j] h2 d2 w2
            set need [expr {abs($d2 - $d1) / ($w1 + $w2)}]
            if {$need > $apart} {
                set apart $need
                set at $h1
            }
        }
    }
    return [list $apart $at]
}

# the line through three points in order of h whose residuals (measured less fitted), as shares of
# each point's bound, are LEVEL, -LEVEL and LEVEL: slope, intercept and level, or nothing where two
# points share an h
proc effort::levelled {first second third} {
    lassign $first h1 d1 w1
    lassign $second h2 d2 w2
    lassign $third h3 d3 w3
    set span1 [expr {$h2 - $h1}]
    set span2 [expr {$h3 - $h2}]
    if {$span1 <= 0 || $span2 <= 0} {
        return ""
    }
    set level [expr {(($d3 - $d2) / $span2 - ($d2 - $d1) / $span1) / (($w1 + $w2) / $span1 + ($w2 + $w3) / $span2)}]
    set slope [expr {($d2 - $d1 + $level * ($w1 + $w2)) / $span1}]
    set intercept [expr {$d1 - $level * $w1 - $slope * $h1}]
    return [list $slope $intercept $level]
}

# the distinct h of finite points with positive delays, at least two of them
proc effort::fit_heights {points} {
    foreach point $points {
        if {[llength $point] != 2} {
            error "effort fit point '$point' is not an electrical effort and a delay"
        }
        foreach value $point {
            numbers::finite "effort fit point '$point' value" $value
        }
        if {[lindex $point 1] <= 0} {
            error "effort fit point '$point' has a delay that is not positive"
        }
    }
    set hs [lsort -real -unique [lmap point $points {lindex $point 0}]]
    if {[llength $hs] < 2} {
        error "effort fit points all lie at h = [lindex $hs 0]"
    }
    return $hs
}

# every point's residual (measured less fitted) with its share of the bound, and the largest
proc effort::fit_residuals {points slope intercept pct ps} {
    set residuals {}
    set largest {}
    foreach point $points {
        lassign $point h delay
        set fitted [expr {$slope * $h + $intercept}]
        set residual [expr {$delay - $fitted}]
        set entry [dict create h $h delay $delay fitted $fitted residual $residual \
            residual_pct [expr {100.0 * $residual / $delay}] share [expr {$residual / [effort::bound $delay $pct $ps]}]]
        lappend residuals $entry
        if {$largest eq "" || abs($residual) > abs([dict get $largest residual])} {
            set largest $entry
        }
    }
    return [list $residuals $largest]
}

proc effort::fo4_step {history} {
    variable fo4_tolerance
    variable fo4_runs
    return [ring::converge "the FO4 slew" $history $fo4_tolerance $fo4_runs]
}

# whole inverter family only
proc effort::wanted {cellnames} {
    variable family
    foreach member $family {
        if {$member ni $cellnames} {
            return 0
        }
    }
    return 1
}

proc effort::member {cellname} {
    variable family
    return [expr {$cellname in $family}]
}

proc effort::fo4_load {cin} {
    variable fo4_h
    return [expr {$fo4_h * $cin}]
}

proc effort::points {fo4 cin member} {
    variable fit_h
    variable unseen_h
    variable reff_h
    set hs [list {*}$fit_h {*}$unseen_h]
    if {$member} {
        lappend hs $reff_h
    }
    return [lmap h $hs {list $fo4 [expr {$h * $cin}]}]
}

proc effort::delay {store tag group_key state edge fo4 cin h} {
    set key [table::key $fo4 [expr {$h * $cin}]]
    set entry [list cell_$edge $tag $group_key $state]
    if {![dict exists $store $entry $key]} {
        error "$group_key side state $state has no cell_$edge at h = $h"
    }
    return [dict get $store $entry $key]
}

# a fit for every timing group, side state and output edge, each marked where it is its group's
# slowest state at the FO4 point, the state that the table holds there
proc effort::cell_fits {store session tag fo4 capacitances member pct ps} {
    variable fit_h
    variable unseen_h
    variable reff_h
    set fits {}
    foreach arc [dict get $session arcs] {
        set input [dict get $arc input]
        set group_key [measure::group_key $arc]
        set cin [dict get $capacitances $input]
        set states [control::range [llength [dict get $arc states]]]
        foreach edge {rise fall} {
            set load [effort::fo4_load $cin]
            set found [table::slowest $store cell_$edge $tag $group_key $states $fo4 $load]
            if {$found eq ""} {
                error "$group_key has no cell_$edge at slew $fo4, load $load for every side state"
            }
            set slowest [lindex $found 2 0]
            foreach state $states {
                set points [lmap h $fit_h {
                    list $h [effort::delay $store $tag $group_key $state $edge $fo4 $cin $h]
                }]
                set fit [effort::fit $points $pct $ps]
                set unseen [lmap h $unseen_h {
                    list $h [effort::delay $store $tag $group_key $state $edge $fo4 $cin $h]
                }]
                set entry [dict create input $input output [dict get $arc output] \
                    timing_sense [dict get $arc timing_sense] edge $edge state $state \
                    side [dict get [lindex [dict get $arc states] $state] side] slowest [expr {$state == $slowest}] \
                    cin $cin fit $fit unseen $unseen]
                if {$member} {
                    dict set entry reff [effort::delay $store $tag $group_key $state $edge $fo4 $cin $reff_h]
                }
                lappend fits $entry
            }
        }
    }
    return $fits
}

proc effort::family_fit {fits pct ps} {
    set result [dict create]
    # one line per edge through every fit point of every member, in range or below it
    foreach edge {rise fall} {
        set points {}
        set labels [dict create]
        dict for {cellname arcs} $fits {
            foreach arc $arcs {
                if {[dict get $arc edge] ne $edge} {
                    continue
                }
                foreach residual [concat [dict get $arc fit residuals] [dict get $arc fit below]] {
                    set point [list [dict get $residual h] [dict get $residual delay]]
                    lappend points $point
                    dict lappend labels $point $cellname
                }
            }
        }
        set fit [effort::fit $points $pct $ps]
        foreach part {residuals below} {
            dict set fit $part [lmap residual [dict get $fit $part] {
                set point [list [dict get $residual h] [dict get $residual delay]]
                set cells [dict get $labels $point]
                dict set labels $point [lrange $cells 1 end]
                dict set residual cell [lindex $cells 0]
            }]
        }
        set largest [dict get $fit largest]
        foreach residual [dict get $fit residuals] {
            if {[dict get $residual h] == [dict get $largest h] && [dict get $residual delay] == [dict get $largest delay]} {
                dict set fit largest $residual
                break
            }
        }
        if {[dict get $fit slope] <= 0} {
            error "the inverter family's $edge delay does not grow with h (slope [dict get $fit slope] s)"
        }
        dict set result tau_$edge [dict get $fit slope]
        dict set result p_inv_$edge [expr {[dict get $fit intercept] / [dict get $fit slope]}]
        dict set result fit_$edge $fit
    }

    # both edges together
    set tau [expr {([dict get $result tau_rise] + [dict get $result tau_fall]) / 2.0}]
    set intercept [expr {([dict get $result fit_rise intercept] + [dict get $result fit_fall intercept]) / 2.0}]
    dict set result tau $tau
    dict set result p_inv [expr {$intercept / $tau}]
    return $result
}

proc effort::normalise {arcs family} {
    lmap arc $arcs {
        set tau [dict get $family tau_[dict get $arc edge]]
        dict set arc g [expr {[dict get $arc fit slope] / $tau}]
        dict set arc p [expr {[dict get $arc fit intercept] / $tau}]
        set arc
    }
}

# tau of the record's output edge times (g h + p), flagged as an extrapolation where h lies
# outside the record's fit range
proc effort::predict {record taus h} {
    set edge [dict get $record edge]
    set what "the $edge record of [measure::label [measure::group_key $record]]"
    if {![dict exists $record fit]} {
        error "$what has no fit range"
    }
    lassign [effort_file::fit_range [dict get $record fit] "the fit of $what"] low high
    set predicted [expr {[dict get $taus $edge] * ([dict get $record g] * $h + [dict get $record p])}]
    return [dict create h $h predicted $predicted h_min $low h_max $high extrapolation [expr {$h < $low || $h > $high}]]
}

# a prediction as printed, marked where it is an extrapolation
proc effort::predicted {prediction} {
    set text [format "predicted %.2f ps" [expr {[dict get $prediction predicted] * 1e12}]]
    if {[dict get $prediction extrapolation]} {
        append text [format " (extrapolation, fit h = %g to %g)" [dict get $prediction h_min] [dict get $prediction h_max]]
    }
    return $text
}

# each unseen point against its prediction; a point outside its record's range is an
# extrapolation, which is printed but not judged
proc effort::unseen {arcs tau_by_edge pct ps} {
    set points {}
    foreach arc $arcs {
        foreach pair [dict get $arc unseen] {
            lassign $pair h simulated
            set prediction [effort::predict $arc $tau_by_edge $h]
            set shift [expr {[dict get $prediction predicted] - $simulated}]
            set bound [effort::bound $simulated $pct $ps]
            lappend points [dict merge [dict create input [dict get $arc input] output [dict get $arc output] \
                timing_sense [dict get $arc timing_sense] state [dict get $arc state] edge [dict get $arc edge]] \
                $prediction [dict create simulated $simulated shift $shift bound $bound pass [expr {abs($shift) <= $bound}]]]
        }
    }
    return $points
}

proc effort::reff {rise fall cin family pct} {
    variable reff_h
    set tp [expr {($rise + $fall) / 2.0}]
    set measured [expr {$tp / (0.69 * $reff_h * $cin)}]
    set predicted [expr {[dict get $family tau] * (1 + [dict get $family p_inv] / $reff_h) / (0.69 * $cin)}]
    set error [expr {100.0 * ($measured - $predicted) / $predicted}]
    return [dict create h $reff_h load [expr {$reff_h * $cin}] rise $rise fall $fall tp $tp \
        measured $measured predicted $predicted error_pct $error pass [expr {abs($error) <= $pct}]]
}

proc effort::pin_capacitance {liberty states pct} {
    if {[llength $states] == 0} {
        error "no AC capacitance to compare"
    }
    set ac [tcl::mathfunc::max {*}$states]
    set error [expr {100.0 * ($ac - $liberty) / $liberty}]
    return [dict create liberty $liberty ac $ac states $states error_pct $error pass [expr {abs($error) <= $pct}]]
}

proc effort::gamma {cpar_low cpar_high cin} {
    set cpar [expr {($cpar_low + $cpar_high) / 2.0}]
    return [dict create cpar_low $cpar_low cpar_high $cpar_high cpar $cpar cin $cin gamma [expr {$cpar / $cin}]]
}

# what the effort stage takes from a cell session's effort passes
proc effort::work {session member fo4 history fo4cin cin store values transfer checked} {
    return [dict create session $session member $member fo4 $fo4 history $history fo4cin $fo4cin \
        cin $cin store $store values $values transfer $transfer checked $checked]
}

# the work of a session whose effort passes failed
proc effort::failed {error} {
    return [dict create error $error]
}

proc effort::heights {} {
    variable fit_h
    variable fit_low
    variable fit_share
    variable unseen_h
    variable reff_h
    return [dict create fit $fit_h low $fit_low share $fit_share unseen $unseen_h reff $reff_h]
}

# the effort files' texts, written into place by flow::publish with the libraries
proc effort::stage {run} {
    # corners with the family
    lassign [effort::ready $run] ready stale notes
    if {[llength $ready] == 0} {
        return [dict create files {} stale $stale misses {} notes $notes costs {}]
    }
    # ring sessions
    set rings [ring::stage $run $ready [files::build_path $run cache] [files::build_path $run runs]]

    # one effort file per corner
    set files [dict create]
    set misses {}
    foreach corner $ready {
        set name [dict get $corner name]
        set outcome [effort::outcome $run $corner [dict get $rings figures $name]]
        set path [effort::path $run $name]
        if {[catch {effort_file::text $outcome} text]} {
            return -code error -errorcode {WHET WRITE} "the effort file [files::relative $run $path] can't be written: $text"
        }
        dict set files $path $text
        lappend notes [effort::summary $name $outcome]
        dict for {cell reason} [dict get $outcome left_out] {
            lappend misses $cell $name [dict get $reason text]
        }
    }
    return [dict create files $files stale $stale misses $misses notes $notes costs [dict get $rings costs]]
}

# corners whose library holds the family, and the effort files of the others, which go, so
# that no stale file is checked
proc effort::ready {run} {
    variable family
    set ready {}
    set stale {}
    set notes {}
    foreach corner [dict get $run corners] {
        set name [dict get $corner name]
        set cells {}
        if {[dict exists $run libraries $name]} {
            set cells [dict keys [dict get $run libraries $name cells]]
        }
        set lacking {}
        foreach member $family {
            if {$member ni $cells} {
                lappend lacking $member
            }
        }
        if {[llength $lacking] == 0} {
            lappend ready $corner
            continue
        }
        lappend stale [effort::path $run $name]
        lappend notes "corner $name: no effort file, because the library lacks [join $lacking {, }] of the inverter family"
    }
    return [list $ready $stale $notes]
}

proc effort::outcome {run corner ring} {
    set bounds [dict get $run bounds]
    set outcome [effort::corner $corner [dict get $run libraries [dict get $corner name]] \
        [dict get $run efforts] $bounds]
    dict set outcome ring [effort::ring $ring [dict get $outcome inverter] [spec::get $bounds ring_pct]]
    return [dict merge $outcome [dict create corner $corner command [dict get $run command] bounds $bounds \
        revision [dict get $run revision] heights [effort::heights]]]
}

proc effort::folder {run} {
    return [files::output_folder $run effort]
}

proc effort::path {run corner} {
    return [file join [effort::folder $run] $corner.json]
}

# every session finds the FO4 slew for itself from the same circuit and iteration, so the
# sessions must agree, and the spread between them is kept
proc effort::fo4_agreed {works tag} {
    variable fo4_agreement
    set slews [dict create]
    dict for {cellname work} $works {
        if {![dict exists $work fo4 $tag]} {
            error "$cellname found no FO4 slew at $tag"
        }
        dict set slews $cellname [dict get $work fo4 $tag]
    }
    if {[dict size $slews] == 0} {
        error "no session found an FO4 slew at $tag"
    }
    set values [dict values $slews]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set spread [expr {($high - $low) / $low}]
    if {$spread > $fo4_agreement} {
        set slowest [lindex [lsort -real -stride 2 -index 1 -decreasing $slews] 0]
        set fastest [lindex [lsort -real -stride 2 -index 1 $slews] 0]
        error [format "the FO4 slew at %s differs between sessions by %.3g%%, more than %g%%: %s %.4f ps, %s %.4f ps" \
            $tag [expr {$spread * 100}] [expr {$fo4_agreement * 100}] \
            $slowest [expr {[dict get $slews $slowest] * 1e12}] $fastest [expr {[dict get $slews $fastest] * 1e12}]]
    }
    set first [lindex [dict keys $works] 0]
    set work [dict get $works $first]
    return [dict create slew [dict get $work fo4 $tag] runs [dict get $work history $tag] \
        load [effort::fo4_load [dict get $work fo4cin $tag]] sessions [dict size $slews] spread $spread]
}

proc effort::corner {corner library efforts bounds} {
    variable family
    set tag [control::supply_tag [dict get $corner supply]]
    lassign [effort::works $corner $library $efforts] works left_out
    set fo4 [effort::fo4_agreed $works $tag]

    # fits of every cell
    set fits [dict create]
    dict for {cellname work} $works {
        dict set fits $cellname [effort::cell_fits [dict get $work store] [dict get $work session] $tag \
            [dict get $work fo4 $tag] [dict get $work cin $tag] [dict get $work member] \
            [spec::get $bounds unseen_stage_pct] [spec::get $bounds unseen_stage_ps]]
    }
    set inverter [effort::family_fit [dict filter $fits script {cellname arcs} {expr {$cellname in $family}}] \
        [spec::get $bounds unseen_stage_pct] [spec::get $bounds unseen_stage_ps]]

    # figures and misses
    set figures [dict create]
    set members [dict create]
    dict for {cellname work} $works {
        set figure [effort::figure $work $tag [dict get $fits $cellname] $inverter $bounds]
        if {[dict exists $figure member]} {
            dict set members $cellname [dict get $figure member]
            set figure [dict remove $figure member]
        }
        set reason [effort::reason $figure $bounds]
        if {$reason ne ""} {
            dict set left_out $cellname [dict create text $reason figure $figure]
            continue
        }
        dict set figures $cellname $figure
    }

    # family gamma
    set gammas [lmap member $family {dict get $members $member gamma}]
    dict set inverter gamma [expr {[tcl::mathop::+ {*}$gammas] / [llength $gammas]}]
    dict set inverter members $members
    return [dict create inverter $inverter cells $figures left_out $left_out fo4 $fo4]
}

proc effort::works {corner library efforts} {
    variable family
    set spec [dict get $corner spec]
    set left_out [dict create]
    set works [dict create]
    foreach cellname [dict keys [dict get $library cells]] {
        if {![dict exists $efforts $spec $cellname]} {
            error "corner [dict get $corner name]: $cellname has no effort runs"
        }
        set work [dict get $efforts $spec $cellname]
        if {[dict exists $work error]} {
            dict set left_out $cellname [dict create text "its effort runs failed: [lindex [split [dict get $work error] \n] 0]"]
            continue
        }
        dict set works $cellname $work
    }
    # whole family needed
    foreach member $family {
        if {[dict exists $left_out $member]} {
            error "corner [dict get $corner name]: tau can't be fitted, because $member [dict get $left_out $member text]"
        }
    }
    return [list $works $left_out]
}

proc effort::figure {work tag fits inverter bounds} {
    variable family
    set taus [dict create rise [dict get $inverter tau_rise] fall [dict get $inverter tau_fall]]
    set arcs [effort::normalise $fits $inverter]
    set unseen [effort::unseen $arcs $taus [spec::get $bounds unseen_stage_pct] [spec::get $bounds unseen_stage_ps]]
    set capacitances [dict get $work cin $tag]
    set values [dict get $work values]
    set pins [effort::pins [dict get $work session] $tag $values $capacitances \
        [spec::get $bounds pin_capacitance_pct]]
    set transfer [effort::transfer $work $tag [spec::get $bounds noise_margin_mv]]
    set figure [dict create arcs $arcs unseen $unseen pins $pins transfer $transfer]
    set cellname [dict get $work session cell]
    if {$cellname ni $family} {
        return $figure
    }

    # R_eff, C_par and gamma
    set delays [dict create]
    foreach arc $arcs {
        dict set delays [dict get $arc edge] [dict get $arc reff]
    }
    set arc [lindex $arcs 0]
    set input [dict get $arc input]
    set cin [dict get $capacitances $input]
    set member [dict create reff [effort::reff [dict get $delays rise] [dict get $delays fall] $cin \
        $inverter [spec::get $bounds reff_pct]]]
    set cpar {}
    foreach level {0 1} {
        set name [measure::name cpar $tag $input.[dict get $arc output] $level]
        if {![dict exists $values $name]} {
            error "$cellname: no $name"
        }
        lappend cpar [dict get $values $name]
    }
    set member [dict merge $member [effort::gamma {*}$cpar $cin]]
    dict set figure reff [dict get $member reff]
    dict set figure member $member
    return $figure
}

proc effort::transfer {entry tag bound} {
    set session [dict get $entry session]
    set arcs {}
    foreach arc [dict get $session arcs] {
        set group_key [measure::group_key $arc]
        set states [dict create]
        set records {}
        foreach state_index [control::range [llength [dict get $arc states]]] {
            set first [dict get $entry transfer $tag $group_key $state_index]
            set second [transfer::second_figures $tag [dict get $entry checked] $arc $state_index]
            dict set states $state_index $first
            set state [lindex [dict get $arc states] $state_index]
            lappend records [dict create state $state_index side [dict get $state side] sense [dict get $state sense] \
                first $first second $second compared [transfer::compare $first $second $bound]]
        }
        lappend arcs [dict create input [dict get $arc input] output [dict get $arc output] \
            timing_sense [dict get $arc timing_sense] worst [transfer::worst $states] states $records]
    }
    return $arcs
}

proc effort::pins {session tag values capacitances pct} {
    set pins [dict create]
    foreach input [dict get $session inputs] {
        set states {}
        foreach arc [dict get $session arcs] {
            if {[dict get $arc input] ne $input} {
                continue
            }
            foreach state_index [control::range [llength [dict get $arc states]]] {
                set name [measure::name cin $tag [measure::group_key $arc] $state_index]
                if {![dict exists $values $name]} {
                    error "[dict get $session cell]: no $name"
                }
                lappend states [dict get $values $name]
            }
        }
        dict set pins $input [effort::pin_capacitance [dict get $capacitances $input] $states $pct]
    }
    return $pins
}

proc effort::reason {figure bounds} {
    # unseen points
    set parts {}
    set failing {}
    foreach point [effort_file::judged [dict get $figure unseen]] {
        if {![dict get $point pass]} {
            lappend failing $point
        }
    }
    if {[llength $failing] > 0} {
        set point [effort_file::worst_unseen $failing]
        lappend parts [format "%d unseen points past the unseen-h bound of %g%% or %g ps, worst %s, side state %d, %s at h = %g: %s, simulated %.2f ps, shift %.2f ps against %.2f ps" \
            [llength $failing] [spec::get $bounds unseen_stage_pct] [spec::get $bounds unseen_stage_ps] \
            [measure::label [measure::group_key $point]] [dict get $point state] [dict get $point edge] [dict get $point h] \
            [effort::predicted $point] [expr {[dict get $point simulated] * 1e12}] \
            [expr {[dict get $point shift] * 1e12}] [expr {[dict get $point bound] * 1e12}]]
    }

    # R_eff against tau
    if {[dict exists $figure reff] && ![dict get $figure reff pass]} {
        set reff [dict get $figure reff]
        lappend parts [format "R_eff at h = %g is %.4g kohm against %.4g kohm from tau (%.2f%%, bound %g%%)" \
            [dict get $reff h] [expr {[dict get $reff measured] / 1e3}] [expr {[dict get $reff predicted] / 1e3}] \
            [dict get $reff error_pct] [spec::get $bounds reff_pct]]
    }

    # DC transfer figures
    set failing {}
    foreach arc [dict get $figure transfer] {
        foreach record [dict get $arc states] {
            dict for {name compared} [dict get $record compared] {
                if {![dict get $compared pass]} {
                    lappend failing [list [measure::label [measure::group_key $arc]] [dict get $record state] $name $compared]
                }
            }
        }
    }
    if {[llength $failing] > 0} {
        lassign [effort::largest_shift $failing] group state name compared
        lappend parts [format "%d DC transfer figures past the noise margin bound of %g mV, worst %s of %s in side state %d: %.4f V by Whet's sweep, %.4f V by ngspice's own measure (%.2f mV)" \
            [llength $failing] [spec::get $bounds noise_margin_mv] $name $group $state \
            [dict get $compared first] [dict get $compared second] [dict get $compared difference_mv]]
    }

    # pin capacitances
    dict for {pin data} [dict get $figure pins] {
        if {![dict get $data pass]} {
            lappend parts [format "pin %s capacitance along the DC sweep %.4g fF against %.4g fF in the Liberty file, %.2f%% past the pin capacitance bound of %g%%" \
                $pin [expr {[dict get $data ac] * 1e15}] [expr {[dict get $data liberty] * 1e15}] \
                [dict get $data error_pct] [spec::get $bounds pin_capacitance_pct]]
        }
    }
    return [join $parts "; "]
}

proc effort::summary {name outcome} {
    set inverter [dict get $outcome inverter]
    set text [format "effort %s: tau %.3f ps (rise %.3f, fall %.3f), p_inv %.3f, gamma %.3f, FO4 slew %.2f ps in %d sessions (spread %.3g%%)" $name \
        [expr {[dict get $inverter tau] * 1e12}] [expr {[dict get $inverter tau_rise] * 1e12}] \
        [expr {[dict get $inverter tau_fall] * 1e12}] [dict get $inverter p_inv] [dict get $inverter gamma] \
        [expr {[dict get $outcome fo4 slew] * 1e12}] [dict get $outcome fo4 sessions] [expr {100.0 * [dict get $outcome fo4 spread]}]]
    set points {}
    dict for {cellname figure} [dict get $outcome cells] {
        foreach point [effort_file::judged [dict get $figure unseen]] {
            lappend points [dict set point cell $cellname]
        }
    }
    set ring [dict get $outcome ring]
    if {[dict exists $ring error]} {
        append text ", ring: [dict get $ring error]"
    } else {
        dict for {count figure} [dict get $ring stages] {
            append text [format ", ring of %d %.4f GHz predicted, %.4f GHz simulated (%+.2f%%)" $count \
                [expr {[dict get $figure predicted] / 1e9}] [expr {[dict get $figure simulated] / 1e9}] [dict get $figure error_pct]]
        }
    }
    if {[llength $points] > 0} {
        set worst [effort_file::worst_unseen $points]
        append text [format ", worst unseen point %s %s, side state %d, %s at h = %g, shift %.2f ps against %.2f ps" \
            [dict get $worst cell] [measure::label [measure::group_key $worst]] [dict get $worst state] [dict get $worst edge] [dict get $worst h] \
            [expr {[dict get $worst shift] * 1e12}] [expr {[dict get $worst bound] * 1e12}]]
    }
    return $text
}

proc effort::ring {ring inverter pct} {
    if {[dict exists $ring error]} {
        return [dict create error [dict get $ring error]]
    }
    set fixed [dict get $ring fixed]
    set stages [dict create]
    dict for {count figure} [dict get $ring figures] {
        set compared [ring::compare [ring::predict [dict get $fixed tp] $count] [dict get $figure frequency] $pct]
        dict set compared swing [dict get $figure swing]
        # the effort model's ring figure is kept beside the judged one but is not judged itself
        dict set compared effort [ring::effort_figure [dict get $inverter tau] [dict get $inverter p_inv] $count]
        dict set stages $count $compared
    }
    return [dict create slew [dict get $fixed slew] tp [dict get $fixed tp] load [dict get $fixed load] \
        runs [dict get $fixed history] stages $stages]
}

proc effort::largest_shift {items} {
    set largest ""
    foreach item $items {
        set difference [expr {abs([dict get [lindex $item 3] difference_mv])}]
        if {$largest eq "" || $difference > [lindex $largest 0]} {
            set largest [list $difference $item]
        }
    }
    if {$largest eq ""} {
        error "no DC transfer figure to judge"
    }
    return [lindex $largest 1]
}
