"""Datasheet row tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))
import datasheet_rows  # noqa: E402
from datasheet_rows import RowsError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet_rows"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def spec_folder(case, name="velsel"):
    return case / "runs" / name / "spec"


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def by_name(case, name="velsel"):
    lines = datasheet_rows.gather(name, spec_folder(case, name), case)
    return {line.spec.name: line for line in lines}


def reverse_values(path):
    header, *records = path.read_text().splitlines()
    path.write_text("\n".join([header, *reversed(records)]) + "\n")


# Known answers

@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_known_answer_in_either_order(case, order):
    if order == "reversed":
        reverse_values(spec_folder(case) / "values.csv")
    lines = by_name(case)
    ron, gap = datasheet_rows.cells(lines["ron_max"]), datasheet_rows.cells(lines["bbm_gap"])
    print(f"{order}: ron {ron}")
    print(f"{order}: gap {gap}")
    assert ron[1:8] == ["at most 150", "Ohm", "13.974", "13.974", "21.113", "ss_hot",
                        "extracted array, other blocks schematic"]
    assert gap[3:7] == ["41.245", "42.934", "42.934", "ff_hot"]


def test_worst_of_max_min_and_window_rows(case):
    lines = by_name(case)
    worst = {name: datasheet_rows.worst_text(line) for name, line in lines.items()}
    print(f"worst: {worst}")
    assert worst["ron_max"] == "ss_hot"
    assert worst["bbm_gap"] == "ff_hot"
    assert worst["bbm_gap_mismatch"] == "tt sample 2"
    assert worst["bbm_close_window"] == "ff_hot"
    assert worst["leak_hot"] == "ff_cold temp=125, ff_hot temp=125"


def test_typical_only_outside_mismatch(case):
    lines = by_name(case)
    assert lines["leak_hot"].typical == 4.01229
    assert lines["bbm_gap_mismatch"].typical is None
    assert lines["bbm_close_window"].typical is None
    assert datasheet_rows.cells(lines["bbm_close_window"])[4] == ""


def test_sources_and_unmeasured_rows(case):
    lines = by_name(case)
    sources = {name: line.source for name, line in lines.items()}
    print(f"velsel sources: {sources}")
    assert sources["bbm_close_window"] == "schematic"
    assert sources["model_agree"] == "model"
    assert sources["logic_bench"] == "RTL in Icarus"
    assert sources["flow_setup"] == "stock OpenROAD flow"
    model = datasheet_rows.cells(lines["model_agree"])
    assert model[3:6] == ["not measured"] * 3
    assert model[-1] == "not measured"
    assert lines["flow_setup"].spec.description == "Worst setup slack | slow and fast corners"

    array = {name: line.source for name, line in by_name(case, "velsel_array").items()}
    print(f"velsel_array sources: {array}")
    assert array == {"array_ron_max": "extracted array", "latchup_tie_distance": "drawn layout", "array_area": "LVS"}


def test_schematic_run_of_the_whole_circuit(case):
    for path in (spec_folder(case) / "ron").glob("*/cells.spice"):
        path.write_text("* The cells of bench ron\n* velsel_array\n")
    assert by_name(case)["ron_max"].source == "schematic"


# Failures

@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_file_fails(case, name):
    (spec_folder(case) / name).unlink()
    with pytest.raises(RowsError, match=name):
        by_name(case)


def test_missing_run_folder_fails(case):
    shutil.rmtree(spec_folder(case) / "ron" / "tt")
    with pytest.raises(RowsError, match="cells.spice"):
        by_name(case)


@pytest.mark.parametrize("name, old, new, message", [
    ("table.md", "| Break-before-make gap | at least 20 |", "| Break-before-make gap at least 20 |", r"table.md:4: \d cells"),
    ("table.md", "| ff_hot | 41.245 | 42.934 |", "| ff_hot | 41.245 | 42.9x |", r"table.md:4: greatest '42.9x'"),
    ("table.md", "|---|---|", "|===|---|", "table.md:2"),
    ("values.csv", "bbm_gap,tt,42.934,ns", "bbm_gap,tt,none,ns", "values.csv:4: value 'none'"),
    ("values.csv", "bbm_gap,tt,42.934,ns", "bbm_gap,tt,nan,ns", "values.csv:4: value 'nan' is not finite"),
    ("values.csv", "ron_max,tt,13.9741,Ohm,schematic", "ron_max,tt,13.9741,Ohm", "values.csv:2: 4 fields"),
    ("values.csv", "ron_max,tt,13.9741,Ohm,schematic", "ron_max,tt,13.9741,Ohm,drawn", "values.csv:2: netlist"),
])
def test_garbled_line_fails(case, name, old, new, message):
    edit(spec_folder(case) / name, old, new)
    with pytest.raises(RowsError, match=message):
        by_name(case)


def test_row_in_values_only_fails(case):
    edit(spec_folder(case) / "table.md", "| Break-before-make gap | at least 20 | 41.245 | ns | ff_hot | 41.245 | 42.934 | met on the schematic |\n", "")
    with pytest.raises(RowsError, match="values.csv:4: row bbm_gap is not in"):
        by_name(case)


def test_row_in_configuration_only_fails(case):
    edit(spec_folder(case) / "table.md", "| Model THD against the transistors | at most 3 |  | dB |  |  |  | not measured |\n", "")
    with pytest.raises(RowsError, match="lacks the rows model_agree"):
        by_name(case)


def test_partial_table_lists_rows_not_run(case):
    edit(spec_folder(case) / "table.md", "| Model THD against the transistors | at most 3 |  | dB |  |  |  | not measured |\n", "")
    lines = {line.spec.name: line for line in datasheet_rows.gather("velsel", spec_folder(case), case, partial=True)}
    model = datasheet_rows.cells(lines["model_agree"])
    print(f"not run: {model}")
    assert model[3:] == ["not measured"] * 3 + ["", "model", "not run"]
    assert len(lines) == 8


def test_row_in_table_only_fails(case):
    edit(spec_folder(case) / "values.csv", "bbm_gap,tt,42.934,ns,schematic\nbbm_gap,ff_hot,41.245,ns,schematic\n", "")
    with pytest.raises(RowsError, match=r"table.md:4: bbm_gap has a worst value but no line"):
        by_name(case)


def test_value_of_an_unknown_row_fails(case):
    edit(spec_folder(case) / "values.csv", "bbm_gap,tt,", "bbm_gap_old,tt,")
    with pytest.raises(RowsError, match="values.csv:4: row bbm_gap_old"):
        by_name(case)


def test_values_of_an_unmeasured_row_fail(case):
    with open(spec_folder(case) / "values.csv", "a") as stream:
        stream.write("model_agree,tt,1.2,dB,configured\n")
    with pytest.raises(RowsError, match="model_agree has values"):
        by_name(case)


def test_table_disagreeing_with_values_fails(case):
    edit(spec_folder(case) / "values.csv", "ron_max,ss_hot,21.1126", "ron_max,ss_hot,21.2")
    with pytest.raises(RowsError, match="worst 21.113, but values.csv gives 21.2"):
        by_name(case)


def test_moved_limit_fails(case):
    edit(case / "signoff" / "velsel.rows.toml", "max = 150", "max = 100")
    with pytest.raises(RowsError, match="at most 100"):
        by_name(case)


# Whole command

def run_tool(case, *extra):
    command = [sys.executable, str(TOOLS / "datasheet_rows.py"), str(case / "runs"), "--project", str(case),
               "--run", "signoff run on a test case", "--record", str(case / "rows.rst"), *extra]
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def test_command_writes_the_page(case):
    done = run_tool(case)
    assert done.returncode == 0
    text = (case / "rows.rst").read_text()
    assert text.startswith(".. Generated by ``python3 tools/datasheet_rows.py ")
    assert text.count("Run: signoff run on a test case.") == 1
    assert "Worst setup slack \\| slow and fast corners" in text
    assert "     - not measured (stretch)" not in text
    assert "     - missed on the schematic (stretch)" in text


def test_command_fails_loudly(case):
    (spec_folder(case, "velsel_array") / "values.csv").unlink()
    done = run_tool(case)
    assert done.returncode != 0
    assert "velsel_array/spec/values.csv" in done.stderr
    assert not (case / "rows.rst").exists()


def test_two_values_at_one_corner_keep_the_worse_as_typical():
    spec = datasheet_rows.Spec(name="iq", figure="iq.iq_ua", about="Quiescent current", unit="uA", low=None,
                               high=30.0, bench=None)
    entry = datasheet_rows.Entry(spec, "met", "schematic", values=[
        datasheet_rows.Value(2, "tt", 2.0001, "uA", "schematic"),
        datasheet_rows.Value(3, "tt", 2.0005, "uA", "schematic")])
    assert entry.typical == 2.0005
    entry.values.reverse()
    assert entry.typical == 2.0005
