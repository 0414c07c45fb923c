# Probe configuration: signoff's drc, lvs and pex on the bit size cases of
# tests/cases/bit_sizes.toml, written into build/bit_cases by tests/test_bit_sizes.py.
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["rbit_01", "rbit_02", "rbit_07"]
layout = "build/bit_cases/{cell}.gds"
schematic = "build/bit_cases/{cell}.spice"
