# Node scan of the regulator benches

import pytest

from verdrop.regulator.rails import RawError, largest_node, last_point, main, raw_file


def raw(values, kinds=("voltage", "voltage", "current"), names=("v(a)", "v(b)", "i(vin)")):
    lines = ["Title: scan", "Plotname: test", "Flags: real", f"No. Variables: {len(names) + 1}", "No. Points: 2",
             "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index + 1}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for point, numbers in enumerate(([0.0, 0.0, 0.0, 0.0], [1e-6, *values])):
        lines.append(f" {point}\t{numbers[0]}")
        lines += [f"\t{number}" for number in numbers[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("values, expected", [([-12.0, 11.0, 50.0], ("v(a)", -12.0)),
                                              ([11.0, -12.0, 50.0], ("v(b)", -12.0))])
def test_largest_node_in_either_order_and_no_current(values, expected):
    assert largest_node(raw(values)) == expected


def test_last_point_is_read():
    assert [value for _, _, value in last_point(raw([1.2, 0.6, -5e-3]))] == [1e-6, 1.2, 0.6, -5e-3]


@pytest.mark.parametrize("text", [
    "",
    raw([1.2, 0.6, -5e-3]).replace("No. Points: 2", "No. Points: 3"),
    raw([1.2, 0.6, -5e-3]).replace("\t0.6\n", "\tlow\n"),
    raw([1.2, 0.6, -5e-3]).replace("\t1\tv(a)\tvoltage", "\t1\tv(a)"),
    raw([1.2, float("nan"), -5e-3]),
    raw([1.2, 0.6, -5e-3], kinds=("current", "current", "current")),
])
def test_garbled_raw_fails(text):
    with pytest.raises(RawError):
        largest_node(text)


def test_command_writes_the_magnitude_for_load(tmp_path):
    (tmp_path / "state.raw").write_text(raw([-500.0, 1.2, 0.0]))
    assert main([str(tmp_path / "state.raw"), str(tmp_path / "rails.raw")]) == 0
    assert (tmp_path / "rails.raw").read_text() == raw_file("largest_node_v", 500.0)
    print((tmp_path / "rails.raw").read_text())


def test_command_on_a_missing_file_fails_and_leaves_no_output(tmp_path):
    (tmp_path / "rails.raw").write_text("stale")
    assert main([str(tmp_path / "absent.raw"), str(tmp_path / "rails.raw")]) == 1
    assert not (tmp_path / "rails.raw").exists()


def test_command_needs_two_files():
    assert main([]) == 2
