# Gates

Every bound the project holds a figure, an input or a file to, one row each. Each row names two
tests (as `ctest -N` lists them): **just past** puts a value one resolution step beyond the limit on
every side the gate has and must see it fail; **just inside** puts a value at the limit or one step
inside and must see it pass. Both go through the code the flow calls, with the bound taken from
`src/defaults.h` or the header constant the code reads, never a copy of its value.

The source marks each comparison with `// gate: <id>` (C++) or `* gate: <id>` (a deck's `.control`).
`tests/unit/test_gates_table.cpp` fails when a marker has no row, a row no marker, a bound constant of
`src/defaults.h` no row, or a row's bound column not the constant's value; `tests/cli/gates_tests_exist.sh`
fails when a named test is not in `ctest -N`.

- **side**: `upper` (x <= b passes), `lower` (x >= b), `both` (|x| <= b), `range` (lo <= x <= hi);
  `, strict` when the limit itself fails (x < b, x > b).
- **kind**: `relative %`, `absolute <unit>` (ps, fF, fJ, C, s, V, uA, W, tper: clock periods; `per unit`
  for the magnitude limits of every unit), `count`, `flag` (a property present or not), `order` (a
  difference between neighbouring values against 0: monotonic, strictly increasing).
- **step**: the resolution step of the just-past and just-inside values.

The values that set up OpenSTA and the wires (SDC, derates, Liberty limits, corner-RC pairs) are not
gates but a spec: `spec/timing.yaml`, held to what the flows write by `tests/unit/test_timing_spec.cpp`.

| gate | code | bound | side | kind | step | just past | just inside |
|---|---|---|---|---|---|---|---|
| check.faults_missed | `src/study/check_fields.cpp` `defaults::kMaxFaultsMissed` | 0 | upper | count | 1 | GateCheck.FaultsMissedJustPast | GateCheck.FaultsMissedJustInside |
| check.faults_baseline_pass | `src/study/check_fields.cpp` `defaults::kFaultsBaselinePass` | 1 | lower | flag | 1 | GateCheck.FaultsBaselinePassJustPast | GateCheck.FaultsBaselinePassJustInside |
| check.kitref_median_pct | `src/study/check_fields.cpp` `defaults::kKitrefMedianBoundPct` | 25 % | upper | relative % | 0.01 % | GateCheck.KitrefMedianPctJustPast | GateCheck.KitrefMedianPctJustInside |
| check.kitref_failed_cells | `src/study/check_fields.cpp` `defaults::kMaxKitrefFailedCells` | 0 | upper | count | 1 | GateCheck.KitrefFailedCellsJustPast | GateCheck.KitrefFailedCellsJustInside |
| check.playback_worst_pct | `src/study/check_fields.cpp` `defaults::kPlaybackBoundPct` | 5 % | upper | relative % | 0.01 % | GateCheck.PlaybackWorstPctJustPast | GateCheck.PlaybackWorstPctJustInside |
| check.sta_warnings | `src/study/check_fields.cpp` `defaults::kMaxStaWarnings` | 0 | upper | count | 1 | GateCheck.StaWarningsJustPast | GateCheck.StaWarningsJustInside |
| check.content_errors | `src/study/check_fields.cpp` `defaults::kMaxContentErrors` | 0 | upper | count | 1 | GateCheck.ContentErrorsJustPast | GateCheck.ContentErrorsJustInside |
| check.xcheck_mismatches | `src/study/check_fields.cpp` `defaults::kMaxXcheckMismatches` | 0 | upper | count | 1 | GateCheck.XcheckMismatchesJustPast | GateCheck.XcheckMismatchesJustInside |
| check.divider_path_err_pct | `src/study/check_fields.cpp` `defaults::kDividerBoundPct` | 10 % | both | relative % | 0.01 % | GateCheck.DividerPathErrPctJustPast | GateCheck.DividerPathErrPctJustInside |
| check.divider_fmax_err_pct | `src/study/check_fields.cpp` `defaults::kDividerBoundPct` | 10 % | both | relative % | 0.01 % | GateCheck.DividerFmaxErrPctJustPast | GateCheck.DividerFmaxErrPctJustInside |
| check.divider_power_err_pct | `src/study/check_fields.cpp` `defaults::kPowerBoundPct` | 10 % | both | relative % | 0.01 % | GateCheck.DividerPowerErrPctJustPast | GateCheck.DividerPowerErrPctJustInside |
| check.design_function_fails | `src/study/check_fields.cpp` `defaults::kMaxDesignFunctionFails` | 0 | upper | count | 1 | GateCheck.DesignFunctionFailsJustPast | GateCheck.DesignFunctionFailsJustInside |
| check.design_path_err_pct | `src/study/check_fields.cpp` `defaults::kDesignBoundPct` | 10 % | both | relative % | 0.01 % | GateCheck.DesignPathErrPctJustPast | GateCheck.DesignPathErrPctJustInside |
| check.design_fmax_err_pct | `src/study/check_fields.cpp` `defaults::kDesignBoundPct` | 10 % | both | relative % | 0.01 % | GateCheck.DesignFmaxErrPctJustPast | GateCheck.DesignFmaxErrPctJustInside |
| check.design_power_err_pct | `src/study/check_fields.cpp` `defaults::kPowerBoundPct` | 10 % | both | relative % | 0.01 % | GateCheck.DesignPowerErrPctJustPast | GateCheck.DesignPowerErrPctJustInside |
| check.design_dynamic_power_err_pct | `src/study/check_fields.cpp` `defaults::kPowerBoundPct` | 10 % | both | relative % | 0.01 % | GateCheck.DesignDynamicPowerErrPctJustPast | GateCheck.DesignDynamicPowerErrPctJustInside |
| check.design_limit_violations | `src/study/check_fields.cpp` `defaults::kMaxDesignLimitViolations` | 0 | upper | count | 1 | GateCheck.DesignLimitViolationsJustPast | GateCheck.DesignLimitViolationsJustInside |
| check.elapsed_s | `src/study/check_fields.cpp` `defaults::kCheckBudget_s` | 3600 s | upper | absolute s | 0.01 s | GateCheck.ElapsedSJustPast | GateCheck.ElapsedSJustInside |
| design.verdict | `src/study/design_study.cpp` (`design_fields`: path, fmax `defaults::kDesignBoundPct`, power and dynamic power `defaults::kPowerBoundPct`, function fails and limit violations 0) | 10 % (path, fmax, power, dynamic power); 0 (counts) | both | relative % | 0.01 %; 1 for the counts | GateDesignCommand.VerdictJustPast | GateDesignCommand.VerdictJustInside |
| divider.verdict | `src/study/divider_study.cpp` (`divider_fields`: path, fmax `defaults::kDividerBoundPct`, power `defaults::kPowerBoundPct`) | 10 % | both | relative % | 0.01 % | GateDividerCommand.VerdictJustPast | GateDividerCommand.VerdictJustInside |
| content.index_order | `src/liberty/content_check.cpp` | 0 (next value minus this one) | lower, strict | order | an equal value | GateContent.IndexOrderJustPast | GateContent.IndexOrderJustInside |
| content.load_monotonic | `src/liberty/content_check.cpp` | 0 ps (value at the next load minus this one) | lower | order | 0.01 ps | GateContent.LoadMonotonicJustPast | GateContent.LoadMonotonicJustInside |
| content.slew_step | `src/liberty/table_math.cpp` (`reversed_steps`) | 0 (a step's sign against the previous step's) | lower | order | 0.01 ps | GateContent.SlewStepJustPast | GateContent.SlewStepJustInside |
| content.negative_transition | `src/liberty/content_check.cpp` | 0 ps | lower | absolute ps | 0.01 ps | GateContent.NegativeTransitionJustPast | GateContent.NegativeTransitionJustInside |
| content.negative_delay | `src/liberty/content_check.cpp` | 0 ps | lower | absolute ps | 0.01 ps | GateContent.NegativeDelayJustPast | GateContent.NegativeDelayJustInside |
| content.constraint_smooth | `src/liberty/content_check.cpp` (the library's stated accuracy, `defaults::kConstraintAccuracy_ps` in ours) | 2 ps | both | absolute ps | 0.01 ps | GateContent.ConstraintSmoothJustPast | GateContent.ConstraintSmoothJustInside |
| content.constraint_accuracy | `src/liberty/content_check.cpp` | 1 (the header states the accuracy) | lower | flag | 1 | GateContent.ConstraintAccuracyJustPast | GateContent.ConstraintAccuracyJustInside |
| content.remeasured_point | `src/liberty/content_check.cpp` | index size - 1 | upper | count | 1 | GateContent.RemeasuredPointJustPast | GateContent.RemeasuredPointJustInside |
| content.limits | `src/liberty/content_check.cpp` | 1 (every pin and the library carry their limits) | lower | flag | 1 | GateContent.LimitsJustPast | GateContent.LimitsJustInside |
| content.clock_pin | `src/liberty/content_check.cpp` | 1 (a clock's pin is `clock : true`) | lower | flag | 1 | GateContent.ClockPinJustPast | GateContent.ClockPinJustInside |
| content.expression | `src/liberty/content_check.cpp` | 1 (every function is a Liberty expression) | lower | flag | 1 | GateContent.ExpressionJustPast | GateContent.ExpressionJustInside |
| char.constraint_accuracy | `src/char/corner_library.cpp` `defaults::kConstraintAccuracy_ps` | 2 ps | upper | absolute ps | 0.01 ps | GateChar.ConstraintAccuracyJustPast | GateChar.ConstraintAccuracyJustInside |
| grid.max_index_values | `src/char/grid_check.cpp` `defaults::kMaxIndexValues` | 16 values | upper | count | 1 | GateGrid.MaxIndexValuesJustPast | GateGrid.MaxIndexValuesJustInside |
| grid.strictly_increasing | `src/char/grid_check.cpp` | 0 (next value minus this one) | lower, strict | order | an equal value | GateGrid.StrictlyIncreasingJustPast | GateGrid.StrictlyIncreasingJustInside |
| grid.positive | `src/char/grid_check.cpp` | 0 ps | lower, strict | absolute ps | 0.01 ps | GateGrid.PositiveJustPast | GateGrid.PositiveJustInside |
| grid.non_negative | `src/char/grid_check.cpp` | 0 fF | lower | absolute fF | 0.01 fF | GateGrid.NonNegativeJustPast | GateGrid.NonNegativeJustInside |
| number.magnitude | `src/util/number_check.cpp` (`defaults::Magnitude`: 1e6 ps, 1e6 fF, 10 V, 1 A, ...) | max_abs of each unit | both | absolute per unit | 1e-9 x max_abs | GateNumber.MagnitudeJustPast | GateNumber.MagnitudeJustInside |
| corner.temperature | `src/kit/corner.cpp` `kit::kTempMinC` `kit::kTempMaxC` | -40..125 C | range | absolute C | 0.01 C | GateCorner.TemperatureJustPast | GateCorner.TemperatureJustInside |
| corner.supply | `src/kit/corner.cpp` | 0 V | lower, strict | absolute V | 0.01 V | GateCorner.SupplyJustPast | GateCorner.SupplyJustInside |
| design.capture_window | `src/design/capture_check.cpp` (`design::kCapturePushout`) | 10 % pushout | upper | relative % | 0.01 % | GateDesign.CaptureWindowJustPast | GateDesign.CaptureWindowJustInside |
| fit.unseen_m_worst | `src/fit/fit_run.cpp` `fit::kBoundPct` = `defaults::kFitBoundPct` | 5 % | upper | relative % | 0.01 % | GateFit.UnseenMWorstJustPast | GateFit.UnseenMWorstJustInside |
| playback.stated_bound | `src/fit/playback.cpp` `PlaybackResult::bound_pct` (the fit's stated bound) | the stated bound, % | upper | relative % | 0.01 % | GatePlayback.StatedBoundJustPast | GatePlayback.StatedBoundJustInside |
| playback.element_delay | `src/fit/playback.cpp` `fit::kElementAgreeRel` | 0.5 % | both | relative % | 0.01 % | GatePlayback.ElementDelayJustPast | GatePlayback.ElementDelayJustInside |
| predict.vswing | `src/fit/delay_calculator.cpp` `fit::fit_axes` (`defaults::kFitSwingStep_V`) | nominal +- 0.1 V | range | absolute V | 0.001 V | GatePredict.VswingJustPast | GatePredict.VswingJustInside |
| predict.cl | `src/fit/delay_calculator.cpp` `fit::fit_axes` (`defaults::kFitLoads_ff`, `defaults::kFitMuxTopLoad_ff`) | 0..120 fF (MUX 200 fF) | range | absolute fF | 0.01 fF | GatePredict.ClJustPast | GatePredict.ClJustInside |
| predict.iss | `src/fit/delay_calculator.cpp` `fit::iss_top_a` | I_LOW..min(30 I_HIGH, 3 mA) | range | absolute uA | 0.01 uA | GatePredict.IssJustPast | GatePredict.IssJustInside |
| faults.delay | `src/faults/fault_report.cpp` `faults::kTolFactor` | 3 x the measured repeatability | both | relative % | 0.01 % | GateFaults.DelayJustPast | GateFaults.DelayJustInside |
| faults.fit_delay | `src/faults/fault_report.cpp` `FaultReport::fit_bound_rel` = `defaults::kFitBoundPct` | 5 % | both | relative % | 0.01 % | GateFaults.FitDelayJustPast | GateFaults.FitDelayJustInside |
| faults.constraint | `src/faults/fault_report.cpp` `faults::kTolFactor` | 3 x max(repeatability, widest bracket) ps | both | absolute ps | 0.01 ps | GateFaults.ConstraintJustPast | GateFaults.ConstraintJustInside |
| faults.direction | `src/faults/fault_report.cpp` | 0 (the same direction as the baseline) | both | flag | 1 | GateFaults.DirectionJustPast | GateFaults.DirectionJustInside |
| faults.baseline | `src/faults/fault_report.cpp` | 0 rows outside (and at least 1 row) | upper | count | 1 | GateFaults.BaselineJustPast | GateFaults.BaselineJustInside |
| faults.missed | `src/study/fault_check.cpp` `defaults::kMaxFaultsMissed` | 0 | upper | count | 1 | GateFaults.MissedJustPast | GateFaults.MissedJustInside |
| divider.fmax_bracket | `src/divider/spice_divider.cpp` `FmaxCheck::rel_resolution` | 0.5 % | upper | relative % | 0.01 % | GateDivider.FmaxBracketJustPast | GateDivider.FmaxBracketJustInside |
| divider.fmax_pass_guess | `src/divider/spice_divider.cpp` | 1 (the passing guess passes) | lower | flag | 1 | GateDivider.FmaxPassGuessJustPast | GateDivider.FmaxPassGuessJustInside |
| divider.fmax_fail_guess | `src/divider/spice_divider.cpp` | 0 (the failing guess fails) | upper | flag | 1 | GateDivider.FmaxFailGuessJustPast | GateDivider.FmaxFailGuessJustInside |
| divider.path_positive | `src/divider/spice_divider.cpp` | 0 ps | lower, strict | absolute ps | 0.01 ps | GateDivider.PathPositiveJustPast | GateDivider.PathPositiveJustInside |
| divider.path_period | `src/divider/spice_divider.cpp` | 1 tper | upper | absolute ps | 0.01 ps | GateDivider.PathPeriodJustPast | GateDivider.PathPeriodJustInside |
| divider.power_positive | `src/divider/spice_divider.cpp` | 0 W | lower, strict | absolute W | 1 nW | GateDivider.PowerPositiveJustPast | GateDivider.PowerPositiveJustInside |
| divider.half_period | `decks/divider_fmax_output.control` `FmaxCheck::half_tol` | 2 +- 0.5 tper | both | absolute tper | 0.001 tper | GateDivider.HalfPeriodJustPast | GateDivider.HalfPeriodJustInside |
| divider.full_period | `decks/divider_fmax_output.control` `FmaxCheck::period_tol` | 4 +- 0.08 tper | both | absolute tper | 0.001 tper | GateDivider.FullPeriodJustPast | GateDivider.FullPeriodJustInside |
| divider.crossings | `decks/divider_fmax_output.control` `FmaxCheck::ncheck` | 2 ncheck + 1 crossings | lower | count | 1 | GateDivider.CrossingsJustPast | GateDivider.CrossingsJustInside |
| divider.phase_lag | `decks/divider_fmax_phase.control` | 1 tper | upper, strict | absolute tper | 0.001 tper | GateDivider.PhaseLagJustPast | GateDivider.PhaseLagJustInside |
| kitref.plain_median | `src/char/kit_reference.cpp` `defaults::kKitrefMedianBoundPct` | 25 % | upper | relative % | 0.01 % | GateKitref.PlainMedianJustPast | GateKitref.PlainMedianJustInside |
| kitref.extracted_median | `src/char/kit_reference.cpp` `defaults::kKitrefExtractedMedianBoundPct` | 10 % | upper | relative % | 0.01 % | GateKitref.ExtractedMedianJustPast | GateKitref.ExtractedMedianJustInside |
| kitref.constraint_agree | `src/char/kit_reference.cpp` `chr::kConstraintAbsAgree_s` | 2 ps | both | absolute ps | 0.01 ps | GateKitref.ConstraintAgreeJustPast | GateKitref.ConstraintAgreeJustInside |
| kitref.same_index | `src/char/kit_reference.cpp` `chr::kSameIndexRel` | 1e-4 % | both | relative % | 1 % of the bound | GateKitref.SameIndexJustPast | GateKitref.SameIndexJustInside |
| spice.tran_points_max | `src/deck/render.cpp` into `decks/tran_bound.control` (`defaults::kMaxTranPoints`) | 999999 timepoints | upper | count | 1 | GateTranBound.MaxPointsJustPast | GateTranBound.MaxPointsJustInside |
| spice.bisection_transients | `src/deck/render.cpp` into `decks/*.control` `{{max_probes}}` (`defaults::kMaxBisectionTransients`) | 60 transients | upper | count | 1 | GateSpice.BisectionTransientsJustPast | GateSpice.BisectionTransientsJustInside |
| design.cycles | `src/cli/validators.h` `design_cycles()` (`defaults::kMinDesignCycles`, `defaults::kMaxDesignCycles`) | 16..1000 cycles | range | count | 1 | GateDesign.CyclesJustPast | GateDesign.CyclesJustInside |
| xcheck.delay_pct | `src/xcheck/tolerance.cpp` (delay) `defaults::kXcheckDelayPct` | 1 % | both | relative % | 0.1 % of the tolerance | GateXcheck.DelayPctJustPast | GateXcheck.DelayPctJustInside |
| xcheck.delay_ps | `src/xcheck/tolerance.cpp` (delay) `defaults::kXcheckDelayPs` | 0.5 ps | both | absolute ps | 0.1 % of the tolerance | GateXcheck.DelayPsJustPast | GateXcheck.DelayPsJustInside |
| xcheck.clock_to_q_pct | `src/xcheck/tolerance.cpp` (clock_to_q) `defaults::kXcheckDelayPct` | 1 % | both | relative % | 0.1 % of the tolerance | GateXcheck.ClockToQPctJustPast | GateXcheck.ClockToQPctJustInside |
| xcheck.clock_to_q_ps | `src/xcheck/tolerance.cpp` (clock_to_q) `defaults::kXcheckDelayPs` | 0.5 ps | both | absolute ps | 0.1 % of the tolerance | GateXcheck.ClockToQPsJustPast | GateXcheck.ClockToQPsJustInside |
| xcheck.transition_pct | `src/xcheck/tolerance.cpp` (transition) `defaults::kXcheckDelayPct` | 1 % | both | relative % | 0.1 % of the tolerance | GateXcheck.TransitionPctJustPast | GateXcheck.TransitionPctJustInside |
| xcheck.transition_ps | `src/xcheck/tolerance.cpp` (transition) `defaults::kXcheckDelayPs` | 0.5 ps | both | absolute ps | 0.1 % of the tolerance | GateXcheck.TransitionPsJustPast | GateXcheck.TransitionPsJustInside |
| xcheck.setup_ps | `src/xcheck/tolerance.cpp` (setup) `defaults::kXcheckConstraintPs` | 1 ps | both | absolute ps | 0.1 % of the tolerance | GateXcheck.SetupPsJustPast | GateXcheck.SetupPsJustInside |
| xcheck.hold_ps | `src/xcheck/tolerance.cpp` (hold) `defaults::kXcheckConstraintPs` | 1 ps | both | absolute ps | 0.1 % of the tolerance | GateXcheck.HoldPsJustPast | GateXcheck.HoldPsJustInside |
| xcheck.min_pulse_width_pct | `src/xcheck/tolerance.cpp` (min_pulse_width) `defaults::kXcheckPulseWidthPct` | 1 % | both | relative % | 0.1 % of the tolerance | GateXcheck.MinPulseWidthPctJustPast | GateXcheck.MinPulseWidthPctJustInside |
| xcheck.min_pulse_width_ps | `src/xcheck/tolerance.cpp` (min_pulse_width) `defaults::kXcheckPulseWidthPs` | 1 ps | both | absolute ps | 0.1 % of the tolerance | GateXcheck.MinPulseWidthPsJustPast | GateXcheck.MinPulseWidthPsJustInside |
| xcheck.internal_power_pct | `src/xcheck/tolerance.cpp` (internal_power) `defaults::kXcheckPowerPct` | 3 % | both | relative % | 0.1 % of the tolerance | GateXcheck.InternalPowerPctJustPast | GateXcheck.InternalPowerPctJustInside |
| xcheck.internal_power_fj | `src/xcheck/tolerance.cpp` (internal_power) `defaults::kXcheckEnergyFj` | 1 fJ | both | absolute fJ | 0.1 % of the tolerance | GateXcheck.InternalPowerFjJustPast | GateXcheck.InternalPowerFjJustInside |
| xcheck.leakage_power_pct | `src/xcheck/tolerance.cpp` (leakage_power) `defaults::kXcheckLeakagePct` | 1 % | both | relative % | 0.1 % of the tolerance | GateXcheck.LeakagePowerPctJustPast | GateXcheck.LeakagePowerPctJustInside |
| xcheck.cell_leakage_power_pct | `src/xcheck/tolerance.cpp` (cell_leakage_power) `defaults::kXcheckLeakagePct` | 1 % | both | relative % | 0.1 % of the tolerance | GateXcheck.CellLeakagePowerPctJustPast | GateXcheck.CellLeakagePowerPctJustInside |
| xcheck.capacitance_pct | `src/xcheck/tolerance.cpp` (capacitance) `defaults::kXcheckCapacitancePct` | 3 % | both | relative % | 0.1 % of the tolerance | GateXcheck.CapacitancePctJustPast | GateXcheck.CapacitancePctJustInside |
| xcheck.max_transition_pct | `src/xcheck/tolerance.cpp` (max_transition) `defaults::kXcheckLimitPct` | 0.001 % | both | relative % | 0.1 % of the tolerance | GateXcheck.MaxTransitionPctJustPast | GateXcheck.MaxTransitionPctJustInside |
| xcheck.max_capacitance_pct | `src/xcheck/tolerance.cpp` (max_capacitance) `defaults::kXcheckLimitPct` | 0.001 % | both | relative % | 0.1 % of the tolerance | GateXcheck.MaxCapacitancePctJustPast | GateXcheck.MaxCapacitancePctJustInside |
| xcheck.bias_pct | `src/xcheck/tolerance.cpp` (bias) `defaults::kXcheckBiasPct` | 1 % | both | relative % | 0.1 % of the tolerance | GateXcheck.BiasPctJustPast | GateXcheck.BiasPctJustInside |
| xcheck.timing_sense | `src/xcheck/tolerance.cpp` (timing_sense: +1 / -1, 0 non_unate) | 0 (equal) | both | count | 1 | GateXcheck.TimingSenseJustPast | GateXcheck.TimingSenseJustInside |
