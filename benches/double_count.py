# ============================================================================
# double_count.py            hits counted twice in seeded amplifier noise
# ============================================================================
"""Command bench: sizes a seeded series noise source from the channel's own
.noise run, then counts rising edges of hit for each of a train of hits."""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

HITS      = 200
SPACING   = 1.5e-6
FIRST     = 6e-6
SAMPLE    = 8e-9
SEED      = 7
CHARGE    = 2800
VTH_STEP  = 28e-3


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def noise_sigma(frequency, output, input_referred, sample, low=1e3, high=1e9):
    """Sigma of a sample-and-hold Gaussian source, in series with the
    detector, that gives the same integrated output noise as the circuit.

    The source's one-sided density is 2 sigma^2 T sinc^2(f T), and the
    transfer to the output is the ratio of output to input-referred noise."""
    if np.any(input_referred <= 0):
        raise MeasureError("input-referred noise is not positive")
    target = measure.integrated_rms(frequency, output, low, high)
    transfer = output / input_referred
    shape = np.sqrt(2 * sample) * np.abs(np.sinc(frequency * sample)) * transfer
    per_sigma = measure.integrated_rms(frequency, shape, low, high)
    if per_sigma <= 0:
        raise MeasureError("noise source does not reach the output")
    return target / per_sigma, target


def edges_per_hit(time, hit, supply, starts, spacing):
    """Rising edges of hit in the window that each hit opens."""
    if time[-1] < starts[-1] + spacing * 0.999:
        raise MeasureError("record ends before the last hit's window does")
    edges = measure.crossings(time, hit, 0.5 * supply)
    return np.array([np.count_nonzero((edges >= start) & (edges < start + spacing))
                     for start in starts])


def peak_spread(time, out, starts, rise=0.3e-6, before=0.1e-6):
    """Standard deviation of the hit heights above the baseline before each."""
    heights = []
    for start in starts:
        base = (time >= start - before) & (time < start)
        pulse = (time >= start) & (time < start + rise)
        if np.count_nonzero(base) < 2 or np.count_nonzero(pulse) < 2:
            raise MeasureError(f"hit at {start:.3e} s has too few samples")
        heights.append(np.max(out[pulse]) - np.mean(out[base]))
    return float(np.std(heights))


def count_figures(counts):
    doubles = int(np.count_nonzero(counts >= 2))
    return [("hits", len(counts)), ("double_hits", doubles),
            ("double_fraction", doubles / len(counts)),
            ("missed_hits", int(np.count_nonzero(counts == 0)))]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def kit_buffer():
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        "spice", "sky130_fd_sc_hd.spice")
    text = open(path).read()
    begin = text.index(".subckt sky130_fd_sc_hd__buf_1 ")
    end = text.index(".ends", begin)
    return text[begin:end] + ".ends\n"


def preamble(title):
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/circuits/pixel.spice",
        f".include {ROOT}/benches/global_reference.spice",
        kit_buffer()])


NOISE_DECK = """
.include {root}/benches/resistor_copy.spice

* Supply, reference current and clock
Vsupply vdd 0 {{vdd}}
Iref    vdd ibias 1u
Vclock  clk_src 0 pulse(0 {{vdd}} 0 1n 1n 49n 100n)
Rclock  clk_src clk 50
Vreset  rst 0 0
Vth     vth_src 0 0.6
Rline   vth_src vth 2k
Cline   vth 0 0.5p

* Sensor with the series source; the leakage as in the noise bench
.model sensor_leak d is=1p n=4 xti=0 eg=1e-3 cjo=0
Vn      cold 0 dc 0 ac 1
Cdet    in cold 100f
Dleak   in leak sensor_leak
Cleak   leak 0 10n
Ileak   leak bias_neg 100p
Vbias   bias_neg 0 -1

* Charge of 1,000 electrons for the gain
Vcharge charge_src 0 pwl(0 0 7u 0 7.01u {{-1000 * 1.602176634e-19 / 10f}})
Rcharge charge_src charge 50
Cinj    charge inj 10f
Vq      in inj 0

Xcopy   in out out vth ibias clk rst vdd vgf vdd 0 pixel_resistor
Rhold   vgf xcopy.xcsa.vgm 1g noisy=0

.control
set num_threads=1
set wr_singlescale
noise v(out) vn dec 20 1k 1G
setplot noise1
wrdata noise.data onoise_spectrum inoise_spectrum
save v(out) i(vq)
tran 0.5n 9u
let iq = i(vq)
wrdata gain.data v(out) iq
.endc
.end
"""

CHANNEL_DECK = """
* Supply, reference current and clock
Vsupply vdd_src 0 PWL(0 0 1u {{vdd}})
Vidd    vdd_src vdd 0
Ibias   vdd ibias 1u
Vclock  clk_src 0 PULSE(0 {{vdd}} 50n 1n 1n 49n 100n)
Rclock  clk_src clk 50

* Trim code 16, half off, and the amplifier reset through kit buffers
Vhigh   high 0 {{vdd}}
Vrst    rst_src 0 PWL(0 {{vdd}} 3u {{vdd}} 3.01u 0)
Xb4     high 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
Xb3     0 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
Xb2     0 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
Xb1     0 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
Xb0     0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
Xbh     0 0 0 vdd vdd half  sky130_fd_sc_hd__buf_1
Xbr     rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1
Vdone   done_src 0 PWL(0 0 6.65u 0 6.66u {{vdd}})
Xbd     done_src 0 0 vdd vdd done sky130_fd_sc_hd__buf_1

* Threshold from the global baseline reference
Vref_supply vref_supply 0 {{vdd}}
Xref    vref vref_supply 0 global_reference
Vstep   vth_src vref {threshold}
Rvth    vth_src vth 2k
Cvth    vth 0 0.5p

* Sensor, seeded series noise and the hits
.model leakage d(is=100p n=1 xti=0 eg=1e-3 cjo=0 rs=0)
Vn      cold 0 dc 0 trrandom(2 {sample} 0 {sigma} 0)
Cdet    in cold 100f
Vsensor anode 0 -1
Dleak   anode in leakage
Ihit    in 0 {hits}

Xpixel  in out vth ibias clk code4 code3 code2 code1 code0 half rst done hit vdd 0 pixel
Xload   hit 0 0 vdd vdd hit_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set rndseed={seed}
set wr_singlescale
save v(vdd) v(hit) v(out) v(vth) v(vref)
tran 1n {stop} 0 {step}
let vth_above_ref = v(vth) - v(vref)
wrdata {data} v(vdd) v(hit) v(out) vth_above_ref
.endc
.end
"""


def simulate(name, text):
    folder = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}.sp, see {name}.log")


def noise_run(folder):
    simulate("noise", preamble("double count: noise of the channel")
             + NOISE_DECK.format(root=ROOT))
    frequency, output, input_referred = measure.read_table(os.path.join(folder, "noise.data"), 3)
    time, out, current = measure.read_table(os.path.join(folder, "gain.data"), 3)
    pulses = measure.find_pulses(time, current)
    index = measure.nearest_pulse(pulses, 1000)
    _, height, _, _ = measure.pulse_response(time, out, pulses, index)
    sigma, total = noise_sigma(frequency, output, input_referred, SAMPLE)
    return sigma, total, height / pulses[index][2]


def trip_run(folder):
    """Threshold above the reference at which hit toggles, with code 16."""
    ramp = "PWL(0 -10m 5u -10m 11.7u 10m 18.4u -10m)"
    simulate("trip", preamble("double count: trip point at code 16")
             + CHANNEL_DECK.format(threshold=ramp, sample=SAMPLE, sigma=0, seed=SEED,
                                   hits="0", stop="18.4u", step="2n", data="trip.data"))
    time, vdd, hit, out, vth = measure.read_table(os.path.join(folder, "trip.data"), 5)
    keep = np.concatenate(([True], np.diff(time) > 0))
    rising, falling = measure.ramp_toggles(time[keep], vth[keep], hit[keep], vdd[keep], 5e-6)
    return 0.5 * (rising + falling)


def hit_run(folder, sigma, trip):
    current = CHARGE * measure.ELECTRON / 10e-9
    hits = f"PULSE(0 {current:.6g} {FIRST:.6g} 1n 1n 9n {SPACING:.6g})"
    stop = FIRST + HITS * SPACING
    simulate("hits", preamble("double count: hits in seeded noise")
             + CHANNEL_DECK.format(threshold=f"{trip + VTH_STEP:.6g}", sample=SAMPLE,
                                   sigma=f"{sigma:.6g}", seed=SEED, hits=hits,
                                   stop=f"{stop:.6g}", step=f"{SAMPLE:.6g}",
                                   data="hits.data"))
    time, vdd, hit, out, vth = measure.read_table(os.path.join(folder, "hits.data"), 5)
    starts = FIRST + SPACING * np.arange(HITS)
    return edges_per_hit(time, hit, np.max(vdd), starts, SPACING), peak_spread(time, out, starts)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        sigma, noise, volts_per_electron = noise_run(folder)
        trip = trip_run(folder)
        counts, spread = hit_run(folder, sigma, trip)
    except (MeasureError, KeyError, OSError) as error:
        print(f"double_count.py: {error}", file=sys.stderr)
        return 1
    figures = [("noise_e", noise / volts_per_electron), ("sigma_mv", sigma * 1e3),
               ("trip_mv", trip * 1e3), ("height_spread_e", spread / volts_per_electron)]
    for name, value in figures + count_figures(counts):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
