# ============================================================================
# test_model.py             known answers of the pixel model and its readers
# ============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import exp1

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import blocks
import pixel_model as model

ELECTRON = model.ELECTRON


def amplifier(c_f=8e-15, g_f=40e-9, a0=1e6, gbw=1e12, coupling=0.0, current=None, gate=None,
              capacitance=None):
    step = np.linspace(-0.02, 0.9, 461)
    current = g_f * step if current is None else current(step)
    gate = coupling * step if gate is None else gate(step)
    capacitance = c_f + 0 * step if capacitance is None else capacitance(step)
    return model.Amplifier(c_in=60e-15, c_f=c_f, g_f=g_f, a0=a0, gbw=gbw, coupling=coupling,
                           mf_slope=0.035, step=step, current=current, gate=gate,
                           capacitance=capacitance, leakage=0.0, c_det=100e-15, thermal_voltage=0.0257)


# ----------------------------------------------------------------------------
# Netlist and deck outputs
# ----------------------------------------------------------------------------

def test_roles_found_by_terminals():
    cells = blocks.read_cells((CASES / "model_cells.spice").read_text())
    role = blocks.roles(cells)
    assert [d.name for d in role["m1"]] == ["x4"]
    assert [d.name for d in role["mf"]] == ["x3"]
    assert (role["m1"][0].width, role["m1"][0].length) == (8.0, 1.0)
    assert [d.name for d in role["pair_inp"]] == ["x28"]
    assert [d.name for d in role["disc_load"]] == ["x4", "x7"]
    assert [d.name for d in role["dac_unit"]] == ["xmu4_0t", "xmu4_0b"]
    assert [d.name for d in role["mf_replica"]] == ["xmfr0", "xmfr1"]
    assert [d.name for d in role["m1_replica"]] == ["xm1r"]
    assert [d.name for d in role["feed_mirror"]] == ["xpf"]
    assert [d.name for d in role["core_copy"]] == ["xpb0"]
    assert [d.name for d in role["core_array"]] == ["xnb0"]


def test_missing_cell_fails():
    text = (CASES / "model_cells.spice").read_text().replace(".subckt trimdac", ".subckt other")
    with pytest.raises(blocks.BlockError):
        blocks.roles(blocks.read_cells(text))


def test_probe_name():
    device = blocks.Device("x4", "n1", "in", "vss", "vss", "sky130_fd_pr__nfet_01v8", 8, 1)
    assert blocks.probe_name("xcopy.xcsa", device, "gm") == "@m.xcopy.xcsa.x4.msky130_fd_pr__nfet_01v8[gm]"


def test_noise_devices_and_terms():
    devices = blocks.read_noise_devices(CASES / "model_noise_terms.txt")
    assert devices["m.xcopy.xcsa.x4.msky130_fd_pr__nfet_01v8"] == (2e-3, 1e-3)
    assert "dleak" in devices and "r.xcopy.xrsc.rbody" in devices
    names = {"input": ["xcopy.xcsa.x4"], "feedback": ["xcopy.xcsa.x3"], "load": [], "reset": []}
    sums = blocks.noise_terms(devices, names)
    assert sums["input"] == pytest.approx((3e-6, 1e-6))
    assert sums["feedback"] == pytest.approx((1e-6, 0.0))
    assert sums["bias"][1] == pytest.approx(9e-8)
    assert sums["sensor"][0] == pytest.approx(1.7e-4 ** 2)
    # the discriminator's pair and the threshold's global reference
    assert sums["discriminator"] == pytest.approx((1e-8 + 3e-8, 1e-8))


def test_noise_devices_missing_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_noise_devices(tmp_path / "noise_terms.txt")
    (tmp_path / "garbled.txt").write_text("onoise_total = x\nnothing here\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_noise_devices(tmp_path / "garbled.txt")


def test_complex_table():
    frequency, (stage,) = blocks.read_complex(CASES / "model_complex.data", 1)
    assert frequency.tolist() == [1e3, 1e4]
    assert stage.tolist() == [1 + 2j, 3 - 4j]


def test_complex_table_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_complex(tmp_path / "none.data", 1)
    with pytest.raises(blocks.BlockError):
        blocks.read_complex(CASES / "model_complex_garbled.data", 1)
    with pytest.raises(blocks.BlockError):
        blocks.read_complex(CASES / "model_complex.data", 2)


def test_held_sweep_separates_current_and_capacitance():
    # rising at 2 V/us and falling at 4 V/us around I = 1 nA + 40 nS step,
    # C = 5 fF + 2 fF/V step and a gate of -1 mV + 0.25 step
    ramp, gate, current, capacitance = blocks.held_sweep(*blocks.read_columns(CASES / "model_held.data", 4))
    assert ramp.tolist() == [0.0, 0.05, 0.1, 0.15, 0.2]
    assert gate == pytest.approx([-1e-3, 0.0115, 0.024, 0.0365, 0.049])
    assert capacitance == pytest.approx([5.1e-15, 5.1e-15, 5.2e-15, 5.3e-15, 5.3e-15])
    assert current == pytest.approx([3e-9, 3e-9, 5e-9, 7e-9, 7e-9])


def test_held_sweep_that_drifts_swaps_or_never_returns_fails():
    with pytest.raises(blocks.BlockError):
        blocks.held_sweep(*blocks.read_columns(CASES / "model_held_drift.data", 4))
    time, step, gate, current = blocks.read_columns(CASES / "model_held.data", 4)
    with pytest.raises(blocks.BlockError):
        blocks.held_sweep(time[:-3], step[:-3], gate[:-3], current[:-3])
    with pytest.raises(blocks.BlockError):
        blocks.held_sweep(time, 0 * step, gate, current)
    with pytest.raises(blocks.BlockError):
        blocks.held_sweep(time, step, gate, -current)


def test_trips_in_order():
    trips = blocks.read_trips(CASES / "model_trips.txt")
    assert len(trips) == 33
    assert trips[0] == pytest.approx(21.5e-3)
    assert np.mean(np.diff(trips[:32])) == pytest.approx(-1.35e-3)


def test_trips_with_a_code_missing_fail():
    with pytest.raises(blocks.BlockError):
        blocks.read_trips(CASES / "model_trips_missing.txt")


def test_noise_points():
    points = blocks.read_noise_points(CASES / "model_points.txt")
    assert points[0] == pytest.approx((50e-15, 100e-12, 2.0696195553e-3))
    assert points[3][1] == 0.0
    assert points[4][1] == pytest.approx(1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.read_noise_points(CASES / "model_points_short.txt")


def test_printed_values(tmp_path):
    (tmp_path / "op.txt").write_text("v(in) = 6.377e-01\nv(out) = 6.40e-01\n")
    assert blocks.read_printed(tmp_path / "op.txt") == {"v(in)": 0.6377, "v(out)": 0.64}
    (tmp_path / "bad.txt").write_text("no values\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_printed(tmp_path / "bad.txt")


def test_kit_slopes_and_pelgrom(tmp_path):
    shutil.copy(CASES / "model_globals.spice", tmp_path / "models_global.spice")
    header = tmp_path / "header.spice"
    header.write_text(f"* corner\n.include {tmp_path / 'models_global.spice'}\n")
    slopes = blocks.kit_slopes(header)
    assert slopes["sky130_fd_pr__nfet_01v8"] == pytest.approx(3.356e-3)
    m1 = blocks.Device("x4", "n1", "in", "vss", "vss", "sky130_fd_pr__nfet_01v8", 8, 1)
    assert blocks.threshold_sigma(slopes, m1) == pytest.approx(3.356e-3 / np.sqrt(8))
    assert blocks.threshold_sigma(slopes, m1, 16) == pytest.approx(3.356e-3 / np.sqrt(128))
    other = blocks.Device("x0", "a", "b", "c", "d", "sky130_fd_pr__pfet_01v8", 1, 2)
    with pytest.raises(blocks.BlockError):
        blocks.threshold_sigma(slopes, other)
    header.write_text("* corner without models\n")
    with pytest.raises(blocks.BlockError):
        blocks.kit_slopes(header)


# ----------------------------------------------------------------------------
# AC fit
# ----------------------------------------------------------------------------

def synthetic_ac(c_node=165e-15, g_f=44e-9, c_f=6e-15, a0=1800, gbw=190e6, coupling=0.29, corner=None):
    frequency = np.logspace(3, 9, 121)
    s = 2j * np.pi * frequency
    gain = a0 / (1 + s * a0 / (2 * np.pi * gbw))
    y_f = g_f + s * c_f
    v_out = -1 / (y_f + (s * c_node + y_f) / gain)
    v_in = -v_out / gain
    ratio = coupling * np.ones_like(s)
    if corner is not None:
        ratio = ratio * (s / (2 * np.pi * corner)) / (1 + s / (2 * np.pi * corner))
    return frequency, v_in, v_out, ratio * v_out


def test_fit_recovers_known_amplifier():
    fit = blocks.fit_amplifier(*synthetic_ac())
    assert fit["c_node"] == pytest.approx(165e-15, rel=0.01)
    assert fit["g_f"] == pytest.approx(44e-9, rel=0.01)
    assert fit["c_f"] == pytest.approx(6e-15, rel=0.01)
    assert fit["a0"] == pytest.approx(1800, rel=0.01)
    assert fit["gbw"] == pytest.approx(190e6, rel=0.02)
    assert fit["coupling"] == pytest.approx(0.29, rel=0.01)


def test_fit_refuses_a_gate_coupling_that_fades():
    # a gate joined to vgf, whose diodes pull it back above 400 kHz
    with pytest.raises(blocks.BlockError):
        blocks.fit_amplifier(*synthetic_ac(corner=400e3))


def test_fit_keeps_a_gate_that_lets_go_below_the_return():
    # the isolator's corner near 1.5 kHz at ff lies under the return's band
    fit = blocks.fit_amplifier(*synthetic_ac(corner=1.5e3))
    assert fit["coupling"] == pytest.approx(0.29, rel=0.01)


def test_fit_refuses_a_negative_feedback_capacitor():
    frequency, v_in, v_out, v_gate = synthetic_ac()
    with pytest.raises(blocks.BlockError):
        blocks.fit_amplifier(frequency, v_in, -v_out, v_gate)


# ----------------------------------------------------------------------------
# Model bench checks
# ----------------------------------------------------------------------------

import bench


def test_held_gate_against_the_ac_coupling():
    step = np.linspace(0, 0.9, 451)
    bench.check_coupling(step, -1e-3 + 0.29 * step, 0.3)
    with pytest.raises(blocks.BlockError):
        bench.check_coupling(step, -1e-3 + 0 * step, 0.3)
    with pytest.raises(blocks.BlockError):
        bench.check_coupling(step, -1e-3 + 0.6 * step, 0.3)
    with pytest.raises(blocks.BlockError):
        bench.check_coupling(step, -1e-3 - 0.29 * step, 0.3)


def test_fixture_parameter():
    assert bench.fixture_parameter("vth_step") == pytest.approx(28e-3)
    with pytest.raises(blocks.BlockError):
        bench.fixture_parameter("cinj")


# ----------------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------------

def test_ideal_integrator_gain_is_charge_over_cf():
    amp = amplifier(current=lambda step: 0 * step)
    gain = model.gain_mv_per_ke(amp)
    assert gain == pytest.approx(1000 * ELECTRON / 8e-15 * 1e3, rel=0.01)
    assert gain > 0


def test_feedback_capacitance_that_grows_with_the_step_compresses():
    # Q = C0 V + C1 V^2 / 2 on an ideal integrator
    amp = amplifier(current=lambda step: 0 * step, capacitance=lambda step: 8e-15 + 8e-15 * step)
    charge = 10000 * ELECTRON
    expected = (np.sqrt(8e-15 ** 2 + 2 * 8e-15 * charge) - 8e-15) / 8e-15
    _, out = model.pulse(amp, 10000)
    assert out.max() == pytest.approx(expected, rel=0.005)
    assert expected < 0.95 * charge / 8e-15


def test_linear_feedback_decays_with_cf_over_gf():
    amp = amplifier()
    assert model.decay_ns(amp, 300) == pytest.approx(8e-15 / 40e-9 * 1e9, rel=0.05)
    expected = 8e-15 / 40e-9 * np.log(10000 * ELECTRON / 8e-15 / 5e-3) * 1e6
    assert model.return_us(amp) == pytest.approx(expected, rel=0.05)


def test_faster_feedback_returns_sooner():
    amp = amplifier()
    assert model.return_us(amp, scale=2.0) < model.return_us(amp) < model.return_us(amp, scale=0.5)


def test_gate_coupling_speeds_the_return():
    saturating = lambda step: 1.5e-9 * (1 - np.exp(-step / 0.0257))
    plain = amplifier(current=saturating)
    coupled = amplifier(current=saturating, coupling=0.2)
    assert model.return_us(coupled) < model.return_us(plain)


def test_held_gate_return_is_the_exponential_integral():
    # C_f dv/dt = -G v exp(k v / n UT) from V0 to 5 mV takes
    # (C_f / G) (E1(a 5 mV) - E1(a V0)) with a = k / n UT, when the gate
    # keeps its coupling for the whole return
    amp = amplifier(g_f=10e-9, coupling=0.25)
    top = 10000 * ELECTRON / 8e-15
    a = 0.25 / 0.035
    expected = 8e-15 / 10e-9 * (exp1(a * 5e-3) - exp1(a * top)) * 1e6
    assert model.return_us(amp) == pytest.approx(expected, rel=0.01)
    assert expected < 0.8 * 8e-15 / 10e-9 * np.log(top / 5e-3) * 1e6


def test_held_gate_adds_its_share_of_the_rest_current():
    # G + k I / n UT around a rest current I
    amp = amplifier(current=lambda step: 1e-9 + 40e-9 * step, coupling=0.25)
    expected = 8e-15 / (40e-9 + 0.25 * 1e-9 / 0.035) * 1e9
    assert model.decay_ns(amp, 30) == pytest.approx(expected, rel=0.02)
    g_f, _ = model.feedback_point(amp, 1e-9)
    assert g_f == pytest.approx(40e-9 + 0.25 * 1e-9 / 0.035, rel=1e-3)
    g_f, _ = model.feedback_point(amplifier(current=lambda step: 1e-9 + 40e-9 * step), 1e-9)
    assert g_f == pytest.approx(40e-9, rel=1e-3)


@pytest.mark.parametrize("opening, factor", [(-0.035 * np.log(2), 2.0), (0.035 * np.log(2), 0.5)])
def test_opening_step_of_the_gate_scales_the_decay(opening, factor):
    amp = amplifier(gate=lambda step: opening + 0 * step)
    assert model.decay_ns(amp, 30) == pytest.approx(factor * 8e-15 / 40e-9 * 1e9, rel=0.03)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_leakage_shot_noise_through_the_feedback():
    # 2 q I over 4 g_f C_f, the parallel noise of a CR low-pass
    amp = amplifier()
    volts = model.noise_volts(amp, [], 100e-15, 1e-9)
    assert volts == pytest.approx(np.sqrt(2 * ELECTRON * 1e-9 / (4 * 40e-9 * 8e-15)), rel=0.03)
    electrons = model.noise_electrons(amp, [], 100e-15, 1e-9)
    assert electrons["total"] == pytest.approx(volts / (model.gain_mv_per_ke(amp, c_det=100e-15) * 1e-6))


def test_series_term_grows_with_detector_capacitance():
    amp = amplifier(a0=2000, gbw=200e6)
    term = model.NoiseTerm("input", "series", 4e-6, 0.0)
    at_100 = model.noise_volts(amp, [term], 100e-15, 0.0)
    at_300 = model.noise_volts(amp, [term], 300e-15, 0.0)
    assert at_100 == pytest.approx(2e-3, rel=0.01)
    assert 1.3 < at_300 / at_100 < 2.5


def test_output_term_stays():
    amp = amplifier()
    term = model.NoiseTerm("discriminator", "output", 1e-8, 0.0)
    assert model.noise_volts(amp, [term], 300e-15, 0.0) == pytest.approx(1e-4, rel=0.01)


def test_rice_crossings():
    assert model.crossings_per_hit(1.0, 1.0) == pytest.approx(0.24197 - 0.15866, rel=1e-3)
    assert model.crossings_per_hit(10.0, 1.0) < 1e-20
    assert model.crossings_per_hit(1.0, 2.0) > model.crossings_per_hit(2.0, 1.0)


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

LSB = 1.3e-3


def linear_trip(offset):
    return lambda code, half: offset - (code - 16) * LSB + (LSB / 2 if half else 0.0)


@pytest.mark.parametrize("offset", [-15e-3, -4.1e-3, -0.2e-3, 0.3e-3, 5.3e-3, 14.9e-3])
def test_search_rounds_to_half_an_lsb(offset):
    random = np.random.default_rng(1)
    trip = linear_trip(offset)
    code = model.search(trip, 0.0, random)
    assert abs(trip(code, False)) <= LSB / 2 + 1e-12


def test_search_moves_the_code_with_the_sign_of_the_offset():
    random = np.random.default_rng(1)
    assert model.search(linear_trip(5e-3), 0.0, random) > 16
    assert model.search(linear_trip(-5e-3), 0.0, random) < 16


def test_search_ends_on_the_rails_beyond_the_range():
    random = np.random.default_rng(1)
    assert model.search(linear_trip(40e-3), 0.0, random) == 31
    assert model.search(linear_trip(-40e-3), 0.0, random) == 0


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

import report


def test_sigma_of_mean_ln_over_samples():
    samples = {"s1": [100.0, 100.0], "s2": [200.0, 200.0], "s3": [400.0, 400.0]}
    assert report.ln_sigma(samples) == pytest.approx(np.log(2))
    assert report.ln_sigma({"s1": [100.0]}) is None


def test_transistor_values_by_sample(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "feedback_time_constant_mismatch,tt_1v80_27C sample 1,100,ns,layout\n"
                    "feedback_time_constant_mismatch,tt_1v80_27C sample 2,200,ns,layout\n"
                    "noise,tt_1v80_27C,133.3,e rms,layout\n")
    values = report.transistor_values(path)
    assert values[("noise", "tt_1v80_27C")] == [133.3]
    assert len(values["samples"][("feedback_time_constant_mismatch", "tt_1v80_27C")]) == 2
    assert report.transistor_values(tmp_path / "none.csv") is None
    path.write_text("row,where,value,unit,netlist\nnoise,tt_1v80_27C,high,e rms,layout\n")
    with pytest.raises(ValueError):
        report.transistor_values(path)


def test_missing_model_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        report.load(tmp_path / "model.json")
