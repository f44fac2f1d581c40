import math
import re
import subprocess

import pytest

from usher import nodes, size
from usher.edges import Figures, run_ngspice

from conftest import CASES, ROOT, run_usher

HAND = CASES / "nodes" / "ANT_HAND_X1.spice"
LIMITS = ROOT / "signoff" / "usher.limits.toml"
EPS0 = 8.8541878176e-12

# sg13g2_moslv_parm.lib, with the mos_ss factors of cornerMOSlv.lib (cjor x 1.08, tox x 1.04)
# and pre_layout = 0
NMOS = {"cjor": (0.00097636 * 1.08, 2.5279e-11 * 1.08, 3e-11 * 1.08), "vbir": (0.70829, 0.79368, 2.0),
        "p": (0.31309, 0.27362, 0.5424), "wot": -1e-8, "dwq": -1e-8, "tox": 2.2404e-9 * 1.04,
        "lov": 2.9423e-8 - 9e-9, "cfrw": 2e-16}
PMOS = {"cjor": (0.00086306 * 1.08, 3.1915e-11 * 1.08, 2.7474e-11 * 1.08), "vbir": (0.7686, 1.7036, 1.399),
        "p": (0.3618, 0.2548, 0.6475), "wot": 1.5e-8, "dwq": 1.5e-8, "tox": 1.9704e-9 * 1.04,
        "lov": 2.5254e-8 - 8.85e-9, "cfrw": 1e-16}


def hand_junction(kit, area_um2, perimeter_um, width_um, reverse):
    """JUNCAP2 at the kit's reference temperature (trj = 21 C), where cjo = cjor and vbi = vbir.
    The model bends the junction voltage vj toward a knee with hypfunction5, and dQ/dV is
    cjo (1 - vj/vbi)^-p dvj/dV + 2 cjo (1 - dvj/dV)."""
    edge = (width_um - 2 * kit["wot"] * 1e6) * 1e-6
    sizes = (area_um2 * 1e-12, perimeter_um * 1e-6 - edge, edge)
    vbi_min = min(kit["vbir"])
    knee = vbi_min * (1 - 2 ** (-1 / max(kit["p"])))
    eps = 0.1 * vbi_min
    x = -reverse
    h3 = knee + x + eps * eps / knee
    h4 = knee - x - eps * eps / knee
    h5 = math.sqrt(h4 * h4 + 4 * eps * eps)
    vj = 2 * x * knee / (h3 + h5)
    slope = 2 * knee / (h3 + h5) - 2 * x * knee * (1 - h4 / h5) / (h3 + h5) ** 2
    return sum(s * c * ((1 - vj / v) ** -p * slope + 2 * (1 - slope))
               for s, c, v, p in zip(sizes, kit["cjor"], kit["vbir"], kit["p"]))


def hand_overlap(kit, width_um):
    width = width_um * 1e-6
    oxide = EPS0 * 3.9 / kit["tox"]
    return oxide * (width - 2 * kit["wot"] + kit["dwq"]) * kit["lov"] + kit["cfrw"] * (width + kit["dwq"]) / 1e-6


def test_estimate_matches_the_hand_sum():
    vdd = 1.08
    corner = size.Corner("hand", "ss", vdd, 21.0)
    result = nodes.figure(HAND, "ANT_HAND_X1", corner)

    # fb: N2's source and N4's drain at 0 V, P3's drain reverse-biased by VDD, N3's gate
    fb_wiring = 1e-16 + 2e-16 + 3e-16
    fb_junction = (hand_junction(NMOS, 0.12, 1.2, 0.3, 0.0) + hand_junction(PMOS, 0.2, 1.4, 0.5, vdd)
                   + hand_junction(NMOS, 0.12, 1.2, 0.3, 0.0))
    fb_gate = EPS0 * 3.9 / NMOS["tox"] * 0.2e-6 * 0.13e-6
    fb_overlap = 2 * hand_overlap(NMOS, 0.3) + hand_overlap(PMOS, 0.5)
    # Y: N4's source reverse-biased by VDD, P2's drain at 0 V
    y_wiring = 1e-16 + 1.5e-16
    y_junction = hand_junction(NMOS, 0.1, 1.4, 0.3, vdd) + hand_junction(PMOS, 0.2, 1.5, 1.0, 0.0)
    y_overlap = hand_overlap(NMOS, 0.3) + hand_overlap(PMOS, 1.0)

    for got, want in ((result.fb.wiring, fb_wiring), (result.fb.junction, fb_junction),
                      (result.fb.gate, fb_gate), (result.fb.overlap, fb_overlap),
                      (result.y.wiring, y_wiring), (result.y.junction, y_junction),
                      (result.y.gate, 0.0), (result.y.overlap, y_overlap)):
        assert got == pytest.approx(want * 1e15, rel=1e-6, abs=1e-12)
    c_fb = (fb_wiring + fb_junction + fb_gate + fb_overlap) * 1e15
    c_y = (y_wiring + y_junction + y_overlap) * 1e15
    assert result.shared == pytest.approx(0.1)
    assert result.estimate_pct == pytest.approx(100 * (c_fb - 0.1) / (c_fb - 0.1 + c_y - 0.1 + 1.0), rel=1e-6)


def test_worst_dip_over_sections_in_either_order():
    low, high = Figures("e10", 1, dip=0.31), Figures("slow", 1, dip=0.47)
    other_load = Figures("e30", 5, dip=0.60)
    assert nodes.worst_dip([low, high, other_load]) == (pytest.approx(47.0), "slow")
    assert nodes.worst_dip([other_load, high, low]) == (pytest.approx(47.0), "slow")
    with pytest.raises(nodes.NodeError, match="1 fF"):
        nodes.worst_dip([other_load])


def test_missing_file_is_named(tmp_path):
    path = tmp_path / "ANT_HAND_X1.spice"
    with pytest.raises(nodes.NodeError, match=re.escape(str(path))):
        nodes.read_netlist(path, "ANT_HAND_X1")


def test_garbled_line_is_named(tmp_path):
    path = tmp_path / "ANT_HAND_X1.spice"
    path.write_text(HAND.read_text().replace("Cw3 VDD Y 1.5e-16", "Cw3 VDD Y 1.5e-1O"))
    with pytest.raises(nodes.NodeError, match=re.escape(f"{path}:14")):
        nodes.read_netlist(path, "ANT_HAND_X1")


def test_netlist_without_fb_is_named(tmp_path):
    path = tmp_path / "ANT_HAND_X1.spice"
    path.write_text(re.sub(r"\bfb\b", "fbx", HAND.read_text()))
    with pytest.raises(nodes.NodeError, match=re.escape(str(path)) + ".*no net fb"):
        nodes.read_netlist(path, "ANT_HAND_X1")


def ac_capacitance(netlist, cell, probe, state, corner, folder):
    """Capacitance (fF) of PROBE from a 1 mV AC source at 100 MHz, with every net held by an
    ideal source at its level in STATE."""
    text = netlist.read_text()
    body = text[text.index("\n", text.lower().index(".subckt")) + 1:text.lower().index(".ends")]
    frequency, amplitude = 1e8, 1e-3
    lines = [f"{cell} {probe} capacitance", corner.header().strip(), body.strip()]
    for net, volts in state.items():
        lines.append(f"V{net} {net} 0 dc {volts:g}" + (f" ac {amplitude:g}" if net == probe else ""))
    lines += [".control", "set num_threads=1", f"ac lin 1 {frequency:g} {frequency:g}",
              f"let cap = -imag(i(V{probe})) / (2 * pi * {frequency:g} * {amplitude:g})",
              "print cap", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, f"ac_{probe}")
    found = re.search(r"^cap\s*=\s*(\S+)", (folder / f"ac_{probe}.out").read_text(), re.MULTILINE)
    assert found, f"{folder / f'ac_{probe}.out'}: no cap printed"
    return float(found.group(1)) * 1e15


def test_totals_match_an_ac_measurement(tmp_path):
    cell = "ANT_BUF_X1"
    built = run_usher("cell", cell, "--out", tmp_path / "build")
    assert built.returncode == 0, built.stderr
    extract = subprocess.run(["signoff", "extract", "signoff/usher.toml", cell, "-D", f"build={tmp_path / 'build'}",
                              "--to", tmp_path / "extracted", "--out", tmp_path / "signoff"],
                             cwd=ROOT, capture_output=True, text=True)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    netlist = tmp_path / "extracted" / f"{cell}.spice"
    corner = size.corners(["tt"], LIMITS)[0]
    result = nodes.figure(netlist, cell, corner)

    # foot floats while CLK is low; N3 is off wherever it sits between the rails
    vdd = corner.vdd
    state = {"CLK": 0.0, "A": vdd, "VDD": vdd, "VSS": 0.0, "dyn": vdd, "foot": vdd / 2, "fb": 0.0, "Y": vdd}
    assert set(state) == {net for t in nodes.read_netlist(netlist, cell).transistors
                          for net in (t.drain, t.gate, t.source, t.bulk)}
    for node in (result.fb, result.y):
        measured = ac_capacitance(netlist, cell, node.net, state, corner, tmp_path / "ac")
        ratio = node.total / measured
        print(f"{cell} {node.net}: figure {node.total:.3f} fF, ngspice AC {measured:.3f} fF, ratio {ratio:.3f}")
        assert 0.7 < ratio < 1.3
