# Tests of the regulator extraction script

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELL = "verdrop_ldo"
GDS = "build/gds/verdrop_ldo.gds"
SCHEMATIC = "designs/ldo/verdrop_ldo.spice"
PORTS = ["VIN", "VOUT", "VSS", "VREF"]
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def extract(label, tmp_path, **changes):
    # Drop every PEX_ variable of the calling shell, so only the case's own values reach magic
    env = {name: value for name, value in os.environ.items() if not name.startswith("PEX_")}
    env.update(PEX_CELL=CELL, PEX_GDS=GDS, PEX_SCHEMATIC=SCHEMATIC,
               PEX_OUT=str(tmp_path / f"{CELL}.spice"), PEX_WORK=str(tmp_path / "work"))
    env.update(changes)
    env = {name: value for name, value in env.items() if value is not None}

    # Run magic as make extract does
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "scripts/extract.tcl"]
    result = subprocess.run(command, cwd=ROOT, env=env, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)

    # Report the last line of the script
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("extract:")]
    print(f"{label}: exit {result.returncode}, {lines[-1] if lines else 'no extract: line'}")
    return result


def assert_refused(result, words):
    refusals = [line for line in result.stderr.splitlines() if line.startswith("extract:")]
    assert result.returncode != 0
    assert any(words in line for line in refusals), result.stderr[-2000:]


def elements(path, letter):
    return [line.split() for line in path.read_text().splitlines() if line[:1].upper() == letter]


def farads(value):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", value)
    assert match and match.group(2)[:1].lower() in SCALE, f"unreadable capacitance {value}"
    return float(match.group(1)) * SCALE[match.group(2)[:1].lower()]


def on_net(node, net):
    return node == net or node.startswith(net + ".")


def test_clean_extraction_keeps_ports_and_capacitance(tmp_path):
    result = extract("VIN VOUT", tmp_path / "resistance")
    assert result.returncode == 0, result.stderr
    plain = extract("no wire resistance", tmp_path / "plain", PEX_NETS="")
    assert plain.returncode == 0, plain.stderr

    # Check the port order
    netlist = tmp_path / "resistance" / f"{CELL}.spice"
    header = next(words for words in elements(netlist, ".") if words[0].lower() == ".subckt")
    assert header[1:] == [CELL, *PORTS]

    # Count resistors on each net
    resistors = elements(netlist, "R")
    counts = {net: sum(on_net(words[1], net) or on_net(words[2], net) for words in resistors)
              for net in ["VIN", "VOUT"]}
    grounded = sum(on_net(words[1], "VSS") and on_net(words[2], "VSS") for words in resistors)
    print(f"{len(resistors)} resistors, {counts['VIN']} on VIN, {counts['VOUT']} on VOUT, "
          f"{grounded} between VSS pieces")
    assert counts["VIN"] > 0 and counts["VOUT"] > 0
    assert grounded == 0

    # Compare the total capacitance with Magic's own figure
    capacitors = elements(netlist, "C")
    total = sum(farads(words[3]) for words in capacitors)
    reference = sum(farads(words[3]) for words in elements(tmp_path / "plain" / f"{CELL}.spice", "C"))
    print(f"{len(capacitors)} capacitors, {total * 1e15:.2f} fF, {reference * 1e15:.2f} fF without wire resistance")
    assert reference > 0
    assert abs(total / reference - 1) <= 0.01


def test_missing_gds_fails(tmp_path):
    result = extract("missing GDS", tmp_path, PEX_GDS=str(tmp_path / "absent.gds"))
    assert_refused(result, "no layout")


def test_cell_not_in_gds_fails(tmp_path):
    result = extract("unknown cell", tmp_path, PEX_CELL="verdrop_absent")
    assert_refused(result, "has no cell verdrop_absent")


def test_unlabelled_schematic_port_fails(tmp_path):
    result = extract("extra port", tmp_path, PEX_SCHEMATIC=str(CASES / "extract_extra_port.spice"))
    assert_refused(result, "has no port label VBIAS")


def test_schematic_without_the_subckt_fails(tmp_path):
    result = extract("no .subckt", tmp_path, PEX_SCHEMATIC=str(CASES / "extract_no_subckt.spice"))
    assert_refused(result, f"has no .subckt {CELL}")


def test_net_without_resistors_fails(tmp_path):
    result = extract("unknown net", tmp_path, PEX_NETS="VNONE")
    assert_refused(result, "has no resistor on VNONE")
    assert not (tmp_path / f"{CELL}.spice").exists()


def test_missing_output_variable_fails(tmp_path):
    result = extract("no PEX_OUT", tmp_path, PEX_OUT=None)
    assert_refused(result, "PEX_OUT is not set")
