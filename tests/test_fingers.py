from collections import defaultdict

import klayout.db as db
import pytest

from usher import draw, pcells, sizing, topology
from usher.kit import default_kit
from usher.layout import LayoutError, Plan, Rules, Template

from conftest import CASES, SEED


def _cell(name, folder=SEED, **widths):
    return sizing.load_cell(name, folder).with_widths(widths)


def _drawn(cell_sizing):
    """Transistors of the drawn layout as {(kind, gate net): [finger widths in um]}, from
    GatPoly over Activ, with nets named by the Metal1 labels."""
    layout, top = pcells.produce(cell_sizing)
    kit = default_kit()

    def index(name, purpose="drawing"):
        info = kit.layer(name, purpose)
        return layout.layer(info.number, info.datatype)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    active = l2n.make_layer(index("Activ"), "active")
    poly = l2n.make_layer(index("GatPoly"), "poly")
    psd = l2n.make_layer(index("pSD"), "psd")
    cont = l2n.make_layer(index("Cont"), "cont")
    metal = l2n.make_layer(index("Metal1"), "metal")
    text = l2n.make_text_layer(index("Metal1", "text"), "text")
    layers = {}
    for kind, region in (("pmos", active & psd), ("nmos", active - psd)):
        gate = region & poly
        diffusion = region - gate
        l2n.register(gate, f"{kind}_gate")
        l2n.register(diffusion, f"{kind}_sd")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind), {"SD": diffusion, "G": gate, "P": poly})
        layers[kind] = diffusion
    for layer in (poly, cont, metal, layers["pmos"], layers["nmos"]):
        l2n.connect(layer)
    for layer in (poly, layers["pmos"], layers["nmos"]):
        l2n.connect(layer, cont)
    l2n.connect(cont, metal)
    l2n.connect(metal, text)
    l2n.extract_netlist()
    found = defaultdict(list)
    circuit = next(l2n.netlist().each_circuit_top_down())
    for device in circuit.each_device():
        gate = device.net_for_terminal("G")
        found[(device.device_class().name, gate.name if gate else None)].append(device.parameter("W"))
    return found


def _netlisted(cell_sizing, *devices):
    rows = {row[0]: row for row in topology.devices(cell_sizing)}
    return sum(rows[device][6] for device in devices)


# N1 and N4 both take CLK on the N side, and N4 stays at one finger
WIDTH_CASES = [
    ("ANT_BUF_X1", "NA", ("nmos", "A"), ("NA",), 0), ("ANT_OR2_X1", "P1", ("pmos", "CLK"), ("P1",), 0),
    ("ANT_AND2_X1", "N1", ("nmos", "CLK"), ("N1", "N4"), 1),
]


@pytest.mark.parametrize("cell, device, kind, netlisted, others", WIDTH_CASES)
@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_drawn_width_equals_netlisted(cell, device, kind, netlisted, others, fingers):
    room = Plan(Rules(), Template()).room("AntGate", device) / 1000
    cell_sizing = _cell(cell, **{device: round(room * (fingers - 0.5), 3)})
    drawn = _drawn(cell_sizing)[kind]
    assert len(drawn) == fingers + others
    assert sum(drawn) == pytest.approx(_netlisted(cell_sizing, *netlisted), abs=1e-6)


def test_an_uneven_split_is_netlisted_as_drawn():
    # 1.005 um in two fingers snaps each to 0.500 um on the kit's 5 nm grid
    rows = {row[0]: row for row in topology.devices(_cell("ANT_OR2_X1", N1=1.005))}
    assert rows["N1"][6] == pytest.approx(1.0)


def test_the_one_finger_limit_draws_one_finger_and_5_nm_more_draws_two():
    plan = Plan(Rules(), Template())
    assert plan.room("AntGate", "N4") == 880
    assert len(_drawn(_cell("ANT_BUF_X1", N4=0.88))[("nmos", "CLK")]) == 2
    assert len(_drawn(_cell("ANT_BUF_X1", N4=0.885))[("nmos", "CLK")]) == 3
    assert plan.fingers(_cell("ANT_BUF_X1", P2=1.16))["P2"].count == 1
    assert plan.fingers(_cell("ANT_BUF_X1", P2=1.165))["P2"].count == 2
    # each finger rounds down to the 5 nm grid: 2 x 0.440 um, never more than asked
    rows = {row[0]: row for row in topology.devices(_cell("ANT_BUF_X1", N4=0.885))}
    assert (rows["N4"][6], rows["N4"][7]) == (pytest.approx(0.88), 2)
    assert "XMN4 Y CLK fb VSS sg13_lv_nmos w=0.880u l=0.130u ng=2 m=1" in \
        topology.cdl(_cell("ANT_BUF_X1", N4=0.885), "test")


BOUNDS = {"N1": 3.52, "N2": 2.80, "N3": 1.60, "N4": 3.52, "P1": 4.64, "P2": 4.64, "P3": 4.64, "NA": 2.96}


@pytest.mark.parametrize("device", sorted(BOUNDS))
def test_a_width_past_the_bound_is_refused_naming_the_device_and_bound(device):
    bound = BOUNDS[device]
    assert Plan(Rules(), Template()).bound("AntGate", device) == round(bound * 1000)
    draw.build(_cell("ANT_BUF_X1", **{device: bound}))
    with pytest.raises(LayoutError, match=rf"{device} is {bound + 0.005:.3f} um wide, over its bound of {bound:.3f} um"):
        draw.build(_cell("ANT_BUF_X1", **{device: bound + 0.005}))


def test_inverter_bounds_are_refused_past():
    for device, bound in (("N", 3.96), ("P", 4.64)):
        with pytest.raises(LayoutError, match=rf"{device} is .* over its bound of {bound:.3f} um"):
            draw.build(_cell("INV_X1", **{device: bound + 0.005}))


def test_inverter_at_its_largest_width_has_four_fingers_a_strip():
    # hand count: N room 1.28 - 0.29 = 0.99 um, 3.96 / 0.99 = 4; P room 3.06 - 1.90 = 1.16 um, 4.64 / 1.16 = 4
    drawn = _drawn(sizing.load(CASES / "variants/VAR_INV_BOUND.toml"))
    assert len(drawn[("nmos", "A")]) == 4
    assert len(drawn[("pmos", "A")]) == 4
    assert sum(drawn[("nmos", "A")]) == pytest.approx(3.96)
    assert sum(drawn[("pmos", "A")]) == pytest.approx(4.64)


def test_a_series_chain_is_drawn_and_netlisted_as_stacks():
    cell_sizing = _cell("ANT_AND2_X1", NA=1.4, NB=0.8)
    rows = {row[0]: row for row in topology.devices(cell_sizing)}
    assert {name for name in rows if name[:2] == "NA" or name[:2] == "NB"} == {"NA_1", "NB_1", "NA_2", "NB_2"}
    assert rows["NA_1"][3] == rows["NB_1"][1] != rows["NA_2"][3] == rows["NB_2"][1]
    assert (rows["NA_1"][6], rows["NB_1"][6]) == (pytest.approx(0.7), pytest.approx(0.4))
    drawn = _drawn(cell_sizing)
    assert sorted(drawn[("nmos", "A")]) == pytest.approx([0.7, 0.7])
    assert sorted(drawn[("nmos", "B")]) == pytest.approx([0.4, 0.4])


@pytest.mark.parametrize("widths", [dict(NA=1.4, NB=0.5), dict(NA=0.5, NB=1.4)])
def test_a_chain_takes_the_count_of_its_widest_device_in_either_order(widths):
    split = Plan(Rules(), Template()).fingers(_cell("ANT_AND2_X1", **widths))
    assert (split["NA"].count, split["NB"].count) == (2, 2)
    assert (split["NA"].finger, split["NB"].finger) == (widths["NA"] * 500, widths["NB"] * 500)


def test_a_chain_finger_under_act_a_is_refused_naming_the_device():
    with pytest.raises(LayoutError, match=r"NB is 0\.560 um wide in 4 fingers of 0\.140 um, under .*Act_a"):
        draw.build(_cell("ANT_AND2_X1", NA=2.96))


def test_the_specified_command_line_writes_both_widths(usher, tmp_path):
    out = tmp_path / "build"
    result = usher("cell", "ANT_OR2_X1", "--w", "N1=0.9", "P3=0.4", "--out", out)
    assert result.returncode == 0, result.stderr
    text = (out / "cdl/ANT_OR2_X1.cdl").read_text()
    assert "XMN1 foot CLK VSS VSS sg13_lv_nmos w=0.900u" in text
    assert "XMP3 fb dyn VDD VDD sg13_lv_pmos w=0.400u" in text
    for path in ("gds/ANT_OR2_X1.gds", "lef/ANT_OR2_X1.lef"):
        assert (out / path).stat().st_size > 0


def test_a_repeated_w_still_works(usher, tmp_path):
    result = usher("cell", "ANT_OR2_X1", "--w", "N1=0.9", "--w", "P3=0.4", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "w=0.400u" in (tmp_path / "cdl/ANT_OR2_X1.cdl").read_text()


def test_a_device_given_twice_is_refused(usher, tmp_path):
    result = usher("cell", "ANT_OR2_X1", "--w", "N1=0.9", "N1=1.0", "--out", tmp_path / "build")
    assert result.returncode == 1
    assert "N1 is given twice" in result.stderr
    assert not (tmp_path / "build").exists()
