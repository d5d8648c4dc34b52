import json
import shutil
from pathlib import Path

import pytest

from measure.datasheet import (SECTIONS, DatasheetError, characteristic, row_records, end_marker, figure_of_merit, main,
                               read_values, run_sections, start_marker)

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def markers():
    return "\n\n".join(f"{start_marker(section)}\n{end_marker(section)}" for section in SECTIONS) + "\n"


@pytest.fixture
def case(tmp_path):
    """A copy of the case run, its configuration and an empty datasheet."""
    shutil.copytree(CASE, tmp_path / "case")
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text("# albvga\n\n" + markers())
    return tmp_path / "case", datasheet


def arguments(case):
    folder, datasheet = case
    return [str(folder / "albvga.toml"), str(folder / "signoff"), str(datasheet)]


def records(*pairs):
    return [{"row": "r", "where": where, "value": value, "unit": "dB", "netlist": "schematic"}
            for where, value in pairs]


@pytest.mark.parametrize("pairs", [
    (("tt", 39.87), ("ss_cold", 45.44), ("ff_hot", 36.18)),
    (("ff_hot", 36.18), ("ss_cold", 45.44), ("tt", 39.87)),
])
def test_min_typical_and_max_in_both_orders(pairs):
    assert characteristic(records(*pairs)) == (36.18, 39.87, 45.44, "three corners")


@pytest.mark.parametrize("pairs", [
    (("tt sample 1", 4.91), ("tt sample 2", 20.73), ("tt sample 3", 1.862)),
    (("tt sample 3", 1.862), ("tt sample 2", 20.73), ("tt sample 1", 4.91)),
])
def test_samples_give_min_and_max_without_a_typical(pairs):
    assert characteristic(records(*pairs)) == (1.862, None, 20.73, "3 samples at tt")


def test_a_sigma_is_the_typical_figure():
    assert characteristic(records(("tt, sigma of 30 samples", 47.38))) == (
        None, 47.38, None, "sigma of 30 samples at tt")


def test_figure_of_merit_gives_the_papers_own_figure():
    # Table 3: 48 dB, 3 MHz, 0.549 mW and 0.0045 mm2 give 58287.8
    assert figure_of_merit(48, 3, 0.549, 0.0045) == pytest.approx(58287.8, abs=0.1)


def test_case_run_fills_every_table(case):
    print("datasheet: filling from the case run")
    sections = run_sections(*arguments(case)[:2])
    electrical = "\n".join(sections["electrical"])
    assert ("| Gain span | VCTRL = VBIAS +- 350 mV, 100 kHz | 36.18 | 39.87 | 45.44 | dB | "
            "vga_core extracted, five corners |") in electrical
    # the case lists bandwidth with its largest value first and its smallest last
    assert "| -3 dB bandwidth | maximum gain, 200 fF per side | 1.237 | 1.625 | 1.702 | MHz |" in electrical
    assert "| Minimum gain | VCTRL = VBIAS - 350 mV, 100 kHz | -15.34 | -12.23 | -9.71 | dB |" in electrical
    assert "| Phase margin, lowest loop |" in electrical and "| 55.84 | 60.65 | 63.3 | deg |" in electrical
    assert "| Supply power | worst over 9 control levels |  | 0.6212 |  | mW | vga_core extracted, tt |" in electrical
    assert "| 1.862 |  | 20.73 | mV | vga_core extracted, 3 samples at tt |" in electrical
    assert "|  | 47.38 |  | mV | vga_core extracted, sigma of 3 samples at tt |" in electrical

    model = "\n".join(sections["model"])
    assert "| a | 1/V | 2.36 | 2.46 | 2.56 | 2.66 | 2.76 |" in model
    assert "| pole | MHz | 1.584 | 1.684 | 1.784 | 1.884 | 1.984 |" in model
    assert "| input_noise | nV/rtHz | 46 | 56 | 66 | 76 | 86 |" in model
    assert "| gain_error_db (model_agreement) | dB | 0.116 | 0.42 | 0.21 | 0.35 | 0.28 |" in model

    comparison = "\n".join(sections["comparison"])
    fom = 39.87 * 1.625 / (0.6212 * 0.08535594625)
    assert f"| {fom:,.0f} |" in comparison
    assert "| Tunable gain (dB) | 48 | 39.9 | 36.2 to 45.4 |" in comparison
    assert "| Area (mm2) | 0.0045, core | 0.0854, vga_core alone |  |" in comparison


def test_main_writes_between_the_markers_and_keeps_the_rest(case, capsys):
    _, datasheet = case
    datasheet.write_text("# albvga\n\nkept before\n\n" + markers() + "\nkept after\n")
    assert main(arguments(case)) == 0
    text = datasheet.read_text()
    assert "kept before" in text and text.endswith("kept after\n")
    assert "| Gain span |" in text and "| kappa |" in text and "| 1,222 |" in text
    assert "wrote" in capsys.readouterr().out


def test_blank_tables_carry_no_figures_of_albvga(case):
    _, datasheet = case
    assert main(["--blank", str(datasheet)]) == 0
    text = datasheet.read_text()
    assert text.count("filled by `make datasheet` from a whole `signoff run`") == 3
    assert "| Tunable gain (dB) | 48 |  |  |" in text
    assert "39.87" not in text


def test_missing_values_fail(case, capsys):
    folder, _ = case
    (folder / "signoff" / "albvga" / "spec" / "values.csv").unlink()
    assert main(arguments(case)) == 1
    assert "values.csv" in capsys.readouterr().err


def test_missing_row_fails(case, capsys):
    folder, datasheet = case
    path = folder / "signoff" / "albvga" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("noise,")))
    before = datasheet.read_text()
    assert main(arguments(case)) == 1
    assert "no record of row noise" in capsys.readouterr().err
    assert datasheet.read_text() == before


def test_missing_corner_fails(case, capsys):
    folder, _ = case
    path = folder / "signoff" / "albvga" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("gain_max,ff_hot,20.84,dB,schematic\n", ""))
    assert main(arguments(case)) == 1
    assert "row gain_max has 0 records at ff_hot" in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [
    ("gain_span,tt,39.8x7,dB,schematic", "is not a number"),
    ("gain_span,tt,39.87,dB", "4 fields where 5 belong"),
    ("gain_span,tt corner,39.87,dB,schematic", "neither a corner nor a sample"),
])
def test_garbled_line_fails(case, capsys, line, message):
    folder, _ = case
    path = folder / "signoff" / "albvga" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("gain_span,tt,39.87,dB,schematic", line))
    assert main(arguments(case)) == 1
    error = capsys.readouterr().err
    assert "values.csv, line 2" in error and message in error


def test_garbled_values_read_directly_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row;where;value\n")
    with pytest.raises(DatasheetError, match="header"):
        read_values(str(path), CORNERS)


def test_missing_parameters_fail(case, capsys):
    folder, _ = case
    (folder / "signoff" / "albvga" / "spec" / "model" / "ss_hot" / "model_parameters.json").unlink()
    assert main(arguments(case)) == 1
    error = capsys.readouterr().err
    assert "ss_hot" in error and "model_parameters.json" in error


def test_garbled_parameters_fail(case, capsys):
    folder, _ = case
    (folder / "signoff" / "albvga" / "spec" / "model" / "tt" / "model_parameters.json").write_text('{"corner": "tt", "a": ')
    assert main(arguments(case)) == 1
    assert "not valid JSON" in capsys.readouterr().err


def test_parameters_of_another_corner_fail(case, capsys):
    folder, _ = case
    path = folder / "signoff" / "albvga" / "spec" / "model" / "ff_hot" / "model_parameters.json"
    parameters = json.loads(path.read_text())
    parameters["corner"] = "ff_cold"
    path.write_text(json.dumps(parameters))
    assert main(arguments(case)) == 1
    assert "corner 'ff_cold', not ff_hot" in capsys.readouterr().err


def test_parameter_without_a_number_fails(case, capsys):
    folder, _ = case
    path = folder / "signoff" / "albvga" / "spec" / "model" / "tt" / "model_parameters.json"
    parameters = json.loads(path.read_text())
    del parameters["pole"]
    path.write_text(json.dumps(parameters))
    assert main(arguments(case)) == 1
    assert "lack pole" in capsys.readouterr().err


def test_missing_area_fails(case, capsys):
    folder, _ = case
    (folder / "signoff" / "vga_core" / "report.json").write_text('{"figures": {}}')
    assert main(arguments(case)) == 1
    assert "vga_core.area_um2" in capsys.readouterr().err


def test_datasheet_without_markers_fails(case, capsys):
    _, datasheet = case
    datasheet.write_text("# albvga\n\nno tables\n")
    assert main(arguments(case)) == 1
    assert "markers" in capsys.readouterr().err


def test_project_datasheet_has_every_marker_pair():
    text = (ROOT / "doc" / "datasheet.md").read_text()
    for section in SECTIONS:
        assert text.count(start_marker(section)) == 1 and text.count(end_marker(section)) == 1, section


def test_project_configuration_has_every_row_the_datasheet_reads(monkeypatch):
    from measure.datasheet import DERIVED, ELECTRICAL, derived_sources
    from measure.results import read_rows
    monkeypatch.chdir(ROOT)
    rows = {row["name"]: row for row in read_rows("signoff/albvga.toml")["spec"]}
    wanted = {name for name, _, _ in ELECTRICAL if name not in DERIVED} | {"model_agreement"}
    for name in DERIVED:
        wanted |= set(derived_sources(name, rows))
    assert wanted <= set(rows), sorted(wanted - set(rows))
    assert len(derived_sources("pm_lowest", rows)) == 11


# mismatch rows that run at two corners
@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_samples_at_two_corners_give_their_range(order):
    row = {"name": "offset_span", "samples": 2, "corners": list(order)}
    values = {"tt": (38.0, 41.0), "ss_cold": (43.0, 36.5)}
    records = [{"row": "offset_span", "where": f"{corner} sample {index + 1}", "value": value,
                "unit": "dB", "netlist": "schematic"}
               for corner in order for index, value in enumerate(values[corner])]
    found = row_records({"offset_span": records}, "offset_span", row, ["tt", "ss_cold"])
    low, typical, high, taken = characteristic(found)
    assert (low, typical, high) == (36.5, None, 43.0)
    assert taken == f"4 samples at {order[0]} and {order[1]}"


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_sigma_at_two_corners_keeps_tt_as_typical(order):
    row = {"name": "offset_vos_input", "samples": 30, "statistic": "sigma", "corners": list(order)}
    values = {"tt": 1.73, "ss_cold": 1.34}
    records = [{"row": "offset_vos_input", "where": f"{corner}, sigma of 30 samples", "value": values[corner],
                "unit": "mV", "netlist": "schematic"} for corner in order]
    low, typical, high, taken = characteristic(row_records({"offset_vos_input": records}, "offset_vos_input",
                                                           row, ["tt", "ss_cold"]))
    assert (low, typical, high) == (1.34, 1.73, 1.73)
    assert taken == f"sigma of 30 samples at {order[0]} and {order[1]}"


def test_samples_short_of_a_corner_fail():
    row = {"name": "offset_span", "samples": 2, "corners": ["tt", "ss_cold"]}
    records = [{"row": "offset_span", "where": f"tt sample {index}", "value": 40.0, "unit": "dB",
                "netlist": "schematic"} for index in (1, 2)]
    with pytest.raises(DatasheetError, match="where 4 samples belong"):
        row_records({"offset_span": records}, "offset_span", row, ["tt", "ss_cold"])
