import shutil

import pytest

from whirl.spice import SpiceError, check_log, library_path, printed, run


@pytest.fixture(autouse=True)
def ngspice():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH, and these tests can't run without it")


def divider(*extra):
    return ["* divider", "v1 in 0 1.8", "r1 in mid 1k", "r2 mid 0 2k", *extra,
            ".control", "op", "print v(mid)", ".endc", ".end"]


def test_deck_runs_and_prints_its_value(tmp_path):
    text = run(tmp_path, "divider", divider())
    assert printed(text, ["v(mid)"], "divider run") == {"v(mid)": pytest.approx(1.2)}
    assert (tmp_path / "divider.sp").read_text().startswith("* divider\n")
    assert (tmp_path / "divider.log").read_text() == text


def test_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(SpiceError, match=r"ngspice exited with \d+ after 'Error: unknown subckt: x1 in 0 nosuch' on .*broken\.sp"):
        run(tmp_path, "broken", divider("x1 in 0 nosuch"))


def test_missing_name_fails(tmp_path):
    text = run(tmp_path, "divider", divider())
    with pytest.raises(SpiceError, match=r"v\(out\) is missing from divider run"):
        printed(text, ["v(mid)", "v(out)"], "divider run")


def test_error_line_in_a_log_fails():
    log = "Circuit: * divider\nplotx: no such command available in ngspice\nv(mid) = 1.2\n"
    with pytest.raises(SpiceError, match=r"ngspice reported 'plotx: no such command available in ngspice' on deck\.sp, see deck\.log"):
        check_log(log, "deck.sp", "deck.log")


def test_notes_and_warnings_of_kit_runs_pass():
    log = ("Note: Compatibility modes selected: hs a\n"
           "Warning: Eta0 = -0.0001 is negative.\n"
           "option SCALE: Scale is set to 1e-06 for instance and model parameters\n"
           "Note: vip: dc value used for op instead of transient time=0 value.\n")
    check_log(log, "deck.sp", "deck.log")


def test_missing_kit_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="kit file not found at .*sky130.lib.spice \\(set PDK_ROOT\\)"):
        library_path()
