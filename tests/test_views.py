import re
import shutil
import subprocess
from pathlib import Path

import pytest

from views import verilog

ROOT = Path(__file__).resolve().parent.parent
VIEW = ROOT / "views/whirl_top.v"
BENCH = ROOT / "tests/cases/whirl_top_tb.v"


def simulate(tmp_path, code):
    compiler = shutil.which("iverilog")
    runner = shutil.which("vvp")
    assert compiler and runner, "iverilog and vvp must be on PATH"
    image = tmp_path / "whirl_top_tb.vvp"
    subprocess.run([compiler, "-g2012", "-DUSE_POWER_PINS", "-o", str(image), str(VIEW), str(BENCH)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run([runner, "-n", str(image), f"+code={code}"], check=True, capture_output=True,
                          text=True, timeout=60)
    return done.stdout


def figure(text, name):
    found = re.search(rf"^{name} (\S+)(?: clk (\S+))?$", text, re.M)
    assert found, f"no {name} in the simulation's output:\n{text}"
    return found.groups()


@pytest.mark.parametrize("code", [0, 8, 15])
def test_period_follows_the_model(tmp_path, code):
    values = verilog.read_record(verilog.RECORD)
    wanted_ns = 1e9 / verilog.frequency(values, code)
    text = simulate(tmp_path, code)
    period_ns = float(figure(text, "period_ns")[0])
    assert period_ns == pytest.approx(wanted_ns, rel=1e-4)


def test_clock_stays_low_without_power(tmp_path):
    text = simulate(tmp_path, 8)
    edges, level = figure(text, "unpowered_edges")
    assert int(edges) == 0 and level == "0"
    assert re.search(r"^after_power_off clk 0$", text, re.M), text


def test_view_compiles_without_power_pins(tmp_path):
    compiler = shutil.which("iverilog")
    assert compiler, "iverilog must be on PATH"
    subprocess.run([compiler, "-g2012", "-o", str(tmp_path / "view.vvp"), str(VIEW)], check=True,
                   capture_output=True, text=True)


def test_view_is_the_generator_output():
    values = verilog.read_record(verilog.RECORD)
    assert VIEW.read_text() == verilog.verilog(values)


def test_codes_run_faster_upward():
    values = verilog.read_record(verilog.RECORD)
    frequencies = [verilog.frequency(values, code) for code in range(16)]
    assert all(low < high for low, high in zip(frequencies, frequencies[1:]))
    assert 10.1268e6 <= frequencies[8] <= 10.7532e6
