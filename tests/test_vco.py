import numpy as np
import pytest

from test_waveform import clock_waveform, write_wrdata
from whirl import vco
from whirl.waveform import WaveformError


def stepped_clock(before, after, settle_periods, step_at=3e-6, stop=6e-6):
    """A clock whose period moves from before to after in settle_periods equal steps once vctrl steps."""
    periods, moment, since = [], 1e-6 + 50e-9, 0
    while moment < stop:
        if moment < step_at:
            period = before
        else:
            since += 1
            share = min(1.0, since / settle_periods) if settle_periods else 1.0
            period = before + (after - before) * share
        periods.append(period)
        moment += period
    columns = clock_waveform(periods)
    time = columns["time"]
    columns["v(vctrl)"] = np.where(time < step_at, 0.45, 0.5)
    return columns


# Control step

def test_step_settled_in_time_passes():
    figures = vco.control_step(stepped_clock(100e-9, 97e-9, settle_periods=5))
    assert figures["change_pct"] == pytest.approx(-3.0, abs=0.1)
    assert figures["error_pct"] < 0.1
    assert figures["settle_us"] < 1.0


def test_slow_settling_reads_above_one_percent():
    figures = vco.control_step(stepped_clock(100e-9, 97e-9, settle_periods=25))
    assert figures["error_pct"] > 1.0


def test_step_without_control_step_raises():
    columns = stepped_clock(100e-9, 97e-9, settle_periods=5)
    columns["v(vctrl)"] = np.full_like(columns["time"], 0.45)
    with pytest.raises(WaveformError, match="no step"):
        vco.control_step(columns)


def test_step_that_moves_nothing_raises():
    with pytest.raises(WaveformError, match="too little"):
        vco.control_step(stepped_clock(100e-9, 99.8e-9, settle_periods=2))


def test_step_file_is_read(tmp_path):
    write_wrdata(tmp_path / vco.STEP_FILE, stepped_clock(100e-9, 97e-9, settle_periods=5))
    assert vco.vstep(tmp_path)["error_pct"] < 0.1


# Ring swing

def test_ring_swing_is_the_smaller_side():
    time = np.linspace(0, 4e-6, 4001)
    outp = 1.6 + 0.16 * np.sin(2 * np.pi * 10e6 * time)
    outn = 1.6 + 0.15 * np.sin(2 * np.pi * 10e6 * time + np.pi)
    columns = {"time": time, "v(xdut.outp)": outp, "v(xdut.outn)": outn, "v(vdd)": np.full_like(time, 1.8)}
    assert vco.ring_swing_mv(columns) == pytest.approx(300, abs=1)


# Range and sweep

def test_spare_of_the_range():
    low, high = vco.spare_pct(9.0, 12.0)
    assert low == pytest.approx((10.44 - 9.0) / 10.44 * 100)
    assert high == pytest.approx((12.0 - 10.44) / 10.44 * 100)


def test_gains_of_a_sweep():
    assert vco.gains({0.2: 8.0, 0.3: 8.8, 0.4: 9.5}) == pytest.approx([8.0, 7.0])


def test_short_sweep_raises():
    with pytest.raises(WaveformError):
        vco.gains({0.2: 8.0, 0.3: 8.8})


def test_control_for_the_target():
    assert vco.control_for({0.2: 8.0, 0.5: 10.0, 0.8: 12.0}) == pytest.approx(0.5 + 0.44 / 2 * 0.3)


def test_control_for_a_target_outside_raises():
    with pytest.raises(WaveformError, match="outside"):
        vco.control_for({0.2: 11.0, 0.5: 12.0, 0.8: 13.0})


def test_control_for_a_falling_sweep_raises():
    with pytest.raises(WaveformError, match="monotonic"):
        vco.control_for({0.2: 8.0, 0.5: 11.0, 0.8: 10.5})
