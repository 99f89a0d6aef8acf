"""Settled readings of the channel benches, as figures."""
import math
import os
import sys


def load_table(path):
    """Rows of numbers from an ngspice wrdata file, or an error naming what is wrong."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()!r}")
    if not rows:
        raise ValueError(f"{path}: no readings")
    return rows


def magnitude(i_0, q_0, i_180, q_180):
    """I, Q and magnitude from the settled outputs with the modulation at 0 and 180 degrees."""
    i_value = (i_0 - i_180) / 2
    q_value = (q_0 - q_180) / 2
    return i_value, q_value, math.hypot(i_value, q_value)


def ratio_db(low, high):
    if low <= 0 or high <= 0:
        raise ValueError("a magnitude must be positive for a ratio")
    return 20 * math.log10(low / high)


def cycles_to_band(readings, fraction=0.05):
    """Cycles from the first reading until the output stays within fraction of its step to the last reading."""
    if len(readings) < 3:
        raise ValueError("settling needs at least three readings")
    final = readings[-1]
    step = final - readings[0]
    if step == 0:
        raise ValueError("the output did not move, so it has no settling time")
    band = fraction * abs(step)
    last_outside = 0
    for cycle, value in enumerate(readings):
        if abs(value - final) > band:
            last_outside = cycle
    return last_outside + 1


def worst_drift(pairs):
    """Largest change between each reading and the one taken ten cycles before it."""
    if not pairs:
        raise ValueError("no readings to compare")
    return max(abs(now - before) for now, before in pairs)


def magnitude_figures(rows):
    # one row a DC level: 20 nA then 500 nA; columns are index, then value pairs from wrdata
    figures = {}
    levels = []
    for row, name in zip(rows, ("20n", "500n")):
        values = row[1::2]
        if len(values) != 8:
            raise ValueError(f"a magnitude row needs 8 readings, found {len(values)}")
        i_0, q_0, i_180, q_180, i_0b, q_0b, i_180b, q_180b = values
        i_value, q_value, mag = magnitude(i_0, q_0, i_180, q_180)
        figures[f"i_{name}_mv"] = 1000 * i_value
        figures[f"q_{name}_mv"] = 1000 * q_value
        figures[f"mag_{name}_mv"] = 1000 * mag
        drift = worst_drift([(i_0, i_0b), (q_0, q_0b), (i_180, i_180b), (q_180, q_180b)])
        figures[f"settle_10cycle_{name}_mv"] = 1000 * drift
        levels.append(mag)
    if len(levels) != 2:
        raise ValueError(f"magnitude needs two DC levels, found {len(levels)}")
    figures["ratio_db"] = ratio_db(*levels)
    return figures


def settling_figures(rows):
    readings = [row[1] for row in rows]
    figures = {"cycles_5pct": cycles_to_band(readings)}
    figures["step_mv"] = 1000 * (readings[-1] - readings[0])
    figures["settle_10cycle_mv"] = 1000 * abs(readings[-1] - readings[-11])
    return figures


MAGNITUDE_NAMES = ("ri0", "rq0", "ri1", "rq1", "ri0b", "rq0b", "ri1b", "rq1b")


def magnitude_rows_from_log(path):
    """The eight .meas readings of each DC level, in the order that the run printed them."""
    found = {name: [] for name in MAGNITUDE_NAMES}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 3 and words[0] in found and words[1] == "=":
                found[words[0]].append(float(words[2]))
    counts = {len(values) for values in found.values()}
    if counts != {2}:
        raise ValueError(f"{path}: expected each reading twice, found {sorted(counts)}")
    return [[x for name in MAGNITUDE_NAMES for x in (0.0, found[name][level])] for level in (0, 1)]


def settling_rows_from_log(path):
    """One .meas reading a cycle, in the order that the run printed them."""
    values = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 3 and words[0] == "vn" and words[1] == "=":
                values.append(float(words[2]))
    if len(values) < 11:
        raise ValueError(f"{path}: expected one reading a cycle, found {len(values)}")
    return [[cycle, value] for cycle, value in enumerate(values)]


TRIM_BITS = (16, 8, 4, 2, 1)
TRIM_PASSES = ((0, 0, "i_straight"), (0, 1, "i_swapped"), (1, 0, "q_straight"), (1, 1, "q_swapped"))


def sar_result(decisions, swapped):
    """Code that a 5-bit search ends on, from its (trial, comparator) pairs in order.

    The comparator reads 1 when its first input (the output, straight) is above the second, so a
    straight search keeps a trial bit when it reads 0 and a swapped search when it reads 1.
    """
    if len(decisions) != len(TRIM_BITS):
        raise ValueError(f"a search needs {len(TRIM_BITS)} decisions, found {len(decisions)}")
    code = 0
    for bit, (trial, comparator) in zip(TRIM_BITS, decisions):
        if trial != code | bit:
            raise ValueError(f"trial {trial} where the search should try {code | bit}")
        if comparator not in (0, 1):
            raise ValueError(f"comparator reading {comparator} is not a bit")
        if comparator == swapped:
            code = trial
    return code


def rounded_average(first, second):
    return (first + second + 1) // 2


def trim_figures(decisions, values, limit_mv=2.0):
    """Codes of each search, their averages against the held codes, and the trim verdict."""
    figures = {}
    averages = {}
    for selq, swap, name in TRIM_PASSES:
        rows = [(row["code_q"] if selq else row["code_i"], row["cmp"])
                for row in decisions if row["selq"] == selq and row["swap"] == swap]
        figures[f"code_{name}"] = sar_result(rows, swap)
    figures["rail_searches"] = sum(figures[f"code_{name}"] in (0, 31) for _, _, name in TRIM_PASSES)
    for channel in ("i", "q"):
        averages[channel] = rounded_average(figures[f"code_{channel}_straight"], figures[f"code_{channel}_swapped"])
        held = values.get(f"code_{channel}")
        if held is None:
            raise ValueError(f"no held code for {channel}")
        figures[f"codes_match_{channel}"] = int(held == averages[channel])
    for name in ("offset_after_i_mv", "offset_after_q_mv", "unknown_bits"):
        if name not in values:
            raise ValueError(f"no reading {name}")
    if values["unknown_bits"] != 0:
        raise ValueError(f"{values['unknown_bits']:g} logic bits read back within 0.2 VDD of mid-supply")
    worst = max(abs(values["offset_after_i_mv"]), abs(values["offset_after_q_mv"]))
    figures["offset_after_worst_mv"] = worst
    figures["trimmed_ok"] = int(worst <= limit_mv)
    return figures


def trim_readings_from_log(path):
    """Decision lines and named values of a trim run."""
    decisions, values = [], {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["decision"]:
                if len(words) != 12:
                    raise ValueError(f"{path}: garbled decision line: {line.strip()!r}")
                fields = dict(zip(words[2::2], words[3::2]))
                decisions.append({key: int(float(fields[key])) for key in ("selq", "swap", "code_i", "code_q", "cmp")})
            elif len(words) == 3 and words[1] == "=":
                try:
                    values[words[0]] = float(words[2])
                except ValueError:
                    raise ValueError(f"{path}: not a number: {line.strip()!r}")
    if len(decisions) != 20:
        raise ValueError(f"{path}: expected 20 decisions, found {len(decisions)}")
    return decisions, values


def main(argv):
    kind = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if kind == "magnitude":
        rows = magnitude_rows_from_log(os.path.join(folder, "run.log"))
    elif kind == "settling":
        rows = settling_rows_from_log(os.path.join(folder, "run.log"))
    elif kind == "trim":
        decisions, values = trim_readings_from_log(os.path.join(folder, "run.log"))
        for name, value in trim_figures(decisions, values).items():
            print(f"{name} = {value:.6g}")
        return
    else:
        raise ValueError(f"no reader for {kind}")
    figures = {"magnitude": magnitude_figures, "settling": settling_figures}[kind](rows)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
