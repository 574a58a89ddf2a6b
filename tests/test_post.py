import re
import subprocess
import sys
from pathlib import Path

import pytest

from test_waveform import clock_waveform, write_wrdata
from whirl import post
from whirl.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=")

SUPPLY_PERIODS_NS = {1.62: 96.4, 1.71: 96.2, 1.8: 96.0, 1.89: 95.9, 1.98: 95.7}
TEMP_PERIODS_NS = {-40: 91.0, 0: 94.0, 27: 96.0, 60: 98.5, 90: 101.0, 125: 104.0}


@pytest.fixture
def run_post(post_module):
    return lambda bench, folder: post_module("whirl.post", bench, folder)


def figures_of(done):
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    printed = {}
    for line in done.stdout.splitlines():
        name, value = re.fullmatch(r"(\w+) = (\S+)", line).groups()
        assert name not in printed
        printed[name] = float(value)
    return printed


def assert_fails_plainly(done, message):
    assert done.returncode != 0
    assert done.stdout == ""
    assert re.search(message, done.stderr), done.stderr
    assert not [line for line in done.stderr.splitlines() if FIGURE.match(line)]


def supply_folder(folder, periods=SUPPLY_PERIODS_NS):
    for index, (volts, period) in enumerate(periods.items()):
        write_wrdata(folder / f"supply_{index}.txt", clock_waveform([period * 1e-9] * 40, vdd=volts, seed=index + 1))
    return folder


def temp_folder(folder, periods=TEMP_PERIODS_NS):
    for celsius, period in periods.items():
        write_wrdata(folder / f"temp_{celsius}.txt", clock_waveform([period * 1e-9] * 40, seed=celsius + 50))
    return folder


# osc

def test_osc_prints_its_four_figures(tmp_path, run_post):
    write_wrdata(tmp_path / "osc.txt", clock_waveform([96.0e-9] * 40, duty=0.47, idle=100e-6, switching=50e-6))
    printed = figures_of(run_post("osc", tmp_path))
    assert list(printed) == ["freq_mhz", "duty_pct", "swing_pct", "power_uw"]
    assert printed["freq_mhz"] == pytest.approx(1e3 / 96.0, rel=0.005)
    assert printed["duty_pct"] == pytest.approx(47.0, rel=0.005)
    assert printed["swing_pct"] == pytest.approx(100.0, rel=0.005)
    assert printed["power_uw"] == pytest.approx(1.8 * (100 + 50 * 0.47), rel=0.005)


def test_osc_without_its_waveform_fails(tmp_path, run_post):
    assert_fails_plainly(run_post("osc", tmp_path), "no such waveform file")


def test_osc_with_a_garbled_waveform_fails(tmp_path, run_post):
    path = write_wrdata(tmp_path / "osc.txt", clock_waveform([96.0e-9] * 40))
    path.write_text(path.read_text().replace("e-0", "?-0", 1))
    assert_fails_plainly(run_post("osc", tmp_path), "not a number")


def test_osc_with_a_truncated_waveform_fails(tmp_path, run_post):
    path = write_wrdata(tmp_path / "osc.txt", clock_waveform([96.0e-9] * 40))
    path.write_text(path.read_text()[:-40])
    assert_fails_plainly(run_post("osc", tmp_path), "truncated")


def test_osc_that_never_oscillates_fails(tmp_path, run_post):
    write_wrdata(tmp_path / "osc.txt", clock_waveform([96.0e-9] * 4))
    assert_fails_plainly(run_post("osc", tmp_path), "no steady oscillation")


def test_post_without_a_run_folder_fails():
    done = subprocess.run([sys.executable, "-m", "whirl.post", "osc"], cwd=ROOT, env={"PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert_fails_plainly(done, "SIGNOFF_DIR is not set")


def test_post_of_an_unknown_bench_fails(tmp_path, run_post):
    assert_fails_plainly(run_post("loop", tmp_path), "usage")


# supply

def test_supply_spread_relative_to_1v8(tmp_path, run_post):
    printed = figures_of(run_post("supply", supply_folder(tmp_path)))
    frequencies = {volts: 1e3 / period for volts, period in SUPPLY_PERIODS_NS.items()}
    expected = (max(frequencies.values()) - min(frequencies.values())) / frequencies[1.8] * 100
    assert printed["spread_pct"] == pytest.approx(expected, rel=1e-4)
    assert printed["freq_1v62_mhz"] == pytest.approx(frequencies[1.62], rel=0.005)
    assert printed["freq_1v8_mhz"] == pytest.approx(frequencies[1.8], rel=0.005)
    assert len(printed) == 6


def test_supply_spread_with_the_fastest_point_first_and_last(tmp_path, run_post):
    rising = dict(zip(SUPPLY_PERIODS_NS, sorted(SUPPLY_PERIODS_NS.values())))
    falling = dict(zip(SUPPLY_PERIODS_NS, sorted(SUPPLY_PERIODS_NS.values(), reverse=True)))
    for name, periods in (("rising", rising), ("falling", falling)):
        folder = tmp_path / name
        folder.mkdir()
        printed = figures_of(run_post("supply", supply_folder(folder, periods)))
        expected = (1e3 / 95.7 - 1e3 / 96.4) / (1e3 / periods[1.8]) * 100
        assert printed["spread_pct"] == pytest.approx(expected, rel=1e-4)


def test_supply_with_a_missing_point_fails(tmp_path, run_post):
    supply_folder(tmp_path)
    (tmp_path / "supply_4.txt").unlink()
    assert_fails_plainly(run_post("supply", tmp_path), "4 supply waveforms where exactly 5")


def test_supply_with_an_extra_point_fails(tmp_path, run_post):
    supply_folder(tmp_path)
    write_wrdata(tmp_path / "supply_5.txt", clock_waveform([96.0e-9] * 40, vdd=2.07))
    assert_fails_plainly(run_post("supply", tmp_path), "6 supply waveforms where exactly 5")


def test_supply_with_a_repeated_point_fails(tmp_path, run_post):
    supply_folder(tmp_path)
    write_wrdata(tmp_path / "supply_0.txt", clock_waveform([96.0e-9] * 40, vdd=1.8))
    assert_fails_plainly(run_post("supply", tmp_path), "a second waveform at 1.8 V")


def test_supply_off_the_points_fails(tmp_path, run_post):
    supply_folder(tmp_path)
    write_wrdata(tmp_path / "supply_0.txt", clock_waveform([96.0e-9] * 40, vdd=1.65))
    assert_fails_plainly(run_post("supply", tmp_path), "none of the points")


def test_empty_supply_folder_fails(tmp_path):
    with pytest.raises(WaveformError, match="0 supply waveforms"):
        post.supply(tmp_path)


# temp

def test_temp_spread_and_points(tmp_path, run_post):
    printed = figures_of(run_post("temp", temp_folder(tmp_path)))
    assert list(printed) == ["spread_pct", "freq_m40c_mhz", "freq_0c_mhz", "freq_27c_mhz", "freq_60c_mhz",
                             "freq_90c_mhz", "freq_125c_mhz"]
    expected = (1e3 / 91.0 - 1e3 / 104.0) / (1e3 / 96.0) * 100
    assert printed["spread_pct"] == pytest.approx(expected, rel=1e-4)
    assert printed["freq_m40c_mhz"] == pytest.approx(1e3 / 91.0, rel=0.005)


def test_temp_spread_with_the_fastest_point_at_either_end(tmp_path, run_post):
    hot_fast = dict(zip(TEMP_PERIODS_NS, sorted(TEMP_PERIODS_NS.values(), reverse=True)))
    hot_fast[27] = 96.0
    printed = figures_of(run_post("temp", temp_folder(tmp_path, hot_fast)))
    expected = (1e3 / 91.0 - 1e3 / 104.0) / (1e3 / 96.0) * 100
    assert printed["spread_pct"] == pytest.approx(expected, rel=1e-4)
    assert printed["freq_125c_mhz"] == pytest.approx(1e3 / 91.0, rel=0.005)


def test_temp_without_27c_fails(tmp_path, run_post):
    periods = dict(TEMP_PERIODS_NS)
    del periods[27]
    periods[40] = 97.0
    assert_fails_plainly(run_post("temp", temp_folder(tmp_path, periods)), "no temperature waveform at 27 C")


def test_temp_with_too_few_points_fails(tmp_path, run_post):
    periods = dict(TEMP_PERIODS_NS)
    del periods[60]
    assert_fails_plainly(run_post("temp", temp_folder(tmp_path, periods)), "5 temperature waveforms where at least 6")


def test_temp_without_an_end_fails(tmp_path, run_post):
    periods = dict(TEMP_PERIODS_NS)
    del periods[125]
    periods[100] = 102.0
    assert_fails_plainly(run_post("temp", temp_folder(tmp_path, periods)), "no temperature waveform at 125 C")


def test_temp_with_an_unreadable_name_fails(tmp_path, run_post):
    temp_folder(tmp_path)
    write_wrdata(tmp_path / "temp_hot.txt", clock_waveform([96.0e-9] * 40))
    assert_fails_plainly(run_post("temp", tmp_path), "does not give a temperature")


def test_temp_with_a_broken_point_fails(tmp_path, run_post):
    temp_folder(tmp_path)
    (tmp_path / "temp_60.txt").write_text("")
    assert_fails_plainly(run_post("temp", tmp_path), "temp_60.txt: the waveform file is empty")
