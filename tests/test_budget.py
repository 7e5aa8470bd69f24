import json

import pytest

from bigslope import budget

ENERGY = {"serialiser": 0.12, "predriver": 0.08, "driver": 0.2, "slicers": 0.13, "capture": 0.05,
          "local_clocks": 0.01, "clock_pin": 0.02, "clock_pin_q": 0.01, "clkrx": 0.02, "clock_samplers": 0.03}


def write(path, corner="slow", height=305.0, width=0.86, runs=None):
    runs = runs or [{"energy": ENERGY, "offset_even_ui": -0.17, "offset_odd_ui": -0.20},
                    {"energy": {**ENERGY, "driver": 0.3}, "offset_even_ui": -0.16, "offset_odd_ui": -0.23}]
    path.write_text(json.dumps({"corner": corner, "figures": {"eye_height_mv": height, "eye_width_ui": width},
                                "runs": runs}))
    return path


def empty(tmp_path):
    path = tmp_path / "empty.json"
    path.write_text(json.dumps({"corner": "slow", "figures": {"eye_height_mv": 300, "eye_width_ui": 0.8}, "runs": []}))
    return path


def test_known_record_gives_energy_by_block_and_margins(tmp_path):
    record = budget.read_record(write(tmp_path / "lane.json"))
    assert record["energy"]["driver"] == pytest.approx(0.25)
    assert record["offsets"] == {"even": -0.17, "odd": -0.23}
    bounds = budget.limits()
    assert bounds == {"height_mv": 150.0, "width_ui": 0.6, "offset_ui": 0.15}
    text = budget.tables([record], bounds)
    assert "| total | 0.720 |" in text
    assert "| clock_samplers | 0.030 |" in text
    assert "| eye height above 150 mV (mV) | 155 |" in text
    assert "| eye width above 0.6 UI (UI) | 0.260 |" in text
    assert "| even offset inside 0.15 UI (UI) | -0.020 |" in text
    assert "| odd offset inside 0.15 UI (UI) | -0.080 |" in text


def test_the_worst_offset_is_taken_in_either_order(tmp_path):
    runs = [{"energy": ENERGY, "offset_even_ui": 0.05, "offset_odd_ui": -0.12},
            {"energy": ENERGY, "offset_even_ui": -0.09, "offset_odd_ui": 0.02}]
    for ordered in (runs, runs[::-1]):
        record = budget.read_record(write(tmp_path / "lane.json", runs=ordered))
        assert record["offsets"] == {"even": -0.09, "odd": -0.12}


def test_clock_samplers_are_averaged_over_the_runs_and_summed(tmp_path):
    runs = [{"energy": {**ENERGY, "clock_samplers": 0.012}, "offset_even_ui": 0.0, "offset_odd_ui": 0.0},
            {"energy": {**ENERGY, "clock_samplers": 0.020}, "offset_even_ui": 0.0, "offset_odd_ui": 0.0}]
    record = budget.read_record(write(tmp_path / "lane.json", runs=runs))
    assert record["energy"]["clock_samplers"] == pytest.approx(0.016)
    text = budget.tables([record], budget.limits())
    assert "| clock_samplers | 0.016 |" in text and "| total | 0.656 |" in text
    path = write(tmp_path / "lane.json")
    saved = json.loads(path.read_text())
    del saved["runs"][0]["energy"]["clock_samplers"]
    path.write_text(json.dumps(saved))
    with pytest.raises(budget.BudgetError, match="clock_samplers"):
        budget.read_record(path)


def test_columns_follow_the_files(tmp_path):
    records = [budget.read_record(write(tmp_path / f"{corner}.json", corner=corner)) for corner in ("typical", "fast")]
    assert budget.tables(records, budget.limits()).splitlines()[0] == "| Block (pJ a bit) | typical | fast |"


def test_missing_or_garbled_records_fail(tmp_path, capsys):
    assert budget.main([str(tmp_path / "none.json")]) == 1
    assert "no lane record" in capsys.readouterr().err
    (tmp_path / "bad.json").write_text("{corner")
    with pytest.raises(budget.BudgetError, match="not JSON"):
        budget.read_record(tmp_path / "bad.json")
    path = write(tmp_path / "lane.json")
    record = json.loads(path.read_text())
    del record["runs"][1]["energy"]["clkrx"]
    path.write_text(json.dumps(record))
    with pytest.raises(budget.BudgetError, match="clkrx"):
        budget.read_record(path)
    with pytest.raises(budget.BudgetError, match="not a finite number"):
        budget.read_record(write(tmp_path / "lane.json", height="tall"))
    with pytest.raises(budget.BudgetError, match="no runs"):
        budget.read_record(empty(tmp_path))
    with pytest.raises(budget.BudgetError):
        budget.limits(tmp_path / "none.toml")


def test_main_prints_both_tables(tmp_path, capsys):
    assert budget.main([str(write(tmp_path / "lane.json"))]) == 0
    out = capsys.readouterr().out
    assert "| Block (pJ a bit) | slow |" in out and "| Margin | slow |" in out
