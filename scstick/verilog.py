# ---------------------------------------------------------------------------
# verilog.py      Verilog model with specify from the typical Liberty
# ---------------------------------------------------------------------------

import re


class VerilogError(Exception):
    pass


# The specify block takes the Liberty entry at this grid point: the smallest
# clock and data slew, and the second load (23.4 fF, the specification's).
SLEW_INDEX = 0
LOAD_INDEX = 1


def group(text, head):
    """The text of the first group that starts with head, braces balanced."""
    start = text.find(head)
    if start < 0:
        raise VerilogError(f"no group '{head}'")
    depth = 0
    for position in range(text.index("{", start), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position + 1]
    raise VerilogError(f"group '{head}' is not closed")


def rows(text, name):
    body = group(text, f"{name} (")
    match = re.search(r"values \((.*?)\);", body, re.S)
    if not match:
        raise VerilogError(f"{name} has no values")
    found = []
    for row in re.findall(r'"([^"]*)"', match.group(1)):
        found.append([float(value) for value in row.split(",")])
    if not found:
        raise VerilogError(f"{name} has no numbers")
    return found


def timing_of(pin_text, timing_type):
    for match in re.finditer(r"timing \(\) \{", pin_text):
        body = group(pin_text[match.start():], "timing () {")
        if f"timing_type : {timing_type};" in body:
            return body
    raise VerilogError(f"no {timing_type} timing group")


def figures(cell_text, clock, data, output):
    """Delays, setup, hold and widths in ns at the stated grid point."""
    out_pin = group(cell_text, f"pin ({output})")
    clock_pin = group(cell_text, f"pin ({clock})")
    data_pin = group(cell_text, f"pin ({data})")
    edge = timing_of(out_pin, "rising_edge")
    setup = timing_of(data_pin, "setup_rising")
    hold = timing_of(data_pin, "hold_rising")
    width = timing_of(clock_pin, "min_pulse_width")
    return {
        "rise":       rows(edge, "cell_rise")[SLEW_INDEX][LOAD_INDEX],
        "fall":       rows(edge, "cell_fall")[SLEW_INDEX][LOAD_INDEX],
        "setup_rise": rows(setup, "rise_constraint")[SLEW_INDEX][SLEW_INDEX],
        "setup_fall": rows(setup, "fall_constraint")[SLEW_INDEX][SLEW_INDEX],
        "hold_rise":  rows(hold, "rise_constraint")[SLEW_INDEX][SLEW_INDEX],
        "hold_fall":  rows(hold, "fall_constraint")[SLEW_INDEX][SLEW_INDEX],
        "width_high": rows(width, "rise_constraint")[0][SLEW_INDEX],
        "width_low":  rows(width, "fall_constraint")[0][SLEW_INDEX],
    }


def flip_flop(name, clock, data, output, cell_text, condition, ties=()):
    value = {key: f"{number:.4f}" for key, number in figures(cell_text, clock, data, output).items()}
    inputs = ", ".join([clock, data] + list(ties))
    held = ("".join(f"\n// {pin} must be held at {level}; the model does not use it."
                    for pin, level in sorted(dict(ties).items())) if ties else "")
    return f"""// {name}: rising-edge flip-flop of scstick.
// Written by scstick char from the Liberty of {condition}; delays, setup, hold
// and widths are its entries at CLK and D slew 18.6 ps and 23.4 fF on {output}.{held}
`timescale 1ns/1ps
`celldefine
module {name} ({output}, {inputs});

	output {output};
	input {inputs};
	reg notifier;
	reg IQ;

	always @(posedge {clock})
		IQ <= {data};

	buf ({output}, IQ);

	specify
		(posedge {clock} => ({output} : {data})) = ({value['rise']}, {value['fall']});
		$setuphold (posedge {clock}, posedge {data}, {value['setup_rise']}, {value['hold_rise']}, notifier);
		$setuphold (posedge {clock}, negedge {data}, {value['setup_fall']}, {value['hold_fall']}, notifier);
		$width (posedge {clock}, {value['width_high']}, 0, notifier);
		$width (negedge {clock}, {value['width_low']}, 0, notifier);
	endspecify

endmodule
`endcelldefine
"""
