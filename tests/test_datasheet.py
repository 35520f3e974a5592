# ------------------------------------------------------------------------------
# test_datasheet.py  known answers for the datasheet generator's readers
# ------------------------------------------------------------------------------

import importlib.util
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
RUN = os.path.join(CASES, "run")

specification = importlib.util.spec_from_file_location("datasheet", os.path.join(ROOT, "doc", "datasheet.py"))
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError

KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or sys.executable


# --- post.log -------------------------------------------------------------------

def test_post_log_known_answer():
    figures = datasheet.read_post_log(os.path.join(RUN, "spec", "ratio", "typical", "post.log"))
    assert figures == {"drift_15u_pct": [0.025], "ratio_15u": [0.000998833], "t_start_us": [0.5, 0.0]}


def test_post_log_garbled_line_fails():
    with pytest.raises(DatasheetError, match="garbled_post.log:2: not a `name = value` line"):
        datasheet.read_post_log(os.path.join(CASES, "garbled_post.log"))


def test_post_log_bad_number_fails():
    with pytest.raises(DatasheetError, match="'0.00099.8' is not a number"):
        datasheet.read_post_log(os.path.join(CASES, "bad_number_post.log"))


def test_post_log_missing_fails():
    with pytest.raises(DatasheetError, match="nowhere/post.log"):
        datasheet.read_post_log(os.path.join(CASES, "nowhere", "post.log"))


def test_single_figure_repeated_fails():
    path = os.path.join(RUN, "spec", "ratio", "typical", "post.log")
    figures = datasheet.read_post_log(path)
    assert datasheet.single(figures, "drift_15u_pct", path) == 0.025
    with pytest.raises(DatasheetError, match="2 values of t_start_us"):
        datasheet.single(figures, "t_start_us", path)
    with pytest.raises(DatasheetError, match="no figure gain_mv_per_nc"):
        datasheet.single(figures, "gain_mv_per_nc", path)


# --- results table ---------------------------------------------------------------

def table_of(values_path):
    config = datasheet.configuration(os.path.join(CASES, "config.toml"))
    values = datasheet.read_values(values_path)
    return datasheet.results(RUN, config, values)


def test_results_known_answer():
    corners, lines = table_of(os.path.join(RUN, "spec", "values.csv"))
    assert corners == ["typical", "slow"]
    assert lines[0] == ["copy_ratio_15u", "at most 0.1", "%", "0.025", "0.0125", "extracted copy", "ratio"]
    assert lines[1] == ["residual_15u", "-0.1 to 0.1", "% of pulse charge",
                        "mean 0.0025, sigma 0.00129, mean and three sigma from -0.00137 to 0.00637 (4 samples)",
                        "", "extracted core", "residual"]
    assert lines[2] == ["snkd_drain_source", "at most 3.3", "V", "2.5, 2.75", "3, 2", "schematic", "overvoltage"]


def test_results_disagreeing_values_fail():
    with pytest.raises(DatasheetError, match="row copy_ratio_15u at slow"):
        table_of(os.path.join(CASES, "values_disagree.csv"))


def test_results_missing_bench_fails(tmp_path):
    config = datasheet.configuration(os.path.join(CASES, "config.toml"))
    config["spec"].append({"name": "power", "figure": "power.supply_uw", "max": 130, "unit": "uW"})
    with pytest.raises(DatasheetError, match="spec/power: no such bench folder"):
        datasheet.results(RUN, config, datasheet.read_values(os.path.join(RUN, "spec", "values.csv")))


def test_results_without_model_leaves_out_model_rows():
    config = datasheet.configuration(os.path.join(CASES, "config.toml"))
    config["spec"].append({"name": "model_agreement", "figure": "model.agreement_pct", "max": 5, "unit": "%"})
    values = datasheet.read_values(os.path.join(RUN, "spec", "values.csv"))
    with pytest.raises(DatasheetError, match="spec/model: no such bench folder"):
        datasheet.results(RUN, config, values)
    _, lines = datasheet.results(RUN, config, values, without_model=True)
    assert lines[-1] == ["model_agreement", "at most 5", "%", "not in this run", "", "model against extracted core", "model"]


def test_spread_known_answer():
    mean, sigma, low, high = datasheet.spread([0.004, 0.001, 0.003, 0.002])
    assert mean == pytest.approx(0.0025)
    assert sigma == pytest.approx(0.00129099, rel=1e-5)
    assert (low, high) == pytest.approx((0.0025 - 3 * 0.00129099, 0.0025 + 3 * 0.00129099), rel=1e-5)
    with pytest.raises(DatasheetError):
        datasheet.spread([0.001])


def test_values_garbled_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncopy_ratio_15u,typical,six,%,schematic\n")
    with pytest.raises(DatasheetError, match="values.csv:2: 'six' is not a number"):
        datasheet.read_values(str(path))


def test_view_text():
    assert datasheet.view_text([]) == "schematic"
    assert datasheet.view_text(["copy"]) == "extracted copy"
    assert datasheet.view_text(["capbank", "copy", "integrator"]) == "extracted core"
    assert datasheet.view_text(["integrator", "capbank"]) == "extracted integrator and capbank"


# --- model -----------------------------------------------------------------------

def test_model_known_answer():
    model = datasheet.model_corner(os.path.join(CASES, "modelrun"), "typical")
    assert model["gain"] == 163.0
    assert model["budget"]["15u"] == {"copy ratio": 0.004, "leakage": -0.003}
    assert datasheet.budget_lines(model["budget"])[-1] == ["sum", "+0.001", "+0.0005"]
    assert model["noise"] == {"15u": 0.02, "150u": 0.01}


def test_budget_total_is_its_own_row():
    budget = {"15u": {"leakage": -0.003, "total": -0.0028}, "150u": {"leakage": 0.001, "total": 0.0012}}
    lines = datasheet.budget_lines(budget)
    assert lines == [["leakage", "-0.003", "+0.001"], ["every term at once", "-0.0028", "+0.0012"]]


def test_model_missing_key_fails():
    with pytest.raises(DatasheetError, match="slow/model.json: no number under snr_0p01pct"):
        datasheet.model_corner(os.path.join(CASES, "modelrun"), "slow")


def test_model_missing_file_fails():
    with pytest.raises(DatasheetError, match="fast/model.json"):
        datasheet.model_corner(os.path.join(CASES, "modelrun"), "fast")


def test_model_records_short_residual_fails(tmp_path):
    (tmp_path / "linearity.json").write_text(json.dumps(
        {"amplitude_ua": [15, 150], "imbalance_pct": [-1, 1], "reading_mv": [[-50, 50], [-500, 500]]}))
    (tmp_path / "gain.json").write_text(json.dumps(
        {"amplitude_ua": list(range(10)), "gain_mv_per_nc": [163.0] * 10}))
    (tmp_path / "residual.json").write_text(json.dumps({"15u": [0.001] * 999, "150u": [0.001] * 1000}))
    with pytest.raises(DatasheetError, match="15u holds 999 values, 1000 expected"):
        datasheet.model_records(str(tmp_path))


# --- drawn core ------------------------------------------------------------------

def test_boxes_known_answer():
    with open(os.path.join(CASES, "boxes.txt")) as handle:
        boxes = datasheet.parse_boxes(handle.read())
    assert boxes["integrator"] == pytest.approx((13.0, 17.6))
    assert datasheet.core_area(boxes) == pytest.approx(45.8 * 17.6 + 13.0 * 17.6 + 412.2 * 334.2)


def test_boxes_garbled_line_fails():
    with open(os.path.join(CASES, "garbled_boxes.txt")) as handle:
        text = handle.read()
    with pytest.raises(DatasheetError, match="5 fields expected"):
        datasheet.parse_boxes(text)


GDS_SCRIPT = """
import sys
import klayout.db as db
for name in ("copy", "integrator", "capbank"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    layer = layout.layer(8, 0)
    cell.shapes(layer).insert(db.DBox(-2, 1, 8, 21))
    cell.shapes(layer).insert(db.DBox(5, 0, 30, 4))
    layout.write(f"{sys.argv[1]}/{name}.gds")
"""


def test_cell_boxes_from_gds(tmp_path):
    subprocess.run([KLAYOUT_PYTHON, "-c", GDS_SCRIPT, str(tmp_path)], check=True)
    boxes = datasheet.cell_boxes(str(tmp_path), KLAYOUT_PYTHON)
    assert boxes == {name: pytest.approx((32.0, 21.0)) for name in ("copy", "integrator", "capbank")}


def test_cell_boxes_missing_gds_fails(tmp_path):
    with pytest.raises(DatasheetError, match="copy.gds: no such file"):
        datasheet.cell_boxes(str(tmp_path), KLAYOUT_PYTHON)


def test_cell_boxes_garbled_gds_fails(tmp_path):
    for name in ("copy", "integrator", "capbank"):
        (tmp_path / f"{name}.gds").write_bytes(b"not a stream file")
    with pytest.raises(DatasheetError, match="could not read the GDS"):
        datasheet.cell_boxes(str(tmp_path), KLAYOUT_PYTHON)


# --- generated sections ------------------------------------------------------------

def test_sections_replaced_and_text_kept():
    with open(os.path.join(CASES, "document.md")) as handle:
        text = handle.read()
    sections = {"results": "new table\n", "area": "1 mm2\n"}
    done = datasheet.replace_sections(text, sections, "test run")
    assert "old table" not in done
    assert "Hand-written text stays." in done
    assert ("<!-- BEGIN results: generated by doc/datasheet.py from the run test run; "
            "edit the generator, not this part -->\nnew table\n<!-- END results -->") in done
    assert datasheet.replace_sections(done, sections, "test run") == done


def test_sections_missing_marker_fails():
    with open(os.path.join(CASES, "document.md")) as handle:
        text = handle.read()
    with pytest.raises(DatasheetError, match="0 marked sections noise"):
        datasheet.replace_sections(text, {"noise": "sigma"}, "test run")


def test_command_bench_figures_come_from_its_log(tmp_path):
    (tmp_path / "command.log").write_text("failures = 0\nchecks = 120\n")
    path = datasheet.figure_log(str(tmp_path))
    assert path.endswith("command.log")
    assert datasheet.read_post_log(path) == {"failures": [0.0], "checks": [120.0]}
    (tmp_path / "post.log").write_text("checks = 7\n")
    assert datasheet.figure_log(str(tmp_path)).endswith("post.log")


def test_figures_that_the_deck_prints_come_from_its_run_log(tmp_path):
    (tmp_path / "post.log").write_text("vds_max_v = 2.15\n")
    (tmp_path / "run.log").write_text("Circuit: overvoltage\ncompliance_mv = 0.0814\nnote = text\n"
                                      "vds_max_v = 9\n")
    figures = datasheet.run_figures(str(tmp_path))
    assert figures == {"vds_max_v": [2.15], "compliance_mv": [0.0814]}
    (tmp_path / "run.log").write_text("Circuit: overvoltage\n")
    with pytest.raises(DatasheetError, match="no figure compliance_mv"):
        datasheet.figure_of(datasheet.run_figures(str(tmp_path)), "compliance_mv", str(tmp_path))
