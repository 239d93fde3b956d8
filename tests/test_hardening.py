# ---------------------------------------------------------------------------
# test_hardening.py      hardening deck on drawn cases and built cells
# ---------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb
import pytest
from scripts import load

ROOT   = pathlib.Path(__file__).resolve().parent.parent
BENCH  = ROOT / "benches" / "hardening" / "run_hardening.py"
HEIGHT = 3.78


hardening = load("benches/hardening/run_hardening.py", "run_hardening")


# ---------------------------------------------------------------------------
# Drawn cases
# ---------------------------------------------------------------------------

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Via1": (19, 0), "pSD": (14, 0), "NWell": (31, 0), "TEXT": (63, 0), "prBoundary": (189, 4)}


class Case:
    """A row cell with the template's outline, tap strips, NWell and pSD,
    and boxes added in um."""

    def __init__(self, name, width, ptap_gap=None):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.cell = self.layout.create_cell(name)
        self.box("prBoundary", 0, 0, width, HEIGHT)
        if ptap_gap:
            self.box("Activ", 0, -0.15, ptap_gap[0], 0.15)
            self.box("Activ", ptap_gap[1], -0.15, width, 0.15)
        else:
            self.box("Activ", 0, -0.15, width, 0.15)
        self.box("pSD", -0.07, -0.18, width + 0.07, 0.18)
        self.box("Activ", 0, HEIGHT - 0.15, width, HEIGHT + 0.15)
        self.box("NWell", -0.24, 1.75, width + 0.24, HEIGHT + 0.39)
        self.box("pSD", -0.07, 1.75, width + 0.07, 3.60)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def contact(self, x0, y0, x1, y1):
        """A diffusion with a contact and a Metal1 pad at its centre;
        returns the centre."""
        self.box("Activ", x0, y0, x1, y1)
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        return x, y

    def node(self, net, x0, y0, x1, y1):
        x, y = self.contact(x0, y0, x1, y1)
        self.label(net, x, y)
        return x, y

    def label(self, net, x, y):
        index = self.layout.layer(*LAYERS["TEXT"])
        self.cell.shapes(index).insert(db.DText(net, db.DTrans(x, y)))

    def write(self, folder):
        path = pathlib.Path(folder) / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def pairs_case():
    """A:B 1.99 um apart, C:D 2.01 um apart and E:F diagonal. A's second
    diffusion is joined on Metal1 and D's closer one on Metal2."""
    case = Case("pairs", 15.36)
    a_low = case.node("A", 1.00, 0.48, 1.50, 0.98)
    a_high = case.contact(1.00, 2.50, 1.50, 3.30)
    case.box("Metal1", a_low[0] - 0.08, a_low[1], a_high[0] + 0.08, a_high[1])
    case.node("B", 3.49, 0.48, 3.99, 0.98)
    case.node("C", 6.00, 0.48, 6.50, 0.98)
    d_low = case.contact(8.51, 0.48, 9.01, 0.98)
    d_high = case.node("D", 9.50, 2.50, 10.00, 3.30)
    for x, y in (d_low, d_high):
        case.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    case.box("Metal2", d_low[0] - 0.15, d_low[1] - 0.15, d_low[0] + 0.15, d_high[1] + 0.15)
    case.box("Metal2", d_low[0] - 0.15, d_high[1] - 0.15, d_high[0] + 0.15, d_high[1] + 0.15)
    case.node("E", 11.50, 0.48, 12.00, 0.98)
    case.node("F", 13.50, 2.50, 14.00, 3.30)
    return case


DRAWN = {"A_B": 1.99, "C_D": 2.01, "E_F": math.hypot(1.50, 1.52)}


GATES = 9.60     # x of the gate cases in rules_case


def rules_case():
    """A gap in the ptap strip; sensitive diffusions whose far edges lie
    1.49 um (G, I) and 1.51 um (H, J) from their tap strips; and from x =
    9.6 um on, straight gates across and along their diffusions, an L-shaped
    gate and one that stops inside its diffusion."""
    case = Case("rules", 17.28, ptap_gap=(7.00, 7.30))
    case.node("G", 1.00, 0.48, 1.50, 0.15 + 1.49)
    case.node("H", 4.00, 0.48, 4.50, 0.15 + 1.51)
    case.node("I", 1.00, HEIGHT - 0.15 - 1.49, 1.50, 3.30)
    case.node("J", 4.00, HEIGHT - 0.15 - 1.51, 4.50, 3.30)

    x = GATES
    case.box("Activ", x + 1.00, 0.48, x + 2.00, 0.98)
    case.box("GatPoly", x + 1.435, 0.30, x + 1.565, 1.16)
    case.box("Activ", x + 1.00, 2.50, x + 2.00, 3.30)
    case.box("GatPoly", x + 1.435, 2.32, x + 1.565, 3.48)
    case.box("Activ", x + 6.60, 0.40, x + 7.00, 1.40)
    case.box("GatPoly", x + 6.42, 0.83, x + 7.18, 0.96)
    case.box("Activ", x + 3.00, 0.48, x + 4.20, 1.28)
    case.box("GatPoly", x + 3.435, 0.30, x + 3.565, 0.90)
    case.box("GatPoly", x + 3.435, 0.77, x + 4.40, 0.90)
    case.box("Activ", x + 5.00, 0.48, x + 6.00, 0.98)
    case.box("GatPoly", x + 5.435, 0.30, x + 5.565, 0.80)
    return case


BENT  = db.DBox(GATES + 3.00, 0.48, GATES + 4.20, 1.28)
SHORT = db.DBox(GATES + 5.00, 0.48, GATES + 6.00, 0.98)


def strap(case, start, end):
    """Metal1 from one pad along x, then along y to the other."""
    case.box("Metal1", start[0] - 0.08, start[1] - 0.08, end[0] + 0.08, start[1] + 0.08)
    case.box("Metal1", end[0] - 0.08, start[1] - 0.08, end[0] + 0.08, end[1] + 0.08)


def sides_case():
    """K/n to L/p 1.99 um and P/n to Q/p 2.01 um apart across the row; M/n
    to N/p diagonal, with M's PMOS 0.60 um from N's. K's PMOS, which no pair
    selects, has its far edge 1.53 um from the ntap strip."""
    case = Case("sides", 13.44)
    k_low = case.node("K", 1.00, 0.48, 1.50, 0.98)
    strap(case, k_low, case.contact(3.00, 2.10, 3.50, 3.30))
    case.node("L", 1.00, 2.97, 1.50, 3.30)
    case.node("P", 5.00, 0.48, 5.50, 0.98)
    case.node("Q", 5.00, 2.99, 5.50, 3.30)
    m_low = case.node("M", 8.00, 0.48, 8.50, 0.98)
    strap(case, m_low, case.contact(11.20, 2.50, 11.70, 3.30))
    case.node("N", 10.10, 2.50, 10.60, 3.30)
    return case


SIDES  = [("K/n", "L/p"), ("P/n", "Q/p"), ("M", "N"), ("M/n", "N/p")]
K_PMOS = db.DBox(3.00, 2.10, 3.50, 3.30)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def source(folder, name, pairs):
    path = pathlib.Path(folder) / f"{name}.toml"
    rows = ", ".join(f'["{first}", "{second}"]' for first, second in pairs)
    path.write_text(f'cell = "{name}"\n\n[hardening]\npairs = [{rows}]\n')
    return path


def bench(cell, folder, gds=None, pairs=None, environ=None):
    """Runs the bench; returns the exit status, its figures and its standard
    error."""
    command = [sys.executable, str(BENCH), "--cell", cell, "--folder", str(folder)]
    if gds:
        command += ["--gds", str(gds)]
    if pairs is not None:
        command += ["--source", str(source(folder, cell, pairs))]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environ, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def markers(folder, rule):
    """Boxes of a rule's markers in the run's report, in um."""
    report = rdb.ReportDatabase("")
    report.load(str(pathlib.Path(folder) / "hardening.lyrdb"))
    # The report's paths split at dots, so the rule is found by name.
    category = next((category for category in report.each_category() if category.name() == rule), None)
    assert category is not None, f"no category {rule} in the report"
    found = []
    for item in report.each_item_per_category(category.rdb_id()):
        for value in item.each_value():
            shape = value.edge_pair() if value.is_edge_pair() else value.polygon() if value.is_polygon() else value.box()
            found.append(shape.bbox())
    return found


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """One run of each drawn case: exit status, figures, standard error
    and run folder."""
    runs = {}
    for case, pairs in ((pairs_case(), [("A", "B"), ("C", "D"), ("E", "F")]),
                        (rules_case(), [("G", "H"), ("I", "J")])):
        folder = tmp_path_factory.mktemp(case.name)
        status, figures, errors = bench(case.name, folder, case.write(folder), pairs)
        runs[case.name] = (status, figures, errors, folder)
    return runs


@pytest.fixture(scope="module")
def sided(tmp_path_factory):
    """sides_case with all four pairs, and with its two straight pairs in
    either order."""
    runs = {}
    for name, pairs in (("all", SIDES), ("forward", SIDES[:2]), ("reverse", SIDES[1::-1])):
        folder = tmp_path_factory.mktemp(f"sides_{name}")
        case = sides_case()
        runs[name] = bench(case.name, folder, case.write(folder), pairs) + (folder,)
    return runs


def deck(folder, gds, cell, pairs):
    """Runs the deck on its own; returns the exit status, its standard
    output and its standard error."""
    command = [hardening.KLAYOUT, "-b", "-r", str(hardening.DECK),
               "-rd", f"input={gds}", "-rd", f"cell={cell}", "-rd", f"pairs={pairs}"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=300)
    return done.returncode, done.stdout, done.stderr


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    runs = {}
    for cell in ("ddff_1", "ddff_slp_1"):
        folder = tmp_path_factory.mktemp(cell)
        runs[cell] = bench(cell, folder) + (folder,)
    return runs


def ran(run):
    status, figures, errors, folder = run
    assert status == 0, errors
    return figures, folder


# ---------------------------------------------------------------------------
# H.1
# ---------------------------------------------------------------------------

def test_pair_closer_than_two_um_is_one_marker(drawn):
    figures, folder = ran(drawn["pairs"])
    assert figures["h1_markers"] == 1
    assert figures["spacing_A_B_um"] < 2.0
    [marker] = markers(folder, "H.1")
    assert marker.left >= 1.5 - 1e-6 and marker.right <= 3.49 + 1e-6


def test_pair_past_two_um_is_clean(drawn):
    figures, folder = ran(drawn["pairs"])
    assert figures["spacing_C_D_um"] > 2.0
    assert figures["spacing_E_F_um"] > 2.0
    assert all(marker.left < 6.0 for marker in markers(folder, "H.1"))


@pytest.mark.parametrize("pair", sorted(DRAWN))
def test_pair_spacing_matches_drawing(drawn, pair):
    """E_F is corner to corner; C_D reaches D's NMOS only through Metal2."""
    figures, _ = ran(drawn["pairs"])
    assert figures[f"spacing_{pair}_um"] == pytest.approx(DRAWN[pair], abs=0.005)
    assert figures["pair_spacing_um"] == pytest.approx(min(DRAWN.values()), abs=0.005)


def test_pair_figures(drawn):
    figures, _ = ran(drawn["pairs"])
    assert (figures["pairs"], figures["sensitive_nets"]) == (3, 6)
    assert figures["markers"] == 1
    assert figures["core_seconds"] > 0


# ---------------------------------------------------------------------------
# H.1 on NMOS and PMOS sides
# ---------------------------------------------------------------------------

def test_typed_pair_closer_than_two_um_is_one_marker(sided):
    figures, folder = ran(sided["all"])
    assert figures["spacing_K_n_L_p_um"] == pytest.approx(1.99, abs=1e-4)
    found = [box for box in markers(folder, "H.1") if box.right <= 2.0]
    assert len(found) == 1
    assert found[0].bottom >= 0.98 - 1e-6 and found[0].top <= 2.97 + 1e-6


def test_typed_pair_past_two_um_is_clean(sided):
    figures, folder = ran(sided["all"])
    assert figures["spacing_P_n_Q_p_um"] == pytest.approx(2.01, abs=1e-4)
    assert not [box for box in markers(folder, "H.1") if 4.0 < box.left < 7.0]


def test_type_selects_the_measured_diffusions(sided):
    """As whole nets, M and N are 0.60 um apart through M's PMOS. M/n to N/p
    runs corner (8.50, 0.98) to corner (10.10, 2.50)."""
    figures, folder = ran(sided["all"])
    assert figures["spacing_M_N_um"] == pytest.approx(0.60, abs=1e-4)
    assert figures["spacing_M_n_N_p_um"] == pytest.approx(math.hypot(10.10 - 8.50, 2.50 - 0.98), abs=1e-4)
    [marker] = [box for box in markers(folder, "H.1") if box.left >= 7.0]
    corners = (marker.left, marker.bottom, marker.right, marker.top)
    assert [round(value, 3) for value in corners] == [10.6, 2.5, 11.2, 3.3]


def test_typed_pair_figures(sided):
    """Six nets in four pairs; M and N each count once."""
    figures, _ = ran(sided["all"])
    assert (figures["pairs"], figures["sensitive_nets"]) == (4, 6)
    assert (figures["h1_markers"], figures["h3_markers"], figures["markers"]) == (2, 1, 3)
    assert figures["pair_spacing_um"] == pytest.approx(0.60, abs=1e-4)


def test_reach_takes_the_whole_net(sided):
    """K is listed as K/n only, yet its PMOS is held to the ntap strip."""
    figures, folder = ran(sided["all"])
    [marker] = markers(folder, "H.3")
    assert inside(K_PMOS.enlarged(1e-6, 1e-6), marker)
    assert (round(marker.bottom, 3), round(marker.top, 3)) == (2.1, 2.13)


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_least_spacing_in_either_order(sided, order):
    figures, _ = ran(sided[order])
    assert figures["spacing_K_n_L_p_um"] < figures["spacing_P_n_Q_p_um"]
    assert figures["pair_spacing_um"] == figures["spacing_K_n_L_p_um"]
    assert figures["pair_spacing_um"] == pytest.approx(1.99, abs=1e-4)


@pytest.mark.parametrize("pair, reason", [
    (("K/n", "L/n"), "L/n selects nothing: net L of sides has no NMOS"),
    (("P/p", "Q"), "P/p selects nothing: net P of sides has no PMOS"),
])
def test_empty_type_fails(tmp_path, pair, reason):
    gds = sides_case().write(tmp_path)
    status, figures, errors = bench("sides", tmp_path, gds, [pair])
    assert status != 0 and not figures
    assert reason in errors


@pytest.mark.parametrize("pairs, reason", [
    ([("K/x", "L/p")], "'K/x' is not NET, NET/n or NET/p"),
    ([("K/n", "L/p"), ("L/p", "K/n")], "is listed twice"),
])
def test_bad_pair_fails_before_the_deck(tmp_path, pairs, reason):
    gds = sides_case().write(tmp_path)
    status, figures, errors = bench("sides", tmp_path, gds, pairs)
    assert status != 0 and not figures
    assert reason in errors
    assert not (tmp_path / "klayout.log").exists()


@pytest.mark.parametrize("pairs, reason", [
    ("K/x:L/p", '"K/x" in pair K/x:L/p is not NET, NET/n or NET/p'),
    ("K/n/p:L", "is not NET, NET/n or NET/p"),
    ("/n:L", "is not NET, NET/n or NET/p"),
    ("K/n:K/p", "names K on both sides"),
    ("K/n:L/p,L/p:K/n", "listed twice"),
    ("K_n:L,K/n:L", "two pairs give the figure name spacing_K_n_L_um"),
    ("K/n:L/n", "L/n selects nothing"),
])
def test_deck_on_its_own_rejects(tmp_path, pairs, reason):
    gds = sides_case().write(tmp_path)
    status, output, errors = deck(tmp_path, gds, "sides", pairs)
    assert status != 0 and output == ""
    assert reason in errors


# ---------------------------------------------------------------------------
# H.2 and H.3
# ---------------------------------------------------------------------------

def test_broken_tap_strip(drawn):
    figures, folder = ran(drawn["rules"])
    assert figures["h2_markers"] == 1
    [gap] = markers(folder, "H.2")
    assert (round(gap.left, 3), round(gap.right, 3)) == (7.0, 7.3)
    assert gap.top <= 0.15 + 1e-6


def test_diffusion_reach_to_its_tap(drawn):
    """H and J (1.51 um) each give a marker; G and I (1.49 um) none."""
    figures, folder = ran(drawn["rules"])
    assert figures["h3_markers"] == 2
    found = sorted((round(box.left, 3), round(box.bottom, 3), round(box.top, 3)) for box in markers(folder, "H.3"))
    assert found == [(4.0, 1.65, 1.66), (4.0, 2.12, 2.13)]
    assert figures["h1_markers"] == 0


# ---------------------------------------------------------------------------
# H.4
# ---------------------------------------------------------------------------

def inside(outer, box):
    return outer.contains(box.p1) and outer.contains(box.p2)


def test_bent_and_short_gates(drawn):
    figures, folder = ran(drawn["rules"])
    assert figures["h4_markers"] == 2
    found = markers(folder, "H.4")
    assert sum(inside(BENT, box) for box in found) == 1
    assert sum(inside(SHORT, box) for box in found) == 1


def test_straight_gates_are_clean(drawn):
    _, folder = ran(drawn["rules"])
    assert all(inside(BENT, box) or inside(SHORT, box) for box in markers(folder, "H.4"))


def test_rule_counts_add_up(drawn):
    figures, _ = ran(drawn["rules"])
    assert figures["markers"] == 5
    assert (figures["pairs"], figures["sensitive_nets"]) == (2, 4)


# ---------------------------------------------------------------------------
# Built cells
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["ddff_1", "ddff_slp_1"])
def test_built_cell_is_clean(built, cell):
    assert (ROOT / "build" / "gds" / f"{cell}.gds").is_file(), "make views first"
    figures, _ = ran(built[cell])
    assert {name: figures[name] for name in hardening.COUNTS} == {
        "h1_markers": 0, "h2_markers": 0, "h3_markers": 0, "h4_markers": 0, "markers": 0,
        "pairs": 0, "sensitive_nets": 0}
    assert "pair_spacing_um" not in figures


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    status, figures, errors = bench("pairs", tmp_path, tmp_path / "none.gds", [("A", "B")])
    assert status != 0 and not figures
    assert "no such GDS" in errors


def test_unknown_pair_net_fails(tmp_path):
    gds = pairs_case().write(tmp_path)
    status, figures, errors = bench("pairs", tmp_path, gds, [("A", "NOSUCH")])
    assert status != 0 and not figures
    assert "NOSUCH" in errors


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A B\n.ends\n")
    environ = {"PATH": "/usr/bin:/bin", "SIGNOFF_NETLIST": str(netlist)}
    status, figures, errors = bench("ddff_1", tmp_path, environ=environ)
    assert status != 0 and not figures
    assert "no subcircuit ddff_1" in errors


def test_source_without_hardening_table_fails(tmp_path):
    path = tmp_path / "bare.toml"
    path.write_text('cell = "bare"\n')
    with pytest.raises(hardening.HardeningError, match="no \\[hardening\\]"):
        hardening.pairs_of(path)


def test_pair_sides_of_the_dice_cell():
    assert hardening.pairs_of(ROOT / "cells" / "dice_ddff_1.toml") == [
        ("N0", "N2"), ("N1", "N3"), ("N0/n", "N3/p"), ("N1/n", "N0/p"), ("N2/n", "N1/p"), ("N3/n", "N2/p")]


@pytest.mark.parametrize("pairs, reason", [
    ([("N0/x", "N2")], "'N0/x' is not NET, NET/n or NET/p"),
    ([("N0/N", "N2")], "'N0/N' is not NET"),
    ([("N0/", "N2")], "'N0/' is not NET"),
    ([("N0/n/p", "N2")], "'N0/n/p' is not NET"),
    ([("/n", "N2")], "net '' of '/n' is empty"),
    ([("N0", "")], "net '' of '' is empty"),
    ([("N 0", "N2")], "holds a space"),
    ([("N0/n", "N0/n")], "names net N0 on both sides"),
    ([("N0/n", "N0/p")], "names net N0 on both sides"),
    ([("N0/n", "N3/p"), ("N0/n", "N3/p")], "listed twice"),
    ([("N0/n", "N3/p"), ("N3/p", "N0/n")], "listed twice"),
    ([("N0_n", "N3"), ("N0/n", "N3")], "figure name spacing_N0_n_N3_um"),
])
def test_bad_pair_sides_fail(tmp_path, pairs, reason):
    with pytest.raises(hardening.HardeningError, match=re.escape(reason)):
        hardening.pairs_of(source(tmp_path, "dice", pairs))


def test_whole_and_typed_pairs_of_two_nets_are_distinct(tmp_path):
    pairs = [("N0", "N3"), ("N0/n", "N3/p"), ("N3/n", "N0/p")]
    assert hardening.pairs_of(source(tmp_path, "dice", pairs)) == pairs


DECK_OUT = "h1_markers = 0\nh2_markers = 0\nh3_markers = 0\nh4_markers = 0\nmarkers = 0\npairs = 0\nsensitive_nets = 0\n"


@pytest.mark.parametrize("text, reason", [
    (DECK_OUT + "Warning: something\n", "unparsed line"),
    (DECK_OUT.replace("h3_markers = 0\n", ""), "missing h3_markers"),
    (DECK_OUT.replace("markers = 0\npairs", "markers = 1\npairs"), "not the sum"),
    (DECK_OUT.replace("h4_markers = 0", "h4_markers = nan"), "h4_markers = nan"),
    (DECK_OUT + "pair_spacing_um = 2.5\n", "extra pair_spacing_um"),
])
def test_unparsed_deck_output_fails(text, reason):
    with pytest.raises(hardening.HardeningError, match=reason):
        hardening.parse(text, [])


def test_deck_output_parses():
    assert hardening.parse(DECK_OUT, [])["markers"] == 0


TYPED = [("N0/n", "N3/p"), ("N1/n", "N0/p")]


def typed_out(first, second, least):
    return (DECK_OUT.replace("pairs = 0", "pairs = 2").replace("sensitive_nets = 0", "sensitive_nets = 3")
            + f"pair_spacing_um = {least}\nspacing_N0_n_N3_p_um = {first}\nspacing_N1_n_N0_p_um = {second}\n")


@pytest.mark.parametrize("first, second", [(1.5, 2.5), (2.5, 1.5)])
def test_least_pair_spacing_parses_in_either_order(first, second):
    assert hardening.parse(typed_out(first, second, 1.5), TYPED)["pair_spacing_um"] == 1.5


@pytest.mark.parametrize("first, second", [(1.5, 2.5), (2.5, 1.5)])
def test_pair_spacing_other_than_the_least_fails(first, second):
    with pytest.raises(hardening.HardeningError, match="not its least pair spacing"):
        hardening.parse(typed_out(first, second, 2.5), TYPED)


def test_sensitive_nets_counted_once_each():
    text = typed_out(1.5, 2.5, 1.5).replace("sensitive_nets = 3", "sensitive_nets = 4")
    with pytest.raises(hardening.HardeningError, match="counted 4 sensitive nets, not 3"):
        hardening.parse(text, TYPED)
