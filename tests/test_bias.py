from pathlib import Path

import pytest

from hairo import bias
from hairo.table import MeasurementError

CASES = Path(__file__).parent / "cases"
NOMINAL = {"core": 20e-6, "postamp": 20e-6, "buffer": 20e-6, "dcoc": 10e-6}


def write_point(path, currents):
    names = ["vdd"] + list(currents)
    path.write_text(" " + " ".join(names) + "\n " + " ".join(f"{value:.10e}" for value in [1.2, *currents.values()])
                    + "\n")


def test_exact_currents_give_no_error():
    assert bias.worst_error(NOMINAL)[0] == pytest.approx(0.0, abs=1e-12)


def test_a_leg_at_half_its_current_is_a_fifty_percent_error():
    currents = dict(NOMINAL, buffer=10e-6)
    assert bias.worst_error(currents) == (pytest.approx(0.5), "buffer")


@pytest.mark.parametrize("core, dcoc, worst, name", [(1.04, 0.94, 0.06, "dcoc"), (1.06, 0.96, 0.06, "core")])
def test_the_larger_error_of_either_sign_is_the_worst(core, dcoc, worst, name):
    currents = dict(NOMINAL, core=core * 20e-6, dcoc=dcoc * 10e-6)
    error, which = bias.worst_error(currents)
    assert error == pytest.approx(worst)
    assert which == name


def test_a_missing_output_fails():
    currents = dict(NOMINAL)
    del currents["postamp"]
    with pytest.raises(MeasurementError):
        bias.worst_error(currents)


def test_measure_reads_one_operating_point(tmp_path):
    write_point(tmp_path / "bias.dat", dict(NOMINAL, postamp=20.6e-6))
    figures = bias.measure(tmp_path)
    assert figures["err_pct"] == pytest.approx(3.0)
    assert figures["postamp_ua"] == pytest.approx(20.6)
    assert figures["dcoc_ua"] == pytest.approx(10.0)


def test_two_rows_fail(tmp_path):
    path = tmp_path / "bias.dat"
    write_point(path, NOMINAL)
    path.write_text(path.read_text() + " 1.2 2e-05 2e-05 2e-05 1e-05\n")
    with pytest.raises(MeasurementError):
        bias.measure(tmp_path)


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_broken_input_fails(case):
    with pytest.raises(MeasurementError):
        bias.measure(CASES / case)


def test_command_line_exit_code(tmp_path, capsys):
    assert bias.main_wrapper(bias.measure, ["bias", str(CASES / "garbled")]) == 1
    write_point(tmp_path / "bias.dat", NOMINAL)
    assert bias.main_wrapper(bias.measure, ["bias", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["core_ua"]) == pytest.approx(20.0)
