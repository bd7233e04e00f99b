# Exact reduction of wire resistor networks

import shutil
from pathlib import Path

import pytest

from verdrop.regulator import run_bench
from verdrop.regulator.netreduce import NetlistError, main, reduce_text

CASES = Path(__file__).resolve().parent / "cases"
MESH = CASES / "netreduce_mesh.spice"

PORTS = """* Ports of a resistor network, at dc and at 1 MHz
vp1 p1 0 dc 1 ac 1
vp2 p2 0 dc 0.4
vp3 p3 0 dc -0.2
xnet p1 p2 p3 netreduce_mesh

.subckt netreduce_tap a b
rtap a b 50
.ends

.control
set numdgt=15
op
let dc1 = i(vp1)
let dc2 = i(vp2)
let dc3 = i(vp3)
print dc1 dc2 dc3
ac lin 1 1meg 1meg
let ac1_re = real(i(vp1))
let ac1_im = imag(i(vp1))
let ac2_re = real(i(vp2))
let ac2_im = imag(i(vp2))
let ac3_re = real(i(vp3))
let ac3_im = imag(i(vp3))
print ac1_re ac1_im ac2_re ac2_im ac3_re ac3_im
.endc
.end
"""


def resistors(text):
    """Each reduced resistor as its pair of nodes, sorted, and its value."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Rr":
            found[tuple(sorted(words[1:3]))] = float(words[3])
    return found


def netlist(name, ports, *body):
    return "\n".join([f"* {name}", f".subckt {name} {ports}", *body, ".ends"]) + "\n"


# hand calculations

def test_bridge_reduces_to_one_resistor():
    text, counts = reduce_text(netlist("bridge", "a b", "R1 a c 1", "R2 a d 2", "R3 c b 3", "R4 d b 4", "R5 c d 5"))
    print(text, counts)
    # nodal analysis with 1 V on a gives c = 63/85 V, d = 58/85 V and 71/170 A from a
    assert resistors(text) == {("a", "b"): pytest.approx(170 / 71, rel=1e-9)}
    assert counts == {"resistors_before": 5, "nodes_before": 4, "resistors_after": 1, "nodes_after": 2}


def test_ladder_between_two_ports_reduces_to_one_resistor():
    text, _ = reduce_text(netlist("ladder", "a b", "R1 a n1 10", "R2 n1 n2 20", "R3 n2 b 30", "R4 n1 b 40",
                                  "R5 n2 b 60"))
    print(text)
    # 20 + 30 || 60 = 40, in parallel with 40 is 20, in series with 10
    assert resistors(text) == {("a", "b"): pytest.approx(30, rel=1e-9)}


def test_parallel_resistors_and_a_loop_on_one_node_are_combined():
    text, counts = reduce_text(netlist("pair", "a b", "R1 a b 30", "R2 b a 60", "R3 a a 5"))
    print(text, counts)
    assert resistors(text) == {("a", "b"): pytest.approx(20, rel=1e-9)}
    assert counts["resistors_before"] == 3


def test_star_becomes_the_mesh_of_its_conductances():
    text, _ = reduce_text(netlist("star", "p1 p2 p3", "R1 p1 s 1", "R2 p2 s 2", "R3 p3 s 4"))
    print(text)
    # each pair gets g_i g_j / (1 + 1/2 + 1/4)
    assert resistors(text) == {("p1", "p2"): pytest.approx(3.5, rel=1e-9), ("p1", "p3"): pytest.approx(7, rel=1e-9),
                               ("p2", "p3"): pytest.approx(14, rel=1e-9)}


# kept nodes

def test_capacitor_instance_and_port_nodes_stay():
    original = netlist("keep", "A B", "R1 A n1 1", "R2 n1 n2 2", "R3 n2 n3 3", "R4 n3 n4 4", "R5 n4 B 5",
                       "R6 n4 spur 9", "C1 n2 B 1f", "X1 B n4 sky130_fd_pr__res_xhigh_po_0p35 l=1")
    text, counts = reduce_text(original)
    print(text, counts)
    assert resistors(text) == {("A", "n2"): pytest.approx(3, rel=1e-9), ("n2", "n4"): pytest.approx(7, rel=1e-9),
                               ("B", "n4"): pytest.approx(5, rel=1e-9)}
    assert "C1 n2 B 1f" in text.splitlines()
    assert "X1 B n4 sky130_fd_pr__res_xhigh_po_0p35 l=1" in text.splitlines()
    assert text.splitlines()[0] == "* keep"
    assert counts == {"resistors_before": 6, "nodes_before": 7, "resistors_after": 3, "nodes_after": 4}


def test_port_at_the_end_of_a_spur_stays():
    text, _ = reduce_text(netlist("spur", "a b c", "R1 a n1 1", "R2 n1 b 2", "R3 n1 c 3"))
    print(text)
    assert set(resistors(text)) == {("a", "b"), ("a", "c"), ("b", "c")}


@pytest.mark.parametrize("cap, kept", [(4, False), (3, True)])
def test_node_above_the_degree_cap_stays(cap, kept):
    original = netlist("star", "p1 p2 p3 p4", "R1 p1 s 1", "R2 p2 s 2", "R3 p3 s 3", "R4 p4 s 4")
    text, counts = reduce_text(original, max_degree=cap)
    print(f"degree cap {cap}: {counts}")
    assert any("s" in pair for pair in resistors(text)) == kept
    assert counts["resistors_after"] == (4 if kept else 6)
    assert counts["nodes_after"] == (5 if kept else 4)


def test_rest_of_the_file_is_kept_in_order():
    original = ("* cell\n.include models.spice\n.subckt cell a b\n* wires\nR1 a n1 1\nR2 n1 b 2\n.ends cell\n"
                "R9 x y 7\n")
    text, _ = reduce_text(original)
    print(text)
    lines = text.splitlines()
    assert lines[0] == "* cell" and lines[1].startswith("* wire resistors reduced")
    assert lines[2:] == [".include models.spice", ".subckt cell a b", "* wires", "R0 a b 3", ".ends cell", "R9 x y 7"]


# exactness in ngspice

def port_currents(cell, folder):
    """Port currents of one netlist of the mesh, printed by a deck of its own run through run_bench."""
    decks = folder / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    (decks / "ports.sp").write_text(PORTS)
    return run_bench("ports", [cell], {}, folder / "run", benches=decks)


def test_reduced_mesh_draws_the_same_port_currents(tmp_path):
    # reduce the mesh, then simulate both netlists
    reduced = tmp_path / "netreduce_mesh.spice"
    text, counts = reduce_text(MESH.read_text())
    reduced.write_text(text)
    print(counts)
    assert counts == {"resistors_before": 18, "nodes_before": 12, "resistors_after": 10, "nodes_after": 5}
    before = port_currents(MESH, tmp_path / "before")
    after = port_currents(reduced, tmp_path / "after")
    print(f"original: {before}")
    print(f"reduced:  {after}")

    # compare every port current, and make sure the capacitor is felt at 1 MHz
    assert sorted(before) == sorted(after) and len(before) == 9
    for name, value in before.items():
        assert after[name] == pytest.approx(value, rel=1e-9, abs=1e-15), name
    assert abs(before["ac1_im"]) > 1e-3 * abs(before["ac1_re"])


# garbled input

@pytest.mark.parametrize("body", [
    ["R1 a b ten"], ["R1 a b 0"], ["R1 a b -5"], ["R1 a b nan"], ["R1 a b inf"], ["R1 a b"], ["R1 a b 10 tc1=0.1"],
    ["R1 a b 10", "M1 a b b b nmos"], ["R1 a b 10", "C1 a 1f"], ["R1 a b 10", "X1 sky130_fd_pr__cap w=1"],
    ["C1 a b 1f"],
])
def test_garbled_subcircuit_fails(body):
    with pytest.raises(NetlistError) as error:
        reduce_text(netlist("garbled", "a b", *body))
    print(f"{body}: {error.value}")


@pytest.mark.parametrize("text", [
    "* no subcircuit\nR1 a b 10\n",
    "* two\n.subckt one a b\nR1 a b 10\n.ends\n.subckt two a b\nR1 a b 10\n.ends\n",
    "* no end\n.subckt one a b\nR1 a b 10\n",
    "* end first\n.ends\n.subckt one a b\nR1 a b 10\n",
    "+ 10\n.subckt one a b\nR1 a b 10\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError) as error:
        reduce_text(text)
    print(f"{text.splitlines()[0]!r}: {error.value}")


# command line

def test_main_writes_the_reduced_netlist(tmp_path, capsys):
    out = tmp_path / "reduced.spice"
    assert main([str(MESH), "--out", str(out)]) == 0
    print(capsys.readouterr().out)
    assert out.read_text() == reduce_text(MESH.read_text())[0]
    assert not (tmp_path / "reduced.spice.draft").exists()


def test_main_rewrites_in_place(tmp_path):
    cell = tmp_path / "cell.spice"
    shutil.copy(MESH, cell)
    assert main([str(cell)]) == 0
    assert cell.read_text() == reduce_text(MESH.read_text())[0]


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice"), "--out", str(tmp_path / "out.spice")]) == 1
    print(capsys.readouterr().err)
    assert not (tmp_path / "out.spice").exists()


def test_main_leaves_a_garbled_file_alone(tmp_path, capsys):
    cell = tmp_path / "cell.spice"
    original = netlist("garbled", "a b", "R1 a b 10", "M1 a b b b nmos")
    cell.write_text(original)
    assert main([str(cell)]) == 1
    print(capsys.readouterr().err)
    assert cell.read_text() == original


# known weaknesses

def test_port_named_in_another_case_stays():
    text, _ = reduce_text(netlist("cased", "VOUT B", "R1 vout n1 10", "R2 n1 B 10", "C1 n1 B 1p"))
    print(text)
    assert {tuple(sorted(name.lower() for name in pair)) for pair in resistors(text)} == {("n1", "vout"),
                                                                                        ("b", "n1")}


def test_ground_node_stays():
    text, _ = reduce_text(netlist("grounded", "a b", "R1 a 0 10", "R2 0 b 10"))
    print(text)
    assert set(resistors(text)) == {("0", "a"), ("0", "b")}
