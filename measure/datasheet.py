"""Datasheet tables from a whole signoff run"""

import csv
import json
import math
import os
import re
import sys
import tomllib

from measure.model import PARAMETERS_FILE, ParametersError
from measure.model import read_parameters as model_parameters
from measure.results import netlist_text, read_rows

FILLED_BY = "This table is filled by `make datasheet` from a whole `signoff run` of signoff/albvga.toml."
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
STATISTIC = re.compile(r"^(\w+), (\w+) of (\d+) samples$")
COUNTS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five"}

# electrical characteristics: signoff row, parameter, conditions
ELECTRICAL = (
    ("gain_max", "Maximum gain", "VCTRL = VBIAS + 350 mV, 100 kHz"),
    ("gain_min", "Minimum gain", "VCTRL = VBIAS - 350 mV, 100 kHz"),
    ("gain_span", "Gain span", "VCTRL = VBIAS +- 350 mV, 100 kHz"),
    ("gain_linearity", "Gain error from its best straight line",
     "largest distance from the least-squares line through 15 points, 50 mV apart"),
    ("bandwidth", "-3 dB bandwidth", "maximum gain, 200 fF per side"),
    ("noise", "Input-referred noise", "maximum gain, 200 kHz, source resistors excluded"),
    ("thd_max_gain", "THD", "maximum gain, 100 kHz, 400 mVpp differential output"),
    ("thd_min_gain", "THD", "minimum gain, 100 kHz, 400 mVpp differential input"),
    ("output_cm", "Output common mode from VBIAS", "9 control levels, and a 400 mVpp tone at maximum gain"),
    ("power", "Supply power", "worst over 9 control levels"),
    ("output_cm_mismatch", "Output common mode from VBIAS, mismatch", "both ends of the control range"),
    ("offset_sigma", "Differential output offset, sigma", "maximum gain, untrimmed"),
    ("offset_span", "Gain span, mismatch", "VCTRL = VBIAS +- 350 mV"),
    ("offset_gain_min", "Minimum gain, sigma", "VCTRL = VBIAS - 350 mV"),
    ("offset_gain_max", "Maximum gain, sigma", "VCTRL = VBIAS + 350 mV"),
    ("cm_loop_gain", "Common-mode loop gain", "lowest frequency, worst of VCTRL minimum, mid and maximum"),
    ("pm_lowest", "Phase margin, lowest loop", "every loop, worst of VCTRL minimum, mid and maximum"),
)

# rows made from others at each corner; a string names every row that begins with it
DERIVED = {
    "gain_min": (("gain_max", "gain_span"), lambda values: values[0] - values[1]),
    "pm_lowest": ("pm_", min),
}

# model parameters: key, unit, scale
PARAMETERS = (
    ("a", "1/V", 1.0),
    ("kappa", "", 1.0),
    ("inversion_n", "", 1.0),
    ("inversion_p", "", 1.0),
    ("generator_residual_db", "dB", 1.0),
    ("b", "", 1.0),
    ("gm_compression", "", 1.0),
    ("ro_exponent", "", 1.0),
    ("pole", "MHz", 1e-6),
    ("pole_exponent", "", 1.0),
    ("input_noise", "nV/rtHz", 1e9),
    ("swing", "V", 1.0),
    ("vdd", "V", 1.0),
)

# Yang and Wang, Section 3, Table 2 and Table 3
PAPER = {
    "gain_min": -3.0, "gain_max": 45.0, "bandwidth": 3.0, "thd": -42.0, "noise": "2.5 uV/rtHz",
    "power": (0.433, 0.549), "area_mm2": 0.0045, "fom": 58287.8,
}

SECTIONS = ("electrical", "model", "comparison")


class DatasheetError(Exception):
    """A run that cannot fill the datasheet."""


def start_marker(section):
    return f"<!-- {section}: written by `make datasheet` from a whole `signoff run`; do not edit by hand -->"


def end_marker(section):
    return f"<!-- end of {section} -->"


def number(value, digits=4):
    return f"{value:.{digits}g}"


def figure_of_merit(span_db, bandwidth_mhz, power_mw, area_mm2):
    """Tunable gain times bandwidth over power times area, in dB MHz / (mW mm2)."""
    if power_mw <= 0 or area_mm2 <= 0:
        raise DatasheetError("the figure of merit needs a positive power and area")
    return span_db * bandwidth_mhz / (power_mw * area_mm2)


# configuration
def read_corners(config_path):
    """Corners of a configuration and of the file it includes, in their order."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    corners = list(config.get("corner", []))
    if config.get("include"):
        with open(config["include"], "rb") as handle:
            corners = tomllib.load(handle).get("corner", []) + corners
    if not corners:
        raise DatasheetError(f"{config_path} names no corner")
    return corners


# values of a whole run
def read_values(path, corners):
    """Records of values.csv by row, each checked for its columns, number and place."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}; `make datasheet` needs a whole "
                             "`signoff run`") from None
    if not lines or lines[0] != COLUMNS:
        raise DatasheetError(f"{path}, line 1: the header is not {','.join(COLUMNS)}")

    values = {}
    for index, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise DatasheetError(f"{path}, line {index}: {len(fields)} fields where {len(COLUMNS)} belong")
        record = dict(zip(COLUMNS, fields))
        try:
            record["value"] = float(record["value"])
        except ValueError:
            raise DatasheetError(f"{path}, line {index}: the value '{record['value']}' is not a number") from None
        if not math.isfinite(record["value"]):
            raise DatasheetError(f"{path}, line {index}: the value is not finite")
        where = record["where"]
        sample = SAMPLE.match(where)
        statistic = STATISTIC.match(where)
        corner = sample.group(1) if sample else statistic.group(1) if statistic else where
        if corner not in corners:
            raise DatasheetError(f"{path}, line {index}: '{where}' is neither a corner nor a sample of one")
        values.setdefault(record["row"], []).append(record)
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def row_records(values, name, row, corners):
    """Records of one row, checked against the corners or samples that its configuration asks for."""
    records = values.get(name)
    if not records:
        raise DatasheetError(f"values.csv has no record of row {name}; a whole `signoff run` writes every row")
    # mismatch samples run at tt unless the row names its corners
    sample_corners = row.get("corners", ["tt"])
    if row.get("statistic"):
        if len(records) != len(sample_corners) or not all(STATISTIC.match(record["where"]) for record in records):
            count = "one" if len(sample_corners) == 1 else str(len(sample_corners))
            raise DatasheetError(f"row {name} holds {len(records)} records where {count} {row['statistic']} belongs")
        return records
    if row.get("samples"):
        count = row["samples"] * len(sample_corners)
        if len(records) != count or not all(SAMPLE.match(record["where"]) for record in records):
            raise DatasheetError(f"row {name} holds {len(records)} records where {count} samples belong")
        return records
    expected = row.get("corners", corners)
    found = [record["where"] for record in records]
    for corner in expected:
        if found.count(corner) != 1:
            raise DatasheetError(f"row {name} has {found.count(corner)} records at {corner}, not one")
    if len(found) != len(expected):
        raise DatasheetError(f"row {name} holds records outside its corners: {', '.join(found)}")
    return records


def characteristic(records):
    """Minimum, typical (tt) and maximum of one row's records, and how they were taken."""
    first = records[0]["where"]
    numbers = [record["value"] for record in records]
    statistic = STATISTIC.match(first)
    if statistic:
        _, kind, count = statistic.groups()
        by_corner = {STATISTIC.match(record["where"]).group(1): record["value"] for record in records}
        taken = f"{kind} of {count} samples at {' and '.join(by_corner)}"
        if len(records) == 1:
            return None, numbers[0], None, taken
        return min(numbers), by_corner.get("tt"), max(numbers), taken
    sample = SAMPLE.match(first)
    if sample:
        sample_corners = dict.fromkeys(SAMPLE.match(record["where"]).group(1) for record in records)
        return min(numbers), None, max(numbers), f"{len(numbers)} samples at {' and '.join(sample_corners)}"
    by_corner = {record["where"]: record["value"] for record in records}
    typical = by_corner.get("tt")
    if len(numbers) == 1:
        return None, numbers[0], None, first
    return min(numbers), typical, max(numbers), f"{COUNTS.get(len(numbers), len(numbers))} corners"


def derived_sources(name, rows):
    sources, _ = DERIVED[name]
    if isinstance(sources, str):
        sources = tuple(row for row in rows if row.startswith(sources))
    if not sources:
        raise DatasheetError(f"the configuration has no row for {name}")
    return sources


def derived_records(name, values, rows, corners):
    """Records of a derived row, one a corner, from the rows it is made of."""
    _, combine = DERIVED[name]
    sources = derived_sources(name, rows)
    tables = [{record["where"]: record for record in row_records(values, source, rows[source], corners)}
              for source in sources]
    records = []
    for corner in corners:
        if not all(corner in table for table in tables):
            raise DatasheetError(f"row {name} needs {', '.join(sources)} at {corner}")
        first = tables[0][corner]
        records.append({"row": name, "where": corner, "unit": first["unit"], "netlist": first["netlist"],
                        "value": combine([table[corner]["value"] for table in tables])})
    return records


def records_of(name, values, rows, corners):
    if name in DERIVED:
        return derived_records(name, values, rows, corners)
    if name not in rows:
        raise DatasheetError(f"the configuration has no row {name}")
    return row_records(values, name, rows[name], corners)


def cell(value):
    return "" if value is None else number(value)


def electrical_table(limits, values, corners):
    rows = {row["name"]: row for row in limits["spec"]}
    lines = ["| parameter | conditions | min | typ | max | unit | run |", "|---|---|---|---|---|---|---|"]
    for name, parameter, conditions in ELECTRICAL:
        records = records_of(name, values, rows, corners)
        low, typical, high, taken = characteristic(records)
        run = f"{netlist_text(limits, records[0]['netlist'])}, {taken}"
        lines.append(f"| {parameter} | {conditions} | {cell(low)} | {cell(typical)} | {cell(high)} | "
                     f"{records[0]['unit']} | {run} |")
    return lines


def read_json(path, writer):
    """One JSON file of a run, or an error that names the file and what writes it."""
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}; {writer}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not valid JSON: {error}") from None


# model parameters at each corner
def read_parameters(folder, corners):
    parameters = {}
    for corner in corners:
        path = os.path.join(folder, "spec", "model", corner, PARAMETERS_FILE)
        try:
            parameters[corner] = model_parameters(path, corner, [key for key, _, _ in PARAMETERS])
        except ParametersError as error:
            raise DatasheetError(f"{error}; the model bench writes it in a whole `signoff run`") from None
    return parameters


def model_table(limits, values, parameters, corners):
    rows = {row["name"]: row for row in limits["spec"]}
    agreement = {record["where"]: record
                 for record in row_records(values, "model_agreement", rows["model_agreement"], corners)}
    lines = ["| parameter | unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for key, unit, scale in PARAMETERS:
        figures = " | ".join(number(parameters[corner][key] * scale) for corner in corners)
        lines.append(f"| {key} | {unit} | {figures} |")
    figures = " | ".join(number(agreement[corner]["value"]) for corner in corners)
    lines.append(f"| gain_error_db (model_agreement) | dB | {figures} |")
    netlist = netlist_text(limits, agreement[corners[0]]["netlist"])
    lines += ["", f"Fitted by the model bench of the same run at each corner, {netlist}."]
    return lines


# comparison with the reference design
def read_area(folder, cell_name):
    path = os.path.join(folder, cell_name, "report.json")
    report = read_json(path, f"`signoff run signoff/{cell_name}.toml` writes it")
    area = report.get("figures", {}).get(f"{cell_name}.area_um2") if isinstance(report, dict) else None
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not area > 0:
        raise DatasheetError(f"{path} has no figure {cell_name}.area_um2")
    return float(area)


def comparison_rows(albvga=None):
    """Rows of the comparison, with albvga's cells from its figures, or empty without a run."""
    power_low, power_high = PAPER["power"]
    rows = [
        ("Gain (dB)", f"{PAPER['gain_min']:g} to {PAPER['gain_max']:g}"),
        ("Tunable gain (dB)", f"{PAPER['gain_max'] - PAPER['gain_min']:g}"),
        ("Minimum bandwidth (MHz)", f"{PAPER['bandwidth']:g}, unloaded, simulated"),
        ("THD (dB)", f"{PAPER['thd']:g}"),
        ("Noise", PAPER["noise"]),
        ("Power (mW)", f"{power_low:g} to {power_high:g}, simulated over the gain range"),
        ("Supply (V)", "1.8"),
        ("Area (mm2)", f"{PAPER['area_mm2']:g}, core"),
        ("FOM, Eq. (26) (dB MHz / (mW mm2))", f"{PAPER['fom']:,.0f}"),
    ]
    albvga = albvga or {}
    return [(quantity, paper, *albvga.get(quantity, ("", ""))) for quantity, paper in rows]


def corner_range(records, style):
    numbers = [record["value"] for record in records]
    return f"{min(numbers):{style}} to {max(numbers):{style}}"


def albvga_figures(limits, values, corners, supplies, area_um2):
    rows = {row["name"]: row for row in limits["spec"]}

    def at(name):
        records = records_of(name, values, rows, corners)
        return records, {record["where"]: record["value"] for record in records}["tt"]

    span, span_tt = at("gain_span")
    gain_max, gain_max_tt = at("gain_max")
    gain_min, gain_min_tt = at("gain_min")
    bandwidth, bandwidth_tt = at("bandwidth")
    noise, noise_tt = at("noise")
    thd_max, thd_max_tt = at("thd_max_gain")
    thd_min, thd_min_tt = at("thd_min_gain")
    _, power_tt = at("power")
    area_mm2 = area_um2 / 1e6
    fom = figure_of_merit(span_tt, bandwidth_tt, power_tt, area_mm2)
    return {
        "Gain (dB)": (f"{gain_min_tt:.1f} to {gain_max_tt:.1f}",
                      f"minimum {corner_range(gain_min, '.1f')}, maximum {corner_range(gain_max, '.1f')}"),
        "Tunable gain (dB)": (f"{span_tt:.1f}", corner_range(span, ".1f")),
        "Minimum bandwidth (MHz)": (f"{bandwidth_tt:.2f}, 200 fF per side", corner_range(bandwidth, ".2f")),
        "THD (dB)": (f"{thd_max_tt:.1f} at maximum gain, {thd_min_tt:.1f} at minimum gain",
                     f"{corner_range(thd_max, '.1f')} at maximum gain, {corner_range(thd_min, '.1f')} "
                     "at minimum gain"),
        "Noise": (f"{noise_tt:.1f} nV/rtHz at 200 kHz, input-referred", f"{corner_range(noise, '.1f')} nV/rtHz"),
        "Power (mW)": (f"{power_tt:.3f}, worst over the control range", ""),
        "Supply (V)": (f"{supplies['tt']:g}", f"{min(supplies.values()):g} to {max(supplies.values()):g}"),
        "Area (mm2)": (f"{area_mm2:.4f}, vga_core alone", ""),
        "FOM, Eq. (26) (dB MHz / (mW mm2))": (f"{fom:,.0f}", ""),
    }


def comparison_table(rows, run):
    lines = ["| quantity | Yang and Wang, Tables 2 and 3 | albvga, tt | albvga, every corner |", "|---|---|---|---|"]
    lines += [f"| {' | '.join(row)} |" for row in rows]
    return lines + ["", run]


# datasheet sections
def blank_sections():
    return {
        "electrical": [FILLED_BY],
        "model": [FILLED_BY],
        "comparison": comparison_table(comparison_rows(), "albvga's columns are filled by `make datasheet` "
                                       "from a whole `signoff run` of signoff/albvga.toml and signoff/vga_core.toml."),
    }


def run_sections(config_path, signoff_folder):
    name = os.path.splitext(os.path.basename(config_path))[0]
    corners_found = read_corners(config_path)
    corners = [corner["name"] for corner in corners_found]
    supplies = {corner["name"]: corner["vdd"] for corner in corners_found}
    if "tt" not in corners:
        raise DatasheetError(f"{config_path} has no corner tt, which the typical column needs")
    limits = read_rows(config_path)
    values = read_values(os.path.join(signoff_folder, name, "spec", "values.csv"), corners)
    parameters = read_parameters(os.path.join(signoff_folder, name), corners)
    if not limits.get("drawn"):
        raise DatasheetError(f"{config_path} names no drawn block, so there is no drawn area")
    area = sum(read_area(signoff_folder, cell_name) for cell_name in limits["drawn"])

    # name the comparison's run after the gain rows
    netlist = netlist_text(limits, records_of("gain_span", values, {row["name"]: row for row in limits["spec"]},
                                              corners)[0]["netlist"])
    count = COUNTS.get(len(corners), len(corners))
    run = (f"albvga's columns are from the same run ({netlist}, {count} corners), with the area of "
           f"{' and '.join(limits['drawn'])} from `signoff run` of its own configuration.")
    return {
        "electrical": electrical_table(limits, values, corners),
        "model": model_table(limits, values, parameters, corners),
        "comparison": comparison_table(comparison_rows(albvga_figures(limits, values, corners, supplies, area)),
                                       run),
    }


def fill(text, sections):
    for section in SECTIONS:
        start, end = start_marker(section), end_marker(section)
        if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
            raise DatasheetError(f"the datasheet needs one pair of {section} markers")
        head, _, rest = text.partition(start)
        _, _, tail = rest.partition(end)
        text = head + "\n".join([start, "", *sections[section], "", end]) + tail
    return text


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "--blank":
        datasheet_path = arguments[1]
    elif len(arguments) == 3:
        config_path, signoff_folder, datasheet_path = arguments
    else:
        print("usage: python3 -m measure.datasheet CONFIG.toml SIGNOFF_FOLDER DATASHEET.md\n"
              "       python3 -m measure.datasheet --blank DATASHEET.md", file=sys.stderr)
        return 2
    try:
        with open(datasheet_path) as handle:
            text = handle.read()
        if arguments[0] == "--blank":
            print("datasheet: writing the tables with no run")
            sections = blank_sections()
        else:
            print(f"datasheet: reading the run of {config_path} in {signoff_folder}")
            sections = run_sections(config_path, signoff_folder)
        text = fill(text, sections)
    except (OSError, DatasheetError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(datasheet_path, "w") as handle:
        handle.write(text)
    print(f"datasheet: wrote {', '.join(SECTIONS)} into {datasheet_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
