"""Tests of the sine fit and the chopper glitch measure"""
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sine_fit  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "sine_fit.py")


def table(tmp_path, peak, phase_deg=0.0, offset=0.0, drift=0.0, glitch=None, step=50e-9):
    """Differential peak `peak` at 1 kHz about 0.9 V; glitch = (depth, width) at 50 kHz edges"""
    lines = ["time outp outn p1"]
    count = int(1.2e-3 / step)
    for index in range(count + 1):
        time = index * step
        signal = peak * math.sin(2 * math.pi * 1e3 * time + math.radians(phase_deg))
        signal += offset + drift * time
        since_edge = (time - 5e-6) % 10e-6
        p1 = 1.8 if ((time - 5e-6) // 10e-6) % 2 == 0 else 0.0
        if glitch and since_edge < glitch[1]:
            signal *= 1 - glitch[0]
        lines.append(f"{time:.9e} {0.9 + signal / 2:.9e} {0.9 - signal / 2:.9e} {p1}")
    path = tmp_path / "out.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(path, *extra):
    return subprocess.run([sys.executable, SCRIPT, path, *extra], capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


def test_gain_of_a_known_sine_with_offset_and_drift(tmp_path):
    result = run(table(tmp_path, 0.1, phase_deg=37, offset=3e-3, drift=2.0))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_db"] == pytest.approx(20.0, abs=0.01)


def test_half_the_amplitude_reads_6_db_less(tmp_path):
    result = run(table(tmp_path, 0.05))
    assert figures(result.stdout)["gain_db"] == pytest.approx(20.0 - 6.0206, abs=0.01)


def test_input_peak_scales_the_gain(tmp_path):
    result = run(table(tmp_path, 0.1), "--input-peak", "20e-3", "--prefix", "top_")
    assert figures(result.stdout)["top_gain_db"] == pytest.approx(13.979, abs=0.01)


def test_glitch_depth_and_width(tmp_path):
    result = run(table(tmp_path, 0.1, glitch=(0.4, 0.6e-6)))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["glitch_depth_pct"] == pytest.approx(40.0, abs=1.0)
    assert values["glitch_width_us"] == pytest.approx(0.6, abs=0.1)


def test_a_rise_at_the_edge_is_no_drop(tmp_path):
    # the output moving away from zero is not a glitch toward it
    result = run(table(tmp_path, 0.1, glitch=(-0.4, 0.6e-6)))
    values = figures(result.stdout)
    assert values["glitch_depth_pct"] < 1.0
    assert values["glitch_width_us"] == 0.0


def test_fit_of_a_cosine_matches_a_sine():
    times = [index * 1e-7 for index in range(2000, 12001)]
    values = [0.2 * math.cos(2 * math.pi * 1e3 * t) for t in times]
    coefficients, _ = sine_fit.fit(times, values, 1e3)
    assert coefficients[0] == pytest.approx(0.0, abs=1e-4)
    assert coefficients[1] == pytest.approx(0.2, rel=1e-3)


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "none.txt"))
    assert result.returncode != 0 and "gain_db" not in result.stdout


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time outp outn\n0 0.9 0.9\n1e-4 0.9 x\n")
    result = run(str(path))
    assert result.returncode != 0 and "gain_db" not in result.stdout


def test_window_outside_the_run_fails(tmp_path):
    result = run(table(tmp_path, 0.1), "--start", "2e-3", "--stop", "3e-3")
    assert result.returncode != 0 and "gain_db" not in result.stdout


def test_window_shorter_than_a_period_fails(tmp_path):
    result = run(table(tmp_path, 0.1), "--start", "0.2e-3", "--stop", "0.7e-3")
    assert result.returncode != 0 and "gain_db" not in result.stdout
