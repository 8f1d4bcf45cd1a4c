"""Layout primitives for weak-inversion translinear blocks, drawn flat into a Layout."""
from dataclasses import dataclass, field

from zamtranslinear import rules as r
from zamtranslinear.devices import check_device
from zamtranslinear.magic import Rect
from zamtranslinear.patterns import finger_row

VIA_UP = {"li": ("viali", "locali", "metal1", r.LI_ENCLOSE_LICON, r.M1_ENCLOSE_MCON),
          "m1": ("via1", "metal1", "metal2", r.M1_ENCLOSE_VIA1, r.M2_ENCLOSE_VIA1),
          "m2": ("via2", "metal2", "metal3", r.M2_ENCLOSE_VIA2, r.M3_ENCLOSE_VIA2),
          "m3": ("via3", "metal3", "metal4", r.M3_ENCLOSE_VIA3, r.M4_ENCLOSE_VIA3)}
CUT = {"li": r.MCON, "m1": r.VIA1, "m2": r.VIA2, "m3": r.VIA3}
METAL = {"li": "locali", "m1": "metal1", "m2": "metal2", "m3": "metal3", "m4": "metal4"}
ORDER = ["li", "m1", "m2", "m3", "m4"]


def via_stack(layout, rect, bottom, top):
    """Cuts from level bottom up to level top over rect, each metal enclosing them."""
    for level in ORDER[ORDER.index(bottom):ORDER.index(top)]:
        cut_layer, lower, upper, lower_enclosure, upper_enclosure = VIA_UP[level]
        size = CUT[level]
        width, height = max(size, rect.width), max(size, rect.height)
        cut = Rect(rect.cx - width / 2, rect.cy - height / 2, rect.cx + width / 2, rect.cy + height / 2)
        layout.paint(lower, cut.grow(lower_enclosure))
        layout.paint(upper, cut.grow(upper_enclosure))
        layout.paint(cut_layer, cut)


def point_via(layout, x, y, bottom, top):
    """A single cut of each level at (x, y)."""
    via_stack(layout, Rect(x, y, x, y), bottom, top)


def contact(layout, kind, rect):
    """A licon area of the given Magic type under li, with mcon and met1 on top."""
    layout.paint(kind, rect)
    layout.paint("locali", rect.grow(r.LI_ENCLOSE_LICON))
    layout.paint("viali", rect)
    layout.paint("metal1", rect.grow(r.M1_ENCLOSE_MCON))


def ring(layout, layer, outer, width):
    """A closed ring of four rectangles inside outer."""
    sides = [Rect(outer.x1, outer.y1, outer.x2, outer.y1 + width),
             Rect(outer.x1, outer.y2 - width, outer.x2, outer.y2),
             Rect(outer.x1, outer.y1, outer.x1 + width, outer.y2),
             Rect(outer.x2 - width, outer.y1, outer.x2, outer.y2)]
    for side in sides:
        layout.paint(layer, side)
    return sides


def tap_ring(layout, outer, tap, cut, width=None, metal=True):
    """A tap ring of Magic type tap, contacted on each side with cut, under li and met1."""
    width = width or r.LICON + 2 * r.DIFF_ENCLOSE_LICON
    ring(layout, tap, outer, width)
    inner = outer.grow(-(width - r.LICON) / 2)
    corner = r.LICON + 0.2           # cut strips stop short of the corners, licon.7
    strips = [Rect(inner.x1 + corner, inner.y1, inner.x2 - corner, inner.y1 + r.LICON),
              Rect(inner.x1 + corner, inner.y2 - r.LICON, inner.x2 - corner, inner.y2),
              Rect(inner.x1, inner.y1 + corner, inner.x1 + r.LICON, inner.y2 - corner),
              Rect(inner.x2 - r.LICON, inner.y1 + corner, inner.x2, inner.y2 - corner)]
    for strip in strips:
        layout.paint(cut, strip)
    ring(layout, "locali", inner, r.LICON)
    if metal:
        for strip in strips:
            layout.paint("viali", strip)
        ring(layout, "metal1", inner.grow(r.M1_ENCLOSE_MCON), r.LICON + 2 * r.M1_ENCLOSE_MCON)
    return inner


@dataclass
class Terminals:
    """Named shapes a primitive leaves for routing, each as (level, Rect)."""
    shapes: dict = field(default_factory=dict)

    def add(self, name, level, rect):
        self.shapes.setdefault(name, []).append((level, rect))

    def get(self, name, level=None):
        found = [rect for lvl, rect in self.shapes.get(name, []) if level in (None, lvl)]
        if not found:
            raise KeyError(f"no terminal {name} on {level}")
        return found[0]


# FINGERED THICK-OXIDE NFET STRIP
@dataclass
class FingerStrip:
    """Poly fingers across one diffusion strip, sources at both ends, dummies outside."""
    w: float
    l: float
    units: int
    dummies: int = 1
    gate_type: str = "mvnfet"
    diff_type: str = "mvndiff"
    contact_type: str = "mvndiffc"

    def __post_init__(self):
        if self.dummies and self.units % 2:
            raise ValueError(f"{self.units} fingers leave a drain at the strip end; dummies need an even count")
        self.labels = finger_row(self.units, self.dummies) if self.dummies else ["U"] * self.units
        self.sd = r.LICON + 2 * r.LICON_TO_GATE
        self.pitch = self.sd + self.l
        self.bar = r.LICON + 2 * r.POLY_ENCLOSE_LICON
        self.bar_gap = 0.30                  # poly bar clear of diffusion, polycont 0.38 away

    @property
    def length(self):
        return len(self.labels) * self.pitch + self.sd

    def columns(self):
        """Net of each source/drain column: 's' or 'd'."""
        nets = []
        for index in range(len(self.labels) + 1):
            left = self.labels[index - 1] if index > 0 else None
            right = self.labels[index] if index < len(self.labels) else None
            if "D" in (left, right):
                nets.append("s")
            else:
                device_index = index - self.dummies
                nets.append("s" if device_index % 2 == 0 else "d")
        return nets

    def extent(self):
        """Area of diffusion, poly and their contacts, relative to the strip origin."""
        reach = self.bar_gap + self.bar
        return Rect(0, -reach, self.length, self.w + reach)

    def draw(self, layout, x, y, flip=False):
        """Draw at (x, y) = lower-left of the diffusion. flip puts the gate bar below."""
        terms = Terminals()
        w, l, sd = self.w, self.l, self.sd

        def place(rect):
            if flip:
                rect = Rect(rect.x1, w - rect.y2, rect.x2, w - rect.y1)
            return rect.moved(x, y)

        layout.paint(self.diff_type, place(Rect(0, 0, self.length, w)))
        nets = self.columns()
        source_cols, drain_cols = [], []
        for index, net in enumerate(nets):
            x0 = index * self.pitch
            cut = Rect(x0 + r.LICON_TO_GATE, r.DIFF_ENCLOSE_LICON, x0 + sd - r.LICON_TO_GATE, w - r.DIFF_ENCLOSE_LICON)
            contact(layout, self.contact_type, place(cut))
            (source_cols if net == "s" else drain_cols).append(place(cut.grow(r.M1_ENCLOSE_MCON)))

        gate_top = w + self.bar_gap
        bottom = -(self.bar_gap + self.bar)
        device_gates, dummy_gates = [], []
        for index, label in enumerate(self.labels):
            gx = index * self.pitch + sd
            layout.paint(self.gate_type, place(Rect(gx, 0, gx + l, w)))
            if label == "D":
                layout.paint("poly", place(Rect(gx, bottom, gx + l, w + r.GATE_EXTENSION)))
                layout.paint("poly", place(Rect(gx, -r.GATE_EXTENSION, gx + l, 0)))
                dummy_gates.append(gx)
            else:
                layout.paint("poly", place(Rect(gx, -r.GATE_EXTENSION, gx + l, 0)))
                layout.paint("poly", place(Rect(gx, w, gx + l, gate_top)))
                device_gates.append(gx)

        # GATE BAR
        bar = Rect(device_gates[0], gate_top, device_gates[-1] + l, gate_top + self.bar)
        layout.paint("poly", place(bar))
        cut = bar.grow(-r.POLY_ENCLOSE_LICON)
        contact(layout, "polycont", place(cut))
        terms.add("gate", "m1", place(cut.grow(r.M1_ENCLOSE_MCON)))

        # DUMMY GATES TO SOURCE
        for gx in dummy_gates:
            cut = Rect(gx + r.POLY_ENCLOSE_LICON, bottom + r.POLY_ENCLOSE_LICON,
                       gx + l - r.POLY_ENCLOSE_LICON, bottom + self.bar - r.POLY_ENCLOSE_LICON)
            contact(layout, "polycont", place(cut))
        metal_bar = Rect(0, bottom + r.POLY_ENCLOSE_LICON - r.M1_ENCLOSE_MCON, self.length,
                         bottom + self.bar - r.POLY_ENCLOSE_LICON + r.M1_ENCLOSE_MCON)
        layout.paint("metal1", place(metal_bar))
        bar_placed = place(metal_bar)
        for col in source_cols:
            layout.paint("metal1", Rect(col.x1, min(col.y1, bar_placed.y1), col.x2, max(col.y2, bar_placed.y2)))
        terms.add("source", "m1", place(metal_bar))

        # DRAIN STRAP ON MET2
        if drain_cols:
            mid = w / 2
            strap = Rect(drain_cols[0].x1 - x, mid - r.STRAP_WIDTH / 2, drain_cols[-1].x2 - x, mid + r.STRAP_WIDTH / 2)
            layout.paint("metal2", place(strap))
            for col in drain_cols:
                cx = col.cx
                point_via(layout, cx, place(Rect(0, mid, 0, mid)).y1, "m1", "m2")
            terms.add("drain", "m2", place(strap))
        terms.add("extent", None, place(self.extent()))
        return terms


def tie_source(layout, terms, tap_outer, tap_width, flip):
    """Met1 from a strip's source bar to the inner edge of the tap ring round it."""
    source = terms.get("source", "m1")
    if not flip:
        tie = Rect(source.x1, tap_outer.y1 + tap_width, source.x2, source.y1)
    else:
        tie = Rect(source.x1, source.y2, source.x2, tap_outer.y2 - tap_width)
    layout.paint("metal1", tie)
    terms.add("tie", "m1", tie)
    terms.add("ring", "m1", tap_outer)


# ISOLATED NFET IN ITS OWN DEEP N-WELL TUB
@dataclass
class IsolatedNfet:
    """A fingered nfet_g5v0d10v5 in a p-well tub, p+ tap and deep n-well ring both on the source."""
    w: float
    l: float
    units: int
    dummies: int = 1
    tap_gap: float = r.MV_DIFF_TO_TAP
    well_gap: float = 0.6          # p+ tap ring to the n-well ring, with margin on hvi.5

    def __post_init__(self):
        self.strip = FingerStrip(self.w, self.l, self.units, self.dummies)
        self.tap_width = r.LICON + 2 * r.DIFF_ENCLOSE_LICON
        inner = self.strip.extent()
        self.tap_outer = inner.grow(self.tap_gap + self.tap_width)
        self.ring_outer = self.tap_outer.grow(self.well_gap + r.DNW_RING_WIDTH)

    @property
    def outline(self):
        """Outer edge of the n-well ring, relative to the strip origin."""
        return self.ring_outer

    @property
    def dnw(self):
        return self.ring_outer.grow(-r.DNW_RING_OUTSIDE)

    def size(self):
        return self.outline.width, self.outline.height

    def draw(self, layout, x, y, flip=False):
        """Draw with the lower-left corner of the outline at (x, y)."""
        ox, oy = x - self.outline.x1, y - self.outline.y1
        terms = self.strip.draw(layout, ox, oy, flip=flip)
        tap_outer = self.tap_outer.moved(ox, oy)
        ring_outer = self.ring_outer.moved(ox, oy)

        # ISOLATED P-WELL TAP
        tap_ring(layout, tap_outer, "mvpsubdiff", "mvpsubdiffcont", self.tap_width)

        # DEEP N-WELL AND ITS N-WELL RING
        layout.paint("dnwell", self.dnw.moved(ox, oy))
        ring(layout, "nwell", ring_outer, r.DNW_RING_WIDTH)
        tap_offset = (r.DNW_RING_WIDTH - self.tap_width) / 2
        tap_ring(layout, ring_outer.grow(-tap_offset), "mvnsubdiff", "mvnsubdiffcont", self.tap_width)

        # SOURCE TO BOTH RINGS
        source = terms.get("source", "m1")
        if not flip:
            well_tie = Rect(source.x1, ring_outer.y1 + tap_offset, source.x2, tap_outer.y1)
        else:
            well_tie = Rect(source.x1, tap_outer.y2, source.x2, ring_outer.y2 - tap_offset)
        layout.paint("metal1", well_tie)
        tie_source(layout, terms, tap_outer, self.tap_width, flip)
        terms.add("outline", None, ring_outer)
        return terms


# NATIVE NFET AND MOS CAPACITOR
def native_nfet(w, l, units=1):
    """An nfet_03v3_nvt strip in the p-substrate; its body is the nearest substrate tap."""
    return FingerStrip(w, l, units, dummies=0, gate_type="nnfet")


def mos_capacitor(w, l, units=1):
    """An nfet_g5v0d10v5 strip whose drains and sources the recipe ties to vss."""
    return FingerStrip(w, l, units, dummies=0)


# HIGH-RESISTANCE POLY RESISTOR
@dataclass
class SeriesResistor:
    """Straight res_xhigh_po_0p35 bars side by side, joined end to end in met1."""
    l: float
    segments: int
    flip: bool = False             # start on the top head of the first bar
    pitch: float = 1.2
    end: float = 2.16              # xpolycontact head, as Magic's generator draws it
    width: float = 0.35

    @property
    def body(self):
        return self.l

    def size(self):
        return (self.segments - 1) * self.pitch + self.width, self.body + 2 * self.end

    def draw(self, layout, x, y):
        terms = Terminals()
        heads = []
        for index in range(self.segments):
            bx = x + index * self.pitch
            low = Rect(bx, y, bx + self.width, y + self.end)
            body = Rect(bx, low.y2, bx + self.width, low.y2 + self.body)
            high = Rect(bx, body.y2, bx + self.width, body.y2 + self.end)
            layout.paint("xpolyres", body)
            for head in (low, high):
                layout.paint("xpolycontact", head)
                cut = Rect(head.cx - 0.095, head.y1 + 0.085, head.cx + 0.095, head.y2 - 0.085)
                layout.paint("viali", cut)
                layout.paint("metal1", cut.grow(0.03, 0.06))
            heads.append((low, high))
        start = 1 if self.flip else 0
        for index in range(self.segments - 1):
            side = 1 - start if index % 2 == 0 else start
            left, right = heads[index][side], heads[index + 1][side]
            layout.paint("metal1", Rect(left.x1 - 0.035, left.cy - 0.3, right.x2 + 0.035, left.cy + 0.3))
        first = heads[0][start]
        last = heads[-1][1 - start if self.segments % 2 else start]
        terms.add("start", "m1", first.grow(0.03, 0))
        terms.add("end", "m1", last.grow(0.03, 0))
        terms.add("extent", None, Rect(x, y, x + self.size()[0], y + self.size()[1]))
        return terms


# DOUBLE GUARD RING
@dataclass
class DoubleGuardRing:
    """A p+ ring on vss inside an n-well ring on vdd, both closed and contacted."""
    inner: Rect                     # area the rings enclose
    gap: float = 1.0                # enclosed area to the p+ ring
    spacing: float = 1.0            # p+ ring to the n-well ring
    well_width: float = 1.43

    def rects(self):
        tap = r.LICON + 2 * r.DIFF_ENCLOSE_LICON
        p_outer = self.inner.grow(self.gap + tap)
        n_outer = p_outer.grow(self.spacing + self.well_width)
        return p_outer, n_outer

    @property
    def outline(self):
        return self.rects()[1]

    def draw(self, layout):
        terms = Terminals()
        tap = r.LICON + 2 * r.DIFF_ENCLOSE_LICON
        p_outer, n_outer = self.rects()
        tap_ring(layout, p_outer, "mvpsubdiff", "mvpsubdiffcont", tap)
        ring(layout, "nwell", n_outer, self.well_width)
        offset = (self.well_width - tap) / 2
        # The n+ ring is strapped in li only, so that vss met1 can pass under signal wires that cross it.
        tap_ring(layout, n_outer.grow(-offset), "mvnsubdiff", "mvnsubdiffcont", tap, metal=False)
        vss = p_outer.grow(-(tap - r.LICON) / 2 + r.M1_ENCLOSE_MCON)
        terms.add("vss", "m1", vss)
        terms.add("vdd", "li", n_outer.grow(-offset - (tap - r.LICON) / 2))
        terms.add("outline", None, n_outer)
        terms.add("band", None, (vss, n_outer))
        return terms


# THICK-OXIDE PFET IN ITS OWN N-WELL
@dataclass
class WellPfet:
    """A fingered pfet_g5v0d10v5 in its own n-well, with an n+ tap ring on the source."""
    w: float
    l: float
    units: int
    dummies: int = 0

    def __post_init__(self):
        check_device("sky130", "pfet_g5v0d10v5", self.w, self.l)
        if isinstance(self.units, bool) or not isinstance(self.units, int) or self.units < 1:
            raise ValueError(f"units = {self.units!r}; a WellPfet needs at least one finger")
        self.strip = FingerStrip(self.w, self.l, self.units, self.dummies,
                                 gate_type="mvpfet", diff_type="mvpdiff", contact_type="mvpdiffc")
        self.tap_width = r.LICON + 2 * r.DIFF_ENCLOSE_LICON
        self.tap_outer = self.strip.extent().grow(r.MV_DIFF_TO_TAP + self.tap_width)
        self.well = self.tap_outer.grow(r.MV_NWELL_ENCLOSE_NTAP)

    @property
    def outline(self):
        """Outer edge of the n-well, relative to the strip origin."""
        return self.well

    def size(self):
        return self.outline.width, self.outline.height

    def draw(self, layout, x, y, flip=False):
        """Draw with the lower-left corner of the outline at (x, y)."""
        ox, oy = x - self.outline.x1, y - self.outline.y1
        terms = self.strip.draw(layout, ox, oy, flip=flip)
        tap_outer = self.tap_outer.moved(ox, oy)
        well = self.well.moved(ox, oy)

        # N-WELL AND N+ TAP RING
        layout.paint("nwell", well)
        tap_ring(layout, tap_outer, "mvnsubdiff", "mvnsubdiffcont", self.tap_width)

        # SOURCE TO THE RING
        tie_source(layout, terms, tap_outer, self.tap_width, flip)
        terms.add("outline", None, well)
        return terms
