import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import wiring  # noqa: E402

NETLIST = """* whirl_top, extracted by Magic
.subckt whirl_top vdd vss
X0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
C0 vbn vss 2.0e-15
C1 vtail vbn 1.5e-15
C2 rep vss 1e-15
.ends
.subckt other a b
C9 vbn a 1e-12
.ends
"""


def test_each_capacitor_counts_at_both_ends():
    totals = wiring.net_capacitance(NETLIST)
    assert totals["vbn"] == pytest.approx(3.5e-15)
    assert totals["vtail"] == pytest.approx(1.5e-15)
    assert totals["vss"] == pytest.approx(3.0e-15)


def test_a_netlist_without_the_cell_or_its_wiring_fails():
    with pytest.raises(ValueError, match="no subcircuit whirl_top"):
        wiring.net_capacitance(NETLIST.replace("whirl_top", "whirl_core"))
    with pytest.raises(ValueError, match="no wiring capacitors"):
        wiring.net_capacitance(".subckt whirl_top a\nX0 a a a a n w=1 l=1\n.ends\n")


def test_the_bench_fails_on_a_missing_net(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(NETLIST)
    done = subprocess.run([sys.executable, str(ROOT / "benches/wiring.py")], capture_output=True, text=True,
                          env={"SIGNOFF_NETLIST": str(netlist), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert "no capacitor on outp, outn, vcomp" in done.stderr
