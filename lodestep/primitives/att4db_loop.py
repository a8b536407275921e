"""The replica loop that sets the bit's RF level, at the design point's sizes: its devices as the layout draws them."""

from lodestep.primitives import mos

PORTS = ("VDD", "VSS", "RF", "RFS")  # RF is the output device's drain, RFS the bridge's return (joined in the bit)
PARAMS = {}
STARTUP = (0.15, 10.0)  # um, w and l of the start-up device
DUMMIES = 1


def rows(loop):
    """{row: (mos parameters, nets, names)} of the loop's MOS rows, matched pairs in common-centroid order."""
    def finger(size):
        width, length, count = size
        return round(width / count, 3), length, count

    pair, load, tail, output = (finger(loop[name]) for name in ("pair", "load", "tail", "output"))
    return {
        "pair": ({"kind": "pmos", "w": pair[0], "l": pair[1], "fingers": f"{pair[2]},{pair[2]}", "dummies": DUMMIES},
                 {"D1": "mirror", "G1": "sense", "S1": "tail", "D2": "gate", "G2": "ref", "S2": "tail", "B": "tail"},
                 ("Min_rep", "Min_ref")),
        "load": ({"kind": "nmos", "w": load[0], "l": load[1], "fingers": f"{load[2]},{load[2]}", "dummies": DUMMIES},
                 {"D1": "mirror", "G1": "mirror", "S1": "VSS", "D2": "gate", "G2": "mirror", "S2": "VSS", "B": "VSS"},
                 ("Mload_rep", "Mload_ref")),
        # The bias device is one finger of the tail's size, so the tail carries its finger count times the bias current
        "tail": ({"kind": "pmos", "w": tail[0], "l": tail[1], "fingers": f"{tail[2]},1", "dummies": DUMMIES},
                 {"D1": "tail", "G1": "pbias", "S1": "VDD", "D2": "pbias", "G2": "pbias", "S2": "VDD", "B": "VDD"},
                 ("Mtail", "Mbias")),
        "output": ({"kind": "nmos", "w": output[0], "l": output[1], "fingers": str(output[2]), "dummies": DUMMIES},
                   {"D": "RF", "G": "gate", "S": "VSS", "B": "VSS"}, "Mout"),
        "startup": ({"kind": "nmos", "w": STARTUP[0], "l": STARTUP[1], "fingers": "1", "dummies": 0},
                    {"D": "VDD", "G": "RF", "S": "gate", "B": "VSS"}, "Mstart"),
    }


def devices(loop):
    """Every MOS line of the loop, row by row."""
    found = []
    for values, nets, names in rows(loop).values():
        found += mos.devices(**values, nets=nets, names=names)
    return found


def bias_segments(loop):
    """(count, length) of the tail's bias resistor, drawn as a series row of equal segments."""
    count = loop["bias_segments"]
    return count, round(loop["bias_length"] / count, 3)


def schematic(loop, cdl=False):
    return {"params": loop, "devices": devices(loop), "bias_segments": bias_segments(loop), "cdl": cdl,
            "ports": PORTS}
