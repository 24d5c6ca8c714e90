"""Neutral netlist model"""

import json
from dataclasses import asdict, dataclass, field


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    pins: dict[str, str]
    params: dict[str, float | int]


@dataclass
class Circuit:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)

    def add(self, name, model, pins, **params):
        if any(device.name == name for device in self.devices):
            raise ValueError(f"{self.name}: device {name} is defined twice")
        self.devices.append(Device(name, model, dict(pins), dict(params)))

    def nets(self):
        found = list(self.ports)
        for device in self.devices:
            for net in device.pins.values():
                if net not in found:
                    found.append(net)
        return found

    def to_json(self):
        return json.dumps(asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        devices = [Device(**device) for device in data["devices"]]
        return cls(data["name"], data["ports"], devices)
