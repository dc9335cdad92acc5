"""Hand-over views of the comparator."""

import argparse
import math
import statistics
import sys
from pathlib import Path

from auric import ROOT, netlist, report

SYMBOL = ROOT / "designs" / "comparator" / "comparator.sym"
DATASHEET = ROOT / "doc" / "comparator_datasheet.md"
PORTS = ["inp", "inn", "refp", "refn", "vcm", "clk1", "clk1a", "clk2", "clkl", "q", "qb", "vdd", "vss"]
DIRECTIONS = {"q": "out", "qb": "out", "vdd": "inout", "vss": "inout"}
PITCH = 20
HALF_WIDTH = 80
LEAD = 20


def pin_positions():
    """Where each pin's wire ends, in xschem units: inputs left, outputs right, supplies top and bottom."""
    inputs = [port for port in PORTS if DIRECTIONS.get(port, "in") == "in"]
    top = -(len(inputs) - 1) * PITCH / 2
    positions = {port: (-HALF_WIDTH - LEAD, top + index * PITCH) for index, port in enumerate(inputs)}
    positions["q"] = (HALF_WIDTH + LEAD, -PITCH / 2)
    positions["qb"] = (HALF_WIDTH + LEAD, PITCH / 2)
    height = -top + PITCH
    positions["vdd"] = (0, -height - LEAD)
    positions["vss"] = (0, height + LEAD)
    return positions, height


def number(value):
    return f"{value:g}"


def symbol():
    positions, height = pin_positions()
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        'spice_sym_def=".include comparator.spice"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"P 4 5 {-HALF_WIDTH} {number(-height)} {HALF_WIDTH} {number(-height)} {HALF_WIDTH} {number(height)} "
        f"{-HALF_WIDTH} {number(height)} {-HALF_WIDTH} {number(-height)} {{}}",
    ]
    for port in PORTS:
        x, y = positions[port]
        if port in ("vdd", "vss"):
            edge = -height if port == "vdd" else height
            lines.append(f"L 4 {number(x)} {number(y)} {number(x)} {number(edge)} {{}}")
        else:
            edge = -HALF_WIDTH if x < 0 else HALF_WIDTH
            lines.append(f"L 4 {number(x)} {number(y)} {number(edge)} {number(y)} {{}}")
        lines.append(f"B 5 {number(x - 2.5)} {number(y - 2.5)} {number(x + 2.5)} {number(y + 2.5)} "
                     f"{{name={port} dir={DIRECTIONS.get(port, 'in')}}}")
    for port in PORTS:
        x, y = positions[port]
        if port in ("vdd", "vss"):
            offset = 5 if port == "vdd" else -15
            lines.append(f"T {{{port}}} {number(x + 5)} {number(y + LEAD + offset)} 0 0 0.2 0.2 {{}}")
        elif x < 0:
            lines.append(f"T {{{port}}} {-HALF_WIDTH + 5} {number(y - 6)} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{port}}} {HALF_WIDTH - 5} {number(y - 6)} 0 1 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-HALF_WIDTH + 5} {number(-height - 25)} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {-HALF_WIDTH + 5} {number(height + 5)} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


PORT_TEXT = {
    "inp": "sampled input, 0.9 V common mode, 0.8 V differential full scale",
    "inn": "sampled input, complement of inp",
    "refp": "reference, 1.3 V (0.5 V on the lower comparator)",
    "refn": "reference, 0.5 V (1.3 V on the lower comparator)",
    "vcm": "top-plate reset and bottom-plate common mode, 0.9 V",
    "clk1": "bottom-plate sampling phase",
    "clk1a": "top-plate sampling phase, its falling edge is the sampling instant",
    "clk2": "redistribution phase",
    "clkl": "latch clock",
    "q": "decision, high when inp - inn is above the trip point, at most 20 fF load",
    "qb": "complement of q, at most 20 fF load",
    "vdd": "supply, 1.8 V",
    "vss": "ground",
}


TRIP_ROWS = ("threshold_error_upper", "threshold_error_lower")
DECISION_ROW = "decision_time"
TRIP_PLOT = ROOT / "doc" / "comparator_trip_points.png"
DECISION_PLOT = ROOT / "doc" / "comparator_decision_time.png"
GENERATOR = "python3 -m auric.views --datasheet"
# 600 by 360 pixels keeps each plot well under 100 kB
PLOT_SIZE = (6.0, 3.6)
PLOT_DPI = 100


def close(first, second):
    return math.isclose(first, second, rel_tol=1e-6, abs_tol=1e-9)


def trip_samples(run, specs):
    """{corner: {row: [error of each sample]}} of the two trip point rows, from each sample's run.log."""
    chosen = {spec["name"]: spec for spec in specs if spec["name"] in TRIP_ROWS}
    if set(chosen) != set(TRIP_ROWS):
        raise report.ReportError(f"the specification has no rows {' and '.join(TRIP_ROWS)}")
    figures = {row.name: row.figures for row in run.rows}
    samples = {}
    for name, spec in chosen.items():
        bench, _, figure = spec["figure"].partition(".")
        for corner in spec.get("corners", run.corners):
            values = report.read_samples(run.folder / "spec", bench, [figure], corner, spec["samples"])[figure]
            # check that these logs are the samples behind the run's figures
            mean, sigma = statistics.fmean(values), statistics.stdev(values)
            spread, found = [mean - 3 * sigma, mean + 3 * sigma], figures[name].get(corner)
            if not isinstance(found, list) or not all(map(close, [min(found), max(found)], spread)):
                raise report.ReportError(f"the samples of {bench} at {corner} give {report.cell(spread)}, "
                                         f"and the run's figure of {name} is {report.cell(found)}")
            samples.setdefault(corner, {})[name] = values
    return samples


def new_figure():
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=PLOT_SIZE, dpi=PLOT_DPI, layout="constrained")
    FigureCanvasAgg(figure)
    return figure


def save(figure, path, title, source):
    # PNG metadata has no time stamp, so the same run gives the same bytes
    figure.savefig(path, format="png", dpi=PLOT_DPI, metadata={
        "Title": title, "Software": f"{GENERATOR} with matplotlib",
        "Source": f"the sign-off run in {report.shown(source)}"})


def plot_trip_points(samples, spec, path, source):
    """The trip point errors of every sample at each corner, upper and lower, with the limits."""
    import matplotlib.style

    if not samples or any(not samples[corner].get(name) for corner in samples for name in TRIP_ROWS):
        raise report.ReportError("no trip point samples to plot")
    with matplotlib.style.context("default"):
        figure = new_figure()
        axes = figure.add_subplot()
        corners = list(samples)
        for offset, name, marker, color in ((-0.2, TRIP_ROWS[0], "o", "C0"), (0.2, TRIP_ROWS[1], "s", "C1")):
            for index, corner in enumerate(corners):
                values, middle = samples[corner][name], index + offset
                # spread the samples a little so that equal errors stay visible
                spread = [middle + 0.1 * (sample / max(len(values) - 1, 1) - 0.5) for sample in range(len(values))]
                axes.plot(spread, values, marker, markersize=3, alpha=0.6, color=color,
                          label=f"{name.rpartition('_')[2]} trip point" if index == 0 else None)
                mean, sigma = statistics.fmean(values), statistics.stdev(values)
                first = index == 0 and color == "C0"
                axes.hlines([mean - 3 * sigma, mean + 3 * sigma], middle - 0.1, middle + 0.1, color="black",
                            linewidth=1.2, label="mean minus and plus 3 sigma" if first else None)
        for limit in (spec.get("min"), spec.get("max")):
            if limit is not None:
                axes.axhline(limit, color="C3", linestyle="--", linewidth=1)
        axes.set_xticks(range(len(corners)), corners)
        axes.set_xlim(-0.6, len(corners) - 0.4)
        axes.set_ylabel(f"trip point error ({spec.get('unit', '')})")
        count = len(samples[corners[0]][TRIP_ROWS[0]])
        axes.set_title(f"Trip point error of {count} mismatch samples, limit {report.bound(spec)}", fontsize=10)
        figure.legend(loc="outside lower center", ncol=3, fontsize=8, frameon=False)
        axes.grid(axis="y", linewidth=0.5, alpha=0.5)
        save(figure, path, "comparator trip points", source)


def plotted_corners(row, corners):
    applies = row.spec.get("corners", corners)
    if "max" not in row.spec or not any(isinstance(row.figures.get(corner), list) for corner in applies):
        raise report.ReportError(f"the row {row.name} has no limit or no value at any corner to plot")
    return applies


def plot_decision_time(row, corners, path, source):
    """The decision time at each corner against its limit; a corner without a value is marked."""
    import matplotlib.style

    spec = row.spec
    applies = plotted_corners(row, corners)
    with matplotlib.style.context("default"):
        figure = new_figure()
        axes = figure.add_subplot()
        limit = spec["max"]
        axes.axhline(limit, color="C3", linestyle="--", linewidth=1, label=f"limit {report.bound(spec)}")
        for index, corner in enumerate(applies):
            values = row.figures.get(corner)
            if isinstance(values, list):
                axes.bar(index, max(values), width=0.5, color="C0" if max(values) <= limit else "C3")
                axes.annotate(report.significant(max(values)), (index, max(values)), ha="center", va="bottom",
                              fontsize=8, xytext=(0, 2), textcoords="offset points")
            else:
                word = values if isinstance(values, str) else "not measured"
                axes.text(index, limit * 0.5, f"no value\n({word})", ha="center", va="center", fontsize=8, color="C3")
        axes.set_xticks(range(len(applies)), applies)
        axes.set_xlim(-0.6, len(applies) - 0.4)
        axes.set_ylim(0, limit * 1.3)
        axes.set_ylabel(f"decision time ({spec.get('unit', '')})")
        axes.set_title("Decision time at 1 mV overdrive", fontsize=10)
        axes.legend(loc="upper right", fontsize=8)
        save(figure, path, "comparator decision time", source)


# the conditions of the trip points, under the figures table
TRIP_CONDITIONS = ("The trip points are measured with a steady input; at ss_cold a full-scale sample of the other sign"
                   " in the cycle before moves them by the top-plate residue named in the decision_time row.")


def datasheet(run, commit=None, plots=(TRIP_PLOT, DECISION_PLOT), command=report.COMMAND):
    lines = [
        "# comparator",
        "",
        f"Generated by `make datasheet` (`{GENERATOR}`) from the run of `{command}` in "
        f"`{report.shown(run.folder)}`, with the checkout at commit {commit or run.commit}. Do not edit it by hand.",
        "",
        "The cell is the switched-capacitor dynamic comparator of a 1.5-bit pipeline stage on SKY130 1.8 V devices."
        " It trips at inp - inn = +0.2 V with the references as listed, and at -0.2 V with refp and refn swapped"
        " at its pins.",
        "",
        "## Ports",
        "",
        "| Port | Direction | Description |",
        "|---|---|---|",
    ]
    lines += [f"| {port} | {DIRECTIONS.get(port, 'in')} | {PORT_TEXT[port]} |" for port in PORTS]
    lines += ["", "## Clocks", "", "Each clock has 100 ps edges within a 10 ns period.", "",
              "| Clock | Rises at | Falls at |", "|---|---|---|"]
    lines += [f"| {name} | {edges['rise']} ns | {edges['fall']} ns |" for name, edges in netlist.CLOCK.items()]
    lines += ["", "## Sign-off", "", *report.verdict_lines(run)]
    lines += ["", "## Figures after extraction", "",
              report.READING, ""]
    lines += report.figure_lines(run, note=TRIP_CONDITIONS)
    trip, decision = (Path(plot).name for plot in plots)
    lines += ["", "## Plots", "",
              "The first plot shows the trip point error of each mismatch sample at each corner, for the upper and the"
              " lower trip point, with the limits of the threshold rows. The samples are read from the `run.log` of"
              " each sample of the threshold bench. The second plot shows the decision time at each corner against"
              " its limit. Both are drawn from the run named at the top.", "",
              f"![Trip point errors of the mismatch samples]({trip})", "",
              f"![Decision time at each corner]({decision})"]
    return "\n".join(lines) + "\n"


def write_datasheet(folder, out=DATASHEET, plots=(TRIP_PLOT, DECISION_PLOT), **inputs):
    """Read the run, then write the two plots and the datasheet."""
    run = report.read(folder, **inputs)
    samples = trip_samples(run, run.specs)
    trip_spec = next(spec for spec in run.specs if spec["name"] == TRIP_ROWS[0])
    decision = next((row for row in run.rows if row.name == DECISION_ROW), None)
    if decision is None:
        raise report.ReportError(f"the specification has no row {DECISION_ROW}")
    plotted_corners(decision, run.corners)
    # write the plots, then the page that links them
    plot_trip_points(samples, trip_spec, plots[0], run.folder)
    print(f"views: wrote {report.shown(plots[0])}")
    plot_decision_time(decision, run.corners, plots[1], run.folder)
    print(f"views: wrote {report.shown(plots[1])}")
    Path(out).write_text(datasheet(run, plots=plots))
    print(f"views: wrote {report.shown(out)}")
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric views", description="Write the xschem symbol and the datasheet.")
    parser.add_argument("--symbol", default=str(SYMBOL),
                        help="symbol file (default designs/comparator/comparator.sym)")
    parser.add_argument("--datasheet", action="store_true", help="write the datasheet from a sign-off run")
    parser.add_argument("--run", default=str(report.RUN),
                        help="the folder of the sign-off run (default build/signoff/comparator)")
    args = parser.parse_args(argv)
    Path(args.symbol).write_text(symbol())
    print(f"views: wrote {args.symbol}")
    if args.datasheet:
        print(f"views: reading the sign-off run in {report.shown(args.run)}")
        try:
            run = write_datasheet(args.run)
        except report.ReportError as error:
            print(f"views: {error}", file=sys.stderr)
            return 1
        print(f"views: {run.verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
