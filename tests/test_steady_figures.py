import numpy as np
import pytest

from dldo import steady_figures, waveform as wf

STEP = 1e-9


def synthetic(offset=-0.004, ripple=0.030, rate=12e6, length=8e-6):
    """A steady run with known figures: a square ripple and a square clock."""
    time = np.arange(0, length, STEP)
    vreg = 1.0 + offset + 0.5 * ripple * np.sign(np.sin(2 * np.pi * 1e6 * time + 0.2))
    clock = 1.2 * (np.sin(2 * np.pi * rate * time + 0.1) > 0)
    return {"time": time, "v(vreg)": vreg, "v(vref)": np.full_like(time, 1.0), "v(xdut.clk)": clock}


def test_known_figures():
    found = steady_figures.figures(synthetic())
    assert found["err1_mv"] == pytest.approx(-4.0, abs=0.3)
    assert found["ripple1_mv"] == pytest.approx(30.0, abs=0.1)
    assert found["fclk1_mhz"] == pytest.approx(12.0, rel=0.01)


def test_sign_and_scale():
    high = steady_figures.figures(synthetic(offset=0.006, ripple=0.060, rate=24e6))
    low = steady_figures.figures(synthetic(offset=-0.006, ripple=0.015, rate=6e6))
    assert high["err1_mv"] == pytest.approx(6.0, abs=0.3)
    assert low["err1_mv"] == pytest.approx(-6.0, abs=0.3)
    assert high["ripple1_mv"] == pytest.approx(4 * low["ripple1_mv"], rel=0.01)
    assert high["fclk1_mhz"] == pytest.approx(4 * low["fclk1_mhz"], rel=0.02)


def test_run_shorter_than_window():
    with pytest.raises(wf.WaveformError):
        steady_figures.figures(synthetic(length=4e-6))


def test_missing_clock(tmp_path):
    data = synthetic()
    del data["v(xdut.clk)"]
    with pytest.raises(wf.WaveformError):
        steady_figures.figures(data)


def test_garbled_file(tmp_path):
    path = tmp_path / "loop1ma.txt"
    path.write_text("time v(vreg) v(vref) v(xdut.clk)\n0 1.0 1.0\n1e-9 1.0 1.0 0\n")
    assert steady_figures.main(["steady_figures", str(path)]) == 1
