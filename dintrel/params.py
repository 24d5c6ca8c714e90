"""Parameter files"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from dintrel import kit


class ParamError(Exception):
    def __init__(self, path, key, rule):
        self.path, self.key, self.rule = str(path), key, rule
        super().__init__(f"{path}: {key}: {rule}")


@dataclass(frozen=True)
class Number:
    minimum: float | None = None
    what: str = ""
    grid: bool = True
    maximum: float | None = None
    why: str = ""

    def check(self, path, key, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParamError(path, key, f"must be a number, not {type(value).__name__}")
        value = float(value)
        if self.minimum is not None and value < self.minimum - 1e-9:
            raise ParamError(path, key, f"{value:g} um is below the {self.what} of {self.minimum:g} um")
        if self.maximum is not None and value > self.maximum + 1e-9:
            raise ParamError(path, key, f"{value:g} um is above {self.maximum:g} um, {self.why}")
        if self.grid and not kit.on_grid(value):
            raise ParamError(path, key, f"{value:g} um is off the {kit.GRID_NM} nm grid")
        return value


@dataclass(frozen=True)
class Integer:
    minimum: int = 0

    def check(self, path, key, value):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ParamError(path, key, f"must be an integer, not {type(value).__name__}")
        if value < self.minimum:
            raise ParamError(path, key, f"{value} is below the least allowed value {self.minimum}")
        return value


@dataclass(frozen=True)
class Flag:
    def check(self, path, key, value):
        if not isinstance(value, bool):
            raise ParamError(path, key, f"must be true or false, not {type(value).__name__}")
        return value


@dataclass(frozen=True)
class Choice:
    choices: tuple

    def check(self, path, key, value):
        if not isinstance(value, str):
            raise ParamError(path, key, f"must be a string, not {type(value).__name__}")
        if value not in self.choices:
            raise ParamError(path, key, f"'{value}' is not one of {', '.join(self.choices)}")
        return value


@dataclass(frozen=True)
class IntegerList:
    least_length: int = 1
    minimum: int = 1

    def check(self, path, key, value):
        if not isinstance(value, list):
            raise ParamError(path, key, f"must be a list, not {type(value).__name__}")
        if len(value) < self.least_length:
            raise ParamError(path, key, f"needs at least {self.least_length} entries")
        for index, item in enumerate(value):
            Integer(self.minimum).check(path, f"{key}[{index}]", item)
        return list(value)


@dataclass(frozen=True)
class NamedIntegers:
    minimum: int = 1

    def check(self, path, key, value):
        if not isinstance(value, dict):
            raise ParamError(path, key, f"must be a table, not {type(value).__name__}")
        for name, item in value.items():
            if not name.isidentifier() or not name.isupper():
                raise ParamError(path, f"{key}.{name}", "must be a port name in capitals")
            Integer(self.minimum).check(path, f"{key}.{name}", item)
        return dict(value)


@dataclass(frozen=True)
class TableList:
    fields: dict
    least_length: int = 1

    def check(self, path, key, value):
        if not isinstance(value, list):
            raise ParamError(path, key, f"must be a list of tables, not {type(value).__name__}")
        if len(value) < self.least_length:
            raise ParamError(path, key, f"needs at least {self.least_length} entries")
        return [Table(self.fields).check(path, f"{key}[{index}]", item) for index, item in enumerate(value)]


@dataclass(frozen=True)
class Name:
    def check(self, path, key, value):
        if not isinstance(value, str):
            raise ParamError(path, key, f"must be a string, not {type(value).__name__}")
        if not value.isidentifier() or not value.islower():
            raise ParamError(path, key, f"'{value}' is not a lower-case name of letters, digits and underscores")
        return value


@dataclass(frozen=True)
class Table:
    fields: dict

    def check(self, path, key, value):
        if not isinstance(value, dict):
            raise ParamError(path, key, f"must be a table, not {type(value).__name__}")
        for name in value:
            if name not in self.fields:
                raise ParamError(path, f"{key}.{name}", "unknown key")
        for name in self.fields:
            if name not in value:
                raise ParamError(path, f"{key}.{name}", "missing key")
        return {name: rule.check(path, f"{key}.{name}", value[name]) for name, rule in self.fields.items()}


MOS_UNIT = Table({
    "w": Number(kit.MIN_W, "minimum width"),
    "l": Number(kit.MIN_L, "minimum length"),
    "nf": Integer(1),
})

SECTIONS = {
    "mirror": Table({
        "type": Choice(("nmos", "pmos")),
        "unit": MOS_UNIT,
        "ratio": IntegerList(2, 1),
        "pattern": Choice(("centroid", "linear")),
        "cascode": Flag(),
        "dummies": Integer(1),
        "stack": Integer(1),
        "separate_sources": Flag(),
    }),
    "pair": Table({
        "type": Choice(("nmos", "pmos")),
        "unit": MOS_UNIT,
        "units": Integer(2),
        "pattern": Choice(("ABBA", "ABBA/BAAB")),
        "dummies": Integer(1),
    }),
    "binary_array": Table({
        "type": Choice(("nmos", "pmos")),
        "unit": MOS_UNIT,
        "input_units": Integer(1),
        "base_units": Integer(0),
        "bits": IntegerList(1, 1),
        "rows": Integer(1),
        "stack": Integer(1),
        "switch": MOS_UNIT,
        "dummies": Integer(1),
    }),
    "resistor_array": Table({
        "width": Choice(kit.RESISTOR_WIDTHS),
        "unit_l": Number(kit.MIN_RESISTOR_L, "shortest resistor body"),
        "units": Integer(1),
        "connection": Choice(("series", "parallel")),
        "dummies": Integer(1),
        "taps": NamedIntegers(1),
    }),
    "devices": Table({
        "type": Choice(("nmos", "pmos")),
        "devices": TableList({
            "name": Name(),
            "w": Number(kit.MIN_W, "minimum width"),
            "l": Number(kit.MIN_L, "minimum length"),
            "stack": Integer(1),
            "rows": Integer(1),
        }),
    }),
    "capacitor": Table({
        "w": Number(kit.MIN_MIM_SIDE, "smallest MiM side", maximum=kit.MAX_MIM_SIDE,
                    why="the largest side of the kit's MiM generator"),
        "l": Number(kit.MIN_MIM_SIDE, "smallest MiM side", maximum=kit.MAX_MIM_SIDE,
                    why="the largest side of the kit's MiM generator"),
    }),
    "ring": Table({
        "kind": Choice(("ptap", "nwell")),
        "width": Number(kit.MIN_TAP_WIDTH, "minimum tap width"),
        "space": Number(kit.MIN_RING_SPACE, "minimum space to the devices", maximum=kit.MAX_RING_SPACE,
                        why="so the thick-oxide regions of the devices and the ring would not merge"),
    }),
}

PRIMITIVES = ("mirror", "pair", "binary_array", "resistor_array", "devices", "capacitor")
CELL_PRIMITIVES = ("mirror", "pair", "binary_array", "resistor_array")


def read(path):
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise ParamError(path, "-", f"cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ParamError(path, "-", "is not UTF-8 text") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParamError(path, "-", f"is not valid TOML ({error})") from None
    return data


def load(path):
    path = Path(path)
    data = read(path)
    if data and all(isinstance(value, dict) and "primitive" in value for value in data.values()):
        return load_composite(path, data)

    for name in data:
        if name not in SECTIONS:
            raise ParamError(path, name, "unknown key")
    primitives = [name for name in data if name in CELL_PRIMITIVES]
    if len(primitives) != 1:
        raise ParamError(path, "-", f"must hold exactly one primitive section of {', '.join(CELL_PRIMITIVES)}")
    if "ring" not in data:
        raise ParamError(path, "ring", "missing key")

    block = {name: SECTIONS[name].check(path, name, value) for name, value in data.items()}
    return Block(path.stem, path, block)


@dataclass(frozen=True)
class Block:
    name: str
    path: Path
    sections: dict
    instance: str = ""

    @property
    def primitive(self):
        return next(name for name in self.sections if name in PRIMITIVES)

    def __getitem__(self, key):
        return self.sections[key]


# A composed block: every table is a named instance of a primitive with its parameters and ring
def load_composite(path, data):
    instances = []
    for instance, table in data.items():
        Name().check(path, instance, instance)
        primitive = Choice(PRIMITIVES).check(path, f"{instance}.primitive", table["primitive"])
        if "ring" not in table:
            raise ParamError(path, f"{instance}.ring", "missing key")
        fields = {key: value for key, value in table.items() if key not in ("primitive", "ring")}
        sections = {primitive: SECTIONS[primitive].check(path, instance, fields),
                    "ring": SECTIONS["ring"].check(path, f"{instance}.ring", table["ring"])}
        instances.append(Block(f"{path.stem}_{instance}", path, sections, instance))
    return Composite(path.stem, path, instances)


@dataclass(frozen=True)
class Composite:
    name: str
    path: Path
    instances: list

    def __getitem__(self, instance):
        for block in self.instances:
            if block.instance == instance:
                return block
        raise KeyError(instance)
