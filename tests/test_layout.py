import os
import re
from pathlib import Path

import pytest

from conftest import ROOT

db = pytest.importorskip("klayout.db")
layout_script = pytest.importorskip("layout")


@pytest.fixture(scope="module")
def top():
    return layout_script.draw()


@pytest.fixture(scope="module")
def detector():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / layout_script.KIT_CELLS
    if not kit.is_file():
        pytest.skip("the kit's standard-cell GDS is not here")
    return layout_script.draw_zcd(kit)


def ports(cell):
    return re.search(rf"^\.subckt {cell} (.*)$", (ROOT / f"cells/{cell}.spice").read_text(), re.M)[1].split()


def labels(top):
    found = set()
    for number, purpose in layout_script.LABELS.values():
        layer = top.layout().find_layer(number, purpose)
        if layer is not None:
            found |= {shape.text.string for shape in top.shapes(layer).each(db.Shapes.STexts)}
    return found


def test_every_port_is_labelled_on_metal_in_the_top_cell(top):
    assert labels(top) == set(ports("obelus_int1"))


def test_every_detector_port_is_labelled_on_metal_in_the_top_cell(detector):
    assert labels(detector) == set(ports("obelus_zcd"))


def test_detector_table_matches_the_schematic():
    schematic = {}
    for line in (ROOT / "cells/obelus_zcd.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith(("XM", "XS")):
            sizes = dict(field.split("=") for field in fields[6:] if "=" in field)
            kind = fields[5].removeprefix("sky130_fd_pr__")
            schematic[fields[0]] = (kind, float(sizes["w"]), float(sizes["l"]), " ".join(fields[1:4]))
    drawn = {name: (kind, w, l, nets) for name, kind, w, l, _, _, _, _, nets in layout_script.ZCD_DEVICES
             if not name.startswith("D")}
    assert drawn == schematic


def test_detector_pair_and_mirror_share_their_centroids():
    table = {row[0]: row for row in layout_script.ZCD_DEVICES}
    for group in (("XM3", "XM4", "DN"), ("XM5", "XM6", "XM8", "DP")):
        centres = {name: sum(table[name][6]) / len(table[name][6]) for name in group}
        assert len(set(centres.values())) == 1, centres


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
