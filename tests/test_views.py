"""Symbol view of the comparator."""

import re
import shutil
import subprocess

import pytest

from auric import netlist, report, views
from test_report import LIMITS, PENDING, make_run


def cell_ports():
    line = next(line for line in netlist.CELL_NETLIST.read_text().splitlines() if line.startswith(".subckt"))
    return line.split()[2:]


def symbol_pins(text):
    return re.findall(r"^B 5 .*\{name=(\w+) dir=\w+\}$", text, re.MULTILINE)


def bench_schematic(symbol_path):
    positions, _ = views.pin_positions()
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol_path}}} 0 0 0 0 {{name=xdut}}"]
    for index, (port, (x, y)) in enumerate(positions.items()):
        lines.append(f"C {{lab_pin.sym}} {views.number(x)} {views.number(y)} 0 0 {{name=l{index} lab=n_{port}}}")
    return "\n".join(lines) + "\n"


def xschem_instance(tmp_path, symbol_text):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    (tmp_path / "comparator.sym").write_text(symbol_text)
    (tmp_path / "tb.sch").write_text(bench_schematic(tmp_path / "comparator.sym"))
    (tmp_path / ".xschem").mkdir(exist_ok=True)
    # xschem exits 10 here even when it netlists, so the netlist itself is checked
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-o", str(tmp_path),
                    "-N", "tb.spice", str(tmp_path / "tb.sch")],
                   cwd=tmp_path, env={"HOME": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"},
                   capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    output = tmp_path / "tb.spice"
    assert output.is_file(), "xschem wrote no netlist"
    line = next((line for line in output.read_text().splitlines() if line.startswith("xdut ")), None)
    assert line, "the netlist has no instance of the symbol"
    return line.split()


def test_committed_symbol_is_current():
    print("comparing designs/comparator/comparator.sym with the generator")
    assert views.SYMBOL.read_text() == views.symbol()


def test_symbol_pins_follow_the_cell():
    assert symbol_pins(views.symbol()) == views.PORTS == cell_ports()


def test_xschem_netlists_a_testbench_with_the_symbol(tmp_path):
    print("netlisting a testbench with xschem")
    fields = xschem_instance(tmp_path, views.symbol())
    assert fields[-1] == "comparator"
    assert fields[1:-1] == [f"n_{port}" for port in cell_ports()]


def test_swapped_pins_do_not_follow_the_cell():
    swapped = views.symbol().replace("{name=inp dir=in}", "{name=tmp dir=in}")
    swapped = swapped.replace("{name=inn dir=in}", "{name=inp dir=in}").replace("{name=tmp dir=in}", "{name=inn dir=in}")
    assert symbol_pins(swapped) != cell_ports()


def write_datasheet(folder, tmp_path):
    plots = (tmp_path / "trip.png", tmp_path / "decision.png")
    run = views.write_datasheet(folder, out=tmp_path / "datasheet.md", plots=plots,
                                limits_path=LIMITS, pending_path=PENDING, root=folder)
    return run, (tmp_path / "datasheet.md").read_text(), plots


def assert_small_png(path):
    data = path.read_bytes()
    print(f"{path.name} has {len(data)} bytes")
    assert data.startswith(b"\x89PNG\r\n\x1a\n") and len(data) < 100_000
    assert b"auric.views --datasheet" in data


def test_datasheet_lists_ports_clocks_verdict_and_marks(tmp_path):
    _, text, plots = write_datasheet(make_run(tmp_path / "run"), tmp_path)
    assert all(f"| {port} |" in text for port in views.PORTS)
    assert "| clkl | 5.8 ns | 9.6 ns |" in text
    assert "`SIGNOFF OPEN comparator (not signed off): 2 passed; open: spec`" in text
    assert "| kickback | at most 10 mV | 3.70 mV | 4.62 mV | met |" in text
    assert "| supply_current_stretch | at most 20 uA | 51.0 uA | 47.6 uA | stretch, not met |" in text
    assert "| threshold_error_upper | outside -30 to 30 mV at ss_hot | mean plus and minus" in text
    assert "(trip.png)" in text and "(decision.png)" in text
    assert "python3 -m auric.views --datasheet" in text
    # the trip-point conditions stand once, between the figures tables and the open rows
    assert text.count(views.TRIP_CONDITIONS) == 1
    assert text.index("| kickback |") < text.index(views.TRIP_CONDITIONS) < text.index("### Open rows")
    for plot in plots:
        assert_small_png(plot)


def test_plots_are_reproducible(tmp_path):
    folder = make_run(tmp_path / "run")
    first = [plot.read_bytes() for plot in write_datasheet(folder, tmp_path)[2]]
    second = [plot.read_bytes() for plot in write_datasheet(folder, tmp_path)[2]]
    assert first == second


def test_plot_writers_take_small_inputs(tmp_path):
    samples = {"tt": {"threshold_error_upper": [1.0, -2.0], "threshold_error_lower": [0.5, 3.0]},
               "ff": {"threshold_error_upper": [4.0, 2.0], "threshold_error_lower": [-1.0, -3.5]}}
    spec = {"name": "threshold_error_upper", "min": -30, "max": 30, "unit": "mV"}
    views.plot_trip_points(samples, spec, tmp_path / "trip.png", tmp_path)
    row = report.Judged({"name": "decision_time", "max": 2.0, "unit": "ns"}, {"tt": [1.2], "ff": "failed"}, "open")
    views.plot_decision_time(row, ["tt", "ff", "ss"], tmp_path / "decision.png", tmp_path)
    for plot in (tmp_path / "trip.png", tmp_path / "decision.png"):
        assert_small_png(plot)


def test_decision_plot_shows_the_greatest_of_a_corner_in_either_order(tmp_path):
    paths = []
    for order in ([1.2, 1.9], [1.9, 1.2]):
        row = report.Judged({"name": "decision_time", "max": 2.0, "unit": "ns"}, {"tt": order, "ff": [0.9]}, "met")
        paths.append(tmp_path / f"decision_{order[0]}.png")
        views.plot_decision_time(row, ["tt", "ff"], paths[-1], tmp_path)
    assert paths[0].read_bytes() == paths[1].read_bytes()


def test_plots_without_data_fail(tmp_path):
    spec = {"name": "threshold_error_upper", "min": -30, "max": 30, "unit": "mV"}
    with pytest.raises(report.ReportError, match="no trip point samples"):
        views.plot_trip_points({}, spec, tmp_path / "trip.png", tmp_path)
    with pytest.raises(report.ReportError, match="no trip point samples"):
        views.plot_trip_points({"tt": {"threshold_error_upper": [1.0, 2.0]}}, spec, tmp_path / "trip.png", tmp_path)
    row = report.Judged({"name": "decision_time", "max": 2.0, "unit": "ns"}, {"tt": "failed"}, "open")
    with pytest.raises(report.ReportError, match="no value at any corner"):
        views.plot_decision_time(row, ["tt"], tmp_path / "decision.png", tmp_path)
    assert not list(tmp_path.glob("*.png"))


def test_missing_sample_fails_before_anything_is_written(tmp_path):
    folder = make_run(tmp_path / "run")
    (folder / "spec" / "threshold" / "ss_hot_sample_3" / "run.log").unlink()
    with pytest.raises(report.ReportError, match="no sample 3 of threshold at ss_hot"):
        write_datasheet(folder, tmp_path)
    assert not list(tmp_path.glob("*.png")) and not (tmp_path / "datasheet.md").exists()


def test_samples_must_give_the_figures_of_the_run(tmp_path):
    folder = make_run(tmp_path / "run")
    log = folder / "spec" / "threshold" / "tt_sample_2" / "run.log"
    log.write_text("upper_error_mv = -4.3\nlower_error_mv = 2.5\n")
    with pytest.raises(report.ReportError, match="samples of threshold at tt .* figure of threshold_error_upper"):
        write_datasheet(folder, tmp_path)


def test_datasheet_without_a_run_says_to_sign_off_first(tmp_path, capsys):
    code = views.main(["--symbol", str(tmp_path / "comparator.sym"), "--datasheet", "--run", str(tmp_path / "absent")])
    assert code == 1 and "make signoff" in capsys.readouterr().err


def test_committed_datasheet_links_small_plots():
    text = views.DATASHEET.read_text()
    for plot in (views.TRIP_PLOT, views.DECISION_PLOT):
        print(f"checking {plot.name}")
        assert f"]({plot.name})" in text
        assert_small_png(plot)
