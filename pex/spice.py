import re
from dataclasses import dataclass, field

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    values: dict = field(default_factory=dict)
    line: int = 0

    @property
    def letter(self):
        return self.name[0].upper()


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list


def cards(text):
    """Logical lines with their first line number, continuations joined and comments dropped."""
    joined = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number_}: a continuation with no card before it")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number_, line])
    return [(first, re.sub(r"\s*=\s*", "=", line)) for first, line in joined]


def unescape(name):
    return name.replace("\\", "")


def element(first, line):
    words = line.split()
    name = words[0]
    if name[0] in "Xx":
        plain = [word for word in words[1:] if "=" not in word]
        values = [word for word in words[1:] if "=" in word]
        if len(plain) < 2 or words[1:len(plain) + 1] != plain:
            raise NetlistError(f"line {first}: cannot read the instance '{line[:80]}'")
        pairs = dict(word.split("=", 1) for word in values)
        return Element(name, [unescape(node) for node in plain[:-1]], plain[-1], pairs, first)
    if name[0] in "CcRr":
        if len(words) != 4:
            raise NetlistError(f"line {first}: cannot read the element '{line[:80]}'")
        return Element(name, [unescape(words[1]), unescape(words[2])], "", {"value": number(words[3])}, first)
    raise NetlistError(f"line {first}: cannot read '{line[:80]}'")


def subcircuit(text, cell, strict):
    """The .subckt named cell. With strict, any card that is not an X, C or R element fails."""
    found, current = None, None
    for first, line in cards(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"line {first}: .subckt without a name")
            if current is not None:
                raise NetlistError(f"line {first}: .subckt inside .subckt {current.name}")
            ports = [unescape(word) for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports, [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"line {first}: .ends without .subckt")
            if current.name.lower() == cell.lower():
                if found is not None:
                    raise NetlistError(f"line {first}: a second .subckt {cell}")
                found = current
            current = None
        elif current is None:
            if strict and word not in (".end",):
                raise NetlistError(f"line {first}: cannot read '{line[:80]}' outside a .subckt")
        elif current.name.lower() == cell.lower():
            if word.startswith("."):
                if strict:
                    raise NetlistError(f"line {first}: cannot read '{line[:80]}'")
                continue
            try:
                current.elements.append(element(first, line))
            except NetlistError:
                if strict or word[0] in "x":
                    raise
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    if found is None:
        raise NetlistError(f"no .subckt {cell}")
    return found
