# ============================================================================
# blocks.py                 block simulations that feed the pixel model
# ============================================================================

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

DECKS = ROOT / "model" / "decks"
NGSPICE_MINUTES = 20


RETURN_BAND = 1e5


class BlockError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Cells of the netlist
# ----------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float


DEVICE_LINE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)(.*)$", re.I)


def size_of(text, key):
    match = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", text, re.I)
    if not match:
        raise BlockError(f"device without {key}: {text.strip()}")
    return float(match.group(1))


def read_cells(text):
    """Transistors of each subcircuit, by cell name."""
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            match = DEVICE_LINE.match(line.strip())
            if match:
                name, drain, gate, source, body, model, rest = match.groups()
                cells[current].append(Device(name.lower(), drain.lower(), gate.lower(), source.lower(),
                                             body.lower(), model.lower(), size_of(rest, "w"), size_of(rest, "l")))
    return cells


def pick(devices, what, test):
    chosen = [device for device in devices if test(device)]
    if not chosen:
        raise BlockError(f"no {what} in the netlist")
    return chosen


def roles(cells):
    """The devices that the model names, found by their terminals."""
    for cell in ("csa", "disc", "repbias_core", "trimdac"):
        if cell not in cells:
            raise BlockError(f"cell {cell} missing from the netlist")
    csa, disc, bias = cells["csa"], cells["disc"], cells["repbias_core"]
    nfet = lambda device: "nfet" in device.model
    return {
        "m1":         pick(csa, "input device", lambda d: nfet(d) and d.gate == "in"),
        "mf":         pick(csa, "feedback device", lambda d: nfet(d) and d.gate == "vgm"
                           and {d.drain, d.source} == {"in", "out"}),
        "load":       pick(csa, "load source", lambda d: d.gate == "vbp"),
        "pair_inp":   pick(disc, "input pair device on inp", lambda d: d.gate == "inp"),
        "pair_inn":   pick(disc, "input pair device on inn", lambda d: d.gate == "inn"),
        "disc_load":  pick(disc, "first-stage load", lambda d: nfet(d) and d.gate in ("trim_p", "trim_n")
                           and d.drain in ("trim_p", "trim_n")),
        "mf_replica": pick(bias, "Mf replica", lambda d: nfet(d) and d.gate == "vgf" and d.drain == "vgf"),
        "m1_replica": pick(bias, "input replica", lambda d: nfet(d) and d.gate == "inr"),
        "load_replica": pick(bias, "load replica", lambda d: d.gate == "vbp"),
        "feed_mirror": pick(bias, "replica feed", lambda d: d.gate == "vp" and d.drain == "vgf"),
        "core_mirror": pick(bias, "core mirror diode", lambda d: d.gate == "vp" and d.drain == "vp"),
        "core_copy": pick(bias, "core mirror copy", lambda d: d.gate == "vp" and d.drain == "ng"),
        "core_diode": pick(bias, "core diode", lambda d: nfet(d) and d.gate == "ng" and d.drain == "ng"),
        "core_array": pick(bias, "core array", lambda d: nfet(d) and d.gate == "ng" and d.source == "sc"),
        "dac_unit":   pick(cells["trimdac"], "DAC unit", lambda d: d.gate == "vbt")[:2],
    }


def probe_name(path, device, quantity):
    return f"@m.{path}.{device.name}.m{device.model}[{quantity}]"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def compose(deck, folder, header, netlist, includes=(), parameters=None, probes=()):
    """Writes a run deck: the deck's title, the corner, the cells, then the deck."""
    lines = (DECKS / deck).read_text().splitlines()
    body = "\n".join(lines[1:])
    printed = "\n".join(f"print {' '.join(group)} >> probes.txt" for group in probes)
    body = re.sub(r"^PROBES$", lambda match: printed, body, flags=re.M)
    front = [lines[0], f".include {header}", f".include {netlist}"]
    front += [f".include {ROOT / path}" for path in includes]
    front += [f".param {name} = {value:.9g}" for name, value in (parameters or {}).items()]
    path = Path(folder) / deck
    path.write_text("\n".join(front) + "\n" + body + "\n")
    return path


def start(path):
    log = open(path.with_suffix(".log"), "w")
    return subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=log,
                            stderr=subprocess.STDOUT), log


def finish(process, log, path):
    try:
        code = process.wait(timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        raise BlockError(f"{path.name} ran out of time")
    finally:
        log.close()
    text = path.with_suffix(".log").read_text(errors="replace")
    if code != 0 or re.search(r"^\s*Error", text, re.M | re.I) or "simulation(s) aborted" in text:
        raise BlockError(f"{path.name} failed, see {path.with_suffix('.log')}")


def run(path):
    process, log = start(path)
    finish(process, log, path)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def lines_of(path):
    """The lines of a file that a deck wrote, which must be there."""
    path = Path(path)
    if not path.exists():
        raise BlockError(f"{path.name} missing")
    return path.read_text().splitlines()


def read_printed(path):
    """Values that ngspice's print wrote as 'name = value'."""
    values = {}
    for line in lines_of(path):
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise BlockError(f"{Path(path).name} holds no values")
    return values


def read_columns(path, count):
    """A wrdata table with its header line, as columns."""
    try:
        return measure.read_table(str(path), count)
    except measure.MeasureError as error:
        raise BlockError(str(error))


def read_complex(path, count):
    """A wrdata table of complex vectors: frequency, then real and imaginary of each."""
    columns = read_columns(path, 1 + 2 * count)
    frequency = columns[0]
    return frequency, [columns[1 + 2 * i] + 1j * columns[2 + 2 * i] for i in range(count)]


# ----------------------------------------------------------------------------
# Amplifier from its AC response
# ----------------------------------------------------------------------------

def fit_amplifier(frequency, v_in, v_out, v_gate, top=1e8):
    """Input node, feedback network, open loop and Mf's gate coupling from one AC run.

    A unit current drives the input, so at each frequency
    1 = s Ct v_in + (g_f + s C_f)(v_in - v_out), which is linear in Ct, g_f
    and C_f and is solved by least squares below the second pole.
    """
    inside = frequency <= top
    s = 2j * np.pi * frequency[inside]
    vi, vo = v_in[inside], v_out[inside]
    columns = np.stack([s * vi, vi - vo, s * (vi - vo)], axis=1)
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([np.ones(inside.sum()), np.zeros(inside.sum())])
    (c_node, g_f, c_f), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not (c_node > 0 and g_f > 0 and c_f > 0):
        raise BlockError(f"AC fit gives Ct {c_node:.3g}, g_f {g_f:.3g}, C_f {c_f:.3g}")

    gain = -v_out / v_in
    a0 = float(np.abs(gain[0]))
    band = (frequency >= 1e6) & (frequency <= 2e7)
    if not band.any():
        raise BlockError("AC run does not reach 1 to 20 MHz")
    gbw = float(np.median(np.abs(gain[band]) * frequency[band]))

    # The model holds the coupling through the whole return, at most
    # 1.5 us, so it must not fade between 100 kHz and the band. The
    # isolator lets it go over about 0.1 ms at ff, near 1.5 kHz.
    ratio = np.abs(v_gate / v_out)
    coupling = float(np.median(ratio[band]))
    below = (frequency >= RETURN_BAND) & (frequency < frequency[band][0])
    faded = np.nonzero(below & (ratio < coupling / np.sqrt(2)))[0]
    if len(faded):
        raise BlockError(f"Mf's gate coupling fades below {frequency[faded[-1]]:.3g} Hz, "
                         "so its gate is not held")
    return dict(c_node=float(c_node), g_f=float(g_f), c_f=float(c_f), a0=a0, gbw=gbw, coupling=coupling)


def held_sweep(time, step, gate, current, drift=1e-3):
    """Mf's held gate, its current and the feedback capacitance along the output step.

    The output ramps up and down at constant rates, so at each step the
    current into the input is Mf's plus or minus the feedback network's
    capacitance times the rate. The gate must come back to within drift of
    where it started, or it was not held.
    """
    rising = np.nonzero(step > 0)[0]
    if len(rising) == 0:
        raise BlockError("the held sweep has no output ramp")
    start, top = rising[0] - 1, int(np.argmax(step))
    back = np.nonzero((np.arange(len(step)) > top) & (step <= 0))[0]
    if start < 0 or top <= start + 1:
        raise BlockError("the held sweep does not start at the baseline")
    if len(back) == 0 or top + 1 >= back[0]:
        raise BlockError("the held sweep does not come back to the baseline")
    moved = gate[-1] - gate[start]
    if abs(moved) > drift:
        raise BlockError(f"Mf's held gate moved {moved * 1e3:.2f} mV over the held sweep")

    up = slice(start, top + 1)
    down = slice(back[0], top - 1, -1)
    if np.any(np.diff(step[up]) <= 0) or np.any(np.diff(step[down]) <= 0):
        raise BlockError("the held sweep's ramps are not monotonic")
    rate_up = (step[top] - step[start]) / (time[top] - time[start])
    rate_down = (step[top] - step[back[0]]) / (time[back[0]] - time[top])
    ramp = step[up]
    rising_current = current[up]
    falling_current = np.interp(ramp, step[down], current[down])
    capacitance = (rising_current - falling_current) / (rate_up + rate_down)
    mean = (rate_down * rising_current + rate_up * falling_current) / (rate_up + rate_down)

    # The corners of the ramps carry no rate, so the end points take their
    # neighbours' values
    for values in (capacitance, mean):
        values[0], values[-1] = values[1], values[-2]
    if np.any(capacitance <= 0):
        raise BlockError(f"the held sweep gives a feedback capacitance of {capacitance.min():.3g} F")
    return ramp, gate[up], mean, capacitance


# ----------------------------------------------------------------------------
# Noise terms
# ----------------------------------------------------------------------------

NOISE_LINE = re.compile(r"^onoise_total([._])(\S+?)\s*=\s*([-+0-9.eE]+)\s*$")


def read_noise_devices(path):
    """Integrated output noise of each device: total and flicker part (V rms)."""
    entries = {}
    for line in lines_of(path):
        match = NOISE_LINE.match(line.strip())
        if match:
            entries[match.group(2).lower()] = (match.group(1), float(match.group(3)))
    devices = {}
    for name, (separator, value) in entries.items():
        flicker = entries.get(name + separator + "1overf")
        if flicker is not None:
            devices[name] = (value, flicker[1])
    if not devices:
        raise BlockError(f"{Path(path).name} holds no device noise")
    return devices


def term_of(name, names):
    """The model's term for a device of the noise run, from its instance path."""
    for term, members in names.items():
        if any(f".{member}." in f".{name}." for member in members):
            return term
    if ".xbias." in name or name.startswith("r.xcopy.xrsc"):
        return "bias"
    if name.startswith("rline") or any(f".{block}." in name for block in ("xdisc", "xdac", "xload", "xref")):
        return "discriminator"
    if "dleak" in name:
        return "sensor"
    if ".xcsa." in name:
        return "cascode"
    raise BlockError(f"noise device {name} belongs to no term")


TERM_KINDS = {"input": "series", "cascode": "output", "load": "series", "bias": "series",
              "feedback": "parallel", "reset": "parallel", "sensor": "parallel",
              "discriminator": "output"}


def noise_terms(devices, names):
    """Devices summed into the model's terms, white and flicker apart (V^2)."""
    sums = {}
    for name, (total, flicker) in devices.items():
        term = term_of(name, names)
        white, pink = sums.get(term, (0.0, 0.0))
        sums[term] = (white + total ** 2 - flicker ** 2, pink + flicker ** 2)
    return sums


# ----------------------------------------------------------------------------
# Discriminator
# ----------------------------------------------------------------------------

def read_trips(path, codes=33, span=45e-3):
    """Trip of VTH against csa_out at each run of the discriminator deck (V)."""
    path = Path(path)
    pairs = re.findall(r"^code\s*=\s*(\S+)\s*\ntrip\s*=\s*(\S+)\s*$", "\n".join(lines_of(path)), re.M)
    try:
        values = [(int(float(code)), float(trip)) for code, trip in pairs]
    except ValueError:
        raise BlockError(f"{path.name} holds a value that is not a number")
    if [code for code, _ in values] != list(range(codes)):
        raise BlockError(f"{path.name} holds codes {[code for code, _ in values]}, 0 to {codes - 1} expected")
    trips = np.array([trip for _, trip in values])
    if not np.all(np.abs(trips) < span):
        raise BlockError(f"{path.name}: a trip lies outside the sweep")
    return trips


def bandwidth(frequency, response):
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0]
    if len(below) == 0:
        raise BlockError("first stage shows no corner in the AC run")
    return float(frequency[below[0]])


# ----------------------------------------------------------------------------
# Mismatch of the kit
# ----------------------------------------------------------------------------

def kit_slopes(header):
    """Threshold mismatch slopes (V um) of the kit's devices, from its global models."""
    for line in Path(header).read_text().splitlines():
        if line.lower().startswith(".include") and line.strip().endswith("models_global.spice"):
            text = Path(line.split(None, 1)[1].strip()).read_text()
            slopes = {name.lower(): float(value) for name, value in
                      re.findall(r"sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([0-9.eE+-]+)", text)}
            if slopes:
                return slopes
    raise BlockError("the header names no global model file with mismatch slopes")


def threshold_sigma(slopes, device, count=1):
    """Pelgrom sigma of the threshold of count devices in parallel (V)."""
    model = device.model
    if model not in slopes:
        raise BlockError(f"no mismatch slope for {model}")
    return slopes[model] / np.sqrt(device.width * device.length * count)


# ----------------------------------------------------------------------------
# Noise at other sensors
# ----------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text.strip().lower())
    if not match:
        raise BlockError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_noise_points(path, count=5):
    """Detector capacitance, leakage and integrated output noise of each extra run."""
    path = Path(path)
    found = re.findall(r"^point cdet (\S+) ileak (\S+)\s*\nonoise_total\s*=\s*(\S+)\s*$",
                       "\n".join(lines_of(path)), re.M)
    if len(found) != count:
        raise BlockError(f"{path.name} holds {len(found)} noise points, {count} expected")
    return [(spice_number(cdet), spice_number(leak), spice_number(value)) for cdet, leak, value in found]
