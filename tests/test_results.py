import pytest

from measure.results import END, START, limit_text, main, met, table, worst

HEADER = "row,where,value,unit,netlist\n"


def records(*pairs):
    return [{"row": "r", "where": where, "value": str(value), "unit": "dB", "netlist": "schematic"}
            for where, value in pairs]


@pytest.mark.parametrize("pairs", [(("tt", 32.8), ("ff_hot", 27.7)), (("ff_hot", 27.7), ("tt", 32.8))])
def test_worst_of_a_lower_bound_in_both_orders(pairs):
    assert worst({"min": 30}, records(*pairs)) == (27.7, "ff_hot")


@pytest.mark.parametrize("pairs", [(("tt", 84.2), ("ff_hot", 148.5)), (("ff_hot", 148.5), ("tt", 84.2))])
def test_worst_of_an_upper_bound_in_both_orders(pairs):
    assert worst({"max": 100}, records(*pairs)) == (148.5, "ff_hot")


@pytest.mark.parametrize("pairs", [
    (("tt", 1.16), ("ff_hot", 1.134), ("ss_cold", 1.208)),
    (("ss_cold", 1.208), ("ff_hot", 1.134), ("tt", 1.16)),
])
def test_worst_of_a_window_is_nearest_either_limit(pairs):
    assert worst({"min": 1.1, "max": 1.3}, records(*pairs)) == (1.134, "ff_hot")
    assert worst({"min": 1.1, "max": 1.22}, records(*pairs)) == (1.208, "ss_cold")


def test_a_window_is_printed_and_judged_on_both_sides():
    row = {"min": 1.1, "max": 1.3}
    assert limit_text(row) == "1.1 to 1.3"
    assert met(row, 1.2)
    assert not met(row, 1.05)
    assert not met(row, 1.35)


def test_table_marks_a_miss_and_a_row_with_no_value():
    rows = {"spec": [{"name": "r", "min": 30, "unit": "dB"}, {"name": "absent", "max": 1, "unit": "dB"}]}
    text = table(rows, {"r": records(("tt", 32.8), ("ff_hot", 27.7))})
    assert "| r | at least 30 | dB | 32.8 | 27.7 | ff_hot | schematic | missed |" in text
    assert "| absent | at most 1 | dB | | | | | not measured |" in text


def test_missing_values_fail(tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "r"\nfigure = "a.b"\nmin = 1\n')
    readme = tmp_path / "README.md"
    readme.write_text(f"{START}\n{END}\n")
    assert main([str(config), str(tmp_path / "absent.csv"), str(readme)]) == 1
    assert "absent.csv" in capsys.readouterr().err


def test_readme_without_markers_fails(tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "r"\nfigure = "a.b"\nmin = 1\n')
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "r,tt,2,dB,schematic\n")
    readme = tmp_path / "README.md"
    readme.write_text("no table here\n")
    assert main([str(config), str(values), str(readme)]) == 1
    assert "markers" in capsys.readouterr().err


def test_a_drawn_block_is_named_extracted():
    rows = {"spec": [{"name": "r", "min": 30, "unit": "dB"}], "drawn": ["vga_core"]}
    text = table(rows, {"r": records(("tt", 32.8))})
    assert "| r | at least 30 | dB | 32.8 | 32.8 | tt | vga_core extracted | met |" in text


def test_drawn_blocks_are_read_from_the_configuration(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "vga_core"\nlayout = "x.gds"\n[[cell]]\nname = "other"\n'
                      '[[spec]]\nname = "r"\nfigure = "a.b"\nmin = 1\n')
    from measure.results import read_rows
    assert read_rows(str(config))["drawn"] == ["vga_core"]
