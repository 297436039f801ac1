from brudiv import crossings

KEYS = crossings.BENCHES["trimmed_startup"][1]


def test_settled_startup_shows_its_time():
    figures = {"settled": "1", "t90_ns": "47.16", "code": "15", "amplitude_mv": "390.03", "final_drift_pct": "0.01"}

    assert crossings.cells("trimmed_startup", KEYS, figures, "") == ["47.16", "15", "390.03", "0.01"]


def test_unsettled_startup_shows_what_it_reached():
    figures = {"settled": "0", "t90_ns": "12.0", "code": "28", "amplitude_mv": "0.0009", "final_drift_pct": "-60.2"}

    assert crossings.cells("trimmed_startup", KEYS, figures, "") == ["not settled", "28", "0.0009", "-60.2"]


def test_startup_without_a_verdict_fails():
    cells = crossings.cells("trimmed_startup", KEYS, {"t90_ns": "40.0", "code": "4"}, "")

    assert cells[0].startswith("failed")


def test_settled_startup_needs_its_time():
    assert crossings.cells("trimmed_startup", KEYS, {"settled": "1", "code": "4"}, "")[0].startswith("failed")


def test_failed_run_shows_its_reason():
    assert crossings.cells("bank", ("min_step_ff", "step_ratio"), None, "no netlist") == ["failed: no netlist", ""]


def test_table_lists_the_hot_points_only():
    results = {("trimmed_startup", corner): ({"settled": "0", "code": "4", "amplitude_mv": "1", "final_drift_pct": "-9"}, "")
               for corner in crossings.HOT_CORNERS}
    benches = {"trimmed_startup": crossings.BENCHES["trimmed_startup"]}

    text = crossings.table(results, "abc1234", benches)

    assert text.count("not settled") == 4
    assert all(corner in text for corner in crossings.HOT_CORNERS)
    assert "fast_cold_high_supply" not in text
