"""Floor plans of the usher cells: AntGate, Inverter and Tap on the row template.

The AntGate is a P strip over an N strip, each a chain of finger groups. From the left the P strip
holds P2, P3 and P1, and the N strip N4, N2, N1 and N3, then after a break the N-block in the order
of its Euler walk. N1 and N4 take CLK from a poly bar under the N strip, which rises to the CLK
bridge in the break before the N-block, so N1 and N3 stay close to N2. fb then runs from N4 and N2
along a short line to N3's pad, which sits under the channel's poly bridges, and up to P3 above
them. Columns of one net are joined on horizontal Metal1 lines: N4's Y and every foot on the outer
line above VSS, N1's extra VSS and the dyn of N3 and the N-block on the inner line, fb on the line
above the N strip, and Y, fb and dyn in turn on the line along the bottom of the P strip. Every dyn
gate (P2, P3, N2) sits left of the dyn pad and the CLK gates of P1 and the CLK riser right of it,
so that the dyn and CLK poly bridges in the channel never cross."""

import itertools

from . import nblock
from .layout import Drawing, LayoutError, Plan, Rules, Template, draw_contacts, draw_poly_contact, template
from .strip import (Gate, Strip, bridge, column_metal, contact_clear, draw_strip, gate_poly, line, next_run, output_strip,
                    pick, pin_pad, place_run, placements, poly_clear, shift)


class AntFloor:
    """One floor plan of an AntGate; p2_start is the net of P2's leftmost column, and room moves
    the N-block that far right of the CLK riser, for a CLK pin that finds no Metal2 track."""

    def __init__(self, plan, sizing, split, p2_start, room=0):
        self.plan, self.rules, self.sizing, self.split = plan, plan.rules, sizing, split
        self.room = room
        self.device_plan()
        self.build_strips(p2_start)
        self.contacts()
        self.place()

    # device plan: each device's finger height and where it is anchored
    def device_plan(self):
        plan, split = self.plan, self.split
        self.span = {}
        for device in ("N1", "N4"):
            self.span[device] = (plan.n1_bottom, plan.n1_bottom + split[device].finger)
        self.span["N2"] = (plan.stack_bottom, plan.stack_bottom + split["N2"].finger)
        self.span["N3"] = (plan.n3_top - split["N3"].finger, plan.n3_top)
        for device in ("P1", "P2", "P3"):
            self.span[device] = (plan.p_bottom, plan.p_bottom + split[device].finger)
        for device in split:
            if device not in self.span:
                self.span[device] = (plan.section_top - split[device].finger, plan.section_top)

    def fingers(self, strip, device, net, nets):
        return strip.fingers(device, net, nets, self.split[device].count, *self.span[device])

    # strips: the order of columns and gates
    def build_strips(self, p2_start):
        split = self.split
        p = self.p = Strip()
        other = {"VDD": "Y", "Y": "VDD"}
        self.p2 = self.fingers(p, "P2", "dyn", (p2_start, other[p2_start]))
        # P3 ends on VDD and N2 on VSS, which P1 and N1 share across the dyn pad
        p3_start = "VDD" if split["P3"].count % 2 == 0 else "fb"
        self.p3 = self.fingers(p, "P3", "dyn", (p3_start, "fb" if p3_start == "VDD" else "VDD"))
        self.p1 = self.fingers(p, "P1", "CLK", ("VDD", "dyn"))

        n = self.n = Strip()
        self.n4 = self.fingers(n, "N4", "CLK", ("Y", "fb"))
        n2_start = "VSS" if split["N2"].count % 2 == 0 else "fb"
        self.n2 = self.fingers(n, "N2", "dyn", (n2_start, "fb" if n2_start == "VSS" else "VSS"))
        self.n1 = self.fingers(n, "N1", "CLK", ("VSS", "foot"))
        # N3 shares N1's last foot column where there is one, its gate far enough out for the pad
        shared = n.runs[-1][-1].net == "foot"
        self.n3 = self.fingers(n, "N3", "fb", ("foot", "dyn"))
        if shared:
            self.n3[0].lead = self.plan.n3_lead
        self.n3_run = n.runs[-1]
        self.section = n.walk(self.walk(), self.section_gate)

    def walk(self):
        tree = nblock.parse(self.sizing.function)
        branches = []
        for part in nblock.parts(tree):
            branches += [part] * self.split[f"N{nblock.leaves(part)[0]}"].count
        counter = itertools.count(1)
        path = nblock.euler_path(nblock.repeated(branches), "dyn", "foot", lambda: f"s{next(counter)}")
        if path is None:
            raise LayoutError(f"{self.sizing.cell}: the N-block {self.sizing.function!r} has no unbroken diffusion walk")
        return path

    def section_gate(self, pin):
        device = f"N{pin}"
        return Gate(device, pin, *self.span[device])

    # contacts: each column's rows, and where its Metal1 runs
    def contacts(self):
        plan, r = self.plan, self.rules
        n_ceiling = plan.n_top - r.Cnt_c
        p_top = plan.p_top - r.Cnt_c
        self.n1_vss = [column for column in self.n.columns("VSS") if any(g.device == "N1" for g in column.gates)]
        for column in self.n.columns():
            devices = {gate.device for gate in column.gates}
            if column.net == "Y":
                column.bottoms = pick(r, column.gates, plan.outer_line[0], plan.under_fb)
                column.low = plan.outer_line[0]
            elif column.net == "fb":
                floor = plan.over_outer if "N4" in devices else plan.n_floor
                column.bottoms = pick(r, column.gates, floor, n_ceiling, from_top=True)
                column.high = plan.fb_line[1]
            elif column.net == "VSS" and column is self.n1_vss[0]:
                column.bottoms = pick(r, column.gates, 0, plan.under_fb)
                column.low = 0
                if len(self.n1_vss) > 1:
                    column.high = plan.inner_line[1]
            elif column.net == "VSS" and column in self.n1_vss:
                column.bottoms = self.on_line(column, plan.inner_line)
            elif column.net == "VSS":
                column.bottoms = pick(r, column.gates, 0, plan.under_fb)
                column.low = 0
            elif column.net == "foot":
                column.bottoms = self.on_line(column, plan.outer_line)
            elif column.net == "dyn":
                column.bottoms = self.on_line(column, plan.inner_line)
        for column in self.p.columns():
            if column.net == "VDD":
                column.bottoms = pick(r, column.gates, plan.vdd_floor, p_top)
                column.high = plan.template.height
            else:
                column.bottoms = pick(r, column.gates, plan.p_line[0], plan.p_ceiling)
                column.low = plan.p_line[0]

    def on_line(self, column, level):
        """One contact under a line; the line is its Metal1."""
        bottoms = pick(self.rules, column.gates, level[0], level[1], count=1)
        column.low, column.high = level
        return bottoms

    # x placement
    def place(self):
        plan = self.plan
        self.place_strips(None)
        x_dyn = max(gate.x for gate in self.p3 + self.n2)
        clock = x_dyn + 2 * plan.step
        self.place_strips(lambda gate: clock if gate.device == "P1" else 0)
        self.dyn_pad = x_dyn + plan.pad_offset
        self.clk_pad = clock + plan.pad_offset
        self.clk_riser = max(clock, self.n3_run[-1].x + plan.riser_reach)
        self.place_section(self.clk_riser + plan.riser_reach + self.room)

        columns = self.p.columns() + self.n.columns()
        self.left = min(column.x for column in columns) - plan.column
        self.right = max(column.x for column in columns) + plan.column

    def place_strips(self, least):
        plan = self.plan
        x = 0
        for run in self.p.runs:
            x = next_run(plan, place_run(plan, run, x, least))
        self.y_column = next(column for column in self.p.columns("Y") if self.p2[0] in column.gates)
        x = self.y_column.x
        for run in self.n.runs[:-1]:
            x = next_run(plan, place_run(plan, run, x, least))

    def place_section(self, least):
        """The N-block starts at least, with every input's poly clear of P1's diffusion and a pin
        pad off the gate's centre clear of P1's last column."""
        plan, r = self.plan, self.rules
        m = r.Cnt_a // 2
        input_least = self.p.end().x + max(plan.column + r.Gat_d + r.Gat_a // 2,
                                           2 * m + r.M1_b + r.M1_c1 - plan.pad_offset)
        place_run(plan, self.section, least)
        lack = 0
        for gate in self.section[1::2]:
            lack = max(lack, input_least - gate.x)
        if lack > 0:
            place_run(plan, self.section, least + -(-lack // r.grid) * r.grid)

    # drawing
    def draw(self, offset, sites):
        plan, r, t = self.plan, self.rules, self.plan.template
        self.move(offset)
        try:
            d = self.d = Drawing(self.sizing.cell, r, t)
            template(d, sites, plan.well)
            draw_strip(d, plan, self.p)
            draw_strip(d, plan, self.n)
            self.draw_poly()
            self.draw_metal()
            self.draw_pins()
        finally:
            self.move(-offset)
        d.shapes.sort(key=lambda shape: shape.layer)
        return d

    def move(self, dx):
        shift(self.p, dx)
        shift(self.n, dx)
        self.dyn_pad += dx
        self.clk_pad += dx
        self.clk_riser += dx

    def draw_poly(self):
        plan, r, d = self.plan, self.rules, self.d
        for gate in self.n4:
            gate_poly(d, gate, plan.bridge[0], gate.high + r.Gat_c)
        for gate in self.n2:
            gate_poly(d, gate, gate.low - r.Gat_c, plan.bridge_dyn[1])
        for gate in self.n1:
            gate_poly(d, gate, plan.bridge[0], gate.high + r.Gat_c)
        for gate in self.p2 + self.p3:
            gate_poly(d, gate, plan.bridge_dyn[0], gate.high + r.Gat_c)
        for gate in self.p1:
            gate_poly(d, gate, plan.clk_bridge[0], gate.high + r.Gat_c)
        bridge(d, self.n4 + self.n1, plan.bridge, "CLK", right=self.clk_riser)
        d.add("poly", self.clk_riser - r.Gat_a // 2, plan.bridge[0], self.clk_riser + r.Gat_a // 2,
              plan.clk_bridge[1], "CLK")
        bridge(d, self.p2 + self.p3 + self.n2, plan.bridge_dyn, "dyn", right=self.dyn_pad)
        draw_poly_contact(d, self.dyn_pad, plan.pad_contact, "dyn")
        # a P gate just short of the dyn pad would leave a notch above the bridge; poly fills it
        pad_left = self.dyn_pad - r.Cnt_a // 2 - r.Cnt_d
        half = r.Gat_a // 2
        near = [gate.x for gate in self.p2 + self.p3 if 0 < pad_left - gate.x - half < r.Gat_b]
        if near:
            d.add("poly", min(near) - half, plan.poly_pad[0], pad_left, plan.poly_pad[1], "dyn")
        ends = [gate.x for gate in self.p1] + [self.clk_riser, self.clk_pad]
        d.add("poly", min(ends) - half, plan.clk_bridge[0], max(ends) + half, plan.clk_bridge[1], "CLK")
        draw_poly_contact(d, self.clk_pad, plan.pad_contact, "CLK")

        # N3's pad ends flush with its first gate, over the foot column, which keeps the dyn
        # column beyond the gate out of its reach; more gates meet on a bar along the pad's top
        first = self.n3[0]
        self.fb_pad = first.x + half - r.Cnt_d - r.Cnt_a // 2
        pad_top = plan.fb_contact + r.Cnt_a + r.Cnt_d
        for gate in self.n3:
            gate_poly(d, gate, gate.low - r.Gat_c, pad_top)
        draw_poly_contact(d, self.fb_pad, plan.fb_contact, "fb")
        if len(self.n3) > 1:
            bridge(d, self.n3, (pad_top - r.Gat_a, pad_top), "fb")

    def draw_metal(self):
        plan, r, d = self.plan, self.rules, self.d
        m = r.Cnt_a // 2
        for column in self.p.columns() + self.n.columns():
            column_metal(d, column)

        # fb: N line to the N3 pad, and up to the P line at P3's first fb column
        n_fb = self.n.columns("fb")
        p_fb = self.p.columns("fb")
        left = min(n_fb[0].x, p_fb[0].x)
        right = max(self.fb_pad + m + r.M1_c1, p_fb[0].x + m)
        d.add("m1", left - m, plan.fb_line[0], right, plan.fb_line[1], "fb")
        d.add("m1", p_fb[0].x - m, plan.fb_line[0], p_fb[0].x + m, plan.p_line[0], "fb")

        # dyn: the pad and the N-block's first dyn column rise to the P line
        d.add("m1", self.dyn_pad - m, plan.pad_contact - r.M1_c1, self.dyn_pad + m, plan.p_line[1], "dyn")
        section_dyn = [column for column in self.section[::2] if column.net == "dyn"]
        n3_dyn = [column for column in self.n3_run[::2] if column.net == "dyn"]
        riser = section_dyn[0]
        d.add("m1", riser.x - m, plan.inner_line[1], riser.x + m, plan.p_line[1], "dyn")

        # lines
        line(d, "Y", [column.x for column in self.n.columns("Y")], plan.outer_line)
        if len(self.n1_vss) > 1:
            line(d, "VSS", [column.x for column in self.n1_vss], plan.inner_line)
        line(d, "foot", [column.x for column in self.n.columns("foot")], plan.outer_line)
        line(d, "dyn", [column.x for column in n3_dyn + section_dyn], plan.inner_line)
        line(d, "Y", [column.x for column in self.p.columns("Y")], plan.p_line)
        line(d, "fb", [column.x for column in p_fb], plan.p_line)
        p_dyn = [column.x for column in self.p.columns("dyn")]
        line(d, "dyn", p_dyn + [riser.x], plan.p_line, bare=[self.dyn_pad])

    def draw_pins(self):
        plan, r, d, t = self.plan, self.rules, self.d, self.plan.template
        m = r.Cnt_a // 2
        high = max(self.y_column.bottoms) + r.Cnt_a + r.M1_c1
        output_strip(d, plan, self.y_column.x, plan.outer_line[0], high, (plan.pad_track, t.pin_tracks[1]))
        if not pin_pad(d, plan, "CLK", (self.clk_pad - m, self.clk_pad + m), plan.pad_track, contact=self.clk_pad):
            raise LayoutError(f"{self.sizing.cell}: no Metal2 track reaches the CLK pin")
        inputs = {}
        for gate in self.section[1::2]:
            inputs.setdefault(gate.net, []).append(gate)
        for net, gates in inputs.items():
            place_input(d, plan, self.sizing, net, gates, self.section[::2])


def place_input(d, plan, sizing, net, gates, columns):
    """Poly contacts on every finger of an input, on one track, joined by the pin."""
    r, t = d.rules, d.template
    m = r.Cnt_a // 2
    half = r.Gat_a // 2
    dyn = [column.x for column in columns if column.net == "dyn"]
    for track in (plan.pad_track, t.pin_tracks[1], t.pin_tracks[4], t.pin_tracks[3]):
        bottom = track - r.Cnt_a // 2
        mark = len(d.shapes)
        pads = []
        apart = 2 * (m + r.Cnt_d) + r.Gat_b
        for gate in gates:
            # off the gate's centre, the contact goes to the side away from a dyn column, where the riser may stand
            nearest = min(dyn, key=lambda x: abs(x - gate.x))
            sides = [0] + sorted((-1, 1), key=lambda side: (nearest - gate.x) * side > 0)
            for side in sides:
                cx = gate.x + side * plan.pad_offset
                pad = (cx - m - r.Cnt_d, bottom - r.Cnt_d, cx + m + r.Cnt_d, bottom + r.Cnt_a + r.Cnt_d)
                riser = (gate.x - half, gate.high + r.Gat_d, gate.x + half, pad[3])
                if any(abs(cx - other) < apart for other in pads):
                    continue
                if poly_clear(d, pad, net) and poly_clear(d, riser, net) and contact_clear(d, cx, bottom):
                    draw_poly_contact(d, cx, bottom, net)
                    gate_poly(d, gate, gate.low - r.Gat_c, pad[3])
                    pads.append(cx)
                    break
            else:
                break
        if len(pads) == len(gates):
            core = (min(pads) - m, max(pads) + m)
            if pin_pad(d, plan, net, core, track, contact=pads[0] if len(pads) == 1 else None):
                return
        del d.shapes[mark:]
    raise LayoutError(f"{sizing.cell}: no room for the pin of input {net}")


def first_drawn(tries):
    """The first of (sites, order, draw) that draws, fewest sites first; a pin that finds no
    Metal2 track at one offset may find one at the next."""
    error = None
    for sites, _, draw in sorted(tries, key=lambda item: item[:2]):
        try:
            return draw()
        except LayoutError as err:
            error = error or err
    raise error


def ant_gate(sizing, rules=None):
    plan = Plan(rules or Rules(), Template())
    split = plan.fingers(sizing)
    tries = []
    rooms = [k * plan.template.site // 2 for k in range(4)]
    # Y takes P2's outer columns, since its own capacitance holds Y up through the dip; an odd
    # count gives Y as many columns from either end
    starts = ("Y", "VDD") if split["P2"].count % 2 else ("Y",)
    for index, (room, start) in enumerate(itertools.product(rooms, starts)):
        floor = AntFloor(plan, sizing, split, start, room)
        for rank, (offset, sites) in enumerate(placements(plan, floor.left, floor.right, floor.y_column.x)):
            tries.append((sites, (index, rank), lambda floor=floor, offset=offset, sites=sites: floor.draw(offset, sites)))
    return first_drawn(tries)


def inverter(sizing, rules=None):
    """N and P fingers from a rail column at the left, their gates joined on a bar in the channel.

    A's contact sits in the channel over a rail column, which leaves the channel free. Extra Y
    columns meet on a line above the N strip and on the P line, and Y joins the two strips at
    their first Y columns, which line up."""
    r = rules or Rules()
    t = Template()
    plan = Plan(r, t)
    split = plan.fingers(sizing)
    n, p = Strip(), Strip()
    n_gates = n.fingers("N", "A", ("VSS", "Y"), split["N"].count, plan.n1_bottom, plan.n1_bottom + split["N"].finger)
    p_gates = p.fingers("P", "A", ("VDD", "Y"), split["P"].count, plan.p_bottom, plan.p_bottom + split["P"].finger)
    n_lines, p_lines = split["N"].count > 1, split["P"].count > 1

    vss_ceiling = plan.inv_line[0] - r.M1_b - r.M1_c1 if n_lines else plan.n_top - r.Cnt_c
    for column in n.columns():
        if column.net == "VSS":
            column.bottoms = pick(r, column.gates, 0, vss_ceiling)
            column.low = 0
        else:
            column.bottoms = pick(r, column.gates, plan.n_floor, plan.n_top - r.Cnt_c)
            if n_lines:
                column.high = plan.inv_line[1]
    for column in p.columns():
        if column.net == "VDD":
            floor = plan.vdd_floor if p_lines else plan.pad_track + plan.via_pad + r.M1_b + r.M1_c1
            column.bottoms = pick(r, column.gates, floor, plan.p_top - r.Cnt_c)
            column.high = t.height
        else:
            column.bottoms = pick(r, column.gates, plan.p_line[0], plan.p_ceiling)
            if p_lines:
                column.low = plan.p_line[0]

    for strip in (n, p):
        place_run(plan, strip.runs[0], 0)
    y_column = n.columns("Y")[0]
    lag = p.columns("Y")[0].x - y_column.x
    shift(n if lag > 0 else p, abs(lag))
    columns = n.columns() + p.columns()
    left = min(column.x for column in columns) - plan.column
    right = max(column.x for column in columns) + plan.column

    def draw_at(offset, sites):
        shift(n, offset)
        shift(p, offset)
        try:
            return draw_inverter(plan, sizing, n, p, sites)
        finally:
            shift(n, -offset)
            shift(p, -offset)

    tries = [(sites, rank, lambda offset=offset, sites=sites: draw_at(offset, sites))
             for rank, (offset, sites) in enumerate(placements(plan, left, right, y_column.x))]
    return first_drawn(tries)


def draw_inverter(plan, sizing, n, p, sites):
    r, t = plan.rules, plan.template
    d = Drawing(sizing.cell, r, t)
    n_gates, p_gates = n.gates(), p.gates()
    y_column = n.columns("Y")[0]
    template(d, sites, plan.well)
    draw_strip(d, plan, n)
    draw_strip(d, plan, p)

    # poly
    for gate in n_gates:
        gate_poly(d, gate, gate.low - r.Gat_c, plan.clk_bridge[1])
    for gate in p_gates:
        gate_poly(d, gate, plan.clk_bridge[0], gate.high + r.Gat_c)
    bridge(d, n_gates + p_gates, plan.clk_bridge, "A")

    # metal
    for column in n.columns() + p.columns():
        column_metal(d, column)
    if len(n_gates) > 1:
        line(d, "Y", [column.x for column in n.columns("Y")], plan.inv_line, bare=True)
    if len(p_gates) > 1:
        line(d, "Y", [column.x for column in p.columns("Y")], plan.p_line)
    m = r.Cnt_a // 2
    low = min(y_column.bottoms) - r.M1_c1
    high = max(p.columns("Y")[0].bottoms) + r.Cnt_a + r.M1_c1
    d.add("m1", y_column.x - m, low, y_column.x + m, high, "Y")
    input_contact(d, plan, sizing, n_gates + p_gates, [column.x for column in n.columns("VSS")])
    output_strip(d, plan, y_column.x, low, high, (t.pin_tracks[1],))
    d.shapes.sort(key=lambda shape: shape.layer)
    return d


def input_contact(d, plan, sizing, gates, places):
    """A's contact in the channel over the first rail column whose pin reaches a Metal2 track,
    with poly filled out to the gates beside it."""
    r = d.rules
    m = r.Cnt_a // 2
    xs = sorted(gate.x for gate in gates)
    for x in places:
        mark = len(d.shapes)
        draw_poly_contact(d, x, plan.pad_contact, "A")
        left = max([gx for gx in xs if gx < x], default=x)
        right = min([gx for gx in xs if gx > x], default=x)
        d.add("poly", left, plan.poly_pad[0], right, plan.poly_pad[1], "A")
        if pin_pad(d, plan, "A", (x - m, x + m), plan.pad_track, contact=x):
            return
        del d.shapes[mark:]
    raise LayoutError(f"{sizing.cell}: no Metal2 track reaches the A pin")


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
