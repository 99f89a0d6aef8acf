import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def recursion(share, gain, sampled, start, cycles=50):
    values, value = [], start
    for _ in range(cycles):
        values.append(value)
        value += share * (gain * sampled - value)
    return values


# fit of the C1/C2 recursion

def test_fit_recovers_share_and_settled_value():
    share, settled = model.fit_recursion(recursion(1 / 25, 0.97, 0.05, 0.0)[5:])
    assert share == pytest.approx(1 / 25, rel=1e-9)
    assert settled == pytest.approx(0.97 * 0.05, rel=1e-9)


def test_fit_of_a_falling_step():
    share, settled = model.fit_recursion(recursion(1 / 40, 1.0, -0.03, 0.02))
    assert share == pytest.approx(1 / 40, rel=1e-9)
    assert settled == pytest.approx(-0.03, rel=1e-9)


def test_fit_refuses_a_flat_or_short_series():
    with pytest.raises(model.BenchError):
        model.fit_recursion([0.6] * 20)
    with pytest.raises(model.BenchError):
        model.fit_recursion([0.0, 0.1, 0.2])


def test_fit_refuses_a_growing_series():
    with pytest.raises(model.BenchError):
        model.fit_recursion([1.1 ** n for n in range(20)])


def core_runs(gain_i, gain_q, share_i, share_q, amplitude=0.05, offset=0.6015):
    # first run: I at the peak and Q at zero; second run the other way round
    peak_i = ([offset + v for v in recursion(share_i, gain_i, amplitude, 0.0)],
              [offset + v for v in recursion(share_q, gain_q, 0.0, 0.0)], [0.6 + amplitude] * 50, [0.6] * 50)
    peak_q = ([offset + v for v in recursion(share_i, gain_i, 0.0, 0.0)],
              [offset + v for v in recursion(share_q, gain_q, amplitude, 0.0)], [0.6] * 50, [0.6 + amplitude] * 50)
    return peak_i, peak_q


def test_core_parameters_of_unequal_channels():
    figures = model.core_parameters(*core_runs(0.96, 0.98, 1 / 24, 1 / 26))
    assert figures["sample_gain_i"] == pytest.approx(0.96, rel=1e-6)
    assert figures["sample_gain_q"] == pytest.approx(0.98, rel=1e-6)
    assert figures["share_i"] == pytest.approx(1 / 24, rel=1e-6)
    assert figures["share_q"] == pytest.approx(1 / 26, rel=1e-6)


def test_core_parameters_in_the_other_order():
    figures = model.core_parameters(*core_runs(0.98, 0.96, 1 / 26, 1 / 24))
    assert figures["sample_gain_i"] == pytest.approx(0.98, rel=1e-6)
    assert figures["sample_gain_q"] == pytest.approx(0.96, rel=1e-6)


def test_inverted_core_gives_a_negative_gain():
    figures = model.core_parameters(*core_runs(-0.97, 0.97, 1 / 25, 1 / 25))
    assert figures["sample_gain_i"] == pytest.approx(-0.97, rel=1e-6)
    assert figures["sample_gain_q"] == pytest.approx(0.97, rel=1e-6)


def test_core_runs_of_unequal_length_fail():
    peak_i, peak_q = core_runs(0.97, 0.97, 1 / 25, 1 / 25)
    short = tuple(series[:40] for series in peak_q)
    with pytest.raises(model.BenchError):
        model.core_parameters(peak_i, short)


def test_core_parameters_need_a_vamp_swing():
    peak_i, peak_q = core_runs(0.97, 0.97, 1 / 25, 1 / 25)
    flat = (peak_i[0], peak_i[1], [0.6] * 50, [0.6] * 50)
    with pytest.raises(model.BenchError):
        model.core_parameters(flat, (peak_q[0], peak_q[1], [0.6] * 50, [0.6] * 50))


def test_readings_at_the_held_instants():
    times = [n * 0.5e-6 for n in range(1000)]
    values = [t * 1e3 for t in times]
    picked = model.at_times(times, values, 55.5e-6, 4)
    assert picked == pytest.approx([55.5e-3, 155.5e-3, 255.5e-3, 355.5e-3])
    with pytest.raises(model.BenchError):
        model.at_times(times, values, 55.5e-6, 6)


# readers of the model's output

def test_model_readings_of_two_phases():
    with open(os.path.join(CASES, "model_run.txt")) as handle:
        phasors = model.model_phasors(model.model_readings(handle.read(), 2))
    (phase_0, i_0, q_0), (phase_180, i_180, q_180) = phasors
    assert (phase_0, phase_180) == (0.0, 180.0)
    assert i_0 == pytest.approx(0.0481421, rel=1e-5)
    assert q_0 == pytest.approx(0.00472316, rel=1e-5)
    assert i_180 == pytest.approx(-i_0, rel=1e-9)
    assert q_180 == pytest.approx(-q_0, rel=1e-9)


def test_garbled_model_reading_fails():
    with open(os.path.join(CASES, "model_run_garbled.txt")) as handle:
        text = handle.read()
    with pytest.raises(model.BenchError):
        model.model_readings(text, 1)


def test_missing_model_reading_fails():
    with open(os.path.join(CASES, "model_run.txt")) as handle:
        lines = handle.read().split("\n")
    with pytest.raises(model.BenchError):
        model.model_readings("\n".join(lines[:3] + lines[4:]), 2)
    with pytest.raises(model.BenchError):
        model.model_readings("\n".join(line for line in lines if not line.startswith("model_done")), 2)


# instants of the transistor run

def test_instants_of_the_channel_log():
    with open(os.path.join(CASES, "model_channel_run.txt")) as handle:
        figures = model.spice_figures(handle.read(), "model_channel_run.txt")
    instants = model.reading_instants(figures)
    i_value, q_value, _ = model.readings.magnitude(*model.need(figures, ("ri0", "rq0", "ri1", "rq1"), "log"))
    assert (i_value, q_value) == pytest.approx((0.0563196, 0.00911735), rel=1e-5)
    assert instants["FIRST_READING_NS"] == pytest.approx(12.0055e6)
    assert instants["FLIP_NS"] == pytest.approx(12.1e6)
    assert instants["SECOND_READING_NS"] == pytest.approx(24.1055e6)


def test_instants_out_of_order_fail():
    with pytest.raises(model.BenchError):
        model.reading_instants({"flip_s": 12.1e-3, "first_reading_s": 24.1055e-3, "second_reading_s": 12.0055e-3})
    with pytest.raises(model.BenchError):
        model.reading_instants({"flip_s": 12.0e-3, "first_reading_s": 12.0055e-3, "second_reading_s": 24.1055e-3})


def test_instants_missing_from_the_log_fail():
    with open(os.path.join(CASES, "model_channel_run.txt")) as handle:
        text = handle.read()
    with pytest.raises(model.BenchError):
        model.reading_instants(model.spice_figures(text.replace("flip_s", "flip"), "log"))


# figures of the sweep and of the agreement

def sweep(gain_i=1.0, gain_q=1.0, delay_deg=30.0, bent=None, phases=24):
    phasors = []
    for k in range(phases):
        phase = 360.0 * k / phases
        turned = math.radians(delay_deg - phase + (bent[1] if bent and bent[0] == k else 0.0))
        phasors.append((phase, 0.05 * gain_i * math.cos(turned), 0.05 * gain_q * math.sin(turned)))
    return phasors


def test_sweep_of_an_ideal_channel():
    figures = model.sweep_figures(sweep())
    assert figures["ripple_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["magnitude_min_mv"] == pytest.approx(50.0, rel=1e-9)


def test_sweep_ripple_of_unequal_gains_in_both_orders():
    assert model.sweep_figures(sweep(1.0, 1.1))["ripple_db"] == pytest.approx(20 * math.log10(1.1), rel=1e-6)
    assert model.sweep_figures(sweep(1.1, 1.0))["ripple_db"] == pytest.approx(20 * math.log10(1.1), rel=1e-6)


def test_sweep_phase_error_of_one_bent_phase_either_way():
    # one of 24 phases 2 degrees off moves the mean by 2/24, so it stands 2 - 2/24 from it
    assert model.sweep_figures(sweep(bent=(5, 2.0)))["phase_error_deg"] == pytest.approx(2 - 2 / 24, rel=1e-3)
    assert model.sweep_figures(sweep(bent=(17, -2.0)))["phase_error_deg"] == pytest.approx(2 - 2 / 24, rel=1e-3)


def test_sweep_turning_the_wrong_way_shows_up():
    phasors = [(phase, i_value, -q_value) for phase, i_value, q_value in sweep()]
    assert model.sweep_figures(phasors)["phase_error_deg"] > 90


def test_sweep_needs_phases():
    with pytest.raises(model.BenchError):
        model.sweep_figures(sweep(phases=2))


def test_error_in_both_orders():
    assert model.error_pct(0.055, 0.050) == pytest.approx(10.0)
    assert model.error_pct(0.045, 0.050) == pytest.approx(10.0)
    assert model.error_pct(0.050, 0.100) == pytest.approx(50.0)
    with pytest.raises(model.BenchError):
        model.error_pct(0.05, 0.0)


# ngspice logs and decks

def test_failed_measure_voids_a_log():
    with open(os.path.join(CASES, "model_front_failed.txt")) as handle:
        text = handle.read()
    with pytest.raises(model.BenchError):
        model.spice_figures(text, "model_front_failed.txt")


def test_figures_of_a_clean_log():
    figures = model.spice_figures("slope_v = 0.0761\namp_peak            =  5.023873e+01 at=  3.16e+03\nzout = \n", "log")
    assert figures == {"slope_v": 0.0761, "amp_peak": 50.23873}


def test_missing_figure_fails():
    with pytest.raises(model.BenchError):
        model.need({"slope_v": 0.07}, ("slope_v", "pd_pole_hz"), "front")
    with pytest.raises(model.BenchError):
        model.need({"slope_v": math.nan}, ("slope_v",), "front")


def test_deck_drops_the_netlist_cells_and_reads_includes():
    lines = model.deck_body(os.path.join(CASES, "model_deck.sp"), {"ota_fc"})
    text = "\n".join(lines)
    assert ".subckt amplifier" in text
    assert "ota_fc VDD VSS INP OUT" not in text
    assert "r1 INP OUT 1k" not in text
    assert "model_deck:" not in text
    assert ".end" not in lines


def test_deck_with_a_missing_include_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\n.include nowhere.inc\n.end\n")
    with pytest.raises(model.BenchError):
        model.deck_body(str(deck), set())


# the model itself in Icarus

PARAMETERS = {"slope_v": 0.07, "pd_pole_hz": 28e3, "amp_gain": 49.0, "hp_corner_hz": 50.0, "lp_corner_hz": 200e3,
              "sample_gain_i": 0.97, "sample_gain_q": 0.97, "share_i": 0.04, "share_q": 0.04, "buffer_gain": 0.999,
              "buffer_offset_v": 0.002, "vref": 0.6}


def expected_magnitude(parameters, frequency=10e3, depth=0.015):
    # fundamental of ln(1 + m sin) is m (1 + m^2 / 8)
    pole = 1 / math.hypot(1, frequency / parameters["pd_pole_hz"])
    highpass = 1 / math.hypot(1, parameters["hp_corner_hz"] / frequency)
    lowpass = 1 / math.hypot(1, frequency / parameters["lp_corner_hz"])
    amplitude = parameters["slope_v"] * depth * (1 + depth ** 2 / 8) * pole * parameters["amp_gain"] * highpass * lowpass
    return amplitude * parameters["sample_gain_i"] * parameters["buffer_gain"]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_magnitude_against_its_equations(tmp_path):
    (_, i_value, q_value), = model.run_model(PARAMETERS, str(tmp_path))
    assert math.hypot(i_value, q_value) == pytest.approx(expected_magnitude(PARAMETERS), rel=0.01)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_follows_a_halved_slope(tmp_path):
    halved = PARAMETERS | {"slope_v": 0.035}
    (_, i_value, q_value), = model.run_model(halved, str(tmp_path))
    assert math.hypot(i_value, q_value) == pytest.approx(expected_magnitude(halved), rel=0.01)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_reads_at_the_given_instants(tmp_path):
    # 100 cycles after the start and after the flip, C2 still lacks about 1.5 (1 - a)^100 of its swing
    instants = {"FLIP_NS": 10.1e6, "FIRST_READING_NS": 10.0055e6, "SECOND_READING_NS": 20.1055e6}
    (_, i_value, q_value), = model.run_model(PARAMETERS, str(tmp_path), instants=instants)
    unsettled = 1 - 1.5 * (1 - PARAMETERS["share_i"]) ** 100
    assert math.hypot(i_value, q_value) == pytest.approx(expected_magnitude(PARAMETERS) * unsettled, rel=0.003)


def test_model_needs_every_parameter(tmp_path):
    partial = dict(PARAMETERS)
    del partial["share_q"]
    with pytest.raises(model.BenchError):
        model.run_model(partial, str(tmp_path))
