"""Top-cell wiring: met2 stubs into met3 tracks, pins, and the Magic script that builds the cell."""
from collections import defaultdict
from pathlib import Path

from zamtranslinear import rules as r
from zamtranslinear.magic import Layout, Rect
from zamtranslinear.primitives import point_via

HALF = r.STRAP_WIDTH / 2
TRACK_WIDTH = 0.6


class RoutingError(ValueError):
    pass


class CellRecipe:
    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.layout = Layout(name)
        self.wires = []                       # (net, met2 rect)
        self.points = defaultdict(list)       # (net, x) -> y of every via2 on the track
        self.pins = []
        self.pin_places = {}                  # net -> (x, y) of its met3 pin square
        self.tracks = []                      # (net, met3 rect)
        self.supply_m1 = []                   # vdd met1 that a vss shield must not touch
        self.shields = []                     # vss met1 under signal wires, which a vdd link must not touch
        self.landings = []                    # met1 that lands on a p+ ring, which a ring link's via must clear

    # MET2 STUBS
    def _horizontal(self, net, x_from, x_to, y):
        rect = Rect(min(x_from, x_to), y - HALF, max(x_from, x_to), y + HALF)
        self.layout.paint("metal2", rect)
        self.wires.append((net, rect))
        return rect

    def _pad(self, net, x, y, bottom, top):
        """A via stack at (x, y) whose met2 pad is kept for the spacing check."""
        point_via(self.layout, x, y, bottom, top)
        size = r.VIA1 + 2 * r.M2_ENCLOSE_VIA1 if bottom == "m1" else r.VIA2 + 2 * r.M2_ENCLOSE_VIA2
        self.wires.append((net, Rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2)))

    def _land(self, net, x, y):
        self._pad(net, x, y, "m2", "m3")
        self.points[(net, x)].append(y)

    def m2(self, net, rect):
        """Met2 drawn by the recipe itself, kept for the spacing check."""
        self.layout.paint("metal2", rect)
        self.wires.append((net, rect))
        return rect

    def stub_m1(self, net, rect, direction, track_x, at=None):
        """From a met1 terminal up to met2 and across to a track."""
        if rect.width < 1.0:
            x = rect.cx
        else:
            x = rect.x1 + 0.3 if direction == "left" else rect.x2 - 0.3
        y = {None: rect.cy, "low": rect.y1 + 0.45, "high": rect.y2 - 0.45}[at]
        self._pad(net, x, y, "m1", "m2")
        self._horizontal(net, x, track_x, y)
        self._land(net, track_x, y)

    def stub_m2(self, net, rect, direction, track_x):
        """A met2 terminal extended along its own height to a track."""
        self.wires.append((net, rect))
        start = rect.x1 if direction == "left" else rect.x2
        self._horizontal(net, start, track_x, rect.cy)
        self._land(net, track_x, rect.cy)

    def jog_m2(self, net, x_from, x_to, y, vias=("m3", "m3")):
        """A met2 run between two points, landing on tracks or dropping to met1 rings."""
        self._horizontal(net, x_from, x_to, y)
        for x, via in zip((x_from, x_to), vias):
            if via == "m3":
                self._land(net, x, y)
            else:
                self._pad(net, x, y, "m1", "m2")

    # MET3 TRACKS AND PINS
    def track(self, net, x, y_low=None, y_high=None):
        ys = list(self.points[(net, x)])
        ys += [y for y in (y_low, y_high) if y is not None]
        if not ys:
            raise RoutingError(f"track {net} at x = {x:.3f} has nothing on it")
        rect = Rect(x - TRACK_WIDTH / 2, min(ys) - 0.3, x + TRACK_WIDTH / 2, max(ys) + 0.3)
        self.layout.paint("metal3", rect)
        self.tracks.append((net, rect))
        return rect

    def pin(self, net, x, y):
        pad = Rect(x - r.PIN_SIZE / 2, y - r.PIN_SIZE / 2, x + r.PIN_SIZE / 2, y + r.PIN_SIZE / 2)
        self.layout.paint("metal3", pad)
        if net not in self.ports:
            raise RoutingError(f"pin {net} is not a port of {self.name}")
        self.layout.label(net, "metal3", pad, port=self.ports.index(net) + 1)
        self.pins.append(net)
        self.pin_places[net] = (x, y)

    def pin_on_ring(self, net, ring, x, y, bottom="m1"):
        """A via stack on the top side of a ring line and a met3 riser to a pin."""
        ring_y = (ring.y2 - r.LICON / 2) if bottom == "li" else ring.y2 - (r.LICON + 2 * r.M1_ENCLOSE_MCON) / 2
        point_via(self.layout, x, ring_y, bottom, "m3")
        riser = Rect(x - TRACK_WIDTH / 2, ring_y - 0.3, x + TRACK_WIDTH / 2, y)
        self.layout.paint("metal3", riser)
        self.tracks.append((net, riser))
        if net == "vdd":
            self.supply_m1.append(Rect(x - 0.25, ring_y - 0.25, x + 0.25, ring_y + 0.25))
        self.pin(net, x, y)

    def tie_vdd(self, ring, x, y, top="m1"):
        """A contact from an li-strapped n+ ring line up to met1 or met2 at (x, y)."""
        point_via(self.layout, x, y, "li", top)
        pad = Rect(x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.supply_m1.append(pad)
        if top == "m2":
            self.wires.append(("vdd", pad))
        return pad

    def supply_m1_rect(self, rect):
        self.layout.paint("metal1", rect)
        self.supply_m1.append(rect)

    # SHIELDS
    def shield_rings(self, rings):
        """Vss met1 under every signal wire where it crosses a guard ring's n-well ring.

        The n+ ring carries vdd in li, and a signal in met2 or met3 above it would otherwise couple to vdd.
        """
        crossing = [(net, rect) for net, rect in self.wires + self.tracks if net not in ("vdd", "vss")]
        for found in rings:
            vss, outer = found.get("band")
            bands = {"left": Rect(outer.x1, outer.y1, vss.x1, outer.y2),
                     "right": Rect(vss.x2, outer.y1, outer.x2, outer.y2),
                     "bottom": Rect(outer.x1, outer.y1, outer.x2, vss.y1),
                     "top": Rect(outer.x1, vss.y2, outer.x2, outer.y2)}
            for side, band in bands.items():
                for net, rect in crossing:
                    if not rect.overlaps(band):
                        continue
                    if side in ("left", "right"):
                        lo, hi = max(rect.y1, vss.y1) - 0.4, min(rect.y2, vss.y2) + 0.4
                        x1, x2 = (band.x1, band.x2 + r.M1_WIDTH) if side == "left" else (band.x1 - r.M1_WIDTH, band.x2)
                        shield = Rect(x1, lo, x2, hi)
                    else:
                        lo, hi = max(rect.x1, vss.x1) - 0.4, min(rect.x2, vss.x2) + 0.4
                        y1, y2 = (band.y1, band.y2 + r.M1_WIDTH) if side == "bottom" else (band.y1 - r.M1_WIDTH, band.y2)
                        shield = Rect(lo, y1, hi, y2)
                    for supply in self.supply_m1:
                        if shield.grow(r.M1_SPACE + 0.01).overlaps(supply):
                            raise RoutingError(f"vss shield under {net} at {shield} runs into vdd met1 at {supply}")
                    self.layout.paint("metal1", shield)
                    self.shields.append(shield)

    # CHECKS
    def check_stubs(self):
        """Met2 runs of different nets must keep met2 spacing."""
        for index, (net, rect) in enumerate(self.wires):
            for other_net, other in self.wires[index + 1:]:
                if net != other_net and rect.grow(r.M2_SPACE + 0.01).overlaps(other):
                    raise RoutingError(f"met2 of {net} at {rect} runs into {other_net} at {other}")

    # OUTPUT
    def script(self):
        body = self.layout.tcl()
        return (body + f"select top cell\nsave {self.name}\n"
                f"gds write ../gds/{self.name}.gds\nquit -noprompt\n")

    def write(self, build_dir):
        build_dir = Path(build_dir)
        for sub in ("tcl", "mag", "gds"):
            (build_dir / sub).mkdir(parents=True, exist_ok=True)
        path = build_dir / "tcl" / f"{self.name}.tcl"
        path.write_text(self.script())
        return path
