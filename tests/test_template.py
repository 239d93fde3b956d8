# ---------------------------------------------------------------------------
# test_template.py      built GDS against the numbers of doc/spec.rst
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from scstick import layout, spec, stick, table

ROOT = table.ROOT


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    diagram = stick.read(ROOT / "cells" / "ddff_1.stk")
    drawing = layout.draw(diagram)
    path = tmp_path_factory.mktemp("gds") / "ddff_1.gds"
    layout.write_gds(drawing, path)
    gds = db.Layout()
    gds.read(str(path))
    return diagram, gds, gds.top_cell()


def region(gds, cell, name):
    index = gds.find_layer(*layout.LAYERS[name])
    assert index is not None, f"no {name} in the GDS"
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(value):
    return round(value / 1000, 3)


def test_outline(built):
    diagram, gds, cell = built
    t = spec.template(ROOT)
    box = region(gds, cell, "prBoundary").bbox()
    assert (um(box.left), um(box.bottom)) == (0, 0)
    assert um(box.height()) == t["cell_height"]
    assert um(box.width()) == pytest.approx(diagram.sites * t["site_width"])


def test_rails_and_taps(built):
    diagram, gds, cell = built
    t = spec.template(ROOT)
    width = diagram.sites * t["site_width"] * 1000
    # column 0 holds no diffusion and no drop, so a probe there sees only the strips
    for y in (0, t["cell_height"]):
        probe = db.Region(db.Box(0, round(y * 1000) - 400, 20, round(y * 1000) + 400))
        rail = (region(gds, cell, "Metal1") & probe).bbox()
        tap = (region(gds, cell, "Activ") & probe).bbox()
        assert um(rail.height()) == t["rail_width"]
        assert um(tap.height()) == t["tap_width"]
        full = region(gds, cell, "Metal1").interacting(probe).bbox()
        assert um(full.width()) == pytest.approx(width / 1000)


def test_well_and_implant(built):
    diagram, gds, cell = built
    t = spec.template(ROOT)
    width = diagram.sites * t["site_width"]
    well = region(gds, cell, "NWell").bbox()
    assert um(well.bottom) == t["nwell_bottom"]
    assert um(well.top) == pytest.approx(t["cell_height"] + t["nwell_over_top"])
    assert um(well.left) == -t["nwell_overhang"]
    assert um(well.right) == pytest.approx(width + t["nwell_overhang"])

    implant = [polygon.bbox() for polygon in region(gds, cell, "pSD").each()]
    upper = max(implant, key=lambda box: box.top)
    lower = min(implant, key=lambda box: box.bottom)
    assert (um(upper.bottom), um(upper.top)) == (t["psd_bottom"], t["psd_top"])
    assert um(lower.height()) == t["tap_psd_width"]
    assert um(upper.left) == -t["psd_overhang"]


def test_diffusion_rows(built):
    diagram, gds, cell = built
    t = spec.template(ROOT)
    boxes = [polygon.bbox() for polygon in region(gds, cell, "Activ").each()]
    inner = [box for box in boxes if 0.2 < um(box.bottom) < t["cell_height"] - 0.2]
    nmos = [box for box in inner if um(box.top) < t["nwell_bottom"]]
    pmos = [box for box in inner if um(box.bottom) > t["nwell_bottom"]]
    assert nmos and pmos
    assert {um(box.bottom) for box in nmos} == {t["nmos_bottom"]}
    assert {um(box.top) for box in pmos} == {t["pmos_top"]}
    assert max(um(box.top) for box in nmos) <= t["nmos_top_max"]
    assert min(um(box.bottom) for box in pmos) >= t["pmos_bottom_min"]


def test_gates_on_columns(built):
    diagram, gds, cell = built
    t = spec.template(ROOT)
    gates = region(gds, cell, "GatPoly") & region(gds, cell, "Activ")
    assert gates.count() == len(diagram.cell.devices)
    for gate in gates.each():
        centre = gate.bbox().center().x / 1000
        column = (centre - t["column_offset"]) / t["site_width"]
        assert column == pytest.approx(round(column), abs=1e-6)


def test_labels(built):
    diagram, gds, cell = built
    texts = {}
    for name in ("Metal1.text", "TEXT"):
        index = gds.find_layer(*layout.LAYERS[name])
        texts[name] = {shape.text_string for shape in cell.shapes(index).each() if shape.is_text()}
    assert texts["Metal1.text"] == set(diagram.cell.ports)
    assert {"X1", "X1B", "X2", "QB", "CLKI", "CLKB", "CLKD"} <= texts["TEXT"]
    assert not texts["TEXT"] & set(diagram.cell.ports)
