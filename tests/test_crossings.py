import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402
import ngspice  # noqa: E402
from crossings import Crossing, CrossingError  # noqa: E402

SLOW_LOW = Crossing("slow_low", "ss", 1.62, 0, "low", "low")
SKEWED = Crossing("skewed", "sf", 1.8, 27, "typical", "typical")


def fake_kit(root):
    """Every file name the header may ask for, empty, under a kit tree of its own."""
    combined = root / "sky130A" / "libs.tech" / "combined"
    for folder in ("continuous", "corners", "rescap"):
        (combined / folder).mkdir(parents=True)
    for process in ngspice.PROCESSES:
        (combined / "continuous" / f"parameters_fet_{process}.spice").touch()
        (combined / "corners" / f"{process}.spice").touch()
        (combined / "corners" / process).mkdir()
        (combined / "corners" / process / "specialized_cells.spice").touch()
    for level in ("nom", "high", "low"):
        (combined / "continuous" / f"parameters_res_{level}.spice").touch()
        (combined / "continuous" / f"parameters_cap_{level}.spice").touch()
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        (combined / "continuous" / f"models_{part}.spice").touch()
    for res in ngspice.PASSIVES:
        for cap in ngspice.PASSIVES:
            (combined / "rescap" / f"res_{res}__cap_{cap}.spice").touch()
            (combined / "rescap" / f"res_{res}__cap_{cap}__lin.spice").touch()
    return root


def included(lines):
    return [line.split(None, 1)[1] for line in lines if line.startswith(".include")]


# model header


def test_header_names_process_and_passives(tmp_path):
    lines = crossings.model_header(SLOW_LOW, fake_kit(tmp_path), 7, "gmin=1e-15")
    files = [Path(path).name for path in included(lines)]
    assert "parameters_fet_ss.spice" in files
    assert "parameters_res_low.spice" in files and "parameters_cap_low.spice" in files
    assert "res_low__cap_low.spice" in files and "res_low__cap_low__lin.spice" in files
    assert any(path.endswith("corners/ss.spice") for path in included(lines))
    assert any(path.endswith("corners/ss/specialized_cells.spice") for path in included(lines))
    assert not any("_ff" in name or "high" in name for name in files)
    assert ".option seed=7 gmin=1e-15" in lines
    assert ".temp 0" in lines and ".param vdd=1.62" in lines


def test_typical_passives_use_the_nominal_files(tmp_path):
    lines = crossings.model_header(SKEWED, fake_kit(tmp_path), 1, "")
    files = [Path(path).name for path in included(lines)]
    assert "parameters_fet_sf.spice" in files and "parameters_fet_fs.spice" not in files
    assert "parameters_res_nom.spice" in files and "parameters_cap_nom.spice" in files
    assert "res_typical__cap_typical.spice" in files
    assert ".option seed=1" in lines and ".temp 27" in lines and ".param vdd=1.8" in lines


def test_parameters_come_before_models(tmp_path):
    files = [Path(path).name for path in included(crossings.model_header(SKEWED, fake_kit(tmp_path), 1, ""))]
    assert files.index("parameters_fet_sf.spice") < files.index("models_fet.spice")
    assert files.index("models_fet.spice") < files.index("sf.spice")


def test_missing_model_file_fails(tmp_path):
    fake_kit(tmp_path)
    (tmp_path / "sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice").unlink()
    with pytest.raises(CrossingError, match="res_low__cap_low__lin"):
        crossings.model_header(SLOW_LOW, tmp_path, 1, "")


@pytest.mark.parametrize("crossing", [
    Crossing("bad", "nokit", 1.8, 27, "typical", "typical"),
    Crossing("bad", "tt", 1.8, 27, "nominal", "typical"),
])
def test_unknown_process_or_passive_fails(tmp_path, crossing):
    with pytest.raises(CrossingError):
        crossings.model_header(crossing, fake_kit(tmp_path), 1, "")


# decks


def test_includes_are_inlined_and_cells_left_out(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "block.sp").write_text(".subckt block a\n.ends\n")
    benches = tmp_path / "benches"
    (benches / "parts").mkdir(parents=True)
    (benches / "parts" / "inner.inc").write_text("r1 a 0 1k\n")
    (benches / "outer.inc").write_text(".include parts/inner.inc\nr2 a 0 2k\n")
    deck = benches / "deck.sp"
    deck.write_text("title\n.include ../cells/block.sp\n.INCLUDE \"outer.inc\"\nr3 a 0 3k\n.end\n")
    lines = crossings.expand(deck, (tmp_path / "cells").resolve())
    assert lines == ["title", "r1 a 0 1k", "r2 a 0 2k", "r3 a 0 3k", ".end"]


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include absent.inc\n.end\n")
    with pytest.raises(CrossingError, match="absent.inc"):
        crossings.expand(deck, tmp_path / "cells")


def test_include_loop_fails(tmp_path):
    (tmp_path / "a.inc").write_text(".include b.inc\n")
    (tmp_path / "b.inc").write_text(".include a.inc\n")
    with pytest.raises(CrossingError, match="includes itself"):
        crossings.expand(tmp_path / "a.inc", tmp_path / "cells")


# figures and failures


def test_figures_are_read_in_order_and_words_skipped():
    text = "\n".join([
        "light 0.02 nA",
        "gain = 2.5",
        "gain = -1e-3",
        "margin = nan",
        "corner_hz           =  1.26e+03 at=  2.0e-02",
        "label = fast",
        "step 1 at 1.000 ms, expecting R/G ON: R/G ON",
    ])
    figures = crossings.read_figures(text)
    assert figures["gain"] == [2.5, -1e-3]
    assert math.isnan(figures["margin"][0])
    assert set(figures) == {"gain", "margin"}


def test_errors_and_failed_measures_are_found():
    text = "gain = 1\nError: no such vector v(x)\n meas tran t when v(a)=1 failed!\nok = 2\n"
    assert len(crossings.failures(text)) == 2
    assert crossings.failures("gain = 1\nNote: done\n") == []


# worst value and the limit


@pytest.mark.parametrize("values", [[50.0, 62.0], [62.0, 50.0]])
def test_worst_of_a_minimum_is_the_least(values):
    assert crossings.worst(values, {"min": 45}) == 50.0


@pytest.mark.parametrize("values", [[0.012, 0.021], [0.021, 0.012]])
def test_worst_of_a_maximum_is_the_greatest(values):
    assert crossings.worst(values, {"max": 0.0217}) == 0.021


@pytest.mark.parametrize("values", [[1.0, 9.5], [9.5, 1.0]])
def test_worst_of_a_band_is_the_nearer_edge(values):
    assert crossings.worst(values, {"min": 0, "max": 10}) == 9.5
    assert crossings.worst(values, {"min": 0.5, "max": 100}) == 1.0


def test_nan_is_worst_and_never_met():
    value = crossings.worst([1.0, math.nan], {"max": 2})
    assert math.isnan(value)
    assert not crossings.met(value, {"max": 2})


def test_limits_are_inclusive_and_sided():
    assert crossings.met(45.0, {"min": 45}) and not crossings.met(44.9, {"min": 45})
    assert crossings.met(0, {"max": 0}) and not crossings.met(1, {"max": 0})


def test_missing_figure_is_not_met():
    result = {"bench": "loop", "figures": {"other": [1.0]}}
    rows = [{"name": "stable", "figure": "loop.margin_deg", "min": 45}]
    lines = crossings.judge(result, rows)
    assert ("loop", "margin_deg", "missing", "stable: min 45", "no") in lines
    assert ("loop", "other", "1", "", "") in lines


def test_judge_holds_the_worst_value():
    result = {"bench": "loop", "figures": {"margin_deg": [63.0, 44.0, 70.0]}}
    rows = [{"name": "stable", "figure": "loop.margin_deg", "min": 45},
            {"name": "elsewhere", "figure": "noise.ln_rms", "max": 1}]
    assert crossings.judge(result, rows) == [("loop", "margin_deg", "44", "stable: min 45", "no")]


def test_unknown_bench_fails():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "crossings.py"), "--bench", "absent"],
                            capture_output=True, text=True, timeout=60,
                            env={"PDK_ROOT": "/nonexistent", "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "absent" in result.stderr


@pytest.mark.parametrize("values", [[3.0, 1.5], [1.5, 3.0]])
def test_figure_table_gives_a_column_a_crossing(values):
    first, second = crossings.CROSSINGS[:2]
    results = [
        {"crossing": first.name, "bench": "noise", "figures": {"ln_rms": values, "gain": [2.0]}},
        {"crossing": second.name, "bench": "noise", "figures": {"ln_rms": [0.5]}},
    ]
    lines = crossings.figure_table([first, second], results)
    assert lines[0] == f"| Bench | Figure | {first.name} | {second.name} |"
    assert "| noise | ln_rms | 1.5 to 3 | 0.5 |" in lines
    assert "| noise | gain | 2 |  |" in lines


def test_rows_with_their_own_supply_are_left_to_ci():
    result = {"bench": "loop", "figures": {"margin_deg": [50.0]}}
    rows = [{"name": "stable", "figure": "loop.margin_deg", "min": 45},
            {"name": "stable_low", "figure": "loop.margin_deg", "min": 45,
             "corners": ["ff_hot"], "at": {"vdd": 1.62}}]
    assert crossings.judge(result, rows) == [("loop", "margin_deg", "50", "stable: min 45", "yes")]


def test_extracted_pixel_replaces_its_schematic(tmp_path):
    kit = fake_kit(tmp_path / "kit")
    extracted = tmp_path / "caber_pixel.spice"
    extracted.write_text(".subckt caber_pixel VDD VSS\n.ends\n")
    folder = tmp_path / "run"
    crossings.write_deck(ROOT / "benches" / "step_1n.sp", SKEWED, folder, kit, 1, "", extracted)
    files = included((folder / "run.sp").read_text().splitlines())
    assert str(extracted.resolve()) in files
    assert not any(name.endswith("cells/caber_pixel.sp") for name in files)
    assert any(name.endswith("cells/caber_channel.sp") for name in files)


def test_missing_extracted_pixel_fails(tmp_path):
    kit = fake_kit(tmp_path / "kit")
    with pytest.raises(CrossingError):
        crossings.write_deck(ROOT / "benches" / "step_1n.sp", SKEWED, tmp_path / "run", kit, 1, "",
                             tmp_path / "absent.spice")


def test_probes_into_the_extracted_pixel_are_flattened(tmp_path):
    kit = fake_kit(tmp_path / "kit")
    extracted = tmp_path / "caber_pixel.spice"
    extracted.write_text(".subckt caber_pixel VDD VSS\n.ends\n")
    folder = tmp_path / "run"
    crossings.write_deck(ROOT / "benches" / "noise_steady.sp", SKEWED, folder, kit, 1, "", extracted)
    text = (folder / "run.sp").read_text()
    assert "v(xdut.xchannel_rg_amplifier)" in text
    assert "xdut.xchannel_rg.amplifier" not in text
    crossings.write_deck(ROOT / "benches" / "noise_steady.sp", SKEWED, folder, kit, 1, "")
    assert "v(xdut.xchannel_rg.amplifier)" in (folder / "run.sp").read_text()
