import re

import pytest

from conftest import ROOT

db = pytest.importorskip("klayout.db")
layout_script = pytest.importorskip("layout")


@pytest.fixture(scope="module")
def top():
    return layout_script.draw()


def test_every_port_is_labelled_on_metal_in_the_top_cell(top):
    ports = re.search(r"^\.subckt obelus_int1 (.*)$", (ROOT / "cells/obelus_int1.spice").read_text(), re.M)[1].split()
    labels = set()
    for number, purpose in layout_script.LABELS.values():
        layer = top.layout().find_layer(number, purpose)
        if layer is not None:
            labels |= {shape.text.string for shape in top.shapes(layer).each(db.Shapes.STexts)}
    assert labels == set(ports)


def test_unit_width_and_fingers_follow_the_arguments():
    device = layout_script.mos("unit_test", 6.0, 0.5, 3)
    assert len(device.columns) == 4
    assert device.height == pytest.approx(2.0)
    assert device.width == pytest.approx(4 * 0.29 + 3 * 0.5)


def test_folded_resistor_length_as_magic_reads_it():
    device = layout_script.resistor("resistor_test", 2.0, 183.29)
    body = db.Region(device.cell.begin_shapes_rec(device.cell.layout().layer(*layout_script.LAYERS["polyres"])))
    body.merge()
    corners = 4
    length = body.area() * device.cell.layout().dbu ** 2 / 2.0 - corners * 2.0 / 2
    assert length == pytest.approx(183.29, abs=0.01)
