# ==============================================================================
# test_startup.py  start-up figures against known settling
# ==============================================================================

import numpy as np
import pytest

from keaflash import startup
from keaflash.linearity import CaptureError

VDD     = 1.2
PERIOD  = 2.5e-9
FIRST   = 0.5e-9
STEP    = 10e-12
RAMP    = 40e-9
PERIODS = 70
CODE    = 16
GAIN    = 2.0
LSB     = startup.LSB


def square(time, delay, level):
    phase = ((time - FIRST - delay) % PERIOD) / PERIOD
    return np.where((time >= FIRST + delay) & (phase < 0.5), level, 0.0)


def capture(taus=None, amplitude=10e-3, code=CODE, nbias_tau=8e-9, tap_tau=2e-9,
            between=(), wrong=(), gain=GAIN, release_edge=55):
    """Columns of a start-up run with exponential settling after the supplies.

    Each slice's threshold starts amplitude (in volts at VIN) off its place
    and settles with its own time constant from the end of the ramps (10 ns
    unless taus gives it). VIN steps a quarter LSB up and down at the end.
    """
    taus = taus or {}
    time = np.arange(0, FIRST + PERIODS * PERIOD, STEP)
    rising = np.clip(time / RAMP, 0, 1)
    after = np.clip(time - RAMP, 0, None)
    columns = {"_scale": time, "supply": VDD * rising, "top": 1.04375 * rising,
               "bottom": 0.64375 * rising, "ibias": 50e-6 * rising}
    vdda = columns["supply"]
    columns.update(vdda=vdda, vssa=np.zeros_like(time), idda=3e-3 * rising)
    columns["clkl"] = square(time, 0.1e-9, 1.0) * vdda
    columns["clkd"] = square(time, 0.25e-9, 1.0) * vdda

    level = startup.RANGE_LOW + code * LSB
    step_up = FIRST + (PERIODS - 9) * PERIOD + 1e-9
    step_down = step_up + 4 * PERIOD
    vin = np.full_like(time, level)
    vin[time > step_up] += LSB / 4
    vin[time > step_down] -= LSB / 2
    columns["vin"] = vin

    for index in range(startup.OUTPUTS):
        place = startup.RANGE_LOW + (index + 0.5) * LSB
        shift = amplitude * np.exp(-after / taus.get(index + 1, 10e-9))
        columns[f"d{index}"] = gain * (vin - place - shift)
        high = index < code
        if index + 1 in wrong:
            high = np.where(time < RAMP + 30e-9, not high, high)
        q = np.where(high, vdda, 0.0)
        qb = vdda - q
        if index + 1 in between:
            q = np.where(time < RAMP + 20e-9, vdda / 2, q)
        columns[f"q{index}"] = q
        columns[f"qb{index}"] = qb

    columns["nbias"] = 0.55 * rising - 0.3 * np.exp(-after / nbias_tau) * (time > RAMP)
    for index in range(1, startup.TAPS + 1):
        final = 0.64375 + index * 0.025
        columns[f"tap{index}"] = final * rising + 5e-3 * np.exp(-after / tap_tau) * (time > RAMP)

    # outputs follow each CLKD edge by a tenth of a period
    release = FIRST + (release_edge - 0.5) * PERIOD
    columns["rstn"] = np.where(time > release, VDD, 0.0)
    last = np.floor((time - FIRST - 0.25e-9) / PERIOD - 0.1).astype(int)
    valid = last >= release_edge + 2
    columns["valid"] = np.where(valid, VDD, 0.0)
    for bit in range(5):
        columns[f"c{bit}"] = np.where(valid & bool((code >> bit) & 1), VDD, 0.0)
    return columns


def figures(columns):
    return startup.analyse(columns, VDD)[0]


def settling_time(amplitude, tau, limit=startup.LIMIT):
    return tau * np.log(amplitude / limit)


def test_known_settling():
    found = figures(capture())
    expected = settling_time(10e-3, 10e-9) * 1e9
    assert expected < found["startup_ns"] <= expected + PERIOD * 1e9
    assert found["code"] == CODE
    assert found["slices_in_reach"] == 4
    assert found["up_ns"] == pytest.approx(RAMP * 1e9, abs=0.02)


def test_gain_is_taken_out():
    # The same threshold settling seen through half the gain settles at the
    # same edge.
    assert figures(capture(gain=1.0))["startup_ns"] == figures(capture())["startup_ns"]


@pytest.mark.parametrize("slow, fast", [(16, 17), (17, 16)])
def test_slowest_slice_decides(slow, fast):
    found = figures(capture(taus={slow: 20e-9, fast: 5e-9}))
    expected = settling_time(10e-3, 20e-9) * 1e9
    assert expected < found["startup_ns"] <= expected + PERIOD * 1e9
    assert found["startup_slice"] == slow


def test_slices_out_of_reach_do_not_count():
    # T(20) settles slowly but lies 3.5 LSB from VIN.
    assert figures(capture(taus={20: 40e-9}))["startup_ns"] == figures(capture())["startup_ns"]


def test_nbias_and_taps():
    found = figures(capture(nbias_tau=8e-9, tap_tau=2e-9))
    nbias = settling_time(0.3, 8e-9, startup.NBIAS_LIMIT) * 1e9
    taps = settling_time(5e-3, 2e-9) * 1e9
    assert nbias < found["nbias_settle_ns"] <= nbias + PERIOD * 1e9
    assert taps < found["tap_settle_ns"] <= taps + PERIOD * 1e9
    assert found["nbias_v"] == pytest.approx(0.55, abs=1e-4)


def test_decisions_and_latches():
    found = figures(capture(wrong=(3,), between=(9,)))
    assert 30 < found["decisions_right_ns"] <= 30 + PERIOD * 1e9
    assert found["sr_between_edges"] > 0
    assert 20 - PERIOD * 1e9 < found["sr_between_last_ns"] <= 20
    assert figures(capture())["sr_between_edges"] == 0


def test_codes_after_valid():
    found = figures(capture())
    assert found["codes_checked"] >= 8
    assert found["codes_wrong"] == 0


def test_idle_current():
    assert figures(capture())["idle_ma"] == pytest.approx(3.0, rel=1e-3)


def test_unsettled_end_fails():
    with pytest.raises(CaptureError, match="still moves"):
        figures(capture(taus={16: 30e-9}))


def test_negative_gain_fails():
    with pytest.raises(CaptureError, match="T\\(15\\) is not linear"):
        figures(capture(gain=-2.0))


def test_slice_settling_through_its_gain_step_fails():
    with pytest.raises(CaptureError, match="T\\(16\\) is not linear"):
        figures(capture(taus={16: 60e-9}))


def test_start_missing_fails():
    with pytest.raises(CaptureError, match="start is not in the capture"):
        figures(capture(amplitude=0.5e-3))


def test_late_decisions_fail():
    columns = capture()
    columns["q20"] = columns["vdda"].copy()
    with pytest.raises(CaptureError, match="decisions are still wrong"):
        figures(columns)


def test_source_that_never_rises_fails():
    columns = capture()
    columns["ibias"] = np.zeros_like(columns["ibias"])
    with pytest.raises(CaptureError, match="ibias ends at 0"):
        figures(columns)


def test_missing_steps_fail():
    columns = capture()
    columns["vin"] = np.full_like(columns["vin"], startup.RANGE_LOW + CODE * LSB)
    with pytest.raises(CaptureError, match="VIN steps up at 0"):
        figures(columns)


def write_capture(path, columns):
    names = startup.names()
    rows = np.column_stack([columns["_scale"]] + [columns[name] for name in names])
    np.savetxt(path, rows, header="time " + " ".join(names), comments="")


def test_post_script(tmp_path, capsys):
    write_capture(tmp_path / "startup.dat", capture())
    startup.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "startup_ns = " in out
    assert "codes_wrong = 0" in out


def test_post_script_missing_column_fails(tmp_path):
    columns = capture()
    write_capture(tmp_path / "startup.dat", columns)
    lines = (tmp_path / "startup.dat").read_text().splitlines()
    (tmp_path / "startup.dat").write_text(
        "\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(SystemExit, match="column qb30 missing"):
        startup.main([str(tmp_path)])


def test_post_script_garbled_fails(tmp_path):
    (tmp_path / "startup.dat").write_text("time supply\n0 0\n1 oops\n2 1\n3 1\n")
    with pytest.raises(SystemExit):
        startup.main([str(tmp_path)])
