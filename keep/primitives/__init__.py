"""Devices drawn from the kit's rules: MOS arrays, serpentines, MIM arrays, guard rings and routing."""
