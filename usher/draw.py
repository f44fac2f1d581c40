"""Floor plans of the usher cells: AntGate, Inverter and Tap on the row template.

The AntGate is one N strip and one P strip. From the left the N strip holds Y-N4-fb-N2-VSS-N1-foot,
then, after a diffusion break, the section of N3 and the N-block in the order of its Euler walk.
N4 and N1 share CLK through a poly bridge under the strip, the dyn gates of P2 and P3/N2 share a
poly bridge in the channel, fb reaches N3 on a Metal1 line in the channel, and dyn is collected on
a Metal1 line along the bottom of the P strip. Section foot columns are tied on a line under the
strip, so foot and dyn never cross."""

import itertools
from dataclasses import dataclass

import klayout.db as db

from . import nblock
from .layout import Drawing, LayoutError, Plan, Rules, Template, contact_stack, draw_contacts, draw_poly_contact, template, width_nm


@dataclass
class Device:
    name: str
    gate: str
    x: int
    low: int
    high: int


def draw_device(d, device, left, right):
    """The device's diffusion, at least Act_c past each gate edge and on to its column centres."""
    r = d.rules
    reach = r.Gat_a // 2 + r.Act_c
    d.add("active", min(left, device.x - reach), device.low, max(right, device.x + reach), device.high)


def draw_column(d, plan, x, bottoms, net, neighbours):
    """Contacts at x with their active, stretched to meet each neighbouring device."""
    r = d.rules
    if not bottoms:
        return
    low = min(bottoms) - r.Cnt_c
    high = max(bottoms) + r.Cnt_a + r.Cnt_c
    for device in neighbours:
        if high <= device.low:
            high = device.low + min(r.Act_a, device.high - device.low)
        if low >= device.high:
            low = device.high - min(r.Act_a, device.high - device.low)
    d.add("active", x - plan.column, low, x + plan.column, high, net)
    draw_contacts(d, x, bottoms, net)


def within(bottoms, device, rules):
    return all(device.low + rules.Cnt_c <= b and b + rules.Cnt_a + rules.Cnt_c <= device.high for b in bottoms)


def gap(plan, bottoms, device):
    """Gate to contact column distance: the short step when the contacts lie inside the device."""
    return plan.step if within(bottoms, device, plan.rules) else plan.wide_step


def m1_pad(d, net, x, bottoms, low=None, high=None):
    """A vertical Metal1 strip over a column of contacts; low or high replaces its end."""
    r = d.rules
    bottom = min(bottoms) - r.M1_c1
    top = max(bottoms) + r.Cnt_a + r.M1_c1
    d.add("m1", x - r.Cnt_a // 2, bottom if low is None else low,
          x + r.Cnt_a // 2, top if high is None else high, net)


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


def place_on_track(plan, left, right, column):
    """Offset and site count for content from left to right; within the sites' slack, the offset
    brings column as near to a Metal2 track as it goes."""
    r, t = plan.rules, plan.template
    margin = r.Act_b // 2
    sites = -(-(right - left + 2 * margin) // t.site)
    low, high = margin - left, sites * t.site - margin - right
    def miss(offset):
        return abs((offset + column - t.metal2_offset + t.site // 2) % t.site - t.site // 2)
    centre = (low + high) // 2
    offsets = range(low - low % r.grid, high + 1, r.grid)
    return min(offsets, key=lambda offset: (miss(offset), abs(offset - centre))), sites


def output_strip(d, plan, x, bottoms, tracks):
    """Y over its contacts. Where there is room it widens over the nearest Metal2 track, so that
    every pin track it crosses is an access point; else a pin pad reaches over a track."""
    r = d.rules
    low, high = min(bottoms) - r.M1_c1, max(bottoms) + r.Cnt_a + r.M1_c1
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


def ant_gate(sizing, rules=None):
    r = rules or Rules()
    t = Template()
    plan = Plan(r, t)
    d = Drawing(sizing.cell, r, t)
    tree = nblock.parse(sizing.function)
    inputs = nblock.leaves(tree)
    counter = itertools.count(1)
    walk = nblock.euler_path(tree, "dyn", "foot", lambda: f"s{next(counter)}")
    if walk is None:
        raise LayoutError(f"{sizing.cell}: the N-block {sizing.function!r} has no unbroken diffusion walk")

    section_limit = plan.section_top - r.Gat_b // 2 - r.Gat_c
    p_limit = plan.p_top - plan.p_bottom
    limits = {"N1": plan.n_top - plan.n1_bottom, "N2": plan.n_top - plan.stack_bottom,
              "N4": plan.bridge_dyn[0] - r.Gat_b - r.Gat_c - plan.n1_bottom,
              "P1": p_limit, "P2": p_limit, "P3": p_limit, "N3": section_limit}
    limits |= {f"N{pin}": section_limit for pin in inputs}
    w = {device: width_nm(r, sizing, device, limit) for device, limit in limits.items()}

    # devices, vertically
    n2 = Device("N2", "dyn", 0, plan.stack_bottom, plan.stack_bottom + w["N2"])
    # N4's gate is CLK like the bridge under it, so N4 may reach down past N2 to the bridge
    n4_top = min(n2.high, plan.n1_bottom + limits["N4"])
    n4_low = max(plan.n1_bottom, n4_top - w["N4"])
    n4 = Device("N4", "CLK", 0, n4_low, n4_low + w["N4"])
    n1 = Device("N1", "CLK", 0, plan.n1_bottom, plan.n1_bottom + w["N1"])
    p2 = Device("P2", "dyn", 0, plan.p_bottom, plan.p_bottom + w["P2"])
    p1 = Device("P1", "CLK", 0, plan.p_bottom, plan.p_bottom + w["P1"])
    p3_top = max(p1.high, plan.p_bottom + w["P3"])
    p3 = Device("P3", "dyn", 0, p3_top - w["P3"], p3_top)
    top = plan.section_top
    n3 = Device("N3", "fb", 0, top - w["N3"], top)
    section = [("foot", None)] + [("dyn", n3)]
    block = {pin: Device(f"N{pin}", pin, 0, top - w[f"N{pin}"], top) for pin in inputs}
    for index in range(1, len(walk), 2):
        section.append((walk[index + 1], block[walk[index]]))

    # contacts
    def pick(devices, from_top=False, floor=None, ceiling=None, count=None):
        """Contact bottoms inside every device, or else one contact that reaches past them, so that its
        column steps wide. ceiling is the highest contact top; the diffusion's own side bounds it too."""
        side = plan.n_top if devices[0].low < plan.well else plan.p_top
        ceiling = min(ceiling or side, side) - r.Cnt_c
        low = max([device.low + r.Cnt_c for device in devices] + ([floor] if floor else []))
        high = min([device.high - r.Cnt_c for device in devices] + [ceiling])
        found = contact_stack(r, low, high, from_top)
        if not found:
            bottom = max([min(device.low for device in devices) + r.Cnt_c] + ([floor] if floor else []))
            found = [min(bottom, ceiling - r.Cnt_a)]
        return found[:count] if count else found

    n_floor = t.rail // 2 + r.M1_b + r.M1_c1
    p_ceiling = t.height - t.rail // 2 - r.M1_b - r.M1_c1
    y_n = pick([n4], from_top=True, floor=n_floor, count=1)
    fb_n = pick([n4, n2], from_top=True, floor=n_floor, count=1)
    vss = pick([n2, n1], ceiling=plan.fb_contact - r.M1_b - r.M1_c1)
    foot_n1 = pick([n1], floor=plan.foot_contact, count=1)
    vdd_p2 = pick([p2])
    y_p = pick([p2], ceiling=p_ceiling)
    fb_p = pick([p3], from_top=True, ceiling=p_ceiling, count=1)
    vdd_p1 = pick([p3, p1], from_top=True, floor=plan.dyn_line[1] + r.M1_b + r.M1_c1)
    dyn_p = pick([p1], ceiling=p_ceiling)

    def section_contacts(net, neighbours):
        wide = [device for device in neighbours if device.high - device.low >= r.Cnt_a + 2 * r.Cnt_c]
        if net == "foot":
            bottom = max([plan.foot_contact] + [device.low + r.Cnt_c for device in wide])
            return [bottom]
        if net == "dyn":
            return [top - r.Cnt_c - r.Cnt_a]
        return []

    # x placement, gate to column steps
    x = {"cm2": 0}
    x["gm1"] = x["cm2"] + gap(plan, vdd_p2, p2)
    x["cm1"] = x["gm1"] + gap(plan, y_p, p2)
    x["g0"] = x["cm1"] + gap(plan, y_n, n4)
    x["c0"] = x["g0"] + gap(plan, fb_n, n4)
    x["g1"] = x["c0"] + max(gap(plan, fb_n, n2), gap(plan, fb_p, p3))
    x["c1"] = x["g1"] + max(gap(plan, vss, n2), gap(plan, vdd_p1, p3))
    x["g2"] = x["c1"] + max(gap(plan, vss, n1), gap(plan, vdd_p1, p1))
    x["c2"] = x["g2"] + max(gap(plan, foot_n1, n1), gap(plan, dyn_p, p1))
    columns = []            # [x, net, contact bottoms, neighbouring devices]
    for index, (net, device) in enumerate(section):
        following = section[index + 1][1] if index + 1 < len(section) else None
        neighbours = [item for item in (device, following) if item]
        columns.append([0, net, section_contacts(net, neighbours), neighbours])
    columns[0][0] = x["c2"] + 2 * plan.column + r.Act_b
    for index in range(1, len(columns)):
        device = section[index][1]
        device.x = columns[index - 1][0] + gap(plan, columns[index - 1][2], device)
        columns[index][0] = device.x + gap(plan, columns[index][2], device)
    gates = [(device.x, device) for _, device in section[1:]]

    right = columns[-1][0] + plan.column
    left = x["cm2"] - plan.column
    offset, sites = place_on_track(plan, left, right, x["cm1"])
    for key in x:
        x[key] += offset
    columns = [(cx + offset, net, bottoms, neighbours) for cx, net, bottoms, neighbours in columns]
    for _, device in section[1:]:
        device.x += offset
    gates = [(device.x, device) for _, device in section[1:]]
    template(d, sites, plan.well)
    for device, gx in ((n4, x["g0"]), (n2, x["g1"]), (n1, x["g2"]), (p2, x["gm1"]), (p3, x["g1"]), (p1, x["g2"])):
        device.x = gx

    # diffusion
    draw_device(d, n4, x["cm1"], x["c0"])
    draw_device(d, n2, x["c0"], x["c1"])
    draw_device(d, n1, x["c1"], x["c2"])
    draw_device(d, p2, x["cm2"], x["cm1"])
    draw_device(d, p3, x["c0"], x["c1"])
    draw_device(d, p1, x["c1"], x["c2"])
    draw_column(d, plan, x["cm1"], y_n, "Y", [n4])
    draw_column(d, plan, x["c0"], fb_n, "fb", [n4, n2])
    draw_column(d, plan, x["c1"], vss, "VSS", [n2, n1])
    draw_column(d, plan, x["c2"], foot_n1, "foot", [n1])
    draw_column(d, plan, x["cm2"], vdd_p2, "VDD", [p2])
    draw_column(d, plan, x["cm1"], y_p, "Y", [p2])
    draw_column(d, plan, x["c0"], fb_p, "fb", [p3])
    draw_column(d, plan, x["c1"], vdd_p1, "VDD", [p3, p1])
    draw_column(d, plan, x["c2"], dyn_p, "dyn", [p1])
    for index, (gx, device) in enumerate(gates):
        draw_device(d, device, columns[index][0], columns[index + 1][0])
    for cx, net, bottoms, neighbours in columns:
        draw_column(d, plan, cx, bottoms, net, neighbours)

    # poly
    half = r.Gat_a // 2
    d.add("poly", x["g0"] - half, plan.bridge[0], x["g2"] + half, plan.bridge[1], "CLK")
    d.add("poly", x["g0"] - half, plan.bridge[0], x["g0"] + half, n4.high + r.Gat_c, "CLK")
    d.add("poly", x["g2"] - half, plan.bridge[0], x["g2"] + half, p1.high + r.Gat_c, "CLK")
    d.add("poly", x["g1"] - half, n2.low - r.Gat_c, x["g1"] + half, p3.high + r.Gat_c, "dyn")
    d.add("poly", x["gm1"] - half, plan.bridge_dyn[0], x["gm1"] + half, p2.high + r.Gat_c, "dyn")
    dyn_pad = x["g1"] + plan.pad_offset
    clk_pad = x["g2"] + plan.pad_offset
    d.add("poly", x["gm1"] - half, plan.bridge_dyn[0], dyn_pad, plan.bridge_dyn[1], "dyn")
    draw_poly_contact(d, dyn_pad, plan.pad_contact, "dyn")
    draw_poly_contact(d, clk_pad, plan.pad_contact, "CLK")
    n3_x = n3.x
    fb_pad = n3_x - plan.pad_offset
    draw_poly_contact(d, fb_pad, plan.fb_contact, "fb")
    d.add("poly", n3_x - half, n3.low - r.Gat_c, n3_x + half, plan.fb_contact + r.Cnt_a + r.Cnt_d, "fb")

    # metal1
    m = r.Cnt_a // 2
    d.add("m1", x["c1"] - m, 0, x["c1"] + m, max(vss) + r.Cnt_a + r.M1_c1, "VSS")
    m1_pad(d, "VDD", x["cm2"], vdd_p2, high=t.height)
    m1_pad(d, "VDD", x["c1"], vdd_p1, high=t.height)
    output_strip(d, plan, x["cm1"], y_n + y_p, (plan.pad_track, t.pin_tracks[1]))
    m1_pad(d, "fb", x["c0"], fb_n + fb_p)
    d.add("m1", x["c0"] - m, plan.fb_contact, fb_pad + m, plan.fb_contact + r.Cnt_a, "fb")
    d.add("m1", fb_pad - m, plan.fb_contact - r.M1_c1, fb_pad + m, plan.fb_contact + r.Cnt_a + r.M1_c1, "fb")
    d.add("m1", dyn_pad - m, plan.pad_contact - r.M1_c1, dyn_pad + m, plan.dyn_line[1], "dyn")
    dyn_columns = [cx for cx, net, _, _ in columns if net == "dyn"]
    foot_columns = [cx for cx, net, _, _ in columns if net == "foot"]
    d.add("m1", dyn_pad - m, plan.dyn_line[0], max(dyn_columns + [x["c2"]]) + m, plan.dyn_line[1], "dyn")
    m1_pad(d, "dyn", x["c2"], dyn_p, low=plan.dyn_line[0])
    m1_pad(d, "foot", x["c2"], foot_n1, low=plan.foot_line[0])
    d.add("m1", x["c2"] - m, plan.foot_line[0], max(foot_columns) + m, plan.foot_line[1], "foot")
    for cx, net, bottoms, _ in columns:
        if net == "dyn":
            m1_pad(d, "dyn", cx, bottoms, high=plan.dyn_line[1])
        elif net == "foot":
            m1_pad(d, "foot", cx, bottoms, low=plan.foot_line[0])

    # pins
    if not pin_pad(d, plan, "CLK", (clk_pad - m, clk_pad + m), plan.pad_track, contact=clk_pad):
        raise LayoutError(f"{sizing.cell}: no Metal2 track reaches the CLK pin")
    place_inputs(d, plan, sizing, gates[1:], columns, t)
    d.shapes.sort(key=lambda shape: shape.layer)
    return d


def place_inputs(d, plan, sizing, gates, columns, t):
    r = d.rules
    half = r.Gat_a // 2
    m = r.Cnt_a // 2
    column_net = {cx: net for cx, net, _, _ in columns}
    tracks = (plan.pad_track, t.pin_tracks[1], t.pin_tracks[4])
    for gx, device in gates:
        sides = sorted((-1, 1), key=lambda side: column_net.get(_nearest(columns, gx, side)) == "dyn")
        for track in tracks:
            placed = False
            for side in sides:
                cx = gx + side * plan.pad_offset
                bottom = track - r.Cnt_a // 2
                pad = (cx - m - r.Cnt_d, bottom - r.Cnt_d, cx + m + r.Cnt_d, bottom + r.Cnt_a + r.Cnt_d)
                riser = (gx - half, device.high, gx + half, pad[3])
                if not (poly_clear(d, pad, device.gate) and _riser_clear(d, riser, device.gate)):
                    continue
                if not contact_clear(d, cx, bottom):
                    continue
                mark = len(d.shapes)
                if not pin_pad(d, plan, device.gate, (cx - m, cx + m), track, contact=cx):
                    del d.shapes[mark:]
                    continue
                draw_poly_contact(d, cx, bottom, device.gate)
                d.add("poly", gx - half, device.low - r.Gat_c, gx + half, pad[3], device.gate)
                placed = True
                break
            if placed:
                break
        else:
            raise LayoutError(f"{sizing.cell}: no room for the pin of input {device.gate}")


def _nearest(columns, gx, side):
    candidates = [cx for cx, *_ in columns if (cx - gx) * side > 0]
    return min(candidates, key=lambda cx: abs(cx - gx)) if candidates else None


def _riser_clear(d, riser, net):
    r = d.rules
    return d.clear_of("poly", db.Box(*riser), net, r.Gat_b)


def inverter(sizing, rules=None):
    r = rules or Rules()
    t = Template()
    plan = Plan(r, t)
    d = Drawing(sizing.cell, r, t)
    n = Device("N", "A", 0, plan.n1_bottom, plan.n1_bottom + width_nm(r, sizing, "N", plan.n_top - plan.n1_bottom))
    p = Device("P", "A", 0, plan.p_bottom, plan.p_bottom + width_nm(r, sizing, "P", plan.p_top - plan.p_bottom))
    pad_high = plan.pad_track + plan.via_pad
    n_contacts = contact_stack(r, n.low + r.Cnt_c, n.high - r.Cnt_c)
    p_contacts = contact_stack(r, p.low + r.Cnt_c, p.high - r.Cnt_c)
    vdd = [b for b in p_contacts if b - r.M1_c1 - r.M1_b >= pad_high]
    y_n = [b for b in n_contacts if b - r.M1_c1 >= t.rail // 2 + r.M1_b]
    y_p = [b for b in p_contacts if b + r.Cnt_a + r.M1_c1 <= t.height - t.rail // 2 - r.M1_b]
    if not (n_contacts and vdd and y_n and y_p):
        raise LayoutError(f"{sizing.cell}: no room for the rail contacts at these widths")

    left = -plan.column
    right = 2 * plan.step + plan.column
    offset, sites = place_on_track(plan, left, right, 2 * plan.step)
    c0 = offset
    gx = c0 + plan.step
    c1 = gx + plan.step
    n.x = p.x = gx
    template(d, sites, plan.well)

    for device, rail, rail_contacts in ((n, "VSS", n_contacts), (p, "VDD", vdd)):
        draw_device(d, device, c0, c1)
        draw_column(d, plan, c0, rail_contacts, rail, [device])
    draw_column(d, plan, c1, y_n, "Y", [n])
    draw_column(d, plan, c1, y_p, "Y", [p])
    m = r.Cnt_a // 2
    m1_pad(d, "VSS", c0, n_contacts, low=0)
    m1_pad(d, "VDD", c0, vdd, high=t.height)

    # no gate stands left of A, so its contact sits over the rail column, clear of Y
    half = r.Gat_a // 2
    pad = c0
    d.add("poly", gx - half, n.low - r.Gat_c, gx + half, p.high + r.Gat_c, "A")
    draw_poly_contact(d, pad, plan.pad_contact, "A")
    d.add("poly", pad, plan.poly_pad[0], gx, plan.poly_pad[1], "A")
    if not pin_pad(d, plan, "A", (pad - m, pad + m), plan.pad_track, contact=pad):
        raise LayoutError(f"{sizing.cell}: no Metal2 track reaches the A pin")
    output_strip(d, plan, c1, y_n + y_p, (t.pin_tracks[1],))
    d.shapes.sort(key=lambda shape: shape.layer)
    return d


def tap(sizing, rules=None):
    """NWell and substrate ties, kept inside the cell so that neighbours and flipped rows keep their spacing.

    The substrate tie's pSD stays half of pSD_b inside every edge: two TAPs side by side or in
    flipped rows then keep pSD_b, and a neighbour's N diffusion Act_b/2 from its edge keeps pSD_d."""
    r = rules or Rules()
    t = Template()
    plan = Plan(r, t)
    d = Drawing(sizing.cell, r, t)
    template(d, sizing.sites or 2, plan.well, psd=False)
    psd_space = -(-round(r.kit.rule("pSD_b") * 1000) // 2 // r.grid) * r.grid
    psd_area = round(r.kit.rule("pSD_k") * 1e6)
    act_area = round(r.kit.rule("Act_d") * 1e6)
    tall = r.Cnt_a + 2 * r.Cnt_c

    # substrate tie
    x0, x1 = psd_space + r.pSD_c1, d.width - psd_space - r.pSD_c1
    low = psd_space + r.pSD_c1
    high = low + max(tall, -(-act_area // (x1 - x0) // r.grid) * r.grid)
    psd_high = max(high + r.pSD_c1, psd_space + -(-psd_area // (x1 - x0 + 2 * r.pSD_c1) // r.grid) * r.grid)
    if x1 - x0 < tall:
        raise LayoutError(f"{sizing.cell}: {d.width / 1000} um leaves no room for a substrate contact")
    d.add("psd", x0 - r.pSD_c1, psd_space, x1 + r.pSD_c1, psd_high)
    _tie(d, "VSS", x0, low, x1, high)
    d.add("m1", x0, -t.rail // 2, x1, low + r.Cnt_c + r.Cnt_a + r.M1_c1, "VSS")

    # NWell tie, Act_b/2 inside the edges; a neighbour's pSD stops pSD_c - Act_b/2 past its own edge
    x0, x1 = r.Act_b // 2, d.width - r.Act_b // 2
    high = t.height - r.Act_b // 2
    low = high - max(tall, -(-act_area // (x1 - x0) // r.grid) * r.grid)
    _tie(d, "VDD", x0, low, x1, high)
    d.add("m1", x0, high - r.Cnt_c - r.Cnt_a - r.M1_c1, x1, t.height + t.rail // 2, "VDD")
    d.shapes.sort(key=lambda shape: shape.layer)
    return d


def _tie(d, net, x0, low, x1, high):
    r = d.rules
    d.add("active", x0, low, x1, high, net)
    pitch = r.Cnt_a + r.Cnt_b
    first = x0 + r.Cnt_c + r.Cnt_a // 2
    count = (x1 - r.Cnt_c - r.Cnt_a // 2 - first) // pitch + 1
    spare = (x1 - r.Cnt_c - r.Cnt_a // 2 - first) - (count - 1) * pitch
    middle = (low + high) // 2 - r.Cnt_a // 2
    for index in range(count):
        draw_contacts(d, first + spare // 2 + index * pitch, [middle], net)


def build(sizing, rules=None):
    builders = {"AntGate": ant_gate, "Inverter": inverter, "Tap": tap}
    return builders[sizing.pcell](sizing, rules)
