# ------------------------------------------------------------------------------
# test_jitter.py  Jitter estimate from noise spectra
# ------------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("weimod_jitter", ROOT / "measure" / "weimod_jitter.py")
jitter = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(jitter)


def flat(density, low, high, per_decade=400):
    count = int(round(math.log10(high / low) * per_decade))
    return [(low * 10 ** (k / per_decade), density) for k in range(count + 1)]


def write_spectrum(path, points, columns=2):
    lines = []
    for frequency, density in points:
        fields = [frequency, density] if columns == 2 else [frequency, 99.0, frequency, density]
        lines.append(" ".join(f"{value:.10e}" for value in fields))
    path.write_text("\n".join(lines) + "\n")


FIGURES = {"cap_pf": 2.0, "icharge015_ua": 5.0, "icharge110_ua": 0.25,
           "delay015_ns": 20.0, "delay110_ns": 80.0}


# ==============================================================================
# Known answers
# ==============================================================================

def test_white_current_over_a_window():
    # white noise S integrated over T: variance S^2 T / 2
    density, window = 1e-12, 1e-6
    points = flat(density, 1e-2, 1e12)
    expected = math.sqrt(density ** 2 * window / 2)
    assert jitter.charge_rms(points, window, low=1e-2) == pytest.approx(expected, rel=0.01)


def test_band_limited_rms():
    points = flat(2e-9, 1e2, 1e9)
    assert jitter.rms(points, 1e3, 1e7) == pytest.approx(2e-9 * math.sqrt(1e7 - 1e3), rel=0.001)


def test_rms_grows_with_the_band():
    points = flat(2e-9, 1e2, 1e9)
    assert jitter.rms(points, 1e3, 1e6) < jitter.rms(points, 1e3, 1e7)


def test_jitter_parts():
    charge015 = flat(1e-12, 1e2, 1e12)
    charge110 = flat(4e-13, 1e2, 1e12)
    comparator = flat(50e-9, 1e2, 1e10)
    result = jitter.jitter(charge015, charge110, comparator, FIGURES)

    for tag, density in (("015", 1e-12), ("110", 4e-13)):
        current = FIGURES[f"icharge{tag}_ua"] * 1e-6
        capacitance = FIGURES["cap_pf"] * 1e-12
        window = capacitance * 0.5 / current
        charge = math.sqrt(density ** 2 * window / 2) / current
        band = 1 / (2 * math.pi * FIGURES[f"delay{tag}_ns"] * 1e-9)
        comparator_part = 50e-9 * math.sqrt(band - 1e3) / (current / capacitance)
        assert result[f"charge{tag}_ps"] == pytest.approx(charge * 1e12, rel=0.02)
        assert result[f"comparator{tag}_ps"] == pytest.approx(comparator_part * 1e12, rel=0.01)
        assert result[f"jitter{tag}_ps"] == pytest.approx(math.hypot(charge, comparator_part) * 1e12, rel=0.02)


def test_slower_ramp_gives_more_jitter():
    charge = flat(1e-12, 1e2, 1e12)
    comparator = flat(50e-9, 1e2, 1e10)
    result = jitter.jitter(charge, charge, comparator, FIGURES)
    assert result["jitter110_ps"] > result["jitter015_ps"]


def test_nonpositive_figure_fails():
    points = flat(1e-12, 1e2, 1e12)
    with pytest.raises(jitter.JitterError):
        jitter.jitter(points, points, points, dict(FIGURES, delay110_ns=-1.0))


# ==============================================================================
# Inputs
# ==============================================================================

def test_reads_the_named_column(tmp_path):
    path = tmp_path / "noise.txt"
    write_spectrum(path, [(1e2, 3e-9), (1e3, 2e-9)], columns=4)
    assert jitter.read_spectrum(path, column=3) == [(1e2, 3e-9), (1e3, 2e-9)]


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["1e2 3e-9\n1e3 nonsense\n", "1e3 3e-9\n1e2 2e-9\n",
                                  "1e2 3e-9\n1e3 -2e-9\n", "1e2 3e-9\n", "1e2\n1e3\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(path)


def test_spectrum_short_of_the_band_fails():
    with pytest.raises(jitter.JitterError):
        jitter.rms(flat(1e-9, 1e4, 1e9), 1e3, 1e7)
    with pytest.raises(jitter.JitterError):
        jitter.rms(flat(1e-9, 1e2, 1e6), 1e3, 1e7)


def test_last_figure_of_the_log_counts(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("cap_pf = 1.5\nnoise\ncap_pf = 1.8793e+00\n")
    assert jitter.read_figures(path, ["cap_pf"]) == {"cap_pf": 1.8793}


@pytest.mark.parametrize("text", ["other = 1\n", "cap_pf = abc\n"])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(jitter.JitterError):
        jitter.read_figures(path, ["cap_pf"])


def test_run_folder_without_spectra_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text("".join(f"{name} = 1\n" for name in jitter.FIGURES))
    assert jitter.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
