import re
from dataclasses import dataclass, field

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2] or "", 1)


def microns(text):
    return value(text) * 1e6


def lines_of(path):
    joined = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def read_subckt(path, name):
    ports, instances, inside = None, {}, False
    for line in lines_of(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif head == ".ends" and inside:
            break
        elif inside and head[0] == "x":
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            instances[head] = Instance(head, plain[:-1], plain[-1], params)
    if ports is None:
        raise ValueError(f"no subckt {name} in {path}")
    return ports, instances
