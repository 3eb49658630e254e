import pytest

from tatsi import datasheet


def test_three_sigma_known_answer():
    # mean 2, sample standard deviation 1
    assert datasheet.three_sigma([1.0, 2.0, 3.0]) == "-1..5"
    assert datasheet.three_sigma([3.0, 2.0, 1.0]) == "-1..5"
    assert datasheet.three_sigma([1.0, 2.0]) == "-"


def test_fill_between_markers_only():
    text = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    out = datasheet.fill(text, "new")
    assert "old" not in out and "new" in out
    assert out.startswith("head\n") and out.endswith("tail\n")
    with pytest.raises(SystemExit):
        datasheet.fill("no markers", "new")


def test_adaptor_codes_read_and_missing(tmp_path):
    d = tmp_path / "spec" / "adaptor" / "ss_cold_sample_2"
    d.mkdir(parents=True)
    (d / "command.log").write_text(
        "trim step: code 16 -> 30.1 uA\n"
        "load 25 kOhm: code 0, expected 0, VFB 0.25 V, ELEC 0.75 V, 30.1 uA\n"
        "load 95 kOhm: code 6, expected 7, VFB 0.95 V, ELEC 2.85 V, 30.0 uA\n")
    pts = datasheet.adaptor_codes(str(tmp_path))
    assert pts == [("ss_cold", 2, 25.0, 0, 0), ("ss_cold", 2, 95.0, 6, 7)]
    with pytest.raises(SystemExit):
        datasheet.adaptor_codes(str(tmp_path / "nothing"))
    (d / "command.log").write_text("garbled\n")
    with pytest.raises(SystemExit):
        datasheet.adaptor_codes(str(tmp_path))


def test_read_burst_and_garbled(tmp_path):
    d = tmp_path / "spec" / "model" / "tt"
    d.mkdir(parents=True)
    (d / "burst.csv").write_text("rload,pulse,vcs_v,current_ua,code,vsel,compliant\n"
                                 "20000,0,0,30.1,0,7,1\n100000,1,0.5,29.0,7,7,0\n")
    b = datasheet.read_burst(str(tmp_path))
    assert b[20e3] == [(0, 0.0, 30.1, 0, 1)]
    assert b[100e3] == [(1, 0.5, 29.0, 7, 0)]
    (d / "burst.csv").write_text("rload,pulse,vcs_v,current_ua,code,vsel,compliant\n20000,x,0,1,0,7,1\n")
    with pytest.raises(SystemExit):
        datasheet.read_burst(str(tmp_path))
    with pytest.raises(SystemExit):
        datasheet.read_burst(str(tmp_path / "none"))
