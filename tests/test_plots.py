import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cobquad.plots import main, plot_lock, plot_phase_noise, plot_tuning
from cobquad.waveform import WaveformError

ROOT = Path(__file__).parent.parent


def png_size(path):
    """Width and height from a PNG's IHDR chunk."""
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def tuning_csv(path, bands=16):
    # rows out of order, so each band's line must be sorted by vtune
    generator = np.random.default_rng(3)
    rows = [(band, vtune, 3.6 + 0.055 * band + 0.22 * (vtune - 0.9))
            for band in range(bands) for vtune in np.linspace(0.3, 1.5, 7)]
    lines = ["band,vtune_v,freq_ghz"]
    lines += [f"{band},{vtune:.3f},{freq:.5f}" for band, vtune, freq in
              (rows[k] for k in generator.permutation(len(rows)))]
    path.write_text("\n".join(lines) + "\n")
    return path


def lock_csv(path, cycles=40):
    lines = ["cycle,time_ns,phase_error_deg,period_error_ppm,vtune_v"]
    for cycle in range(cycles):
        settle = np.exp(-cycle / 6)
        lines.append(f"{cycle},{8.0 * (cycle + 1):.3f},{40 * settle * np.cos(cycle):.4f},"
                     f"{2000 * settle:.2f},{0.9 + 0.1 * settle:.5f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_plot_tuning(tmp_path):
    png = tmp_path / "tuning.png"
    figure = plot_tuning(tuning_csv(tmp_path / "tuning.csv"), png)
    width, height = png_size(png)
    assert 600 <= width <= 700 and 380 <= height <= 460
    lines = figure.axes[0].get_lines()
    assert len(lines) == 16
    x, y = lines[5].get_data()
    assert np.all(np.diff(x) > 0)
    np.testing.assert_allclose(y, 3.6 + 0.055 * 5 + 0.22 * (x - 0.9), atol=1e-5)


def test_plot_lock(tmp_path):
    png = tmp_path / "lock.png"
    figure = plot_lock(lock_csv(tmp_path / "lock.csv"), png)
    width, height = png_size(png)
    assert 600 <= width <= 700 and 380 <= height <= 460
    phase_axes, vtune_axes = figure.axes
    x, y = phase_axes.get_lines()[0].get_data()
    assert x[0] == 8.0 and y[0] == pytest.approx(40.0)
    assert vtune_axes.get_lines()[0].get_data()[1][0] == pytest.approx(1.0)
    assert phase_axes.get_position().y0 > vtune_axes.get_position().y0


def write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ("band,vtune_v\n0,0.3\n0,0.6\n", "no column freq_ghz"),
    ("band,vtune_v,freq_ghz\n0,0.3,3.6\n0,0.6,fast\n", "not numeric"),
    ("band,vtune_v,freq_ghz\n0,0.3,3.6\n0,0.6,nan\n", "NaN"),
    ("band,vtune_v,freq_ghz\n0,0.3,3.6\n0,0.6\n", "fields"),
    ("band,vtune_v,freq_ghz\n0,0.3,3.6\n", "data rows"),
    ("band,vtune_v,freq_ghz\n", "data rows"),
    ("", "empty"),
    ("band,vtune_v,freq_ghz\n0.5,0.3,3.6\n0.5,0.6,3.7\n", "whole"),
    ("band,vtune_v,freq_ghz\n0,0.3,3.6\n0,0.6,3.7\n1,0.3,3.65\n", "band 1"),
    ("band,vtune_v,freq_ghz,band\n0,0.3,3.6,0\n0,0.6,3.7,0\n", "more than once"),
])
def test_plot_tuning_bad_input(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        plot_tuning(write(tmp_path / "tuning.csv", text), tmp_path / "tuning.png")
    assert not (tmp_path / "tuning.png").exists()


@pytest.mark.parametrize("text, message", [
    ("cycle,time_ns,phase_error_deg,vtune_v\n0,8,1,0.9\n1,16,1,0.9\n", "no column period_error_ppm"),
    ("cycle,time_ns,phase_error_deg,period_error_ppm,vtune_v\n0,8,1,0,0.9\n1,8,1,0,0.9\n",
     "does not increase"),
    ("cycle,time_ns,phase_error_deg,period_error_ppm,vtune_v\n0,8,1,0,0.9\n1,16,x,0,0.9\n",
     "not numeric"),
])
def test_plot_lock_bad_input(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        plot_lock(write(tmp_path / "lock.csv", text), tmp_path / "lock.png")


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        plot_tuning(tmp_path / "absent.csv", tmp_path / "tuning.png")
    with pytest.raises(WaveformError, match="no such file"):
        plot_lock(tmp_path / "absent.csv", tmp_path / "lock.png")


def test_main(tmp_path, capsys):
    assert main(["tuning", str(tuning_csv(tmp_path / "t.csv")), str(tmp_path / "t.png")]) == 0
    assert png_size(tmp_path / "t.png")[0] > 0
    assert main(["lock", str(tmp_path / "absent.csv"), str(tmp_path / "l.png")]) == 1
    assert "no such file" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        main(["spectrum", "a.csv", "b.png"])


def test_module_command(tmp_path):
    csv_path = lock_csv(tmp_path / "lock.csv")
    png = tmp_path / "lock.png"
    run = subprocess.run([sys.executable, "-m", "cobquad.plots", "lock", str(csv_path), str(png)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert png_size(png)[0] > 0


def phase_noise_csv(path, points=25):
    # a 1/f^2 oscillator high-passed above 4 MHz and a flat floor, in dBc/Hz
    frequency = np.geomspace(10e3, 40e6, points)
    oscillator = -120.0 - 20 * np.log10(frequency / 1e6) - 10 * np.log10(1 + (4e6 / frequency) ** 4)
    floor = np.full(points, -130.0)
    total = 10 * np.log10(10 ** (oscillator / 10) + 10 ** (floor / 10))
    lines = ["# phase noise estimate, written by the test", "frequency_hz,total_dbc_hz,"
             "free_running_dbc_hz,oscillator_dbc_hz,reference_dbc_hz"]
    lines += [f"{f:.6g},{t:.4f},{-120.0 - 20 * np.log10(f / 1e6):.4f},{o:.4f},{r:.4f}"
              for f, t, o, r in zip(frequency, total, oscillator, floor)]
    path.write_text("\n".join(lines) + "\n")
    return path, frequency, total


def test_plot_phase_noise(tmp_path):
    csv_path, frequency, total = phase_noise_csv(tmp_path / "phase_noise.csv")
    png = tmp_path / "phase_noise.png"
    figure = plot_phase_noise(csv_path, png)
    width, height = png_size(png)
    assert 600 <= width <= 700 and 380 <= height <= 460
    axes = figure.axes[0]
    assert axes.get_xscale() == "log"
    lines = axes.get_lines()
    assert [line.get_label() for line in lines] == ["free running", "oscillator", "reference", "total"]
    x, y = lines[-1].get_data()
    np.testing.assert_allclose(x, frequency, rtol=1e-5)
    np.testing.assert_allclose(y, total, atol=1e-3)
    # the floor is the reference column, not the oscillator's
    assert np.all(lines[2].get_data()[1] == -130.0)


@pytest.mark.parametrize("text, message", [
    ("frequency_hz,oscillator_dbc_hz\n1e4,-100\n1e5,-110\n", "no column total_dbc_hz"),
    ("offset_hz,total_dbc_hz\n1e4,-100\n1e5,-110\n", "first column must be frequency_hz"),
    ("frequency_hz,total_dbc_hz,oscillator\n1e4,-100,-1\n1e5,-110,-1\n", "must end in _dbc_hz"),
    ("frequency_hz,total_dbc_hz\n1e4,-100\n1e5,loud\n", "not numeric"),
    ("frequency_hz,total_dbc_hz\n1e5,-100\n1e4,-110\n", "does not increase"),
    ("frequency_hz,total_dbc_hz\n0,-100\n1e4,-110\n", "positive"),
    ("frequency_hz,total_dbc_hz\n1e4,-100\n1e5,nan\n", "NaN"),
    ("frequency_hz,total_dbc_hz\n1e4,-100\n", "data rows"),
    ("# only a comment\n", "empty"),
    ("frequency_hz,total_dbc_hz,total_dbc_hz\n1e4,-1,-1\n1e5,-1,-1\n", "more than once"),
    ("frequency_hz,total_dbc_hz\n1e4,-100\n1e5,-110,-3\n", "fields"),
])
def test_plot_phase_noise_bad_input(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        plot_phase_noise(write(tmp_path / "phase_noise.csv", text), tmp_path / "phase_noise.png")
    assert not (tmp_path / "phase_noise.png").exists()


def test_phase_noise_command(tmp_path, capsys):
    csv_path, _, _ = phase_noise_csv(tmp_path / "phase_noise.csv")
    assert main(["phase-noise", str(csv_path), str(tmp_path / "p.png")]) == 0
    assert png_size(tmp_path / "p.png")[0] > 0
    assert main(["phase-noise", str(tmp_path / "absent.csv"), str(tmp_path / "q.png")]) == 1
    assert "no such file" in capsys.readouterr().err
