# ============================================================================
# measure.py                     bench figures from the decks' data files
# ============================================================================
"""Reads the tables that a deck wrote with wrdata and prints 'name = number'."""

import os
import re
import sys

import numpy as np

ELECTRON = 1.602176634e-19


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def read_table(path, columns):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 1:
                    continue
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}")
            if len(values) != columns:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, {columns} expected")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return table.T


def run_folder():
    return os.environ.get("SIGNOFF_DIR", ".")


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.3e} s lies outside the record")
    return float(np.interp(when, time, value))


def find_pulses(time, current, threshold=2e-10, least=15, holdoff=5e-7):
    """Charge pulses as (start, end, electrons), from the source current.

    A pulse is a run of source current above threshold that carries at least
    least electrons. The smallest bench pulse, 30 e in 10 ns, carries 0.48 nA;
    the clock's feedthrough and the current that a moving IN draws back through
    the injection capacitor stay below either bound. A run that starts within
    holdoff of a pulse's start is the tail of that injection, drawn while IN
    settles after a large step, and its charge joins that pulse."""
    starts = crossings(time, current, threshold, rising=True)
    ends = crossings(time, current, threshold, rising=False)
    pulses = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0:
            raise MeasureError(f"pulse at {start:.3e} s never ends")
        end = later[0]
        inside = (time >= start) & (time <= end)
        span_t = np.concatenate(([start], time[inside], [end]))
        span_i = np.interp(span_t, time, current)
        charge = np.trapezoid(span_i, span_t) / ELECTRON
        if pulses and start - pulses[-1][0] < holdoff:
            first, _, earlier = pulses[-1]
            pulses[-1] = (first, float(end), earlier + float(charge))
        elif charge >= least:
            pulses.append((float(start), float(end), float(charge)))
    if not pulses:
        raise MeasureError("no charge pulse in the record")
    return pulses


def baseline_before(time, value, start, span=100e-9, guard=5e-9):
    window = (time >= start - span - guard) & (time <= start - guard)
    if np.count_nonzero(window) < 2:
        return value_at(time, value, start - guard)
    return float(np.mean(value[window]))


def window_end(pulses, index, time):
    if index + 1 < len(pulses):
        return pulses[index + 1][0]
    return time[-1]


def pulse_response(time, out, pulses, index):
    """Baseline, peak height, peak time and the window of one pulse."""
    start = pulses[index][0]
    stop = window_end(pulses, index, time)
    base = baseline_before(time, out, start)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"pulse at {start:.3e} s has no samples after it")
    peak_index = np.argmax(out[inside])
    peak = float(out[inside][peak_index])
    peak_time = float(time[inside][peak_index])
    return base, peak - base, peak_time, stop


def nearest_pulse(pulses, electrons, tolerance=0.1):
    charges = np.array([pulse[2] for pulse in pulses])
    index = int(np.argmin(np.abs(charges - electrons)))
    if abs(charges[index] - electrons) > tolerance * electrons:
        raise MeasureError(f"no pulse of {electrons:g} electrons (nearest {charges[index]:.0f})")
    return index


# ----------------------------------------------------------------------------
# Pulse figures
# ----------------------------------------------------------------------------

def gain_mv_per_ke(time, out, pulses, electrons=1000):
    index = nearest_pulse(pulses, electrons)
    _, height, _, _ = pulse_response(time, out, pulses, index)
    return height * 1e3 / (electrons / 1000)


def peaking_ns(time, out, pulses):
    index = nearest_pulse(pulses, 2800)
    _, _, peak_time, _ = pulse_response(time, out, pulses, index)
    return (peak_time - pulses[index][0]) * 1e9


def return_us(time, out, pulses, band=5e-3):
    index = nearest_pulse(pulses, 10000)
    start = pulses[index][0]
    base, _, peak_time, stop = pulse_response(time, out, pulses, index)
    inside = (time >= peak_time) & (time <= stop)
    outside = np.abs(out[inside] - base) > band
    if outside[-1]:
        raise MeasureError("csa_out is still outside the band at the end of the window")
    last = np.nonzero(outside)[0][-1]
    t0, t1 = time[inside][last], time[inside][last + 1]
    v0, v1 = out[inside][last] - base, out[inside][last + 1] - base
    level = band if v0 > 0 else -band
    settle = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    return (settle - start) * 1e6


def linearity_pct(time, out, pulses, points=(1000, 2000, 4000, 6000, 8000, 10000)):
    """Largest deviation of the peaks from their least-squares line.

    Each charge is the source's known step (Cinj times its voltage step), not
    the integral of the source current, whose edges carry about 0.5 % of error
    and would move the figure by more than a point. The integral only picks
    the pulse."""
    charges, heights = [], []
    for electrons in points:
        index = nearest_pulse(pulses, electrons)
        _, height, _, _ = pulse_response(time, out, pulses, index)
        charges.append(electrons)
        heights.append(height)
    charges, heights = np.array(charges), np.array(heights)
    slope, offset = np.polyfit(charges, heights, 1)
    line = slope * charges + offset
    return float(np.max(np.abs(heights - line) / np.abs(line)) * 100)


def decay_ns(time, out, pulses, index):
    """1/e decay time from the peak towards the pre-pulse baseline."""
    base, height, peak_time, stop = pulse_response(time, out, pulses, index)
    if height <= 0:
        raise MeasureError("pulse gives no positive step")
    after = (time >= peak_time) & (time <= stop)
    falls = crossings(time[after], out[after] - base, height / np.e, rising=False)
    if falls.size == 0:
        raise MeasureError("csa_out never decays to 1/e of its peak")
    return (falls[0] - peak_time) * 1e9


def small_pulse_decays(time, out, pulses, limit=500):
    return [decay_ns(time, out, pulses, index)
            for index, pulse in enumerate(pulses) if pulse[2] < limit]


def pulse_figures(folder, peaking=True):
    figures = []
    time, out, current = read_table(os.path.join(folder, "pulse_leak.data"), 3)
    pulses = find_pulses(time, current)
    figures.append(("gain_mv_per_ke", gain_mv_per_ke(time, out, pulses)))
    if peaking:
        figures.append(("peaking_ns", peaking_ns(time, out, pulses)))
    figures.append(("return_us", return_us(time, out, pulses)))
    figures.append(("linearity_pct", linearity_pct(time, out, pulses)))
    decays = small_pulse_decays(time, out, pulses)
    time, out, current = read_table(os.path.join(folder, "pulse_noleak.data"), 3)
    decays += small_pulse_decays(time, out, find_pulses(time, current))
    if len(decays) != 4:
        raise MeasureError(f"{len(decays)} small pulses, 4 expected (30 and 300 e at two leakages)")
    figures += [("tau_f_ns", value) for value in decays]
    return figures


def mismatch_pulse_figures(folder):
    """The pulse figures of the short mismatch record, which has no 2,800 e pulse."""
    return pulse_figures(folder, peaking=False)


# ----------------------------------------------------------------------------
# Noise and loop figures
# ----------------------------------------------------------------------------

def integrated_rms(frequency, density, low=1e3, high=1e9):
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise MeasureError(f"noise sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz "
                           f"does not cover {low:g} to {high:g} Hz")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies are not increasing")
    band = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    return float(np.sqrt(np.trapezoid(density[band] ** 2, frequency[band])))


def bias_match(path, end=None, span=1e-6, vgf_band=10e-3, baseline_band=5e-3):
    """Mean vgf and csa_out of the clocked copy against the resistor copy."""
    time, vgf_clocked, vgf_resistor, out_clocked, out_resistor = read_table(path, 5)
    end = time[-1] if end is None else end
    window = (time >= end - span) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"{path}: no samples in the comparison window")
    vgf_offset = float(np.mean(vgf_resistor[window]) - np.mean(vgf_clocked[window]))
    baseline_offset = float(np.mean(out_resistor[window]) - np.mean(out_clocked[window]))
    if abs(vgf_offset) > vgf_band:
        raise MeasureError(f"resistor stand-in moves vgf by {vgf_offset * 1e3:.1f} mV")
    if abs(baseline_offset) > baseline_band:
        raise MeasureError(f"resistor stand-in moves the baseline by {baseline_offset * 1e3:.1f} mV")
    return [("vgf_offset_mv", vgf_offset * 1e3), ("baseline_offset_mv", baseline_offset * 1e3)]


NOISE_PARTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps",
               "rbsb", "rd", "rg", "rs", "thermal")

BIAS = r"\.xbias\.(?:xcore\.)?"

# Noise terms by device name, first match wins
NOISE_TERMS = (
    ("m1", r"\.xcsa\.xm1\."),
    ("m2", r"\.xcsa\.xm2\."),
    ("m3_m4", r"\.xcsa\.xm[34]\w*\."),
    ("mf", r"\.xcsa\.xmf\."),
    ("vbp_line", BIAS + r"x(nbp|pbp\d+|tbp[np])\."),
    ("vbl_line", BIAS + r"xml[vabc]\."),
    ("vcasn_line", BIAS + r"x(pcn\d+|ncn[abc]|tcn[np]|pbd|nbd)\."),
    ("vcasp_line", BIAS + r"x(pcp\w*|ncp|tcp[np])\."),
    ("vgf_line", BIAS + r"|\.xrsc\."),
    ("leakage", r"^dleak"),
    ("discriminator", r"\.x(disc|dac)\."),
)


def split_noise_name(name):
    """Device and generator of an ngspice noise total: 'm.x1.m1.1overf' -> ('m.x1.m1', '1overf')."""
    for separator in ".", "_":
        head, _, tail = name.rpartition(separator)
        if head and tail in NOISE_PARTS:
            return head, tail
    return name, None


def read_noise_terms(path):
    """Integrated output noise of every device from ngspice's noise2 listing."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    total, devices, parts = None, {}, {}
    pattern = re.compile(r"^onoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*$")
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("inoise_total"):
                continue
            match = pattern.match(line.strip())
            if not match:
                raise MeasureError(f"{path}:{number}: not a noise total: {line.strip()[:60]}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}")
            if match.group(1) is None:
                total = value
                continue
            device, part = split_noise_name(match.group(1))
            if part is None:
                devices[device] = value
            else:
                parts[(device, part)] = value
    if total is None or not devices:
        raise MeasureError(f"{path}: no output noise totals")
    summed = np.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(summed - total) > 0.01 * total:
        raise MeasureError(f"{path}: devices add to {summed:.4g} V, total is {total:.4g} V")
    return total, devices, parts


def noise_terms(devices, parts):
    """Output noise in volts rms by term; M1 is split into white and flicker."""
    power = {name: 0.0 for name, _ in NOISE_TERMS}
    power["other"] = 0.0
    for device, value in devices.items():
        for name, pattern in NOISE_TERMS:
            if re.search(pattern, device):
                power[name] += value ** 2
                break
        else:
            power["other"] += value ** 2
    flicker = sum(value ** 2 for (device, part), value in parts.items()
                  if part == "1overf" and re.search(NOISE_TERMS[0][1], device))
    power["m1_flicker"] = flicker
    power["m1_white"] = max(power.pop("m1") - flicker, 0.0)
    return {name: float(np.sqrt(value)) for name, value in power.items()}


def noise_gain(folder):
    time, out, current = read_table(os.path.join(folder, "noise_gain.data"), 3)
    pulses = find_pulses(time, current)
    index = nearest_pulse(pulses, 1000)
    _, height, _, _ = pulse_response(time, out, pulses, index)
    return height / pulses[index][2], pulses


def noise_figures(folder):
    frequency, density = read_table(os.path.join(folder, "noise.data"), 2)
    volts_per_electron, pulses = noise_gain(folder)
    figures = bias_match(os.path.join(folder, "noise_bias.data"), end=pulses[0][0] - 50e-9)
    return [("noise_e", integrated_rms(frequency, density) / volts_per_electron)] + figures


def noise_term_figures(folder):
    """The noise by term. It needs the schematic's device names, which an
    extracted netlist renumbers, so a listing without M1 fails."""
    volts_per_electron, _ = noise_gain(folder)
    total, devices, parts = read_noise_terms(os.path.join(folder, "noise_terms.txt"))
    terms = noise_terms(devices, parts)
    if terms["m1_white"] == 0:
        raise MeasureError("no amplifier device in the noise listing (extracted netlist?)")
    return [("noise_e", total / volts_per_electron)] + [
        (f"noise_{name}_e", value / volts_per_electron) for name, value in sorted(terms.items())]


def tian_loop_gain(a, b, c, d):
    """Return ratio from the two injections of a Tian probe."""
    voltage_gain = -b / (b - 1)
    current_gain = (1 - c) / c
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin_deg(frequency, gain):
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    if np.real(gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency (positive feedback)")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to one")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    ratio = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossing_phase = phase[k - 1] + ratio * (phase[k] - phase[k - 1])
    return float(180 + crossing_phase)


def loop_figures(folder):
    table = read_table(os.path.join(folder, "loop.data"), 9)
    frequency = table[0]
    a, b, c, d = (table[1 + 2 * n] + 1j * table[2 + 2 * n] for n in range(4))
    figures = bias_match(os.path.join(folder, "loop_bias.data"))
    return [("phase_margin_deg", phase_margin_deg(frequency, tian_loop_gain(a, b, c, d)))] + figures


# ----------------------------------------------------------------------------
# Whole-channel figures
# ----------------------------------------------------------------------------

CHANNEL_COLUMNS = ("time", "vdd", "idd", "clk", "rst_n", "done", "hit", "csa_out", "iq", "vth")


def channel_table(path):
    return dict(zip(CHANNEL_COLUMNS, read_table(path, len(CHANNEL_COLUMNS))))


def logic_edges(time, signal, supply, rising=True):
    return crossings(time, signal, 0.5 * np.max(supply), rising)


def first_after(times, moment, what):
    later = times[times > moment]
    if later.size == 0:
        raise MeasureError(f"no {what} after {moment:.3e} s")
    return float(later[0])


def calibration_cycles(data):
    time, vdd = data["time"], data["vdd"]
    release = first_after(logic_edges(time, data["rst_n"], vdd), 0, "rst_n release")
    done = first_after(logic_edges(time, data["done"], vdd), release, "done")
    clock = logic_edges(time, data["clk"], vdd)
    return int(np.count_nonzero((clock > release) & (clock <= done)))


def step_time(data):
    vth = data["vth"]
    level = vth[0] + 0.5 * (np.max(vth) - vth[0])
    return first_after(crossings(data["time"], vth, level), 0, "threshold step")


def startup_us(data, band=1e-3):
    time, out, vdd = data["time"], data["csa_out"], data["vdd"]
    ready = first_after(crossings(time, vdd, 0.9 * np.max(vdd)), 0, "supply at 90%")
    step = step_time(data)
    settled = value_at(time, out, step - 10e-9)
    span = (time >= ready) & (time <= step - 10e-9)
    away = np.nonzero(np.abs(out[span] - settled) > band)[0]
    if away.size == 0:
        return 0.0
    return (time[span][away[-1]] - ready) * 1e6


def hit_counts(data, count_window=2e-6, idle_window=5e-6):
    time, vdd = data["time"], data["vdd"]
    start = find_pulses(time, data["iq"])[-1][0]
    if time[-1] < start + count_window + idle_window:
        raise MeasureError("record ends before the idle window does")
    edges = logic_edges(time, data["hit"], vdd)
    hits = np.count_nonzero((edges >= start) & (edges < start + count_window))
    idle = np.count_nonzero((edges >= start + count_window)
                            & (edges < start + count_window + idle_window))
    return int(hits), int(idle), start + count_window


def mean_power_uw(data, begin, end):
    time = data["time"]
    window = (time >= begin) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no samples in the power window")
    power = data["vdd"][window] * data["idd"][window]
    return float(np.trapezoid(power, time[window]) / (time[window][-1] - time[window][0]) * 1e6)


def channel_figures(folder):
    data = channel_table(os.path.join(folder, "channel.data"))
    hits, idle, idle_start = hit_counts(data)
    return [("hits", hits), ("idle_hits", idle),
            ("cal_cycles", calibration_cycles(data)),
            ("power_uw", mean_power_uw(data, idle_start, idle_start + 5e-6)),
            ("startup_us", startup_us(data))]


# ----------------------------------------------------------------------------
# Calibration figures
# ----------------------------------------------------------------------------

TRIM_COLUMNS = ("trim4", "trim3", "trim2", "trim1", "trim0")


def ramp_toggles(time, vth, hit, supply, begin):
    """VTH levels where hit toggles on the rising and the falling ramp after begin."""
    slope = np.gradient(vth, time)
    level = 0.5 * np.max(supply)
    falls = crossings(time, hit, level, rising=False)
    rises = crossings(time, hit, level, rising=True)
    up = [t for t in falls if t > begin and np.interp(t, time, slope) > 0]
    down = [t for t in rises if t > begin and np.interp(t, time, slope) < 0]
    if not up or not down:
        raise MeasureError("hit did not toggle on both VTH ramps")
    return float(np.interp(up[0], time, vth)), float(np.interp(down[0], time, vth))


def ramp_start(time, vth):
    slope = np.abs(np.gradient(vth, time))
    moving = np.nonzero(slope > 0.1 * np.max(slope))[0]
    if moving.size == 0:
        raise MeasureError("VTH never ramps")
    return float(time[moving[0]]) - 1e-9


def trim_code(data):
    level = 0.5 * np.max(data["vdd"])
    code = 0
    for name in TRIM_COLUMNS:
        code = 2 * code + int(data[name][-1] > level)
    return code


# sar_cal samples comp for its first decision on the falling edge seven and a
# half clock cycles after the edge that releases the amplifier reset.
FIRST_SAMPLE = 7.5 * 100e-9
THRESHOLD_MOVE = 0.5e-3


def first_decision_mv(data, pulses, index):
    """csa_out at the first decision's sample, against the settled baseline
    before the gain pulse."""
    time = data["time"]
    release = first_after(logic_edges(time, data["rst"], data["vdd"], rising=False),
                          time[0], "amplifier reset release")
    end = pulses[index][0]

    # The bench drops VTH before the gain pulse, and the discriminator's toggle
    # kicks csa_out by a few tenths of a millivolt for several tau_f, so the
    # baseline is taken before VTH leaves its trimmed level.
    if "vth" in data:
        later = time > release + FIRST_SAMPLE
        level = value_at(time, data["vth"], release + FIRST_SAMPLE)
        moved = np.nonzero(later & (np.abs(data["vth"] - level) > THRESHOLD_MOVE))[0]
        if moved.size:
            end = min(end, float(time[moved[0]]))

    settled = baseline_before(time, data["csa_out"], end)
    return (value_at(time, data["csa_out"], release + FIRST_SAMPLE) - settled) * 1e3


def calibration_figures(folder):
    columns = ("time", "vdd", "hit", "vth", "done", "csa_out", "iq", "rst") + TRIM_COLUMNS
    data = dict(zip(columns, read_table(os.path.join(folder, "calibration.data"), len(columns))))
    time = data["time"]
    pulses = find_pulses(time, data["iq"])
    index = nearest_pulse(pulses, 1000)
    _, height, _, _ = pulse_response(time, data["csa_out"], pulses, index)
    volts_per_electron = height / pulses[index][2]
    first = first_decision_mv(data, pulses, index)
    done = first_after(logic_edges(time, data["done"], data["vdd"]), 0, "done")
    begin = max(done, pulses[index][1])
    rising, falling = ramp_toggles(time, data["vth"], data["hit"], data["vdd"], begin)
    offset = 0.5 * (rising + falling) / volts_per_electron

    pre = ("time", "vdd", "hit", "vth")
    before = dict(zip(pre, read_table(os.path.join(folder, "calibration_pre.data"), len(pre))))
    begin = ramp_start(before["time"], before["vth"])
    rising, falling = ramp_toggles(before["time"], before["vth"], before["hit"], before["vdd"], begin)
    offset_pre = 0.5 * (rising + falling) / volts_per_electron
    return [("offset_e", offset), ("offset_pre_e", offset_pre), ("trim_code", trim_code(data)),
            ("first_decision_mv", first)]


# ----------------------------------------------------------------------------
# Start-up figures
# ----------------------------------------------------------------------------

STARTUP_COLUMNS = ("time", "vdd", "reference", "vgf", "vcasn", "vcasp", "vbp")
STARTUP_FILES = ("startup_fast.data", "startup_slow.data")


def clock_average(time, value, period=100e-9, step=1e-9):
    """Mean over one clock period, centred, on a uniform grid, so that the
    switching ripple of the clocked reference does not read as an unsettled
    line."""
    grid = np.arange(time[0], time[-1], step)
    samples = int(round(period / step))
    if grid.size < 2 * samples:
        raise MeasureError("record shorter than two clock periods")
    kernel = np.ones(samples) / samples
    smooth = np.convolve(np.interp(grid, time, value), kernel, mode="valid")
    return grid[samples // 2:samples // 2 + smooth.size], smooth


def settle_after(time, value, begin, band, tail=1e-6, quiet=2e-6):
    """Time from begin until the clock-period mean stays within band of its
    final value, the mean of the last microsecond. A line that has been
    within the band for less than quiet at the end of the record is still
    moving, and fails."""
    grid, smooth = clock_average(time, value)
    if grid[-1] - quiet <= begin:
        raise MeasureError("record ends too soon after the supply ramp")
    final = float(np.mean(smooth[grid >= grid[-1] - tail]))
    after = grid >= begin
    away = np.nonzero(np.abs(smooth[after] - final) > band(final))[0]
    if away.size == 0:
        return 0.0
    settled = float(grid[after][away[-1]] + (grid[1] - grid[0]))
    if grid[-1] - settled < quiet:
        raise MeasureError("a bias line is still moving at the end of the record")
    return settled - begin


def ramp_end(time, vdd):
    reached = np.nonzero(vdd >= (1 - 1e-6) * np.max(vdd))[0]
    if reached[0] == 0:
        raise MeasureError("the record starts after the supply ramp")
    return float(time[reached[0]])


def startup_settle(data):
    end = ramp_end(data["time"], data["vdd"])
    bands = {"reference": lambda final: 0.02 * abs(final)}
    settle = {}
    for name in STARTUP_COLUMNS[2:]:
        band = bands.get(name, lambda final: 2e-3)
        settle[name] = settle_after(data["time"], data[name], end, band)
    return settle


def startup_figures(folder):
    figures, worst = [], 0.0
    for file_name in STARTUP_FILES:
        table = read_table(os.path.join(folder, file_name), len(STARTUP_COLUMNS))
        settle = startup_settle(dict(zip(STARTUP_COLUMNS, table)))
        ramp = file_name.split("_")[1].split(".")[0]
        figures += [(f"settle_{ramp}_{name}_us", value * 1e6) for name, value in settle.items()]
        worst = max(worst, max(settle.values()))
    return [("settle_us", worst * 1e6)] + figures


# ----------------------------------------------------------------------------
# Saturation margins
# ----------------------------------------------------------------------------

MARGIN_DEVICES = ("m1", "m2", "m3", "m4", "generator")


def saturation_margins(time, out, current, pairs):
    """|vds| - |vdsat| of each device before the pulse and at its peak.

    The generator sets a bias line and sees no pulse, so only its worst
    margin over the record counts."""
    pulses = find_pulses(time, current)
    if len(pulses) != 1:
        raise MeasureError(f"{len(pulses)} charge pulses, 1 expected")
    base_time = pulses[0][0] - 5e-9
    base_index = int(np.searchsorted(time, base_time))
    after = np.nonzero(time >= pulses[0][0])[0]
    peak_index = int(after[np.argmax(out[after])])
    if out[peak_index] - out[base_index] < 0.1:
        raise MeasureError("csa_out rises less than 0.1 V at the pulse")
    figures = []
    for name, (vds, vdsat) in zip(MARGIN_DEVICES, pairs):
        margin = np.abs(vds) - np.abs(vdsat)
        if name == "generator":
            figures.append(("margin_generator_v", float(np.min(margin))))
        else:
            figures.append((f"margin_{name}_base_v", float(margin[base_index])))
            figures.append((f"margin_{name}_peak_v", float(margin[peak_index])))
    return figures


def margin_figures(folder):
    table = read_table(os.path.join(folder, "margins.data"), 3 + 2 * len(MARGIN_DEVICES))
    time, out, current = table[0], table[1], table[2]
    pairs = [(table[3 + 2 * n], table[4 + 2 * n]) for n in range(len(MARGIN_DEVICES))]
    figures = saturation_margins(time, out, current, pairs)
    peak_m3 = dict(figures)["margin_m3_peak_v"]
    peak_m4 = dict(figures)["margin_m4_peak_v"]
    return figures + [("margin_load_peak_v", min(peak_m3, peak_m4))]


# ----------------------------------------------------------------------------
# Convergence figures
# ----------------------------------------------------------------------------

def deviation_pct(value, reference):
    if reference == 0:
        raise MeasureError("reference value is zero")
    return (value - reference) / reference * 100


def worst(values):
    """The value of largest magnitude, with its sign."""
    if len(values) == 0:
        raise MeasureError("nothing to compare")
    return float(values[int(np.argmax(np.abs(values)))])


def return_and_decays(path):
    time, out, current = read_table(path, 3)
    pulses = find_pulses(time, current)
    decays = small_pulse_decays(time, out, pulses)
    if not decays:
        raise MeasureError(f"{path}: no small pulse for tau_f")
    return return_us(time, out, pulses), decays


def convergence_figures(folder):
    """Return and tau_f at the bench setting against the reference run."""
    bench_return, bench_decays = return_and_decays(
        os.path.join(folder, "convergence_bench.data"))
    reference_return, reference_decays = return_and_decays(
        os.path.join(folder, "convergence_reference.data"))
    if len(bench_decays) != len(reference_decays):
        raise MeasureError(f"{len(bench_decays)} small pulses at the bench setting, "
                           f"{len(reference_decays)} in the reference")
    return_pct = deviation_pct(bench_return, reference_return)
    tau_pct = worst([deviation_pct(bench, reference)
                     for bench, reference in zip(bench_decays, reference_decays)])
    return [("convergence_pct", worst([return_pct, tau_pct])),
            ("convergence_return_pct", return_pct),
            ("convergence_tau_pct", tau_pct),
            ("return_us", bench_return),
            ("reference_return_us", reference_return)] + [
        ("tau_f_ns", value) for value in bench_decays] + [
        ("reference_tau_f_ns", value) for value in reference_decays]


# ----------------------------------------------------------------------------
# Pulse train figures
# ----------------------------------------------------------------------------

TRAIN_LENGTH = 20
TRAIN_CHARGES = [300] + [2800] * TRAIN_LENGTH + [10000] + [300]


def check_train(pulses, tolerance=0.1):
    if len(pulses) != len(TRAIN_CHARGES):
        raise MeasureError(f"{len(pulses)} charge pulses, {len(TRAIN_CHARGES)} expected")
    for pulse, electrons in zip(pulses, TRAIN_CHARGES):
        if abs(pulse[2] - electrons) > tolerance * electrons:
            raise MeasureError(f"pulse at {pulse[0]:.3e} s carries {pulse[2]:.0f} e, "
                               f"{electrons} expected")


def hits_per_pulse(time, hit, supply, pulses, indices):
    """Rising edges of hit from each pulse's start to the next pulse."""
    edges = logic_edges(time, hit, supply)
    return [int(np.count_nonzero((edges >= pulses[index][0])
                                 & (edges < window_end(pulses, index, time))))
            for index in indices]


def train_figures(folder):
    time, out, current, hit, supply = read_table(os.path.join(folder, "pulse_train.data"), 5)
    pulses = find_pulses(time, current)
    check_train(pulses)
    first, last = 0, len(pulses) - 1
    hits = hits_per_pulse(time, hit, supply, pulses, range(first + 1, last))

    before = baseline_before(time, out, pulses[first][0])
    after = baseline_before(time, out, pulses[last][0])
    tau_before = decay_ns(time, out, pulses, first)
    tau_after = decay_ns(time, out, pulses, last)
    return [("train_hits", count) for count in hits] + [
        ("train_baseline_mv", (after - before) * 1e3),
        ("train_tau_pct", deviation_pct(tau_after, tau_before)),
        ("tau_f_before_ns", tau_before),
        ("tau_f_after_ns", tau_after)]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

BENCHES = {
    "pulse": pulse_figures,
    "pulse_mismatch": mismatch_pulse_figures,
    "noise": noise_figures,
    "noise_terms": noise_term_figures,
    "loop": loop_figures,
    "channel": channel_figures,
    "calibration": calibration_figures,
    "startup": startup_figures,
    "margins": margin_figures,
    "convergence": convergence_figures,
    "pulse_train": train_figures,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](run_folder())
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
