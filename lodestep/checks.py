"""DC checks that every bench applies to its operating point: isolated wells inside the rails, no forward-biased junction."""

import math
import numbers


# ngspice 45's default tolerances, which no bench of the bit changes upwards. Newton stops once no node moves by
# more than RELTOL |v| + VNTOL between two iterates, so a node fed through 100 kohm from VDD can settle that far
# past the rail: xtrim0's n-ring sat 17 uV above 1.32 V at ss, 1.32 V and -40 C, and 1.9 uV below it with
# reltol=1e-6.
RELTOL = 1e-3
VNTOL = 1e-6


class CheckError(RuntimeError):
    pass


def rail_allowance(rail):
    """Volts by which a node may lie past RAIL and still count as on it: the solver's own tolerance there."""
    return RELTOL * abs(rail) + VNTOL


def _volts(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise CheckError(f"{what}: {value!r} is not a voltage")
    if not math.isfinite(value):
        raise CheckError(f"{what}: {value} is not finite")
    return float(value)


def well_voltages(values, nodes, vdd):
    """Least margin in volts of NODES to the rails 0 and VDD, negative for a node inside the solver's allowance past
    a rail; raises CheckError when a node lies past that allowance or is unreadable."""
    vdd = _volts(vdd, "vdd")
    nodes = list(nodes)
    if not nodes:
        raise CheckError("no p-well or nBuLay node to check")

    margins = {}
    for node in nodes:
        if node not in values:
            raise CheckError(f"{node}: no operating point")
        volts = _volts(values[node], node)
        if volts < -rail_allowance(0.0) or volts > vdd + rail_allowance(vdd):
            raise CheckError(f"{node} = {volts:.6g} V lies outside 0 to {vdd:.4g} V by more than the solver's"
                             f" allowance at the rail")
        margins[node] = min(volts, vdd - volts)
    return min(margins.values())


def forward_bias(junctions, limit=0.3):
    """(name, volts) of the junction with the most forward bias; raises CheckError when it exceeds LIMIT."""
    limit = _volts(limit, "limit")
    worst = None
    for junction in junctions:
        try:
            name, anode, cathode = junction
        except (TypeError, ValueError):
            raise CheckError(f"{junction!r} is not (name, anode, cathode)") from None
        forward = _volts(anode, f"{name} anode") - _volts(cathode, f"{name} cathode")
        if worst is None or forward > worst[1]:
            worst = (name, forward)

    if worst is None:
        raise CheckError("no junction to check")
    if worst[1] > limit:
        raise CheckError(f"{worst[0]} is forward-biased by {worst[1]:.4g} V, over {limit:.4g} V")
    return worst
