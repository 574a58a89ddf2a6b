import re
from pathlib import Path

import pytest

from whirl.crossings import CrossingError, extracted, markdown, netlists, parse, table, temperature_table

CASES = Path(__file__).parent / "cases"


def lines():
    return (CASES / "crossings_one.log").read_text().splitlines()


def test_one_crossing():
    rows = table(parse(lines()))
    assert len(rows) == 1
    corner, vdd, temp, freq, duty, swing, power, margin, vds, ratio, misses = rows[0]
    assert (corner, vdd, temp) == ("ss", 1.62, -40.0)
    assert freq == 8.1 and duty == 47.3
    assert margin == 62.5
    assert vds == 0.27
    assert misses == []


def test_startup_ratio_furthest_from_one():
    ratio = table(parse(lines()))[0][9]
    assert ratio == 0.97


def test_startup_ratio_furthest_from_one_other_order():
    swapped = [line.replace("ratio=1.01", "ratio=X").replace("ratio=0.97", "ratio=1.01").replace("ratio=X", "ratio=0.97") for line in lines()]
    assert table(parse(swapped))[0][9] == 0.97


@pytest.mark.parametrize("duty, miss", [(46.0, "duty margin"), (54.0, "duty margin"), (44.9, "duty"), (55.2, "duty"), (50.0, None)])
def test_duty_margin(duty, miss):
    changed = [line.replace("duty_pct=47.3", f"duty_pct={duty}") for line in lines()]
    misses = table(parse(changed))[0][-1]
    assert misses == ([miss] if miss else [])


def test_phase_margin_miss():
    changed = [line.replace("pm_deg=62.5", "pm_deg=44.0") for line in lines()]
    assert table(parse(changed))[0][-1] == ["phase margin"]


def test_missing_run_fails():
    cut = [line for line in lines() if "ramp_us=1000" not in line]
    with pytest.raises(CrossingError, match="1 startup runs where 2"):
        table(parse(cut))


def test_missing_figure_fails():
    changed = [line.replace(", swing_pct=103", "") for line in lines()]
    with pytest.raises(CrossingError, match="no swing_pct"):
        table(parse(changed))


def test_unreadable_value_fails():
    changed = [line.replace("duty_pct=47.3", "duty_pct=nan%") for line in lines()]
    with pytest.raises(CrossingError, match="not a number"):
        parse(changed)


@pytest.mark.parametrize("figure", ["swing_pct", "pm_deg", "ratio"])
@pytest.mark.parametrize("failed", ["nan", "inf"])
def test_failed_measure_fails(figure, failed):
    changed = [re.sub(rf"\b{figure}=[^,\s]+", f"{figure}={failed}", line, count=1) for line in lines()]
    assert changed != lines()
    with pytest.raises(CrossingError, match="not a finite number"):
        parse(changed)


def test_empty_log_fails():
    with pytest.raises(CrossingError, match="no crossing runs"):
        table(parse([]))


def test_netlists_named():
    assert netlists(lines()).startswith("Schematic of whirl_bias")
    with pytest.raises(CrossingError, match="which netlists"):
        netlists(lines()[:-1])


def test_markdown_names_command():
    rows = table(parse(lines()))
    text = markdown(rows, "make crossings", netlists(lines()))
    assert "| ss | 1.62 | -40 | 8.100 | 47.30 |" in text
    assert "`make crossings`" in text


def test_extracted_cells(tmp_path):
    for name in ("whirl_bias.schematic.spice", "whirl_core.spice", "whirl_conv.schematic.spice"):
        (tmp_path / name).write_text("*\n")
    assert extracted(tmp_path) == ["whirl_core"]
    rows = table(parse(lines()))
    assert "Extracted from the layout: whirl_core." in markdown(rows, "make crossings", netlists(lines()), ["whirl_core"])
    assert "Extracted" not in markdown(rows, "make crossings", netlists(lines()))


def test_missing_netlist_folder_fails(tmp_path):
    with pytest.raises(CrossingError, match="does not exist"):
        extracted(tmp_path / "netlists")


def temp_lines():
    return (CASES / "crossings_temp.log").read_text().splitlines()


def test_temperature_table():
    rows = temperature_table(parse(temp_lines()), ["tt", "ss"])
    assert [(corner, vdd, by_code[8]) for corner, vdd, by_code, _ in rows] == [
        ("tt", 1.62, 3.1), ("tt", 1.98, 8.4), ("ss", 1.62, 4.2), ("ss", 1.98, 2.5)]
    assert [misses for *_, misses in rows] == [[], ["code 8"], ["code 0"], []]
    assert rows[2][2] == {8: 4.2, 0: 8.6, 15: 3.3}
    assert rows[0][2][0] is None


def test_temperature_table_repeated_run_fails():
    repeated = temp_lines() + [temp_lines()[0]]
    with pytest.raises(CrossingError, match="more than one temp run"):
        temperature_table(parse(repeated), ["tt", "ss"])


def test_temperature_table_missing_corner_fails():
    with pytest.raises(CrossingError, match="ff 1.62 V: no temp run at code 8"):
        temperature_table(parse(temp_lines()), ["tt", "ss", "ff"])


def test_temperature_table_missing_supply_fails():
    cut = [line for line in temp_lines() if "ss temp=27 vdd=1.98" not in line]
    with pytest.raises(CrossingError, match="ss 1.98 V: no temp run at code 8"):
        temperature_table(parse(cut), ["tt", "ss"])


def test_temperature_table_unasked_corner_fails():
    with pytest.raises(CrossingError, match="not asked for"):
        temperature_table(parse(temp_lines()), ["tt"])


def test_temperature_spread_failed_measure_fails():
    changed = [line.replace("spread_pct=4.2", "spread_pct=nan") for line in temp_lines()]
    with pytest.raises(CrossingError, match="not a finite number"):
        parse(changed)


def test_temp_lines_leave_the_crossing_table_alone():
    rows = table(parse(lines() + temp_lines()))
    assert len(rows) == 1


def test_markdown_shows_temperature_table():
    rows = table(parse(lines()))
    text = markdown(rows, "make crossings", netlists(lines()), (), temperature_table(parse(temp_lines()), ["tt", "ss"]))
    assert "| tt | 1.98 | 8.40 | not run | not run | code 8 |" in text
    assert "| ss | 1.62 | 4.20 | 8.60 | 3.30 | code 0 |" in text
    assert "At code 8 runs from 2.50 to 8.40 %" not in text
    assert "at code 8 runs from 2.50 to 8.40 %. At codes 0 and 15 it runs from 3.30 to 8.60 %." in text
