# ============================================================================
# test_plots.py                   known answers for the datasheet plots
# ============================================================================

import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import measure  # noqa: E402
import plots  # noqa: E402

CASES = os.path.join(HERE, "cases")
ELECTRON = measure.ELECTRON
CHARGES = [1000, 2000, 4000, 6000, 8000, 10000, 2800]


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def pulse_record(charges, gain=20e-3 / 1000, tau=120e-9, rise=20e-9, spacing=3e-6,
                 first=1e-6, baseline=0.45, drift=0.0, compress=0.0, step=1e-9):
    """Pulses of known height gain*Q*(1 - compress*Q/1e4) on a baseline that
    rises by drift from one pulse to the next."""
    time = np.arange(0, first + spacing * len(charges), step)
    out = baseline + drift * np.floor((time - first + spacing / 2) / spacing).clip(0)
    current = np.zeros_like(time)
    level_time = 9e-9
    for n, electrons in enumerate(charges):
        start = first + n * spacing
        level = electrons * ELECTRON / level_time
        current += np.interp(time, [start, start + 0.5e-9, start + 9.5e-9, start + 10e-9],
                             [0, level, level, 0], left=0, right=0)
        height = gain * electrons * (1 - compress * electrons / 1e4)
        after = np.clip(time - start, 0, None)
        shape = np.where(time < start, 0, (1 - np.exp(-after / rise)) * np.exp(-after / tau))
        out += height * shape / np.max(shape)
    return time, out, current


def channel_record(done_at=6.05e-6, step_at=8e-6, pulse_at=10e-6):
    time = np.arange(0, 17.5e-6, 1e-9)
    vdd = np.interp(time, [0, 1e-6], [0, 1.8])
    level = 2800 * ELECTRON / 9e-9
    current = np.interp(time, [pulse_at, pulse_at + 0.5e-9, pulse_at + 9.5e-9, pulse_at + 10e-9],
                        [0, level, level, 0], left=0, right=0)
    columns = {
        "time": time,
        "vdd": vdd,
        "idd": np.full_like(time, 5e-6),
        "clk": np.where((time % 100e-9) < 50e-9, 0.0, 1.8),
        "rst_n": np.where(time < 3.02e-6, 0.0, 1.8),
        "done": np.where(time < done_at, 0.0, 1.8),
        "hit": np.where((time > pulse_at + 50e-9) & (time < pulse_at + 200e-9), 1.8, 0.0),
        "csa_out": np.full_like(time, 0.45),
        "iq": current,
        "vth": np.where(time < step_at, 0.0, 0.028),
    }
    return columns


def write(path, names, columns):
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


# ----------------------------------------------------------------------------
# Pulse alignment
# ----------------------------------------------------------------------------

def test_each_pulse_starts_at_zero_on_its_own_baseline():
    # 7 mV of drift between pulses must not show in the aligned traces
    time, out, current = pulse_record(CHARGES, drift=7e-3)
    pulses = measure.find_pulses(time, current)
    family = plots.pulse_family(time, out, pulses)
    assert [electrons for electrons, _, _ in family] == [1000, 2000, 4000, 6000, 8000, 10000]
    for electrons, offset, rise in family:
        before = offset < 0
        assert offset[0] == pytest.approx(-100e-9, abs=1.5e-9)
        assert np.max(np.abs(rise[before])) < 0.05e-3
        assert np.max(rise) == pytest.approx(20e-3 * electrons / 1000, rel=0.01)
        # peak of (1 - exp(-t/20n)) exp(-t/120n) lies at 20n ln(7)
        assert offset[np.argmax(rise)] == pytest.approx(20e-9 * np.log(7), abs=1.5e-9)


def test_aligned_trace_ends_at_the_next_pulse():
    time, out, current = pulse_record([1000, 2000], spacing=2e-6)
    pulses = measure.find_pulses(time, current)
    offset, _ = plots.aligned_response(time, out, pulses, 0)
    assert offset[-1] == pytest.approx(2e-6, abs=2e-9)
    assert offset[-1] < pulses[1][0] - pulses[0][0]


def test_negative_response_keeps_its_sign():
    time, out, current = pulse_record([1000])
    out = 0.9 - out
    pulses = measure.find_pulses(time, current)
    _, rise = plots.aligned_response(time, out, pulses, 0)
    assert np.min(rise) == pytest.approx(-20e-3, rel=0.01)


def test_family_needs_every_charge():
    time, out, current = pulse_record([1000, 2000, 4000])
    with pytest.raises(measure.MeasureError):
        plots.pulse_family(time, out, measure.find_pulses(time, current))


# ----------------------------------------------------------------------------
# Peak line
# ----------------------------------------------------------------------------

def expected_deviation(compress):
    charges = np.array(plots.FAMILY_CHARGES, dtype=float)
    heights = charges * (1 - compress * charges / 1e4)
    slope, offset = np.polyfit(charges, heights, 1)
    line = slope * charges + offset
    return (heights - line) / line * 100


def test_straight_peaks_give_the_gain_as_slope():
    time, out, current = pulse_record(CHARGES, gain=18e-3 / 1000)
    _, heights, slope, offset, deviation = plots.peak_line(time, out, measure.find_pulses(time, current))
    assert slope * 1e6 == pytest.approx(18, rel=0.01)
    assert heights[-1] == pytest.approx(0.18, rel=0.01)
    assert np.max(np.abs(deviation)) < 0.2


@pytest.mark.parametrize("compress", [0.04, -0.04])
def test_deviation_sign_follows_the_bend(compress):
    time, out, current = pulse_record(CHARGES, compress=compress)
    deviation = plots.peak_line(time, out, measure.find_pulses(time, current))[4]
    expected = expected_deviation(compress)
    assert deviation == pytest.approx(expected, abs=0.1)
    # compression puts the middle above the line and the ends below it
    assert np.sign(deviation[0]) == -np.sign(compress)
    assert np.sign(deviation[3]) == np.sign(compress)


# ----------------------------------------------------------------------------
# Calibration sequence
# ----------------------------------------------------------------------------

def test_sequence_events_known_times():
    events = plots.sequence_events(channel_record())
    assert events["release"] == pytest.approx(3.02e-6, abs=2e-9)
    assert events["done"] == pytest.approx(6.05e-6, abs=2e-9)
    assert events["step"] == pytest.approx(8e-6, abs=2e-9)
    assert events["hit"] == pytest.approx(10e-6, abs=2e-9)


def test_sequence_out_of_order_fails():
    with pytest.raises(plots.PlotError):
        plots.sequence_events(channel_record(done_at=8.5e-6))


def test_sequence_without_done_fails():
    with pytest.raises(measure.MeasureError):
        plots.sequence_events(channel_record(done_at=20e-6))


# ----------------------------------------------------------------------------
# Run folders and data files
# ----------------------------------------------------------------------------

def test_label_of_an_extracted_run():
    label = plots.run_label(os.path.join(CASES, "plots_run_extracted"), "pulse")
    assert label == "pulse bench, ss, 1.71 V, -20 C, csa and disc extracted"


def test_label_of_a_schematic_run():
    label = plots.run_label(os.path.join(CASES, "plots_run_schematic"), "channel")
    assert label == "channel bench, tt, 1.8 V, 27 C, schematic"


def test_label_refuses_another_bench():
    with pytest.raises(plots.PlotError, match="not channel"):
        plots.run_label(os.path.join(CASES, "plots_run_extracted"), "channel")


def test_label_needs_the_deck(tmp_path):
    shutil.copy(os.path.join(CASES, "plots_run_extracted", "cells.spice"), tmp_path)
    with pytest.raises(plots.PlotError, match="run.sp: missing"):
        plots.run_label(str(tmp_path), "pulse")
    (tmp_path / "run.sp").write_text(".temp 27\n")
    with pytest.raises(plots.PlotError, match="no corner line"):
        plots.run_label(str(tmp_path), "pulse")


def test_missing_column_is_named():
    with pytest.raises(plots.PlotError, match="no column i\\(vamm\\)"):
        plots.read_columns(os.path.join(CASES, "pulse_no_current.data"), plots.PULSE_COLUMNS)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_columns(str(tmp_path / "pulse_leak.data"), plots.PULSE_COLUMNS)
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_columns(os.path.join(CASES, "garbled.data"), ("time", "v(out)"))


def test_columns_found_by_name_in_any_order(tmp_path):
    path = tmp_path / "pulse_leak.data"
    write(path, ["time", "i(vamm)", "v(out)"], [np.arange(3.0), [1.0, 2.0, 3.0], [4.0, 5.0, 6.0]])
    columns = plots.read_columns(str(path), plots.PULSE_COLUMNS)
    assert list(columns["v(out)"]) == [4.0, 5.0, 6.0]
    assert list(columns["i(vamm)"]) == [1.0, 2.0, 3.0]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run_folders(tmp_path):
    pulse = tmp_path / "pulse"
    channel = tmp_path / "channel"
    shutil.copytree(os.path.join(CASES, "plots_run_extracted"), pulse)
    shutil.copytree(os.path.join(CASES, "plots_run_schematic"), channel)
    write(pulse / "pulse_leak.data", plots.PULSE_COLUMNS, pulse_record(CHARGES))
    data = channel_record()
    write(channel / "channel.data", plots.CHANNEL_NAMES,
          [data[key] for key in measure.CHANNEL_COLUMNS])
    return pulse, channel


def test_three_plots_written(tmp_path, capsys):
    pulse, channel = run_folders(tmp_path)
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main(["plots.py", str(pulse), str(channel), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "pulse_leak.data" in printed and "channel.data" in printed
    for name in ("pulse_family.png", "peak_linearity.png", "calibration_sequence.png"):
        assert 0 < (out / name).stat().st_size < 150e3


def test_missing_data_file_fails(tmp_path, capsys):
    pulse, channel = run_folders(tmp_path)
    os.remove(channel / "channel.data")
    assert plots.main(["plots.py", str(pulse), str(channel), "--out", str(tmp_path)]) == 1
    assert "channel.data: missing" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    pulse, _ = run_folders(tmp_path)
    assert plots.main(["plots.py", str(pulse), str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
    assert "no such folder" in capsys.readouterr().err
