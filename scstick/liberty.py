# ---------------------------------------------------------------------------
# liberty.py      Liberty cells and libraries from characterisation results
# ---------------------------------------------------------------------------

import pathlib
import re
import statistics

# corner name: operating condition name in the kit's style
PROCESS_NUMBER = {"tt": 1, "ss": 1, "ff": 1, "fs": 1, "sf": 1}


class LibertyError(Exception):
    pass


def number(value):
    if value is None:
        raise LibertyError("a table entry is missing")
    return f"{value:.6g}"


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def condition_name(corner):
    volts = f"{corner['vdd']:.2f}".replace(".", "p")
    temp = corner["temp"]
    temp = f"m{-temp}" if temp < 0 else f"{temp}"
    return f"{corner['name']}_{volts}V_{temp}C"


def templates(grid):
    """Table templates of one library, by the grids of its cells."""
    slews, loads, constraint = grid["slews"], grid["loads"], grid["constraint"]
    n, m, k = len(slews), len(loads), len(constraint)
    return f"""  lu_table_template (delay_{n}x{m}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ({index(slews)});
    index_2 ({index(loads)});
  }}
  lu_table_template (constraint_{k}x{k}) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ({index(constraint)});
    index_2 ({index(constraint)});
  }}
  lu_table_template (width_{k}) {{
    variable_1 : constrained_pin_transition;
    index_1 ({index(constraint)});
  }}
  power_lut_template (energy_{n}x{m}) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ({index(slews)});
    index_2 ({index(loads)});
  }}
  power_lut_template (energy_{n}) {{
    variable_1 : input_transition_time;
    index_1 ({index(slews)});
  }}
"""


def header(name, corner, grid):
    condition = condition_name(corner)
    return f"""/* {name}: scstick cells at {condition}.
   Written by scstick char and scstick char --merge from ngspice runs on the
   netlists that signoff extract wrote; do not edit. */

library ({name}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : {grid['max_capacitance']};
  default_max_transition : {grid['max_transition']};
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : {PROCESS_NUMBER[corner['name']]};
  nom_temperature : {corner['temp']};
  nom_voltage : {corner['vdd']};
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions ({condition}) {{
    process : {PROCESS_NUMBER[corner['name']]};
    temperature : {corner['temp']};
    voltage : {corner['vdd']};
  }}
  default_operating_conditions : {condition};
{templates(grid)}"""


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def table2(name, template, rows, indent, first=None, second=None):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{"]
    if first is not None:
        lines += [f"{pad}  index_1 ({index(first)});", f"{pad}  index_2 ({index(second)});"]
    lines += [f"{pad}  values ( \\"]
    for position, row in enumerate(rows):
        end = ", \\" if position < len(rows) - 1 else " \\"
        lines.append(f"{pad}    {index(row)}{end}")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def table1(name, template, row, indent, first=None):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{"]
    if first is not None:
        lines.append(f"{pad}  index_1 ({index(first)});")
    return lines + [f"{pad}  values ({index(row)});", f"{pad}}}"]


def worst(values):
    """The greatest of several values of one table entry (a pulse width over
    the stored values, say)."""
    values = list(values)
    if not values or any(value is None for value in values):
        raise LibertyError("no value to pick the worst of")
    return max(values)


def when_text(pins, levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in zip(pins, levels))


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def flip_flop(result):
    """The cell group of a rising-edge flip-flop from its results (seconds,
    farads, joules and watts; see scstick.char.characterise)."""
    cell = result["cell"]
    grid = result["grid"]
    slews, loads, constraint = grid["slews"], grid["loads"], grid["constraint"]
    clock, data, output = cell["clock"], cell["data"], cell["output"]
    vdd = result["corner"]["vdd"]
    n, m, k = len(slews), len(loads), len(constraint)
    leak = result["leakage"]      # (clk, d, q): W
    ties = result.get("ties", {})
    tie_when = "".join(f"{pin if level else '!' + pin}&" for pin, level in sorted(ties.items()))

    def ns(value):
        return value * 1e9

    def delay_rows(d, key):
        return [[ns(result["delay"][(d, s, c)][key]) for c in range(m)] for s in range(n)]

    def energy_rows(d):
        rows = []
        for s in range(n):
            row = []
            for c in range(m):
                run = result["delay"][(d, s, c)]
                energy = run["energy"] - leak[(0, d, 1 - d)] * run["window"]
                if d:
                    energy -= loads[c] * 1e-12 * vdd ** 2
                row.append(energy * 1e12)
            rows.append(row)
        return rows

    def pin_energy(kind, state, edge):
        values = []
        for s in range(n):
            run = result[kind][(state, s)]
            values.append((run[edge] - leak_of(kind, state) * run[f"{edge}_window"]) * 1e12)
        return values

    def leak_of(kind, state):
        return leak[(0, state, state)] if kind == "clock_energy" else leak[(0, 0, state)]

    def capacitance(kind, states, edge):
        return statistics.mean(result[kind][(state, 0)][f"cap_{edge}"] for state in states) * 1e12

    def constraint_rows(kind, d):
        return [[ns(result[kind][(d, i, j)]) for j in range(k)] for i in range(k)]

    def width_row(level):
        return [ns(worst(result["width"][(level, d, j)] for d in (0, 1))) for j in range(k)]

    lines = [f"  cell ({cell['name']}) {{",
             f"    area : {number(cell['area'])};",
             f"    cell_footprint : \"ddff\";",
             f"    cell_leakage_power : {number(statistics.mean(leak.values()) * 1e12)};"]
    for (c_level, d_level, q_level), value in sorted(leak.items()):
        lines += ["    leakage_power () {",
                  f"      value : {number(value * 1e12)};",
                  f"      when : \"{when_text((clock, data), (c_level, d_level))}&{tie_when}"
                  f"{when_text((output,), (q_level,))}\";",
                  "    }"]
    lines += ["    ff (IQ,IQN) {",
              f"      clocked_on : \"{clock}\";",
              f"      next_state : \"{data}\";",
              "    }"]

    # output
    lines += [f"    pin ({output}) {{",
              "      direction : \"output\";",
              "      function : \"IQ\";",
              f"      max_capacitance : {number(grid['max_capacitance'])};",
              "      timing () {",
              f"        related_pin : \"{clock}\";",
              "        timing_sense : non_unate;",
              "        timing_type : rising_edge;"]
    template = f"delay_{n}x{m}"
    lines += table2("cell_rise", template, delay_rows(1, "delay"), 8, slews, loads)
    lines += table2("rise_transition", template, delay_rows(1, "transition"), 8, slews, loads)
    lines += table2("cell_fall", template, delay_rows(0, "delay"), 8, slews, loads)
    lines += table2("fall_transition", template, delay_rows(0, "transition"), 8, slews, loads)
    lines += ["      }",
              "      internal_power () {",
              f"        related_pin : \"{clock}\";"]
    lines += table2("rise_power", f"energy_{n}x{m}", energy_rows(1), 8, slews, loads)
    lines += table2("fall_power", f"energy_{n}x{m}", energy_rows(0), 8, slews, loads)
    lines += ["      }", "    }"]

    # clock
    lines += [f"    pin ({clock}) {{",
              "      clock : true;",
              "      direction : \"input\";",
              f"      max_transition : {number(grid['max_transition'])};",
              f"      capacitance : {number(capacitance('clock_energy', (0, 1), 'rise') / 2 + capacitance('clock_energy', (0, 1), 'fall') / 2)};",
              f"      rise_capacitance : {number(capacitance('clock_energy', (0, 1), 'rise'))};",
              f"      fall_capacitance : {number(capacitance('clock_energy', (0, 1), 'fall'))};",
              "      timing () {",
              f"        related_pin : \"{clock}\";",
              "        timing_type : min_pulse_width;"]
    lines += table1("rise_constraint", f"width_{k}", width_row(1), 8, constraint)
    lines += table1("fall_constraint", f"width_{k}", width_row(0), 8, constraint)
    lines += ["      }"]
    for state in (0, 1):
        lines += ["      internal_power () {",
                  f"        when : \"{when_text((data, output), (state, state))}\";"]
        lines += table1("rise_power", f"energy_{n}", pin_energy("clock_energy", state, "rise"), 8, slews)
        lines += table1("fall_power", f"energy_{n}", pin_energy("clock_energy", state, "fall"), 8, slews)
        lines += ["      }"]
    lines += ["    }"]

    # data
    lines += [f"    pin ({data}) {{",
              "      direction : \"input\";",
              "      nextstate_type : \"data\";",
              f"      max_transition : {number(grid['max_transition'])};",
              f"      capacitance : {number(capacitance('data_energy', (0,), 'rise') / 2 + capacitance('data_energy', (0,), 'fall') / 2)};",
              f"      rise_capacitance : {number(capacitance('data_energy', (0,), 'rise'))};",
              f"      fall_capacitance : {number(capacitance('data_energy', (0,), 'fall'))};"]
    for kind in ("setup", "hold"):
        lines += ["      timing () {",
                  f"        related_pin : \"{clock}\";",
                  f"        timing_type : {kind}_rising;"]
        lines += table2("rise_constraint", f"constraint_{k}x{k}", constraint_rows(kind, 1), 8, constraint, constraint)
        lines += table2("fall_constraint", f"constraint_{k}x{k}", constraint_rows(kind, 0), 8, constraint, constraint)
        lines += ["      }"]
    lines += ["      internal_power () {",
              f"        when : \"!{clock}\";"]
    lines += table1("rise_power", f"energy_{n}", pin_energy("data_energy", 0, "rise"), 8, slews)
    lines += table1("fall_power", f"energy_{n}", pin_energy("data_energy", 0, "fall"), 8, slews)
    lines += ["      }", "    }"]

    # inputs held at a level (the cell's legal states)
    for pin in sorted(ties):
        caps = result["tie"][pin]
        rise, fall = caps["cap_rise"] * 1e12, caps["cap_fall"] * 1e12
        lines += [f"    pin ({pin}) {{",
                  "      direction : \"input\";",
                  f"      max_transition : {number(grid['max_transition'])};",
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};",
                  "    }"]
    lines += ["  }"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

CELL_START = re.compile(r"^  cell \((\w+)\) \{$", re.M)


def library_text(name, corner, grid, cells):
    return header(name, corner, grid) + "".join(cells) + "}\n"


def cells_of(text, path="Liberty"):
    """The cell groups of a library written here, by name."""
    found = {}
    starts = list(CELL_START.finditer(text))
    if not starts:
        raise LibertyError(f"{path}: no cell group")
    for position, match in enumerate(starts):
        end = starts[position + 1].start() if position + 1 < len(starts) else text.rindex("}")
        found[match.group(1)] = text[match.start():end]
    return found


def merge(name, corner, grid, paths, cells):
    """The library of the listed cells, from their one-cell files."""
    groups = []
    for cell in cells:
        path = pathlib.Path(paths[cell])
        if not path.exists():
            raise LibertyError(f"{path}: no Liberty of {cell} (run scstick char {cell})")
        found = cells_of(path.read_text(), path)
        if cell not in found:
            raise LibertyError(f"{path}: no cell group of {cell}")
        groups.append(found[cell])
    return library_text(name, corner, grid, groups)
