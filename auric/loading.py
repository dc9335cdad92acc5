"""Total output loading of a pipeline with a back-end SA ADC."""

import argparse
import sys
from dataclasses import dataclass, replace


@dataclass(frozen=True)
class Parameters:
    """Table 2 of the Low-Power Mixed-Architecture ADC, capacitances in fF."""

    resolution: int = 9
    subadc_ff: float = 50.0
    first_stage_ff: float = 400.0
    minimum_ff: float = 100.0
    sar_unit_ff: float = 20.0
    scaling: float = 2.0


def series(first, second):
    return first * second / (first + second)


def stage_capacitor(parameters, stage):
    """Cs,k = Cf,k of pipelined stage k, counted from 1."""
    return max(parameters.first_stage_ff / parameters.scaling ** (stage - 1), parameters.minimum_ff)


def total_loading(parameters, sar_bits):
    """Eq. (6): front end, the pipelined stages before the last one, and the last one with the SA ADC."""
    stages = parameters.resolution - sar_bits
    if stages < 1 or sar_bits < 1:
        raise ValueError(f"loading: {sar_bits} SA ADC bits leave no pipelined stage of {parameters.resolution}")
    capacitor = [None] + [stage_capacitor(parameters, k) for k in range(1, stages + 1)]

    front = 2 * capacitor[1] + parameters.subadc_ff
    feedback = sum(series(capacitor[k], capacitor[k]) for k in range(1, stages))
    following = sum(2 * capacitor[k + 1] + parameters.subadc_ff for k in range(1, stages))
    last = series(capacitor[stages], capacitor[stages]) + 2 ** (sar_bits - 1) * parameters.sar_unit_ff
    return front + feedback + following + last


def pure_pipeline(parameters):
    """The 1.5-bit/stage pipeline of the same resolution with a 2-bit flash last stage, Fig. 10(b).

    It is Eq. (6) at two back-end bits with the flash's input capacitance, taken as Csubadc, in place of
    the SA ADC's capacitor array.
    """
    sar_bits = 2
    array = 2 ** (sar_bits - 1) * parameters.sar_unit_ff
    return total_loading(parameters, sar_bits) - array + parameters.subadc_ff


def pure_sa(parameters):
    """An SA ADC of the whole resolution, Fig. 10(c): its capacitor array alone loads the input."""
    return 2 ** (parameters.resolution - 1) * parameters.sar_unit_ff


def curve(parameters, sar_bits=range(2, 9)):
    return {bits: total_loading(parameters, bits) for bits in sar_bits}


def best(parameters, sar_bits=range(2, 9)):
    values = curve(parameters, sar_bits)
    return min(values, key=lambda bits: (values[bits], bits))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric loading",
                                     description="Total loading of the pipeline against the SA ADC bits, Eq. (6).")
    parser.add_argument("--subadc-ff", type=float, default=Parameters.subadc_ff,
                        help="input capacitance of the whole sub-ADC of a stage")
    args = parser.parse_args(argv)
    parameters = replace(Parameters(), subadc_ff=args.subadc_ff)
    for bits, value in curve(parameters).items():
        print(f"Nsa = {bits}: {value:.0f} fF")
    print(f"minimum at Nsa = {best(parameters)}")
    print(f"pure pipeline with a 2-bit flash last stage: {pure_pipeline(parameters):.0f} fF")
    print(f"pure SA ADC of {parameters.resolution} bits: {pure_sa(parameters):.0f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
