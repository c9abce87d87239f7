"""Placement model: cells, shapes, pins, devices and instances.

Lengths are integer nm. The GDS writer and the netlister read only this model.
"""
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Box:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty {self.layer} box {self.x0},{self.y0} {self.x1},{self.y1}")

    @property
    def area(self):
        return (self.x1 - self.x0) * (self.y1 - self.y0)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int
    pin: bool = False


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: int
    length: int
    drain_area: int = 0
    source_area: int = 0
    drain_perimeter: int = 0
    source_perimeter: int = 0


@dataclass
class Resistor:
    """A two-terminal resistor of the kit with its substrate terminal, its body length in nm."""
    name: str
    model: str
    plus: str
    minus: str
    substrate: str
    length: int


@dataclass
class Capacitor:
    """A two-plate capacitor of the kit, its top plate first, its drawn sizes in nm."""
    name: str
    model: str
    top: str
    bottom: str
    width: int
    length: int


@dataclass
class Bipolar:
    """A bipolar transistor of the kit, whose model fixes its drawn size."""
    name: str
    model: str
    collector: str
    base: str
    emitter: str


@dataclass
class Instance:
    name: str
    cell: "Cell"
    x: int
    y: int
    flip_x: bool = False
    flip_y: bool = False
    nets: dict = field(default_factory=dict)

    def place(self, x, y):
        """A point of the child in the parent's coordinates."""
        if self.flip_x:
            x = self.cell.width - x
        if self.flip_y:
            y = self.cell.height - y
        return self.x + x, self.y + y


@dataclass
class Cell:
    name: str
    width: int
    height: int
    ports: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    bipolars: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def box(self, layer, x0, y0, x1, y1):
        shape = Box(layer, int(x0), int(y0), int(x1), int(y1))
        self.shapes.append(shape)
        return shape

    def label(self, layer, text, x, y, pin=False):
        self.labels.append(Label(layer, text, int(x), int(y), pin))

    def device(self, *args, **kwargs):
        device = Device(*args, **kwargs)
        self.devices.append(device)
        return device

    def resistor(self, *args, **kwargs):
        resistor = Resistor(*args, **kwargs)
        self.resistors.append(resistor)
        return resistor

    def capacitor(self, *args, **kwargs):
        capacitor = Capacitor(*args, **kwargs)
        self.capacitors.append(capacitor)
        return capacitor

    def bipolar(self, *args, **kwargs):
        bipolar = Bipolar(*args, **kwargs)
        self.bipolars.append(bipolar)
        return bipolar

    def add(self, name, cell, x, y, flip_x=False, flip_y=False, **nets):
        missing = set(cell.ports) - set(nets)
        if missing:
            raise ValueError(f"{self.name}: instance {name} of {cell.name} leaves ports {sorted(missing)} open")
        instance = Instance(name, cell, int(x), int(y), flip_x, flip_y, dict(nets))
        self.instances.append(instance)
        return instance

    def placed_cells(self):
        """The distinct cells that this one places directly, in the order of first use."""
        cells = {}
        for instance in self.instances:
            cells.setdefault(instance.cell.name, instance.cell)
        return list(cells.values())

    def children(self):
        """Every distinct cell below this one, leaves first."""
        seen, order = set(), []

        def visit(cell):
            for child in cell.placed_cells():
                if child.name not in seen:
                    visit(child)
                    seen.add(child.name)
                    order.append(child)

        visit(self)
        return order
