"""Tests of the noise contributor ranking"""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import noise_top  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "noise_top.py")


def write(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    return str(path)


def test_known_ranking_and_input_referral():
    # gain 10: output densities are ten times the input-referred ones
    names, rows = noise_top.read_table(os.path.join(CASES, "noise_devices.txt"))
    frequency, total, ranked = noise_top.rank(names, rows, 50e3)
    assert frequency == 50e3
    assert total == pytest.approx(20e-9)
    pair = "m.xdut.xota.xm1.msky130_fd_pr__pfet_01v8_lvt"
    sink = "m.xdut.xota.xm7.msky130_fd_pr__nfet_01v8_lvt"
    assert ranked[0] == (pytest.approx(12e-9), pair)
    assert ranked[1] == (pytest.approx(9e-9), sink)
    assert [device for _, device in ranked] == [pair, sink, "r.xdut.xr1.rbody"]


def test_order_of_columns_does_not_change_the_ranking(tmp_path):
    text = ("frequency inoise_spectrum onoise_spectrum onoise_b onoise_a\n"
            "5e4 1e-9 1e-8 3e-9 4e-9\n")
    _, _, ranked = noise_top.rank(*noise_top.read_table(write(tmp_path, text)), 5e4)
    assert [device for _, device in ranked] == ["a", "b"]
    text = ("frequency inoise_spectrum onoise_spectrum onoise_a onoise_b\n"
            "5e4 1e-9 1e-8 4e-9 3e-9\n")
    _, _, ranked = noise_top.rank(*noise_top.read_table(write(tmp_path, text)), 5e4)
    assert [device for _, device in ranked] == ["a", "b"]


def test_nearest_row_is_taken(tmp_path):
    text = ("frequency inoise_spectrum onoise_spectrum onoise_a\n"
            "4e4 1e-9 1e-9 9e-10\n"
            "5e4 2e-9 2e-9 1e-9\n"
            "6e4 1e-9 1e-9 9e-10\n")
    frequency, total, ranked = noise_top.rank(*noise_top.read_table(write(tmp_path, text)), 49e3)
    assert frequency == 5e4 and total == 2e-9 and ranked[0][0] == pytest.approx(1e-9)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "noise_top_nv" not in result.stdout


def test_garbled_table_fails(tmp_path):
    path = write(tmp_path, "frequency inoise_spectrum onoise_spectrum onoise_a\n5e4 1e-9 x 1e-9\n")
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    assert result.returncode != 0 and "noise_top_nv" not in result.stdout


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, "frequency onoise_spectrum onoise_a\n5e4 1e-9 1e-9\n")
    with pytest.raises(noise_top.TableError):
        noise_top.rank(*noise_top.read_table(path), 5e4)
