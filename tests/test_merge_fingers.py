import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

TWO_FINGERS = """* test netlist
.subckt cell a y vdd vss
X0 y a vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=0.4u l=0.13u pre_layout=0
X1 vss a y vss sg13_lv_nmos ad=0.2p pd=2u as=0.05p ps=0.5u w=0.4u l=0.13u pre_layout=0
X2 y a vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.8u l=0.13u pre_layout=0
Cw0 y vss 1.5e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv" in line]


def test_two_fingers_in_either_orientation_become_one_device():
    text, before, after = merge_fingers.merge(TWO_FINGERS)
    assert (before, after) == (3, 2)
    nmos = next(words for words in devices(text) if words[5] == "sg13_lv_nmos")
    fields = dict(word.split("=") for word in nmos[6:])
    assert nmos[1:5] == ["y", "a", "vss", "vss"]
    assert float(fields["w"]) == pytest.approx(0.8e-6)
    assert fields["ng"] == "2"
    # the second finger runs from vss to y, so its source area belongs to the merged drain
    assert float(fields["ad"]) == pytest.approx(0.1e-12 + 0.05e-12)
    assert float(fields["as"]) == pytest.approx(0.3e-12 + 0.2e-12)
    assert float(fields["pd"]) == pytest.approx(1.5e-6)
    assert "Cw0 y vss 1.5e-15" in text


def test_other_gates_or_lengths_stay_apart():
    other = TWO_FINGERS.replace("X1 vss a y", "X1 vss b y")
    assert merge_fingers.merge(other)[2] == 3
    longer = TWO_FINGERS.replace("w=0.4u l=0.13u pre_layout=0\nX1", "w=0.4u l=0.26u pre_layout=0\nX1")
    assert merge_fingers.merge(longer)[2] == 3


def test_garbled_parameter_and_missing_file_fail(tmp_path):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(TWO_FINGERS.replace("w=0.8u", "w=wide"))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(TWO_FINGERS.replace("pre_layout=0\nX2", "pre_layout=0 stray\nX2"))
    command = [sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]
    assert subprocess.run(command, capture_output=True).returncode != 0
    (tmp_path / "empty.spice").write_text("* nothing\n")
    command[2] = str(tmp_path / "empty.spice")
    assert subprocess.run(command, capture_output=True).returncode != 0
