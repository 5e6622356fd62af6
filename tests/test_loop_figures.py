import math

import numpy as np
import pytest

from dldo import loop_figures, waveform as wf

STEP = 1e-9


def synthetic(droop=0.1, overshoot=0.05, ripple=0.004, offset=0.003, startup=3e-6,
              settle=(1e-6, 2e-6), rest=1e6, peak=100e6):
    """A loop run with known figures: reset at 2 us, ramps at 12 and 17 us, end at 22 us."""
    time = np.arange(0, 22e-6, STEP)
    reset = np.where(time >= 2e-6, 1.2, 0.0)
    program = np.interp(time, [0, 12e-6, 12.5e-6, 17e-6, 17.5e-6, 22e-6], [5e-3, 5e-3, 10e-3, 10e-3, 5e-3, 5e-3])
    vref = np.full_like(time, 1.0)

    vreg = 1.0 + offset + 0.5 * ripple * np.sign(np.sin(2 * np.pi * 1e6 * time))
    vreg = np.where(time < 2e-6 + startup, 0.5, vreg)
    dip = (time >= 12.1e-6) & (time < 12.1e-6 + settle[0])
    vreg = np.where(dip, 1.0 + offset - droop, vreg)
    bump = (time >= 17.1e-6) & (time < 17.1e-6 + settle[1])
    vreg = np.where(bump, 1.0 + offset + overshoot, vreg)

    clock = np.zeros_like(time)
    for start, stop, frequency in ((2e-6, 12e-6, rest), (12e-6, 12.2e-6, peak), (12.2e-6, 22e-6, rest)):
        inside = (time >= start) & (time < stop)
        clock[inside] = 1.2 * (np.sin(2 * np.pi * frequency * (time[inside] - start) + 0.1) > 0)
    return {"time": time, "v(vreg)": vreg, "v(vref)": vref, "v(xdut.clk)": clock,
            "v(xdut.sw)": np.zeros_like(time), "v(prog)": program, "v(rst_n)": reset}


def test_known_figures():
    found = loop_figures.figures(synthetic())
    assert found["err_mv"] == pytest.approx(3.0, abs=0.3)
    assert found["ripple_mv"] == pytest.approx(4.0, abs=0.1)
    assert found["droop_mv"] == pytest.approx(100.0, abs=0.5)
    assert found["overshoot_mv"] == pytest.approx(50.0, abs=0.5)
    assert found["startup_us"] == pytest.approx(3.0, abs=0.01)
    assert found["fclk_rest_mhz"] == pytest.approx(1.0, rel=0.05)
    assert found["fclk_peak_mhz"] == pytest.approx(100.0, rel=0.05)


def test_negative_error_keeps_its_sign():
    assert loop_figures.figures(synthetic(offset=-0.006))["err_mv"] == pytest.approx(-6.0, abs=0.3)


@pytest.mark.parametrize("settle", [(1e-6, 2.5e-6), (2.5e-6, 1e-6)])
def test_settle_takes_the_longer_step(settle):
    # Each step starts 5 ns after its ramp (1 % of the program) and the excursion 100 ns after it
    assert loop_figures.figures(synthetic(settle=settle))["settle_us"] == pytest.approx(2.595, abs=0.01)


def test_unsettled_start_is_not_a_number():
    assert math.isnan(loop_figures.figures(synthetic(startup=20e-6))["startup_us"])


def test_missing_column_fails():
    data = synthetic()
    del data["v(prog)"]
    with pytest.raises(wf.WaveformError):
        loop_figures.figures(data)


def test_no_reset_release_fails():
    data = synthetic()
    data["v(rst_n)"] = np.zeros_like(data["time"])
    with pytest.raises(wf.WaveformError):
        loop_figures.figures(data)


def write(path, data, rows=None):
    names = list(data)
    lines = [" ".join(names)]
    count = len(data["time"]) if rows is None else rows
    for index in range(count):
        lines.append(" ".join(f"{data[name][index]:.9e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def test_file_round_trip(tmp_path, capsys):
    data = synthetic()
    thin = {name: values[::10] for name, values in data.items()}
    write(tmp_path / "loop.txt", thin)
    assert loop_figures.main(["x", str(tmp_path / "loop.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["droop_mv"]) == pytest.approx(100.0, abs=1.0)


def test_missing_file_fails(tmp_path):
    assert loop_figures.main(["x", str(tmp_path / "none.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write(path, synthetic(), rows=50)
    path.write_text(path.read_text().replace("e-0", "x-0", 3))
    assert loop_figures.main(["x", str(path)]) == 1


def test_truncated_row_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write(path, synthetic(), rows=50)
    text = path.read_text().splitlines()
    text[10] = " ".join(text[10].split()[:-1])
    path.write_text("\n".join(text) + "\n")
    assert loop_figures.main(["x", str(path)]) == 1


def test_start_that_settles_only_at_the_window_end_is_not_a_number():
    # In band again 0.5 us before the ramp, less than the hold time
    assert math.isnan(loop_figures.figures(synthetic(startup=9.5e-6))["startup_us"])


@pytest.mark.parametrize("span", [(12.1e-6, 17.0e-6), (17.1e-6, 22e-6)])
def test_one_unsettled_step_makes_settle_not_a_number(span):
    # A 50 mV limit cycle, wider than the band, through one step's window only
    data = synthetic()
    time = data["time"]
    inside = (time >= span[0]) & (time < span[1])
    data["v(vreg)"] = data["v(vreg)"] + np.where(inside, 0.025 * np.sign(np.sin(2 * np.pi * 2e6 * time)), 0.0)
    assert math.isnan(loop_figures.figures(data)["settle_us"])
