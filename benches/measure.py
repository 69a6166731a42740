#!/usr/bin/env python3
# ==========================================================================
# measure.py : figures of the benches from their raw output
# ==========================================================================
"""Compute a bench's figures from the files its deck wrote.

Usage: measure.py BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Figures are printed as "name = value".
Any missing, empty or garbled input ends with exit status 1.
"""
import json
import math
import os
import pathlib
import re
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
GAIN_NOMINAL = 32.0
REF_SOURCE_V = 1.2
FULL_SCALE_V = 1.0
DC_GAIN_TOLERANCE_PCT = 1.0
OUTPUT_TOLERANCE_V = 0.02
CASCODE_OUT_V = 2.2
DRIVER_OUT_V = 0.25
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w().:\-]*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


# --------------------------------------------------------------------------
# Readers
# --------------------------------------------------------------------------
def read_pairs(path):
    """(line number, name, text) of each "name = value" line of a file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    pairs = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = VALUE_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}")
        pairs.append((number, match.group(1), match.group(2)))
    return pairs


def number_of(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}:{number}: not a number {text!r}")
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{number}: not finite {text!r}")
    return value


def read_values(path):
    """Read the "name = value" lines that ngspice's print wrote."""
    values = {name.lower(): number_of(path, number, text)
              for number, name, text in read_pairs(path)}
    if not values:
        raise MeasureError(f"{path}: empty")
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"missing values: {', '.join(missing)}")
    return [values[name] for name in names]


def read_table(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                               f"{len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"missing column {name}")
    return table[name]


def check_reference(values, where):
    """Fail where the REF source does not read 1.2 V.

    ngspice can leave rows of zeros in a DC sweep whose points it did not
    solve, with no error; the REF source node shows them.
    """
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if np.any(np.abs(values - REF_SOURCE_V) > 1e-6):
        raise MeasureError(f"{where}: REF source away from {REF_SOURCE_V} V, "
                           "so some points were not solved")


def check_output(out, target, where):
    """Fail where OUT missed the level that the bench drives it to."""
    if abs(out - target) > OUTPUT_TOLERANCE_V:
        raise MeasureError(f"{where}: OUT at {out:.4f} V, not near {target} V, "
                           "so the point is not the intended one")


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def vsd_margin_mv(source, drains, temp_c):
    """Least pair Vsd above 4 kT/q + 50 mV, in mV."""
    least = min(source - drain for drain in drains)
    return (least - 4.0 * thermal_voltage(temp_c) - 0.05) * 1e3


def saturation_margin_mv(vds, vdsat):
    """Vds above the saturation voltage, in mV; negative in triode."""
    return (vds - vdsat) * 1e3


def gain_two_point(out_1, in_1, out_2, in_2):
    if in_2 == in_1:
        raise MeasureError("two gain points at one input")
    return (out_2 - out_1) / (in_2 - in_1)


def gain_error_pct(gain, nominal):
    """Magnitude of the relative gain error, in %."""
    return abs(gain / nominal - 1.0) * 100.0


def worst(values):
    """Largest magnitude of a list of signed errors."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(abs(value) for value in values)


def cmrr_db(sweep, output, gain):
    """DC CMRR from a common-mode sweep of the output against REF."""
    span = float(np.max(sweep) - np.min(sweep))
    swing = float(np.max(output) - np.min(output))
    if span <= 0.0:
        raise MeasureError("common-mode sweep has no span")
    if swing <= 0.0:
        raise MeasureError("output shows no common-mode change at all")
    return 20.0 * math.log10(gain * span / swing)


def tian_loop_gain(v_1, i_1, v_2, i_2):
    """Loop gain from Tian's two injections at one loop break.

    Pass 1 drives the series source, pass 2 the shunt current source. v is
    the node voltage on the load side of the break and i the current through
    the series source, from the driver to the load. A loop with negative
    feedback reads a positive real loop gain at low frequency.
    """
    determinant = 2.0 * (i_1 * v_2 - v_1 * i_2) - v_1 - i_2
    return -1.0 / (1.0 - 1.0 / determinant)


def log_crossing(frequency, level, target):
    """Frequencies where level falls through target, interpolated in log f."""
    found = []
    for index in range(len(level) - 1):
        if level[index] >= target > level[index + 1]:
            share = (level[index] - target) / (level[index] - level[index + 1])
            log_f = (math.log10(frequency[index])
                     + share * (math.log10(frequency[index + 1])
                                - math.log10(frequency[index])))
            found.append((index, share, 10.0 ** log_f))
    return found


def phase_margin_deg(frequency, loop):
    """Worst phase margin over every unity-gain crossing, in degrees."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain below one at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * round(phase[0] / 360.0)
    crossings = log_crossing(frequency, magnitude, 1.0)
    if not crossings:
        raise MeasureError("loop gain never falls through one")
    margins = []
    for index, share, _ in crossings:
        at = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append(180.0 + at)
    return min(margins), crossings[0][2]


def f3db_hz(frequency, response):
    magnitude = np.abs(response)
    crossings = log_crossing(frequency, magnitude, magnitude[0] / math.sqrt(2.0))
    if not crossings:
        raise MeasureError("response never falls 3 dB")
    return crossings[0][2]


def line_deviation_pct(inputs, outputs, full_scale):
    """Largest distance from the least-squares line, in % of full scale."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise MeasureError("a line fit needs at least three points")
    if np.ptp(inputs) <= 0.0:
        raise MeasureError("the transfer curve has no input span")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    residual = outputs - (slope * inputs + intercept)
    return float(np.max(np.abs(residual))) / full_scale * 100.0


def average(time, value, start):
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError("fewer than two samples in the averaging window")
    span = time[keep][-1] - time[keep][0]
    if span <= 0.0:
        raise MeasureError("averaging window has no length")
    return float(np.trapezoid(value[keep], time[keep]) / span)


def at_frequency(frequency, value, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target} Hz lies outside the analysis")
    return float(np.exp(np.interp(math.log(target), np.log(frequency),
                                  np.log(value))))


# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------
def gains_by_common_mode(table, low, high):
    """Two-point gain at each common mode of a nested DC sweep.

    The table holds out, refs, inps and inns; low and high are the two
    differential inputs read at every common mode (INN).
    """
    check_reference(column(table, "refs"), "gain sweep")
    out = column(table, "out") - column(table, "refs")
    common = column(table, "inns")
    difference = column(table, "inps") - common
    gains = {}
    for level in sorted(set(np.round(common, 9))):
        here = np.abs(common - level) < 1e-9
        points = []
        for target in (low, high):
            match = here & (np.abs(difference - target) < 1e-6)
            if np.count_nonzero(match) != 1:
                raise MeasureError(f"no single point at V_cm {level} V, "
                                   f"input {target} V")
            index = int(np.nonzero(match)[0][0])
            points.append((out[index], difference[index]))
        gains[float(level)] = gain_two_point(points[0][0], points[0][1],
                                             points[1][0], points[1][1])
    if not gains:
        raise MeasureError("sweep holds no common mode")
    return gains


def bench_gain(folder, temp_c):
    gains = gains_by_common_mode(read_table(folder / "gain_up.txt"), -0.02, 0.02)
    gains.update(gains_by_common_mode(read_table(folder / "gain_down.txt"), -0.02, 0.02))
    if 0.0 not in gains:
        raise MeasureError("no gain point at V_cm 0 V")
    leak = gains_by_common_mode(read_table(folder / "gain_leak.txt"), -0.25, -0.05)
    if -0.2 not in leak:
        raise MeasureError("no leakage point at V_cm -0.2 V")
    return {"gain_err_pct": gain_error_pct(gains[0.0], 32.0),
            "gain_err_vcm_pct": worst(gain_error_pct(gain, 32.0)
                                      for gain in gains.values()),
            "gain_err_leak_g4_pct": gain_error_pct(leak[-0.2], 4.0)}


def loop_from(folder, state):
    series = read_table(folder / f"loop_{state}_series.txt")
    shunt = read_table(folder / f"loop_{state}_shunt.txt")
    frequency = column(series, "frequency")
    if not np.array_equal(frequency, column(shunt, "frequency")):
        raise MeasureError(f"loop_{state}: the two injections differ in frequency")
    v_1 = column(series, "v_re") + 1j * column(series, "v_im")
    i_1 = column(series, "i_re") + 1j * column(series, "i_im")
    v_2 = column(shunt, "v_re") + 1j * column(shunt, "v_im")
    i_2 = column(shunt, "i_re") + 1j * column(shunt, "i_im")
    return frequency, tian_loop_gain(v_1, i_1, v_2, i_2)


def bench_stability(folder, temp_c):
    margin, crossing = phase_margin_deg(*loop_from(folder, "off"))
    margin_tbus, crossing_tbus = phase_margin_deg(*loop_from(folder, "tbus"))
    return {"pm_deg": margin, "fc_khz": crossing / 1e3,
            "pm_tbus_deg": margin_tbus, "fc_tbus_khz": crossing_tbus / 1e3}


def bench_bandwidth(folder, temp_c):
    """-3 dB bandwidth at gain 32, from a point whose low-frequency gain holds.

    The gain is read as the real part at the lowest frequency, so that an
    inverted output fails as well as a wrong magnitude.
    """
    table = read_table(folder / "bandwidth_ac.txt")
    response = column(table, "out_re") + 1j * column(table, "out_im")
    frequency = column(table, "frequency")
    gain = float(np.real(response[0]))
    if gain_error_pct(gain, GAIN_NOMINAL) > DC_GAIN_TOLERANCE_PCT:
        raise MeasureError(f"low-frequency gain {gain:.4f} is more than "
                           f"{DC_GAIN_TOLERANCE_PCT}% from {GAIN_NOMINAL:g}, "
                           "so the operating point is wrong")
    return {"f3db_khz": f3db_hz(frequency, response) / 1e3, "gain_dc": gain}


def bench_headroom(folder, temp_c):
    """Saturation margins of the cascode XM5 and the driver XM11.

    XM5 is read at OUT 2.2 V on a replica that copies its terminal
    voltages, XM11 at OUT 0.25 V on the device itself.
    """
    figures = {}
    for tag, target, name in (("cascode", CASCODE_OUT_V, "xm5_margin_mv"),
                              ("driver", DRIVER_OUT_V, "xm11_margin_mv")):
        out, refs, vds, vdsat = need(read_values(folder / f"headroom_{tag}.txt"),
                                     "out", "refs", "vds", "vdsat")
        check_reference(refs, f"headroom {tag} point")
        check_output(out, target, f"headroom {tag} point")
        if vdsat <= 0.0:
            raise MeasureError(f"headroom {tag} point: saturation voltage "
                               f"{vdsat:.4g} V is not positive")
        figures[name] = saturation_margin_mv(vds, vdsat)
    return figures


def bench_sysoffset(folder, temp_c):
    """Input-referred offset at gain 32 with zero input, no mismatch."""
    out, refs = need(read_values(folder / "sysoffset.txt"), "out", "refs")
    check_reference(refs, "systematic offset")
    offset = (out - refs) / GAIN_NOMINAL * 1e6
    return {"vos_uv": abs(offset), "vos_signed_uv": offset}


def bench_testmode(folder, temp_c):
    out, refs_normal = need(read_values(folder / "testmode_normal.txt"), "out", "refs")
    atest, refs_short = need(read_values(folder / "testmode_short.txt"), "atest", "refs")
    normal = (out - refs_normal) / GAIN_NOMINAL
    short = (atest - refs_short) / GAIN_NOMINAL
    return {"dvos_uv": abs(short - normal) * 1e6,
            "vos_short_mv": short * 1e3, "vos_normal_mv": normal * 1e3}


def bench_stleak(folder, temp_c):
    """ATEST_IN pin current and LP junction current at V_cm -0.2 V, INP -0.45 V.

    iati is the ATEST_IN source's current and ilp the sum of the junction
    currents on LP, positive from the substrate into LP.
    """
    table = read_table(folder / "stleak_sweep.txt")
    check_reference(column(table, "refs"), "stleak sweep")
    here = ((np.abs(column(table, "inns") + 0.2) < 1e-6)
            & (np.abs(column(table, "inps") + 0.45) < 1e-6))
    if np.count_nonzero(here) != 1:
        raise MeasureError("no single point at V_cm -0.2 V with INP at -0.45 V")
    index = int(np.nonzero(here)[0][0])
    return {"iatest_ua": abs(column(table, "iati")[index]) * 1e6,
            "ilp_junction_ua": column(table, "ilp")[index] * 1e6}


def bench_nonlin(folder, temp_c):
    """Gain-32 transfer over 0.95 of full scale against its straight line."""
    reach = 0.95 * FULL_SCALE_V / GAIN_NOMINAL
    inputs, outputs = [], []
    for tag, sign in (("up", 1.0), ("down", -1.0)):
        table = read_table(folder / f"nonlin_{tag}.txt")
        check_reference(column(table, "refs"), f"nonlin {tag} sweep")
        difference = column(table, "inps") - column(table, "inns")
        if np.max(sign * difference) < 0.99 * reach:
            raise MeasureError(f"nonlin {tag} sweep stops short of "
                               f"{sign * reach * 1e3:.4g} mV")
        inputs.append(difference)
        outputs.append(column(table, "out") - column(table, "refs"))
    return {"nonlin_pct": line_deviation_pct(np.concatenate(inputs),
                                             np.concatenate(outputs),
                                             FULL_SCALE_V)}


def bench_supply(folder, temp_c):
    table = read_table(folder / "supply_tran.txt")
    time = column(table, "time")
    current = -average(time, column(table, "i(vdda)"), time[-1] / 2.0)
    if current <= 0.0:
        raise MeasureError("VDDA sinks current: the supply reads backwards")
    return {"idd_ua": current * 1e6}


def bench_noise(folder, temp_c):
    table = read_table(folder / "noise_amp.txt")
    density = at_frequency(column(table, "frequency"),
                           column(table, "inoise_spectrum"), 1e4)
    lone = read_table(folder / "noise_rppd.txt")
    resistance, = need(read_values(folder / "noise_rppd_r.txt"), "r_lone")
    expected = math.sqrt(4.0 * BOLTZMANN * (temp_c + 273.15) * resistance)
    measured = at_frequency(column(lone, "frequency"),
                            column(lone, "onoise_spectrum"), 1e4)
    return {"en_nv": density * 1e9, "rppd_noise_ratio": measured / expected}


def start_time(time, current, reference, ramp):
    """Time from the end of the ramp to 95% of the reference, clamped at 0.

    A bias that never gets there reads the whole window after the ramp,
    which is a lower bound and fails the row.
    """
    below = np.nonzero(current < 0.95 * reference)[0]
    if len(below) == 0:
        return 0.0
    if below[-1] == len(current) - 1:
        return max(0.0, float(time[-1]) - ramp)
    return max(0.0, float(time[below[-1] + 1]) - ramp)


def bench_startup(folder, temp_c):
    reference, = need(read_values(folder / "startup_ref.txt"), "iref")
    if reference < 1e-6:
        raise MeasureError(f"reference operating point is not conducting "
                           f"({reference:.3g} A)")
    times, errors = [], []
    for tag in ("fast", "slow"):
        ramp, = need(read_values(folder / f"startup_{tag}_ramp.txt"), "ramp")
        table = read_table(folder / f"startup_{tag}.txt")
        current = column(table, "isense")
        errors.append(abs(current[-1] - reference) / reference * 100.0)
        times.append(start_time(column(table, "time"), current, reference, ramp))
    return {"t_start_us": max(times) * 1e6, "i_end_err_pct": worst(errors)}


# --------------------------------------------------------------------------
# System bench
# --------------------------------------------------------------------------
SCHEDULE = pathlib.Path(__file__).resolve().parent / "system_schedule.json"
GATE_LOW = 0.3
GATE_HIGH_DROP = 0.3
OXIDE_LIMIT = 3.6
GAIN_LIMIT_PCT = 1.0
TMUX = "v(xdut.xloop.xtmux.{})"
LOOP = "v(xdut.xloop.{})"
CORE = "v(xdut.xloop.xcore.{})"
PAIRS = (("gsn_p", "gst_p"), ("gsn_n", "gst_n"))
MODES = {
    "normal": {"gsn_p": 1, "gsn_n": 1, "gst_p": 0, "gst_n": 0},
    "short": {"gsn_p": 0, "gsn_n": 0, "gst_p": 1, "gst_n": 1},
    "force": {"gsn_p": 0, "gsn_n": 1, "gst_p": 1, "gst_n": 0},
}


def switches():
    """(name, gate node, terminal nodes) of every switch."""
    listed = [("Sn_p", TMUX.format("gsn_p"), ("v(inp)", LOOP.format("lp"))),
              ("Sn_n", TMUX.format("gsn_n"), ("v(inn)", LOOP.format("ln"))),
              ("St_p_a", TMUX.format("xst_p.ga"), ("v(atest_in)", TMUX.format("xst_p.mid"))),
              ("St_p_b", TMUX.format("xst_p.gb"), (TMUX.format("xst_p.mid"), LOOP.format("lp"))),
              ("St_n_a", TMUX.format("xst_n.ga"), ("v(atest_in)", TMUX.format("xst_n.mid"))),
              ("St_n_b", TMUX.format("xst_n.gb"), (TMUX.format("xst_n.mid"), LOOP.format("ln"))),
              ("TG_n", TMUX.format("gtb"), ("v(out)", "v(atest)")),
              ("TG_p", TMUX.format("gtbb"), ("v(out)", "v(atest)"))]
    for gain in (4, 8, 16, 32):
        select = LOOP.format(f"t{gain}")
        listed.append((f"tap_p{gain}", select, (CORE.format(f"tp{gain}"), CORE.format("gp"))))
        listed.append((f"tap_n{gain}", select, (CORE.format(f"tn{gain}"), CORE.format("gn"))))
    return listed


def window_mean(table, name, window):
    time = column(table, "time")
    keep = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two samples in window {window}")
    return average(time[keep], column(table, name)[keep], window[0])


def overlaps(time, first, second, level):
    """Intervals where both gates stand above level, as (start, end)."""
    both = (first > level) & (second > level)
    found = []
    index = 0
    while index < len(both):
        if both[index]:
            start = index
            while index < len(both) and both[index]:
                index += 1
            found.append((float(time[start]), float(time[index - 1])))
        index += 1
    return found


def system_checks(table, schedule):
    """Return (failures as text, worst gain error in %, worst oxide voltage)."""
    failures = []
    gain_errors = []

    def mean(name, window):
        return window_mean(table, name, window)

    def slope(check, source):
        (low, high) = check["windows"]
        return gain_two_point(mean("v(out)", low) - mean("v(refs)", low),
                              mean(source, low) - mean("v(inns)", low),
                              mean("v(out)", high) - mean("v(refs)", high),
                              mean(source, high) - mean("v(inns)", high))

    for check in schedule["checks"]:
        kind, label = check["kind"], check["label"]
        if kind == "gain":
            gain = slope(check, "v(inps)")
            error = gain_error_pct(gain, check["gain"])
            gain_errors.append(error)
            if error > GAIN_LIMIT_PCT:
                failures.append(f"{label}: gain {gain:.4f}, error {error:.3f} %")
        elif kind == "force_gain":
            gain = slope(check, "v(atis)")
            error = gain_error_pct(gain, check["gain"])
            if error > GAIN_LIMIT_PCT:
                failures.append(f"{label}: slope {gain:.4f}, error {error:.3f} %")
        elif kind == "mode":
            window = check["window"]
            rail = mean(LOOP.format("vsw"), window)
            expected = dict(MODES[check["mode"]])
            expected["gtb"] = 1 if check["tbus"] else 0
            expected["gtbb"] = 0 if check["tbus"] else 1
            for gate, level in expected.items():
                value = mean(TMUX.format(gate), window)
                high = value > rail - GATE_HIGH_DROP
                low = value < GATE_LOW
                if (level and not high) or (not level and not low):
                    failures.append(f"{label}: {gate} at {value:.3f} V, "
                                    f"{'high' if level else 'low'} expected")
        elif kind == "atest":
            window = check["window"]
            atest = mean("v(atest)", window)
            if abs(atest - mean("v(refs)", window)) > 0.1:
                failures.append(f"{label}: ATEST at {atest:.4f} V, not near REF")
            if abs(atest - mean("v(out)", window)) > 0.005:
                failures.append(f"{label}: ATEST differs from OUT")
        elif kind == "normal_out":
            window = check["window"]
            out = mean("v(out)", window)
            if abs(out - mean("v(refs)", window)) > 0.1:
                failures.append(f"{label}: OUT at {out:.4f} V, not near REF")
        else:
            raise MeasureError(f"unknown check kind {kind!r}")

    time = column(table, "time")
    for first, second in PAIRS:
        for start, end in overlaps(time, column(table, TMUX.format(first)),
                                   column(table, TMUX.format(second)), GATE_LOW):
            failures.append(f"{first} and {second} both above {GATE_LOW} V "
                            f"from {start * 1e6:.4f} to {end * 1e6:.4f} us")

    stress = 0.0
    for name, gate, terminals in switches():
        for terminal in terminals:
            worst_here = float(np.max(np.abs(column(table, gate) - column(table, terminal))))
            stress = max(stress, worst_here)
            if worst_here > OXIDE_LIMIT:
                failures.append(f"{name}: {worst_here:.3f} V across the gate oxide")

    if not gain_errors:
        raise MeasureError("the schedule holds no gain check")
    return failures, max(gain_errors), stress


def bench_system(folder, temp_c):
    if not SCHEDULE.is_file():
        raise MeasureError(f"{SCHEDULE}: missing")
    try:
        schedule = json.loads(SCHEDULE.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{SCHEDULE}: {error}")
    table = read_table(folder / "system_wave.txt")
    if column(table, "time")[-1] < schedule["stop"] * 0.999:
        raise MeasureError("the transient stopped before the schedule's end")
    failures, gain_error, stress = system_checks(table, schedule)
    for failure in failures:
        print(f"system check failed: {failure}", file=sys.stderr)
    return {"failures": len(failures), "gain_err_max_pct": gain_error,
            "oxide_max_v": stress}


# --------------------------------------------------------------------------
# Power-up, and the points that the part reaches from it
# --------------------------------------------------------------------------
SETTLE_BAND_V   = 1e-3
STILL_V         = 1e-7
SETTLE_WINDOW_S = 2e-6
SETTLE_DRIFT_V  = 5e-6
OUT_BOUND_V     = 0.15
BIAS_DROP_MIN_V = 0.05
VSW_DROP_V      = (0.4, 0.7)
LATCH_MARGIN_V  = 0.2
BIAS_DROP       = "v(xdut.xloop.xbias.nr)"
STIMULUS        = ("v(vdda)", "v(vddd)", "v(inps)", "v(inns)")
# shifter bits in port order, and whether each input is high at gain 32
# in normal mode; a high input holds QBA low and y high
SHIFTER_BITS = (("t4a", False), ("t8a", False), ("t16a", False), ("t32a", True),
                ("npa", True), ("nna", True), ("tpa", False), ("tna", False),
                ("tba", False))
CMRR_LEVELS = tuple(round(-0.2 + 0.05 * step, 2) for step in range(15))


def latch_nodes():
    """(QBA column, y column, input high) of every shifter bit."""
    return [(LOOP.format(qba), f"v(xdut.xloop.xshift.xb{bit}.y)", high)
            for bit, (qba, high) in enumerate(SHIFTER_BITS)]


def settle_time(time, out, final, start, band):
    """Time from start until out stays within band of final, clamped at 0.

    An output that is still outside the band at the last sample reads the
    whole window after start, a lower bound that fails the row.
    """
    outside = np.nonzero(np.abs(out - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(out) - 1:
        return max(0.0, float(time[-1]) - start)
    return max(0.0, float(time[outside[-1] + 1]) - start)


def gate_stress(table):
    """Worst |Vgs| or |Vgd| over every switch, and the switch it was on."""
    worst_value, worst_name = 0.0, None
    for name, gate, terminals in switches():
        for terminal in terminals:
            value = float(np.max(np.abs(column(table, gate) - column(table, terminal))))
            if value > worst_value:
                worst_value, worst_name = value, name
    return worst_value, worst_name


def bench_powerup(folder, temp_c):
    out_op, refs_op = need(read_values(folder / "powerup_op.txt"), "out", "refs")
    check_reference(refs_op, "powerup operating point")
    settle, count, stress = [], 0, 0.0
    for tag in ("fast", "slow"):
        ramp, stop = need(read_values(folder / f"powerup_{tag}_ramp.txt"),
                          "ramp", "t_stop")
        table = read_table(folder / f"powerup_{tag}.txt")
        time = column(table, "time")
        if time[-1] < stop * (1.0 - 1e-6):
            raise MeasureError(f"{tag} ramp: the transient stopped at "
                               f"{time[-1] * 1e6:.4g} us of {stop * 1e6:.4g} us")
        check_reference(column(table, "v(refs)")[-1], f"{tag} ramp")
        settle.append(settle_time(time, column(table, "v(out)"), out_op, ramp,
                                  SETTLE_BAND_V))
        for first, second in PAIRS:
            found = overlaps(time, column(table, TMUX.format(first)),
                             column(table, TMUX.format(second)), GATE_LOW)
            for start, end in found:
                print(f"powerup {tag}: {first} and {second} both above {GATE_LOW} V "
                      f"from {start * 1e6:.4f} to {end * 1e6:.4f} us", file=sys.stderr)
            count += len(found)
        worst_here, name = gate_stress(table)
        print(f"powerup {tag}: worst gate stress {worst_here:.3f} V on {name}",
              file=sys.stderr)
        stress = max(stress, worst_here)
    return {"settle_us": max(settle) * 1e6, "overlaps": count,
            "oxide_max_v": stress}


def plateaus(table, least):
    """(first, last) row of every stretch at least `least` long in which no
    source of the stimulus moves."""
    time = column(table, "time")
    sources = np.array([column(table, name) for name in STIMULUS])
    moved = np.any(np.abs(np.diff(sources, axis=1)) > STILL_V, axis=0)
    found = []
    first = 0
    for index in range(1, len(time) + 1):
        if index == len(time) or moved[index - 1]:
            if time[index - 1] - time[first] >= least:
                found.append((first, index - 1))
            first = index
    return found


def plateau_point(table, first, last):
    """Values at the end of one plateau, after checking that the output has
    settled and that the point is the circuit's own."""
    time = column(table, "time")
    at = time[last]
    where = f"plateau ending at {at * 1e6:.4g} us"
    out = column(table, "v(out)")
    window = (time >= at - SETTLE_WINDOW_S) & (np.arange(len(time)) <= last)
    drift = float(np.max(np.abs(out[window] - out[last])))
    if drift > SETTLE_DRIFT_V:
        raise MeasureError(f"{where}: OUT moved {drift * 1e6:.3g} uV over the "
                           f"last {SETTLE_WINDOW_S * 1e6:.3g} us, not settled")

    def value(name):
        return float(column(table, name)[last])

    refs = value("v(refs)")
    check_reference(refs, where)
    vdda = value("v(vdda)")
    common = value("v(inns)")
    difference = value("v(inps)") - common
    bias = value(BIAS_DROP)
    if bias < BIAS_DROP_MIN_V:
        raise MeasureError(f"{where}: bias resistor drop {bias * 1e3:.3g} mV, "
                           "the bias is not running")
    rail_drop = vdda - value(LOOP.format("vsw"))
    if not VSW_DROP_V[0] <= rail_drop <= VSW_DROP_V[1]:
        raise MeasureError(f"{where}: VSW {rail_drop:.3f} V below VDDA, "
                           "not at its rail")
    for qba, y, high in latch_nodes():
        for name, wanted in ((qba, 0.0 if high else vdda), (y, vdda if high else 0.0)):
            level = value(name)
            if abs(level - wanted) > LATCH_MARGIN_V:
                raise MeasureError(f"{where}: shifter latch node {name} at "
                                   f"{level:.3f} V, {wanted:.3f} V expected")
    expected = refs + GAIN_NOMINAL * difference
    if abs(value("v(out)") - expected) > OUT_BOUND_V:
        raise MeasureError(f"{where}: OUT at {value('v(out)'):.4f} V, "
                           f"{expected:.4f} V expected")
    return {"time": at, "common": common, "difference": difference,
            "out": value("v(out)") - refs, "cs": value(CORE.format("cs")),
            "fa": value(CORE.format("fa")), "fb": value(CORE.format("fb"))}


def staircase(path):
    """Every plateau of a staircase run, each checked."""
    table = read_table(path)
    points = [plateau_point(table, first, last)
              for first, last in plateaus(table, SETTLE_WINDOW_S)]
    if not points:
        raise MeasureError(f"{path}: no plateau")
    return points


def points_at(points, common, difference):
    found = [point for point in points
             if abs(point["common"] - common) < 1e-6
             and abs(point["difference"] - difference) < 1e-6]
    if not found:
        raise MeasureError(f"no plateau at V_cm {common} V, input {difference} V")
    return found


def bench_offset(folder, temp_c):
    points = staircase(folder / "offset_stair.txt")
    zero = points_at(points, 0.0, 0.0)[0]
    low = points_at(points, -0.2, -0.031)[-1]
    return {"vos_mv": zero["out"] / GAIN_NOMINAL * 1e3,
            "vsd_margin_mv": vsd_margin_mv(low["cs"], (low["fa"], low["fb"]), temp_c)}


def bench_cmrr(folder, temp_c):
    points = staircase(folder / "cmrr_stair.txt")
    for level in CMRR_LEVELS:
        points_at(points, level, 0.0)
    points = [point for point in points if abs(point["difference"]) < 1e-6]
    sweep = np.array([point["common"] for point in points])
    output = np.array([point["out"] for point in points])
    margins = [vsd_margin_mv(point["cs"], (point["fa"], point["fb"]), temp_c)
               for point in points]
    return {"cmrr_db": cmrr_db(sweep, output, GAIN_NOMINAL),
            "vsd_margin_mv": min(margins)}


# --------------------------------------------------------------------------
# Operating points
# --------------------------------------------------------------------------
FALLBACK_NOTE = "Transient op started"


def fallback_count(folder):
    """How often ngspice fell back to a transient operating point in run.log.

    ngspice cannot be told to fail instead, and the fallback reports success
    even where it ends in a state that is not the circuit's own.
    """
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: missing")
    text = log.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{log}: empty")
    return text.count(FALLBACK_NOTE)


def bench_op(folder, temp_c):
    """Fresh operating points at gains 4 and 8 and three common modes."""
    values = read_values(folder / "op_points.txt")
    errors = []
    for gain in (4, 8):
        for tag in ("low", "zero", "high"):
            out, refs = need(values, f"out_{gain}_{tag}", f"refs_{gain}_{tag}")
            check_reference(refs, f"gain {gain}, {tag} common mode")
            errors.append(abs(out - refs) * 1e3)
    return {"fallbacks": fallback_count(folder), "out_err_max_mv": max(errors)}


def bench_oppoint(folder, temp_c):
    """One fresh operating point, counted rather than voided."""
    out, refs = need(read_values(folder / "oppoint.txt"), "out", "refs")
    check_reference(refs, "operating point")
    return {"fallbacks": fallback_count(folder), "out_err_mv": abs(out - refs) * 1e3}


BENCHES = {
    "op": bench_op,
    "oppoint": bench_oppoint,
    "offset": bench_offset,
    "gain": bench_gain,
    "cmrr": bench_cmrr,
    "stability": bench_stability,
    "bandwidth": bench_bandwidth,
    "headroom": bench_headroom,
    "sysoffset": bench_sysoffset,
    "testmode": bench_testmode,
    "stleak": bench_stleak,
    "nonlin": bench_nonlin,
    "supply": bench_supply,
    "noise": bench_noise,
    "startup": bench_startup,
    "powerup": bench_powerup,
    "system": bench_system,
}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def corner_temp():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is not a number: {text!r}")


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("no folder given and SIGNOFF_DIR is not set")
        figures = BENCHES[argv[1]](pathlib.Path(folder), corner_temp())
        if argv[1] not in ("op", "oppoint") and fallback_count(folder):
            raise MeasureError("an operating point fell back to ngspice's "
                               "transient, so the run is void")
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
