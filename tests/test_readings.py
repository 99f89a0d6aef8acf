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
