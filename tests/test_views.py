"""Symbol view of the comparator."""

import re
import shutil
import subprocess

import pytest

from auric import netlist, views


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


def test_datasheet_lists_ports_clocks_and_figures(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nkickback,tt,3.7,mV,layout\nkickback,ff_hot,4.6,mV,layout\n")
    specs, corners = views.report.limits()
    text = views.datasheet(views.report.read_values(values), specs, corners, "abc1234", "signoff run")
    assert "abc1234" in text
    assert all(f"| {port} |" in text for port in views.PORTS)
    assert "| clkl | 5.8 ns | 9.6 ns |" in text
    line = next(row for row in text.splitlines() if row.startswith("| kickback"))
    assert "3.7" in line and "4.6" in line and "not measured" in line
