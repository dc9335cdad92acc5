"""Stand-in wiring fit for the search's own tests and its short form."""

# wiring to vss of the committed layout, in fF, whatever the sizing
WIRING_FF = {
    "xp": 23.9, "xn": 23.9, "s1": 10.0, "s1b": 10.0, "s1a": 5.0, "s1ab": 5.0, "s2": 4.0, "s2b": 4.0,
    "sl": 2.5, "slb": 2.5, "op": 2.9, "on": 2.9, "dp": 2.0, "dn": 2.0,
}


class Wiring:
    def capacitance(self, net, data):
        return WIRING_FF[net] * 1e-15


def load():
    return Wiring()
