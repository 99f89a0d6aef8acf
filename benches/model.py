"""Real-number model of the channel against its transistors, and the model's LO phase sweep."""
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import readings  # noqa: E402

MODEL_SOURCES = [os.path.join(ROOT, "model", name) for name in ("pewphasepixel_model.sv", "model_bench.sv")]

# log lines that void a run, as signoff reads them
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                         r"no such command|Unable to open|failed!|Undefined parameter|Too (few|many) parameters|"
                         r"iteration limit reached|is not a valid .* line", re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

PERIOD = 100e-6
# core run: readings of each held C2 node 0.5 us before its PHI2 rises, of vamp where PHI1 falls
CORE_CYCLES = 50
HELD_I, HELD_Q = 55.5e-6, 80.5e-6
SAMPLED_I, SAMPLED_Q = 29.5e-6, 54.5e-6


class BenchError(Exception):
    pass


# decks

def subcircuit_names(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def deck_body(path, defined, parents=()):
    """The deck's lines with the project's includes read in, and without the cells that the netlist defines."""
    lines, inside = [], None
    with open(path) as handle:
        text = handle.read().split("\n")
    if not parents:
        text = text[1:]
    for line in text:
        words = line.split()
        first = words[0].lower() if words else ""
        if inside:
            if first == ".ends":
                inside = None
            continue
        if first == ".subckt" and len(words) > 1 and words[1].lower() in defined:
            inside = words[1]
            continue
        if first.startswith(".inc"):
            other = os.path.normpath(os.path.join(os.path.dirname(path), words[1].strip("'\"")))
            if not os.path.exists(other):
                raise BenchError(f"{path}: no file {other}")
            if other not in parents:
                lines += deck_body(other, defined, (*parents, path))
            continue
        if first == ".end":
            continue
        lines.append(line)
    return lines


def write_deck(name, source, folder, header, netlist):
    with open(netlist) as handle:
        defined = subcircuit_names(handle.read())
    deck = os.path.join(folder, f"{name}.sp")
    body = "\n".join(deck_body(os.path.join(HERE, source), defined))
    with open(deck, "w") as handle:
        handle.write(f"* {name}, written by benches/model.py from benches/{source}\n"
                     f".include \"{header}\"\n.include \"{netlist}\"\n{body}\n.end\n")
    return deck


def spice_figures(text, where):
    """Figures that a run echoed, or an error for a log that shows a failure."""
    if match := SPICE_ERROR.search(text):
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.start())]
        raise BenchError(f"{where}: {line.strip()}")
    figures = {}
    for line in text.split("\n"):
        if match := FIGURE.match(line):
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return figures


def run_spice(deck, folder, extra=None):
    log = deck[:-3] + ".log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if done.returncode != 0:
        raise BenchError(f"{log}: ngspice exited with {done.returncode}")
    return spice_figures(text, log)


def need(figures, names, where):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{where}: no reading of {', '.join(missing)}")
    return [figures[name] for name in names]


# the demodulator core's recursion

def fit_recursion(series):
    """a and the settled value of v[n+1] = v[n] + a (u - v[n]), by least squares over the series."""
    if len(series) < 5:
        raise BenchError("a fit of the recursion needs at least five readings")
    now, after = series[:-1], series[1:]
    mean_now, mean_after = sum(now) / len(now), sum(after) / len(after)
    spread = sum((x - mean_now) ** 2 for x in now)
    if spread == 0:
        raise BenchError("the held value did not move, so the recursion can't be fitted")
    slope = sum((x - mean_now) * (y - mean_after) for x, y in zip(now, after)) / spread
    share = 1 - slope
    if not 0 < share < 1:
        raise BenchError(f"the fitted share a = {share:g} is outside 0 to 1")
    settled = (mean_after - slope * mean_now) / share
    return share, settled


def load_waves(path, count):
    """Columns of an ngspice wrdata file of count vectors: time, then one value column each."""
    rows = readings.load_table(path)
    if any(len(row) != 2 * count for row in rows):
        raise BenchError(f"{path}: expected {2 * count} columns in every row")
    return [row[0] for row in rows], [[row[2 * k + 1] for row in rows] for k in range(count)]


def at_times(times, values, first, count):
    """Values at first + n periods, n < count, from a run linearized onto a fixed step."""
    step = times[1] - times[0]
    picked = []
    for n in range(count):
        wanted = first + n * PERIOD
        index = round((wanted - times[0]) / step)
        if index >= len(times) or abs(times[index] - wanted) > step / 100:
            raise BenchError(f"the core run has no point at {wanted:g} s")
        picked.append(values[index])
    return picked


def core_parameters(peak_i_run, peak_q_run, skip=5):
    """Sampling gain and a of I and Q from the held C2 nodes and vamp of the two core runs.

    Each run is (c2i, c2q, vamp_at_i, vamp_at_q), one reading a cycle. I sits at the sine's peak
    in the first run and at its zero in the second, Q the other way round. Both runs start from
    the same operating point, so their difference holds the signal's step alone, without the
    offsets that build up alike in both.
    """
    figures = {}
    for channel, held, sampled in (("i", 0, 2), ("q", 1, 3)):
        own, other = (peak_i_run, peak_q_run) if channel == "i" else (peak_q_run, peak_i_run)
        if len(own[held]) != len(other[held]):
            raise BenchError("the two core runs differ in length")
        difference = [peak - zero for peak, zero in zip(own[held], other[held])]
        share, settled = fit_recursion(difference[skip:])
        swing = mean(own[sampled][-10:]) - mean(other[sampled][-10:])
        if swing == 0:
            raise BenchError(f"vamp did not differ between the runs at the {channel.upper()} sampling instant")
        figures[f"sample_gain_{channel}"] = settled / swing
        figures[f"share_{channel}"] = share
    return figures


def mean(values):
    if not values:
        raise BenchError("no readings to average")
    return sum(values) / len(values)


def core_run(path):
    times, (c2i, c2q, vamp) = load_waves(path, 3)
    return (at_times(times, c2i, HELD_I, CORE_CYCLES), at_times(times, c2q, HELD_Q, CORE_CYCLES),
            at_times(times, vamp, SAMPLED_I, CORE_CYCLES), at_times(times, vamp, SAMPLED_Q, CORE_CYCLES))


# the model in Icarus

MODEL_PARAMETERS = {
    "slope_v": "SLOPE_V", "pd_pole_hz": "PD_POLE_HZ", "amp_gain": "AMP_GAIN", "hp_corner_hz": "HP_CORNER_HZ",
    "lp_corner_hz": "LP_CORNER_HZ", "sample_gain_i": "SAMPLE_GAIN_I", "sample_gain_q": "SAMPLE_GAIN_Q",
    "share_i": "SHARE_I", "share_q": "SHARE_Q", "buffer_gain": "BUFFER_GAIN", "buffer_offset_v": "BUFFER_OFFSET_V",
    "vref": "VREF",
}


def model_readings(text, phases):
    """{index: (phase_deg, {0: (outi, outq), 180: (outi, outq)})} from the model bench's output."""
    found = {}
    done = False
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == ["reading"]:
            if len(words) != 6:
                raise BenchError(f"garbled model reading: {line.strip()!r}")
            try:
                index, phase, flip = int(words[1]), float(words[2]), int(words[3])
                outputs = (float(words[4]), float(words[5]))
            except ValueError:
                raise BenchError(f"garbled model reading: {line.strip()!r}")
            if flip not in (0, 180):
                raise BenchError(f"model reading at {flip} degrees: {line.strip()!r}")
            entry = found.setdefault(index, (phase, {}))
            if flip in entry[1]:
                raise BenchError(f"model reading {index} at {flip} degrees given twice")
            entry[1][flip] = outputs
        elif words[:1] == ["model_done"]:
            done = True
    if not done:
        raise BenchError("the model run did not finish")
    if sorted(found) != list(range(phases)) or any(len(entry[1]) != 2 for entry in found.values()):
        raise BenchError(f"expected readings at 0 and 180 degrees for {phases} phases")
    return found


def model_phasors(found):
    """(phase_deg, I, Q) of each phase, each as half the difference of the 0 and 180 degree outputs."""
    phasors = []
    for index in sorted(found):
        phase, outputs = found[index]
        i_value, q_value, _ = readings.magnitude(*outputs[0], *outputs[180])
        phasors.append((phase, i_value, q_value))
    return phasors


def reading_instants(figures):
    """The flip and the two reading instants of the transistor run, in ns for the model's bench."""
    flip, first, second = need(figures, ("flip_s", "first_reading_s", "second_reading_s"), "model_channel")
    if not 0 < first < flip < second:
        raise BenchError(f"the channel run's instants are out of order: reading {first:g} s, flip {flip:g} s, "
                         f"reading {second:g} s")
    return {"FLIP_NS": 1e9 * flip, "FIRST_READING_NS": 1e9 * first, "SECOND_READING_NS": 1e9 * second}


def run_model(parameters, folder, phases=1, instants=None):
    missing = [name for name in MODEL_PARAMETERS if name not in parameters or not math.isfinite(parameters[name])]
    if missing:
        raise BenchError(f"no model parameter {', '.join(missing)}")
    image = os.path.join(folder, f"model_{phases}.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-o", image, f"-Pmodel_bench.PHASES={phases}"]
    command += [f"-Pmodel_bench.{MODEL_PARAMETERS[name]}={parameters[name]:.12g}" for name in MODEL_PARAMETERS]
    command += [f"-Pmodel_bench.{name}={value:.12g}" for name, value in (instants or {}).items()]
    compiled = subprocess.run(command + MODEL_SOURCES, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise BenchError(f"iverilog: {(compiled.stderr or compiled.stdout).strip()[:300]}")
    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"model_{phases}.log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode}")
    return model_phasors(model_readings(ran.stdout, phases))


# figures of the phase sweep

def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def sweep_figures(phasors):
    """Ripple of the magnitude in dB and the worst phase error in degrees over the sweep.

    Q is I a quarter period later, so I + jQ turns back by the modulation's phase. The error is
    each phase against the sweep's mean, which holds the chain's own delay.
    """
    if len(phasors) < 3:
        raise BenchError("a phase sweep needs at least three phases")
    magnitudes = [math.hypot(i_value, q_value) for _, i_value, q_value in phasors]
    if min(magnitudes) <= 0:
        raise BenchError("a magnitude of the sweep is zero")
    turned = [math.radians(phase) + math.atan2(q_value, i_value) for phase, i_value, q_value in phasors]
    centre = math.atan2(sum(math.sin(x) for x in turned), sum(math.cos(x) for x in turned))
    errors = [wrap_deg(math.degrees(x - centre)) for x in turned]
    return {
        "ripple_db": 20 * math.log10(max(magnitudes) / min(magnitudes)),
        "phase_error_deg": max(abs(error) for error in errors),
        "magnitude_min_mv": 1000 * min(magnitudes),
        "magnitude_max_mv": 1000 * max(magnitudes),
    }


def error_pct(model, transistors):
    if transistors <= 0:
        raise BenchError("the transistors' magnitude must be positive")
    return 100 * abs(model - transistors) / transistors


# the benches

def environment():
    try:
        return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this through signoff")


def block_parameters(folder, header, netlist):
    """Photoreceptor, amplifier, buffer and demodulator core, each from its own short run."""
    front = run_spice(write_deck("model_front", "model_front.sp", folder, header, netlist), folder)
    names = ("slope_v", "pd_pole_hz", "amp_gain", "hp_corner_hz", "lp_corner_hz", "amp_phase_10k_deg", "zout_10k_ohm")
    parameters = dict(zip(names, need(front, names, "model_front")))
    # the amplifier inverts; a sign lost on the way would turn the model's phase by 180 degrees
    if abs(wrap_deg(parameters["amp_phase_10k_deg"] - 180)) > 45:
        raise BenchError(f"the amplifier's phase at 10 kHz is {parameters['amp_phase_10k_deg']:g} degrees, not near 180")

    deck = write_deck("model_core", "model_core.sp", folder, header, netlist)
    with open(deck) as handle:
        text = handle.read()
    text = text.replace("\n.end\n", f"\n.param rsource={parameters['zout_10k_ohm']:.6g}\n.end\n")
    with open(deck, "w") as handle:
        handle.write(text)
    core = run_spice(deck, folder)
    parameters["buffer_gain"], parameters["buffer_offset_v"] = need(core, ("buffer_gain", "buffer_offset_v"), "model_core")
    parameters |= core_parameters(core_run(os.path.join(folder, "core_peak_i.txt")),
                                  core_run(os.path.join(folder, "core_peak_q.txt")))
    parameters["vref"] = float(os.environ.get("SIGNOFF_VREF", "0.6"))
    return parameters


def transistor_run(folder, header, netlist):
    """I, Q and magnitude of the transistor channel, and the instants at which it read them."""
    figures = run_spice(write_deck("model_channel", "model_channel.sp", folder, header, netlist), folder)
    outputs = need(figures, ("ri0", "rq0", "ri1", "rq1"), "model_channel")
    return readings.magnitude(*outputs), reading_instants(figures)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def model_bench():
    folder, header, netlist = environment()
    parameters = block_parameters(folder, header, netlist)
    (transistor_i, transistor_q, transistors), instants = transistor_run(folder, header, netlist)
    (_, model_i, model_q), = run_model(parameters, folder, instants=instants)
    model = math.hypot(model_i, model_q)
    figures = {"error_pct": error_pct(model, transistors),
               "model_mag_mv": 1000 * model, "transistor_mag_mv": 1000 * transistors,
               "model_i_mv": 1000 * model_i, "model_q_mv": 1000 * model_q,
               "transistor_i_mv": 1000 * transistor_i, "transistor_q_mv": 1000 * transistor_q,
               "first_reading_ms": instants["FIRST_READING_NS"] / 1e6,
               "second_reading_ms": instants["SECOND_READING_NS"] / 1e6}
    print_figures(figures | parameters)


def phase_sweep_bench(phases=24):
    folder, header, netlist = environment()
    parameters = block_parameters(folder, header, netlist)
    figures = sweep_figures(run_model(parameters, folder, phases))
    print_figures(figures | parameters)


def main(argv):
    benches = {"model": model_bench, "phase_sweep": phase_sweep_bench}
    if len(argv) != 2 or argv[1] not in benches:
        raise SystemExit(f"usage: {argv[0]} {'|'.join(benches)}")
    try:
        benches[argv[1]]()
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main(sys.argv)
