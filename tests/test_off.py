import pytest

from hairo import off
from hairo.table import MeasurementError


def write_nodes(folder, lines):
    (folder / "nodes.txt").write_text("\n".join(lines) + "\n")


def test_highest_receiver_node_against_the_supply(tmp_path):
    write_nodes(tmp_path, ["vdd = 1.200000e+00", "host = 1.200000e+00", "iin = 8.0e-02",
                           "xdut.xfe.outa = 1.1999e+00", "xdut.xfe.xcore.y = 0.0", "vsupply#branch = 1.9e-07",
                           "n.xdut.xfe.xr1.nr1#flow(b_re2) = 1.5"])
    figures = off.measure(tmp_path)
    assert figures["top_headroom_mv"] == pytest.approx(0.1)
    assert figures["bottom_mv"] == pytest.approx(0.0)


def test_a_node_over_the_supply_gives_negative_headroom(tmp_path):
    write_nodes(tmp_path, ["vdd = 1.08", "iin = 1.5360", "xdut.xfe.outa = 1.08"])
    assert off.measure(tmp_path)["top_headroom_mv"] == pytest.approx(-456.0)


def test_no_node_inside_the_receiver_is_an_error(tmp_path):
    write_nodes(tmp_path, ["vdd = 1.2", "iin = 0.1"])
    with pytest.raises(MeasurementError):
        off.measure(tmp_path)


def test_an_unparsed_value_is_an_error(tmp_path):
    write_nodes(tmp_path, ["vdd = 1.2", "xdut.a = nonsense"])
    with pytest.raises(MeasurementError):
        off.measure(tmp_path)
