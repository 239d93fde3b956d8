# ---------------------------------------------------------------------------
# test_route.py      wiring of placed stick diagrams
# ---------------------------------------------------------------------------

import shutil

from scstick import route, table

ROOT  = table.ROOT
CASES = ROOT / "tests" / "cases" / "stick"


def test_dice_ddff_1_is_the_routed_placement():
    text = route.routed_text(ROOT / "cells" / "dice_ddff_1.place.stk")
    assert text == (ROOT / "cells" / "dice_ddff_1.stk").read_text()


def case_root(tmp_path):
    (tmp_path / "doc").mkdir()
    shutil.copy(ROOT / "doc" / "spec.rst", tmp_path / "doc" / "spec.rst")
    shutil.copytree(CASES / "cells", tmp_path / "cells")
    return tmp_path


def test_inverter_output_is_joined(tmp_path):
    # Y has its NMOS and PMOS contacts and nothing between them
    text = route.routed_text(CASES / "route_open.stk", root=case_root(tmp_path))
    assert "m1    Y      3:" in text

