# KEEP

KEEP is a Python library that draws IHP SG13G2 thick-oxide circuits with gdstk and writes their SPICE netlists from the same description. It is proved on `keep_converter`, a 4-bit transient-to-digital converter that records how hard a system-level ESD disturbance hit the supply as a thermometer code and is cleared at power-up. The design page and the design review of the plan are kept under doc/.

## Commands

| Command | What it does |
|---|---|
| `make` | installs the Python packages if needed, then builds every layout into build/gds and every netlist into build/netlist |
| `make check` | runs `make`, pytest, the kit's LVS deck, the PCell device comparison and our own layout checks on every cell, then `signoff run signoff/converter.toml` whole, and prints signoff/pending |

The Python packages (gdstk, klayout and pytest, from PyPI) go into a virtual environment in build/venv, made with the first `python3` on PATH; nothing is installed into the system's Python or into HOME. `make clean` removes it with the rest of build/. The Makefile adds /usr/local/bin to the end of PATH, where signoff and the EDA tools sit on this machine.

`make netlists` copies the built netlists into netlist/, where they are committed. Signoff's `rebuilt` check fails when the two differ. `.ci/run` calls `make check`.

`make kit-lvs` runs the kit's `run_lvs.py` in deep mode on every cell against a flat view of its netlist written for that deck (build/kit_lvs), and `make pcell-compare` compares every extracted device with the kit's SG13_dev PCell drawn with the same parameters (build/pcell_compare). Either fails on any mismatch and on any run that does not finish.

`make layout-checks` runs our own checks on every built layout: `make guard-ring` (a closed p+ ring around each NMOS and a closed n-well ring around each PMOS of every latch, and of every device of the start-up cell), `make latchup` (LU.b, the farthest point of N+ outside a well from a substrate tie, at most 20 um) and `make wide-metal` (the space beside wide lines on Metal1 to Metal5 and TopMetal2). Each exits 1 on a failure and 2 on a missing or unreadable layout. The planted faults of signoff's `faults` check are patches in tests/faults/.

## Tools

The project needs, on the machine:

- `signoff`, the project's sign-off command. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending, which lists everything not built or not met yet.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. Layer numbers come from its KLayout layer properties and rule values from its PCell technology files.
- Python 3.11 or newer (for tomllib) with its venv module (Debian's python3-venv). `make` installs gdstk, klayout and pytest from PyPI into build/venv.
- KLayout, Magic, Netgen and ngspice 45, which signoff runs. The kit's LVS deck and PCells run in the `klayout` binary, and the hand calculations in pytest run ngspice. pytest also runs signoff's drc, lvs and pex on the bit size cases of tests/cases/bit_sizes.toml, from the probe configuration tests/cases/bit_sizes_signoff.toml.

## Layout

| Path | Contents |
|---|---|
| keep/ | tech layers and rules, layout cells, circuit description and netlist writer, the build of every listed cell, the demo arrays |
| keep/primitives/ | MOS arrays, serpentine resistors, MIM arrays, guard rings, via stacks |
| keep/blocks/ | latch pair, RC networks and the four filter cells, the detector bit, the start-up cell and their floorplans |
| keep/checks/ | our own layout checks (guard rings, latch-up, wide metal), GDS reading, the kit LVS and PCell checks |
| keep/sim/ | the corners, the ngspice runner (one job a folder, jobs in parallel), deck writing and bench editing, hand calculations, the threshold hand calculation |
| netlist/ | generated SPICE of every listed cell |
| signoff/ | converter.toml, the locked converter.limits.toml and pending |
| studies/ | runs outside CI, each with its own README; pytest also runs the tests of their scripts |
| doc/ | design.rst, design_review.rst |
| tests/ | pytest; cases/ for inputs we write, fixtures/ for files from elsewhere, faults/ for planted patches |
