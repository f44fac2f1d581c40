"""Cell drawing on the usher row template: strips of gates and contacts, Metal1 and poly wiring.

Coordinates are integers in nm (the layout's database unit is 1 nm). Every rule comes from
the kit through Rules; the template's own numbers (height, site, tracks) are in Template."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import nblock
from .kit import default_kit


class LayoutError(ValueError):
    pass


class Rules:
    """The kit rules that the drawing needs, in nm."""

    KEYS = ("Act_a", "Act_b", "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d",
            "Cnt_e", "Cnt_f", "Act_c", "M1_a", "M1_b", "M1_c1", "M1_e", "NW_c", "NW_d", "NW_e", "pSD_c",
            "pSD_c1", "pSD_d", "pSD_d1", "pSD_i", "V1_a", "V1_c", "V1_c1", "grid")

    def __init__(self, kit=None):
        self.kit = kit or default_kit()
        for key in self.KEYS:
            setattr(self, key, round(self.kit.rule(key) * 1000))
        self.grid = max(1, self.grid)

    def snap(self, value_um):
        return int(round(value_um * 1000 / self.grid)) * self.grid

    def snap_down(self, value_um):
        """The grid point at or below value_um; the tolerance keeps 0.56 um from falling to 0.555."""
        return math.floor(value_um * 1000 / self.grid + 1e-6) * self.grid


@dataclass(frozen=True)
class Template:
    height: int = 3360
    site: int = 480
    rail: int = 360
    track: int = 420
    pin_tracks: tuple = (840, 1260, 1680, 2100, 2520)
    metal2_offset: int = 240


@dataclass
class Shape:
    layer: str
    box: db.Box
    net: str | None


@dataclass
class Drawing:
    name: str
    rules: Rules
    template: Template = field(default_factory=Template)
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    width: int = 0

    def add(self, layer, x0, y0, x1, y1, net=None):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: empty {layer} box ({x0}, {y0}, {x1}, {y1})")
        self.shapes.append(Shape(layer, db.Box(int(x0), int(y0), int(x1), int(y1)), net))

    def boxes(self, layer, other_than=None):
        return [shape.box for shape in self.shapes
                if shape.layer == layer and (other_than is None or shape.net != other_than)]

    def clear_of(self, layer, box, net, space):
        grown = box.enlarged(space - 1, space - 1)
        return not any(grown.overlaps(other) for other in self.boxes(layer, other_than=net))

    def label(self, net, x, y):
        self.labels.append((net, int(x), int(y)))

    def shift(self, dx):
        for shape in self.shapes:
            shape.box = shape.box.moved(dx, 0)
        self.labels = [(net, x + dx, y) for net, x, y in self.labels]

    def write(self, layout, cell):
        kit = self.rules.kit
        index = {}
        for layer, purpose in (("Activ", "drawing"), ("GatPoly", "drawing"), ("Cont", "drawing"),
                               ("Metal1", "drawing"), ("Metal1", "pin"), ("Metal1", "text"),
                               ("NWell", "drawing"), ("pSD", "drawing"), ("prBoundary", "boundary")):
            info = kit.layer(layer, purpose)
            index[(layer, purpose)] = layout.layer(info.number, info.datatype)
        names = {"active": ("Activ", "drawing"), "poly": ("GatPoly", "drawing"), "cont": ("Cont", "drawing"),
                 "m1": ("Metal1", "drawing"), "pin": ("Metal1", "pin"), "nwell": ("NWell", "drawing"),
                 "psd": ("pSD", "drawing"), "boundary": ("prBoundary", "boundary")}
        merged = {}
        for shape in self.shapes:
            merged.setdefault(shape.layer, db.Region()).insert(shape.box)
        for layer, region in merged.items():
            region.merge()
            cell.shapes(index[names[layer]]).insert(region)
        for net, x, y in self.labels:
            text = db.Text(net, db.Trans(x, y))
            cell.shapes(index[("Metal1", "text")]).insert(text)


# primitives

def contact_stack(rules, low, high, from_top=False):
    """Contact bottoms that fit in [low, high] at the kit's contact pitch."""
    pitch = rules.Cnt_a + rules.Cnt_b
    count = (high - low - rules.Cnt_a) // pitch + 1
    if count < 1:
        return []
    if from_top:
        return [high - rules.Cnt_a - index * pitch for index in range(count)]
    return [low + index * pitch for index in range(count)]


def draw_contacts(drawing, x, bottoms, net):
    r = drawing.rules
    half = r.Cnt_a // 2
    for bottom in bottoms:
        drawing.add("cont", x - half, bottom, x + half, bottom + r.Cnt_a, net)


def draw_poly_contact(drawing, x, y_bottom, net):
    """A contact on poly at (x, y_bottom), with its poly pad."""
    r = drawing.rules
    half = r.Cnt_a // 2
    drawing.add("cont", x - half, y_bottom, x + half, y_bottom + r.Cnt_a, net)
    drawing.add("poly", x - half - r.Cnt_d, y_bottom - r.Cnt_d, x + half + r.Cnt_d, y_bottom + r.Cnt_a + r.Cnt_d, net)


def template(drawing, sites, well_y, psd=True):
    r, t = drawing.rules, drawing.template
    width = sites * t.site
    drawing.width = width
    drawing.add("boundary", 0, 0, width, t.height)
    drawing.add("m1", 0, -t.rail // 2, width, t.rail // 2, "VSS")
    drawing.add("m1", 0, t.height - t.rail // 2, width, t.height + t.rail // 2, "VDD")
    drawing.add("pin", 0, -t.rail // 2, width, t.rail // 2, "VSS")
    drawing.add("pin", 0, t.height - t.rail // 2, width, t.height + t.rail // 2, "VDD")
    drawing.label("VSS", width // 2, 0)
    drawing.label("VDD", width // 2, t.height)
    if well_y is not None:
        # wells run past the side edges so that a P active Act_b/2 from the edge is still enclosed
        side = r.NW_c - r.Act_b // 2
        drawing.add("nwell", -side, well_y, width + side, t.height + t.rail // 2 + r.NW_e)
        # pSD runs to the top edge and merges with the flipped row above; the TAP's ntap keeps pSD_d1 from it
        psd_side = r.pSD_c - r.Act_b // 2
        if psd:
            drawing.add("psd", -psd_side, well_y, width + psd_side, t.height)


# the AntGate floor plan

@dataclass
class Plan:
    """Heights of the AntGate and Inverter floor plan, all derived from the kit's rules."""

    rules: Rules
    template: Template

    def __post_init__(self):
        r, t = self.rules, self.template
        self.bridge = (r.Gat_b // 2, r.Gat_b // 2 + r.Gat_a)                     # CLK poly under N4, N2, N1
        self.n1_bottom = self.bridge[1] + r.Gat_d
        self.stack_bottom = self.bridge[1] + r.Gat_b + r.Gat_c                   # N2 and N4 endcaps clear the bridge
        self.foot_line = (t.rail // 2 + r.M1_e, t.rail // 2 + r.M1_e + r.M1_a)
        self.pad_track = t.pin_tracks[2]
        self.pad_contact = self.pad_track - r.Cnt_a // 2
        self.via_pad = r.V1_a // 2 + r.V1_c                                      # half height of a pin pad
        self.via_reach = r.V1_a // 2 + r.V1_c1                                   # half width of a pin pad
        area = round(self.rules.kit.rule("M1_d") * 1e6)
        self.pad_length = -(-area // (2 * self.via_pad) // r.grid) * r.grid           # M1_d over the pad height
        self.poly_pad = (self.pad_contact - r.Cnt_d, self.pad_contact + r.Cnt_a + r.Cnt_d)
        # N3's fb pad sits under the channel's poly bridges, as high as Gat_b allows, so that it
        # can stand anywhere along the N strip; the inner line and the section follow from it
        self.fb_contact = self.poly_pad[0] - r.Gat_b - r.Cnt_d - r.Cnt_a
        self.n3_top = self.fb_contact - r.Cnt_e
        self.section_top = self.fb_contact - r.M1_b + r.Cnt_c
        if self.pad_track - self.via_pad < self.fb_contact + r.Cnt_a + r.M1_b:
            raise LayoutError("template: the pin track above the fb line is too low")
        self.p_bottom = max(self.pad_contact + r.Cnt_a + r.Cnt_e, self.poly_pad[1] + r.Gat_d)
        self.well = self.p_bottom - r.NW_c
        self.n_top = self.well - r.NW_d
        self.p_top = min(t.height - r.Gat_b // 2 - r.Gat_c, t.height - r.pSD_i)
        self.dyn_line = (self.p_bottom + r.Cnt_c, self.p_bottom + r.Cnt_c + r.Cnt_a)
        self.bridge_dyn = (self.poly_pad[0], self.poly_pad[0] + r.Gat_a)
        self.step = r.Gat_a // 2 + r.Cnt_f + r.Cnt_a // 2                          # gate to contact, 255 nm
        self.wide_step = r.Gat_a // 2 + r.Gat_d + r.Cnt_c + r.Cnt_a // 2           # where the column outgrows the device
        self.column = r.Cnt_a // 2 + r.Cnt_c                                     # half width of a contact column
        self.riser_reach = r.Gat_a // 2 + r.Gat_d + self.column                  # CLK riser to a column
        # the pad ends flush with N3's first gate; from a column shared with N1, whose diffusion may
        # stand taller than the pad's bottom and reaches Act_c past N1's gate, N3's gate keeps the
        # pad Gat_d and its contact Cnt_e clear of that diffusion
        pad_shift = r.Gat_a // 2 - r.Cnt_d - r.Cnt_a // 2
        n1_reach = max(0, r.Gat_a // 2 + r.Act_c - self.step)
        self.n3_lead = n1_reach + max(r.Gat_d + r.Cnt_a // 2 + r.Cnt_d - pad_shift,
                                      r.Cnt_e + r.Cnt_a // 2 - pad_shift)
        self.foot_contact = self.foot_line[0] + r.M1_c1 + r.Cnt_a // 2
        # A poly contact sits beside its gate, off centre, so that the column wire on the far side keeps
        # M1_b and the gate beyond the near side keeps Gat_b; the offset is the middle of that window.
        least = r.M1_b - (self.step - r.Cnt_a)
        most = 2 * self.step - r.Gat_a // 2 - r.Gat_b - r.Cnt_a // 2 - r.Cnt_d
        if least > most:
            raise LayoutError("template: no room for a poly contact beside a gate")
        self.pad_offset = (least + most) // 2 // r.grid * r.grid

        # horizontal Metal1 lines that join the columns of one net along a strip
        self.outer_line = self.foot_line                                         # N4's Y, foot
        self.inner_line = (self.section_top - r.Cnt_c - r.Cnt_a, self.section_top - r.Cnt_c)   # N1's VSS, N3's and the N-block's dyn
        self.fb_line = (self.fb_contact, self.fb_contact + r.Cnt_a)
        self.p_line = self.dyn_line                                              # P2's Y, P3's fb, P1's dyn
        self.clk_bridge = self.bridge_dyn                                        # N1 and P1 gates meet here
        self.n_floor = t.rail // 2 + r.M1_b + r.M1_c1                            # contact bottoms clear of VSS
        self.p_ceiling = t.height - t.rail // 2 - r.M1_b - r.M1_c1               # contact tops clear of VDD
        self.vdd_floor = self.p_line[1] + r.M1_b + r.M1_c1                       # VDD contacts clear the P line
        self.under_fb = self.fb_line[0] - r.M1_b - r.M1_c1                       # contact tops below the fb line
        self.over_outer = self.outer_line[1] + r.M1_b + r.M1_c1                  # contact bottoms above the outer line
        self.inv_line = (self.pad_contact - r.M1_c1 - r.M1_b - r.M1_a, self.pad_contact - r.M1_c1 - r.M1_b)
        if self.inner_line[0] - self.outer_line[1] < r.M1_b or self.fb_line[0] - self.inner_line[1] < r.M1_b:
            raise LayoutError("template: the N strip's Metal1 lines are too close")

    def rooms(self, pcell):
        """The tallest finger of each device kind, in nm."""
        r = self.rules
        if pcell == "AntGate":
            p_room = self.p_top - self.p_bottom
            section = self.section_top - r.Gat_b // 2 - r.Gat_c
            under_bridge = self.bridge_dyn[0] - r.Gat_b - r.Gat_c - self.n1_bottom
            return {"N1": under_bridge, "N2": self.n_top - self.stack_bottom, "N4": under_bridge,
                    "P1": p_room, "P2": p_room, "P3": p_room,
                    "N3": self.n3_top - self.stack_bottom, "block": section}
        if pcell == "Inverter":
            return {"N": self.n_top - self.n1_bottom, "P": self.p_top - self.p_bottom}
        return {}

    def room(self, pcell, device):
        rooms = self.rooms(pcell)
        return rooms[device] if device in rooms else rooms["block"]

    def bound(self, pcell, device):
        """The widest device the PCell draws, in nm: the finger limit times the room."""
        return FINGER_LIMIT * self.room(pcell, device)

    def fingers(self, sizing):
        """Finger count and finger width (nm) of every device of a sizing.

        The fewest equal fingers that fit the room, each rounded down to the kit grid, so that the
        drawn width never exceeds the request. The devices of one series chain of the
        N-block share the count of the chain's widest, because the chain is repeated whole."""
        split = {}
        for device, count in self.counts(sizing).items():
            finger = self.rules.snap_down(sizing.widths[device] / count)
            if finger < self.rules.Act_a:
                raise LayoutError(f"{sizing.cell}: {device} is {sizing.widths[device]:.3f} um wide in {count} "
                                  f"fingers of {finger / 1000:.3f} um, under the kit's least diffusion width "
                                  f"Act_a {self.rules.Act_a / 1000:.3f} um")
            split[device] = Split(count, finger)
        return split

    def counts(self, sizing):
        """Finger count of every device, a chain's shared."""
        counts = {device: self._count(sizing, device) for device in sizing.widths}
        if sizing.pcell == "AntGate":
            for chain in nblock.chains(nblock.parse(sizing.function)):
                shared = max(counts[f"N{pin}"] for pin in chain)
                for pin in chain:
                    counts[f"N{pin}"] = shared
        return counts

    def _count(self, sizing, device):
        r = self.rules
        value = sizing.widths[device]
        if value * 1000 < r.Act_a - 1e-6:
            raise LayoutError(f"{sizing.cell}: {device} is {value:.3f} um wide, under the kit's least "
                              f"diffusion width Act_a {r.Act_a / 1000:.3f} um")
        width = r.snap(value)
        room = self.room(sizing.pcell, device)
        if width > self.bound(sizing.pcell, device):
            raise LayoutError(f"{sizing.cell}: {device} is {value:.3f} um wide, over its bound of "
                              f"{FINGER_LIMIT * room / 1000:.3f} um ({FINGER_LIMIT} fingers of {room / 1000:.3f} um)")
        return -(-width // room)


FINGER_LIMIT = 4


@dataclass(frozen=True)
class Split:
    count: int
    finger: int

    @property
    def width(self):
        return self.count * self.finger
