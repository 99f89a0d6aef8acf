import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import readings  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_magnitude_of_a_known_phasor():
    # 40 mV at 30 degrees: I = 40 cos 30, Q = 40 sin 30 about a 0.6 V reference
    i_value, q_value = 0.040 * math.cos(math.pi / 6), 0.040 * math.sin(math.pi / 6)
    result = readings.magnitude(0.6 + i_value, 0.6 + q_value, 0.6 - i_value, 0.6 - q_value)
    assert result[0] == pytest.approx(i_value, rel=1e-9)
    assert result[1] == pytest.approx(q_value, rel=1e-9)
    assert result[2] == pytest.approx(0.040, rel=1e-9)


def test_magnitude_sign_follows_the_first_reading():
    i_value, q_value, _ = readings.magnitude(0.58, 0.61, 0.62, 0.59)
    assert i_value == pytest.approx(-0.02)
    assert q_value == pytest.approx(0.01)


def test_ratio_in_both_orders():
    assert readings.ratio_db(0.040, 0.020) == pytest.approx(6.0206, abs=1e-3)
    assert readings.ratio_db(0.020, 0.040) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(ValueError):
        readings.ratio_db(0.0, 0.02)


def test_settling_of_a_first_order_recursion():
    # v[n+1] = v[n] + a (x - v[n]) with a = 1/33 reaches 5% after ceil(ln 0.05 / ln(32/33)) = 98 cycles
    a, value, series = 1 / 33, 0.0, []
    for _ in range(300):
        series.append(value)
        value += a * (1.0 - value)
    expected = math.ceil(math.log(0.05) / math.log(1 - a))
    assert readings.cycles_to_band(series) == pytest.approx(expected, abs=1)


def test_settling_counts_a_late_excursion():
    series = [0.0, 0.5, 1.0, 1.0, 1.2, 1.0, 1.0]
    assert readings.cycles_to_band(series) == 5


def test_settling_of_a_falling_step():
    series = [1.0, 0.5, 0.1, 0.02, 0.0, 0.0]
    assert readings.cycles_to_band(series) == 3


def test_settling_refuses_a_flat_output():
    with pytest.raises(ValueError):
        readings.cycles_to_band([0.6] * 20)


def test_worst_drift_in_both_orders():
    assert readings.worst_drift([(1.0, 1.003), (2.0, 2.0001)]) == pytest.approx(0.003)
    assert readings.worst_drift([(2.0, 2.0001), (1.0, 1.003)]) == pytest.approx(0.003)


def test_magnitude_figures_from_a_case_file():
    rows = readings.load_table(os.path.join(CASES, "magnitude_readings.txt"))
    figures = readings.magnitude_figures(rows)
    assert figures["mag_20n_mv"] == pytest.approx(50.0, rel=1e-6)
    assert figures["mag_500n_mv"] == pytest.approx(40.0, rel=1e-6)
    assert figures["ratio_db"] == pytest.approx(20 * math.log10(50 / 40), abs=1e-6)
    assert figures["settle_10cycle_20n_mv"] == pytest.approx(0.05, abs=1e-6)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "magnitude.txt"
    path.write_text("0 0.6 0 0.61\n1 0.6 nonsense\n")
    with pytest.raises(ValueError):
        readings.load_table(str(path))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "settling.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        readings.load_table(str(path))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        readings.main(["readings.py", "settling"])


def test_short_magnitude_row_fails():
    with pytest.raises(ValueError):
        readings.magnitude_figures([[0, 0.6, 0, 0.6]])


def test_magnitude_from_a_run_log():
    rows = readings.magnitude_rows_from_log(os.path.join(CASES, "magnitude_run.txt"))
    figures = readings.magnitude_figures(rows)
    assert figures["mag_20n_mv"] == pytest.approx(50.0, rel=1e-6)
    assert figures["mag_500n_mv"] == pytest.approx(40.0, rel=1e-6)


def test_run_log_with_one_level_fails(tmp_path):
    lines = open(os.path.join(CASES, "magnitude_run.txt")).read().splitlines()[:8]
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        readings.magnitude_rows_from_log(str(path))


def test_settling_from_a_run_log():
    rows = readings.settling_rows_from_log(os.path.join(CASES, "settling_run.txt"))
    figures = readings.settling_figures(rows)
    assert figures["cycles_5pct"] == pytest.approx(math.ceil(math.log(0.05) / math.log(32 / 33)), abs=1)
    assert figures["step_mv"] == pytest.approx(50.0, rel=0.01)


def test_settling_log_without_readings_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("vn = garbled\n")
    with pytest.raises(ValueError):
        readings.settling_rows_from_log(str(path))


def test_sar_result_of_a_straight_search():
    # the output sits between codes 5 and 6: trials 16 and 8 read above, 4 below, 6 above, 5 below
    decisions = [(16, 1), (8, 1), (4, 0), (6, 1), (5, 0)]
    assert readings.sar_result(decisions, swapped=0) == 5


def test_sar_result_of_a_swapped_search_keeps_on_the_other_reading():
    decisions = [(16, 1), (24, 0), (20, 0), (18, 1), (19, 0)]
    assert readings.sar_result(decisions, swapped=1) == 18


def test_sar_result_refuses_a_trial_out_of_sequence():
    with pytest.raises(ValueError):
        readings.sar_result([(16, 1), (24, 1), (4, 0), (6, 1), (5, 0)], swapped=0)


def test_rounded_average_rounds_half_up():
    assert readings.rounded_average(5, 18) == 12
    assert readings.rounded_average(18, 5) == 12
    assert readings.rounded_average(4, 6) == 5


def _decisions(passes):
    rows = []
    for (selq, swap), pairs in passes.items():
        for trial, comparator in pairs:
            rows.append({"selq": selq, "swap": swap, "cmp": comparator,
                         "code_i": 0 if selq else trial, "code_q": trial if selq else 0})
    return rows


SEARCHES = {(0, 0): [(16, 1), (8, 1), (4, 0), (6, 1), (5, 0)],
            (0, 1): [(16, 1), (24, 0), (20, 0), (18, 1), (19, 0)],
            (1, 0): [(16, 0), (24, 0), (28, 1), (26, 1), (25, 0)],
            (1, 1): [(16, 1), (24, 1), (28, 1), (30, 0), (29, 0)]}


def test_trim_figures_pass_and_codes_match():
    values = {"code_i": 12, "code_q": 27, "offset_after_i_mv": 0.3, "offset_after_q_mv": -1.9, "unknown_bits": 0}
    figures = readings.trim_figures(_decisions(SEARCHES), values)
    assert figures["code_i_straight"] == 5 and figures["code_i_swapped"] == 18
    assert figures["code_q_straight"] == 25 and figures["code_q_swapped"] == 28
    assert figures["codes_match_i"] == 1 and figures["codes_match_q"] == 1
    assert figures["trimmed_ok"] == 1
    assert figures["offset_after_worst_mv"] == pytest.approx(1.9)
    assert figures["rail_searches"] == 0


def test_trim_counts_searches_that_end_at_either_rail():
    searches = dict(SEARCHES)
    searches[(0, 0)] = [(16, 0), (24, 0), (28, 0), (30, 0), (31, 0)]
    searches[(1, 1)] = [(16, 0), (8, 0), (4, 0), (2, 0), (1, 0)]
    values = {"code_i": 25, "code_q": 13, "offset_after_i_mv": 0.0, "offset_after_q_mv": 0.0, "unknown_bits": 0}
    figures = readings.trim_figures(_decisions(searches), values)
    assert figures["code_i_straight"] == 31 and figures["code_q_swapped"] == 0
    assert figures["rail_searches"] == 2


def test_trim_fails_on_either_output_in_both_orders():
    for offset_i, offset_q in ((2.5, 0.1), (0.1, -2.5)):
        values = {"code_i": 12, "code_q": 27, "offset_after_i_mv": offset_i, "offset_after_q_mv": offset_q, "unknown_bits": 0}
        figures = readings.trim_figures(_decisions(SEARCHES), values)
        assert figures["trimmed_ok"] == 0
        assert figures["offset_after_worst_mv"] == pytest.approx(2.5)


def test_trim_flags_a_held_code_that_is_not_the_average():
    values = {"code_i": 11, "code_q": 27, "offset_after_i_mv": 0.0, "offset_after_q_mv": 0.0, "unknown_bits": 0}
    assert readings.trim_figures(_decisions(SEARCHES), values)["codes_match_i"] == 0


def test_trim_figures_from_a_run_log():
    decisions, values = readings.trim_readings_from_log(os.path.join(CASES, "trim_run.txt"))
    figures = readings.trim_figures(decisions, values)
    assert figures["code_i_straight"] == 7 and figures["code_i_swapped"] == 18
    assert figures["code_q_straight"] == 7 and figures["code_q_swapped"] == 19
    assert figures["codes_match_i"] == 1 and figures["codes_match_q"] == 1
    assert figures["trimmed_ok"] == 1


def test_trim_log_with_a_missing_decision_fails(tmp_path):
    lines = open(os.path.join(CASES, "trim_run.txt")).read().splitlines()
    path = tmp_path / "run.log"
    path.write_text("\n".join(line for line in lines if not line.startswith("decision 7 ")) + "\n")
    with pytest.raises(ValueError):
        readings.trim_readings_from_log(str(path))


def test_trim_log_with_a_garbled_decision_fails(tmp_path):
    text = open(os.path.join(CASES, "trim_run.txt")).read().replace("decision 3 selq 0", "decision 3 selq")
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(ValueError):
        readings.trim_readings_from_log(str(path))


def test_trim_without_its_readings_fails():
    with pytest.raises(ValueError):
        readings.trim_figures(_decisions(SEARCHES), {"code_i": 12, "code_q": 27})


def test_trim_fails_on_an_unknown_bit_or_no_count():
    values = {"code_i": 12, "code_q": 27, "offset_after_i_mv": 0.3, "offset_after_q_mv": -1.9, "unknown_bits": 1}
    with pytest.raises(ValueError):
        readings.trim_figures(_decisions(SEARCHES), values)
    del values["unknown_bits"]
    with pytest.raises(ValueError):
        readings.trim_figures(_decisions(SEARCHES), values)
