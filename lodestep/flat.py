"""The kit devices of a schematic with the bench's hierarchical node names, for checks over every device."""

from dataclasses import dataclass
from pathlib import Path

# Terminal names of each kit device, in netlist order
TERMINALS = {
    "sg13_lv_nmos": ("drain", "gate", "source", "body"),
    "sg13_lv_pmos": ("drain", "gate", "source", "body"),
    "rppd": ("plus", "minus", "substrate"),
    "rhigh": ("plus", "minus", "substrate"),
    "cap_cmim": ("plus", "minus"),
    "isolbox": ("well", "nbl", "substrate"),
    "inductor": ("plus", "minus", "substrate"),
}


WIRING = ("r", "c", "l")  # elements of an extraction's wiring, two nodes and a value each


class NetlistError(ValueError):
    pass


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass(frozen=True)
class Device:
    path: str    # ngspice's name of the instance, e.g. xbit.xseries.xm1
    model: str
    nodes: dict  # terminal -> node as the bench names it, '0' for ground
    params: dict  # name -> value in SI units


def scaled(text):
    """A SPICE number with its scale suffix (5.0u, 20k, 1meg)."""
    lowered = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise NetlistError(f"{text!r} is not a number") from None


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in TEXT."""
    found, current = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subckt")
            current = None
        elif current is not None:
            found[current][1].append((number, words))
    if current is not None:
        raise NetlistError(f"subckt {current} has no .ends")
    return found


def wire(number, words):
    """The two nodes of an R, C or L line of the wiring; a line without two nodes and a value fails."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) != 3:
        raise NetlistError(f"line {number}: {words[0]} is not a wiring element with two nodes and a value")
    scaled(plain[2])
    return plain[:2]


def devices(text, top, instance, connections):
    """Every kit device under subckt TOP, placed as INSTANCE with its ports on the bench's CONNECTIONS."""
    cells = subcircuits(text)
    found = []

    def walk(name, path, nets):
        if name not in cells:
            raise NetlistError(f"no subckt {name}")
        ports, elements = cells[name]
        if len(ports) != len(nets):
            raise NetlistError(f"{path}: {name} has {len(ports)} ports, given {len(nets)}")
        local = dict(zip(ports, nets))

        def node(net):
            net = net.lower()
            return local.get(net, f"{path}.{net}")

        for number, words in elements:
            element = words[0].lower()
            if element.startswith(WIRING):
                wire(number, words)
                continue
            if not element.startswith("x"):
                raise NetlistError(f"line {number}: {words[0]} is not a subckt, kit device or wiring element")
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise NetlistError(f"line {number}: {words[0]} names no model")
            model, pins = plain[-1].lower(), plain[:-1]
            if model in TERMINALS:
                if len(pins) != len(TERMINALS[model]):
                    raise NetlistError(f"line {number}: {model} takes {len(TERMINALS[model])} nodes, given {len(pins)}")
                params = {}
                for word in words[1:]:
                    if "=" in word:
                        key, value = word.split("=", 1)
                        params[key.lower()] = scaled(value)
                found.append(Device(f"{path}.{element}", model, dict(zip(TERMINALS[model], map(node, pins))), params))
            else:
                walk(model, f"{path}.{element}", [node(pin) for pin in pins])

    walk(top.lower(), instance.lower(), [net.lower() for net in connections])
    return found


def of_file(path, top, instance, connections):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    return devices(path.read_text(), top, instance, connections)


def flattened(text, top, leave_out=()):
    """Subckt TOP of TEXT as one subckt, named as an extraction names it: a net inside instance X becomes X_NET
    and a device D inside it X_D. Kit devices of the models in LEAVE_OUT are left out."""
    cells = subcircuits(text)
    leave_out = {model.lower() for model in leave_out}
    lines = []

    def walk(name, prefix, local):
        if name not in cells:
            raise NetlistError(f"no subckt {name}")
        for number, words in cells[name][1]:
            if words[0].lower().startswith(WIRING):
                nets = [pin if pin == "0" else local.get(pin.lower(), f"{prefix}{pin.lower()}")
                        for pin in wire(number, words)]
                # The element's letter stays first, or ngspice would read an X line
                lines.append(" ".join([f"{words[0][0]}{prefix}{words[0][1:]}", *nets, *words[3:]]))
                continue
            if not words[0].lower().startswith("x"):
                raise NetlistError(f"line {number}: {words[0]} is not a subckt, kit device or wiring element")
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise NetlistError(f"line {number}: {words[0]} names no model")
            model, pins = plain[-1], plain[:-1]
            nets = [pin if pin == "0" else local.get(pin.lower(), f"{prefix}{pin.lower()}") for pin in pins]
            if model.lower() in cells:
                ports = cells[model.lower()][0]
                if len(ports) != len(nets):
                    raise NetlistError(f"line {number}: {model} has {len(ports)} ports, given {len(nets)}")
                walk(model.lower(), f"{prefix}{words[0].lower()}_", dict(zip(ports, nets)))
            elif model.lower() not in leave_out:
                params = [word for word in words[1:] if "=" in word]
                lines.append(" ".join([f"{prefix}{words[0]}", *nets, model, *params]))

    if top.lower() not in cells:
        raise NetlistError(f"no subckt {top}")
    ports = cells[top.lower()][0]
    walk(top.lower(), "", {port: port for port in ports})
    return "\n".join([f".subckt {top} {' '.join(ports)}", *lines, f".ends {top}"]) + "\n"
