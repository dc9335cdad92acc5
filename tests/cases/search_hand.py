"""Stand-in hand model for the search's own tests and its short form."""

import math

# relative error of each figure, as the real model states its own
ERROR = {
    "supply_current_ua": 0.2,
    "decision_time_ns": 0.3,
    "memory_mv": 0.5,
    "threshold_sigma_mv": 0.2,
    "threshold_mean_mv": 0.5,
    "noise_mv": 0.3,
}

# supply, speed and temperature of each corner
CORNERS = {
    "tt": (1.8, 1.0, 27),
    "ss_hot": (1.62, 0.75, 125),
    "ss_cold": (1.62, 0.8, -40),
    "ff_cold": (1.98, 1.3, -40),
    "ff_hot": (1.98, 1.2, 125),
}


class EquationError(ArithmeticError):
    pass


def predict(data, corner):
    if corner not in CORNERS:
        raise EquationError(f"no corner {corner}")
    vdd, speed, temp = CORNERS[corner]
    switch = data["switch"]
    latch = data["latch"]
    pair = latch["input_p"]

    # switched gate width, clock gates and latch
    gates = sum(switch[name]["wn"] + switch[name]["wp"] for name in switch)
    gates += 4 * (switch["anchor"]["wn"] + switch["anchor"]["wp"]) - (switch["anchor"]["wn"] + switch["anchor"]["wp"])
    latch_width = latch["tail"]["w"] + 2 * (latch["cross_n"]["w"] + latch["cross_p"]["w"]) + 4 * latch["reset_p"]["w"]
    supply = (0.3 * gates + 1.0 * latch_width + 0.4 * pair["w"] * pair["fingers"]) * vdd / 1.8 * (0.95 + 0.05 * speed)

    # regeneration against the load on op and on
    load = latch["cross_n"]["w"] + latch["cross_p"]["w"] + 0.5 * latch["reset_p"]["w"] + 0.6
    drive = latch["cross_n"]["w"] / latch["cross_n"]["l"] * 0.15 * speed * min(1.0, latch["tail"]["w"] / 1.5)
    decision = 0.3 + 0.2 * load / drive

    # residue of a full-scale step on the top plates
    memory = 6.0 / ((switch["top"]["wn"] + switch["top"]["wp"]) * speed ** 2)

    # offset of the input pair and the cross-coupled devices at the input
    unit = data["capacitor"]["unit_w"] ** 2
    gain = 1.0 + 35.0 / (5 * 2.0 * unit)
    pair_area = pair["w"] * pair["l"] * pair["fingers"]
    cross_area = latch["cross_n"]["w"] * latch["cross_n"]["l"]
    sigma = gain * math.hypot(5.0 / math.sqrt(pair_area), 1.2 / math.sqrt(cross_area))

    # sampled kT/C and the input pair's integration noise
    kelvin = temp + 273.15
    ctot = (5 * 2.0 * unit + 35.0) * 1e-15
    ci = 4 * 2.0 * unit * 1e-15
    ktc = math.sqrt(2 * 1.380649e-23 * kelvin * ctot) / ci * 1e3
    integration = 0.4 * math.sqrt(kelvin / 300) / math.sqrt(pair["w"] / pair["l"] * pair["fingers"] / 26.7) * gain / 1.7
    noise = math.hypot(ktc, integration)

    return {
        "supply_current_ua": supply,
        "decision_time_ns": decision,
        "memory_mv": memory,
        "threshold_sigma_mv": sigma,
        "threshold_mean_mv": 3.0,
        "noise_mv": noise,
    }
