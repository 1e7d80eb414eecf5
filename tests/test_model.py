"""Tests of the model's measurements and of its parameter file"""
import math
import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
import sine_fit  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def tone(peak, hd2=0.0, hd3=0.0, sign=1.0, offset=0.0, drift=0.0, step=1e-6):
    """Two periods of 1 kHz with known harmonics, offset and drift"""
    times = [index * step for index in range(int(2e-3 / step) + 1)]
    values = []
    for time in times:
        phase = 2 * math.pi * 1e3 * time
        values.append(sign * peak * (math.sin(phase) + hd2 * math.sin(2 * phase + 0.3)
                                     + hd3 * math.sin(3 * phase + 1.1)) + offset + drift * time)
    return times, values


def test_gain_and_thd_of_a_known_tone():
    print("fitting 0.4 V with HD2 -70 dB and HD3 -66 dB")
    times, values = tone(0.4, hd2=10 ** (-70 / 20), hd3=10 ** (-66 / 20), offset=5e-3, drift=1.0)
    amplitudes = sine_fit.harmonics(times, values, 1e3, 5)
    figures = sine_fit.distortion(amplitudes)
    assert amplitudes[0] == pytest.approx(0.4, rel=1e-4)
    assert figures["hd2_db"] == pytest.approx(-70.0, abs=0.5)
    assert figures["hd3_db"] == pytest.approx(-66.0, abs=0.5)
    expected = 20 * math.log10(math.hypot(10 ** (-70 / 20), 10 ** (-66 / 20)))
    assert figures["thd_db"] == pytest.approx(expected, abs=0.5)


def test_twice_the_harmonic_reads_6_db_more():
    print("comparing HD3 of -66 dB with twice that amplitude")
    single = sine_fit.distortion(sine_fit.harmonics(*tone(0.4, hd3=5e-4), 1e3, 5))
    double = sine_fit.distortion(sine_fit.harmonics(*tone(0.4, hd3=1e-3), 1e3, 5))
    assert double["thd_db"] - single["thd_db"] == pytest.approx(6.02, abs=0.1)


def test_sign_of_the_signal_does_not_move_the_figures():
    print("fitting the same tone with both signs")
    plus = sine_fit.harmonics(*tone(0.4, hd2=1e-3), 1e3, 5)
    minus = sine_fit.harmonics(*tone(0.4, hd2=1e-3, sign=-1.0), 1e3, 5)
    assert plus == pytest.approx(minus, rel=1e-6)
    coefficients, _ = sine_fit.fit(*tone(0.4, sign=-1.0), 1e3)
    assert coefficients[0] == pytest.approx(-0.4, rel=1e-4)


def test_pure_tone_reads_no_distortion():
    print("fitting a pure tone")
    figures = sine_fit.distortion(sine_fit.harmonics(*tone(0.4), 1e3, 5))
    assert figures["thd_db"] < -150


def test_short_window_fails():
    times, values = tone(0.4)
    with pytest.raises(sine_fit.TableError):
        sine_fit.harmonics(times[:500], values[:500], 1e3, 5)


def test_parameter_file_round_trip(tmp_path):
    print("writing and reading a parameter file")
    path = tmp_path / "params.txt"
    model_bench.write_params(str(path), {"cin": 1e-11, "cfb": 1e-12}, {"rint_fast": (-0.3, 0.3, [-3e-9, 0, 3e-9])})
    scalars, tables = model_bench.read_params(str(path))
    assert scalars == {"cin": pytest.approx(1e-11), "cfb": pytest.approx(1e-12)}
    assert tables["rint_fast"][2] == pytest.approx([-3e-9, 0, 3e-9])


def test_truncated_table_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("cin 1e-11\ntable rint_fast -0.3 0.3 3\n-3e-9\n0\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.read_params(str(path))


def committed_file(tmp_path, scalars, tables):
    path = tmp_path / "committed.txt"
    model_bench.write_params(str(path), scalars, tables)
    path.write_text("# generated, with a comment line the reader skips\n" + path.read_text())
    return str(path)


BASE_SCALARS = {"cin": 1e-11, "cota": 5.8e-13, "r_hold": 2.0e3}
BASE_TABLES = {"rint_fast": (-0.3, 0.3, [-3e-9, 0.0, 3e-9])}


def test_equal_parameters_are_not_stale(tmp_path):
    print("comparing a parameter file with itself")
    path = committed_file(tmp_path, BASE_SCALARS, BASE_TABLES)
    assert model_bench.stale_parameters(path, dict(BASE_SCALARS), dict(BASE_TABLES)) == []


def test_scalar_two_percent_off_is_stale_in_both_orders(tmp_path):
    print("moving cota by 2% each way, and r_hold by 0.5%")
    for factor in (1.02, 1 / 1.02):
        path = committed_file(tmp_path, BASE_SCALARS, BASE_TABLES)
        scalars = dict(BASE_SCALARS, cota=BASE_SCALARS["cota"] * factor, r_hold=2.0e3 * 1.005)
        assert model_bench.stale_parameters(path, scalars, dict(BASE_TABLES)) == ["cota"]
        path = committed_file(tmp_path, scalars, BASE_TABLES)
        assert model_bench.stale_parameters(path, dict(BASE_SCALARS), dict(BASE_TABLES)) == ["cota"]


def test_table_point_off_is_stale(tmp_path):
    print("moving one point of rint_fast by 2% of its span")
    path = committed_file(tmp_path, BASE_SCALARS, BASE_TABLES)
    moved = {"rint_fast": (-0.3, 0.3, [-3e-9, 0.06e-9, 3e-9])}
    assert model_bench.stale_parameters(path, dict(BASE_SCALARS), moved) == ["rint_fast"]
    small = {"rint_fast": (-0.3, 0.3, [-3e-9, 0.02e-9, 3e-9])}
    assert model_bench.stale_parameters(path, dict(BASE_SCALARS), small) == []


def test_missing_parameter_is_stale_on_either_side(tmp_path):
    print("dropping g_rfb from one side, then the other")
    path = committed_file(tmp_path, BASE_SCALARS, BASE_TABLES)
    assert model_bench.stale_parameters(path, dict(BASE_SCALARS, g_rfb=5e-11), dict(BASE_TABLES)) == ["g_rfb"]
    path = committed_file(tmp_path, dict(BASE_SCALARS, g_rfb=5e-11), BASE_TABLES)
    assert model_bench.stale_parameters(path, dict(BASE_SCALARS), dict(BASE_TABLES)) == ["g_rfb"]


def test_missing_or_garbled_committed_file_fails(tmp_path):
    with pytest.raises(OSError):
        model_bench.stale_parameters(str(tmp_path / "absent.txt"), dict(BASE_SCALARS), dict(BASE_TABLES))
    path = tmp_path / "garbled.txt"
    path.write_text("cin 1e-11 extra\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.stale_parameters(str(path), dict(BASE_SCALARS), dict(BASE_TABLES))


def test_substitution_that_finds_nothing_fails():
    print("editing a copied deck")
    assert model_bench.substitute("ac dec 20 1 10meg\n", "ac dec 20 1 10meg", "ac dec 20 100 20k") == \
        "ac dec 20 100 20k\n"
    with pytest.raises(model_bench.ModelError):
        model_bench.substitute("ac dec 10 1 10meg\n", "ac dec 20 1 10meg", "ac dec 20 100 20k")


# Icarus runs of the model itself

def icarus_model(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = str(tmp_path / "model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "model/ccia_model.sv"),
                    os.path.join(ROOT, "model/ccia_model_tb.sv")], check=True)
    return binary


def run_icarus(binary, folder):
    return subprocess.run(["vvp", "-n", binary, "+stop=1000", "+out=out.txt"], cwd=folder,
                          capture_output=True, text=True)


def test_missing_parameter_file_fails(tmp_path):
    print("running the model without a parameter file")
    result = run_icarus(icarus_model(tmp_path), tmp_path)
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


@pytest.mark.parametrize("what, text, message", [
    ("a garbled parameter file", "step 1e-8\ncin 1e-11x\n", "bad line"),
    ("a parameter file without its tables", "step 1e-8\ncin 1e-11\n", ""),
])
def test_bad_parameter_file_fails(tmp_path, what, text, message):
    print(f"running the model on {what}")
    binary = icarus_model(tmp_path)
    (tmp_path / "params.txt").write_text(text)
    result = run_icarus(binary, tmp_path)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


# The itune handover shared by the large-signal bench and the model

HANDOVER = """* test profile
.param handover_start=1m handover_stop=2m measure_start=2.5m
iit vdd itune pwl(0 28n 1m 28n 1.5m 5n
+ 2m 0.2n)
"""


def test_handover_of_the_benches():
    print("reading bench/handover.inc")
    points, start = model_bench.handover_profile()
    assert start >= points[-1][0]
    assert points[0] == (0.0, pytest.approx(model_bench.bench_parameter("itune_fast")))
    assert points[-1][1] == pytest.approx(model_bench.bench_parameter("itune_slow"))
    currents = [current for _, current in points]
    assert currents == sorted(currents, reverse=True)
    assert points[-1][0] > points[1][0] > 0


def test_handover_points_in_order(tmp_path):
    print("reading a handover of four points")
    path = tmp_path / "handover.inc"
    path.write_text(HANDOVER)
    points, start = model_bench.handover_profile(str(path))
    assert start == pytest.approx(2.5e-3)
    assert [time for time, _ in points] == pytest.approx([0, 1e-3, 1.5e-3, 2e-3])
    assert [current for _, current in points] == pytest.approx([28e-9, 28e-9, 5e-9, 0.2e-9])


@pytest.mark.parametrize("what, old, new", [
    ("a garbled current", "5n", "5x"),
    ("an end off the slow setting", "0.2n)", "0.3n)"),
    ("a start off the fast setting", "0 28n 1m", "0 20n 1m"),
    ("times out of order", "1.5m 5n", "0.5m 5n"),
    ("handover_stop off the last point", "handover_stop=2m", "handover_stop=2.5m"),
    ("handover_start off the first fall", "handover_start=1m", "handover_start=0.5m"),
    ("measurements before the end", "measure_start=2.5m", "measure_start=1.5m"),
    ("no measure_start", " measure_start=2.5m", ""),
    ("no pwl source", "iit vdd itune", "iib vdd itune"),
    ("an odd count of numbers", "+ 2m 0.2n)", "+ 2m)"),
])
def test_bad_handover_fails(tmp_path, what, old, new):
    print(f"reading a handover with {what}")
    assert old in HANDOVER
    path = tmp_path / "handover.inc"
    path.write_text(HANDOVER.replace(old, new))
    with pytest.raises(model_bench.ModelError):
        model_bench.handover_profile(str(path))


def test_missing_handover_fails(tmp_path):
    with pytest.raises(OSError):
        model_bench.handover_profile(str(tmp_path / "handover.inc"))


def run_chopping(binary, folder, *extra):
    shutil.copy(os.path.join(ROOT, "tests/cases/model_params_tt.txt"), folder / "params.txt")
    return subprocess.run(["vvp", "-n", binary, "+mode=chop", "+stop=2000", "+tick=10",
                           "+out=out.txt", *extra], cwd=folder, capture_output=True, text=True)


def test_chopping_model_follows_a_handover(tmp_path):
    print("running the chopping model for 2 us on a three-point handover")
    (tmp_path / "handover.txt").write_text("0 2.8e-8\n1e-3 2.8e-8\n2e-3 2e-10\n")
    result = run_chopping(icarus_model(tmp_path), tmp_path, "+handover=handover.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    assert len((tmp_path / "out.txt").read_text().splitlines()) > 10


@pytest.mark.parametrize("what, text, message", [
    ("no handover", None, "needs +handover"),
    ("times out of order", "0 2.8e-8\n2e-3 1e-9\n1e-3 2e-10\n", "bad point"),
    ("a garbled current", "0 2.8e-8\n1e-3 2e-10x\n", "bad point"),
    ("one setting only", "0 2.8e-8\n1e-3 2.8e-8\n", "does not go"),
])
def test_chopping_model_with_a_bad_handover_fails(tmp_path, what, text, message):
    print(f"running the chopping model with {what}")
    binary = icarus_model(tmp_path)
    extra = []
    if text is not None:
        (tmp_path / "handover.txt").write_text(text)
        extra = ["+handover=handover.txt"]
    result = run_chopping(binary, tmp_path, *extra)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
