# ============================================================================
# test_measure.py                 known answers for the bench figures
# ============================================================================

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ELECTRON = measure.ELECTRON


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def trapezoid_current(time, start, electrons, width=10e-9, edge=1e-9):
    level = electrons * ELECTRON / (width - edge)
    shape = np.interp(time, [start, start + edge, start + width - edge, start + width],
                      [0, level, level, 0], left=0, right=0)
    return shape


def csa_record(charges, gain=20e-3 / 1000, tau=120e-9, rise=20e-9, spacing=3e-6,
               first=1e-6, baseline=0.45, compress=0.0, step=1e-9):
    """CR-RC-like response: peak height gain*Q*(1 - compress*Q/1e4)."""
    time = np.arange(0, first + spacing * len(charges), step)
    out = np.full_like(time, baseline)
    current = np.zeros_like(time)
    for n, electrons in enumerate(charges):
        start = first + n * spacing
        current += trapezoid_current(time, start, electrons)
        height = gain * electrons * (1 - compress * electrons / 1e4)
        after = np.clip(time - start, 0, None)
        rising = 1 - np.exp(-after / rise)
        shape = np.where(time < start, 0, np.minimum(rising, 1) * np.exp(-after / tau))
        out += height * shape / np.max(shape)
    return time, out, current


def write(path, columns):
    header = " ".join(f"col{n}" for n in range(len(columns)))
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


# ----------------------------------------------------------------------------
# Pulse bench
# ----------------------------------------------------------------------------

LEAK_CHARGES = [30, 300, 1000, 2000, 2800, 4000, 6000, 8000, 10000]


def test_pulses_found_with_their_charge():
    time, _, current = csa_record([1000, 2800])
    pulses = measure.find_pulses(time, current)
    assert len(pulses) == 2
    assert pulses[0][2] == pytest.approx(1000, rel=2e-3)
    assert pulses[1][2] == pytest.approx(2800, rel=2e-3)
    assert pulses[1][0] == pytest.approx(4e-6, abs=2e-9)


def test_small_currents_are_not_pulses():
    time, _, current = csa_record([30, 1000])
    # Clock feedthrough: 0.15 nA spikes every 50 ns, and one 1 nA tail of 5 e.
    current += 0.15e-9 * (np.mod(time, 50e-9) < 2e-9)
    current += 1e-9 * ((time > 5.5e-6) & (time < 5.5e-6 + 5 * ELECTRON / 1e-9))
    pulses = measure.find_pulses(time, current)
    assert [round(p[2], -1) for p in pulses] == [30, 1000]


def test_injection_tail_joins_its_pulse():
    time, _, current = csa_record([10000, 1000])
    # IN settling after the large step draws 16 e back 40 ns after it starts
    tail = (time > 1.04e-6) & (time < 1.04e-6 + 16 * ELECTRON / 1e-9)
    current += 1e-9 * tail
    pulses = measure.find_pulses(time, current)
    assert len(pulses) == 2
    assert pulses[0][2] == pytest.approx(10016, rel=2e-3)
    assert pulses[1][2] == pytest.approx(1000, rel=2e-3)


def test_gain_and_peaking_known_answer():
    time, out, current = csa_record(LEAK_CHARGES, gain=20e-3 / 1000)
    pulses = measure.find_pulses(time, current)
    assert measure.gain_mv_per_ke(time, out, pulses) == pytest.approx(20, rel=0.01)
    # peak of (1 - exp(-t/20n)) exp(-t/120n) lies at 20n ln(7)
    assert measure.peaking_ns(time, out, pulses) == pytest.approx(20 * np.log(7), abs=1.5)


def test_decay_time_known_answer():
    time, out, current = csa_record([30, 300], tau=150e-9, rise=2e-9)
    pulses = measure.find_pulses(time, current)
    decays = measure.small_pulse_decays(time, out, pulses)
    assert len(decays) == 2
    assert decays[0] == pytest.approx(150, rel=0.03)


def test_decay_refuses_a_negative_step():
    time, out, current = csa_record([300])
    out = 2 * 0.45 - out
    with pytest.raises(measure.MeasureError):
        measure.decay_ns(time, out, measure.find_pulses(time, current), 0)


def test_linearity_known_answer():
    time, out, current = csa_record(LEAK_CHARGES, compress=0.0)
    pulses = measure.find_pulses(time, current)
    assert measure.linearity_pct(time, out, pulses) < 0.2
    compress = 0.05
    time, out, current = csa_record(LEAK_CHARGES, compress=compress)
    pulses = measure.find_pulses(time, current)
    charges = np.array([1000, 2000, 4000, 6000, 8000, 10000.0])
    heights = charges * (1 - compress * charges / 1e4)
    design = np.column_stack([charges, np.ones_like(charges)])
    line = design @ np.linalg.lstsq(design, heights, rcond=None)[0]
    expected = np.max(np.abs(heights / line - 1)) * 100
    assert measure.linearity_pct(time, out, pulses) == pytest.approx(expected, rel=0.02)


def test_linearity_takes_the_known_step():
    # The 1,000 e pulse's current reads 1.5 % high, as a source edge can. The
    # peaks are exactly linear in the known charges, so the figure stays near
    # zero; the integral would have put the 1,000 e point 1.5 % off the line.
    time, out, current = csa_record(LEAK_CHARGES)
    first = (time > 3e-6 * 2 + 1e-6 - 1e-9) & (time < 3e-6 * 2 + 1e-6 + 20e-9)
    current[first] *= 1.015
    pulses = measure.find_pulses(time, current)
    assert pulses[2][2] == pytest.approx(1015, rel=2e-3)
    assert measure.linearity_pct(time, out, pulses) < 0.2
    assert measure.gain_mv_per_ke(time, out, pulses) == pytest.approx(20, rel=0.01)


def test_linearity_sign_of_the_bend():
    # Compression and expansion of the same size give the same figure
    time, out, current = csa_record(LEAK_CHARGES, compress=0.03)
    pulses = measure.find_pulses(time, current)
    squeezed = measure.linearity_pct(time, out, pulses)
    time, out, current = csa_record(LEAK_CHARGES, compress=-0.03)
    stretched = measure.linearity_pct(time, out, measure.find_pulses(time, current))
    assert squeezed > 1
    assert stretched == pytest.approx(squeezed, rel=0.1)


def test_return_time_known_answer():
    # 10,000 e at 20 mV/ke is 200 mV; it decays to 5 mV at tau ln(40)
    time, out, current = csa_record([10000], tau=200e-9, rise=2e-9)
    pulses = measure.find_pulses(time, current)
    after = np.linspace(0, 100e-9, 100001)
    shape_peak = np.max((1 - np.exp(-after / 2e-9)) * np.exp(-after / 200e-9))
    expected = 200e-9 * np.log(200 / 5 / shape_peak) * 1e6
    assert measure.return_us(time, out, pulses) == pytest.approx(expected, abs=0.01)


def test_return_fails_when_never_back():
    time, out, current = csa_record([10000], tau=50e-6, rise=2e-9)
    with pytest.raises(measure.MeasureError):
        measure.return_us(time, out, measure.find_pulses(time, current))


def test_pulse_bench_prints_four_decays(tmp_path):
    time, out, current = csa_record(LEAK_CHARGES)
    write(tmp_path / "pulse_leak.data", [time, out, current])
    time, out, current = csa_record([30, 300])
    write(tmp_path / "pulse_noleak.data", [time, out, current])
    names = [name for name, _ in measure.pulse_figures(str(tmp_path))]
    assert names.count("tau_f_ns") == 4
    assert names[:4] == ["gain_mv_per_ke", "peaking_ns", "return_us", "linearity_pct"]


def test_mismatch_record_has_no_peaking(tmp_path):
    charges = [1000, 2000, 4000, 6000, 8000, 10000, 300, 30]
    time, out, current = csa_record(charges, gain=18e-3 / 1000, tau=150e-9, rise=2e-9,
                                    spacing=2.5e-6)
    write(tmp_path / "pulse_leak.data", [time, out, current])
    time, out, current = csa_record([300, 30], tau=110e-9, rise=2e-9)
    write(tmp_path / "pulse_noleak.data", [time, out, current])
    figures = measure.mismatch_pulse_figures(str(tmp_path))
    names = [name for name, _ in figures]
    assert "peaking_ns" not in names
    assert names[:3] == ["gain_mv_per_ke", "return_us", "linearity_pct"]
    decays = [value for name, value in figures if name == "tau_f_ns"]
    assert decays[:2] == pytest.approx([150, 150], abs=3)
    assert decays[2:] == pytest.approx([110, 110], abs=3)
    assert dict(figures)["gain_mv_per_ke"] == pytest.approx(18, rel=0.01)


def test_mismatch_record_needs_both_files(tmp_path):
    time, out, current = csa_record([1000, 2000, 4000, 6000, 8000, 10000, 300, 30])
    write(tmp_path / "pulse_leak.data", [time, out, current])
    with pytest.raises(measure.MeasureError):
        measure.mismatch_pulse_figures(str(tmp_path))


# ----------------------------------------------------------------------------
# Noise and loop
# ----------------------------------------------------------------------------

def test_white_noise_integral():
    frequency = np.logspace(3, 9, 601)
    density = np.full_like(frequency, 10e-9)
    expected = 10e-9 * np.sqrt(1e9 - 1e3)
    assert measure.integrated_rms(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_noise_sweep_must_cover_band():
    frequency = np.logspace(4, 9, 100)
    with pytest.raises(measure.MeasureError):
        measure.integrated_rms(frequency, np.ones_like(frequency))


def test_noise_in_electrons(tmp_path):
    frequency = np.logspace(3, 9, 601)
    write(tmp_path / "noise.data", [frequency, np.full_like(frequency, 10e-9)])
    time, out, current = csa_record([1000], gain=20e-3 / 1000)
    write(tmp_path / "noise_gain.data", [time, out, current])
    write_bias(tmp_path / "noise_bias.data", 0.0, 0.0, end=time[-1])
    figures = dict(measure.noise_figures(str(tmp_path)))
    expected = 10e-9 * np.sqrt(1e9 - 1e3) / (20e-3 / 1000)
    assert figures["noise_e"] == pytest.approx(expected, rel=0.01)


def test_noise_terms_in_electrons(tmp_path):
    time, out, current = csa_record([1000], gain=20e-3 / 1000)
    write(tmp_path / "noise_gain.data", [time, out, current])
    shutil.copy(os.path.join(CASES, "noise_terms.txt"), tmp_path / "noise_terms.txt")
    figures = dict(measure.noise_term_figures(str(tmp_path)))
    assert figures["noise_e"] == pytest.approx(3.368976e-3 / (20e-3 / 1000), rel=0.02)
    assert figures["noise_m1_flicker_e"] == pytest.approx(1e-3 / (20e-3 / 1000), rel=0.02)


def test_noise_terms_need_the_amplifier_devices(tmp_path):
    # An extracted netlist renumbers the devices, so nothing matches M1
    time, out, current = csa_record([1000], gain=20e-3 / 1000)
    write(tmp_path / "noise_gain.data", [time, out, current])
    text = open(os.path.join(CASES, "noise_terms.txt")).read()
    (tmp_path / "noise_terms.txt").write_text(text.replace(".xcsa.xm1.", ".xcsa.x0."))
    with pytest.raises(measure.MeasureError):
        measure.noise_term_figures(str(tmp_path))


def write_bias(path, vgf_offset, baseline_offset, end=7e-6):
    time = np.linspace(0, end, 701)
    ripple = 2e-3 * np.sin(2 * np.pi * 10e6 * time)
    write(path, [time, 0.9 + ripple, np.full_like(time, 0.9 + vgf_offset),
                 0.45 + 0.5 * ripple, np.full_like(time, 0.45 + baseline_offset)])


@pytest.mark.parametrize("vgf_offset, baseline_offset", [(4e-3, -2e-3), (-4e-3, 2e-3)])
def test_bias_match_signs(tmp_path, vgf_offset, baseline_offset):
    write_bias(tmp_path / "bias.data", vgf_offset, baseline_offset)
    figures = dict(measure.bias_match(str(tmp_path / "bias.data")))
    assert figures["vgf_offset_mv"] == pytest.approx(vgf_offset * 1e3, abs=0.1)
    assert figures["baseline_offset_mv"] == pytest.approx(baseline_offset * 1e3, abs=0.1)


@pytest.mark.parametrize("vgf_offset, baseline_offset",
                         [(12e-3, 0), (-12e-3, 0), (0, 6e-3), (0, -6e-3)])
def test_bias_mismatch_fails(tmp_path, vgf_offset, baseline_offset):
    write_bias(tmp_path / "bias.data", vgf_offset, baseline_offset)
    with pytest.raises(measure.MeasureError):
        measure.bias_match(str(tmp_path / "bias.data"))


def test_bias_window_before_the_pulse(tmp_path):
    write_bias(tmp_path / "bias.data", 0.0, 0.0)
    measure.bias_match(str(tmp_path / "bias.data"), end=6.9e-6)
    with pytest.raises(measure.MeasureError):
        measure.bias_match(str(tmp_path / "bias.data"), end=-1e-6)


def tian_injections(frequency, gm, poles):
    """Probe currents and voltages of a transconductor loop, by nodal analysis."""
    a, b, c, d = [], [], [], []
    for f in frequency:
        s = 2j * np.pi * f
        admittance_x = 1e-6 + s * 1e-13
        admittance_y = 2e-6 + s * 3e-13
        transconductance = gm / np.prod([1 + s / (2 * np.pi * p) for p in poles])
        matrix = np.array([[-admittance_x, -transconductance, -1],
                           [0, -admittance_y, 1],
                           [1, -1, 0]], dtype=complex)
        for vac, iac, store in ((1, 0, (a, b)), (0, 1, (c, d))):
            vx, _, current = np.linalg.solve(matrix, np.array([-iac, 0, vac], dtype=complex))
            store[0].append(current)
            store[1].append(vx)
    return [np.array(column) for column in (a, b, c, d)]


def test_tian_gives_the_return_ratio():
    frequency = np.logspace(2, 10, 81)
    a, b, c, d = tian_injections(frequency, 1e-4, [])
    expected = 1e-4 / (3e-6 + 2j * np.pi * frequency * 4e-13)
    assert np.allclose(measure.tian_loop_gain(a, b, c, d), expected, rtol=1e-6)


def test_phase_margin_one_and_two_poles():
    frequency = np.logspace(2, 11, 2001)
    a, b, c, d = tian_injections(frequency, 1e-4, [])
    gain = measure.tian_loop_gain(a, b, c, d)
    # one pole at G/C = 1.19 MHz, crossing near 39.8 MHz
    pole = 3e-6 / (2 * np.pi * 4e-13)
    crossing = np.sqrt((1e-4 / (2 * np.pi * 4e-13)) ** 2 - pole ** 2)
    expected = 180 - np.degrees(np.arctan(crossing / pole))
    assert measure.phase_margin_deg(frequency, gain) == pytest.approx(expected, abs=0.2)
    # a second pole at the unity crossing of the first takes about 52 degrees more
    crossing = 1e-4 / (2 * np.pi * 4e-13)
    a, b, c, d = tian_injections(frequency, 1e-4, [crossing])
    gain = measure.tian_loop_gain(a, b, c, d)
    margin = measure.phase_margin_deg(frequency, gain)
    unity = np.abs(gain)
    expected = 180 + np.degrees(np.angle(gain[np.argmin(np.abs(unity - 1))]))
    assert margin == pytest.approx(expected, abs=1)
    assert 45 < margin < 60


def test_positive_feedback_refused():
    frequency = np.logspace(2, 11, 200)
    a, b, c, d = tian_injections(frequency, -1e-4, [])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(frequency, measure.tian_loop_gain(a, b, c, d))


# ----------------------------------------------------------------------------
# Whole channel
# ----------------------------------------------------------------------------

def channel_record(hit_edges, done_at=6.05e-6, pulse_at=10e-6, idd=5e-6):
    time = np.arange(0, 17.5e-6, 1e-9)
    vdd = np.interp(time, [0, 1e-6], [0, 1.8])
    clock = np.where((time % 100e-9) < 50e-9, 0.0, 1.8)
    rst_n = np.where(time < 3.02e-6, 0.0, 1.8)
    done = np.where(time < done_at, 0.0, 1.8)
    hit = np.zeros_like(time)
    for rise, fall in hit_edges:
        hit[(time >= rise) & (time < fall)] = 1.8
    current = trapezoid_current(time, pulse_at, 2800)
    out = 0.45 + 0.02 * np.exp(-np.clip(time - 2e-6, 0, None) / 0.3e-6)
    vth = np.where(time < 8e-6, 0.0, 0.028)
    supply = np.full_like(time, idd)
    return dict(zip(measure.CHANNEL_COLUMNS,
                    (time, vdd, supply, clock, rst_n, done, hit, out, current, vth)))


def test_channel_counts_and_cycles():
    data = channel_record([(10.05e-6, 10.2e-6)])
    assert measure.hit_counts(data)[:2] == (1, 0)
    # rising edges at 3.05, 3.15, ... 6.05 us after release at 3.02 us: 31 edges
    assert measure.calibration_cycles(data) == 31
    data = channel_record([(10.05e-6, 10.2e-6), (10.3e-6, 10.4e-6), (13e-6, 13.1e-6)])
    assert measure.hit_counts(data)[:2] == (2, 1)


def test_channel_power_and_startup():
    data = channel_record([(10.05e-6, 10.2e-6)], idd=5e-6)
    assert measure.mean_power_uw(data, 12e-6, 17e-6) == pytest.approx(9.0, rel=1e-3)
    # 20 mV decaying with 0.3 us from 2 us falls under 1 mV at 2 + 0.3 ln 20 us
    expected = 2 + 0.3 * np.log(20) - 0.9
    assert measure.startup_us(data) == pytest.approx(expected, abs=0.01)


def test_channel_missing_done_fails():
    data = channel_record([(10.05e-6, 10.2e-6)], done_at=20e-6)
    with pytest.raises(measure.MeasureError):
        measure.calibration_cycles(data)


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def ramp_record(trip, low=-8e-3, high=8e-3, begin=10e-6, rate=4e3):
    time = np.arange(0, 20e-6, 2e-9)
    span = (high - low) / rate
    down = -low / rate
    vth = np.interp(time, [begin, begin + down, begin + down + span, begin + down + 2 * span],
                    [0, low, high, low])
    hit = np.where(vth < trip, 1.8, 0.0)
    return time, vth, hit


@pytest.mark.parametrize("trip", [1.5e-3, -2.5e-3])
def test_ramp_toggle_levels_both_signs(trip):
    time, vth, hit = ramp_record(trip)
    supply = np.full_like(time, 1.8)
    rising, falling = measure.ramp_toggles(time, vth, hit, supply, 9.9e-6)
    assert rising == pytest.approx(trip, abs=0.05e-3)
    assert falling == pytest.approx(trip, abs=0.05e-3)


def test_ramp_without_toggle_fails():
    time, vth, hit = ramp_record(20e-3)
    hit[:] = 1.8
    with pytest.raises(measure.MeasureError):
        measure.ramp_toggles(time, vth, hit, np.full_like(time, 1.8), 9.9e-6)


def test_trim_code_msb_first():
    data = {"vdd": np.array([1.8, 1.8])}
    for name, level in zip(measure.TRIM_COLUMNS, (1.8, 0, 0, 1.8, 1.8)):
        data[name] = np.array([0.0, level])
    assert measure.trim_code(data) == 0b10011


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.data"), 3)


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "garbled.data"), 3)


def test_short_row_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "short_row.data"), 3)


def test_command_exits_nonzero_without_data(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")
    result = subprocess.run([sys.executable, script, "pulse"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "=" not in result.stdout


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def startup_record(ramp=1e-6, end=12e-6, tau=0.5e-6, ripple=5e-3, step=2e-9, start=0.0,
                   reference_tau=0.2e-6):
    """Lines that settle exponentially after the ramp, with clock ripple."""
    time = np.arange(start, end, step)
    vdd = np.clip(time / ramp, 0, 1) * 1.8
    after = np.clip(time - ramp, 0, None)
    wave = ripple * np.sin(2 * np.pi * 10e6 * time)
    vgf = 0.9 + 50e-3 * np.exp(-after / tau) + wave
    reference = 40e-9 * (1 - 0.5 * np.exp(-after / reference_tau))
    flat = np.full_like(time, 1.0)
    return dict(zip(measure.STARTUP_COLUMNS, (time, vdd, reference, vgf, flat, 0.5 * flat, flat)))


def test_startup_known_answer_with_ripple():
    # 50 mV decaying with 0.5 us reaches 2 mV at 0.5 ln 25 us; the 5 mV ripple
    # at the clock frequency must not count
    settle = measure.startup_settle(startup_record())
    assert settle["vgf"] * 1e6 == pytest.approx(0.5 * np.log(25), abs=0.02)
    # the current starts at half its value and settles to 2 % at 0.2 ln 25 us
    assert settle["reference"] * 1e6 == pytest.approx(0.2 * np.log(25), abs=0.02)
    assert settle["vcasn"] == 0.0


@pytest.mark.parametrize("slow_tau, fast_tau", [(0.3e-6, 0.8e-6), (0.8e-6, 0.3e-6)])
def test_startup_takes_the_slower_ramp(tmp_path, slow_tau, fast_tau):
    fast = startup_record(ramp=10e-9, end=10e-6, tau=fast_tau)
    slow = startup_record(ramp=100e-6, end=110e-6, tau=slow_tau, start=90e-6, step=5e-9)
    for name, data in (("startup_fast.data", fast), ("startup_slow.data", slow)):
        write(tmp_path / name, [data[column] for column in measure.STARTUP_COLUMNS])
    figures = dict(measure.startup_figures(str(tmp_path)))
    assert figures["settle_us"] == pytest.approx(0.8 * np.log(25), abs=0.02)


def test_startup_still_moving_fails():
    with pytest.raises(measure.MeasureError):
        measure.startup_settle(startup_record(tau=20e-6))


def test_startup_missing_ramp_file_fails(tmp_path):
    data = startup_record()
    write(tmp_path / "startup_fast.data", [data[column] for column in measure.STARTUP_COLUMNS])
    with pytest.raises(measure.MeasureError):
        measure.startup_figures(str(tmp_path))


# ----------------------------------------------------------------------------
# First decision after the reset release
# ----------------------------------------------------------------------------

def release_record(step, tau, release=14.55e-6, pulse_at=19e-6):
    time = np.arange(14.3e-6, 20e-6, 2e-9)
    after = np.clip(time - release, 0, None)
    out = 0.62 + step * np.exp(-after / tau) * (time > release)
    rst = np.where(time < release, 1.8, 0.0)
    current = trapezoid_current(time, pulse_at, 1000)
    data = {"time": time, "vdd": np.full_like(time, 1.8), "csa_out": out, "rst": rst}
    return data, measure.find_pulses(time, current)


@pytest.mark.parametrize("step", [-3e-3, 3e-3])
def test_first_decision_known_answer(step):
    # 3 mV settling with 200 ns is 3 exp(-750/200) mV at the first sample
    data, pulses = release_record(step, 200e-9)
    expected = step * np.exp(-750 / 200) * 1e3
    assert measure.first_decision_mv(data, pulses, 0) == pytest.approx(expected, abs=2e-3)


def test_first_decision_slow_pixel_reads_larger():
    fast, pulses = release_record(-3e-3, 100e-9)
    slow, _ = release_record(-3e-3, 300e-9)
    assert abs(measure.first_decision_mv(slow, pulses, 0)) > 10 * abs(
        measure.first_decision_mv(fast, pulses, 0))


def test_first_decision_ignores_threshold_step_kick():
    # VTH drops 300 ns before the gain pulse and the toggle kicks csa_out
    data, pulses = release_record(-3e-3, 100e-9)
    time = data["time"]
    data["vth"] = np.where(time < 18.7e-6, 0.0, -6e-3)
    after = np.clip(time - 18.8e-6, 0, None)
    data["csa_out"] = data["csa_out"] + 0.4e-3 * np.exp(-after / 100e-9) * (time > 18.8e-6)
    expected = -3 * np.exp(-750 / 100)
    assert measure.first_decision_mv(data, pulses, 0) == pytest.approx(expected, abs=2e-3)


def test_first_decision_without_release_fails():
    data, pulses = release_record(-3e-3, 200e-9)
    data["rst"][:] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.first_decision_mv(data, pulses, 0)


# ----------------------------------------------------------------------------
# Noise terms
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, split", [
    ("m.xcopy_b.xcsa.xm1.msky130_fd_pr__nfet_01v8.1overf",
     ("m.xcopy_b.xcsa.xm1.msky130_fd_pr__nfet_01v8", "1overf")),
    ("m.xcopy_b.xcsa.xm1.msky130_fd_pr__nfet_01v8", ("m.xcopy_b.xcsa.xm1.msky130_fd_pr__nfet_01v8", None)),
    ("dleak_b_id", ("dleak_b", "id")),
    ("r.xcopy_b.xrsc.rbody_thermal", ("r.xcopy_b.xrsc.rbody", "thermal")),
])
def test_noise_names_split(name, split):
    assert measure.split_noise_name(name) == split


def test_noise_terms_known_answer():
    total, devices, parts = measure.read_noise_terms(os.path.join(CASES, "noise_terms.txt"))
    assert total == pytest.approx(3.368976e-3)
    terms = measure.noise_terms(devices, parts)
    assert terms["m1_white"] == pytest.approx(np.sqrt(8) * 1e-3, rel=1e-3)
    assert terms["m1_flicker"] == pytest.approx(1e-3, rel=1e-3)
    assert terms["m3_m4"] == pytest.approx(np.sqrt(2) * 1e-3, rel=1e-3)
    assert terms["vbp_line"] == pytest.approx(5e-4, rel=1e-3)
    assert terms["vgf_line"] == pytest.approx(np.sqrt(5) * 1e-4, rel=1e-3)
    assert terms["leakage"] == pytest.approx(2e-4, rel=1e-3)
    assert terms["other"] == pytest.approx(1e-4, rel=1e-3)
    assert terms["mf"] == 0 and terms["vcasp_line"] == 0
    power = sum(value ** 2 for value in terms.values())
    assert np.sqrt(power) == pytest.approx(total, rel=1e-3)


def test_noise_terms_must_add_up(tmp_path):
    text = open(os.path.join(CASES, "noise_terms.txt")).read()
    path = tmp_path / "noise_terms.txt"
    path.write_text(text.replace("onoise_total = 3.368976e-03", "onoise_total = 6.7e-03"))
    with pytest.raises(measure.MeasureError):
        measure.read_noise_terms(str(path))


@pytest.mark.parametrize("text", ["onoise_total = 1e-3\nonoise_total.m.x1.m1 = abc\n",
                                  "onoise_total = 1e-3\nsegmentation fault\n",
                                  "inoise_total = 1e-3\n"])
def test_noise_terms_garbled_fail(tmp_path, text):
    path = tmp_path / "noise_terms.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_noise_terms(str(path))


def test_noise_terms_missing_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_noise_terms(str(tmp_path / "noise_terms.txt"))


# ----------------------------------------------------------------------------
# Saturation margins
# ----------------------------------------------------------------------------

def margin_record(peak_drop=0.2, sign=1.0, generator=(0.3, 0.25), pulses=1):
    """M3 loses peak_drop of margin at the peak; the others keep theirs."""
    time = np.arange(0, 1e-6, 1e-9)
    current = sum(trapezoid_current(time, 0.3e-6 + n * 0.55e-6, 10000) for n in range(pulses))
    shape = np.where(time < 0.3e-6, 0.0, np.exp(-np.clip(time - 0.4e-6, 0, None) / 100e-9))
    shape = np.where((time >= 0.3e-6) & (time < 0.4e-6), (time - 0.3e-6) / 100e-9, shape)
    out = 0.6 + 0.25 * shape
    flat = np.ones_like(time)
    half = len(time) // 2
    generator_margin = np.where(np.arange(len(time)) < half, generator[0], generator[1])
    columns = [time, out, current,
               0.35 * flat, 0.10 * flat,
               0.30 * flat + 0.25 * shape, 0.08 * flat,
               sign * (0.50 - peak_drop / 0.25 * 0.25 * shape), sign * 0.15 * flat,
               sign * 0.55 * flat, sign * 0.22 * flat,
               0.45 * flat, 0.45 * flat - generator_margin]
    return columns


def test_margins_known_answer(tmp_path):
    write(tmp_path / "margins.data", margin_record())
    figures = dict(measure.margin_figures(str(tmp_path)))
    assert figures["margin_m1_base_v"] == pytest.approx(0.25, abs=1e-3)
    assert figures["margin_m2_peak_v"] == pytest.approx(0.47, abs=5e-3)
    assert figures["margin_m3_base_v"] == pytest.approx(0.35, abs=1e-3)
    assert figures["margin_m3_peak_v"] == pytest.approx(0.15, abs=5e-3)
    assert figures["margin_m4_peak_v"] == pytest.approx(0.33, abs=1e-3)
    assert figures["margin_load_peak_v"] == pytest.approx(0.15, abs=5e-3)


def test_margins_of_pmos_take_magnitudes(tmp_path):
    write(tmp_path / "margins.data", margin_record(sign=-1.0))
    figures = dict(measure.margin_figures(str(tmp_path)))
    assert figures["margin_m3_peak_v"] == pytest.approx(0.15, abs=5e-3)
    assert figures["margin_m4_base_v"] == pytest.approx(0.33, abs=1e-3)


@pytest.mark.parametrize("generator", [(0.3, 0.1), (0.1, 0.3)])
def test_generator_margin_is_the_worst(tmp_path, generator):
    write(tmp_path / "margins.data", margin_record(generator=generator))
    figures = dict(measure.margin_figures(str(tmp_path)))
    assert figures["margin_generator_v"] == pytest.approx(0.1, abs=1e-6)


def test_margins_refuse_two_pulses(tmp_path):
    write(tmp_path / "margins.data", margin_record(pulses=2))
    with pytest.raises(measure.MeasureError):
        measure.margin_figures(str(tmp_path))


def test_margins_missing_or_short_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.margin_figures(str(tmp_path))
    write(tmp_path / "margins.data", margin_record()[:11])
    with pytest.raises(measure.MeasureError):
        measure.margin_figures(str(tmp_path))


# ----------------------------------------------------------------------------
# Double counts
# ----------------------------------------------------------------------------

import double_count  # noqa: E402


def test_noise_sigma_flat_transfer():
    frequency = np.logspace(3, 9, 1201)
    gain, sample, sigma = 15.0, 4e-9, 0.5e-3
    source = np.sqrt(2 * sample) * sigma * np.abs(np.sinc(frequency * sample))
    output = gain * source
    found, total = double_count.noise_sigma(frequency, output, source, sample)
    assert found == pytest.approx(sigma, rel=1e-3)
    assert total == pytest.approx(measure.integrated_rms(frequency, output), rel=1e-9)


def test_noise_sigma_grows_as_the_transfer_falls():
    frequency = np.logspace(3, 9, 1201)
    source = np.full_like(frequency, 1e-8)
    strong, _ = double_count.noise_sigma(frequency, 10 * source, source, 4e-9)
    weak, _ = double_count.noise_sigma(frequency, 10 * source, 2 * source, 4e-9)
    assert weak == pytest.approx(2 * strong, rel=1e-6)


def test_noise_sigma_refuses_zero_input():
    frequency = np.logspace(3, 9, 101)
    with pytest.raises(measure.MeasureError):
        double_count.noise_sigma(frequency, np.ones_like(frequency), np.zeros_like(frequency), 4e-9)


def hit_record(edges_in_window, spacing=1e-6, step=1e-9):
    """hit pulses: the k-th window holds edges_in_window[k] short pulses."""
    time = np.arange(0, spacing * len(edges_in_window) + 0.5e-6, step)
    hit = np.zeros_like(time)
    for k, count in enumerate(edges_in_window):
        for n in range(count):
            begin = k * spacing + 0.1e-6 + n * 0.2e-6
            hit[(time >= begin) & (time < begin + 0.05e-6)] = 1.8
    starts = spacing * np.arange(len(edges_in_window))
    return time, hit, starts


@pytest.mark.parametrize("pattern", [[1, 2, 1, 0, 3], [3, 0, 1, 2, 1]])
def test_edges_per_hit_known_answer(pattern):
    time, hit, starts = hit_record(pattern)
    counts = double_count.edges_per_hit(time, hit, 1.8, starts, 1e-6)
    assert list(counts) == pattern
    figures = dict(double_count.count_figures(counts))
    assert figures["hits"] == 5 and figures["double_hits"] == 2
    assert figures["double_fraction"] == pytest.approx(0.4)
    assert figures["missed_hits"] == 1


def test_falling_edges_are_not_counted():
    time, hit, starts = hit_record([1, 1])
    counts = double_count.edges_per_hit(time, 1.8 - hit, 1.8, starts, 1e-6)
    assert list(counts) == [1, 1]
    hit[time < 0.12e-6] = 1.8
    assert list(double_count.edges_per_hit(time, hit, 1.8, starts, 1e-6)) == [0, 1]


def test_short_record_fails():
    time, hit, starts = hit_record([1, 1, 1])
    with pytest.raises(measure.MeasureError):
        double_count.edges_per_hit(time, hit, 1.8, starts + 1e-6, 1e-6)


def test_peak_spread_known_answer():
    time = np.arange(0, 10e-6, 1e-9)
    out = np.full_like(time, 0.6)
    starts = np.array([1e-6, 3e-6, 5e-6, 7e-6])
    for start, height in zip(starts, [0.050, 0.054, 0.046, 0.050]):
        out[(time >= start + 50e-9) & (time < start + 60e-9)] += height
    spread = double_count.peak_spread(time, out, starts)
    assert spread == pytest.approx(np.std([0.050, 0.054, 0.046, 0.050]), rel=1e-6)
    with pytest.raises(measure.MeasureError):
        double_count.peak_spread(time, out, np.array([12e-6]))


# ----------------------------------------------------------------------------
# Convergence
# ----------------------------------------------------------------------------

def pulse_record(starts, charges, taus, gain=20e-3 / 1000, rise=2e-9, end=None,
                 baseline=0.64, shift=(0.0, 0.0), step=1e-9):
    """Pulses with a decay time each; shift is (time, step) of the baseline."""
    end = starts[-1] + 2e-6 if end is None else end
    time = np.arange(0, end, step)
    out = np.full_like(time, baseline) + shift[1] * (time >= shift[0])
    current = np.zeros_like(time)
    for start, electrons, tau in zip(starts, charges, taus):
        current += trapezoid_current(time, start, electrons)
        after = np.clip(time - start, 0, None)
        shape = np.where(time < start, 0, (1 - np.exp(-after / rise)) * np.exp(-after / tau))
        out += gain * electrons * shape / np.max(shape)
    return time, out, current


def write_convergence(folder, bench_taus, reference_taus):
    charges = [300] * (len(bench_taus) - 1) + [10000]
    starts = 1e-6 + 3e-6 * np.arange(len(charges))
    for name, taus in (("convergence_bench.data", bench_taus),
                       ("convergence_reference.data", reference_taus)):
        time, out, current = pulse_record(starts, charges, taus)
        write(folder / name, [time, out, current])


def test_convergence_known_answer(tmp_path):
    # A 3 % longer decay gives 3 % on tau_f, and 3 % on the return less the
    # peak's own small shift
    write_convergence(tmp_path, [154.5e-9, 206e-9], [150e-9, 200e-9])
    figures = dict(measure.convergence_figures(str(tmp_path)))
    assert figures["convergence_tau_pct"] == pytest.approx(3.0, abs=0.15)
    assert figures["convergence_return_pct"] == pytest.approx(3.0, abs=0.3)
    assert figures["tau_f_ns"] == pytest.approx(154.5, rel=0.02)
    assert figures["reference_tau_f_ns"] == pytest.approx(150, rel=0.02)


def test_convergence_short_decay_is_negative(tmp_path):
    write_convergence(tmp_path, [145.5e-9, 200e-9], [150e-9, 200e-9])
    figures = dict(measure.convergence_figures(str(tmp_path)))
    assert figures["convergence_tau_pct"] == pytest.approx(-3.0, abs=0.15)
    assert abs(figures["convergence_return_pct"]) < 0.1
    assert figures["convergence_pct"] == figures["convergence_tau_pct"]


@pytest.mark.parametrize("bench_taus, expected", [
    ([153e-9, 145.5e-9], -3.0), ([145.5e-9, 153e-9], -3.0),
    ([154.5e-9, 147e-9], 3.0), ([147e-9, 154.5e-9], 3.0)])
def test_convergence_takes_the_worst_tau(tmp_path, bench_taus, expected):
    write_convergence(tmp_path, bench_taus + [200e-9], [150e-9, 150e-9, 200e-9])
    figures = dict(measure.convergence_figures(str(tmp_path)))
    assert figures["convergence_tau_pct"] == pytest.approx(expected, abs=0.15)


@pytest.mark.parametrize("values, expected", [([0.5, -2.0], -2.0), ([-2.0, 0.5], -2.0),
                                              ([2.0, -0.5], 2.0), ([-0.5, 2.0], 2.0)])
def test_worst_keeps_the_sign(values, expected):
    assert measure.worst(values) == expected


def test_convergence_worst_of_return_and_tau(tmp_path):
    # The return moves by about 3 %, tau_f of the 300 e pulse not at all
    write_convergence(tmp_path, [150e-9, 206e-9], [150e-9, 200e-9])
    figures = dict(measure.convergence_figures(str(tmp_path)))
    assert abs(figures["convergence_tau_pct"]) < 0.1
    assert figures["convergence_pct"] == figures["convergence_return_pct"]
    assert figures["convergence_pct"] > 2.5


def test_convergence_needs_both_runs(tmp_path):
    write_convergence(tmp_path, [150e-9, 200e-9], [150e-9, 200e-9])
    os.remove(tmp_path / "convergence_reference.data")
    with pytest.raises(measure.MeasureError):
        measure.convergence_figures(str(tmp_path))
    shutil.copy(os.path.join(CASES, "garbled.data"), tmp_path / "convergence_reference.data")
    with pytest.raises(measure.MeasureError):
        measure.convergence_figures(str(tmp_path))


def test_convergence_runs_must_match(tmp_path):
    write_convergence(tmp_path, [150e-9, 200e-9], [150e-9, 200e-9])
    time, out, current = pulse_record([1e-6, 4e-6, 7e-6], [300, 300, 10000],
                                      [150e-9, 150e-9, 200e-9])
    write(tmp_path / "convergence_reference.data", [time, out, current])
    with pytest.raises(measure.MeasureError):
        measure.convergence_figures(str(tmp_path))


# ----------------------------------------------------------------------------
# Pulse train
# ----------------------------------------------------------------------------

TRAIN_STARTS = np.concatenate(([1e-6], 2e-6 + 1e-6 * np.arange(20), [22e-6, 24e-6]))


def train_record(tau_after=150e-9, shift=0.0, length=20, threshold=28e-3):
    """The train bench's pulses, with hit high wherever csa_out is above
    the threshold; shift moves the baseline after the train."""
    charges = [300] + [2800] * length + [10000, 300]
    starts = np.concatenate((TRAIN_STARTS[:1 + length], TRAIN_STARTS[-2:]))
    taus = [150e-9] * (len(charges) - 1) + [tau_after]
    time, out, current = pulse_record(starts, charges, taus, end=starts[-1] + 0.6e-6,
                                      shift=(23.5e-6, shift))
    hit = np.where(out - 0.64 > threshold, 1.8, 0.0)
    return [time, out, current, hit, np.full_like(time, 1.8)]


def test_train_known_answer(tmp_path):
    write(tmp_path / "pulse_train.data", train_record(tau_after=157.5e-9, shift=0.4e-3))
    figures = measure.train_figures(str(tmp_path))
    hits = [value for name, value in figures if name == "train_hits"]
    assert hits == [1] * 21
    figures = dict(figures)
    assert figures["train_baseline_mv"] == pytest.approx(0.4, abs=0.02)
    assert figures["train_tau_pct"] == pytest.approx(5.0, abs=0.3)


def test_train_signs(tmp_path):
    write(tmp_path / "pulse_train.data", train_record(tau_after=142.5e-9, shift=-0.4e-3))
    figures = dict(measure.train_figures(str(tmp_path)))
    assert figures["train_baseline_mv"] == pytest.approx(-0.4, abs=0.02)
    assert figures["train_tau_pct"] == pytest.approx(-5.0, abs=0.3)


def test_train_judges_every_pulse(tmp_path):
    columns = train_record()
    time, hit = columns[0], columns[3]
    # a second edge in the fourth 2,800 e window, none in the tenth, and a
    # hit that stays high into the 10,000 e window
    hit[(time > 5.6e-6) & (time < 5.65e-6)] = 1.8
    hit[(time > 11e-6) & (time < 11.9e-6)] = 0.0
    hit[(time > 21.05e-6) & (time < 22.5e-6)] = 1.8
    write(tmp_path / "pulse_train.data", columns)
    hits = [value for name, value in measure.train_figures(str(tmp_path)) if name == "train_hits"]
    expected = [1] * 21
    expected[3], expected[9], expected[20] = 2, 0, 0
    assert hits == expected


def test_train_probes_do_not_count(tmp_path):
    # Hits on the 300 e probes are outside every judged window
    columns = train_record(threshold=3e-3)
    write(tmp_path / "pulse_train.data", columns)
    hits = [value for name, value in measure.train_figures(str(tmp_path)) if name == "train_hits"]
    assert hits == [1] * 21


def test_train_needs_the_whole_train(tmp_path):
    write(tmp_path / "pulse_train.data", train_record(length=19))
    with pytest.raises(measure.MeasureError):
        measure.train_figures(str(tmp_path))


def test_train_needs_hit_and_data(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.train_figures(str(tmp_path))
    write(tmp_path / "pulse_train.data", train_record()[:3])
    with pytest.raises(measure.MeasureError):
        measure.train_figures(str(tmp_path))


@pytest.mark.parametrize("bench", ["convergence", "pulse_train"])
def test_new_benches_exit_nonzero_without_data(tmp_path, bench):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")
    result = subprocess.run([sys.executable, script, bench], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "=" not in result.stdout
