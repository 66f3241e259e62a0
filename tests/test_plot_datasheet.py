import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import plot_datasheet  # noqa: E402

KINDS = ("on_rg", "off_rg", "on_bg", "off_bg")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def make_spec(root, latency_tt_1n=(0.012, 0.006)):
    """A spec folder as signoff leaves it, with known figures and the colour benches' hand case."""
    spec = root / "spec"
    shutil.copytree(CASES / "brightness_spec", spec)
    for corner in plot_datasheet.CORNERS:
        lines = []
        for index, (light, _) in enumerate(plot_datasheet.LIGHTS):
            for kind in KINDS:
                value = 0.2 - 0.05 * index - (0.03 if kind.startswith("off") else 0)
                lines.append(f"{kind}_ln_{light} = {value}")
        write(spec / "threshold_light" / corner / "post.log", "\n".join(lines) + "\n")
        for light, _ in plot_datasheet.LIGHTS:
            values = latency_tt_1n if (corner, light) == ("tt", "1n") else (0.01,)
            text = "step 1 at 1.000 ms, expecting R/G ON: R/G ON\n"
            text += "".join(f"latency_ms = {value}\n" for value in values)
            write(spec / f"step_{light}" / corner / "post.log", text)
    for sample in range(1, 4):
        text = "".join(f"{kind}_ln = {0.1 * sample + 0.01 * index}\n" for index, kind in enumerate(KINDS))
        write(spec / "threshold" / f"tt_temp_27_sample_{sample}" / "post.log", text)
    return spec


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments),
                           "--config", str(CASES / "brightness_config.toml"), "--run", "a run"],
                          capture_output=True, text=True, timeout=120)


def test_known_spec_folder(tmp_path):
    spec = make_spec(tmp_path)
    result = run(spec, tmp_path / "plots")
    assert result.returncode == 0, result.stderr
    assert "threshold_on_rg_mean = 0.2000" in result.stdout
    assert "threshold_off_bg_mean = 0.2300" in result.stdout
    for name in ("threshold_light.png", "threshold_distribution.png", "latency.png", "brightness_colour.png"):
        assert (tmp_path / "plots" / name).stat().st_size > 1000


def test_threshold_against_light_keeps_order(tmp_path):
    spec = make_spec(tmp_path)
    table = plot_datasheet.threshold_light(str(spec))
    assert table["tt"]["on_rg"] == pytest.approx([0.2, 0.15, 0.1])
    assert table["tt"]["off_bg"] == pytest.approx([0.17, 0.12, 0.07])


@pytest.mark.parametrize("values", [(0.012, 0.006), (0.006, 0.012)])
def test_worst_latency_in_either_order(tmp_path, values):
    spec = make_spec(tmp_path, latency_tt_1n=values)
    result = run(spec, tmp_path / "plots")
    assert result.returncode == 0, result.stderr
    assert "latency_worst_ms_tt = 0.012" in result.stdout


def test_missing_bench_fails(tmp_path):
    spec = make_spec(tmp_path)
    (spec / "step_200n" / "ff_hot" / "post.log").unlink()
    result = run(spec, tmp_path / "plots")
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_figure_fails(tmp_path):
    spec = make_spec(tmp_path)
    write(spec / "threshold_light" / "tt" / "post.log", "on_rg_ln_20p = 0.1x8\n")
    result = run(spec, tmp_path / "plots")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_missing_figure_fails(tmp_path):
    spec = make_spec(tmp_path)
    write(spec / "threshold_light" / "ss_cold" / "post.log", "on_rg_ln_20p = 0.18\n")
    result = run(spec, tmp_path / "plots")
    assert result.returncode != 0
    assert "no on_rg_ln_1n" in result.stderr


def test_missing_colour_run_fails(tmp_path):
    spec = make_spec(tmp_path)
    shutil.rmtree(spec / "colour_3n" / "ff_hot")
    result = run(spec, tmp_path / "plots")
    assert result.returncode != 0
    assert "run folder missing" in result.stderr
    assert not (tmp_path / "plots" / "brightness_colour.png").exists()


def test_brightness_curve_reads_each_corner_and_sample(tmp_path):
    spec = make_spec(tmp_path)
    benches, source = plot_datasheet.read_spec(str(CASES / "brightness_config.toml"), str(spec))
    assert source == "extracted pixel"
    assert [(bench.total, bench.steps) for bench in benches] == [("125 pA", ("2x",)), ("3 nA", ("2x", "10x")),
                                                                ("140 nA", ("2x",))]
    three = benches[1]
    assert three.corners["ss_cold"]["10x"]["460"] == (0, pytest.approx(0.323))
    assert [sample["10x"]["460"] for sample in three.samples] == [(0, pytest.approx(0.603)),
                                                                  (1, pytest.approx(0.623))]
    plot_datasheet.plot_brightness(benches, tmp_path / "brightness.png", source, "a run")
    assert (tmp_path / "brightness.png").stat().st_size > 1000
