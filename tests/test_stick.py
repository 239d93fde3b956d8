# ---------------------------------------------------------------------------
# test_stick.py      stick reader and writer on good and garbled files
# ---------------------------------------------------------------------------

import pathlib
import re
import shutil
import types

import pytest

from scstick import layout, spec, stick, table

ROOT  = table.ROOT
CASES = ROOT / "tests" / "cases" / "stick"


def case_root(tmp_path, widths=None):
    """A project root holding the real template and the test cells."""
    (tmp_path / "doc").mkdir(parents=True)
    shutil.copy(ROOT / "doc" / "spec.rst", tmp_path / "doc" / "spec.rst")
    shutil.copytree(CASES / "cells", tmp_path / "cells")
    for (cell, device), width in (widths or {}).items():
        path = tmp_path / "cells" / f"{cell}.toml"
        text = path.read_text()
        block = re.search(rf"\[device\.{device}\][^\[]*", text).group(0)
        path.write_text(text.replace(block, re.sub(r"\nw = [0-9.]+", f"\nw = {width}", block)))
    return tmp_path


def read_and_draw(name, root):
    diagram = stick.read(CASES / f"{name}.stk", root=root)
    return diagram, layout.draw(diagram)


# ---------------------------------------------------------------------------
# Good files
# ---------------------------------------------------------------------------

def test_good_inverter(tmp_path):
    diagram, drawing = read_and_draw("good", case_root(tmp_path))
    assert diagram.sites == 5
    assert [site.kind for site in diagram.rows["nmos"]] == [".", "c", "g", "c", "."]
    assert {label for label, _, _ in drawing.labels} == {"Y", "A", "VDD", "VSS"}


def test_ddff_1_reads():
    diagram = stick.read(ROOT / "cells" / "ddff_1.stk")
    assert len(diagram.cell.devices) == 29
    assert diagram.junctions[("nmos", 16)] == "S1"


# ---------------------------------------------------------------------------
# Garbled files fail with file, line and column
# ---------------------------------------------------------------------------

GARBLED = [
    ("bad_token",    r"bad_token\.stk:8:19: unknown token 'g-MN0'"),
    ("short_row",    r"short_row\.stk:7:\d+: pmos row has 4 columns, sites says 5"),
    ("long_row",     r"long_row\.stk:8:\d+: nmos row has 6 columns, sites says 5"),
    ("stick_net",    r"stick_net\.stk:13:7: net Z is in the stick diagram only"),
    ("table_device", r"table_device\.stk:5:7: device MP0 of the size table is not drawn"),
    ("bad_keyword",  r"bad_keyword\.stk:10:1: unknown keyword 'gate'"),
    ("bad_point",    r"bad_point\.stk:11:14: track 9 is past the last track 8"),
    ("wrong_side",   r"wrong_side\.stk:8:\d+: gate of MN0 has no diffusion on both sides"),
    ("bad_row",      r"bad_row\.stk:13:10: Metal2 row 8 is past the last row 7"),
    ("m1_row",       r"m1_row\.stk:13:15: Metal1 runs along a Metal2 row only across it"),
    ("gc_row",       r"gc_row\.stk:10:10: a Metal2 row point '2:r2' stands only in m1 and m2"),
]


@pytest.mark.parametrize("name, message", GARBLED)
def test_garbled(tmp_path, name, message):
    with pytest.raises(stick.StickError, match=message):
        stick.read(CASES / f"{name}.stk", root=case_root(tmp_path))


def test_missing_file(tmp_path):
    with pytest.raises(stick.StickError, match="no such stick diagram"):
        stick.read(CASES / "absent.stk", root=case_root(tmp_path))


def test_short_on_metal1(tmp_path):
    with pytest.raises(layout.LayoutError, match=r"short_y\.stk:\d+:\d+: Metal1 of A and Y touch"):
        read_and_draw("short_y", case_root(tmp_path))


# ---------------------------------------------------------------------------
# Limits, just inside and just past
# ---------------------------------------------------------------------------

def test_nmos_width_limit(tmp_path):
    template = spec.template(ROOT)
    widest = round(template["nmos_top_max"] - template["nmos_bottom"], 2)
    root = case_root(tmp_path / "fits", {("tinv", "MN0"): widest})
    stick.read(CASES / "good.stk", root=root)

    root = case_root(tmp_path / "past", {("tinv", "MN0"): round(widest + 0.01, 2)})
    with pytest.raises(stick.StickError, match=r"good\.stk:8:\d+: device MN0 w = [0-9.]+ um does not fit the nmos row"):
        stick.read(CASES / "good.stk", root=root)


def test_pmos_width_limit(tmp_path):
    template = spec.template(ROOT)
    widest = round(template["pmos_top"] - template["pmos_bottom_min"], 2)
    stick.read(CASES / "good.stk", root=case_root(tmp_path / "fits", {("tinv", "MP0"): widest}))
    with pytest.raises(stick.StickError, match=r"good\.stk:7:\d+: device MP0 w = [0-9.]+ um does not fit the pmos row"):
        stick.read(CASES / "good.stk", root=case_root(tmp_path / "past", {("tinv", "MP0"): round(widest + 0.01, 2)}))


def test_gate_contact_clearance(tmp_path):
    # gc on track 3 keeps Cnt.e up to an NMOS top of track_y - 0.08 - 0.14
    template = spec.template(ROOT)
    widest = round(layout.track_y(template, 3) - template["cont_size"] / 2
                   - template["cont_poly_activ"] - template["nmos_bottom"], 2)
    read_and_draw("good", case_root(tmp_path / "fits", {("tinv", "MN0"): widest}))
    with pytest.raises(layout.LayoutError, match=r"gate contact at 2:3 is closer than Cnt\.e to a diffusion"):
        read_and_draw("good", case_root(tmp_path / "past", {("tinv", "MN0"): round(widest + 0.01, 2)}))


def test_pin_grid_points(tmp_path):
    root = case_root(tmp_path)
    read_and_draw("good", root)
    with pytest.raises(layout.LayoutError, match="pin A covers 1 routing grid crossings that a Via1 can reach, fewer than 2"):
        read_and_draw("one_point", root)


def test_pin_under_metal2(tmp_path):
    # Metal2 on track 4 leaves both via sites of A (0.84 and 1.26 um); on track 3
    # it comes within M2.b of the upper one
    root = case_root(tmp_path)
    read_and_draw("m2_clear", root)
    with pytest.raises(layout.LayoutError, match="pin A covers 1 routing grid crossings that a Via1 can reach"):
        read_and_draw("m2_near", root)


def test_gate_contact_beside_wider_gate(tmp_path):
    # MNB's diffusion steps into column 2 below the A gate contact pad (1.39 um),
    # which Gat.d keeps at least 0.07 um away
    read_and_draw("tser", case_root(tmp_path / "fits", {("tser", "MNB"): 0.84}))
    with pytest.raises(layout.LayoutError, match=r"tser\.stk:10:7: gate contact at 2:3 is closer than Gat\.d"):
        read_and_draw("tser", case_root(tmp_path / "past", {("tser", "MNB"): 0.85}))


def test_poly_over_diffusion_outside_a_gate(tmp_path, monkeypatch):
    # without the contact check, the pad of the A gate contact lands on MNB's diffusion
    monkeypatch.setattr(layout, "_check_gate_contacts", lambda stick, drawing: None)
    with pytest.raises(layout.LayoutError, match=r"GatPoly crosses Activ near x = 1\.34\d, y = 1\.39\d"):
        read_and_draw("tser", case_root(tmp_path, {("tser", "MNB"): 0.92}))


def test_contact_in_a_narrow_diffusion(tmp_path):
    # a contact column beside gates under Cnt.a plus twice Cnt.c (0.30 um) is
    # widened to 0.30 um and steps down to the gate, Gat.d short of its poly
    import klayout.db as db
    template = spec.template(ROOT)
    least = round(template["cont_size"] + 2 * template["cont_activ_encl"], 2)
    for width in (0.15, round(least - 0.01, 2), least):
        _, drawing = read_and_draw("good", case_root(tmp_path / str(width), {("tinv", "MN0"): width}))
        activ = layout._region(drawing.shapes["Activ"])
        poly  = layout._region(drawing.shapes["GatPoly"])
        nmos  = [box for box in drawing.shapes["Cont"] if box[3] < template["nmos_top_max"]]
        assert nmos
        for box in nmos:
            enclosed = layout._region([box]).sized(round(template["cont_activ_encl"] * 1000))
            assert (enclosed - activ).is_empty()
        gate = [box for box in layout._boxes(activ & poly) if box[3] < template["nwell_bottom"]]
        assert [round(box[3] - box[1], 3) for box in gate] == [width]
        gate_x = [(box[0], box[2]) for box in gate]
        wide = [box for box in layout._boxes(activ) if 0.4 < box[1] and box[3] - box[1] > width + 1e-6
                and box[3] < template["nmos_top_max"]]
        if width >= least:
            assert not wide
            continue
        for left, right in gate_x:
            gap = min(min(abs(box[2] - left), abs(box[0] - right)) for box in wide)
            assert abs(gap - template["gate_activ_space"]) < 1e-6



def test_metal2_rows(tmp_path):
    # row 6 (2.98 um) leaves the Via1's Metal1 pad 0.475 um under the VDD rail
    # (3.56 um); row 7 (3.39 um) brings it to 0.065 um, under M1.b
    root = case_root(tmp_path)
    template = spec.template(ROOT)
    _, drawing = read_and_draw("m2_row6", root)
    row_y = round(template["m2_first"] + 6 * template["m2_pitch"], 3)
    assert row_y == 2.98
    vias = drawing.shapes["Via1"]
    assert len(vias) == 2 and all(round((box[1] + box[3]) / 2, 3) == row_y for box in vias)
    with pytest.raises(layout.LayoutError, match=r"m2_row7\.stk:\d+:\d+: Metal1 of (VDD and Y|Y and VDD)"):
        read_and_draw("m2_row7", root)


def test_internal_name_clear_of_other_metal2(tmp_path):
    # the first Metal1 piece of X lies under the Metal2 of Y at its centre, so
    # the name goes to the centre of the second piece, then to an open point
    # along a piece; with all of X covered the writer stops
    template = spec.template(ROOT)
    diagram = types.SimpleNamespace(path="case.stk", cell=types.SimpleNamespace(ports=["Y", "VDD", "VSS"]))
    drawing = layout.Drawing("case", 2.4, template)
    drawing.m1("X", 0.16, 0.5, 0.32, 1.0)
    drawing.m1("X", 1.12, 0.5, 1.28, 1.0)
    drawing.m2("Y", 0.0, 0.65, 0.8, 0.85)
    layout._draw_notes(diagram, drawing)
    assert [(net, round(x, 3), round(y, 3)) for net, x, y in drawing.notes] == [("X", 1.2, 0.75)]

    drawing.m2("Y", 0.8, 0.65, 1.6, 0.85)
    drawing.notes.clear()
    layout._draw_notes(diagram, drawing)
    assert [(net, round(x, 3), round(y, 3)) for net, x, y in drawing.notes] == [("X", 0.24, 0.5)]

    drawing.m2("Y", 0.0, 0.4, 1.6, 1.1)
    drawing.notes.clear()
    with pytest.raises(layout.LayoutError, match="another net's Metal2 covers all the Metal1 of X"):
        layout._draw_notes(diagram, drawing)
