# Tests of the extraction comparison, without simulation

import math
from pathlib import Path

import pytest

from verdrop.regulator.pexcompare import (NETLISTS, RC_COMMAND, Netlist, Result, check_ports, compare,
                                          difference_line, differences, element_counts, elements, feeds_load, judge,
                                          main, read_netlist, spice_number, table)
from verdrop.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"

TOP = """* stand-in extraction
.subckt verdrop_ldo VIN VOUT VSS VREF
X0 VOUT a VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.585
R0 VIN VIN.n1 3.81109
R1 VOUT.n2 VOUT
+ 265.55
C0 VIN VSS 0.0982f
C1 a VSS 8.2e-15
C2 a VOUT 0
.ends
"""


def result(netlist, vout_v, undershoot_mv):
    return Result("tt", netlist, vout_v, 5.01, undershoot_mv, 9.2, 11996, 542)


# values and counts

@pytest.mark.parametrize("text, value", [("3.81109", 3.81109), ("0.0982f", 0.0982e-15), ("8.2e-15", 8.2e-15),
                                         ("1Meg", 1e6), ("0", 0.0), (".5p", 0.5e-12)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.2x", "3.8.1", "f"])
def test_garbled_number_fails(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_counts_join_continuation_lines():
    counts = element_counts(TOP)
    print(f"stand-in: {counts[0]} resistors, {counts[1]} capacitors")
    assert counts == (2, 3)


def test_schematic_has_no_parasitics():
    root = Path(__file__).resolve().parents[1]
    counts = [element_counts((root / name).read_text(), name) for name in NETLISTS[0].files]
    print(f"schematic: {counts}")
    assert counts == [(0, 0), (0, 0)]


@pytest.mark.parametrize("text, words", [
    ("* nothing here\nR0 a b 1k\n", "no .subckt"),
    (TOP.replace(".ends\n", ""), "1 .subckt and 0 .ends"),
    (TOP.replace("3.81109", "3.8x"), "unreadable value"),
    (TOP.replace("8.2e-15", "cap"), "unreadable value"),
    (TOP.replace("C1 a VSS 8.2e-15", "C1 a VSS"), "without a value"),
])
def test_garbled_netlist_fails(text, words):
    with pytest.raises(SimulationError, match=words) as error:
        element_counts(text, "garbled")
    print(f"refused: {error.value}")


def test_ports_in_order_pass():
    check_ports([TOP])


@pytest.mark.parametrize("case, words", [("extract_no_subckt.spice", "no .subckt verdrop_ldo"),
                                         ("extract_extra_port.spice", "VIN VOUT VSS VREF VBIAS")])
def test_wrong_subckt_fails(case, words):
    with pytest.raises(SimulationError, match=words):
        check_ports([(CASES / case).read_text()], case)


def test_copied_netlist_is_seen():
    copy = TOP.replace("* stand-in extraction", "* copied by sign-off").replace(".ends", ".ends verdrop_ldo")
    assert elements(copy) == elements(TOP)
    assert elements(TOP.replace("265.55", "265.56")) != elements(TOP)


# judgement

@pytest.mark.parametrize("vout_mv, undershoot_mv, failed", [
    (0.5, 5.0, []),
    (-0.5, -5.0, []),
    (0.5001, 0.0, ["VOUT"]),
    (-0.5001, 0.0, ["VOUT"]),
    (0.0, 5.001, ["undershoot"]),
    (0.0, -5.001, ["undershoot"]),
    (0.6, -6.0, ["VOUT", "undershoot"]),
])
def test_limits_at_their_edges(vout_mv, undershoot_mv, failed):
    assert judge(vout_mv, undershoot_mv, 0.5, 5.0) == failed


@pytest.mark.parametrize("vout_mv, undershoot_mv, vout_limit, undershoot_limit", [
    (math.nan, 0.0, 0.5, 5.0), (0.0, math.inf, 0.5, 5.0), ("0.1", 0.0, 0.5, 5.0), (None, 0.0, 0.5, 5.0),
    (0.0, 0.0, -0.5, 5.0), (0.0, 0.0, 0.5, math.nan), (True, 0.0, 0.5, 5.0),
])
def test_garbled_difference_cannot_be_judged(vout_mv, undershoot_mv, vout_limit, undershoot_limit):
    with pytest.raises(ValueError):
        judge(vout_mv, undershoot_mv, vout_limit, undershoot_limit)


def test_differences_in_both_orders():
    own, reference = result("own", 1.2001, 470.0), result("signoff rc", 1.2, 471.5)
    forward, backward = differences(own, reference), differences(reference, own)
    print(f"own less signoff rc {forward}, the other way {backward}")
    assert forward == pytest.approx((0.1, -1.5))
    assert backward == pytest.approx((-0.1, 1.5))
    assert judge(*forward, 0.5, 1.4) == judge(*backward, 0.5, 1.4) == ["undershoot"]


@pytest.mark.parametrize("vin_ma, load_ma, feeds", [(5.0, 5.0, True), (5.0087, 5.0, True), (4.9999, 5.0, False),
                                                    (0.0047, 0.0, True), (-0.0001, 0.0, False)])
def test_false_point_edges(vin_ma, load_ma, feeds):
    assert feeds_load(vin_ma, load_ma) is feeds


@pytest.mark.parametrize("vin_ma", [math.nan, None, "5.0"])
def test_garbled_current_cannot_be_judged(vin_ma):
    with pytest.raises(ValueError):
        feeds_load(vin_ma, 5.0)


# report

def test_report_lines():
    text = table([result("schematic", 1.199879, 426.0), result("own", 1.1999264, 470.04)])
    print(text)
    lines = text.splitlines()
    assert len(lines) == 3 and lines[0].startswith("corner")
    assert "1.199926" in lines[2] and "470.0" in lines[2] and lines[2].split()[-2:] == ["11996", "542"]
    line = difference_line("fs_hot", 0.1514, -1.52, ["undershoot"], 0.5, 5.0)
    print(line)
    assert "VOUT +0.151 mV" in line and "undershoot -1.5 mV" in line and "past the limit in undershoot" in line


# missing inputs

def stand_ins(tmp_path, own_text=TOP, signoff_text=None):
    signoff_text = TOP.replace("265.55", "300.1") if signoff_text is None else signoff_text
    (tmp_path / "top.spice").write_text(TOP)
    (tmp_path / "own.spice").write_text(own_text)
    (tmp_path / "rc.spice").write_text(signoff_text)
    return (Netlist("schematic", ("top.spice",), "make views"),
            Netlist("signoff rc", ("rc.spice",), RC_COMMAND),
            Netlist("own", ("own.spice",), "make extract"))


def test_missing_netlist_names_its_command(tmp_path):
    netlists = stand_ins(tmp_path)
    (tmp_path / "rc.spice").unlink()
    with pytest.raises(SimulationError, match="no rc.spice, make it with: .*signoff extract") as error:
        compare(["tt"], tmp_path / "out", 0.5, 5.0, "test", netlists, tmp_path)
    print(f"refused: {error.value}")
    assert not (tmp_path / "out").exists()


def test_missing_netlist_file_of_several_fails(tmp_path):
    netlist = Netlist("schematic", ("top.spice", "absent.spice"), "make views")
    (tmp_path / "top.spice").write_text(TOP)
    with pytest.raises(SimulationError, match="no absent.spice, make it with: make views"):
        read_netlist(netlist, tmp_path)


def test_copy_of_own_netlist_fails_before_any_run(tmp_path):
    netlists = stand_ins(tmp_path, signoff_text=TOP.replace("* stand-in extraction", "* copied"))
    with pytest.raises(SimulationError, match="sign-off copied build/pex") as error:
        compare(["tt"], tmp_path / "out", 0.5, 5.0, "test", netlists, tmp_path)
    print(f"refused: {error.value}")
    assert not (tmp_path / "out").exists()


def test_garbled_netlist_fails_before_any_run(tmp_path):
    netlists = stand_ins(tmp_path, own_text=TOP.replace("0.0982f", "0.0982q"))
    with pytest.raises(SimulationError, match="own.spice: unreadable value"):
        compare(["tt"], tmp_path / "out", 0.5, 5.0, "test", netlists, tmp_path)


def test_unknown_corner_fails(tmp_path, capsys):
    assert main(["--corners", "tt", "nowhere", "--out", str(tmp_path)]) == 2
    assert "unknown corners nowhere" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["-0.1", "nan", "half"])
def test_garbled_limit_fails(value, tmp_path):
    with pytest.raises(SystemExit) as error:
        main(["--vout-limit", value, "--out", str(tmp_path)])
    assert error.value.code == 2
