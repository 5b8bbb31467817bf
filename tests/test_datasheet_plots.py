# ------------------------------------------------------------------------------
# test_datasheet_plots.py  Charge-equation fit and run readers
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def test_fit_recovers_the_equation():
    vctrl = numpy.arange(0, 1.2, 0.005)
    toff = plots.charge_equation(vctrl, 4.9e-6, 20e-9, 0.6, 0.9)
    scale, delay, threshold, full = plots.fit_charge_equation(vctrl, toff)
    assert scale == pytest.approx(4.9e-6, rel=1e-6)
    assert delay == pytest.approx(20e-9, rel=1e-6)
    assert threshold == pytest.approx(0.6, abs=0.002)
    assert full == pytest.approx(0.9, abs=0.002)


def test_equation_ends():
    # floor C Vref / (31 I2) + t_d, plateau C Vref / I2 + t_d
    assert plots.charge_equation(0.0, 3.1e-6, 10e-9, 0.5, 0.8) == pytest.approx(110e-9)
    assert plots.charge_equation(1.0, 3.1e-6, 10e-9, 0.5, 0.8) == pytest.approx(3.11e-6)


def test_flat_sweep_fails():
    with pytest.raises(plots.PlotError):
        plots.fit_charge_equation([0.1, 0.2, 0.3], [1e-7, 1.01e-7, 1.02e-7])


def test_sweep_without_trip_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("vctrl toff\n0.1 1.8e-7\n0.2 -1\n")
    with pytest.raises(plots.PlotError):
        plots.read_sweep(path)


@pytest.mark.parametrize("text", ["vctrl toff\n0.1 1.8e-7\n0.2 x\n", "vctrl toff\n0.1\n0.2\n"])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_sweep(path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_sweep(tmp_path / "none.txt")


def test_spans_by_corner_and_temperature(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "span,tt temp=85.0,86.9,mV,schematic\n"
                    "monotonic,tt temp=85.0,0.0,,schematic\n"
                    "span,tt temp=-40.0,64.3,mV,schematic\n"
                    "span,ss_cold temp=-40.0,73.4,mV,schematic\n")
    assert plots.read_spans(path) == {"tt": [(-40.0, 64.3), (85.0, 86.9)],
                                      "ss_cold": [(-40.0, 73.4)]}


def test_span_without_temperature_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nspan,tt,77.0,mV,schematic\n")
    with pytest.raises(plots.PlotError):
        plots.read_spans(path)


def test_samples_need_their_figure(tmp_path):
    for number, text in ((1, "t015_ns = 180.0\n"), (2, "t015_ns = 1.82e+02\n")):
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "run.log").write_text(text)
    assert list(plots.read_samples(tmp_path, "tt", "t015_ns")) == [180.0, 182.0]
    (tmp_path / "tt_sample_2" / "run.log").write_text("nothing\n")
    with pytest.raises(plots.PlotError):
        plots.read_samples(tmp_path, "tt", "t015_ns")
