import re
from dataclasses import dataclass, field

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Kind:
    pcell: str
    terminals: tuple
    substrate: tuple
    ringed: bool
    required: tuple
    optional: dict

    def routed(self):
        """Terminals that get a stub. A substrate terminal gets one only through the tap ring of its device."""
        return tuple(name for name in self.terminals if name not in self.substrate or self.ringed)


# terminals in node order; substrate terminals reach their net through the substrate and its taps
KINDS = {
    "sg13_lv_nmos": Kind("nmos", ("d", "g", "s", "b"), ("b",), True, ("w", "l"), {"ng": "1", "m": "1"}),
    "rppd": Kind("rppd", ("plus", "minus", "bulk"), ("bulk",), False, ("w", "l"), {"b": "0", "m": "1"}),
    "cap_cmim": Kind("cmim", ("plus", "minus"), (), False, ("w", "l"), {"m": "1"}),
    "inductor": Kind("inductor2", ("plus", "minus", "bulk"), ("bulk",), False, ("w", "s", "d", "nr_r"), {"m": "1"}),
}
INTEGERS = {"ng", "b", "nr_r", "m"}


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    params: dict

    @property
    def kind(self):
        return KINDS[self.model]

    def value(self, name):
        return number(self.params[name])

    def pcell_params(self):
        """The PCell parameters: lengths as micron strings such as '160u', counts as integers."""
        result = {}
        for name, text in self.params.items():
            if name == "m":
                continue
            if name in INTEGERS:
                result[name] = int(round(number(text)))
            else:
                result[name] = f"{number(text) * 1e6:.6g}u"
        return result


@dataclass
class Subckt:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)

    def nets(self):
        names = list(self.ports)
        for device in self.devices.values():
            names += [net for net in device.nets.values() if net not in names]
        return names


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def cards(text):
    """Logical lines with comments removed and continuations joined, as (line number, text)."""
    joined = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"line {line_number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line.lstrip()[1:])
        else:
            joined.append((line_number, line.strip()))
    return joined


def device_line(line_number, line):
    tokens = line.replace(" =", "=").replace("= ", "=").split()
    name = tokens[0]
    if not name[:1].lower() == "x" or len(name) < 2:
        raise NetlistError(f"line {line_number}: only subcircuit instances (X...) are read: {line!r}")
    positional = [token for token in tokens[1:] if "=" not in token]
    assigned = [token for token in tokens[1:] if "=" in token]
    if tokens[1:len(positional) + 1] != positional:
        raise NetlistError(f"line {line_number}: parameters before the model: {line!r}")
    if len(positional) < 2:
        raise NetlistError(f"line {line_number}: no model: {line!r}")
    model = positional[-1].lower()
    if model not in KINDS:
        raise NetlistError(f"line {line_number}: {name} has the model {model}, which the generator cannot draw")
    kind = KINDS[model]
    nodes = positional[:-1]
    if len(nodes) != len(kind.terminals):
        raise NetlistError(f"line {line_number}: {name} ({model}) has {len(nodes)} nodes, not {len(kind.terminals)}")
    params = dict(kind.optional)
    for token in assigned:
        key, _, text = token.partition("=")
        key = key.lower()
        if not text or key not in set(kind.required) | set(kind.optional):
            raise NetlistError(f"line {line_number}: {name} has the parameter {token!r}, "
                               "which the generator does not take")
        value = number(text)
        if key in INTEGERS and value != int(value):
            raise NetlistError(f"line {line_number}: {name} has {key} = {text}, which must be a whole number")
        params[key] = text
    missing = [key for key in kind.required if key not in params]
    if missing:
        raise NetlistError(f"line {line_number}: {name} lacks {', '.join(missing)}")
    if number(params["m"]) != 1:
        raise NetlistError(f"line {line_number}: {name} has m={params['m']}; draw each device as its own instance")
    return Device(name[1:], model, dict(zip(kind.terminals, (node.lower() for node in nodes))), params)


def parse(text, cell):
    """The subcircuit named cell from SPICE text."""
    found, inside = None, False
    for line_number, line in cards(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"line {line_number}: .subckt inside {found.name}")
            if len(tokens) < 2:
                raise NetlistError(f"line {line_number}: .subckt without a name")
            if tokens[1].lower() == cell.lower():
                if found:
                    raise NetlistError(f"line {line_number}: {cell} is defined twice")
                if any("=" in token or token.lower() == "params:" for token in tokens[2:]):
                    raise NetlistError(f"line {line_number}: {cell} takes parameters, which the generator cannot draw")
                found, inside = Subckt(tokens[1], [port.lower() for port in tokens[2:]]), True
        elif keyword == ".ends":
            inside = False
        elif inside:
            if keyword.startswith("."):
                raise NetlistError(f"line {line_number}: {tokens[0]} inside {found.name} is not read")
            device = device_line(line_number, line)
            if device.name in found.devices:
                raise NetlistError(f"line {line_number}: {device.name} appears twice")
            found.devices[device.name] = device
    if found is None:
        raise NetlistError(f"no .subckt {cell}")
    if inside:
        raise NetlistError(f"{cell} has no .ends")
    if not found.devices:
        raise NetlistError(f"{cell} holds no device")
    return found


def read(path, cell):
    with open(path) as file:
        return parse(file.read(), cell)
