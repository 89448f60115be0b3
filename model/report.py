# ============================================================================
# report.py                 model predictions and plots from a model run
# ============================================================================

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pixel_model as model

CORNERS = ("tt_1v80_27C", "ss_1v71_m20C", "ff_1v89_70C")
C_DET = np.linspace(50e-15, 300e-15, 11)
LEAKAGE = np.linspace(0, 1e-9, 11)
PIXELS = 1000
SEED = 1


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def load(path):
    """One corner's model, as the model bench saved it."""
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"{path}: missing, run the model bench first")
    record = json.loads(path.read_text())
    amp = dict(record["amplifier"])
    for name in ("step", "current", "gate", "capacitance"):
        amp[name] = np.array(amp[name])
    disc = dict(record["discriminator"])
    disc["trips"] = np.array(disc["trips"])
    return model.Pixel(record["corner"], record["temperature"], model.Amplifier(**amp),
                       [model.NoiseTerm(**term) for term in record["noise"]],
                       model.Discriminator(**disc), model.Mismatch(**record["mismatch"]),
                       [tuple(point) for point in record["noise_points"]])


def transistor_values(path):
    """Figures of a pixel run by row and corner, or nothing if that run is absent."""
    path = Path(path)
    if not path.exists():
        return None
    values, samples = {}, {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            corner = row["where"].split()[0].split("/")[0]
            values.setdefault((row["row"], corner), []).append(float(row["value"]))
            samples.setdefault((row["row"], corner), {}).setdefault(row["where"], []).append(float(row["value"]))
    values["samples"] = samples
    return values


def ln_sigma(samples):
    """Sigma over the samples of each sample's mean ln tau_f."""
    means = [np.mean(np.log(values)) for values in samples.values()]
    return float(np.std(means, ddof=1)) if len(means) > 1 else None


# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------

def predictions(pixel):
    amp = pixel.amplifier
    gain = model.gain_mv_per_ke(amp)
    noise = model.noise_electrons(amp, pixel.noise, amp.c_det, amp.leakage)
    noise_v = model.decision_noise_volts(amp, pixel.noise, pixel.discriminator.bandwidth)
    before, after, codes, sigma = model.dispersion(pixel, noise_v, PIXELS, SEED)
    _, quiet_after, _, _ = model.dispersion(pixel, 0.0, PIXELS, SEED)
    per_e = gain * 1e-6
    tau, back = model.feedback_spread(amp, pixel.mismatch.ln_feedback, PIXELS, SEED)
    rate, slope, sigma_slope = model.double_count_rate(amp, pixel.noise, pixel.discriminator.bandwidth)
    return {
        "gain_mv_per_ke": gain,
        "noise_e": noise["total"],
        "decision_noise_e": noise_v / per_e,
        "noise_terms_e": {name: value for name, value in noise.items() if name != "total"},
        "offset_sigma_before_e": sigma / per_e,
        "offset_before_e": before / per_e,
        "offset_after_e": after / per_e,
        "offset_after_noiseless_e": quiet_after / per_e,
        "codes": codes,
        "within_80_pct": 100 * np.mean(np.abs(after / per_e) <= 80),
        "within_40_pct": 100 * np.mean(np.abs(after / per_e) <= 40),
        "lsb_mv": abs(np.mean(np.diff(pixel.discriminator.trips))) * 1e3,
        "ln_tau_sigma": pixel.mismatch.ln_feedback,
        "tau_f_ns": tau,
        "return_us": back,
        "tau_within_pct": 100 * np.mean((tau >= 100) & (tau <= 300)),
        "return_within_pct": 100 * np.mean(back <= 1.5),
        "double_counts_per_hit": rate,
        "falling_slope_v_per_us": slope * 1e-6,
    }


def sweeps(pixel):
    amp = pixel.amplifier
    by_capacitance = [model.noise_electrons(amp, pixel.noise, c, amp.leakage)["total"] for c in C_DET]
    by_leakage = [model.noise_electrons(amp, pixel.noise, amp.c_det, i)["total"] for i in LEAKAGE]
    return np.array(by_capacitance), np.array(by_leakage)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def sensor_lines(pixel, by_capacitance, by_leakage):
    amp = pixel.amplifier
    lines = [f"  noise_at_300ff_e          = {by_capacitance[-1]:.1f}",
             f"  noise_at_1na_e            = {by_leakage[-1]:.1f}"]
    above = np.nonzero(by_capacitance > 200)[0]
    if len(above):
        reach = np.interp(200, by_capacitance, C_DET) * 1e15
        lines.append(f"  noise_reaches_200e_at_ff  = {reach:.0f}")
    for c_det, leak, volts in pixel.noise_points:
        model_volts = model.noise_volts(amp, pixel.noise, c_det, leak)
        lines.append(f"  point {c_det * 1e15:.0f} fF {leak * 1e12:.0f} pA: transistors "
                     f"{volts * 1e3:.3f} mV, model {model_volts * 1e3:.3f} mV, "
                     f"{100 * (model_volts / volts - 1):+.1f} %")
    return lines


def summary(corner, result, transistors):
    lines = [f"{corner}",
             f"  gain_mv_per_ke            = {result['gain_mv_per_ke']:.3f}",
             f"  noise_e                   = {result['noise_e']:.1f}"]
    for name, value in sorted(result["noise_terms_e"].items(), key=lambda item: -item[1]):
        lines.append(f"    noise_{name}_e{' ' * (18 - len(name))}= {value:.1f}")
    after = np.abs(result["offset_after_e"])
    lines += [
        f"  decision_noise_e          = {result['decision_noise_e']:.1f}",
        f"  offset_sigma_before_e     = {result['offset_sigma_before_e']:.1f}",
        f"  offset_after_rms_e        = {np.sqrt(np.mean(result['offset_after_e'] ** 2)):.1f}",
        f"  offset_after_worst_e      = {after.max():.1f}",
        f"  offset_after_within_80_pct = {result['within_80_pct']:.1f}",
        f"  offset_after_within_40_pct = {result['within_40_pct']:.1f}",
        f"  offset_after_noiseless_worst_e = {np.abs(result['offset_after_noiseless_e']).max():.1f}",
        f"  trim_code_range           = {result['codes'].min()} to {result['codes'].max()}",
        f"  lsb_mv                    = {result['lsb_mv']:.3f}",
        f"  ln_tau_f_sigma            = {result['ln_tau_sigma']:.3f}",
        f"  tau_f_within_pct          = {result['tau_within_pct']:.1f}",
        f"  return_within_pct         = {result['return_within_pct']:.1f}",
        f"  double_counts_per_hit     = {result['double_counts_per_hit']:.3g}",
    ]
    if transistors is None:
        lines.append("  transistors: no pixel run to compare with")
        return lines
    first = lambda values: values[0]
    sigma = lambda values: np.std(values, ddof=1) if len(values) > 1 else values[0]
    worst = lambda values: np.max(np.abs(values))
    for label, row, statistic, predicted in (
            ("noise_e", "noise", first, result["noise_e"]),
            ("offset_untrimmed_e sigma", "offset_untrimmed", sigma, result["offset_sigma_before_e"]),
            ("offset_e worst", "offset", worst, np.abs(result["offset_after_noiseless_e"]).max())):
        values = transistors.get((row, corner))
        if not values:
            lines.append(f"  transistors: no {row} figure at this corner")
            continue
        measured = statistic(values)
        lines.append(f"  transistors {label:24s} = {measured:.1f} (model {predicted:.1f}, "
                     f"{len(values)} values)")
    spread = ln_sigma(transistors["samples"].get(("feedback_time_constant_mismatch", corner), {}))
    if spread is not None:
        lines.append(f"  transistors ln_tau_f_sigma       = {spread:.3f} (model {result['ln_tau_sigma']:.3f})")
    for row, within in (("feedback_time_constant_mismatch", lambda v: 100 <= v <= 300),
                        ("return_mismatch", lambda v: v <= 1.5)):
        values = transistors.get((row, corner))
        if values:
            share = 100 * np.mean([within(value) for value in values])
            lines.append(f"  transistors {row} within = {share:.0f} % of {len(values)} values")
    return lines


def plots(results, folder, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100)
    for corner, (pixel, result, by_capacitance, by_leakage) in results.items():
        line, = left.plot(C_DET * 1e15, by_capacitance, label=f"model {corner}")
        right.plot(LEAKAGE * 1e9, by_leakage, color=line.get_color())
        gain = result["gain_mv_per_ke"] * 1e-6
        for c_det, leak, volts in pixel.noise_points:
            electrons = volts / (model.gain_mv_per_ke(pixel.amplifier, c_det=c_det) * 1e-6)
            if abs(leak - pixel.amplifier.leakage) < 1e-15:
                left.plot(c_det * 1e15, electrons, "o", color=line.get_color())
            if abs(c_det - pixel.amplifier.c_det) < 1e-18:
                right.plot(leak * 1e9, electrons, "o", color=line.get_color())
    left.set_xlabel("detector capacitance (fF), 100 pA")
    right.set_xlabel("leakage (nA), 100 fF")
    left.set_ylabel("noise (e rms)")
    left.legend(fontsize=7)
    figure.suptitle("Noise at csa_out, 1 kHz to 1 GHz: model lines, transistor points "
                    f"(model bench run {run}, csa and disc extracted)", fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "model_noise.png")
    plt.close(figure)

    figure, axes = plt.subplots(1, len(results), figsize=(8, 3.2), dpi=100, squeeze=False)
    for axis, (corner, (pixel, result, _, _)) in zip(axes[0], results.items()):
        axis.hist(result["offset_before_e"], bins=40, alpha=0.6, label="before trim")
        axis.hist(result["offset_after_e"], bins=40, alpha=0.8, label="after trim")
        for limit in (-80, 80):
            axis.axvline(limit, color="k", linewidth=0.8)
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("threshold offset (e)")
    axes[0][0].set_ylabel(f"pixels of {PIXELS}")
    axes[0][0].legend(fontsize=7)
    figure.suptitle("Threshold dispersion over the array, model "
                    f"(model bench run {run}, csa and disc extracted)", fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "model_dispersion.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a model run, holding one folder for each corner")
    parser.add_argument("--pixel-values", default="build/signoff/pixel/spec/values.csv",
                        help="values.csv of a whole pixel run, for the transistor comparison")
    parser.add_argument("--plots", help="folder for the PNG plots")
    arguments = parser.parse_args(argv)

    transistors = transistor_values(arguments.pixel_values)
    print(f"model run: {arguments.run}")
    print(f"transistor run: {arguments.pixel_values if transistors is not None else 'none'}")
    results = {}
    for corner in CORNERS:
        pixel = load(Path(arguments.run) / corner / "model.json")
        result = predictions(pixel)
        results[corner] = (pixel, result, *sweeps(pixel))
        print("\n".join(summary(corner, result, transistors)))
        print("\n".join(sensor_lines(pixel, *results[corner][2:])))
    if arguments.plots:
        plots(results, Path(arguments.plots), arguments.run)


if __name__ == "__main__":
    main()
