"""Sign-off report from the figures file."""

import pytest

from auric import report

HEADER = "row,where,value,unit,netlist\n"
GOOD = HEADER + """threshold_error_upper,"tt, 3sigma of 40 samples",-12.5,mV,layout
threshold_error_upper,"tt, 3sigma of 40 samples",14.25,mV,layout
supply_current,tt,35.2,uA,layout
supply_current,ff_hot,44.9,uA,layout
area,the bounding box of comparator,1916.1,um2,layout
"""


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_rows_and_corners_are_grouped(tmp_path):
    table = report.read_values(write(tmp_path, GOOD))
    assert table["threshold_error_upper"]["corners"]["tt"] == [-12.5, 14.25]
    assert table["supply_current"]["corners"]["ff_hot"] == [44.9]


def test_markdown_shows_spread_and_missing_corners(tmp_path):
    table = report.read_values(write(tmp_path, GOOD))
    specs, corners = report.limits()
    text = report.markdown(table, specs, corners, "abc1234", "signoff run signoff/comparator.toml")
    line = next(row for row in text.splitlines() if row.startswith("| threshold_error_upper"))
    assert "-12.5 to 14.25" in line and "not measured" in line
    assert "abc1234" in text and "1916.1 um2" in text


def test_spread_is_ordered_either_way():
    assert report.cell([14.25, -12.5]) == report.cell([-12.5, 14.25]) == "-12.5 to 14.25"


def test_missing_garbled_and_empty_files_fail(tmp_path):
    with pytest.raises(report.ReportError, match="no file"):
        report.read_values(tmp_path / "absent.csv")
    with pytest.raises(report.ReportError, match="not a number"):
        report.read_values(write(tmp_path, HEADER + "supply_current,tt,lots,uA,layout\n"))
    with pytest.raises(report.ReportError, match="fields"):
        report.read_values(write(tmp_path, HEADER + "supply_current,tt\n"))
    with pytest.raises(report.ReportError, match="columns"):
        report.read_values(write(tmp_path, "name,value\n"))
    with pytest.raises(report.ReportError, match="no figure"):
        report.read_values(write(tmp_path, HEADER))
    with pytest.raises(report.ReportError, match="not finite"):
        report.read_values(write(tmp_path, HEADER + "supply_current,tt,nan,uA,layout\n"))


def test_row_without_figures_is_read_from_its_logs(tmp_path):
    table = report.read_values(write(tmp_path, GOOD))
    specs, corners = report.limits()
    for corner, printed in [("tt", "1.44293e+00"), ("ss_cold", "failed")]:
        folder = tmp_path / "decision" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"decision_time_ns    =  {printed}\n")
    text = report.markdown(table, specs, corners, "abc1234", "signoff run", tmp_path)
    line = next(row for row in text.splitlines() if row.startswith("| decision_time"))
    assert "1.44293e+00" in line and "failed" in line and "not measured" in line
