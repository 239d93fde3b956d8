# ---------------------------------------------------------------------------
# hdl21gen.py      CDL netlist of a cell through hdl21
# ---------------------------------------------------------------------------

# Runs only in .venv-hdl21 (hdl21 7.0.0, ihp-hdl21 7.0.0), as
#   .venv-hdl21/bin/python -m scstick.hdl21gen CELL
# from the repository root, and prints the CDL on stdout.

import io
import re
import sys
from decimal import Decimal

import hdl21 as h
import ihp_hdl21

from scstick import table
from scstick.netlist import Line, cdl_text

MOS_TYPES = {"n": h.MosType.NMOS, "p": h.MosType.PMOS}
SI        = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0,
             "k": 3, "meg": 6, "g": 9, "t": 12}
NUMBER    = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$", re.I)


class SpiceError(Exception):
    pass


# ---------------------------------------------------------------------------
# Module from the table
# ---------------------------------------------------------------------------

def microns(value):
    return h.Prefixed.new(Decimal(repr(value)), h.prefix.MICRO)


def build(cell):
    module = h.Module(name=cell.name)
    for port in cell.ports:
        module.add(h.Port(name=port))
    for net in sorted(cell.nets() - set(cell.ports)):
        module.add(h.Signal(name=net))

    # Family CORE and Vth STD select sg13_lv_nmos and sg13_lv_pmos in ihp-hdl21.
    # Its MosFamily default NONE matches no device.
    for device in cell.devices:
        mos = h.Mos(tp=MOS_TYPES[device.type], family=h.MosFamily.CORE,
                    vth=h.MosVth.STD, w=microns(device.w), l=microns(device.l))
        nets = {key: module.get(getattr(device, key)) for key in ("d", "g", "s")}
        module.add(mos(b=module.get(device.bulk), **nets), name=device.name)
    return module


def spice(module):
    ihp_hdl21.compile(module)
    stream = io.StringIO()
    h.netlist(module, stream, fmt="spice")
    return stream.getvalue()


# ---------------------------------------------------------------------------
# Parse of hdl21 SPICE
# ---------------------------------------------------------------------------

def value(text):
    match = NUMBER.match(text.strip("'\""))
    if not match:
        raise SpiceError(f"value {text!r} is not a number")
    number, suffix = match.groups()
    return Decimal(number).scaleb(SI[(suffix or "").lower()])


def integer(text):
    number = value(text)
    if number != number.to_integral_value():
        raise SpiceError(f"value {text!r} is not a whole number")
    return int(number)


def statements(text):
    joined = []
    for raw in text.splitlines():
        raw = raw.strip()
        if not raw or raw.startswith("*"):
            continue
        if raw.startswith("+"):
            if not joined:
                raise SpiceError("continuation line before any statement")
            joined[-1] += " " + raw[1:].strip()
        else:
            joined.append(raw)
    return [line.split() for line in joined]


# hdl21 writes each device as a subcircuit call "xNAME d g s b MODEL w= l= ng= m="
# with values in quotes and SI suffixes, and gives no pin directions. The
# re-print below drops the "x" that the netlister puts before every instance
# name, writes m, w, l and ng in the kit's order with w and l in nm, and takes
# the pin directions from the port names (netlist.direction). Ports, nets,
# models and sizes are all read from the hdl21 text.
def parse(text):
    subckt, ports, lines = None, None, []
    for fields in statements(text):
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if subckt is not None:
                raise SpiceError("more than one .SUBCKT")
            subckt, ports = fields[1], tuple(fields[2:])
        elif keyword == ".ends":
            if subckt is None:
                raise SpiceError(".ENDS before .SUBCKT")
        elif keyword.startswith("x"):
            if subckt is None:
                raise SpiceError(f"instance {fields[0]} outside .SUBCKT")
            lines.append(device(fields))
        else:
            raise SpiceError(f"unexpected statement {' '.join(fields)!r}")

    if subckt is None:
        raise SpiceError("no .SUBCKT")
    return subckt, ports, lines


def device(fields):
    nodes, params = [], {}
    for field in fields[1:]:
        if "=" in field:
            key, _, text = field.partition("=")
            params[key.lower()] = text
        else:
            nodes.append(field)

    if len(nodes) != 5:
        raise SpiceError(f"instance {fields[0]} has {len(nodes) - 1} nodes, not 4")
    missing = {"w", "l", "ng", "m"} - set(params)
    if missing:
        raise SpiceError(f"instance {fields[0]} lacks {', '.join(sorted(missing))}")

    d, g, s, b, model = nodes
    return Line(fields[0][1:], d, g, s, b, model,
                integer(params["m"]),
                value(params["w"]).scaleb(9),
                value(params["l"]).scaleb(9),
                integer(params["ng"]))


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv):
    if len(argv) != 1:
        print("usage: python -m scstick.hdl21gen CELL", file=sys.stderr)
        return 2

    cell_name = argv[0]
    try:
        cell = table.load(table.table_path(cell_name))
        subckt, ports, lines = parse(spice(build(cell)))
    except (table.TableError, SpiceError) as error:
        print(f"scstick.hdl21gen: {error}", file=sys.stderr)
        return 1

    sys.stdout.write(cdl_text(cell_name, subckt, ports, lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
