import importlib.util
import json

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("figures", ROOT / "doc" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

MARKER = "<!-- table one, written by doc/figures.py from build/signoff -->"


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(figures, "RUNS", tmp_path)
    spec_folder = tmp_path / "demo" / "spec"
    (spec_folder / "osc" / "tt").mkdir(parents=True)
    checks = [["spec", {"status": "fail", "items": [{"name": "freq", "status": "pass"}, {"name": "duty", "status": "fail"}],
                        "notes": ["stretch row spread_stretch, missed on the schematic: 9 % (at most 8) at ss"]}]]
    (tmp_path / "demo" / "report.json").write_text(json.dumps({"figures": {"spec.freq": 10.5}, "checks": checks}))
    (spec_folder / "values.csv").write_text("row,where,value,unit,netlist\nfreq,tt,10.5,MHz,schematic\nfreq,ss code=0,8.25,MHz,schematic\n"
                                            "freq,ff code=0,13.9,MHz,schematic\nfreq,tt code=0,10.1,MHz,schematic\n")
    (spec_folder / "osc" / "tt" / "post.log").write_text("freq_mhz = 10.5\npower_uw = 299.1\n")
    return tmp_path


def test_values_come_from_the_run(runs):
    assert figures.figure("demo", "spec.freq") == 10.5
    assert figures.at("demo", "freq", "ss", "code=0") == 8.25
    assert figures.worst("demo", "freq", "tt") == 10.1
    assert figures.printed("demo", "osc", "tt", "power_uw") == 299.1


def test_span_and_status_come_from_the_run(runs):
    assert figures.span("demo", "freq", "code=0") == ("8.25 (ss)", "13.90 (ff)")
    assert figures.status("demo", "freq") == "met"
    assert figures.status("demo", "duty") == "missed"
    assert figures.status("demo", "spread_stretch") == "missed"
    with pytest.raises(figures.FigureError, match="no spec item"):
        figures.status("demo", "power")


def test_a_missing_run_raises(runs):
    with pytest.raises(figures.FigureError, match="missing"):
        figures.figure("absent", "spec.freq")
    with pytest.raises(figures.FigureError, match="no value"):
        figures.at("demo", "freq", "ff")
    with pytest.raises(figures.FigureError, match="printed"):
        figures.printed("demo", "osc", "tt", "duty_pct")


def test_marked_table_is_written_anew(runs, monkeypatch):
    monkeypatch.setattr(figures, "TABLES", {"one": lambda: ["| a |", "|---|", f"| {figures.figure('demo', 'spec.freq'):.2f} |"]})
    text = f"# title\n\n{MARKER}\n| old |\n{figures.END}\n\nafter\n"
    written = figures.rewrite(text)
    assert "| 10.50 |" in written and "| old |" not in written
    assert written.endswith("after\n")
    assert figures.rewrite(written) == written


def test_table_without_end_marker_raises(runs, monkeypatch):
    monkeypatch.setattr(figures, "TABLES", {"one": lambda: ["| a |"]})
    with pytest.raises(figures.FigureError, match="no end marker"):
        figures.rewrite(f"{MARKER}\n| old |\n")


def test_readme_without_a_table_raises(runs, monkeypatch):
    monkeypatch.setattr(figures, "TABLES", {"one": lambda: ["| a |"], "two": lambda: ["| b |"]})
    with pytest.raises(figures.FigureError, match="two"):
        figures.rewrite(f"{MARKER}\n{figures.END}\n")


def test_readme_and_datasheet_mark_every_table():
    for path, tables in ((figures.README, figures.TABLES), (figures.DATASHEET, figures.DATASHEET_TABLES)):
        text = path.read_text()
        for name in tables:
            assert f"<!-- table {name}, written by doc/figures.py from build/signoff -->" in text
