"""Bit size cases of tests/cases/bit_sizes.toml: each builds and is clean in signoff's drc, lvs and pex
from the probe configuration tests/cases/bit_sizes_signoff.toml, or is refused with its message."""

import json
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from keep.blocks.bit import Bit
from keep.build import COMMAND
from keep.layout import LayoutError

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests/cases/bit_sizes.toml").read_text())["case"]
PROBE = "tests/cases/bit_sizes_signoff.toml"
PROBE_NAME = "bit_sizes_signoff"
OUT = ROOT / "build/bit_cases"
OUTCOMES = ("clean", "refused")
CHECKS = ("drc", "lvs", "pex")

# cases that fail and stay in as listed misses: name -> keep: row
LISTED_MISSES = {}


def bit(case):
    sizes = {device: tuple(size) for device, size in case["sizes"].items()}
    return Bit(case["name"], sizes=sizes, pull_down=tuple(case["pull_down"]))


def clean_cases():
    return [case for case in CASES if case["outcome"] == "clean"]


def marks(case):
    row = LISTED_MISSES.get(case["name"])
    return [pytest.mark.xfail(reason=f"listed miss {row}", strict=True)] if row else []


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case_names_its_outcome(case):
    assert case["outcome"] in OUTCOMES, f"{case['name']}: outcome must be one of {OUTCOMES}"
    assert ("message" in case) == (case["outcome"] == "refused"), f"{case['name']}: a refusal names its message"


def test_probe_configuration_lists_the_clean_cases():
    cells = tomllib.loads((ROOT / PROBE).read_text())["library"]["cells"]
    assert cells == [case["name"] for case in clean_cases()]


@pytest.fixture(scope="module")
def report():
    """Writes the clean cases into build/bit_cases and runs signoff's drc, lvs and pex on them."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH; the bit size cases need its drc, lvs and pex")
    OUT.mkdir(parents=True, exist_ok=True)
    for case in clean_cases():
        cell = bit(case)
        cell.layout.write(OUT / f"{case['name']}.gds")
        (OUT / f"{case['name']}.spice").write_text(cell.circuit.netlist(COMMAND))
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["signoff", "run", PROBE, "--only", ",".join(CHECKS)], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    path = ROOT / "build/signoff" / PROBE_NAME / "report.json"
    assert path.exists(), f"signoff wrote no report:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
    return json.loads(path.read_text())


@pytest.mark.parametrize("case", [pytest.param(case, marks=marks(case), id=case["name"]) for case in clean_cases()])
@pytest.mark.parametrize("check", CHECKS)
def test_clean_case_passes_signoff(report, case, check):
    items = {item["name"]: item for item in report["checks"][check]["items"]}
    assert case["name"] in items, f"signoff's {check} has no item for {case['name']}"
    assert items[case["name"]]["status"] == "pass", items[case["name"]]["text"]


@pytest.mark.parametrize("case", [pytest.param(case, marks=marks(case), id=case["name"]) for case in CASES])
def test_case_builds_or_is_refused_with_its_message(case):
    if case["outcome"] == "clean":
        assert bit(case).layout.bbox().width > 0
    else:
        with pytest.raises(LayoutError) as refusal:
            bit(case).layout
        assert case["message"] in str(refusal.value)
