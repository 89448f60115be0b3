# ============================================================================
# bench.py                  model bench: block runs, model, transistor gain
# ============================================================================

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks
import measure
import pixel_model as model

COPY = "xcopy"
FIXTURE_INCLUDES = ["circuits/pixel.spice", "benches/global_reference.spice", "benches/pulse_fixture.spice"]
COPY_INCLUDES = ["benches/resistor_copy.spice"]
SMALL_SIGNAL_INCLUDES = COPY_INCLUDES + ["benches/global_reference.spice"]
MIRRORS = ("mf_replica", "load_replica", "feed_mirror", "core_mirror", "core_copy")
C_DET = 100e-15
LEAKAGE = 100e-12


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def probes(path, devices, quantities=("gm", "id")):
    return [[blocks.probe_name(path, device, quantity) for quantity in quantities] for device in devices]


def ratio(values, path, device):
    gm = values[blocks.probe_name(path, device, "gm").lower()]
    current = values[blocks.probe_name(path, device, "id").lower()]
    return abs(gm / current)


def reference_devices():
    """Repeated devices of the bench's global baseline reference."""
    text = (blocks.ROOT / "benches" / "global_reference.spice").read_text()
    return [line for line in text.splitlines() if line.upper().startswith("XR")]


def fixture_parameter(name):
    """A parameter of the pulse benches' fixture, so that the model decks share its value."""
    for line in (blocks.ROOT / "benches" / "pulse_fixture.spice").read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == ".param" and words[1] == name and words[2] == "=":
            return blocks.spice_number(words[3])
    raise blocks.BlockError(f"the pulse fixture has no parameter {name}")


def check_coupling(step, gate, coupling, span=10e-3, tolerance=0.15):
    """The held gate's first rise against the AC run's coupling, which must agree."""
    secant = (np.interp(span, step, gate) - np.interp(0.0, step, gate)) / span
    if abs(secant / coupling - 1) > tolerance:
        raise blocks.BlockError(f"Mf's held gate rises by {secant:.3f} of the step, "
                                f"the AC run gives {coupling:.3f}")


def feedback_terms(role, values, sigma, thermal_voltage):
    """Sigma of ln of Mf's current, by source.

    Mf's gate goes as its threshold against the mean of its replicas, its
    source as IN against the input replica's inr, and its current with the
    reference current that the replicas carry. That current is the PTAT
    core's, UT ln 8 f Cref, copied through two mirrors.
    """
    bias = f"{COPY}.xbias"
    csa = f"{COPY}.xcsa"
    mf, m1 = role["mf"][0], role["m1"][0]
    gate = ratio(values, csa, mf)
    load_ratio = ratio(values, bias, role["load_replica"][0])
    core_ratio = ratio(values, bias, role["core_mirror"][0])
    ln_8 = np.log(len(role["core_array"]))
    pair = lambda one, many: np.hypot(sigma(one[0], len(one)), sigma(many[0], len(many)))
    return {
        "mf_against_replicas": pair(role["mf"], role["mf_replica"]) * gate,
        "in_against_inr": pair(role["m1"], role["m1_replica"]) / thermal_voltage,
        "load_against_replica": pair(role["load"], role["load_replica"]) * load_ratio
                                / ratio(values, csa, m1) / thermal_voltage,
        "replica_feed": pair(role["feed_mirror"], role["core_mirror"])
                        * ratio(values, bias, role["feed_mirror"][0]),
        "core_mirror": pair(role["core_copy"], role["core_mirror"]) * core_ratio / ln_8,
        "core_array": pair(role["core_diode"], role["core_array"]) / (thermal_voltage * ln_8),
    }


def run_blocks(folder, header, netlist, temperature):
    cells = blocks.read_cells(Path(netlist).read_text())
    role = blocks.roles(cells)
    csa, disc, bias, dac = f"{COPY}.xcsa", "xdisc", f"{COPY}.xbias", "xdac"

    gain_deck = blocks.compose("gain.sp", folder, header, netlist, FIXTURE_INCLUDES)
    transient = blocks.start(gain_deck)

    small = blocks.compose("small_signal.sp", folder, header, netlist, SMALL_SIGNAL_INCLUDES,
                           parameters={"vth_step": fixture_parameter("vth_step")},
                           probes=probes(csa, role["m1"] + role["mf"] + role["load"][:1])
                           + probes(bias, [role[name][0] for name in MIRRORS]))
    blocks.run(small)
    operating = blocks.read_printed(folder / "op.txt")

    frequency, (v_in, v_out, v_gate) = blocks.read_complex(folder / "transfer.data", 3)
    fit = blocks.fit_amplifier(frequency, v_in, v_out, v_gate)

    feedback = blocks.compose("feedback.sp", folder, header, netlist, parameters={
        "vin": operating["v(in)"], "vout": operating["v(out)"], "vgf": operating["v(vgf)"],
        "vcasn": operating[f"v({COPY}.vcasn)"], "vcasp": operating[f"v({COPY}.vcasp)"],
        "vbp": operating[f"v({COPY}.vbp)"]})
    discriminator = blocks.compose("discriminator.sp", folder, header, netlist, COPY_INCLUDES,
                                   parameters={"vbase": operating["v(out)"]},
                                   probes=probes(disc, role["pair_inp"][:1] + role["disc_load"][:1])
                                   + probes(dac, role["dac_unit"][1:]))
    # One deck at a time beside the gain deck, so that the bench never runs
    # more than two ngspice processes
    blocks.run(feedback)
    blocks.run(discriminator)
    values = blocks.read_printed(folder / "probes.txt")

    step, current = blocks.read_columns(folder / "feedback_static.data", 2)
    step, current = step[step >= 0], current[step >= 0]
    held = blocks.held_sweep(*blocks.read_columns(folder / "feedback_held.data", 4))
    held_step, gate, held_current, capacitance = held
    check_coupling(held_step, gate, fit["coupling"])
    mf = role["mf"][0]
    amplifier = model.Amplifier(
        c_in=fit["c_node"] - C_DET, c_f=fit["c_f"], g_f=fit["g_f"], a0=fit["a0"], gbw=fit["gbw"],
        coupling=fit["coupling"],
        mf_slope=1 / ratio(values, csa, mf), step=step, current=current,
        gate=np.interp(step, held_step, gate), capacitance=np.interp(step, held_step, capacitance),
        leakage=LEAKAGE, c_det=C_DET,
        thermal_voltage=model.BOLTZMANN * (temperature + 273.15) / model.ELECTRON)

    names = {"input": [f"{csa}.{d.name}" for d in role["m1"]],
             "feedback": [f"{csa}.{d.name}" for d in role["mf"]],
             "load": [f"{csa}.{d.name}" for d in role["load"]],
             "reset": [f"{csa}.{d.name}" for d in cells["csa"] if d.gate in ("rst", "rst_n")]}
    sums = blocks.noise_terms(blocks.read_noise_devices(folder / "noise_terms.txt"), names)
    # The sensor diode's own noise is the leakage's shot noise, which the
    # model writes as 2 q I, so the diode's term is left out.
    # The bias term takes the spectrum of the load bias line, which its
    # filter holds below the loop's bandwidth.
    # ngspice writes the spectrum in V per root hertz.
    bias_frequency, bias_density = blocks.read_columns(folder / "bias_noise.data", 2)
    shapes = {"bias": [bias_frequency.tolist(), (bias_density ** 2).tolist()]}
    terms = [model.NoiseTerm(name, blocks.TERM_KINDS[name], white, flicker, shapes.get(name))
             for name, (white, flicker) in sums.items() if name != "sensor"]
    noise_total = blocks.read_printed(folder / "noise_terms.txt")["onoise_total"]
    noise_points = blocks.read_noise_points(folder / "points.txt")

    trips = blocks.read_trips(folder / "trips.txt")
    ac_frequency, (stage,) = blocks.read_complex(folder / "disc_ac.data", 1)
    discriminator_model = model.Discriminator(
        trips=trips[:32], trip_half=float(trips[32]),
        bandwidth=blocks.bandwidth(ac_frequency, stage))

    slopes = blocks.kit_slopes(header)
    sigma = lambda device, count=1: blocks.threshold_sigma(slopes, device, count)
    m1, load, pair = role["m1"][0], role["load"][0], role["pair_inp"][0]
    disc_load, replica, unit = role["disc_load"][0], role["mf_replica"][0], role["dac_unit"][1]
    per_side = len(role["pair_inp"])
    load_side = len(role["disc_load"]) // 2
    m1_ratio, pair_ratio = ratio(values, csa, m1), ratio(values, disc, pair)
    unit_length = sum(d.length for d in role["dac_unit"])
    unit_device = blocks.Device(unit.name, "", "", "", "", unit.model, unit.width, unit_length)
    mismatch = model.Mismatch(
        offset_terms={
            "input": sigma(m1, len(role["m1"])),
            "reference": sigma(m1, len(role["m1"]) * len(reference_devices())),
            "load": sigma(load, len(role["load"])) * ratio(values, csa, load) / m1_ratio,
            "pair": sigma(pair, per_side) * np.sqrt(2),
            "pair_load": sigma(disc_load, load_side) * np.sqrt(2) * ratio(values, disc, disc_load) / pair_ratio,
        },
        feedback_terms=feedback_terms(role, values, sigma, amplifier.thermal_voltage),
        unit_sigma=float(sigma(unit_device) * ratio(values, dac, unit)))

    pixel = model.Pixel(os.environ["SIGNOFF_CORNER"], temperature, amplifier, terms,
                        discriminator_model, mismatch, noise_points)

    blocks.finish(transient[0], transient[1], gain_deck)
    return pixel, dict(noise_total=noise_total, held_step=held_step, held_current=held_current,
                       fit=fit, operating=operating, values=values)


# ----------------------------------------------------------------------------
# Transistor figures
# ----------------------------------------------------------------------------

def transistor_figures(folder):
    time, out, current = measure.read_table(str(folder / "gain.data"), 3)
    pulses = measure.find_pulses(time, current)
    return (measure.gain_mv_per_ke(time, out, pulses),
            measure.return_us(time, out, pulses))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def save(pixel, path):
    amp = pixel.amplifier
    record = {
        "corner": pixel.corner, "temperature": pixel.temperature,
        "amplifier": {key: (value.tolist() if isinstance(value, np.ndarray) else value)
                      for key, value in vars(amp).items()},
        "noise": [vars(term) for term in pixel.noise],
        "discriminator": {"trips": pixel.discriminator.trips.tolist(),
                          "trip_half": pixel.discriminator.trip_half,
                          "bandwidth": pixel.discriminator.bandwidth},
        "mismatch": vars(pixel.mismatch),
        "noise_points": pixel.noise_points,
    }
    Path(path).write_text(json.dumps(record, indent=1))


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise SystemExit(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        pixel, extra = run_blocks(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                  float(os.environ["SIGNOFF_TEMP"]))
        transistor_gain, transistor_return = transistor_figures(folder)
    except (blocks.BlockError, measure.MeasureError, ValueError) as error:
        raise SystemExit(f"model bench: {error}")
    except KeyError as error:
        raise SystemExit(f"model bench: {error} was not printed by its deck")
    save(pixel, folder / "model.json")

    amp = pixel.amplifier
    gain = model.gain_mv_per_ke(amp)
    noise = model.noise_electrons(amp, pixel.noise, C_DET, LEAKAGE)
    print(f"gain_error_pct = {100 * (gain / transistor_gain - 1):.3f}")
    print(f"model_gain_mv_per_ke = {gain:.4f}")
    print(f"transistor_gain_mv_per_ke = {transistor_gain:.4f}")
    print(f"model_return_us = {model.return_us(amp):.4f}")
    print(f"transistor_return_us = {transistor_return:.4f}")
    print(f"model_noise_e = {noise['total']:.2f}")
    print(f"transistor_noise_e = {extra['noise_total'] / (transistor_gain * 1e-6):.2f}")
    for name, value in sorted(noise.items()):
        if name != "total":
            print(f"model_noise_{name}_e = {value:.2f}")
    errors = [model.noise_volts(amp, pixel.noise, c_det, leak) / volts - 1
              for c_det, leak, volts in pixel.noise_points]
    print(f"noise_points_worst_error_pct = {100 * max(errors, key=abs):.2f}")
    # Mf's gate law against its current with the gate held
    step = 0.2
    law = amp.feedback_current(step, np.interp(step, amp.step, amp.gate))
    held = np.interp(step, extra["held_step"], extra["held_current"])
    print(f"gate_law_error_pct = {100 * (law / held - 1):.2f}")
    print(f"gate_coupling = {amp.coupling:.4f}")
    print(f"gate_opening_mv = {amp.opening() * 1e3:.3f}")
    print(f"held_capacitance_ff = {np.interp(step, amp.step, amp.capacitance) * 1e15:.3f}")
    print(f"feedback_capacitance_ff = {amp.c_f * 1e15:.3f}")
    print(f"input_capacitance_ff = {amp.c_in * 1e15:.3f}")
    print(f"open_loop_gain = {amp.a0:.1f}")
    print(f"gain_bandwidth_mhz = {amp.gbw * 1e-6:.2f}")
    lsb = float(np.mean(np.diff(pixel.discriminator.trips)))
    print(f"lsb_mv = {abs(lsb) * 1e3:.4f}")
    print(f"discriminator_bandwidth_mhz = {pixel.discriminator.bandwidth * 1e-6:.3f}")


if __name__ == "__main__":
    main()
