"""Datasheet curve readers"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import curves  # noqa: E402


def write_pairs(path, frequency, *values):
    columns = []
    for value in values:
        columns += [frequency, value]
    np.savetxt(path, np.column_stack(columns))


def single_pole(frequency, gain_db, pole_hz):
    response = 10 ** (gain_db / 20) / (1 + 1j * frequency / pole_hz)
    return 20 * np.log10(np.abs(response)), np.degrees(np.angle(response))


def test_upper_corner_of_a_single_pole(tmp_path):
    frequency = np.logspace(1, 8, 281)
    gain, phase = single_pole(frequency, 34, 2e6)
    write_pairs(tmp_path / "ac.dat", frequency, gain, phase)
    read_frequency, (read_gain, read_phase) = curves.load_columns(tmp_path / "ac.dat", 2)
    assert curves.upper_corner(read_frequency, read_gain) == pytest.approx(2e6, rel=0.02)
    assert np.interp(2e6, read_frequency, read_phase) == pytest.approx(-45, abs=1)


def test_upper_corner_needs_a_fall():
    frequency = np.logspace(1, 8, 50)
    with pytest.raises(curves.CurveError):
        curves.upper_corner(frequency, np.full(50, 34.0))


@pytest.mark.parametrize("worst_at", [2e3, 5e5])
def test_worst_rejection_in_either_place(worst_at):
    frequency = np.logspace(2, 7, 101)
    rejection = np.full(101, 60.0)
    rejection[np.argmin(abs(frequency - worst_at))] = 45.0
    rejection[np.argmin(abs(frequency - 5e6))] = 20.0
    worst, where = curves.worst_rejection(frequency, rejection)
    assert worst == 45.0
    assert where == pytest.approx(worst_at, rel=0.07)


def test_missing_file_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.load_columns(tmp_path / "none.dat", 1)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "psrr.dat").write_text("1e3 50\nnot a number\n1e5 55\n")
    with pytest.raises(curves.CurveError):
        curves.load_columns(tmp_path / "psrr.dat", 1)


def test_wrong_column_count_fails(tmp_path):
    frequency = np.logspace(2, 6, 10)
    write_pairs(tmp_path / "ac.dat", frequency, frequency * 0)
    with pytest.raises(curves.CurveError):
        curves.load_columns(tmp_path / "ac.dat", 2)


def test_mismatched_axes_fail(tmp_path):
    frequency = np.logspace(2, 6, 10)
    np.savetxt(tmp_path / "ac.dat", np.column_stack([frequency, frequency * 0, frequency * 2, frequency * 0]))
    with pytest.raises(curves.CurveError):
        curves.load_columns(tmp_path / "ac.dat", 2)


def test_missing_corner_fails(tmp_path):
    frequency = np.logspace(2, 7, 30)
    for corner in ("tt", "ss_cold"):
        (tmp_path / corner).mkdir()
        write_pairs(tmp_path / corner / "psrr.dat", frequency, np.full(30, 50.0))
    assert curves.main(["psrr", str(tmp_path), "--picture", str(tmp_path / "p.png"), "--title", "t"]) == 1
    assert not (tmp_path / "p.png").exists()


def test_density_at_a_known_point():
    frequency = np.logspace(2, 7, 51)
    density = 5e-9 * np.sqrt(1 + 1e4 / frequency)
    assert curves.density_at(frequency, density, 1e4) == pytest.approx(5e-9 * np.sqrt(2), rel=0.01)
    assert curves.density_at(frequency, density, 1e5) == pytest.approx(5e-9 * np.sqrt(1.1), rel=0.01)


def test_density_outside_the_sweep_fails():
    frequency = np.logspace(2, 4, 21)
    with pytest.raises(curves.CurveError):
        curves.density_at(frequency, np.full(21, 1e-9), 1e5)


def test_picture_names_its_generator_and_source(tmp_path):
    from PIL import Image

    frequency = np.logspace(2, 7, 30)
    for corner in curves.CORNERS:
        (tmp_path / corner).mkdir()
        write_pairs(tmp_path / corner / "psrr.dat", frequency, np.full(30, 50.0))
    title = "PSRR, bench/psrr.spice, signoff sim at 1234abc"
    assert curves.main(["psrr", str(tmp_path), "--picture", str(tmp_path / "p.png"), "--title", title]) == 0
    text = Image.open(tmp_path / "p.png").text
    assert text["Title"] == f"{title}, tools/curves.py"
    assert text["Software"] == "tools/curves.py"
    assert curves.caption(text["Title"]) == text["Title"]
