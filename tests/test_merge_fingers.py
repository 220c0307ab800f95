"""Merging the extraction's parallel fingers: equal fingers become one instance with m, nothing else moves."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"

EXTRACTED = """* tia_core, extracted by Magic
.subckt cell A B G VDD VSS
X0 A G B VSS sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=10u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=10u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0.1p ps=1.3u w=0.15u l=10u pre_layout=0
X3 B G A VSS sg13_lv_nmos ad=0.1p pd=1.3u as=55.5f ps=0.74u w=0.15u l=10u pre_layout=0
X4 A G VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=5u pre_layout=0
X5 A G B VSS sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=5u pre_layout=0
X6 A B VSS rhigh l=0.26m w=0.5u b=0
Cw0 A B 1.5e-15
.ends
"""


def run(tmp_path, text):
    source, merged = tmp_path / "x.spice", tmp_path / "x.merged.spice"
    if text is not None:
        source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(merged)], capture_output=True, text=True)
    return result, (merged.read_text() if merged.exists() else "")


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] == "X"]


def test_equal_fingers_merge_with_their_count(tmp_path):
    result, text = run(tmp_path, EXTRACTED)
    assert result.returncode == 0, result.stderr
    lines = devices(text)
    # X0 and X1 are one device with drain and source exchanged; X2 and X3 likewise, with the larger junction on
    # the same net; X4 (another model), X5 (another length) and the resistor stay alone
    assert [line[0] for line in lines] == ["X0", "X2", "X4", "X5", "X6"]
    assert lines[0][-1] == "m=2" and lines[1][-1] == "m=2"
    assert not any(word.startswith("m=") for line in lines[2:] for word in line)
    assert "Cw0 A B 1.5e-15" in text and ".subckt cell A B G VDD VSS" in text
    assert "7 extracted transistors as 4 instances" not in text  # the resistor is no transistor
    assert "6 extracted transistors as 4 instances" in text


def test_junctions_follow_the_exchanged_terminals(tmp_path):
    _, text = run(tmp_path, EXTRACTED)
    merged = {line[0]: line for line in devices(text)}
    words = dict(word.split("=") for word in merged["X2"][6:])
    # X2 has its 0.1 pm2 junction on its source B; X3 has it on its drain B: the merged device keeps it on B
    nets = merged["X2"][1:4]
    assert (nets[0] == "B" and words["ad"] == "0.1p") or (nets[2] == "B" and words["as"] == "0.1p")


def test_a_multiplier_already_given_fails(tmp_path):
    result, _ = run(tmp_path, EXTRACTED.replace("l=5u pre_layout=0", "l=5u pre_layout=0 m=2"))
    assert result.returncode != 0 and "already has a multiplier" in result.stderr


def test_no_transistor_or_no_file_fails(tmp_path):
    result, _ = run(tmp_path, ".subckt cell A B\nCw0 A B 1f\n.ends\n")
    assert result.returncode != 0 and "no sg13_lv transistor" in result.stderr
    result, _ = run(tmp_path, None)
    assert result.returncode != 0
