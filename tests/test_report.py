"""Sign-off report from the figures of a run."""

import hashlib
import json
import re
import shutil
import subprocess

import pytest

from auric import ROOT, report

CASES = ROOT / "tests" / "cases"
LIMITS = CASES / "datasheet_limits.toml"
PENDING = CASES / "datasheet_pending"
HEADER = "row,where,value,unit,netlist\n"
BOTH = {"name": "row", "figure": "bench.figure", "min": -30, "max": 30, "unit": "mV"}
MOST = {"name": "row", "figure": "bench.figure", "max": 2.0, "unit": "ns"}
LEAST = {"name": "row", "figure": "bench.figure", "min": 1.0, "unit": "V"}


def make_run(folder):
    """A run folder from the hand-written case files, with a run.log for each bench run."""
    print(f"writing a test run in {folder}")
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_values.csv", folder / "spec" / "values.csv")
    shutil.copy(CASES / "datasheet_report.json", folder / "report.json")
    for line in (CASES / "datasheet_logs.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        where, name, value = line.split()
        log = folder / "spec" / where / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        with log.open("a") as handle:
            handle.write(f"{name:<20}=  {value}\n")
    return folder


def read(folder, pending=PENDING):
    return report.read(folder, LIMITS, pending, root=folder)


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def edit_report(folder, change):
    data = json.loads((folder / "report.json").read_text())
    change(data)
    (folder / "report.json").write_text(json.dumps(data))


def status_of(run, name):
    return next(row.status for row in run.rows if row.name == name)


def test_three_significant_digits():
    print("formatting figures")
    cases = {1.25986: "1.26", 1980.3: "1980", -0.006103: "-0.00610", 51.01: "51.0", 0.0: "0", -0.0: "0",
             9.996: "10.0", 48.38: "48.4", 0.918748: "0.919", 150.3: "150", 2.5e-7: "2.50e-07"}
    for value, text in cases.items():
        assert report.significant(value) == text, value


def test_limits_are_met_at_the_limit_and_open_just_past_it():
    for spec, value, met in [(BOTH, 30.0, True), (BOTH, 30.001, False), (BOTH, -30.0, True), (BOTH, -30.001, False),
                             (BOTH, 29.999, True), (BOTH, -29.999, True), (MOST, 2.0, True), (MOST, 2.0001, False),
                             (LEAST, 1.0, True), (LEAST, 0.9999, False)]:
        print(f"judging {value} against {report.bound(spec)}")
        assert report.judge(spec, {"tt": [value]}, ["tt"])[0] is met


def test_spread_is_ordered_either_way():
    assert report.cell([43.37, -39.67], "mV") == report.cell([-39.67, 43.37], "mV") == "-39.7 to 43.4 mV"


def test_every_corner_outside_is_named_in_either_order():
    for figures in ({"tt": [1.0, 31.0], "ss": [31.0, 1.0]}, {"tt": [31.0, 1.0], "ss": [1.0, 31.0]}):
        met, why = report.judge(BOTH, figures, ["tt", "ss"])
        assert not met and why == "outside -30 to 30 mV at tt, ss"


def test_missing_and_printed_corners_are_open():
    met, why = report.judge(MOST, {"tt": [1.2], "ss": "failed"}, ["tt", "ss", "ff"])
    assert not met and why == "no value at ss (failed); not measured at ff"
    assert report.judge(MOST, {}, ["tt"]) == (False, "not measured")


def test_rows_and_corners_are_grouped(tmp_path):
    table = report.read_values(make_run(tmp_path) / "spec" / "values.csv")
    assert len(table["threshold_error_upper"]["corners"]["tt"]) == 2
    assert table["kickback"]["corners"]["ss_hot"] == [4.619]


def test_missing_garbled_and_empty_figures_fail(tmp_path):
    with pytest.raises(report.ReportError, match="make signoff"):
        report.read_values(tmp_path / "absent.csv")
    for text, words in [(HEADER + "kickback,tt,lots,mV,layout\n", "not a number"), (HEADER + "kickback,tt\n", "fields"),
                        ("name,value\n", "columns"), (HEADER, "no figure"),
                        (HEADER + "kickback,tt,nan,mV,layout\n", "not finite")]:
        print(f"reading a figures file that should fail with {words!r}")
        with pytest.raises(report.ReportError, match=words):
            report.read_values(write(tmp_path, text))


def test_missing_or_garbled_run_report_fails(tmp_path):
    folder = make_run(tmp_path / "run")
    (folder / "report.json").unlink()
    with pytest.raises(report.ReportError, match="make signoff"):
        read(folder)
    for text, words in [("{\"verdict\": ", "not JSON"), ("{\"checks\": {}}", "no verdict"), ("[]", "no verdict"),
                        ("{\"verdict\": \"MAYBE\", \"checks\": {}}", "unknown verdict"),
                        ("{\"verdict\": \"OPEN\", \"checks\": {}}", "no checks"),
                        ("{\"verdict\": \"OPEN\", \"checks\": {\"spec\": {\"items\": []}}}", "no status")]:
        print(f"reading a report.json that should fail with {words!r}")
        (folder / "report.json").write_text(text)
        with pytest.raises(report.ReportError, match=words):
            read(folder)


def test_verdict_line_is_rebuilt_from_the_run():
    data = json.loads((CASES / "datasheet_report.json").read_text())
    assert report.verdict_line(data) == "SIGNOFF OPEN comparator (not signed off): 2 passed; open: spec"
    data["verdict"], data["checks"]["spec"]["status"] = "PASS", "pass"
    assert report.verdict_line(data) == "SIGNOFF PASS comparator: 3 passed"
    data["verdict"], data["checks"]["lvs"]["status"], data["not_run"] = "FAIL", "fail", ["lef"]
    assert report.verdict_line(data) == "SIGNOFF FAIL comparator (not signed off): 2 passed; failed: lvs; not run: lef"


def test_run_is_judged_with_pending_reasons(tmp_path):
    run = read(make_run(tmp_path))
    assert run.verdict.startswith("SIGNOFF OPEN")
    assert [(row.name, row.status) for row in run.rows] == [
        ("threshold_error_upper", "open"), ("threshold_error_lower", "met"), ("decision_time", "open"),
        ("kickback", "met"), ("area", "met"), ("supply_current_stretch", "stretch, not met")]
    decision = next(row for row in run.rows if row.name == "decision_time")
    assert decision.from_logs and decision.figures == {"tt": [1.25986], "ss_hot": "failed"}
    assert decision.why == "no value at ss_hot (failed)" and "too late" in decision.reason


def test_open_row_without_pending_reason_fails(tmp_path):
    folder = make_run(tmp_path / "run")
    pending = tmp_path / "pending"
    pending.write_text("comparator:spec:threshold_error_upper   too wide\n")
    with pytest.raises(report.ReportError, match="decision_time is open .* gives no reason"):
        read(folder, pending)
    pending.write_text("comparator:spec:threshold_error_upper   too wide\ncomparator:spec:decision_time\n")
    with pytest.raises(report.ReportError, match="line 2 .* without a reason"):
        read(folder, pending)
    with pytest.raises(report.ReportError, match="no file"):
        read(folder, tmp_path / "absent")
    pending.write_text("comparator:spec:*   every row is open while the bench is rebuilt\n")
    assert status_of(read(folder, pending), "decision_time") == "open"


def test_stretch_rows_never_need_a_reason(tmp_path):
    folder = make_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("51.01", "19.5").replace("47.61", "20"))
    assert status_of(read(folder), "supply_current_stretch") == "stretch, met"
    values.write_text(values.read_text().replace(",20,", ",20.01,"))
    assert status_of(read(folder), "supply_current_stretch") == "stretch, not met"


def test_samples_missing_from_the_figures_are_read_from_their_logs(tmp_path):
    folder = make_run(tmp_path)
    values = folder / "spec" / "values.csv"
    expected = report.read_values(values)["threshold_error_lower"]["corners"]
    kept = [line for line in values.read_text().splitlines(True) if "threshold_error_lower" not in line]
    values.write_text("".join(kept))
    row = next(row for row in read(folder).rows if row.name == "threshold_error_lower")
    assert row.from_logs and row.status == "met"
    for corner, pair in expected.items():
        assert row.figures[corner] == pytest.approx(pair)


def test_sample_order_does_not_change_the_spread(tmp_path):
    folder = make_run(tmp_path)
    first = report.read_samples(folder / "spec", "threshold", ["upper_error_mv"], "tt", 3)["upper_error_mv"]
    one, three = (folder / "spec" / "threshold" / f"tt_sample_{sample}" / "run.log" for sample in (1, 3))
    text = one.read_text()
    one.write_text(three.read_text())
    three.write_text(text)
    second = report.read_samples(folder / "spec", "threshold", ["upper_error_mv"], "tt", 3)["upper_error_mv"]
    assert second == list(reversed(first))
    spec = {"name": "threshold_error_upper", "figure": "threshold.upper_error_mv", "samples": 3, "min": -30, "max": 30}
    assert report.from_logs(spec, ["tt"], folder / "spec")["tt"] == pytest.approx([-18.91683673, 25.1835034])


def test_missing_or_garbled_sample_fails(tmp_path):
    folder = make_run(tmp_path)
    log = folder / "spec" / "threshold" / "tt_sample_2" / "run.log"
    log.write_text("upper_error_mv = failed\n")
    with pytest.raises(report.ReportError, match="no single value of upper_error_mv"):
        report.read_samples(folder / "spec", "threshold", ["upper_error_mv"], "tt", 3)
    log.unlink()
    with pytest.raises(report.ReportError, match="no sample 2"):
        report.read_samples(folder / "spec", "threshold", ["upper_error_mv"], "tt", 3)


def test_judgement_must_agree_with_the_run(tmp_path):
    folder = make_run(tmp_path)
    edit_report(folder, lambda data: data["checks"]["spec"]["items"][3].update(status="fail"))
    with pytest.raises(report.ReportError, match="kickback reads met here"):
        read(folder)


def test_changed_inputs_are_named(tmp_path):
    folder = make_run(tmp_path)
    (folder / "kept.txt").write_text("kept\n")
    digest = hashlib.sha256(b"kept\n").hexdigest()
    inputs = {"kept.txt": digest, "gone.txt": digest, "spec/values.csv": digest}
    edit_report(folder, lambda data: data.update(inputs=inputs))
    assert read(folder).changed == ["gone.txt", "spec/values.csv"]


def test_inputs_that_differ_from_the_commit_are_named(tmp_path):
    folder = make_run(tmp_path)
    for name in ("kept.txt", "edited.txt"):
        (folder / name).write_text("committed\n")
    git = ["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid"]
    for command in (["init", "-q"], ["add", "kept.txt", "edited.txt"], ["commit", "-q", "-m", "inputs"]):
        subprocess.run(git + command, cwd=folder, check=True)
    (folder / "edited.txt").write_text("edited\n")
    inputs = {name: hashlib.sha256((folder / name).read_bytes()).hexdigest() for name in ("kept.txt", "edited.txt")}
    edit_report(folder, lambda data: data.update(inputs=inputs))
    run = read(folder)
    assert run.changed == [] and run.uncommitted == ["edited.txt"]
    assert f"The input file `edited.txt` of the run differs from commit {run.commit}" in report.markdown(run)


def test_markdown_shows_verdict_marks_and_reasons(tmp_path):
    text = report.markdown(read(make_run(tmp_path)), "abc1234")
    print(text)
    assert "`SIGNOFF OPEN comparator (not signed off): 2 passed; open: spec`" in text
    assert "abc1234" in text and "python3 -m auric.report" in text
    assert "| threshold_error_upper | -30 to 30 mV | -18.9 to 25.2 mV | -37.3 to 52.6 mV | open |" in text
    assert "| decision_time | at most 2 ns | 1.26 ns | no value (failed) | open |" in text
    assert "| area | at most 2500 um2 | 1980 um2 | met |" in text
    assert "| decision_time | no value at ss_hot (failed) | no value at ss_hot, where the decision" in text
    assert not re.search(r"\de[+-]\d", text)


def test_command_without_a_run_says_to_sign_off_first(tmp_path, capsys):
    assert report.main(["--run", str(tmp_path / "absent"), "--out", str(tmp_path / "report.md")]) == 1
    assert "make signoff" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()
