"""Common-centroid array of series-stacked mirror units, drawn flat into a Layout."""
from dataclasses import dataclass

from zamtranslinear import rules as r
from zamtranslinear.devices import check_device
from zamtranslinear.magic import Rect
from zamtranslinear.patterns import stack_grid
from zamtranslinear.primitives import Terminals, contact, point_via, tap_ring

# model, gate, diffusion and diffusion contact types, gate contact to diffusion
KINDS = {"n": ("nfet_g5v0d10v5", "mvnfet", "mvndiff", "mvndiffc", r.POLYCONT_TO_DIFF),
         "p": ("pfet_g5v0d10v5", "mvpfet", "mvpdiff", "mvpdiffc", r.POLYCONT_TO_PDIFF)}

PAD = r.STRAP_WIDTH                       # met1 terminal pads and the bottom bar
VIA = r.VIA1 + 2 * r.M1_ENCLOSE_VIA1      # met1 and met2 round one via1
TAP = r.LICON + 2 * r.DIFF_ENCLOSE_LICON
TRACK_PITCH = 0.6                         # series-node tracks in met2
PAD_PITCH = 1.3                           # terminal pads, as far apart as the column's met3 tracks
COLUMN_GAP = 1.5                          # diffusion to diffusion along a row, room for a gate contact
MARGIN = 0.4                              # diffusion edge to the nearest track
RISER_OFFSET = 0.45                       # source risers left of a unit's centre, drain risers right
RAIL = 0.4                                # met1 rail of a dummy column
DUMMY_CONTACT_GAP = 0.3                   # dummy gate contact to its diffusion, licon.14 with margin
PAD_TO_RAIL = 0.5                         # left pads to the first dummy rail
RING_GAP = 0.4                            # kind p: wiring to the n+ ring
MIN_LENGTH = round(VIA + 2 * r.M1_SPACE, 3)  # gate via pad between the source and drain contacts


def drain_terminal(stack):
    return f"drain_{stack}"


@dataclass
class MirrorArray:
    """Series stacks of thick-oxide units on a common-centroid grid, one row per position in the stack.

    Gates run across each row in one poly sheet, series nodes are wired in met1 and met2 in the channel
    between rows, and every row ends in dummies tied to the body. Kind "p" puts the whole array in one
    n-well with an n+ tap ring on the source net.
    """
    w: float
    l: float
    stacks: list
    depth: int
    kind: str
    dummies: int = 1

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"kind {self.kind!r} is not one of {', '.join(KINDS)}")
        model, self.gate_type, self.diff_type, self.contact_type, contact_gap = KINDS[self.kind]
        check_device("sky130", model, self.w, self.l)
        if self.l < MIN_LENGTH:
            raise ValueError(f"l = {self.l:g} um leaves no room for the gate strap between the contacts; "
                             f"a MirrorArray needs at least {MIN_LENGTH:g} um")
        if isinstance(self.dummies, bool) or not isinstance(self.dummies, int) or self.dummies < 1:
            raise ValueError(f"dummies = {self.dummies!r}; every row end needs at least one dummy")
        self.stacks = list(self.stacks)
        self.grid = stack_grid(self.stacks, self.depth, self.dummies)
        self.columns = len(self.grid[0])

        # GEOMETRY IN CORE COORDINATES
        self.sd = r.LICON + 2 * r.LICON_TO_GATE
        self.pitch = self.w + COLUMN_GAP
        self.row_height = self.l + 2 * self.sd
        count = len(self.stacks)
        self.channel = 2 * MARGIN + VIA + (count - 1) * TRACK_PITCH
        self.dummy_gap = max(DUMMY_CONTACT_GAP, contact_gap)
        rail_centre = PAD + PAD_TO_RAIL + RAIL / 2
        self.first = rail_centre + r.LICON / 2 + self.dummy_gap
        last = self.first + (self.columns - 1) * self.pitch + self.w
        self.core_width = last + self.dummy_gap + r.LICON / 2 + RAIL / 2
        self.bottom = PAD + MARGIN
        top = self.row_y(0) + self.row_height
        self.core_height = top + MARGIN + (count - 1) * PAD_PITCH + PAD
        self.margin = RING_GAP + TAP + r.MV_NWELL_ENCLOSE_NTAP if self.kind == "p" else 0.0

    @property
    def outline(self):
        """The array's box: the core for kind n, the n-well for kind p."""
        return Rect(0, 0, self.core_width + 2 * self.margin, self.core_height + 2 * self.margin)

    def size(self):
        return self.outline.width, self.outline.height

    def row_y(self, row):
        """Bottom of the diffusion of a row; row 0 is the top row."""
        return self.bottom + (self.depth - 1 - row) * (self.row_height + self.channel)

    def centre(self, column):
        return self.first + self.w / 2 + column * self.pitch

    def rail(self, column):
        """Centre of a dummy's gate contact and met1 rail, on the outer side of the dummy."""
        offset = self.w / 2 + self.dummy_gap + r.LICON / 2
        return self.centre(column) - offset if column < self.dummies else self.centre(column) + offset

    def draw(self, layout, x, y):
        """Draw with the lower-left corner of the outline at (x, y)."""
        terms = Terminals()
        core = Shifted(layout, x + self.margin, y + self.margin)
        half = self.w / 2
        start, end = self.dummies, self.dummies + len(self.stacks)
        gate_x = [self.centre(column) + self.pitch / 2 for column in range(start - 1, end)]
        contact_height = r.LICON + 2 * r.DIFF_ENCLOSE_LICON
        top = self.row_y(0) + self.row_height
        mids = []

        # ROWS OF UNITS
        for row in range(self.depth):
            bottom = self.row_y(row)
            gate_low, gate_high = bottom + self.sd, bottom + self.sd + self.l
            mid = (gate_low + gate_high) / 2
            mids.append(mid)
            core.paint("poly", Rect(gate_x[0] - r.LICON / 2 - r.POLY_ENCLOSE_LICON, gate_low,
                                    gate_x[-1] + r.LICON / 2 + r.POLY_ENCLOSE_LICON, gate_high))
            for column in range(self.columns):
                cx = self.centre(column)
                if column < start or column >= end:
                    rail = self.rail(column)
                    reach = rail - r.LICON / 2 - r.POLY_ENCLOSE_LICON, rail + r.LICON / 2 + r.POLY_ENCLOSE_LICON
                    inner = cx + half + r.GATE_EXTENSION if column < start else cx - half - r.GATE_EXTENSION
                    core.paint("poly", Rect(min(reach[0], inner), gate_low, max(reach[1], inner), gate_high))
                    contact(core, "polycont", Rect(rail, mid, rail, mid).grow(r.LICON / 2))
                    for low in (bottom, gate_high + self.sd - contact_height):
                        core.paint("metal1", Rect(min(rail - RAIL / 2, cx - half), low,
                                                  max(rail + RAIL / 2, cx + half), low + contact_height))
                core.paint(self.gate_type, Rect(cx - half, gate_low, cx + half, gate_high))
                core.paint(self.diff_type, Rect(cx - half, bottom, cx + half, gate_low))
                core.paint(self.diff_type, Rect(cx - half, gate_high, cx + half, gate_high + self.sd))
                for low in (bottom + r.DIFF_ENCLOSE_LICON, gate_high + self.sd - r.DIFF_ENCLOSE_LICON - r.LICON):
                    contact(core, self.contact_type, Rect(cx - half + r.DIFF_ENCLOSE_LICON, low,
                                                          cx + half - r.DIFF_ENCLOSE_LICON, low + r.LICON))

            # GATE CONTACTS BETWEEN UNITS, STRAP AND JUMPER OVER THE LEFT DUMMIES
            for gx in gate_x:
                contact(core, "polycont", Rect(gx, mid, gx, mid).grow(r.LICON / 2))
            core.paint("metal1", Rect(gate_x[0] - 0.15, mid - 0.15, gate_x[-1] + 0.15, mid + 0.15))
            point_via(core, gate_x[0], mid, "m1", "m2")
            point_via(core, PAD / 2, mid, "m1", "m2")
            core.paint("metal2", Rect(PAD / 2 - VIA / 2, mid - VIA / 2, gate_x[0] + VIA / 2, mid + VIA / 2))

        # DUMMY RAILS
        for column in list(range(start)) + list(range(end, self.columns)):
            rail = self.rail(column)
            core.paint("metal1", Rect(rail - RAIL / 2, 0, rail + RAIL / 2, top))

        # GATE RISER ON THE LEFT EDGE
        core.paint("metal1", Rect(0, mids[-1] - PAD / 2, PAD, mids[0] + PAD / 2))
        terms.add("gate", "m1", core.place(Rect(0, mids[0] - PAD / 2, PAD, mids[0] + PAD / 2)))

        # SERIES NODES BETWEEN ROWS
        for row in range(self.depth - 1):
            upper = self.row_y(row)
            lower_top = self.row_y(row + 1) + self.row_height
            for track, stack in enumerate(self.stacks):
                ty = upper - MARGIN - VIA / 2 - track * TRACK_PITCH
                source = self.centre(self.grid[row].index(stack))
                drain = self.centre(self.grid[row + 1].index(stack))
                sx, dx = source - RISER_OFFSET, drain + RISER_OFFSET
                core.paint("metal1", Rect(sx - VIA / 2, upper, source, upper + contact_height))
                core.paint("metal1", Rect(sx - VIA / 2, ty - VIA / 2, sx + VIA / 2, upper + contact_height))
                core.paint("metal1", Rect(drain, lower_top - contact_height, dx + VIA / 2, lower_top))
                core.paint("metal1", Rect(dx - VIA / 2, lower_top - contact_height, dx + VIA / 2, ty + VIA / 2))
                point_via(core, sx, ty, "m1", "m2")
                point_via(core, dx, ty, "m1", "m2")
                core.paint("metal2", Rect(min(sx, dx) - VIA / 2, ty - VIA / 2, max(sx, dx) + VIA / 2, ty + VIA / 2))

        # DRAINS TO THE LEFT PADS
        for track, stack in enumerate(self.stacks):
            ty = top + MARGIN + PAD / 2 + track * PAD_PITCH
            drain = self.centre(self.grid[0].index(stack))
            dx = drain + RISER_OFFSET
            core.paint("metal1", Rect(drain, top - contact_height, dx + VIA / 2, top))
            core.paint("metal1", Rect(dx - VIA / 2, top - contact_height, dx + VIA / 2, ty + VIA / 2))
            point_via(core, dx, ty, "m1", "m2")
            point_via(core, PAD / 2, ty, "m1", "m2")
            core.paint("metal2", Rect(0, ty - PAD / 2, dx + VIA / 2, ty + PAD / 2))
            pad = core.paint("metal1", Rect(0, ty - PAD / 2, PAD, ty + PAD / 2))
            terms.add(drain_terminal(stack), "m1", pad)

        # SOURCES TO THE BOTTOM BAR
        bottom = self.row_y(self.depth - 1)
        for column in range(start, end):
            cx = self.centre(column)
            core.paint("metal1", Rect(cx - half, 0, cx + half, bottom + contact_height))
        bar = core.paint("metal1", Rect(PAD + PAD_TO_RAIL, 0, self.core_width, PAD))

        outline = self.outline.moved(x, y)
        if self.kind == "n":
            terms.add("source", "m1", bar)
        else:
            # N-WELL AND ITS TAP RING ON THE SOURCE
            layout.paint("nwell", outline)
            ring = core.place(Rect(0, 0, self.core_width, self.core_height).grow(RING_GAP + TAP))
            tap_ring(layout, ring, "mvnsubdiff", "mvnsubdiffcont", TAP)
            layout.paint("metal1", Rect(bar.x1, ring.y1, bar.x2, bar.y1))
            terms.add("source", "m1", Rect(ring.x1, bar.cy - PAD / 2, ring.x1 + TAP, bar.cy + PAD / 2))
        terms.add("outline", None, outline)
        return terms


class Shifted:
    """A Layout seen through an offset, so that the shared helpers draw in core coordinates."""

    def __init__(self, layout, dx, dy):
        self.layout = layout
        self.dx = dx
        self.dy = dy

    def place(self, rect):
        return rect.moved(self.dx, self.dy)

    def paint(self, layer, rect):
        return self.layout.paint(layer, self.place(rect))
