from dataclasses import dataclass, field

from bucsize.spice import NetlistError, number, subcircuit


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
    # the bulk of a pmos is its own NWell, tied by an ntap1 ring, so it is routed like any other terminal
    "sg13_lv_pmos": Kind("pmos", ("d", "g", "s", "b"), (), False, ("w", "l"), {"ng": "1", "m": "1"}),
    "rppd": Kind("rppd", ("plus", "minus", "bulk"), ("bulk",), False, ("w", "l"), {"b": "0", "m": "1"}),
    "rhigh": Kind("rhigh", ("plus", "minus", "bulk"), ("bulk",), False, ("w", "l"), {"b": "0", "m": "1"}),
    "rsil": Kind("rsil", ("plus", "minus", "bulk"), ("bulk",), False, ("w", "l"), {"b": "0", "m": "1"}),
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


def device(element):
    """The drawn device of an X instance, with the kind's defaults filled in."""
    name, line = element.name, element.line
    if element.letter != "X" or len(name) < 2:
        raise NetlistError(f"only subcircuit instances (X...) are read: {name}", line)
    model = element.model.lower()
    if model not in KINDS:
        raise NetlistError(f"{name} has the model {model}, which the generator cannot draw", line)
    kind = KINDS[model]
    if len(element.nodes) != len(kind.terminals):
        raise NetlistError(f"{name} ({model}) has {len(element.nodes)} nodes, not {len(kind.terminals)}", line)
    params = dict(kind.optional)
    for key, text in element.values.items():
        if key.lower() not in set(kind.required) | set(kind.optional):
            raise NetlistError(f"{name} has the parameter '{key}={text}', which the generator does not take", line)
        value = number(text, line)
        if key.lower() in INTEGERS and value != int(value):
            raise NetlistError(f"{name} has {key} = {text}, which must be a whole number", line)
        params[key.lower()] = text
    missing = [key for key in kind.required if key not in params]
    if missing:
        raise NetlistError(f"{name} lacks {', '.join(missing)}", line)
    if number(params["m"], line) != 1:
        raise NetlistError(f"{name} has m={params['m']}; draw each device as its own instance", line)
    return Device(name[1:], model, dict(zip(kind.terminals, (node.lower() for node in element.nodes))), params)


def parse(text, cell):
    """The subcircuit named cell from SPICE text."""
    found = subcircuit(text, cell, strict=False)
    if found.parameters:
        raise NetlistError(f"{found.name} takes parameters, which the generator cannot draw", found.line)
    for card in found.skipped:
        if card.text.startswith("."):
            raise NetlistError(f"{card.text.split()[0]} inside {found.name} is not read", card.line)
        raise NetlistError(f"only subcircuit instances (X...) are read: {card.text!r}", card.line)

    result = Subckt(found.name, [port.lower() for port in found.ports])
    for element in found.elements:
        drawn = device(element)
        if drawn.name in result.devices:
            raise NetlistError(f"{drawn.name} appears twice", element.line)
        result.devices[drawn.name] = drawn
    if not result.devices:
        raise NetlistError(f"{found.name} holds no device", found.line)
    return result


def read(path, cell):
    with open(path) as file:
        return parse(file.read(), cell)
