"""Topologies of the flash4 cells, shared by the netlist writer and the layout generators."""

from dataclasses import dataclass

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
RESISTORS = {"high_po": "sky130_fd_pr__res_high_po"}
CAPACITORS = {"mim_m3_2": "sky130_fd_pr__cap_mim_m3_2"}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    fingers: int

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def total_width(self):
        return self.width * self.fingers

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.body)


@dataclass(frozen=True)
class Resistor:
    name: str
    kind: str
    first: str
    second: str
    body: str
    width: float
    length: float

    @property
    def model(self):
        return RESISTORS[self.kind]

    @property
    def terminals(self):
        return (self.first, self.second, self.body)


@dataclass(frozen=True)
class Capacitor:
    name: str
    kind: str
    first: str
    second: str
    width: float
    length: float

    @property
    def model(self):
        return CAPACITORS[self.kind]

    @property
    def terminals(self):
        return (self.first, self.second)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple

    def nets(self):
        found = []
        for device in self.devices:
            for net in device.terminals:
                if net not in found:
                    found.append(net)
        return found

    def transistors(self):
        return tuple(device for device in self.devices if isinstance(device, Device))
