"""The usher PCell library: AntGate, Inverter and Tap, registered as the klayout.db library "usher"."""

import klayout.db as db

from . import draw
from .sizing import Sizing

LIBRARY = "usher"


def widths_text(widths):
    return " ".join(f"{device}={value:g}" for device, value in widths.items())


def parse_widths(text):
    widths = {}
    for item in text.split():
        device, _, value = item.partition("=")
        widths[device] = float(value)
    return widths


class _Family(db.PCellDeclarationHelper):
    pcell = ""

    def __init__(self):
        super().__init__()
        self.param("name", self.TypeString, "Cell name", default="")
        self.param("function", self.TypeString, "N-block expression", default="")
        self.param("widths", self.TypeString, "Device widths, um (DEVICE=W ...)", default="")
        self.param("sites", self.TypeInt, "Sites (Tap)", default=1)

    def display_text_impl(self):
        return f"{self.pcell}({self.name or self.function})"

    def produce_impl(self):
        sizing = Sizing(self.name, self.pcell, self.function, parse_widths(self.widths), self.sites)
        draw.build(sizing).write(self.layout, self.cell)


class AntGate(_Family):
    pcell = "AntGate"


class Inverter(_Family):
    pcell = "Inverter"


class Tap(_Family):
    pcell = "Tap"


class UsherLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "usher ANT cells for ihp-sg13g2"
        self.layout().dbu = 0.001
        for family in (AntGate, Inverter, Tap):
            self.layout().register_pcell(family.pcell, family())
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        _library = db.Library.library_by_name(LIBRARY) or UsherLibrary()
    return _library


def produce(sizing):
    """A layout holding one flat top cell named after the sizing, drawn through the library."""
    library()
    # KLayout only prints an exception raised inside a PCell and leaves the variant empty, so the
    # drawing runs once here first to raise a refused width or a crowded floor plan to the caller
    draw.build(sizing)
    layout = db.Layout()
    layout.dbu = 0.001
    parameters = {"name": sizing.cell, "function": sizing.function,
                  "widths": widths_text(sizing.widths), "sites": sizing.sites or 1}
    variant = layout.create_cell(sizing.pcell, LIBRARY, parameters)
    if variant is None:
        raise RuntimeError(f"the usher library has no PCell {sizing.pcell}")
    if variant.is_empty():
        raise RuntimeError(f"the {sizing.pcell} PCell drew nothing for {sizing.cell}")
    top = layout.create_cell(sizing.cell)
    top.copy_tree(variant)
    variant.delete()
    layout.cleanup()
    return layout, top
