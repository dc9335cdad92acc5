"""Hand equations of the comparator."""

import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from auric import ROOT, simulate

BOLTZMANN = 1.380649e-23
AVT_FIT = ROOT / "runs" / "avt-fit.toml"

# devices whose threshold matching is fitted, as (model, w, l, drain current)
FITTED = {
    "input_pair": ("nfet_01v8_lvt", 2.0, 0.3, 10e-6),
    "cross_n": ("nfet_01v8", 1.0, 0.15, 10e-6),
    "cross_p": ("pfet_01v8", 1.0, 0.15, 10e-6),
}


class EquationError(ValueError):
    pass


def ktc_noise_v(ci, cr, parasitic, temp_c):
    """Input-referred rms noise of the top-plate sampling, sqrt(2 kT Ctot) / Ci, in volts."""
    total = ci + cr + parasitic
    if ci <= 0 or total <= 0:
        raise EquationError("equations: capacitances must be positive")
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) * total) / ci


def switch_noise_v2(resistance, capacitance, integrate_s, temp_c):
    """Variance that a switch conducting during integration leaves on its node, min(kT/C, 2kT R / T_int).

    The white noise 4kT R averaged over T_int has variance 2kT R / T_int, and the capacitance
    it works into caps it at kT/C.
    """
    if resistance <= 0 or capacitance <= 0 or integrate_s <= 0:
        raise EquationError("equations: resistance, capacitance and integration time must be positive")
    kt = BOLTZMANN * (temp_c + 273.15)
    return min(kt / capacitance, 2 * kt * resistance / integrate_s)


def input_pair_noise_v2(gm, gamma, integrate_s, temp_c):
    """Differential variance at the input-pair gates, 4kT gamma / (gm T_int), with gm of one side.

    Each drain integrates its noise current 4kT gamma gm on its own capacitance for T_int, and the
    signal moves the drains apart by gm v T_int / C, so the drain capacitance drops out.
    """
    if gm <= 0 or gamma <= 0 or integrate_s <= 0:
        raise EquationError("equations: gm, gamma and integration time must be positive")
    return 4 * BOLTZMANN * (temp_c + 273.15) * gamma / (gm * integrate_s)


def integration_time_s(drain_capacitance, threshold_v, drain_current):
    """Time for one drain to fall by the threshold of the cross-coupled nfet, C V / I."""
    if drain_capacitance <= 0 or threshold_v <= 0 or drain_current <= 0:
        raise EquationError("equations: drain capacitance, threshold and current must be positive")
    return drain_capacitance * threshold_v / drain_current


def comparator_noise_v(ci, cr, total, temp_c, switches, pair_v2):
    """Input-referred noise terms and their root sum of squares.

    switches holds (name, resistance, capacitance, integration time, weight) for every switch network that
    conducts during integration, where weight refers its node to the input; pair_v2 is the input-pair
    variance at the gates, which Ctot/Ci refers to the input.
    """
    if ci <= 0 or cr < 0 or total < ci + cr:
        raise EquationError("equations: Ctot must hold Ci and Cr")
    kt = BOLTZMANN * (temp_c + 273.15)
    terms = {"top_plate": 2 * kt * total / ci ** 2}
    for name, resistance, capacitance, integrate_s, weight in switches:
        terms[name] = weight * switch_noise_v2(resistance, capacitance, integrate_s, temp_c)
    terms["input_pair"] = pair_v2 * (total / ci) ** 2
    return {"terms": {name: math.sqrt(value) for name, value in terms.items()},
            "total": math.sqrt(sum(terms.values()))}


def pelgrom_sigma_v(avt_v_um, width_um, length_um):
    """Sigma of the threshold difference of a pair, A_VT / sqrt(W L)."""
    if width_um <= 0 or length_um <= 0:
        raise EquationError("equations: device area must be positive")
    return avt_v_um / math.sqrt(width_um * length_um)


def input_offset_v(sigma_latch_v, ci, cr, parasitic):
    """A latch offset at xp referred to the input through Ctot / Ci."""
    return sigma_latch_v * (ci + cr + parasitic) / ci


def regeneration_time_s(integrate_s, tau_s, swing_v, initial_v):
    """t_integrate + tau ln(V_swing / V_initial)."""
    if initial_v <= 0 or swing_v <= initial_v:
        raise EquationError("equations: the initial imbalance must be positive and below the swing")
    return integrate_s + tau_s * math.log(swing_v / initial_v)


def fit_deck(model, width, length, current, pairs, seed):
    """One deck with many diode-connected pairs, each device drawing its own mismatch."""
    pfet = model.startswith("pfet")
    library = simulate.models()
    lines = [f"* threshold matching of {model} {width}/{length}", f".lib {library} tt_mm",
             f".option seed={seed}", ".temp 27", "vdd vdd 0 1.8"]
    for pair in range(pairs):
        for side in "ab":
            gate = f"g{pair}{side}"
            if pfet:
                lines.append(f"i{pair}{side} {gate} 0 {current}")
                lines.append(f"x{pair}{side} {gate} {gate} vdd vdd sky130_fd_pr__{model} w={width} l={length}")
            else:
                lines.append(f"i{pair}{side} vdd {gate} {current}")
                lines.append(f"x{pair}{side} {gate} {gate} 0 0 sky130_fd_pr__{model} w={width} l={length}")
    lines += [".control", "op"]
    lines += [f"print v(g{pair}a)-v(g{pair}b)" for pair in range(pairs)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_differences(output, pairs):
    values = [float(value) for value in re.findall(r"^v\(g\d+a\)-v\(g\d+b\)\s*=\s*(\S+)", output, re.MULTILINE)]
    if len(values) != pairs:
        raise EquationError(f"equations: {len(values)} of {pairs} pair differences were printed")
    return values


def fit_avt(folder, pairs=40, seed=1):
    """A_VT in V um of every fitted device, from the sigma of its pair differences."""
    fits = {}
    for name, (model, width, length, current) in FITTED.items():
        output = simulate.run(fit_deck(model, width, length, current, pairs, seed), Path(folder) / name)
        sigma = statistics.stdev(parse_differences(output, pairs))
        fits[name] = {"model": model, "w": width, "l": length, "sigma_mv": 1000 * sigma,
                      "avt_mv_um": 1000 * sigma * math.sqrt(width * length)}
    return fits


def load_fit(path=AVT_FIT):
    path = Path(path)
    if not path.is_file():
        raise EquationError(f"equations: no A_VT fit at {path}; run auric equations --fit")
    return tomllib.loads(path.read_text())


def write_fit(fits, path, pairs, seed):
    lines = ["# Threshold matching fitted by python3 -m auric.equations --fit",
             f"# {pairs} diode-connected pairs a device at 10 uA, tt_mm models, seed {seed}; generated, do not edit", ""]
    for name, fit in fits.items():
        lines.append(f"[{name}]")
        lines.append(f'model = "{fit["model"]}"')
        lines += [f"w = {fit['w']}", f"l = {fit['l']}", f"sigma_mv = {fit['sigma_mv']:.4f}",
                  f"avt_mv_um = {fit['avt_mv_um']:.4f}", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric equations", description="Print the fitted threshold matching.")
    parser.add_argument("--fit", action="store_true", help="fit A_VT from a mismatch run and write runs/avt-fit.toml")
    parser.add_argument("--folder", default=str(ROOT / "build" / "avt"),
                        help="run folder of the fit (default build/avt)")
    args = parser.parse_args(argv)
    try:
        if args.fit:
            fits = fit_avt(args.folder)
            write_fit(fits, AVT_FIT, 40, 1)
            print(f"equations: wrote {AVT_FIT}")
        for name, fit in load_fit().items():
            print(f"{name}: {fit['model']} {fit['w']}/{fit['l']} um, sigma {fit['sigma_mv']:.2f} mV, "
                  f"A_VT {fit['avt_mv_um']:.2f} mV um")
    except (EquationError, simulate.SimulationError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
