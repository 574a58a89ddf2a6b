import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import area_estimate  # noqa: E402


def test_footprints_of_kit_devices():
    assert area_estimate.footprint("xm a b c d sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58") == pytest.approx(1.5 * 2.5)
    assert area_estimate.footprint("xm a b c d sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4") == pytest.approx(1.15 * 26)
    assert area_estimate.footprint("xr a b c sky130_fd_pr__res_high_po w=1.41 l=30") == pytest.approx(2.41 * 33)
    assert area_estimate.footprint("xc a b sky130_fd_pr__cap_mim_m3_1 w=12 l=12") == pytest.approx(169)
    assert area_estimate.footprint("xs a b whirl_load") is None
    with pytest.raises(area_estimate.AreaError, match="no footprint"):
        area_estimate.footprint("xd a b sky130_fd_pr__diode_pw2nd_05v5 area=1")


def test_core_counts_every_leaf_device():
    cells = area_estimate.subcircuits()
    stage = area_estimate.device_area("whirl_stage", cells)
    load = area_estimate.device_area("whirl_load", cells)
    assert area_estimate.device_area("whirl_ring", cells) > 4 * stage
    assert stage > 2 * load


def run(report):
    return subprocess.run([sys.executable, "sizing/area_estimate.py", str(report)], cwd=ROOT, capture_output=True, text=True)


def test_estimate_scales_by_the_drawn_density(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"whirl_core.area_um2": 20000.0}}))
    done = run(report)
    assert done.returncode == 0, done.stderr
    assert "| whirl_core (drawn) |" in done.stdout and "| 20000 |" in done.stdout


def test_estimate_without_the_core_run_fails(tmp_path):
    done = run(tmp_path / "none.json")
    assert done.returncode == 1
    assert "signoff run signoff/core.toml" in done.stderr
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {}}))
    done = run(report)
    assert done.returncode == 1
    assert "no area of whirl_core" in done.stderr
