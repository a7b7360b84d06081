# an effort corner in SI units whose figures do not hold together: every number has digits of its
# own, so a field written in another unit or under another field's name reads back as a value that
# the table below does not hold
proc fields_data {} {
    set corner [dict create name tt_085C_1v72 process tt temperature 43.22 \
        supply 4.362 view plain extrapolation 1]
    set bounds [dict create unseen_stage_pct 8.086 unseen_stage_ps 9.914 \
        reff_pct 3.096 pin_capacitance_pct 16.84 \
        ring_pct 9.237 noise_margin_mv 3.812]
    set heights [dict create fit {8.039 4.973 7.704 4.309 1.472 4.642} \
        unseen {3.363 3.121 4.548} reff 89.17 low 3.517 share 0.6271]
    set fo4 [dict create slew 7.369e-11 load 6.969e-15 \
        runs {{4.992e-11 1.505e-11}} \
        sessions 7 spread 1.498e-4]

    # the inverter family
    set fit_rise [dict create slope 5.809e-11 intercept 9.905e-11 \
        h_min 9.794 h_max 30.38 share 0.8123 full 1.234 below [list [dict create cell inv_d h 1.137 delay 3.142e-11 fitted 2.718e-11 residual 4.24e-12 residual_pct 13.49 share 2.121]] \
        largest [dict create cell inv_c h 9.348 \
            delay 1.719e-10 fitted 1.126e-10 \
            residual -8.608e-13 residual_pct -0.6139 share 0.1123] \
        residuals [list \
            [dict create cell inv_a h 7.938 \
                delay 8.079e-11 fitted 4.289e-11 \
                residual 1.921e-13 residual_pct 0.5105 share -0.2234] \
            [dict create cell inv_b h 4.234 \
                delay 7.297e-10 fitted 8.014e-10 \
                residual -9.493e-14 residual_pct -0.03556 share 0.3345]]]
    set fit_fall [dict create slope 1.966e-12 intercept 2.629e-11 \
        h_min 2.228 h_max 30.62 share 0.7234 full 0.7391 below {} \
        largest [dict create cell inv_b h 9.929 \
            delay 1.734e-11 fitted 1.771e-11 \
            residual -7.665e-12 residual_pct -4.573 share -0.4456] \
        residuals [list \
            [dict create cell inv_c h 7.062 \
                delay 2.485e-11 fitted 9.908e-11 \
                residual -6.355e-12 residual_pct -2.707 share 0.5567] \
            [dict create cell inv_a h 7.673 \
                delay 1.738e-11 fitted 8.494e-11 \
                residual 2.227e-13 residual_pct 0.1664 share -0.6678]]]
    set member_reff [dict create h 67.72 load 2.578e-14 \
        rise 4.927e-10 fall 3.192e-10 \
        tp 6.701e-10 measured 8.148e3 \
        predicted 6.696e3 error_pct -8.696]
    set member [dict create cin 7.391e-15 cpar_low 1.723e-16 \
        cpar_high 1.134e-16 cpar 9.565e-16 \
        gamma 0.2828 reff $member_reff]
    set inverter [dict create tau_rise 8.808e-11 tau_fall 1.546e-12 tau 3.999e-11 \
        p_inv_rise 1.559 p_inv_fall 1.314 p_inv 1.798 \
        gamma 0.5788 fit_rise $fit_rise fit_fall $fit_fall members [dict create inv_a $member]]

    # the ring
    set ring [dict create slew 3.686e-11 tp 2.049e-11 load 3.768e-15 \
        runs {{2.613e-12 2.094e-11}} \
        stages [dict create 13 [dict create predicted 1.542e9 \
            simulated 1.337e9 error_pct -7.936 \
            swing 1.373 effort 5.534e8]]]

    # an inverter, with R_eff, and a NAND gate, with a side state
    set inv_a [dict create \
        arcs [list [dict create input A output Y \
            timing_sense negative_unate state 0 side {} \
            edge rise slowest 1 cin 9.038e-15 \
            g 9.961 p 7.475 \
            fit [dict create slope 1.475e-11 intercept 2.649e-11 \
                h_min 2.817 h_max 82.04 share 0.6345 full 0.6482 below {} \
                largest [dict create h 4.898 delay 6.016e-11 \
                    fitted 3.384e-11 residual -9.195e-13 \
                    residual_pct -0.7322 share 0.7789] \
                residuals [list \
                    [dict create h 7.584 delay 6.183e-11 \
                        fitted 2.336e-11 residual 2.082e-14 \
                        residual_pct 0.01724 share -0.8891] \
                    [dict create h 1.389 delay 3.357e-10 \
                        fitted 7.506e-10 residual -4.971e-13 \
                        residual_pct -0.02103 share 0.9912]]]]] \
        unseen [list [dict create input A output Y \
            timing_sense negative_unate state 0 \
            edge rise h 4.284 predicted 5.607e-11 \
            simulated 6.306e-11 shift -8.134e-13 bound 8.706e-12 extrapolation 1]] \
        pins [dict create A [dict create liberty 4.578e-15 ac 9.183e-15 \
            states [list 4.924e-15] error_pct 0.1111]] \
        transfer [list [dict create input A output Y \
            timing_sense negative_unate worst 0 \
            states [list [dict create state 0 side {} \
                sense negative_unate \
                first [dict create vil 0.9601 vih 0.2643 \
                    vm 0.2698 vol 0.001381 \
                    voh 4.491 nm_l 0.4472 \
                    nm_h 0.2632] \
                second [dict create vil 0.3339 vih 0.3201 \
                    vm 0.9871 vol 0.003707 \
                    voh 3.689 nm_l 0.1907 \
                    nm_h 0.1871] \
                compared [dict create vil {difference_mv -0.9799} \
                    vih {difference_mv 0.2902} \
                    vm {difference_mv -0.07834} \
                    vol {difference_mv 0.04374} \
                    voh {difference_mv -0.06609} \
                    nm_l {difference_mv 0.3749} \
                    nm_h {difference_mv -0.1972}]]]]] \
        reff [dict create h 99.73 load 1.256e-14 rise 5.983e-10 \
            fall 5.284e-10 tp 7.835e-10 measured 9.582e3 \
            predicted 8.171e3 error_pct 9.071]]
    set nand2_a [dict create \
        arcs [list [dict create input B output Y \
            timing_sense negative_unate state 2 \
            side {A 1} \
            edge fall slowest 0 cin 6.313e-15 \
            g 5.195 p 5.511 \
            fit [dict create slope 5.785e-11 intercept 8.748e-11 \
                h_min 1.805 h_max 52.89 share 0.5456 full 0.5573 below {} \
                largest [dict create h 7.628 delay 1.932e-11 \
                    fitted 1.887e-11 residual -6.041e-12 \
                    residual_pct -4.049 share -0.1357] \
                residuals [list \
                    [dict create h 4.808 delay 4.602e-11 \
                        fitted 5.128e-11 residual 9.261e-13 \
                        residual_pct 0.7867 share 0.2468] \
                    [dict create h 1.461 delay 6.246e-10 \
                        fitted 4.436e-10 residual -8.668e-13 \
                        residual_pct -0.05861 share -0.3579]]]]] \
        unseen [list [dict create input B output Y \
            timing_sense negative_unate state 2 \
            edge fall h 2.552 predicted 1.219e-11 \
            simulated 9.445e-11 shift 2.631e-12 bound 1.018e-12 extrapolation 0]] \
        pins [dict create B [dict create liberty 1.989e-15 ac 2.183e-15 \
            states [list 3.207e-15 7.209e-15] \
            error_pct -0.2373]] \
        transfer [list [dict create input B output Y \
            timing_sense negative_unate worst 2 \
            states [list [dict create state 2 \
                side {A 1} \
                sense negative_unate \
                first [dict create vil 0.6798 vih 0.2939 \
                    vm 0.8926 vol 0.0007485 \
                    voh 9.114 nm_l 0.4115 \
                    nm_h 7.841] \
                second [dict create vil 0.5127 vih 0.5281 \
                    vm 0.9062 vol 0.0002127 \
                    voh 7.046 nm_l 0.8652 \
                    nm_h 4.633] \
                compared [dict create vil {difference_mv 0.5366} \
                    vih {difference_mv -0.3331} \
                    vm {difference_mv 0.02789} \
                    vol {difference_mv -0.004608} \
                    voh {difference_mv 0.06758} \
                    nm_l {difference_mv -0.3233} \
                    nm_h {difference_mv 0.1797}]]]]]]

    return [dict create corner $corner command {whet characterise tt_085C_1v72 -cells inv_a,nand2_a} \
        revision abc1234 bounds $bounds heights $heights fo4 $fo4 inverter $inverter ring $ring \
        cells [dict create inv_a $inv_a nand2_a $nand2_a] \
        left_out [dict create nor2_a [dict create text {its effort runs failed: no FO4 slew}]]]
}

# every leaf of the file that fields_data writes, by path, kind and value in the file's units; the
# items of an array are numbered from 0, and the worst unseen point is nand2_a's, whose shift takes
# the larger share of its bound
proc fields_expected {} {
    return {
        format string {whet logical effort 4}
        corner string tt_085C_1v72
        process string tt
        temperature_c number 43.22
        supply_v number 4.362
        view string plain
        extrapolation boolean true
        run.command string {whet characterise tt_085C_1v72 -cells inv_a,nand2_a}
        run.revision string abc1234
        run.ngspice version {}
        run.written_utc utc {}
        bounds.unseen_stage_pct number 8.086
        bounds.unseen_stage_ps number 9.914
        bounds.reff_pct number 3.096
        bounds.pin_capacitance_pct number 16.84
        bounds.ring_pct number 9.237
        bounds.noise_margin_mv number 3.812
        h_fit.0 number 8.039
        h_fit.1 number 4.973
        h_fit.2 number 7.704
        h_fit.3 number 4.309
        h_fit.4 number 1.472
        h_fit.5 number 4.642
        h_unseen.0 number 3.363
        h_unseen.1 number 3.121
        h_unseen.2 number 4.548
        h_reff number 89.17
        h_fit_low number 3.517
        fit_bound_share number 0.6271
        fo4.slew_ps number 73.69
        fo4.load_ff number 6.969
        fo4.runs.0.input_slew_ps number 49.92
        fo4.runs.0.output_slew_ps number 15.05
        fo4.sessions number 7
        fo4.spread_pct number 0.01498
        inverter.tau_rise_ps number 88.08
        inverter.tau_fall_ps number 1.546
        inverter.tau_ps number 39.99
        inverter.p_inv_rise number 1.559
        inverter.p_inv_fall number 1.314
        inverter.p_inv number 1.798
        inverter.gamma number 0.5788
        inverter.fit_rise.slope_ps number 58.09
        inverter.fit_rise.intercept_ps number 99.05
        inverter.fit_rise.h_min number 9.794
        inverter.fit_rise.h_max number 30.38
        inverter.fit_rise.bound_share number 0.8123
        inverter.fit_rise.full_range_bound_share number 1.234
        inverter.fit_rise.below_range.0.cell string inv_d
        inverter.fit_rise.below_range.0.h number 1.137
        inverter.fit_rise.below_range.0.delay_ps number 31.42
        inverter.fit_rise.below_range.0.fitted_ps number 27.18
        inverter.fit_rise.below_range.0.residual_ps number 4.24
        inverter.fit_rise.below_range.0.residual_pct number 13.49
        inverter.fit_rise.below_range.0.bound_share number 2.121
        inverter.fit_rise.largest_residual.cell string inv_c
        inverter.fit_rise.largest_residual.h number 9.348
        inverter.fit_rise.largest_residual.delay_ps number 171.9
        inverter.fit_rise.largest_residual.fitted_ps number 112.6
        inverter.fit_rise.largest_residual.residual_ps number -0.8608
        inverter.fit_rise.largest_residual.residual_pct number -0.6139
        inverter.fit_rise.largest_residual.bound_share number 0.1123
        inverter.fit_rise.points.0.cell string inv_a
        inverter.fit_rise.points.0.h number 7.938
        inverter.fit_rise.points.0.delay_ps number 80.79
        inverter.fit_rise.points.0.fitted_ps number 42.89
        inverter.fit_rise.points.0.residual_ps number 0.1921
        inverter.fit_rise.points.0.residual_pct number 0.5105
        inverter.fit_rise.points.0.bound_share number -0.2234
        inverter.fit_rise.points.1.cell string inv_b
        inverter.fit_rise.points.1.h number 4.234
        inverter.fit_rise.points.1.delay_ps number 729.7
        inverter.fit_rise.points.1.fitted_ps number 801.4
        inverter.fit_rise.points.1.residual_ps number -0.09493
        inverter.fit_rise.points.1.residual_pct number -0.03556
        inverter.fit_rise.points.1.bound_share number 0.3345
        inverter.fit_fall.slope_ps number 1.966
        inverter.fit_fall.intercept_ps number 26.29
        inverter.fit_fall.h_min number 2.228
        inverter.fit_fall.h_max number 30.62
        inverter.fit_fall.bound_share number 0.7234
        inverter.fit_fall.full_range_bound_share number 0.7391
        inverter.fit_fall.below_range empty {}
        inverter.fit_fall.largest_residual.cell string inv_b
        inverter.fit_fall.largest_residual.h number 9.929
        inverter.fit_fall.largest_residual.delay_ps number 17.34
        inverter.fit_fall.largest_residual.fitted_ps number 17.71
        inverter.fit_fall.largest_residual.residual_ps number -7.665
        inverter.fit_fall.largest_residual.residual_pct number -4.573
        inverter.fit_fall.largest_residual.bound_share number -0.4456
        inverter.fit_fall.points.0.cell string inv_c
        inverter.fit_fall.points.0.h number 7.062
        inverter.fit_fall.points.0.delay_ps number 24.85
        inverter.fit_fall.points.0.fitted_ps number 99.08
        inverter.fit_fall.points.0.residual_ps number -6.355
        inverter.fit_fall.points.0.residual_pct number -2.707
        inverter.fit_fall.points.0.bound_share number 0.5567
        inverter.fit_fall.points.1.cell string inv_a
        inverter.fit_fall.points.1.h number 7.673
        inverter.fit_fall.points.1.delay_ps number 17.38
        inverter.fit_fall.points.1.fitted_ps number 84.94
        inverter.fit_fall.points.1.residual_ps number 0.2227
        inverter.fit_fall.points.1.residual_pct number 0.1664
        inverter.fit_fall.points.1.bound_share number -0.6678
        inverter.members.inv_a.cin_ff number 7.391
        inverter.members.inv_a.cpar_input_low_ff number 0.1723
        inverter.members.inv_a.cpar_input_high_ff number 0.1134
        inverter.members.inv_a.cpar_ff number 0.9565
        inverter.members.inv_a.gamma number 0.2828
        inverter.members.inv_a.reff.h number 67.72
        inverter.members.inv_a.reff.load_ff number 25.78
        inverter.members.inv_a.reff.delay_rise_ps number 492.7
        inverter.members.inv_a.reff.delay_fall_ps number 319.2
        inverter.members.inv_a.reff.tp_ps number 670.1
        inverter.members.inv_a.reff.reff_kohm number 8.148
        inverter.members.inv_a.reff.predicted_kohm number 6.696
        inverter.members.inv_a.reff.error_pct number -8.696
        ring.slew_ps number 36.86
        ring.tp_ps number 20.49
        ring.load_ff number 3.768
        ring.runs.0.input_slew_ps number 2.613
        ring.runs.0.output_slew_ps number 20.94
        ring.rings.0.stages number 13
        ring.rings.0.predicted_ghz number 1.542
        ring.rings.0.simulated_ghz number 1.337
        ring.rings.0.error_pct number -7.936
        ring.rings.0.swing_v number 1.373
        ring.rings.0.effort_model_ghz number 0.5534
        cells.inv_a.arcs.0.input string A
        cells.inv_a.arcs.0.output string Y
        cells.inv_a.arcs.0.timing_sense string negative_unate
        cells.inv_a.arcs.0.side_state_index number 0
        cells.inv_a.arcs.0.side_state empty {}
        cells.inv_a.arcs.0.edge string rise
        cells.inv_a.arcs.0.slowest_at_fo4 boolean true
        cells.inv_a.arcs.0.cin_ff number 9.038
        cells.inv_a.arcs.0.g number 9.961
        cells.inv_a.arcs.0.p number 7.475
        cells.inv_a.arcs.0.fit.slope_ps number 14.75
        cells.inv_a.arcs.0.fit.intercept_ps number 26.49
        cells.inv_a.arcs.0.fit.h_min number 2.817
        cells.inv_a.arcs.0.fit.h_max number 82.04
        cells.inv_a.arcs.0.fit.bound_share number 0.6345
        cells.inv_a.arcs.0.fit.full_range_bound_share number 0.6482
        cells.inv_a.arcs.0.fit.below_range empty {}
        cells.inv_a.arcs.0.fit.largest_residual.h number 4.898
        cells.inv_a.arcs.0.fit.largest_residual.delay_ps number 60.16
        cells.inv_a.arcs.0.fit.largest_residual.fitted_ps number 33.84
        cells.inv_a.arcs.0.fit.largest_residual.residual_ps number -0.9195
        cells.inv_a.arcs.0.fit.largest_residual.residual_pct number -0.7322
        cells.inv_a.arcs.0.fit.largest_residual.bound_share number 0.7789
        cells.inv_a.arcs.0.fit.points.0.h number 7.584
        cells.inv_a.arcs.0.fit.points.0.delay_ps number 61.83
        cells.inv_a.arcs.0.fit.points.0.fitted_ps number 23.36
        cells.inv_a.arcs.0.fit.points.0.residual_ps number 0.02082
        cells.inv_a.arcs.0.fit.points.0.residual_pct number 0.01724
        cells.inv_a.arcs.0.fit.points.0.bound_share number -0.8891
        cells.inv_a.arcs.0.fit.points.1.h number 1.389
        cells.inv_a.arcs.0.fit.points.1.delay_ps number 335.7
        cells.inv_a.arcs.0.fit.points.1.fitted_ps number 750.6
        cells.inv_a.arcs.0.fit.points.1.residual_ps number -0.4971
        cells.inv_a.arcs.0.fit.points.1.residual_pct number -0.02103
        cells.inv_a.arcs.0.fit.points.1.bound_share number 0.9912
        cells.inv_a.unseen.0.input string A
        cells.inv_a.unseen.0.output string Y
        cells.inv_a.unseen.0.timing_sense string negative_unate
        cells.inv_a.unseen.0.side_state_index number 0
        cells.inv_a.unseen.0.edge string rise
        cells.inv_a.unseen.0.h number 4.284
        cells.inv_a.unseen.0.predicted_ps number 56.07
        cells.inv_a.unseen.0.simulated_ps number 63.06
        cells.inv_a.unseen.0.shift_ps number -0.8134
        cells.inv_a.unseen.0.bound_ps number 8.706
        cells.inv_a.unseen.0.extrapolation boolean true
        cells.inv_a.pins.A.liberty_capacitance_ff number 4.578
        cells.inv_a.pins.A.ac_capacitance_ff number 9.183
        cells.inv_a.pins.A.ac_by_side_state_ff.0 number 4.924
        cells.inv_a.pins.A.error_pct number 0.1111
        cells.inv_a.transfer.0.input string A
        cells.inv_a.transfer.0.output string Y
        cells.inv_a.transfer.0.timing_sense string negative_unate
        cells.inv_a.transfer.0.worst_side_state_index number 0
        cells.inv_a.transfer.0.side_states.0.side_state_index number 0
        cells.inv_a.transfer.0.side_states.0.side_state empty {}
        cells.inv_a.transfer.0.side_states.0.sense string negative_unate
        cells.inv_a.transfer.0.side_states.0.sweep.vil_v number 0.9601
        cells.inv_a.transfer.0.side_states.0.sweep.vih_v number 0.2643
        cells.inv_a.transfer.0.side_states.0.sweep.vm_v number 0.2698
        cells.inv_a.transfer.0.side_states.0.sweep.vol_v number 0.001381
        cells.inv_a.transfer.0.side_states.0.sweep.voh_v number 4.491
        cells.inv_a.transfer.0.side_states.0.sweep.nm_l_v number 0.4472
        cells.inv_a.transfer.0.side_states.0.sweep.nm_h_v number 0.2632
        cells.inv_a.transfer.0.side_states.0.check.vil_v number 0.3339
        cells.inv_a.transfer.0.side_states.0.check.vih_v number 0.3201
        cells.inv_a.transfer.0.side_states.0.check.vm_v number 0.9871
        cells.inv_a.transfer.0.side_states.0.check.vol_v number 0.003707
        cells.inv_a.transfer.0.side_states.0.check.voh_v number 3.689
        cells.inv_a.transfer.0.side_states.0.check.nm_l_v number 0.1907
        cells.inv_a.transfer.0.side_states.0.check.nm_h_v number 0.1871
        cells.inv_a.transfer.0.side_states.0.difference.vil_mv number -0.9799
        cells.inv_a.transfer.0.side_states.0.difference.vih_mv number 0.2902
        cells.inv_a.transfer.0.side_states.0.difference.vm_mv number -0.07834
        cells.inv_a.transfer.0.side_states.0.difference.vol_mv number 0.04374
        cells.inv_a.transfer.0.side_states.0.difference.voh_mv number -0.06609
        cells.inv_a.transfer.0.side_states.0.difference.nm_l_mv number 0.3749
        cells.inv_a.transfer.0.side_states.0.difference.nm_h_mv number -0.1972
        cells.inv_a.reff.h number 99.73
        cells.inv_a.reff.load_ff number 12.56
        cells.inv_a.reff.delay_rise_ps number 598.3
        cells.inv_a.reff.delay_fall_ps number 528.4
        cells.inv_a.reff.tp_ps number 783.5
        cells.inv_a.reff.reff_kohm number 9.582
        cells.inv_a.reff.predicted_kohm number 8.171
        cells.inv_a.reff.error_pct number 9.071
        cells.nand2_a.arcs.0.input string B
        cells.nand2_a.arcs.0.output string Y
        cells.nand2_a.arcs.0.timing_sense string negative_unate
        cells.nand2_a.arcs.0.side_state_index number 2
        cells.nand2_a.arcs.0.side_state.A number 1
        cells.nand2_a.arcs.0.edge string fall
        cells.nand2_a.arcs.0.slowest_at_fo4 boolean false
        cells.nand2_a.arcs.0.cin_ff number 6.313
        cells.nand2_a.arcs.0.g number 5.195
        cells.nand2_a.arcs.0.p number 5.511
        cells.nand2_a.arcs.0.fit.slope_ps number 57.85
        cells.nand2_a.arcs.0.fit.intercept_ps number 87.48
        cells.nand2_a.arcs.0.fit.h_min number 1.805
        cells.nand2_a.arcs.0.fit.h_max number 52.89
        cells.nand2_a.arcs.0.fit.bound_share number 0.5456
        cells.nand2_a.arcs.0.fit.full_range_bound_share number 0.5573
        cells.nand2_a.arcs.0.fit.below_range empty {}
        cells.nand2_a.arcs.0.fit.largest_residual.h number 7.628
        cells.nand2_a.arcs.0.fit.largest_residual.delay_ps number 19.32
        cells.nand2_a.arcs.0.fit.largest_residual.fitted_ps number 18.87
        cells.nand2_a.arcs.0.fit.largest_residual.residual_ps number -6.041
        cells.nand2_a.arcs.0.fit.largest_residual.residual_pct number -4.049
        cells.nand2_a.arcs.0.fit.largest_residual.bound_share number -0.1357
        cells.nand2_a.arcs.0.fit.points.0.h number 4.808
        cells.nand2_a.arcs.0.fit.points.0.delay_ps number 46.02
        cells.nand2_a.arcs.0.fit.points.0.fitted_ps number 51.28
        cells.nand2_a.arcs.0.fit.points.0.residual_ps number 0.9261
        cells.nand2_a.arcs.0.fit.points.0.residual_pct number 0.7867
        cells.nand2_a.arcs.0.fit.points.0.bound_share number 0.2468
        cells.nand2_a.arcs.0.fit.points.1.h number 1.461
        cells.nand2_a.arcs.0.fit.points.1.delay_ps number 624.6
        cells.nand2_a.arcs.0.fit.points.1.fitted_ps number 443.6
        cells.nand2_a.arcs.0.fit.points.1.residual_ps number -0.8668
        cells.nand2_a.arcs.0.fit.points.1.residual_pct number -0.05861
        cells.nand2_a.arcs.0.fit.points.1.bound_share number -0.3579
        cells.nand2_a.unseen.0.input string B
        cells.nand2_a.unseen.0.output string Y
        cells.nand2_a.unseen.0.timing_sense string negative_unate
        cells.nand2_a.unseen.0.side_state_index number 2
        cells.nand2_a.unseen.0.edge string fall
        cells.nand2_a.unseen.0.h number 2.552
        cells.nand2_a.unseen.0.predicted_ps number 12.19
        cells.nand2_a.unseen.0.simulated_ps number 94.45
        cells.nand2_a.unseen.0.shift_ps number 2.631
        cells.nand2_a.unseen.0.bound_ps number 1.018
        cells.nand2_a.unseen.0.extrapolation boolean false
        cells.nand2_a.pins.B.liberty_capacitance_ff number 1.989
        cells.nand2_a.pins.B.ac_capacitance_ff number 2.183
        cells.nand2_a.pins.B.ac_by_side_state_ff.0 number 3.207
        cells.nand2_a.pins.B.ac_by_side_state_ff.1 number 7.209
        cells.nand2_a.pins.B.error_pct number -0.2373
        cells.nand2_a.transfer.0.input string B
        cells.nand2_a.transfer.0.output string Y
        cells.nand2_a.transfer.0.timing_sense string negative_unate
        cells.nand2_a.transfer.0.worst_side_state_index number 2
        cells.nand2_a.transfer.0.side_states.0.side_state_index number 2
        cells.nand2_a.transfer.0.side_states.0.side_state.A number 1
        cells.nand2_a.transfer.0.side_states.0.sense string negative_unate
        cells.nand2_a.transfer.0.side_states.0.sweep.vil_v number 0.6798
        cells.nand2_a.transfer.0.side_states.0.sweep.vih_v number 0.2939
        cells.nand2_a.transfer.0.side_states.0.sweep.vm_v number 0.8926
        cells.nand2_a.transfer.0.side_states.0.sweep.vol_v number 0.0007485
        cells.nand2_a.transfer.0.side_states.0.sweep.voh_v number 9.114
        cells.nand2_a.transfer.0.side_states.0.sweep.nm_l_v number 0.4115
        cells.nand2_a.transfer.0.side_states.0.sweep.nm_h_v number 7.841
        cells.nand2_a.transfer.0.side_states.0.check.vil_v number 0.5127
        cells.nand2_a.transfer.0.side_states.0.check.vih_v number 0.5281
        cells.nand2_a.transfer.0.side_states.0.check.vm_v number 0.9062
        cells.nand2_a.transfer.0.side_states.0.check.vol_v number 0.0002127
        cells.nand2_a.transfer.0.side_states.0.check.voh_v number 7.046
        cells.nand2_a.transfer.0.side_states.0.check.nm_l_v number 0.8652
        cells.nand2_a.transfer.0.side_states.0.check.nm_h_v number 4.633
        cells.nand2_a.transfer.0.side_states.0.difference.vil_mv number 0.5366
        cells.nand2_a.transfer.0.side_states.0.difference.vih_mv number -0.3331
        cells.nand2_a.transfer.0.side_states.0.difference.vm_mv number 0.02789
        cells.nand2_a.transfer.0.side_states.0.difference.vol_mv number -0.004608
        cells.nand2_a.transfer.0.side_states.0.difference.voh_mv number 0.06758
        cells.nand2_a.transfer.0.side_states.0.difference.nm_l_mv number -0.3233
        cells.nand2_a.transfer.0.side_states.0.difference.nm_h_mv number 0.1797
        left_out.nor2_a.reason string {its effort runs failed: no FO4 slew}
        worst_unseen.cell string nand2_a
        worst_unseen.input string B
        worst_unseen.output string Y
        worst_unseen.timing_sense string negative_unate
        worst_unseen.side_state_index number 2
        worst_unseen.edge string fall
        worst_unseen.h number 2.552
        worst_unseen.predicted_ps number 12.19
        worst_unseen.simulated_ps number 94.45
        worst_unseen.shift_ps number 2.631
        worst_unseen.bound_ps number 1.018
        worst_unseen.extrapolation boolean false
    }
}
