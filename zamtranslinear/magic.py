"""Flat layout database and the Magic Tcl writer."""
from dataclasses import dataclass, field

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1),
                    max(self.x2, other.x2), max(self.y2, other.y2))

    def overlaps(self, other):
        return (self.x1 < other.x2 and other.x1 < self.x2
                and self.y1 < other.y2 and other.y1 < self.y2)


def bounding(rects):
    rects = list(rects)
    if not rects:
        raise ValueError("no rectangles to bound")
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


@dataclass
class Layout:
    """Paint, erase and label operations in drawing order, in um."""
    name: str
    operations: list = field(default_factory=list)

    def paint(self, layer, rect):
        self.operations.append(("paint", layer, rect))
        return rect

    def erase(self, layer, rect):
        self.operations.append(("erase", layer, rect))
        return rect

    def label(self, text, layer, rect, port=None):
        self.operations.append(("label", layer, rect, text, port))
        return rect

    def place(self, cell, instance, x, y):
        """A subcell whose own origin lands on (x, y)."""
        self.operations.append(("use", cell, instance, x, y))

    def rects(self, layer):
        return [op[2] for op in self.operations if op[0] == "paint" and op[1] == layer]

    def extent(self):
        return bounding(op[2] for op in self.operations if op[0] == "paint")


    def tcl(self):
        lines = [f"load {self.name}", "drc off", "snap internal", "tech unlock *"]
        for op in self.operations:
            if op[0] == "use":
                _, cell, instance, x, y = op
                lines.append("box values 0 0 0 0")
                lines.append(f"getcell {cell} child 0 0 parent {snap(x):.3f}um {snap(y):.3f}um")
                lines.append(f"identify {instance}")
                continue
            rect = op[2]
            coords = " ".join(f"{snap(v):.3f}um" for v in (rect.x1, rect.y1, rect.x2, rect.y2))
            lines.append(f"box values {coords}")
            if op[0] == "label":
                _, layer, _, text, port = op
                lines.append(f"label {text} c {layer}")
                if port is not None:
                    lines.append(f"port make {port}")
                    lines.append("port use signal")
            else:
                lines.append(f"{op[0]} {op[1]}")
        return "\n".join(lines) + "\n"
