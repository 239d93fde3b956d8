# ---------------------------------------------------------------------------
# test_netlist.py      CDL writers and their failures
# ---------------------------------------------------------------------------

import pathlib
import shutil

import pytest

from scstick import netlist, table

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
PYTHON = ROOT / netlist.VENV / "bin" / "python"
CELLS  = sorted(path.stem for path in (CASES / "hdl21").glob("*.cdl"))


def expected(cell):
    return (CASES / "hdl21" / f"{cell}.cdl").read_text()


def make_root(tmp_path, writer, tables=("cells/ddff_1.toml",)):
    (tmp_path / "cells").mkdir()
    for name in tables:
        shutil.copy(ROOT / name, tmp_path / "cells")
    (tmp_path / netlist.CHOICE_FILE).write_text(writer)
    return tmp_path


def fails(root, cell, words, capsys):
    assert netlist.main([cell], root=root) == 1
    message = capsys.readouterr().err
    assert message.startswith("scstick net: ")
    assert words in message
    assert not (root / "build" / "cdl" / f"{cell}.cdl").exists()


# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------

def test_every_cell_has_case():
    tables = sorted(path.stem for path in (ROOT / "cells").glob("*.toml"))
    assert tables and CELLS == tables


@pytest.mark.parametrize("cell", CELLS)
def test_plain_writer(cell):
    assert netlist.plain_cdl(cell, table.load(table.table_path(cell))) == expected(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_hdl21_writer(cell):
    if not PYTHON.exists():
        pytest.xfail(f"{PYTHON} is missing, so the hdl21 writer cannot run")
    assert netlist.hdl21_cdl(cell) == expected(cell)


def test_net_writes_file(tmp_path):
    root = make_root(tmp_path, "plain\nreason: test\n")
    assert netlist.main(["ddff_1"], root=root) == 0
    assert (root / "build" / "cdl" / "ddff_1.cdl").read_text() == expected("ddff_1")
    assert [path.name for path in (root / "build" / "cdl").iterdir()] == ["ddff_1.cdl"]


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_missing_table(tmp_path, capsys):
    fails(make_root(tmp_path, "plain\n"), "nosuch", "no such size table", capsys)


@pytest.mark.parametrize("name, words", [("no_width", "lacks w"),
                                         ("bad_type", "has type 'nmos'")])
def test_garbled_table(tmp_path, capsys, name, words):
    root = make_root(tmp_path, "plain\n", [f"tests/cases/tables/{name}.toml"])
    fails(root, name, words, capsys)


@pytest.mark.parametrize("text, words", [("hdl22\n", "unknown writer 'hdl22'"),
                                         ("",        "unknown writer ''")])
def test_garbled_choice(tmp_path, capsys, text, words):
    fails(make_root(tmp_path, text), "ddff_1", words, capsys)


def test_missing_choice(tmp_path, capsys):
    root = make_root(tmp_path, "")
    (root / netlist.CHOICE_FILE).unlink()
    fails(root, "ddff_1", "netlist_writer.txt is missing", capsys)


def test_missing_venv(tmp_path, capsys):
    fails(make_root(tmp_path, "hdl21\n"), "ddff_1", ".venv-hdl21/bin/python is missing", capsys)


def test_hdl21_failure(tmp_path, capsys):
    root = make_root(tmp_path, "hdl21\n")
    python = root / netlist.VENV / "bin" / "python"
    python.parent.mkdir(parents=True)
    python.write_text("#!/bin/sh\necho 'scstick.hdl21gen: broken' >&2\nexit 1\n")
    python.chmod(0o755)
    fails(root, "ddff_1", "hdl21 writer failed on ddff_1: scstick.hdl21gen: broken", capsys)
