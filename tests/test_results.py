import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("results", ROOT / "tools" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def test_where_with_settings_and_sample():
    assert results.parse_where("ss_bcs tramp=10u ten=5m sample 3") == ("ss_bcs", {"tramp": "10u", "ten": "5m"}, 3)
    assert results.parse_where("tt") == ("tt", {}, None)


@pytest.mark.parametrize("where", ["", "tt sample", "tt sample x", "tt garbage"])
def test_garbled_where_fails(where):
    with pytest.raises(ValueError):
        results.parse_where(where)


@pytest.mark.parametrize("values", [[2.0, 9.0, 5.0], [9.0, 5.0, 2.0]])
def test_worst_of_a_max_row_is_the_largest_in_any_order(values):
    assert results.worst({"max": 10}, values) == 9.0


@pytest.mark.parametrize("values", [[130.0, 118.5, 200.0], [200.0, 130.0, 118.5]])
def test_worst_of_a_min_row_is_the_smallest_in_any_order(values):
    assert results.worst({"min": 118}, values) == 118.5


@pytest.mark.parametrize("values", [[990.0, 1040.0, 962.0], [962.0, 1040.0, 990.0]])
def test_worst_of_a_window_is_nearest_an_edge(values):
    assert results.worst({"min": 950, "max": 1050}, values) == 1040.0


def test_margin_is_negative_when_missed():
    assert results.margin({"max": 1}, 1.15) == pytest.approx(-0.15)
    assert not results.met({"min": 2, "max": 13}, 14)
    assert results.met({"min": 2, "max": 13}, 13)


def test_values_are_read_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\noffset,tt sample 1,4.2,mV,schematic\noffset,tt sample 2,-3.1,mV,schematic\n")
    values = results.read_values(path)
    assert [item[3] for item in values["offset"]] == [4.2, -3.1]
    assert values["offset"][1][2] == 2


@pytest.mark.parametrize("text", [
    "",
    "row,where\nx,tt\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nx,tt,nan,mV,schematic\n",
    "row,where,value,unit,netlist\nx,tt,abc,mV,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        results.read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results.read_values(tmp_path / "absent.csv")


def test_readme_markers_must_exist():
    with pytest.raises(ValueError):
        results.replace_between("no markers here", results.README_BEGIN, results.README_END, "table")
    text = f"a\n{results.README_BEGIN}\nold\n{results.README_END}\nb"
    assert "new" in results.replace_between(text, results.README_BEGIN, results.README_END, "new")
    assert "old" not in results.replace_between(text, results.README_BEGIN, results.README_END, "new")


def write_bench_logs(build, skip=None):
    # every figure of FIGURE_TABLES at every corner, and a model.json for each corner
    for title, bench, lines in results.FIGURE_TABLES:
        for corner in results.CORNERS:
            folder = results.bench_folder(build, bench, corner)
            folder.mkdir(parents=True, exist_ok=True)
            names = []
            for label, figure, digits in lines:
                names += list(figure) if isinstance(figure, tuple) else [figure]
            text = "".join(f"{name} = 1.5\n" for name in names if name != skip)
            (folder / "post.log").write_text(text)
    for corner in results.CORNERS:
        folder = results.bench_folder(build, "model", corner)
        folder.mkdir(parents=True, exist_ok=True)
        record = {"ip": {}, "figures": {}, "blocks": {}}
        for label, section, name, digits in results.MODEL_LINES:
            record[section][name] = 2.0
        (folder / "model.json").write_text(results.json.dumps(record))


def test_figure_tables_cover_every_corner(tmp_path):
    write_bench_logs(tmp_path)
    text = "\n".join(results.figure_tables(tmp_path))
    assert "1.500 / 1.500" in text
    assert text.count("     - 2.00") >= len(results.CORNERS)


def test_a_missing_figure_stops_the_tables(tmp_path):
    write_bench_logs(tmp_path, skip="hysteresis_mv")
    with pytest.raises(ValueError, match="hysteresis_mv"):
        results.figure_tables(tmp_path)


def test_a_missing_model_record_stops_the_tables(tmp_path):
    write_bench_logs(tmp_path)
    (results.bench_folder(tmp_path, "model", "ff") / "model.json").unlink()
    with pytest.raises(ValueError, match="no such file"):
        results.figure_tables(tmp_path)


def test_a_row_judged_on_its_spread_reads_as_its_sigma(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\noffset,"tt, sigma of 30 samples",5.5,mV,schematic\n')
    values = results.read_values(path)
    assert values["offset"][0][:3] == ("tt", {"sigma_of": 30}, None)
    rows = {"offset": {"name": "offset", "samples": 30, "statistic": "sigma", "max": 20, "locked": True}}
    assert results.mismatch_table(rows, values) == [("offset", rows["offset"], "tt", 30, [], 5.5)]
