import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import plots  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_figures_of_a_run_log():
    figures = plots.read_figures(case("plots_run.txt"))
    assert figures["offset_before_q_mv"] == [-7.7353]
    assert figures["outi_before"] == [pytest.approx(0.6118952)]
    assert figures["level"] == [1.62, pytest.approx(-2.990119e-14)]
    assert "note" not in figures


def test_one_figure_must_be_printed_once():
    figures = plots.read_figures(case("plots_run.txt"))
    assert plots.one_figure(figures, "offset_after_q_mv", "log") == 2.1543
    for name in ("level", "offset_after_mv"):
        with pytest.raises(ValueError):
            plots.one_figure(figures, name, "log")
    with pytest.raises(ValueError):
        plots.one_figure({"x": [float("nan")]}, "x", "log")


def test_step_fraction_of_a_first_order_step():
    # v[n] = 1 - (32/33)^n towards 0.05, scaled to the last reading
    values = [0.6 + 0.05 * (1 - (32 / 33) ** n) for n in range(400)]
    fraction = plots.step_fraction(values)
    assert fraction[0] == 0
    assert fraction[-1] == 1
    assert fraction[33] == pytest.approx((1 - (32 / 33) ** 33) / (1 - (32 / 33) ** 399), rel=1e-9)


def test_step_fraction_of_a_falling_step_rises():
    fraction = plots.step_fraction([0.7, 0.65, 0.62, 0.6])
    assert fraction == pytest.approx([0, 0.5, 0.8, 1.0])
    with pytest.raises(ValueError):
        plots.step_fraction([0.6, 0.7, 0.6])
    with pytest.raises(ValueError):
        plots.step_fraction([0.6])


def test_within_limit_needs_both_outputs():
    samples = [
        (1, 9.0, 9.0, 0.5, -0.4),
        (2, 9.0, 9.0, 2.19, 0.1),
        (3, 9.0, 9.0, 0.1, -3.02),
        (4, 9.0, 9.0, -2.0, 2.0),
        (5, 9.0, 9.0, -2.01, 0.0),
    ]
    assert plots.within_limit(samples) == 2
    swapped = [(number, before_q, before_i, after_q, after_i)
               for number, before_i, before_q, after_i, after_q in samples]
    assert plots.within_limit(swapped) == 2
    assert plots.within_limit(samples, limit_mv=4.0) == 5


def make_trim_folder(root, numbers, log=case("plots_run.txt")):
    for number in numbers:
        folder = root / "spec" / "trim" / f"ss_sample_{number}"
        folder.mkdir(parents=True)
        shutil.copy(log, folder / "run.log")
    (root / "spec" / "trim" / "tt").mkdir()
    return root


def test_trim_samples_in_numeric_order(tmp_path):
    samples = plots.trim_offsets(make_trim_folder(tmp_path, [10, 2, 1, 3, 4, 5, 6, 7, 8, 9]))
    assert [sample[0] for sample in samples] == list(range(1, 11))
    assert samples[0][1:] == (11.8952, -7.7353, -0.6296, 2.1543)


def test_trim_sample_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        plots.trim_offsets(make_trim_folder(tmp_path, [1, 2, 4]))


def test_trim_sample_garbled_fails(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(open(case("plots_run.txt")).read().replace("offset_after_i_mv = -0.6296", "offset_after_i_mv = x"))
    with pytest.raises(ValueError):
        plots.trim_offsets(make_trim_folder(tmp_path / "run", [1], garbled))


def test_netlist_label(tmp_path):
    assert plots.netlist_label([case("plots_cells.spice")]) == "demod_core extracted, other blocks schematic"
    plain = tmp_path / "cells.spice"
    plain.write_text("* The cells of bench ota\n* ota_fc\n.subckt ota_fc A B\n.ends\n")
    assert plots.netlist_label([plain]) == "schematic"
    assert plots.netlist_label([plain, case("plots_cells.spice")]).startswith("demod_core extracted")
    with pytest.raises(ValueError):
        plots.netlist_label([])


def test_row_values_by_corner():
    assert plots.row_values(case("plots_values.csv"), "ota_gain") == {"tt": 69.6151, "ss": 68.8685, "ff": 69.859}
    with pytest.raises(ValueError):
        plots.row_values(case("plots_values.csv"), "highpass_corner")
    with pytest.raises(ValueError):
        plots.row_values(case("plots_values.csv"), "trim_yield")


def test_row_values_without_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nota_gain,69\n")
    with pytest.raises(ValueError):
        plots.row_values(path, "ota_gain")


def test_script_fails_on_a_folder_without_values(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "plots.py"), str(tmp_path),
                             "--run", "test", "--out", str(tmp_path / "out")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "values.csv" in result.stderr
