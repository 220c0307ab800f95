import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import comparator_stops  # noqa: E402


def test_a_stop_is_read_with_its_time():
    log = 'doAnalyses: TRAN:  Timestep too small; time = 2.04052e-06, timestep = 1.25e-21: trouble with node "vdd"'
    assert comparator_stops.verdict(log) == ("stop", 2.04052e-06)


def test_a_run_to_the_end_is_read():
    assert comparator_stops.verdict("comparator_stops: ran to the end\n") == ("end", None)


def test_a_log_that_neither_ends_nor_stops_is_unfinished():
    assert comparator_stops.verdict("Error: no such model\n") == ("unfinished", None)


def test_deck_drives_the_comparator_as_afe_does(tmp_path):
    text = comparator_stops.deck("slow", 7, 500, "sweep", tmp_path / "comparator.spice")
    assert ".option seed=7 method=gear reltol=1e-3 trtol=1" in text
    assert "mos_ss_mismatch" in text and ".param vdd=1.08" in text
    assert "xgclk clk_cmp clk_sar track vdd 0 sg13g2_nor2_1" in text
    assert "xwclk clk_cmp 0 cparasitic c=10f" in text
    assert ".tran 0.2u 500u" in text
    assert "vsweep" in text


def test_a_missing_comparator_netlist_fails(tmp_path, capsys):
    assert comparator_stops.main(["comparator_stops.py", "--comparator", str(tmp_path / "none.spice"),
                                  "--out", str(tmp_path)]) == 1
    assert "no comparator netlist" in capsys.readouterr().err
