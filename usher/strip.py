"""Diffusion strips of the row template: runs of contact columns and gate fingers, their
contacts and x placement, and the Metal1 and poly pieces that every floor plan shares."""

from dataclasses import dataclass, field

import klayout.db as db

from .layout import LayoutError, contact_stack, draw_contacts


@dataclass(eq=False)
class Gate:
    device: str
    net: str
    low: int
    high: int
    x: int = 0
    lead: int = 0                   # least distance from the column before it


@dataclass(eq=False)
class Column:
    net: str
    gates: list = field(default_factory=list)
    bottoms: list = field(default_factory=list)
    x: int = 0
    low: int | None = None          # Metal1 ends, where they differ from the contacts'
    high: int | None = None


class Strip:
    """Runs of shared diffusion, each column, gate, column, ..., column from the left."""

    def __init__(self):
        self.runs = []

    def fingers(self, device, net, nets, count, low, high):
        """count fingers of a device whose diffusion alternates between nets[0] and nets[1]; the
        first column is shared with the run before where their nets agree."""
        if self.runs and self.runs[-1][-1].net == nets[0]:
            run = self.runs[-1]
        else:
            run = [Column(nets[0])]
            self.runs.append(run)
        gates = []
        for index in range(count):
            gate = Gate(device, net, low, high)
            run[-1].gates.append(gate)
            run += [gate, Column(nets[(index + 1) % 2], [gate])]
            gates.append(gate)
        return gates

    def walk(self, path, gate_of):
        """A new run along an N-block walk [net, pin, net, ..., net]; gate_of(pin) makes each finger."""
        run = [Column(path[0])]
        self.runs.append(run)
        for index in range(1, len(path), 2):
            gate = gate_of(path[index])
            run[-1].gates.append(gate)
            run += [gate, Column(path[index + 1], [gate])]
        return run

    def columns(self, net=None):
        return [item for run in self.runs for item in run[::2] if net is None or item.net == net]

    def gates(self):
        return [item for run in self.runs for item in run[1::2]]

    def end(self):
        return self.runs[-1][-1]


# contacts

def pick(rules, gates, floor, ceiling, from_top=False, count=None):
    """Contact bottoms inside every gate's device between floor (lowest bottom) and ceiling
    (highest top); else one contact past them, so that the column steps wide to meet them."""
    r = rules
    low = max([gate.low + r.Cnt_c for gate in gates] + [floor])
    high = min([gate.high - r.Cnt_c for gate in gates] + [ceiling])
    found = contact_stack(r, low, high, from_top)
    if not found:
        if from_top:
            top = min(max(gate.high for gate in gates) - r.Cnt_c, ceiling)
            found = [max(top - r.Cnt_a, floor)]
        else:
            bottom = max(min(gate.low for gate in gates) + r.Cnt_c, floor)
            found = [min(bottom, ceiling - r.Cnt_a)]
    if min(found) < floor or max(found) + r.Cnt_a > ceiling:
        raise LayoutError(f"no room for a contact between {floor} and {ceiling} nm")
    return found[:count] if count else found


def active_span(rules, bottoms, neighbours):
    """Bottom and top of a contact column's active: its contacts, stretched to meet each device."""
    r = rules
    low = min(bottoms) - r.Cnt_c
    high = max(bottoms) + r.Cnt_a + r.Cnt_c
    for device in neighbours:
        if high <= device.low:
            high = device.low + min(r.Act_a, device.high - device.low)
        if low >= device.high:
            low = device.high - min(r.Act_a, device.high - device.low)
    return low, high


def gap(plan, column, device):
    """Gate to column distance: the short step when the column's active lies within the device;
    else the active passes the gate's endcap, which it must clear by Gat_d."""
    if not column.bottoms:
        return plan.step
    low, high = active_span(plan.rules, column.bottoms, column.gates)
    return plan.step if device.low <= low and high <= device.high else plan.wide_step


# placement

def place_run(plan, run, x, least=None):
    """x of every column and gate of a run, its first column at x; least(gate) is a gate's lowest x."""
    run[0].x = x
    for index in range(1, len(run), 2):
        before, gate, after = run[index - 1], run[index], run[index + 1]
        gate.x = before.x + max(gap(plan, before, gate), gate.lead)
        if least:
            gate.x = max(gate.x, least(gate))
        after.x = gate.x + gap(plan, after, gate)
    return run[-1].x


def next_run(plan, x):
    """x of the first column of a run that follows a column at x, across a diffusion break."""
    return x + 2 * plan.column + plan.rules.Act_b


def shift(strip, dx):
    for run in strip.runs:
        for item in run:
            item.x += dx


def placements(plan, left, right, column):
    """Offsets and site counts for content from left to right, best first: the fewest sites with
    column as near to a Metal2 track as the slack allows, then one and two sites more."""
    r, t = plan.rules, plan.template
    margin = r.Act_b // 2
    least = -(-(right - left + 2 * margin) // t.site)
    def miss(offset):
        return abs((offset + column - t.metal2_offset + t.site // 2) % t.site - t.site // 2)
    for sites in range(least, least + 3):
        low, high = margin - left, sites * t.site - margin - right
        offsets = range(low - low % r.grid + (r.grid if low % r.grid else 0), high + 1, r.grid)
        best = min(miss(offset) for offset in offsets)
        centre = (low + high) // 2
        for offset in sorted((o for o in offsets if miss(o) == best), key=lambda o: abs(o - centre)):
            yield offset, sites


# diffusion

def draw_device(d, device, left, right):
    """The device's diffusion, at least Act_c past each gate edge and on to its column centres."""
    r = d.rules
    reach = r.Gat_a // 2 + r.Act_c
    d.add("active", min(left, device.x - reach), device.low, max(right, device.x + reach), device.high)


def draw_column(d, plan, column):
    """A column's contacts with their active, stretched to meet each neighbouring device."""
    if not column.bottoms:
        return
    low, high = active_span(d.rules, column.bottoms, column.gates)
    d.add("active", column.x - plan.column, low, column.x + plan.column, high, column.net)
    draw_contacts(d, column.x, column.bottoms, column.net)


def draw_strip(d, plan, strip):
    for run in strip.runs:
        for index in range(1, len(run), 2):
            draw_device(d, run[index], run[index - 1].x, run[index + 1].x)
        for column in run[::2]:
            draw_column(d, plan, column)


# Metal1

def column_metal(d, column):
    """A vertical Metal1 strip over a column's contacts, to column.low and column.high where set."""
    r = d.rules
    if not column.bottoms:
        return
    low = min(column.bottoms) - r.M1_c1 if column.low is None else column.low
    high = max(column.bottoms) + r.Cnt_a + r.M1_c1 if column.high is None else column.high
    d.add("m1", column.x - r.Cnt_a // 2, low, column.x + r.Cnt_a // 2, high, column.net)


def line(d, net, xs, level, bare=()):
    """A horizontal Metal1 line at level (y0, y1) over columns at xs, on to the x of bare.

    A column at either end has its contact on the line, so the end reaches M1_c1 past it for the
    contact's endcap; where that is crowded the column gets its endcap below or above instead.
    bare=True: the columns' contacts lie off the line and need no endcap."""
    r = d.rules
    half = r.Cnt_a // 2
    capped = [] if bare is True else list(xs)
    reach = list(xs) + ([] if bare is True else list(bare))
    left, right = min(reach), max(reach)
    d.add("m1", left - half, level[0], right + half, level[1], net)
    for x, sign in ((left, -1), (right, 1)):
        if x not in capped:
            continue
        side = (x + half, level[0], x + half + r.M1_c1, level[1]) if sign > 0 else \
            (x - half - r.M1_c1, level[0], x - half, level[1])
        for box in (side, (x - half, level[0] - r.M1_c1, x + half, level[0]),
                    (x - half, level[1], x + half, level[1] + r.M1_c1)):
            if d.clear_of("m1", db.Box(*box), net, r.M1_b):
                d.add("m1", *box, net)
                break
        else:
            raise LayoutError(f"{d.name}: no room for the endcap of the {net} line at x = {x}")


def metal2_tracks(d):
    t = d.template
    return [t.metal2_offset + k * t.site for k in range(d.width // t.site + 1) if t.metal2_offset + k * t.site < d.width]


def pin_pad(d, plan, net, core, track, contact=None):
    """Metal1 pin on a track around core (x0, x1), stretched over the nearest free Metal2 track.

    With a contact at x = contact under the pad, its M1_c1 endcaps go left and right when there
    is room, or else up and down on a patch of its own."""
    r = d.rules
    options = [((core[0] - r.M1_c1, core[1] + r.M1_c1), None)]
    if contact is not None:
        half = r.Cnt_a // 2
        bottom = track - half
        options.append((core, (contact - half, bottom - r.M1_c1, contact + half, bottom + r.Cnt_a + r.M1_c1)))
    for span, patch in options:
        box = _pin_box(d, plan, net, span, track, patch)
        if box:
            if patch:
                d.add("m1", *patch, net)
            d.add("m1", *box[:4], net)
            d.add("pin", *box[:4], net)
            d.label(net, box[4], track)
            return box[:4]
    return None


def _pin_box(d, plan, net, core, track, patch):
    r = d.rules
    low, high = track - plan.via_pad, track + plan.via_pad
    edge = r.M1_b // 2 + r.M1_b % 2
    centre = (core[0] + core[1]) // 2
    if patch and not d.clear_of("m1", db.Box(*patch), net, r.M1_b):
        return None
    for x in sorted(metal2_tracks(d), key=lambda x: abs(x - centre)):
        x0 = min(core[0], x - plan.via_reach)
        x1 = max(core[1], x + plan.via_reach)
        grow = max(0, plan.pad_length - (x1 - x0))
        for left, right in ((x0 - grow, x1), (x0, x1 + grow)):
            if left < edge or right > d.width - edge:
                continue
            if d.clear_of("m1", db.Box(left, low, right, high), net, r.M1_b):
                # a second Metal2 track under the pin, where there is room, gives the router a choice
                for other in (x - d.template.site, x + d.template.site):
                    wider = (min(left, other - plan.via_reach), max(right, other + plan.via_reach))
                    if wider[0] >= edge and wider[1] <= d.width - edge and \
                            d.clear_of("m1", db.Box(wider[0], low, wider[1], high), net, r.M1_b):
                        return (wider[0], low, wider[1], high, x)
                return (left, low, right, high, x)
    return None


def output_strip(d, plan, x, low, high, tracks):
    """Y from low to high at x. Where there is room it widens over the nearest Metal2 track, so
    that every pin track it crosses is an access point; else a pin pad reaches over a track."""
    r = d.rules
    track = min(metal2_tracks(d), key=lambda track: abs(track - x))
    wide = (min(x - r.Cnt_a // 2, track - plan.via_pad), low, max(x + r.Cnt_a // 2, track + plan.via_pad), high)
    if d.clear_of("m1", db.Box(*wide), "Y", r.M1_b):
        d.add("m1", *wide, "Y")
        d.add("pin", *wide, "Y")
        d.label("Y", track, plan.pad_track)
        return
    d.add("m1", x - r.Cnt_a // 2, low, x + r.Cnt_a // 2, high, "Y")
    if not any(pin_pad(d, plan, "Y", (x - r.Cnt_a // 2, x + r.Cnt_a // 2), track) for track in tracks):
        raise LayoutError(f"{d.name}: no Metal2 track reaches the Y pin")


# poly

def poly_clear(d, box, net):
    r = d.rules
    shape = db.Box(*box)
    if not d.clear_of("poly", shape, net, r.Gat_b):
        return False
    return not any(shape.enlarged(r.Gat_d - 1, r.Gat_d - 1).overlaps(other) for other in d.boxes("active"))


def contact_clear(d, x, bottom):
    r = d.rules
    half = r.Cnt_a // 2
    shape = db.Box(x - half, bottom, x + half, bottom + r.Cnt_a).enlarged(r.Cnt_e - 1, r.Cnt_e - 1)
    return not any(shape.overlaps(other) for other in d.boxes("active"))


def gate_poly(d, gate, low, high):
    half = d.rules.Gat_a // 2
    d.add("poly", gate.x - half, low, gate.x + half, high, gate.net)


def bridge(d, gates, level, net, right=None):
    """A poly bar at level joining gates, on to x = right where given."""
    half = d.rules.Gat_a // 2
    xs = [gate.x for gate in gates]
    d.add("poly", min(xs) - half, level[0], max(xs + ([right] if right is not None else [])) + half, level[1], net)
