import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mc_table  # noqa: E402
from mc_table import TableError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "mc_band3_tt.log"


def edited(tmp_path, name, change):
    path = tmp_path / name
    path.write_text(change(CASE.read_text()))
    return path


# KNOWN ANSWER

def test_known_log():
    row = mc_table.parse_log(CASE)
    assert row == {
        "band": "3", "corner": "tt", "draws": "50", "unfinished": "0", "code_mean": "0.00",
        "code_sigma": "0.00", "amp_error_mean_mv": "279.2", "amp_error_3sigma_mv": "164.5",
        "amp_min_v": "1.1387", "amp_max_v": "1.4011", "outside_0v8_1v1": "50",
    }


def test_table_first_line_and_row(tmp_path):
    out = tmp_path / "table.csv"
    assert mc_table.main(["--command", "make mc-table", "-o", str(out), str(CASE)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "# make mc-table"
    assert lines[1].startswith("band,corner,draws,unfinished,code_mean")
    assert lines[2] == "3,tt,50,0,0.00,0.00,279.2,164.5,1.1387,1.4011,50"


def test_negative_error_reads(tmp_path):
    path = edited(tmp_path, "a.log", lambda t: t.replace("amp_error_mean_mv = 279.2", "amp_error_mean_mv = -3.5"))
    assert mc_table.parse_log(path)["amp_error_mean_mv"] == "-3.5"


# MISSING AND GARBLED INPUT

def test_missing_log_fails(tmp_path):
    with pytest.raises(TableError, match="no such log"):
        mc_table.parse_log(tmp_path / "absent.log")


def test_missing_figure_fails(tmp_path):
    path = edited(tmp_path, "a.log", lambda t: t.replace("code_sigma = 0.00\n", ""))
    with pytest.raises(TableError, match="no code_sigma"):
        mc_table.parse_log(path)


def test_repeated_figure_fails(tmp_path):
    path = edited(tmp_path, "a.log", lambda t: t + "amp_max_v = 1.5\n")
    with pytest.raises(TableError, match="amp_max_v printed a second time"):
        mc_table.parse_log(path)


@pytest.mark.parametrize("line", ["amp_min_v = 1.13x7", "amp_min_v = nan", "amp_min_v = ", "amp_min_v = inf"])
def test_garbled_number_fails(tmp_path, line):
    path = edited(tmp_path, "a.log", lambda t: t.replace("amp_min_v = 1.1387", line))
    with pytest.raises(TableError, match="amp_min_v"):
        mc_table.parse_log(path)


def test_fractional_count_fails(tmp_path):
    path = edited(tmp_path, "a.log", lambda t: t.replace("unfinished = 0", "unfinished = 0.5"))
    with pytest.raises(TableError, match="unfinished"):
        mc_table.parse_log(path)


def test_unknown_corner_fails(tmp_path):
    path = edited(tmp_path, "a.log", lambda t: t.replace("corner = tt", "corner = typical"))
    with pytest.raises(TableError, match="corner"):
        mc_table.parse_log(path)


def test_same_band_and_corner_twice_fails(tmp_path):
    copy = edited(tmp_path, "copy.log", lambda t: t)
    with pytest.raises(TableError, match="already read"):
        mc_table.table([CASE, copy], "make mc-table")


def test_failure_writes_no_table(tmp_path, capsys):
    out = tmp_path / "table.csv"
    assert mc_table.main(["--command", "make mc-table", "-o", str(out), str(CASE), str(tmp_path / "absent.log")]) == 1
    assert not out.exists()
    assert "no such log" in capsys.readouterr().err
