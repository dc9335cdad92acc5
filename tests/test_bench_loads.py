"""Output loads of every bench."""

import math
import re

import pytest

from auric import ROOT, netlist

CASES = ROOT / "tests" / "cases"
PORTS = "inp inn refp refn vcm clk1 clk1a clk2 clkl q qb vdd vss".split()
GROUND = {"0", "vss"}
LOAD_F = 20e-15
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$")


def statements(text):
    """Element and dot lines of a deck in lower case: title dropped, comments dropped, continuations joined."""
    lines, control = [], False
    for raw in text.lower().splitlines()[1:]:
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        if control:
            control = not line.startswith(".endc")
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with no line before it: {raw}")
            lines[-1] += " " + line[1:]
            continue
        if line.startswith(".subckt"):
            raise ValueError(f"subcircuit definitions are not read: {raw}")
        lines.append(re.sub(r"\s*=\s*", "=", line))
    return lines


def farads(text):
    match = VALUE.match(text)
    if match is None:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def load_problems(text):
    """What keeps the deck from loading q and qb of every comparator with one 20 fF capacitor to ground each."""
    try:
        lines = statements(text)
    except ValueError as error:
        return [str(error)]
    problems, outputs, capacitors = [], [], []
    for line in lines:
        words = line.split()
        if words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes and nodes[-1] == "comparator":
                if len(nodes) - 1 != len(PORTS):
                    problems.append(f"{words[0]} has {len(nodes) - 1} nodes, comparator has {len(PORTS)}")
                    continue
                ports = dict(zip(PORTS, nodes[:-1]))
                outputs += [(words[0], "q", ports["q"]), (words[0], "qb", ports["qb"])]
        elif words[0].startswith("c"):
            if len(words) < 4:
                problems.append(f"capacitor line is not read: {line}")
                continue
            capacitors.append((words[0], words[1], words[2], words[3]))
    if not outputs and not problems:
        problems.append("no comparator instance")
    nets = [net for _, _, net in outputs]
    for instance, port, net in outputs:
        if nets.count(net) > 1:
            problems.append(f"{instance} {port} is on {net}, which another comparator output drives too")
        if net in GROUND:
            problems.append(f"{instance} {port} is on ground")
            continue
        loads = [(name, value) for name, first, second, value in capacitors
                 if {first, second} in ({net, ground} for ground in GROUND)]
        if len(loads) != 1:
            problems.append(f"{instance} {port} on {net} has {len(loads)} capacitors to ground, not one: {loads}")
            continue
        name, value = loads[0]
        amount = farads(value)
        if amount is None:
            problems.append(f"{name} on {net} has a value that is not read: {value}")
        elif not math.isclose(amount, LOAD_F, rel_tol=1e-9):
            problems.append(f"{instance} {port} on {net} has {value} from {name}, not 20f")
    return problems


def committed_benches():
    paths = sorted((ROOT / "benches").glob("*.sp"))
    if not paths:
        pytest.fail("benches/ holds no decks")
    return paths


# an empty benches/ leaves no case here; test_every_committed_bench_is_checked fails then
@pytest.mark.parametrize("name", [path.stem for path in sorted((ROOT / "benches").glob("*.sp"))])
def test_committed_bench_loads(name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    problems = load_problems(text)
    print(f"loads: benches/{name}.sp: {problems or 'every q and qb has 20 fF'}")
    assert problems == []


def test_every_committed_bench_is_checked():
    names = [path.stem for path in committed_benches()]
    templates = [netlist.bench(template)[0] for template in netlist.bench_templates()]
    print(f"loads: committed {names}, templates {templates}")
    assert names and templates
    assert set(templates) <= set(names)


@pytest.mark.parametrize("template", netlist.bench_templates(), ids=lambda path: path.name)
def test_rendered_bench_loads(template):
    _, text = netlist.bench(template)
    problems = load_problems(text)
    print(f"loads: {template.name}: {problems or 'every q and qb has 20 fF'}")
    assert problems == []


@pytest.mark.parametrize("load_ff", [0, 10])
def test_planted_decision_bench_with_other_loads(load_ff):
    bench = dict(netlist.BENCH, load_ff=load_ff)
    text = netlist.render("bench_decision.sp.j2", name="decision", bench=bench, clock=netlist.CLOCK)
    problems = load_problems(text)
    print(f"loads: decision bench with {load_ff} fF loads: {problems}")
    assert len(problems) == 4
    assert all(f"has {load_ff}f from" in problem for problem in problems)


def test_planted_decision_bench_without_loads():
    text = netlist.bench(netlist.TEMPLATES / "bench_decision.sp.j2")[1]
    kept = [line for line in text.splitlines() if not re.match(r"c(upper|lower)_qb? ", line)]
    assert len(kept) == len(text.splitlines()) - 4
    problems = load_problems("\n".join(kept) + "\n")
    print(f"loads: decision bench without its loads: {problems}")
    assert len(problems) == 4
    assert all("has 0 capacitors to ground" in problem for problem in problems)


def test_good_case_passes():
    problems = load_problems((CASES / "loads_good.sp").read_text())
    print(f"loads: loads_good.sp: {problems}")
    assert problems == []


@pytest.mark.parametrize("case, expected", [
    ("loads_missing_qb", "xupper qb on upper_qb has 0 capacitors to ground"),
    ("loads_10f", "xupper q on upper_q has 10f from cupper_q, not 20f"),
    ("loads_just_over", "xupper q on upper_q has 20.01f from cupper_q, not 20f"),
    ("loads_wrong_net", "xupper q on upper_q has 0 capacitors to ground"),
    ("loads_to_vdd", "xupper q on upper_q has 0 capacitors to ground"),
    ("loads_two_on_q", "xupper q on upper_q has 2 capacitors to ground"),
    ("loads_unread_value", "cupper_q on upper_q has a value that is not read: {cload}"),
    ("loads_short_instance", "xupper has 12 nodes, comparator has 13"),
    ("loads_shared_output", "xupper q is on upper_q, which another comparator output drives too"),
    ("loads_no_comparator", "no comparator instance"),
])
def test_bad_case_fails(case, expected):
    problems = load_problems((CASES / f"{case}.sp").read_text())
    print(f"loads: {case}.sp: {problems}")
    assert any(problem.startswith(expected) for problem in problems)


@pytest.mark.parametrize("text, expected", [
    ("* empty\n", "no comparator instance"),
    ("* continuation first\n+ a b\n.end\n", "continuation with no line before it"),
    ("* subcircuit\n.subckt load q\ncq q 0 20f\n.ends\n.end\n", "subcircuit definitions are not read"),
    ("* short capacitor\nxa 1 2 3 4 5 6 7 8 9 q qb 12 13 comparator\ncq q 0\n.end\n", "capacitor line is not read"),
])
def test_garbled_deck_fails(text, expected):
    problems = load_problems(text)
    print(f"loads: {text.splitlines()[0]}: {problems}")
    assert any(problem.startswith(expected) for problem in problems)
