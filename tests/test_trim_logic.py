import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
RTL = os.path.join(ROOT, "rtl", "trim_sar.sv")
SHORT = "+exact_trials=60 +yield_trials=10"


def run_bench(tmp_path, rtl=RTL, bench=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), TRIM_RTL=str(rtl), TRIM_LOGIC_ARGS=SHORT)
    if bench:
        environment["TRIM_BENCH"] = bench
    done = subprocess.run(["bash", "benches/trim_logic.sh"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([0-9.]+)$", done.stdout)}
    return done, figures


def mutant(tmp_path, old, new):
    text = open(RTL).read()
    assert text.count(old) == 1, old
    path = tmp_path / "trim_sar.sv"
    path.write_text(text.replace(old, new))
    return path


def test_clean_logic_passes(tmp_path):
    done, figures = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["start_cases"] == 6
    assert figures["exact_trials"] == 66
    assert 0.5 <= figures["yield"] <= 1.0


def test_half_up_dropped_is_counted(tmp_path):
    rtl = mutant(tmp_path, "{1'b0, b} + 6'd1;", "{1'b0, b};")
    done, figures = run_bench(tmp_path, rtl)
    assert done.returncode == 0
    assert figures["failures"] >= 10
    assert figures["unknown_outputs"] == 0


def test_swapped_sign_is_counted(tmp_path):
    rtl = mutant(tmp_path, "wire keep = swap ? cmp : ~cmp;", "wire keep = swap ? ~cmp : cmp;")
    _, figures = run_bench(tmp_path, rtl)
    assert figures["failures"] >= 10


def test_start_through_reset_is_counted(tmp_path):
    # the synchroniser of design review R33 before its fix
    rtl = mutant(tmp_path, "start_sync <= '1;", "start_sync <= '0;")
    done, figures = run_bench(tmp_path, rtl)
    assert figures["failures"] > 0
    assert "TRIM_START high through reset" in done.stdout


def test_reset_code_is_checked(tmp_path):
    rtl = mutant(tmp_path, "held_q     <= ZERO_CODE;", "held_q     <= 5'd15;")
    done, figures = run_bench(tmp_path, rtl)
    assert figures["failures"] > 0
    assert "not 16" in done.stdout


def test_unreset_output_is_unknown(tmp_path):
    rtl = mutant(tmp_path, "      sample     <= 1'b0;\n", "")
    _, figures = run_bench(tmp_path, rtl)
    assert figures["unknown_outputs"] > 0


def test_strobe_as_the_mux_opens_is_counted(tmp_path):
    rtl = mutant(tmp_path, "strobe <= (phase == 3'd4);", "strobe <= (phase == 3'd3);")
    _, figures = run_bench(tmp_path, rtl)
    assert figures["failures"] > 0


def test_missing_logic_fails(tmp_path):
    done, _ = run_bench(tmp_path, tmp_path / "absent.sv")
    assert done.returncode != 0


def test_logic_that_does_not_compile_fails(tmp_path):
    rtl = mutant(tmp_path, "endmodule", "")
    done, _ = run_bench(tmp_path, rtl)
    assert done.returncode != 0


@pytest.mark.parametrize("case", ["trim_logic_no_figures.sv", "trim_logic_twice.sv",
                                  "trim_logic_garbled.sv", "trim_logic_fatal.sv"])
def test_bad_bench_output_fails(tmp_path, case):
    done, _ = run_bench(tmp_path, bench=os.path.join(CASES, case))
    assert done.returncode != 0
