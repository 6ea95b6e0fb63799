import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: str

    @property
    def flavour(self):
        return self.model.replace("sky130_fd_pr__", "")

    @property
    def polarity(self):
        if "pfet" in self.flavour:
            return "p"
        if "nfet" in self.flavour:
            return "n"
        raise NetlistError(f"{self.name}: cannot tell the polarity of {self.model}")

    @property
    def parallel(self):
        """Key shared by parallel fingers: model, w, l and gate, and the two diffusion nets in either order."""
        return self.model, self.param("w"), self.param("l"), self.gate, frozenset((self.drain, self.source))

    def param(self, key):
        match = re.search(rf"\b{key}=([^\s]+)", self.params)
        if match is None:
            raise NetlistError(f"{self.name}: no {key}")
        return float(match.group(1))


@dataclass
class Subckt:
    name: str
    ports: list
    transistors: list = field(default_factory=list)
    lines: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for device in self.transistors:
            found.update((device.drain, device.gate, device.source, device.bulk))
        return sorted(found)


def read(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    subckt = None
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if subckt is not None:
                raise NetlistError(f"{path}: nested .subckt")
            if name is None or words[1] == name:
                subckt = Subckt(words[1], words[2:])
            continue
        if keyword == ".ends":
            if subckt is not None:
                return subckt
            continue
        if subckt is None:
            continue
        subckt.lines.append(line)
        if keyword.startswith("x") and len(words) >= 6 and words[5].startswith("sky130_fd_pr__"):
            subckt.transistors.append(
                Transistor(words[0], words[1], words[2], words[3], words[4], words[5], " ".join(words[6:]))
            )
        elif keyword.startswith("x") or keyword.startswith("m"):
            raise NetlistError(f"{path}: cannot read device line {line!r}")
    raise NetlistError(f"{path}: no subckt {name or ''} closed by .ends")
