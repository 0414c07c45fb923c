from keep.build import cells


def test_every_port_is_labelled_in_the_top_cell():
    unlabelled = {}
    for name, make in cells().items():
        circuit, layout = make()
        missing = set(circuit.ports) - {label.text for label in layout.cell.labels}
        if missing:
            unlabelled[name] = sorted(missing)
    assert unlabelled == {}
