"""Noise bench: source sizing, static checks, windows and the probit on known noise."""

import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np
import pytest

from auric import ROOT, equations, netlist, noise, pdk

CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "designs" / "comparator" / "comparator.spice"


def ngspice(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    pdk.write_spiceinit(folder)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        pytest.fail(f"ngspice failed, see {folder / 'run.log'}")
    return done.stdout


def fake_source(index, density, case="sample"):
    device = noise.Device(f"X{index}", "sky130_fd_pr__nfet_01v8_lvt", "a", "s1", "b", "vss", line=index)
    return noise.Source(noise.Candidate(index, [device], "channel", "a"), case, density, "test")


# netlist

def test_rc_pieces_are_joined_into_their_nets():
    cell = noise.read_cell((CASES / "noise_rc_pieces.spice").read_text())
    print(f"noise: {len(cell.devices)} transistors, {cell.dropped} wire resistors joined")
    assert cell.dropped == 3
    assert {device.gate for device in cell.devices} >= {"xp", "s1"}
    assert "C1 xp xn 1e-15" in cell.lines
    assert not any(line.startswith("Rw") for line in cell.lines)


@pytest.mark.parametrize("name, message", [
    ("noise_no_subcircuit.spice", "not one"),
    ("noise_wrong_ports.spice", "ports"),
    ("noise_no_xn.spice", "no net xn"),
    ("noise_garbled.spice", "does not parse"),
    ("noise_unknown_element.spice", "does not know"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_cell((CASES / name).read_text())


def test_sources_sit_on_the_driven_side_of_each_switch():
    cell = noise.read_cell(SCHEMATIC.read_text())
    places = {(place.label, place.terminal): place for place in noise.candidates(cell)}
    assert places[("Xstpn+Xstpp", "channel")].net == "vcm"
    assert places[("Xsipn+Xsipp", "channel")].net == "inp"
    assert places[("Xsacipn+Xsacipp", "channel")].net == "vcmb"
    assert places[("Xshin+Xship", "current")].ends == ("cin", "cip")
    assert places[("Xminp", "current")].ends == ("dp", "tail")
    assert ("Xminp", "gate") in places
    assert not any(label.startswith(("Xgs", "Xgb", "Xmn", "Xmp", "Xmcmdec")) for label, _ in places)


# sizing and the source limit

def test_source_rms_follows_density_and_step():
    source = fake_source(0, 4 * 1.380649e-23 * 300 * 10e3)
    assert source.rms == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300 * 10e3 / (2 * 10e-12)))


def test_source_just_above_twenty_millivolts_fails_and_just_below_passes():
    step = 2 * noise.STEP
    noise.check_sources([fake_source(0, 0.0199 ** 2 * step)])
    with pytest.raises(noise.NoiseError, match="above 20 mV"):
        noise.check_sources([fake_source(0, 0.0199 ** 2 * step), fake_source(1, 0.0201 ** 2 * step)])
    with pytest.raises(noise.NoiseError, match="above 20 mV"):
        noise.check_sources([fake_source(1, 0.0201 ** 2 * step), fake_source(0, 0.0199 ** 2 * step)])


def switch(vgs_n, vgs_p, vth=0.5):
    devices = [noise.Device(name, model, "a", "s1", "b", "vss", line=0)
               for name, model in (("Xn", "sky130_fd_pr__nfet_01v8_lvt"), ("Xp", "sky130_fd_pr__pfet_01v8_lvt"))]
    op = {"xn": {"gds": 1e-3, "vgs": vgs_n, "vth": vth}, "xp": {"gds": 2e-5, "vgs": vgs_p, "vth": vth}}
    return devices, op


def test_switch_conducts_when_one_device_is_inverted_and_counts_every_device():
    assert noise.conductance(*switch(0.9, 0.3)) == pytest.approx(1.02e-3)
    assert noise.conductance(*switch(0.3, 0.9)) == pytest.approx(1.02e-3)


def test_switch_with_no_inverted_device_gets_no_source():
    assert noise.conductance(*switch(0.49, -0.9)) == 0.0
    assert noise.conductance(*switch(-0.9, 0.49)) == 0.0


def test_slowest_loop_is_the_slowest_in_either_order():
    frequency = np.logspace(3, 12, 181)
    gains = {0: 1 / (1 + (frequency / 1e9) ** 2), 1: 1 / (1 + (frequency / 1e8) ** 2)}
    sources = [fake_source(0, 1.0), fake_source(1, 1.0)]
    forward = noise.slowest_loop(frequency, gains, sources)
    backward = noise.slowest_loop(frequency, gains, sources[::-1])
    assert forward == backward == pytest.approx(1 / (2 * math.pi * 1e8), rel=0.02)


def fake_case(gains):
    frequency = np.array([1.0, 2.0])
    return noise.CaseResult({}, frequency, {index: np.array([gain, gain]) for index, gain in gains.items()},
                            np.zeros(2))


@pytest.mark.parametrize("order", [1, -1])
def test_weakest_sources_under_one_percent_go_in_either_order(order):
    sources = [fake_source(0, 0.005), fake_source(1, 0.995)][::order]
    kept, dropped = noise.reaching(sources, {"sample": fake_case({0: 1.0, 1: 1.0})})
    assert [source.place.index for source in kept] == [1]
    assert [source.place.index for source, _ in dropped] == [0]
    sources = [fake_source(0, 0.011), fake_source(1, 0.989)][::order]
    kept, dropped = noise.reaching(sources, {"sample": fake_case({0: 1.0, 1: 1.0})})
    assert sorted(source.place.index for source in kept) == [0, 1] and dropped == []


@pytest.mark.parametrize("order", [1, -1])
def test_cross_threshold_is_the_higher_in_either_order(order):
    devices = [noise.Device(name, "sky130_fd_pr__nfet_01v8", drain, gate, source, "vss", line=0)
               for name, drain, gate, source in (("Xa", "op", "on", "dp"), ("Xb", "on", "op", "dn"))][::order]
    op = {"xa": {"vth": 0.61}, "xb": {"vth": 0.63}}
    assert noise.cross_threshold(devices, op) == 0.63
    with pytest.raises(noise.NoiseError, match="cross-coupled"):
        noise.cross_threshold([], op)


def test_static_check_just_past_ten_percent_fails_on_either_side():
    def check(predicted):
        return noise.Check("test", predicted, 1.0, 1.0, "V", "reference")
    assert check(1.099).passed and check(0.901).passed
    assert not check(1.101).passed and not check(0.899).passed
    assert "FAIL" in check(1.101).line() and "pass" in check(1.099).line()


# static cases on the schematic at tt

@pytest.fixture(scope="module")
def static(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_static")
    cell = noise.read_cell(SCHEMATIC.read_text())
    places = noise.candidates(cell)
    corner = noise.corner_from_limits("tt")
    lines = []
    trip, levels = noise.search(cell, corner, folder)
    result = noise.static_cases(cell, places, corner, folder, levels, trip, lines.append)
    for line in lines + [check.line() for check in result.checks]:
        print(line)
    return cell, places, corner, result


def test_static_checks_of_the_schematic(static):
    _, _, _, result = static
    assert [check.name.split(",")[0] for check in result.checks] == [
        "sample case", "redistribution case", "integration case"]
    for check in result.checks:
        assert abs(check.error) <= noise.AGREEMENT, check.line()


def test_no_source_on_a_device_that_is_off(static):
    _, _, _, result = static
    names = {(device.name, source.case) for source in result.sources for device in source.place.devices}
    # reset devices are off while the latch integrates, the shorts and anchors while it samples
    assert not any(name.startswith(("Xmr", "Xmcp")) for name, _ in names)
    assert not any(name.startswith(("Xsh", "Xsac")) and case == "sample" for name, case in names)
    assert not any(name.startswith(("Xsi", "Xsr", "Xst")) and case != "sample" for name, case in names)
    assert {"Xminp", "Xminn", "Xshin", "Xship", "Xstpn", "Xsipn"} <= {name for name, _ in names}
    assert max(source.gate_rms for source in result.sources) < noise.SOURCE_LIMIT


def test_switch_sources_twice_too_large_fail_the_sample_check(static):
    _, _, corner, result = static
    doubled = [replace(source, density=2 * source.density) if source.case == "sample" else source
               for source in result.sources]
    checks, _ = noise.static_checks(result.capacitances, result.cases, doubled, result.kit_sources, corner.kt)
    print(checks[0].line())
    assert not checks[0].passed


def test_latch_sources_twice_too_large_fail_the_integration_check(static):
    _, _, corner, result = static
    doubled = [replace(source, density=2 * source.density) if source.case == "integration" else source
               for source in result.kit_sources]
    checks, _ = noise.static_checks(result.capacitances, result.cases, result.sources, doubled, corner.kt)
    print(checks[2].line())
    assert not checks[2].passed


def test_missing_shorts_fail_the_redistribution_check(static):
    _, _, corner, result = static
    kept = [source for source in result.kit_sources if not source.place.label.startswith("Xsh")]
    checks, _ = noise.static_checks(result.capacitances, result.cases, result.sources, kept, corner.kt)
    print(checks[1].line())
    assert not checks[1].passed


def test_hand_equation_terms_of_the_schematic(static):
    _, _, _, result = static
    hand = result.hand
    print("noise: hand equation " + ", ".join(f"{name} {1e3 * value:.4f} mV" for name, value in hand["terms"].items()))
    kt = equations.BOLTZMANN * 300.15
    assert hand["terms"]["top_plate"] == pytest.approx(math.sqrt(2 * kt * hand["ctot"]) / hand["ci"])
    assert hand["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in hand["terms"].values())))
    assert 20e-12 < hand["integration_s"] < 1e-9


# .noise and measure output

def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="wrote no"):
        noise.read_noise(tmp_path)


@pytest.mark.parametrize("name, message", [
    ("noise_spectrum_garbled.txt", "does not parse"),
    ("noise_spectrum_columns.txt", "columns"),
    ("noise_spectrum_nan.txt", "not a number"),
    ("noise_spectrum_negative.txt", "negative"),
])
def test_garbled_noise_output_fails(name, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_noise(CASES, name)


def test_operating_point_without_a_value_fails():
    device = noise.Device("X1", "sky130_fd_pr__nfet_01v8_lvt", "a", "g", "b", "vss", line=0)
    text = (CASES / "noise_op_missing.txt").read_text()
    with pytest.raises(noise.NoiseError, match="lacks vdsat"):
        noise.read_op(text, [device])


# decisions and the ramp

def cycles_and_results(q, qb, op=1.8, on=0.0, expected=None):
    cycles = [noise.Cycle(0.2, False), noise.Cycle(0.2, True, expected)]
    return {"q1": q, "qb1": qb, "op1": op, "on1": on}, cycles


def test_output_that_is_no_logic_level_fails():
    with pytest.raises(noise.NoiseError, match="no decision"):
        noise.decide(*cycles_and_results(0.9, 0.9), 1.8)


def test_latch_that_never_split_fails():
    with pytest.raises(noise.NoiseError, match="undecided"):
        noise.decide(*cycles_and_results(1.8, 0.0, op=1.7, on=1.6), 1.8)


def test_wrong_full_scale_decision_fails():
    with pytest.raises(noise.NoiseError, match="full-scale"):
        noise.decide(*cycles_and_results(0.0, 1.8, op=0.0, on=1.8, expected=1), 1.8)


def test_ramp_that_misses_a_tail_fails_the_run():
    generator = np.random.default_rng(3)
    inputs = np.linspace(0.2 - 0.5e-3, 0.2 + 3e-3, 200)
    decisions = (inputs + generator.normal(0, 0.6e-3, 200) > 0.2).astype(int)
    with pytest.raises(noise.NoiseError, match="not below 5 %"):
        noise.fit(inputs, decisions)


def test_windows_open_five_loop_constants_before_the_sample_and_never_overlap():
    cycles = noise.ramp_cycles(0.2, 1e-3, 10, 2)
    short = noise.windows(cycles, "sample", 0.2e-9)
    long = noise.windows(cycles, "sample", 1.2e-9)
    fall = netlist.CLOCK["clk1a"]["fall"]
    rise = netlist.CLOCK["clk2"]["rise"]
    assert short[0] == pytest.approx((20 + netlist.CLOCK["clk1"]["rise"], 20 + rise))
    assert long[0] == pytest.approx((20 + fall - 6.0, 20 + rise))
    with pytest.raises(noise.NoiseError, match="overlap"):
        noise.windows(cycles, "sample", 2.1e-9)
    clock = netlist.CLOCK
    for case, opening, close in [("redistribution", clock["clk1"]["fall"] + 0.1, clock["clkl"]["fall"]),
                                 ("integration", clock["clkl"]["rise"] + 0.1, clock["clkl"]["fall"])]:
        first = noise.windows(cycles, case, 0.2e-9)[0]
        assert first == pytest.approx((20 + opening, 20 + close))


# simulations of the sources

def rc_deck(temp, resistance, capacitance, sources, run_ns, extra=""):
    return "\n".join([
        "* rc with a noise source", f".temp {temp}", sources,
        f"r1 n1 out {resistance}", f"c1 out 0 {capacitance}", extra, ""])


@pytest.mark.parametrize("temp", [-40, 125])
def test_trrandom_density_agrees_with_noise_of_a_resistor(tmp_path, temp):
    resistance, capacitance = 10e3, 100e-15
    kt = equations.BOLTZMANN * (temp + 273.15)
    source = fake_source(0, 4 * kt * resistance)
    # .noise of the resistor itself
    reference = ngspice(tmp_path / "noise", "\n".join([
        "* resistor noise", f".temp {temp}", "v1 n1 0 dc 0 ac 1", f"r1 n1 out {resistance}",
        f"c1 out 0 {capacitance}", ".control", "noise v(out) v1 dec 20 1k 100G", "setplot noise2",
        "print onoise_total", ".endc", ".end", ""]))
    spice = float(reference.split("onoise_total = ")[1].split()[0])
    # the same resistor, noiseless in the transient, behind the source that the bench would give it
    transient = ngspice(tmp_path / "tran", "\n".join([
        "* resistor with a trrandom source", f".temp {temp}", ".option seed=1",
        f"v1 n1 0 dc 0 trrandom(2 10p 0 {source.rms:.6e} 0)", f"r1 n1 out {resistance}",
        f"c1 out 0 {capacitance}", ".tran 10p 4u 0 10p", ".meas tran vrms rms v(out) from=10n to=4u", ".end", ""]))
    measured = float(transient.split("vrms")[1].split("=")[1].split()[0])
    print(f"noise: {temp} C, trrandom {1e6 * measured:.2f} uV rms, .noise {1e6 * spice:.2f} uV rms, "
          f"kT/C {1e6 * math.sqrt(kt / capacitance):.2f} uV rms")
    assert measured ** 2 == pytest.approx(spice ** 2, rel=0.10)


def sampler(tmp_path, window_ns, count=40, cycles=50, period=12.0):
    """Independent RC samplers of 1 ns whose sources are on for window_ns before each sampling instant."""
    resistance, capacitance = 10e3, 100e-15
    kt = equations.BOLTZMANN * 300.15
    sources = []
    for k in range(count):
        device = noise.Device(f"X{k}", "resistor", "0", "0", "0", "0", line=k)
        sources.append(noise.Source(noise.Candidate(k, [device], "channel", "0"), "sample", 4 * kt * resistance,
                                    "test"))
    spans = [(c * period + period - 1 - window_ns, c * period + period - 1) for c in range(cycles)]
    lines = ["* rc samplers with windowed sources", ".temp 27",
             *noise.window_sources("samplers", sources, spans, 5, tmp_path)]
    for source in sources:
        k = source.place.index
        lines += [f"r{k} {source.place.node} out{k} {resistance}", f"c{k} out{k} 0 {capacitance}"]
    lines.append(f".tran 10p {cycles * period}n 0 10p")
    lines += [f".meas tran s{k}_{c} find v(out{k}) at={span[1]:.3f}n"
              for k in range(count) for c, span in enumerate(spans)]
    lines += [".end", ""]
    output = ngspice(tmp_path, "\n".join(lines))
    values = [float(line.split("=")[1].split()[0]) for line in output.splitlines()
              if line.startswith("s") and "_" in line.split("=")[0]]
    assert len(values) == count * cycles
    return float(np.var(values)), kt / capacitance


def test_windowed_rc_sampler_reads_kt_over_c(tmp_path):
    variance, reference = sampler(tmp_path, 5.0)
    print(f"noise: windowed sampler {1e6 * math.sqrt(variance):.2f} uV rms, kT/C {1e6 * math.sqrt(reference):.2f} uV rms")
    assert variance == pytest.approx(reference, rel=0.10)


def test_window_of_half_a_time_constant_reads_low(tmp_path):
    variance, reference = sampler(tmp_path, 0.5)
    print(f"noise: 0.5 ns window {1e6 * math.sqrt(variance):.2f} uV rms, kT/C {1e6 * math.sqrt(reference):.2f} uV rms, "
          f"expected {1e6 * math.sqrt(reference * (1 - math.exp(-1))):.2f}")
    assert variance < 0.8 * reference


# the probit on the cell with a known injected input noise

def injected_sigma(folder, cell, corner, trip, sigma, seed):
    inputs, decisions = noise.ramp(cell, [], corner, folder, trip, noise.SPAN * sigma, noise.DECISIONS, 1e-9,
                                   seed=seed, injected=sigma)
    result = noise.fit(inputs, decisions)
    print(f"noise: injected {1e3 * sigma:.2f} mV, probit sigma {1e3 * result['sigma']:.4f} mV, "
          f"standard error {100 * result['relative_error']:.1f} %")
    return result


@pytest.fixture(scope="module")
def injected(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_injected")
    cell = noise.read_cell(SCHEMATIC.read_text())
    corner = noise.corner_from_limits("tt")
    trip, _ = noise.search(cell, corner, folder)
    with ThreadPoolExecutor(2) as pool:
        # the doubled noise draws its own values, so the two ramps are independent
        runs = [pool.submit(injected_sigma, folder / f"sigma_{k}", cell, corner, trip, sigma, k + 1)
                for k, sigma in enumerate((1e-3, 2e-3))]
        return [run.result() for run in runs]


def test_probit_finds_a_known_injected_noise(injected):
    single, _ = injected
    assert abs(single["sigma"] - 1e-3) <= single["relative_error"] * single["sigma"]


def test_doubled_injected_noise_reads_twice_as_large(injected):
    single, double = injected
    band = math.hypot(single["relative_error"], double["relative_error"])
    assert double["sigma"] / single["sigma"] == pytest.approx(2.0, rel=band)
