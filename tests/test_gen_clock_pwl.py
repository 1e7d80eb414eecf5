"""Tests of the written-out clock PWL"""
import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import gen_clock_pwl  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "gen_clock_pwl.py")
COMMITTED = os.path.join(ROOT, "bench", "clock_pwl.inc")
TCLK = 5e-9
VDD = 1.8


def evaluate(token):
    # Evaluate one PWL entry: a number with a micro suffix or a brace expression
    token = token.strip("{}")
    token = re.sub(r"(\d+)u\b", r"(\1e-6)", token)
    return eval(token, {}, {"tclk": TCLK, "vdd": VDD})


def points(lines):
    text = " ".join(line.lstrip("+") for line in lines if not line.startswith("*"))
    body = text[text.index("pwl(") + 4:text.rindex(")")]
    values = [evaluate(token) for token in body.split()]
    return list(zip(values[0::2], values[1::2]))


def test_edges_and_levels():
    print("checking a 30 us clock")
    pairs = points(gen_clock_pwl.clock_lines(30))
    times = [time for time, _ in pairs]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert pairs[-1] == pytest.approx((30e-6, 0.0))

    # Count mid-supply crossings, rising first
    crossings = [(b_time, b_value > VDD / 2) for (_, a_value), (b_time, b_value) in zip(pairs, pairs[1:])
                 if (a_value > VDD / 2) != (b_value > VDD / 2)]
    assert len(crossings) == 6
    assert [rising for _, rising in crossings] == [True, False] * 3

    # Check the rising edge at 11 us in five equal steps
    start = times.index(pytest.approx(11e-6))
    ramp = pairs[start:start + 6]
    assert [time for time, _ in ramp] == pytest.approx([11e-6 + k * TCLK / 5 for k in range(6)])
    assert [value for _, value in ramp] == pytest.approx([k * VDD / 5 for k in range(6)])

    # Check the falling edge at 6 us
    start = times.index(pytest.approx(6e-6))
    assert [value for _, value in pairs[start:start + 6]] == pytest.approx([VDD - k * VDD / 5 for k in range(6)])


def test_committed_file_matches_generator():
    print("comparing bench/clock_pwl.inc with the generator")
    with open(COMMITTED) as handle:
        lines = handle.read().splitlines()
    stop = int(re.search(r"--stop-us (\d+)", lines[0]).group(1))
    assert lines[2:] == gen_clock_pwl.clock_lines(stop)
    assert len(points(lines)) == 2 + 12 * stop // 10


@pytest.mark.parametrize("stop", [0, -10, 25, 12.5, "100"])
def test_bad_stop_fails(stop):
    print(f"refusing stop={stop!r}")
    with pytest.raises(ValueError):
        gen_clock_pwl.clock_lines(stop)


def test_command_line(tmp_path):
    print("running the generator")
    output = tmp_path / "clock.inc"
    result = subprocess.run([sys.executable, SCRIPT, "--stop-us", "20", str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert len(points(output.read_text().splitlines())) == 26

    result = subprocess.run([sys.executable, SCRIPT, "--stop-us", "15", str(tmp_path / "bad.inc")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "bad.inc").exists()
