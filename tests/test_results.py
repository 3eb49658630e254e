"""tatsi.results: the README table from a run's values.csv and report.json."""
import json

import pytest

from tatsi import results


def _run(tmp_path, lines, status="pass"):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + lines)
    (tmp_path / "report.json").write_text(json.dumps(
        {"checks": {"spec": {"items": [{"name": "half_period", "status": status}]}}}))
    return str(tmp_path)


def test_rows_group_by_corner_in_the_runs_order(tmp_path):
    d = _run(tmp_path, "half_period,tt rload=20000.0,0.42,%,layout\n"
                       "half_period,ss_cold rload=20000.0,0.9,%,layout\n"
                       "half_period,tt rload=100000.0,0.71,%,layout\n")
    [(name, by, nets, st)] = results.rows(d)
    assert name == "half_period" and st == "pass" and nets == ["layout"]
    assert by == {"tt": [0.42, 0.71], "ss_cold": [0.9]}
    assert results.span(by["tt"]) == "0.42..0.71"
    assert results.span([0.71, 0.42]) == "0.42..0.71"


def test_limit_text():
    assert results.limit_text(28.5, 31.5, "uA") == "28.5..31.5 uA"
    assert results.limit_text(None, 10, "%") == "<= 10 %"
    assert results.limit_text(0, 0, "") == "0"


def test_a_garbled_value_or_a_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        results.rows(str(tmp_path))
    d = _run(tmp_path, "half_period,tt,abc,%,layout\n")
    with pytest.raises(SystemExit):
        results.rows(d)


def test_model_values_read_and_missing_figure(tmp_path):
    d = tmp_path / "spec" / "model" / "tt"
    d.mkdir(parents=True)
    (d / "command.log").write_text("agree_pct = 0.2\nimean_model_20k_ua = 30.8\n"
                                   "imean_model_100k_ua = 31.0\n")
    m = results.model_values(str(tmp_path))
    assert m == {"tt": [30.8, 31.0]}
    assert results.model_cell("function_corners", m) == "30.8..31; -; -"
    assert results.model_cell("half_period", m) == "-"
    (d / "command.log").write_text("imean_model_20k_ua = 30.8\n")
    with pytest.raises(SystemExit):
        results.model_values(str(tmp_path))
    assert results.model_values(str(tmp_path / "none")) == {}
