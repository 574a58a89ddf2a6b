import re
from pathlib import Path

import numpy as np
import pytest

from whirl.trim import MAXIMUM_RUNS, TARGET_MHZ, TrimError, best_code, search, walk

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


class Table:
    """A code to frequency table that counts its runs."""

    def __init__(self, frequencies):
        self.frequencies = list(frequencies)
        self.calls = []

    def __call__(self, code):
        assert code not in self.calls, f"code {code} was run twice"
        self.calls.append(code)
        return self.frequencies[code]


def geometric(at_nominal, step=0.032):
    return [at_nominal * (1 + step) ** (code - 8) for code in range(16)]


def brute_force(frequencies, target=TARGET_MHZ):
    return min(range(16), key=lambda code: (abs(frequencies[code] - target), abs(code - 8), code))


# Search on tables

def test_bisection_starts_at_8_then_4_or_12():
    slow = Table(geometric(9.0))
    search(slow)
    assert slow.calls[:2] == [8, 12]
    fast = Table(geometric(12.0))
    search(fast)
    assert fast.calls[:2] == [8, 4]


@pytest.mark.parametrize("at_nominal", [7.0, 8.3, 9.1, 9.7, 10.2, 10.44, 10.7, 11.3, 12.1, 13.5, 15.0])
def test_right_code_within_seven_runs(at_nominal):
    table = Table(geometric(at_nominal))
    result = search(table)
    assert result.code == brute_force(table.frequencies)
    assert result.runs == len(table.calls) <= MAXIMUM_RUNS
    assert result.untrimmed_pct == pytest.approx((at_nominal - TARGET_MHZ) / TARGET_MHZ * 100)


def test_right_code_on_random_monotone_tables():
    generator = np.random.default_rng(7)
    for _ in range(300):
        steps = generator.uniform(0.005, 0.08, size=15)
        frequencies = list(generator.uniform(6.0, 12.0) * np.cumprod(np.concatenate(([1.0], 1 + steps))))
        table = Table(frequencies)
        result = search(table)
        assert result.code == brute_force(frequencies)
        assert len(table.calls) <= MAXIMUM_RUNS


def test_target_above_the_range_picks_15():
    table = Table(geometric(7.0))
    result = search(table)
    assert result.code == 15
    assert result.error_pct == pytest.approx((TARGET_MHZ - table.frequencies[15]) / TARGET_MHZ * 100)
    assert result.error_pct > 2


def test_target_below_the_range_picks_0():
    table = Table(geometric(16.0))
    result = search(table)
    assert result.code == 0
    assert result.error_pct == pytest.approx((table.frequencies[0] - TARGET_MHZ) / TARGET_MHZ * 100)
    assert result.runs == 5


@pytest.mark.parametrize("best, side", [(5, +1), (5, -1), (11, +1), (11, -1)])
def test_best_code_above_and_below_the_target_on_both_sides_of_8(best, side):
    # Codes run 3.2 % apart and the best one sits 1 % from the target, on the given side
    at_best = TARGET_MHZ * (1 + side * 0.01)
    frequencies = [at_best * 1.032 ** (code - best) for code in range(16)]
    result = search(Table(frequencies))
    assert result.code == best
    assert result.error_pct == pytest.approx(1.0)
    assert result.freq_mhz == pytest.approx(at_best)


def test_tie_goes_to_the_code_nearer_8():
    # The target sits halfway between codes 9 and 10, then between 6 and 7
    above = [9.5 + 0.5 * (code - 9) if code <= 9 else 10.5 + 0.5 * (code - 10) for code in range(16)]
    assert search(Table(above), target=10.0).code == 9
    below = [9.5 + 0.5 * (code - 6) if code <= 6 else 10.5 + 0.5 * (code - 7) for code in range(16)]
    assert search(Table(below), target=10.0).code == 7


def test_tie_between_7_and_9_goes_to_the_lower_code():
    assert best_code({9: 10.5, 7: 9.5, 8: 11.0}, target=10.0) == 7


def test_untrimmed_error_is_signed():
    assert search(Table(geometric(9.9))).untrimmed_pct < 0
    assert search(Table(geometric(11.0))).untrimmed_pct > 0


def test_uneven_table_stays_within_seven_runs():
    frequencies = [10.44 + 0.3 * ((code * 7) % 5 - 2) for code in range(16)]
    table = Table(frequencies)
    result = search(table)
    assert len(table.calls) <= MAXIMUM_RUNS
    assert result.code == best_code({code: frequencies[code] for code in table.calls})


def test_run_that_gives_no_frequency_fails():
    with pytest.raises(TrimError, match="code 8 gave a frequency of nan"):
        search(lambda code: float("nan"))
    with pytest.raises(TrimError, match="code 8 gave a frequency of 0.0"):
        search(lambda code: 0.0)


def test_failed_run_stops_the_search():
    def failing(code):
        raise RuntimeError(f"simulation of code {code} failed")

    with pytest.raises(RuntimeError, match="code 8 failed"):
        search(failing)


# Command bench with ngspice

def stand_in_frequency(code):
    return 9.9 / (0.72 + 0.04 * (15 - code))


@pytest.fixture
def run_bench(command_bench):
    def run(folder, **changes):
        stand_ins = {"WHIRL_TOP": str(CASES / "stand_in_top.spice"), "WHIRL_OSC_DECK": str(CASES / "stand_in_osc.sp")}
        return command_bench("benches/trim.py", folder, **{**stand_ins, **changes})

    return run


def test_bench_on_the_stand_in(tmp_path, run_bench):
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    printed = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in done.stdout.splitlines())
    assert list(printed) == ["error_pct", "code", "untrimmed_pct", "runs"]

    expected = search(stand_in_frequency)
    assert int(printed["code"]) == expected.code == 9
    assert int(printed["runs"]) == expected.runs == 4
    assert float(printed["error_pct"]) == pytest.approx(expected.error_pct, abs=0.02)
    assert float(printed["untrimmed_pct"]) == pytest.approx(expected.untrimmed_pct, abs=0.02)

    # Each code's deck includes the header, the netlist and the load by whole paths, ends with its code and keeps its waveform
    for code in (8, 12, 10, 9):
        deck = (tmp_path / f"trim_code{code}.sp").read_text().splitlines()
        includes = [line for line in deck if line.lower().startswith(".inc")]
        assert includes == [f'.include "{CASES / name}"' for name in ("stand_in_header.spice", "stand_in_cells.spice", "stand_in_load.spice")]
        assert "set num_threads=1" in deck
        assert deck[-2:] == [f".param code={code}", ".end"]
        assert (tmp_path / f"osc_code{code}.txt").is_file()
    assert not (tmp_path / "osc.txt").exists()


def test_bench_fails_when_ngspice_fails(tmp_path, run_bench):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    done = run_bench(tmp_path, SIGNOFF_NETLIST=str(empty))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "code 8: ngspice" in done.stderr


def test_bench_fails_without_a_waveform(tmp_path, run_bench):
    deck = tmp_path / "quiet_osc.sp"
    deck.write_text((CASES / "stand_in_osc.sp").read_text().replace("wrdata osc.txt", "echo no"))
    done = run_bench(tmp_path, WHIRL_OSC_DECK=str(deck))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "wrote no osc.txt" in done.stderr


def test_bench_fails_on_an_error_that_ngspice_only_logs(tmp_path, run_bench):
    # ngspice exits with 0 after an unknown command in .control
    deck = tmp_path / "misspelt_osc.sp"
    deck.write_text((CASES / "stand_in_osc.sp").read_text().replace("wrdata osc.txt v(clk) v(vdd) i(vip)", "wrdata osc.txt v(clk) v(vdd) i(vip)\nplotx v(clk)"))
    done = run_bench(tmp_path, WHIRL_OSC_DECK=str(deck))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no such command" in done.stderr


def test_bench_fails_on_a_supply_off_the_corner(tmp_path, run_bench):
    done = run_bench(tmp_path, SIGNOFF_VDD="1.62")
    assert done.returncode != 0
    assert "not at the corner's 1.62 V" in done.stderr


def test_bench_without_its_settings_fails(tmp_path, run_bench):
    done = run_bench(tmp_path, SIGNOFF_HEADER="")
    assert done.returncode != 0
    assert "SIGNOFF_HEADER not set" in done.stderr


# Walk from a predicted code, as whirl_vco's search

@pytest.mark.parametrize("at_nominal", [7.0, 8.3, 9.1, 9.7, 10.2, 10.44, 10.7, 11.3, 12.1, 13.5, 15.0])
def test_walk_finds_the_nearest_code(at_nominal):
    table = Table(geometric(at_nominal, 0.05))
    result = walk(table, 5.0)
    assert result.code == brute_force(table.frequencies)
    assert result.runs == len(table.calls)


def test_walk_costs_at_most_three_runs_when_the_step_is_right():
    for at_nominal in np.linspace(7.5, 14.5, 40):
        table = Table(geometric(at_nominal, 0.05))
        assert walk(table, 5.0).runs <= 3


def test_walk_is_exact_on_random_monotone_tables():
    generator = np.random.default_rng(13)
    for _ in range(300):
        steps = generator.uniform(0.005, 0.08, size=15)
        frequencies = list(generator.uniform(6.0, 12.0) * np.cumprod(np.concatenate(([1.0], 1 + steps))))
        result = walk(Table(frequencies), generator.uniform(2.0, 8.0))
        assert result.code == brute_force(frequencies)
