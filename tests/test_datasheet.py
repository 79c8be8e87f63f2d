import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
DRAWN = Path("tests/cases/datasheet/drawn.toml")
PLAIN = Path("tests/cases/datasheet/plain.toml")

loader = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(loader)
loader.loader.exec_module(datasheet)


def lines_from(values_path, config_path=DRAWN, pending_path=CASES / "pending"):
    config = datasheet.read_configuration(config_path, ROOT)
    values = datasheet.read_values(values_path, config)
    return datasheet.lines_of(config, values, datasheet.read_pending(pending_path))


def line_of(lines, name, ipd_dc=None):
    chosen = [line for line in lines if line.row.name == name]
    if ipd_dc is not None:
        chosen = [line for line in chosen if line.conditions == (("ipd_dc", ipd_dc),)]
    assert len(chosen) == 1
    return chosen[0]


def figures(line):
    numbers = [value.number for value in line.values]
    return min(numbers), line.typical, max(numbers), datasheet.worst(line)


def reversed_copy(tmp_path):
    header, *rows = (CASES / "values.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join([header, *rows[::-1]]) + "\n")
    return path


def test_source_comes_from_the_configuration_not_the_netlist_column():
    drawn = datasheet.read_configuration(DRAWN, ROOT)
    assert "schematic" in (CASES / "values.csv").read_text()
    assert drawn.source("ac") == "extracted receiver"
    assert drawn.source("model") == "model"
    assert datasheet.read_configuration(PLAIN, ROOT).source("ac") == "schematic"


def test_a_receiver_drawn_in_part_has_no_source(tmp_path):
    text = (ROOT / DRAWN).read_text().replace('layout = "build/gds/{cell}.gds"\n',
                                               '\n[[cell]]\nname = "tia_core"\nlayout = "build/gds/tia_core.gds"\n')
    (tmp_path / "partial.toml").write_text(text.replace("tests/cases/datasheet/", str(ROOT / "tests/cases/datasheet") + "/"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_configuration(tmp_path / "partial.toml", ROOT).source("ac")


def test_source_of_the_project_configurations():
    assert datasheet.read_configuration("signoff/hairo.toml", ROOT).source("eye") == "extracted receiver"
    assert datasheet.read_configuration("signoff/tia_core.toml", ROOT).source("core") == "extracted core"
    assert datasheet.read_configuration("signoff/postamp.toml", ROOT).source("postamp") == "extracted post-amplifier"
    assert datasheet.read_configuration("signoff/hairo_op.toml", ROOT).source("op") == "schematic"
    assert datasheet.read_configuration("signoff/hairo_lrx.toml", ROOT).source("lrx_eye") == (
        "extracted front end, schematic chain bias, limiting amplifier, offset loop")


def test_table_prints_the_source_and_the_run():
    table = datasheet.row_table(lines_from(CASES / "values.csv"))
    zt = next(text for text in table.splitlines() if text.startswith("| `zt` |"))
    assert zt.endswith("| 55.0 | 57.0 | 59.0 | dBOhm | ss_hot | met | extracted receiver | "
                       "`signoff run tests/cases/datasheet/drawn.toml` |")
    model = next(text for text in table.splitlines() if text.startswith("| `model_zt` |"))
    assert model.endswith("| ss_hot | met | model | `signoff run tests/cases/datasheet/drawn.toml` |")


@pytest.mark.parametrize("order", ["written", "reversed"])
def test_min_typ_max_and_worst(order, tmp_path):
    path = CASES / "values.csv" if order == "written" else reversed_copy(tmp_path)
    lines = lines_from(path)
    assert figures(line_of(lines, "zt")) == (55.0, 57.0, 59.0, "ss_hot")
    assert figures(line_of(lines, "noise")) == (1.2, 1.3, 1.5, "ff_cold")
    assert figures(line_of(lines, "eye")) == (60.0, 70.0, 72.0, "ff_cold")
    assert figures(line_of(lines, "loop_pm", 0.0)) == (90.0, 93.0, 94.0, "ff_cold")
    assert figures(line_of(lines, "loop_pm", 0.0002)) == (88.0, 91.0, 92.0, "ff_cold")


def test_mismatch_rows():
    lines = lines_from(CASES / "values.csv")
    # the nominal tt run of the same figure belongs to the eye row
    assert figures(line_of(lines, "eye_mismatch")) == (64.0, 70.0, 68.0, "tt sample 2")
    assert figures(line_of(lines, "offset")) == (-4.5, None, 5.0, "tt, mean + 3 sigma")


def test_status_of_stretch_and_pending_rows():
    lines = lines_from(CASES / "values.csv")
    assert datasheet.status(line_of(lines, "noise_stretch")) == "missed (stretch)"
    assert datasheet.status(line_of(lines, "noise")) == "met"
    model = line_of(lines, "model_bw")
    assert model.values == []
    assert datasheet.status(model) == "open: the model is not fitted yet"
    assert datasheet.parameter(model.row) == "Model bandwidth error"


def test_row_without_value_fails_unless_pending(tmp_path):
    (tmp_path / "pending").write_text("bw_margin   a margin of the project, not a row\n")
    with pytest.raises(datasheet.DatasheetError, match="model_bw has no value"):
        lines_from(CASES / "values.csv", pending_path=tmp_path / "pending")


@pytest.mark.parametrize("case, message", [
    ("garbled_value", "is not a number"),
    ("garbled_fields", "4 fields"),
    ("garbled_corner", "ff_warm is no corner"),
    ("garbled_where", "cannot read the point"),
    ("garbled_header", "first line"),
    ("garbled_unit", "unit 'V'"),
    ("garbled_nan", "not finite"),
    ("missing_corner", "zt has no value at ss_hot"),
    ("missing_sample", "eye_mismatch has no value at tt"),
    ("truncated", "1 fields"),
])
def test_broken_values_fail(case, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        lines_from(CASES / f"{case}.csv")


def test_generator_writes_the_datasheet_and_fails_without_values(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    template = tmp_path / "datasheet.in.md"
    template.write_text("# Sheet\n\n<!-- corners -->\n\n<!-- rows -->\n")
    build = tmp_path / "build"
    output = tmp_path / "datasheet.md"
    arguments = [str(DRAWN), "--template", str(template), "--output", str(output), "--build", str(build),
                 "--pending", str(CASES / "pending")]
    assert datasheet.main(arguments) != 0
    assert not output.exists()

    (build / "drawn" / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", build / "drawn" / "spec" / "values.csv")
    assert datasheet.main(arguments) == 0
    text = output.read_text()
    assert text.splitlines()[0].startswith("<!-- generated by python3 doc/datasheet.py")
    assert "| ss_hot | ss | 1.08 | 85 | wcs | wcs |" in text
    assert "| `bw_margin` | a margin of the project, not a row |" in text
    assert "<!--" not in "".join(text.splitlines()[1:])
    assert datasheet.main([*arguments, "--worst", "zt"]) == 0


def test_template_needs_its_markers(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    template = tmp_path / "datasheet.in.md"
    template.write_text("# Sheet\n\n<!-- rows -->\n")
    build = tmp_path / "build"
    (build / "drawn" / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", build / "drawn" / "spec" / "values.csv")
    arguments = [str(DRAWN), "--template", str(template), "--output", str(tmp_path / "datasheet.md"),
                 "--build", str(build), "--pending", str(CASES / "pending")]
    assert datasheet.main(arguments) != 0
