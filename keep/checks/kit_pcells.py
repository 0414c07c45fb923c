"""The kit's SG13_dev PCells of a JSON spec, one flattened cell each (klayout -zz -r, -rd spec, gds and report)."""

import json
import sys

import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

# space between twins, in database units of 1 nm
GAP = 10000


def draw(spec_path, gds_path, report_path):
    with open(spec_path) as file:
        spec = json.load(file)
    library = pya.Library.library_by_name(LIBRARY, TECHNOLOGY)
    if library is None:
        raise RuntimeError(f"PCell library {LIBRARY} of technology {TECHNOLOGY} is not loaded (KLAYOUT_PATH?)")

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    top = layout.create_cell(spec["top"])
    report = []
    x = 0
    for twin in spec["twins"]:
        declaration = library.layout().pcell_declaration(twin["pcell"])
        if declaration is None:
            raise RuntimeError(f"{LIBRARY} has no PCell {twin['pcell']}")
        declared = [parameter.name for parameter in declaration.get_parameters()]
        unknown = sorted(set(twin["params"]) - set(declared))
        if unknown:
            raise RuntimeError(f"{twin['pcell']} declares no parameter {', '.join(unknown)}")

        # The PCell is flattened into a cell named for our device, so that the extracted
        # netlist names the device it stands for, even when two twins share a size.
        variant = layout.create_cell(twin["pcell"], LIBRARY, twin["params"])
        drawn = {name: str(value) for name, value in variant.pcell_parameters_by_name().items()}
        cell = layout.create_cell(twin["cell"])
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)

        box = cell.bbox()
        report.append({"cell": twin["cell"], "pcell": twin["pcell"], "drawn": drawn, "empty": box.empty()})
        if not box.empty():
            top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - box.left, -box.bottom)))
            x += box.width() + GAP

    layout.write(gds_path)
    with open(report_path, "w") as file:
        json.dump(report, file, indent=1)


try:
    draw(spec, gds, report)  # noqa: F821 (set by klayout -rd)
except Exception as error:
    print(f"kit_pcells: {type(error).__name__}: {error}", file=sys.stderr)
    sys.exit(1)
