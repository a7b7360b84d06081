package require json
package require json::write

namespace eval ::whet::effort_file {
    namespace export fit_range judged read text worst_unseen
    namespace path ::whet
    variable version 4
}

proc effort_file::json_number {value {scale 1}} {
    numbers::finite "effort file value" $value
    return [format %.6g [expr {$value * $scale}]]
}

proc effort_file::ps {value} {
    return [effort_file::json_number $value 1e12]
}

proc effort_file::ff {value} {
    return [effort_file::json_number $value 1e15]
}

proc effort_file::object {args} {
    return [json::write object {*}$args]
}

proc effort_file::items {items} {
    return [json::write array {*}$items]
}

proc effort_file::boolean {value} {
    return [expr {$value ? "true" : "false"}]
}

proc effort_file::residual {residual} {
    set fields [list h [effort_file::json_number [dict get $residual h]] \
        delay_ps [effort_file::ps [dict get $residual delay]] \
        fitted_ps [effort_file::ps [dict get $residual fitted]] \
        residual_ps [effort_file::ps [dict get $residual residual]] \
        residual_pct [effort_file::json_number [dict get $residual residual_pct]] \
        bound_share [effort_file::json_number [dict get $residual share]]]
    if {[dict exists $residual cell]} {
        set fields [list cell [json::write string [dict get $residual cell]] {*}$fields]
    }
    return [effort_file::object {*}$fields]
}

proc effort_file::fit {fit} {
    return [effort_file::object slope_ps [effort_file::ps [dict get $fit slope]] \
        intercept_ps [effort_file::ps [dict get $fit intercept]] \
        h_min [effort_file::json_number [dict get $fit h_min]] h_max [effort_file::json_number [dict get $fit h_max]] \
        bound_share [effort_file::json_number [dict get $fit share]] \
        full_range_bound_share [effort_file::json_number [dict get $fit full]] \
        largest_residual [effort_file::residual [dict get $fit largest]] \
        points [effort_file::items [lmap residual [dict get $fit residuals] {effort_file::residual $residual}]] \
        below_range [effort_file::items [lmap residual [dict get $fit below] {effort_file::residual $residual}]]]
}

proc effort_file::unseen {point} {
    set fields {}
    if {[dict exists $point cell]} {
        lappend fields cell [json::write string [dict get $point cell]]
    }
    lappend fields input [json::write string [dict get $point input]] \
        output [json::write string [dict get $point output]] \
        timing_sense [json::write string [dict get $point timing_sense]] side_state_index [dict get $point state] \
        edge [json::write string [dict get $point edge]] \
        h [effort_file::json_number [dict get $point h]] \
        predicted_ps [effort_file::ps [dict get $point predicted]] \
        simulated_ps [effort_file::ps [dict get $point simulated]] \
        shift_ps [effort_file::ps [dict get $point shift]] bound_ps [effort_file::ps [dict get $point bound]] \
        extrapolation [effort_file::boolean [dict get $point extrapolation]]
    return [effort_file::object {*}$fields]
}

proc effort_file::reff {reff} {
    return [effort_file::object h [effort_file::json_number [dict get $reff h]] \
        load_ff [effort_file::ff [dict get $reff load]] \
        delay_rise_ps [effort_file::ps [dict get $reff rise]] delay_fall_ps [effort_file::ps [dict get $reff fall]] \
        tp_ps [effort_file::ps [dict get $reff tp]] \
        reff_kohm [effort_file::json_number [dict get $reff measured] 1e-3] \
        predicted_kohm [effort_file::json_number [dict get $reff predicted] 1e-3] \
        error_pct [effort_file::json_number [dict get $reff error_pct]]]
}

proc effort_file::arc {arc} {
    return [effort_file::object input [json::write string [dict get $arc input]] \
        output [json::write string [dict get $arc output]] \
        timing_sense [json::write string [dict get $arc timing_sense]] \
        side_state_index [dict get $arc state] \
        side_state [effort_file::object {*}[dict get $arc side]] \
        edge [json::write string [dict get $arc edge]] \
        slowest_at_fo4 [effort_file::boolean [dict get $arc slowest]] \
        cin_ff [effort_file::ff [dict get $arc cin]] \
        g [effort_file::json_number [dict get $arc g]] p [effort_file::json_number [dict get $arc p]] \
        fit [effort_file::fit [dict get $arc fit]]]
}

proc effort_file::pin {data} {
    return [effort_file::object liberty_capacitance_ff [effort_file::ff [dict get $data liberty]] \
        ac_capacitance_ff [effort_file::ff [dict get $data ac]] \
        ac_by_side_state_ff [effort_file::items [lmap value [dict get $data states] {effort_file::ff $value}]] \
        error_pct [effort_file::json_number [dict get $data error_pct]]]
}

proc effort_file::volts {figures} {
    set fields {}
    foreach name {vil vih vm vol voh nm_l nm_h} {
        lappend fields ${name}_v [effort_file::json_number [dict get $figures $name]]
    }
    return [effort_file::object {*}$fields]
}

proc effort_file::transfer {arc} {
    set states [lmap record [dict get $arc states] {
        set differences {}
        dict for {name compared} [dict get $record compared] {
            lappend differences ${name}_mv [effort_file::json_number [dict get $compared difference_mv]]
        }
        effort_file::object side_state_index [dict get $record state] \
            side_state [effort_file::object {*}[dict get $record side]] \
            sense [json::write string [dict get $record sense]] \
            sweep [effort_file::volts [dict get $record first]] \
            check [effort_file::volts [dict get $record second]] \
            difference [effort_file::object {*}$differences]
    }]
    return [effort_file::object input [json::write string [dict get $arc input]] \
        output [json::write string [dict get $arc output]] \
        timing_sense [json::write string [dict get $arc timing_sense]] worst_side_state_index [dict get $arc worst] \
        side_states [effort_file::items $states]]
}

proc effort_file::cell {figure} {
    set pins {}
    dict for {pin data} [dict get $figure pins] {
        lappend pins $pin [effort_file::pin $data]
    }
    set fields [list arcs [effort_file::items [lmap arc [dict get $figure arcs] {effort_file::arc $arc}]] \
        unseen [effort_file::items [lmap point [dict get $figure unseen] {effort_file::unseen $point}]] \
        pins [effort_file::object {*}$pins] \
        transfer [effort_file::items [lmap arc [dict get $figure transfer] {effort_file::transfer $arc}]]]
    if {[dict exists $figure reff]} {
        lappend fields reff [effort_file::reff [dict get $figure reff]]
    }
    return [effort_file::object {*}$fields]
}

proc effort_file::member {member} {
    return [effort_file::object cin_ff [effort_file::ff [dict get $member cin]] \
        cpar_input_low_ff [effort_file::ff [dict get $member cpar_low]] \
        cpar_input_high_ff [effort_file::ff [dict get $member cpar_high]] \
        cpar_ff [effort_file::ff [dict get $member cpar]] gamma [effort_file::json_number [dict get $member gamma]] \
        reff [effort_file::reff [dict get $member reff]]]
}

proc effort_file::ring {ring} {
    if {[dict exists $ring error]} {
        return [effort_file::object error [json::write string [dict get $ring error]]]
    }
    set stages {}
    dict for {count figure} [dict get $ring stages] {
        lappend stages [effort_file::object stages $count \
            predicted_ghz [effort_file::json_number [dict get $figure predicted] 1e-9] \
            simulated_ghz [effort_file::json_number [dict get $figure simulated] 1e-9] \
            error_pct [effort_file::json_number [dict get $figure error_pct]] \
            swing_v [effort_file::json_number [dict get $figure swing]] \
            effort_model_ghz [effort_file::json_number [dict get $figure effort] 1e-9]]
    }
    return [effort_file::object slew_ps [effort_file::ps [dict get $ring slew]] tp_ps [effort_file::ps [dict get $ring tp]] \
        load_ff [effort_file::ff [dict get $ring load]] \
        runs [effort_file::items [lmap run [dict get $ring runs] {
            effort_file::object input_slew_ps [effort_file::ps [lindex $run 0]] output_slew_ps [effort_file::ps [lindex $run 1]]
        }]] \
        rings [effort_file::items $stages]]
}

proc effort_file::text {data} {
    variable version
    set corner [dict get $data corner]

    # cells and unseen points
    set cells {}
    set unseen {}
    dict for {cellname figure} [dict get $data cells] {
        lappend cells $cellname [effort_file::cell $figure]
        foreach point [dict get $figure unseen] {
            lappend unseen [dict set point cell $cellname]
        }
    }

    # cells left out
    set left {}
    dict for {cellname entry} [dict get $data left_out] {
        lappend left $cellname [effort_file::object reason [json::write string [dict get $entry text]]]
    }

    # worst unseen point inside its record's range
    set worst null
    set judged [effort_file::judged $unseen]
    if {[llength $judged] > 0} {
        set worst [effort_file::unseen [effort_file::worst_unseen $judged]]
    }

    # the whole file
    set text [effort_file::object \
        format [json::write string "whet logical effort $version"] \
        corner [json::write string [dict get $corner name]] \
        process [json::write string [dict get $corner process]] \
        temperature_c [effort_file::json_number [dict get $corner temperature]] \
        supply_v [effort_file::json_number [dict get $corner supply]] \
        view [json::write string [dict get $corner view]] \
        extrapolation [effort_file::boolean [dict get $corner extrapolation]] \
        run [effort_file::run_record $data] \
        bounds [effort_file::bounds [dict get $data bounds]] \
        h_fit [effort_file::items [dict get $data heights fit]] h_fit_low [effort_file::json_number [dict get $data heights low]] \
        fit_bound_share [effort_file::json_number [dict get $data heights share]] \
        h_unseen [effort_file::items [dict get $data heights unseen]] \
        h_reff [effort_file::json_number [dict get $data heights reff]] \
        fo4 [effort_file::fo4 [dict get $data fo4]] \
        inverter [effort_file::inverter [dict get $data inverter]] \
        ring [effort_file::ring [dict get $data ring]] \
        cells [effort_file::object {*}$cells] \
        left_out [effort_file::object {*}$left] \
        worst_unseen $worst]
    return $text\n
}

proc effort_file::run_record {data} {
    effort_file::object command [json::write string [dict get $data command]] \
        revision [json::write string [dict get $data revision]] ngspice [json::write string [run::version]] \
        written_utc [json::write string [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1]]
}

proc effort_file::bounds {bounds} {
    effort_file::object {*}[concat {*}[lmap key {unseen_stage_pct unseen_stage_ps reff_pct pin_capacitance_pct ring_pct noise_margin_mv} {
        list $key [effort_file::json_number [spec::get $bounds $key]]
    }]]
}

proc effort_file::fo4 {fo4} {
    effort_file::object slew_ps [effort_file::ps [dict get $fo4 slew]] load_ff [effort_file::ff [dict get $fo4 load]] \
        sessions [dict get $fo4 sessions] spread_pct [effort_file::json_number [expr {100.0 * [dict get $fo4 spread]}]] \
        runs [effort_file::items [lmap run [dict get $fo4 runs] {
            effort_file::object input_slew_ps [effort_file::ps [lindex $run 0]] output_slew_ps [effort_file::ps [lindex $run 1]]
        }]]
}

proc effort_file::inverter {inverter} {
    set members {}
    dict for {cellname member} [dict get $inverter members] {
        lappend members $cellname [effort_file::member $member]
    }
    effort_file::object \
        tau_rise_ps [effort_file::ps [dict get $inverter tau_rise]] \
        tau_fall_ps [effort_file::ps [dict get $inverter tau_fall]] \
        tau_ps [effort_file::ps [dict get $inverter tau]] \
        p_inv_rise [effort_file::json_number [dict get $inverter p_inv_rise]] \
        p_inv_fall [effort_file::json_number [dict get $inverter p_inv_fall]] \
        p_inv [effort_file::json_number [dict get $inverter p_inv]] \
        gamma [effort_file::json_number [dict get $inverter gamma]] \
        fit_rise [effort_file::fit [dict get $inverter fit_rise]] \
        fit_fall [effort_file::fit [dict get $inverter fit_fall]] \
        members [effort_file::object {*}$members]
}

# written beside its place and renamed, as every output of a run is
proc effort_file::write {path data} {
    files::write_whole $path [effort_file::text $data]
}

proc effort_file::read {path} {
    variable version
    if {![file readable $path]} {
        error "effort file $path is missing"
    }

    # read and parse
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[catch {json::json2dict $text} data]} {
        error "effort file $path does not parse: $data"
    }

    # format and parts
    if {[catch {dict size $data}] || ![dict exists $data format]} {
        error "effort file $path is not a logical-effort file"
    }
    if {[dict get $data format] ne "whet logical effort $version"} {
        error "effort file $path has format '[dict get $data format]', expected 'whet logical effort $version'"
    }
    foreach key {corner run view bounds fo4 inverter ring cells left_out worst_unseen} {
        if {![dict exists $data $key]} {
            error "effort file $path has no $key"
        }
    }
    foreach key {tau_rise_ps tau_fall_ps tau_ps p_inv_rise p_inv_fall p_inv gamma members} {
        if {![dict exists $data inverter $key]} {
            error "effort file $path has no inverter $key"
        }
    }

    # the range of every fit
    foreach edge {rise fall} {
        if {![dict exists $data inverter fit_$edge]} {
            error "effort file $path has no inverter fit_$edge"
        }
        effort_file::fit_range [dict get $data inverter fit_$edge] "effort file $path: the inverter's fit_$edge"
    }
    dict for {cellname cell} [dict get $data cells] {
        if {![dict exists $cell arcs]} {
            error "effort file $path: $cellname has no arcs"
        }
        set index 0
        foreach arc [dict get $cell arcs] {
            if {![dict exists $arc fit]} {
                error "effort file $path: arc record $index of $cellname has no fit"
            }
            effort_file::fit_range [dict get $arc fit] "effort file $path: the fit of arc record $index of $cellname"
            incr index
        }
    }
    return $data
}

# least and greatest h of a record's fit points
proc effort_file::fit_range {fit what} {
    foreach key {h_min h_max} {
        if {![dict exists $fit $key]} {
            error "$what has no $key"
        }
        numbers::finite "$what $key" [dict get $fit $key]
    }
    set low [dict get $fit h_min]
    set high [dict get $fit h_max]
    if {$low > $high} {
        error "$what has h_min $low above h_max $high"
    }
    return [list $low $high]
}

# the unseen points inside their records' ranges, which are judged; the others are extrapolations
proc effort_file::judged {points} {
    lmap point $points {
        if {[dict get $point extrapolation]} continue
        set point
    }
}

proc effort_file::worst_unseen {points} {
    set worst ""
    foreach point $points {
        set share [expr {abs([dict get $point shift]) / [dict get $point bound]}]
        if {$worst eq "" || $share > [lindex $worst 0]} {
            set worst [list $share $point]
        }
    }
    if {$worst eq ""} {
        error "no unseen point to judge"
    }
    return [lindex $worst 1]
}
