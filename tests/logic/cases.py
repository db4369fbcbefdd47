"""Cases of the logic bench and the checks that each must report."""

STARTUP = (
    "lock", "steps_in_order", "bias_wait", "band", "gain", "step3_opening", "step3_length",
    "step4_levels", "step4_qualifier", "locked_frequency", "trim", "trim_length",
    "lock_low_in_trim", "lock_in_step6", "no_flags", "lock_held",
)

OUT_OF_REACH = (
    "beyond_reach", "ref_fail", "no_lock", "stays_in_search", "searches_again", "pumps_off",
    "status_register",
)

# cocotb tests; startup_tt goes on through the latch, reference-step, stopped-reference and
# small reference-step cases
TESTS = (
    "startup_tt", "startup_ss", "startup_ff", "reference_121_875", "reference_128_125",
    "reference_121_875_ff", "reference_119_875_ff",
    "reference_135", "reference_135_tt", "reference_145", "reference_110", "reference_absent",
    "step3_flag_binds", "step4_flag_run", "qualifying_event",
    "calibration_fails", "registers",
)

CASES = {
    "startup_tt": STARTUP,
    "startup_ss": STARTUP,
    "startup_ff": STARTUP,
    "reference_121_875": STARTUP,
    "reference_128_125": STARTUP,
    "reference_121_875_ff": STARTUP,
    "reference_119_875_ff": STARTUP,
    "reference_135": OUT_OF_REACH,
    "reference_135_tt": OUT_OF_REACH,
    "reference_145": OUT_OF_REACH,
    "reference_110": OUT_OF_REACH,
    "reference_absent": (
        "ref_fail_in_time", "no_lock", "reaches_search", "stays_in_search", "pumps_off",
        "preset_held",
    ),
    "reference_stopped": (
        "lock", "lock_dropped", "lol", "ref_fail", "back_to_search", "pumps_off", "preset_held",
        "relock", "ref_fail_cleared",
    ),
    "latch_events": (
        "lock", "upset_sets_lol", "lock_low_32_cycles", "requalified", "stays_in_step6",
        "lol_sticky", "lol_cleared", "late_upset_requalified", "second_event_returns",
        "no_band_search", "relock", "trim_kept", "no_second_trim", "step3_opening",
        "step3_length",
    ),
    "reference_step": (
        "lock", "lol", "returned_to_step3", "no_band_search", "relock", "locked_frequency",
        "trim_kept", "no_second_trim", "step3_opening", "step3_length",
    ),
    "reference_step_small": (
        "lock", "lol", "returned_to_step3", "no_band_search", "relock", "locked_frequency",
        "trim_kept", "no_second_trim", "step3_opening", "step3_length",
    ),
    "reference_step_three_tenths": (
        "lock", "lol", "returned_to_step3", "no_band_search", "relock", "locked_frequency",
        "trim_kept", "no_second_trim", "step3_opening", "step3_length",
    ),
    "qualifying_event": (
        "event_on_qualifying_cycle", "qualification_waits", "second_event_returns",
        "no_band_search", "relock",
    ),
    "step3_flag_binds": ("lock", "step3_opening", "step3_length", "model_clear_run_binds"),
    "step4_flag_run": ("returned_to_step3", "flag_run_length", "no_band_search", "lock"),
    "calibration_fails": (
        "lock", "step3_minimum_binds", "trim_at_limit", "trim_mean", "no_hang", "status_register",
    ),
    "registers": (
        "reset_values", "writes_ignored_in_search", "reads_in_use", "count_register",
        "manual_skips_search", "manual_lock", "manual_codes", "no_trim_search",
        "status_register", "stop_goes_idle", "stop_sets_no_lol", "restart",
    ),
}


def expected_checks():
    return [f"{case}.{name}" for case, names in CASES.items() for name in names]
