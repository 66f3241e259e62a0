import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "coupling.py"
CASES = ROOT / "tests" / "cases"
NETS = ["--digital", "ACK_RG,TEST", "--sensitive", "PD_R,PD_G"]

sys.path.insert(0, str(ROOT / "scripts"))
import coupling  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True, timeout=60)


def figure(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if "=" in line]
    assert len(lines) == 1
    name, value = lines[0].split("=")
    assert name.strip() == "digital_sensitive_ff"
    return float(value)


def test_known_answer():
    result = run(str(CASES / "coupling_known.spice"), "--digital",
                 "ACK_RG,xchannel_rg_ack_bar,TEST", "--sensitive",
                 "PD_R,PD_G,receptor_r,xchannel_rg_summing")
    assert figure(result) == pytest.approx(0.021, rel=1e-6)
    assert "ACK_RG to xchannel_rg_summing" in result.stdout


def test_pieces_of_one_pair_add():
    # TEST to PD_G is written twice, 9 aF and 4 aF, in both orders
    value, digital, sensitive = coupling.coupling(
        CASES / "coupling_known.spice", ["TEST"], ["PD_G"])
    assert (digital, sensitive) == ("TEST", "PD_G")
    assert value == pytest.approx(0.013, rel=1e-6)


def test_largest_in_either_order():
    result = run(str(CASES / "coupling_reversed.spice"), *NETS)
    assert figure(result) == pytest.approx(0.05, rel=1e-6)
    assert "ACK_RG to PD_R" in result.stdout
    value, _, _ = coupling.coupling(CASES / "coupling_known.spice", ["TEST", "ACK_RG"],
                                    ["receptor_r", "PD_R"])
    assert value == pytest.approx(0.012, rel=1e-6)


def test_values_and_scales():
    assert coupling.parse_value("0.021f") == pytest.approx(21e-18)
    assert coupling.parse_value("9a") == pytest.approx(9e-18)
    assert coupling.parse_value("4e-18") == pytest.approx(4e-18)
    assert coupling.parse_value("1.5fF") == pytest.approx(1.5e-15)
    assert coupling.parse_value("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        coupling.parse_value("zero")


def test_missing_netlist_fails(tmp_path):
    result = run(str(tmp_path / "absent.spice"), *NETS)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_no_netlist_named_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            timeout=60, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


def test_garbled_value_fails():
    result = run(str(CASES / "coupling_garbled.spice"), *NETS)
    assert result.returncode != 0
    assert "not a capacitance" in result.stderr


def test_extraction_without_coupling_fails():
    result = run(str(CASES / "coupling_uncoupled.spice"), *NETS)
    assert result.returncode != 0
    assert "not a coupling extraction" in result.stderr


def test_missing_net_fails():
    result = run(str(CASES / "coupling_reversed.spice"), "--digital", "ACK_RG,SEL_R",
                 "--sensitive", "PD_R")
    assert result.returncode != 0
    assert "SEL_R" in result.stderr


def test_empty_netlist_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = run(str(empty), *NETS)
    assert result.returncode != 0
