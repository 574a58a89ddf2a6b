import numpy as np
import pytest

from whirl.waveform import WaveformError, clock_figures, crossings, read_table, spread_pct

COLUMNS = ("time", "v(clk)", "v(vdd)", "i(vip)")


def clock_waveform(periods, duty=0.47, vdd=1.8, edge=2e-9, ramp=1e-6, low=0.0, high=None,
                   idle=100e-6, switching=50e-6, seed=1):
    """A trapezoid clock after a supply ramp, on a variable time step, as wrdata columns.

    The clock crosses the middle of its levels exactly at each period's start and
    at duty x period after it, and every corner of the trapezoid is a sample.
    """
    high = vdd if high is None else high
    corners_time, corners_level = [0.0], [low]
    start = ramp + 50e-9
    for period in periods:
        fall = start + duty * period
        corners_time += [start - edge / 2, start + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_level += [low, high, high, low]
        start += period
    stop = start + 10e-9
    corners_time.append(stop)
    corners_level.append(low)

    # Variable time step
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.05e-9, 1.5e-9, size=int(stop / 0.05e-9))
    grid = np.concatenate(([0.0], np.cumsum(steps)))
    grid = np.unique(np.concatenate((grid[grid < stop], corners_time)))

    clock = np.interp(grid, corners_time, corners_level)
    supply = np.interp(grid, [0.0, ramp, stop], [0.0, vdd, vdd])
    current = -(idle + switching * (clock - low) / (high - low))
    return {"time": grid, "v(clk)": clock, "v(vdd)": supply, "i(vip)": current}


def write_wrdata(path, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns.values()):
        lines.append("".join(f" {value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


# Clock figures

def test_known_period_and_duty():
    figures = clock_figures(clock_waveform([96.0e-9] * 40, duty=0.47))
    assert figures.freq_mhz == pytest.approx(1e3 / 96.0, rel=0.005)
    assert figures.duty_pct == pytest.approx(47.0, rel=0.005)
    assert figures.periods >= 8


def test_duty_above_half_catches_swapped_edges():
    figures = clock_figures(clock_waveform([96.0e-9] * 40, duty=0.53))
    assert figures.duty_pct == pytest.approx(53.0, rel=0.005)


def test_power_from_known_current_and_supply():
    figures = clock_figures(clock_waveform([96.0e-9] * 40, duty=0.47, vdd=1.8, idle=100e-6, switching=50e-6))
    assert figures.power_uw == pytest.approx(1.8 * (100 + 50 * 0.47), rel=0.005)


def test_power_sign_follows_the_source_current():
    waveform = clock_waveform([96.0e-9] * 40, idle=-100e-6, switching=0.0)
    assert clock_figures(waveform).power_uw == pytest.approx(-180.0, rel=0.005)


def test_swing_in_percent_of_supply():
    figures = clock_figures(clock_waveform([96.0e-9] * 40, low=0.1, high=1.7, vdd=1.8))
    assert figures.swing_pct == pytest.approx(1.6 / 1.8 * 100, rel=0.005)


def test_only_the_settled_cycles_are_measured():
    waveform = clock_waveform([120e-9] * 25 + [96e-9] * 30)
    assert clock_figures(waveform).freq_mhz == pytest.approx(1e3 / 96.0, rel=0.005)


def test_threshold_follows_the_supply_column():
    # Levels of 0.2 and 1.0 V on slow edges reach 0.9 V only near their top,
    # so a threshold fixed at half of 1.8 V would read a duty near 31 %.
    waveform = clock_waveform([96.0e-9] * 40, duty=0.47, vdd=1.2, low=0.2, high=1.0, edge=20e-9)
    assert clock_figures(waveform).duty_pct == pytest.approx(47.0, rel=0.005)


def test_too_few_periods_is_no_steady_oscillation():
    with pytest.raises(WaveformError, match="no steady oscillation"):
        clock_figures(clock_waveform([96.0e-9] * 6))


def test_flat_output_is_no_steady_oscillation():
    waveform = clock_waveform([96.0e-9] * 40)
    waveform["v(clk)"] = np.zeros_like(waveform["time"])
    with pytest.raises(WaveformError, match="no steady oscillation"):
        clock_figures(waveform)


def test_glitch_is_no_steady_oscillation():
    waveform = clock_waveform([96.0e-9] * 40, duty=0.5)
    time = waveform["time"]
    glitch = (time > time[-1] - 300e-9) & (time < time[-1] - 299e-9)
    waveform["v(clk)"] = np.where(glitch, 1.8, waveform["v(clk)"])
    with pytest.raises(WaveformError, match="no steady oscillation"):
        clock_figures(waveform)


def test_missing_column_is_refused():
    waveform = clock_waveform([96.0e-9] * 40)
    del waveform["i(vip)"]
    with pytest.raises(WaveformError, match=r"no column i\(vip\)"):
        clock_figures(waveform)


# Crossings

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 3.0, 4.0, 7.0])
    values = np.array([0.0, 1.0, 2.0, 0.0, 0.5])
    assert crossings(time, values, 1.5, rising=True) == pytest.approx([2.0])
    assert crossings(time, values, 1.5, rising=False) == pytest.approx([3.25])
    assert crossings(time, values, 0.25, rising=True) == pytest.approx([0.25, 5.5])


def test_sample_on_the_level_is_one_crossing():
    time = np.arange(5.0)
    values = np.array([0.0, 0.9, 0.9, 1.8, 0.0])
    assert crossings(time, values, 0.9, rising=True) == pytest.approx([1.0])
    assert crossings(time, values, 0.9, rising=False) == pytest.approx([3.5])


def test_crossings_of_a_moving_level():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 1.0])
    level = np.array([0.5, 0.5, 1.5])
    assert crossings(time, values, level, rising=True) == pytest.approx([0.5])
    assert crossings(time, values, level, rising=False) == pytest.approx([1.5])


# Spread

def test_spread_with_maximum_before_minimum():
    values = {1.62: 10.6, 1.71: 10.5, 1.8: 10.4, 1.89: 10.3, 1.98: 10.2}
    assert spread_pct(values, 1.8) == pytest.approx(0.4 / 10.4 * 100)


def test_spread_with_minimum_before_maximum():
    values = {-40: 9.0, 0: 9.5, 27: 10.0, 85: 10.8, 125: 11.0}
    assert spread_pct(values, 27) == pytest.approx(2.0 / 10.0 * 100)


def test_spread_with_the_extremes_inside():
    values = {1.62: 10.4, 1.71: 10.1, 1.8: 10.3, 1.89: 10.7, 1.98: 10.5}
    assert spread_pct(values, 1.8) == pytest.approx(0.6 / 10.3 * 100)


def test_spread_without_its_reference_point_fails():
    with pytest.raises(WaveformError, match="reference point 27 is missing"):
        spread_pct({-40: 9.0, 125: 11.0}, 27)


# Reading wrdata

def test_reads_the_ngspice_layout(tmp_path):
    path = tmp_path / "osc.txt"
    rows = "".join(f" {step * 1e-10:.8e}  {0.1 * step:.8e}  {0.18 * step:.8e} {-1.6e-7 * step:.8e} \n" for step in range(12))
    path.write_text(" time            v(clk)          v(vdd)          i(vip)          \n" + rows)
    columns = read_table(path, COLUMNS)
    assert list(columns) == list(COLUMNS)
    assert columns["time"][3] == pytest.approx(3e-10)
    assert columns["i(vip)"][11] == pytest.approx(-1.76e-6)


def test_round_trip_of_a_written_file(tmp_path):
    waveform = clock_waveform([96.0e-9] * 40)
    columns = read_table(write_wrdata(tmp_path / "osc.txt", waveform), COLUMNS)
    assert clock_figures(columns).freq_mhz == pytest.approx(1e3 / 96.0, rel=0.005)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        read_table(tmp_path / "osc.txt", COLUMNS)


def test_empty_file(tmp_path):
    path = tmp_path / "osc.txt"
    path.write_text("")
    with pytest.raises(WaveformError, match="empty"):
        read_table(path, COLUMNS)


def test_header_only(tmp_path):
    path = tmp_path / "osc.txt"
    path.write_text(" time v(clk) v(vdd) i(vip)\n")
    with pytest.raises(WaveformError, match="too few rows"):
        read_table(path, COLUMNS)


def test_file_without_header(tmp_path):
    path = write_wrdata(tmp_path / "osc.txt", clock_waveform([96.0e-9] * 40))
    path.write_text(path.read_text().split("\n", 1)[1])
    with pytest.raises(WaveformError, match="not a header"):
        read_table(path, COLUMNS)


def test_header_without_a_wanted_column(tmp_path):
    waveform = clock_waveform([96.0e-9] * 40)
    del waveform["i(vip)"]
    path = write_wrdata(tmp_path / "osc.txt", waveform)
    with pytest.raises(WaveformError, match=r"no column i\(vip\)"):
        read_table(path, COLUMNS)


def test_truncated_row(tmp_path):
    path = write_wrdata(tmp_path / "osc.txt", clock_waveform([96.0e-9] * 40))
    text = path.read_text()
    path.write_text(text[: text.rstrip().rfind("  ")] + "\n")
    with pytest.raises(WaveformError, match="truncated"):
        read_table(path, COLUMNS)


def test_number_cut_short_at_the_end(tmp_path):
    # The cut leaves a number that still parses, so only the missing newline shows it
    path = write_wrdata(tmp_path / "osc.txt", clock_waveform([96.0e-9] * 40))
    path.write_text(path.read_text().rstrip()[:-3])
    with pytest.raises(WaveformError, match="truncated"):
        read_table(path, COLUMNS)


def test_garbled_field(tmp_path):
    path = write_wrdata(tmp_path / "osc.txt", clock_waveform([96.0e-9] * 40))
    lines = path.read_text().split("\n")
    lines[50] = lines[50].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError, match="line 51 has a field that is not a number"):
        read_table(path, COLUMNS)


def test_value_that_is_not_finite(tmp_path):
    waveform = clock_waveform([96.0e-9] * 40)
    waveform["v(clk)"][20] = np.nan
    path = write_wrdata(tmp_path / "osc.txt", waveform)
    with pytest.raises(WaveformError, match="not finite"):
        read_table(path, COLUMNS)


def test_time_that_does_not_increase(tmp_path):
    waveform = clock_waveform([96.0e-9] * 40)
    waveform["time"][30] = waveform["time"][29]
    path = write_wrdata(tmp_path / "osc.txt", waveform)
    with pytest.raises(WaveformError, match="time axis does not increase at line 32"):
        read_table(path, COLUMNS)


def test_too_few_rows(tmp_path):
    path = tmp_path / "osc.txt"
    path.write_text(" time v(clk) v(vdd) i(vip)\n" + " 0 0 0 0\n 1e-9 0 0 0\n")
    with pytest.raises(WaveformError, match="too few rows"):
        read_table(path, COLUMNS)
