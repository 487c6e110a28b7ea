"""Topologies of the flash4 cells, shared by the netlist writer and the layout generators."""

from dataclasses import dataclass

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}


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


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple

    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source, device.body):
                if net not in found:
                    found.append(net)
        return found
