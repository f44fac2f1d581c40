import klayout.db as db
import pytest

from usher import draw, lef, pcells, sizing
from usher.layout import LayoutError

from conftest import CASES, SEED


def _or2(**widths):
    return sizing.load_cell("ANT_OR2_X1", SEED).with_widths(widths)


def test_width_under_act_a_is_refused_naming_the_device():
    with pytest.raises(LayoutError, match=r"N3 is 0\.149 um wide, under .*Act_a"):
        draw.build(_or2(N3=0.149))


def test_width_at_act_a_is_drawn():
    drawing = draw.build(_or2(N3=0.15))
    assert drawing.width > 0


def test_command_refuses_under_act_a(usher, tmp_path):
    result = usher("cell", "ANT_OR2_X1", "--w", "N3=0.149", "--out", tmp_path / "build")
    assert result.returncode == 1
    assert "N3" in result.stderr and "Act_a" in result.stderr
    assert not (tmp_path / "build").exists()


def test_command_draws_at_act_a(usher, tmp_path):
    result = usher("cell", "ANT_OR2_X1", "--w", "N3=0.15", "--out", tmp_path / "build")
    assert result.returncode == 0, result.stderr
    assert "w=0.150u" in (tmp_path / "build/cdl/ANT_OR2_X1.cdl").read_text()
    assert (tmp_path / "build/gds/ANT_OR2_X1.gds").stat().st_size > 0


def test_block_without_an_unbroken_walk_is_refused():
    broken = sizing.Sizing("ANT_X", "AntGate", "(A // B) - C",
                           dict(N1=0.84, N2=0.56, N3=0.17, N4=0.56, P1=1.12, P2=1.12, P3=0.34,
                                NA=0.56, NB=0.56, NC=0.56))
    with pytest.raises(LayoutError, match="unbroken"):
        draw.build(broken)


def test_garbled_sizing_is_refused_and_nothing_is_written(usher, tmp_path):
    out = tmp_path / "build"
    result = usher("cell", "--all", "--cells", CASES / "garbled", "--out", out)
    assert result.returncode == 1
    assert "garbled/ANT_OR2_X1.toml" in result.stderr
    assert not out.exists() or not any(path.is_file() for path in out.rglob("*"))


def test_sizing_that_names_another_cell_is_refused(usher, tmp_path):
    result = usher("cell", "ANT_BUF_X1", "--cells", CASES / "misnamed", "--out", tmp_path)
    assert result.returncode == 1
    assert "misnamed/ANT_BUF_X1.toml" in result.stderr


def test_missing_sizing_is_refused(usher, tmp_path):
    result = usher("cell", "ANT_NONE_X1", "--out", tmp_path)
    assert result.returncode == 1
    assert "cells/ANT_NONE_X1.toml" in result.stderr


def test_lef_needs_a_label_on_every_port():
    cell_sizing = sizing.load_cell("INV_X1", SEED)
    layout, top = pcells.produce(cell_sizing)
    text_layer = layout.find_layer(8, 25)
    for shape in list(top.each_shape(text_layer)):
        if shape.text.string == "A":
            top.shapes(text_layer).erase(shape)
    with pytest.raises(ValueError, match="no labelled Metal1 for A"):
        lef.abstract(layout, top, cell_sizing, "test")


def test_lef_pins_and_size():
    cell_sizing = sizing.load_cell("ANT_BUF_X1", SEED)
    layout, top = pcells.produce(cell_sizing)
    text = lef.abstract(layout, top, cell_sizing, "test")
    assert "SIZE 3.84 BY 3.36 ;" in text
    for port in ("CLK", "A", "Y", "VDD", "VSS"):
        assert f"  PIN {port}\n" in text
    assert "  OBS\n" in text


def test_the_pcell_library_refuses_under_act_a():
    with pytest.raises(LayoutError, match="N3 .*Act_a"):
        pcells.produce(_or2(N3=0.149))


def test_the_pcell_library_draws_at_act_a():
    layout, top = pcells.produce(_or2(N3=0.15))
    assert top.name == "ANT_OR2_X1" and not top.bbox().empty()
