# scstick

scstick adds radiation-hardened dual-dynamic-node flip-flops (DDFF and DICE)
to the IHP SG13G2 standard-cell library (sg13g2_stdcell). Every cell is drawn
from a text stick diagram, netlisted from a size table, extracted,
characterised with the project's own ngspice runs, and signed off by the
installed command `signoff`.

## Set-up and test

Two commands build and check everything:

    make          # builds every view of every listed cell and runs signoff run signoff/scstick.toml
    make test     # the project's tests (pytest), after the views and signoff extract; .ci/run calls it

`make` makes the virtual environment .venv (klayout, pytest) and, where the
netlist writer is hdl21, .venv-hdl21 (hdl21 and ihp-hdl21).

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | sign-off of the library: DRC, LVS, extraction, abutment, LEF, logic, Liberty, arcs and the specification |
| ngspice 45 | sizing and characterisation benches |
| KLayout 0.30 (Python module `klayout`) | the stick writer |
| OpenROAD-flow-scripts in $FLOW_HOME, with Yosys and OpenROAD | the routed block (`make block`) |
| Icarus Verilog | the testbench of the routed block |
| python3 3.11 | the scstick package |
| the kit ihp-sg13g2 under $PDK_ROOT | models, rules and the reference cells |

Only a run of `signoff run signoff/scstick.toml` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed with its reason in signoff/pending, which .ci/run prints.

## Netlist writer

The netlist writer was chosen once at set-up (`make choose-writer`) and the
choice is kept in netlist_writer.txt, which reads:

    hdl21

The hdl21 generator (scstick/hdl21gen.py) runs in .venv-hdl21. The plain
writer (scstick/netlist.py) writes the same CDL from the same size table, and
tests/test_netlist.py holds it to the hdl21 output kept in tests/cases/hdl21.

## Commands

| Command | Does | State |
|---|---|---|
| `scstick net CELL` | writes build/cdl/CELL.cdl from cells/CELL.toml | built |
| `scstick stick cells/CELL.stk` | writes build/gds/CELL.gds and build/lef/CELL.lef | built |
| `python3 -m scstick.route cells/CELL.place.stk cells/CELL.stk` | wires a placed stick diagram (dice_ddff_1; also a rule of the Makefile) | built |
| `scstick check all` | runs `signoff run` on drc, lvs, abutment and spec, and prints the verdict | built |
| `scstick char CELL --corner tt,ss` | writes build/lib/CORNER/CELL.lib and build/verilog/CELL.v from ngspice runs on build/extracted/CELL.spice | built |
| `scstick char --merge --corner tt,ss` | writes build/lib/CORNER/scstick_CORNER.lib from the cells that signoff/scstick.toml lists | built |
| `scstick seu CELL` | writes build/seu/CELL.txt, the critical charge per node, phase and stored value, from the CELL_seu bench of the last `signoff run` | built |
| `scstick synth DESIGN.v` | kit alone against kit plus scstick | not built yet |

## Layout

| Folder | Holds |
|---|---|
| cells/ | size tables (CELL.toml), stick diagrams (CELL.stk) and placements (CELL.place.stk) |
| block/ | the routed block: RTL, ORFS configuration, tracks, constraints, testbench |
| cdl/, lef/, lib/, verilog/ | committed copies of the built views, compared by `[[rebuilt]]` |
| doc/ | template (spec.rst), stick format (stick.rst), cell pages, review table |
| benches/ | ngspice benches, and the command benches that signoff runs |
| rules/ | the hardening deck hardening.drc (KLayout DRC, rules H.1 to H.4) |
| signoff/ | configuration, locked limits, pending list |
| tests/ | pytest tests, their cases and the planted faults |

Built files go under build/, which is not committed. `make copies` renews
cdl/, lef/, lib/ and verilog/ after a change that is meant. `make lib` runs
the characterisation of every listed cell at tt, ss and ff and prints its
core-seconds per cell and corner. `make block` places and routes the block
(doc/block.rst) and simulates its routed netlist.
