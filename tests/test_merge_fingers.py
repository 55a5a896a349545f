import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"

# Two fingers of one device drawn in opposite directions around a shared drain, a third device on
# other nets, a dummy, a resistor strip and a wire capacitance, as Magic writes them.
NETLIST = """* pair, extracted by Magic
.subckt pair vdd vss in out tail
X0 out in tail vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=10u l=4u pre_layout=0
X1 tail in out vdd sg13_lv_pmos ad=3p pd=12u as=1p ps=4u w=10u l=4u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=4p pd=16u as=4p ps=16u w=10u l=4u pre_layout=0
X4 out vss vss rhigh l=82.37u w=0.5u
Cw0 out vss 2.5e-16
.ends pair
"""


def run(tmp_path, text):
    source, merged = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(merged)], capture_output=True, text=True)
    return done, merged


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found[words[0]] = (words[1:5], values)
    return found


def test_fingers_join_with_their_areas_on_the_right_nets(tmp_path):
    # X1 is drawn source to drain, so its drain area (3p) lies on tail and its source area (1p) on out.
    done, merged = run(tmp_path, NETLIST)
    assert done.returncode == 0, done.stderr
    found = devices(merged)
    assert set(found) == {"X0", "X2", "X3", "X4"}
    nets, values = found["X0"]
    assert nets == ["out", "in", "tail", "vdd"]
    assert float(values["w"]) == pytest.approx(20e-6)
    assert float(values["l"]) == pytest.approx(4e-6)
    assert values["ng"] == "2"
    assert float(values["ad"]) == pytest.approx(1e-12 + 1e-12)
    assert float(values["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(values["pd"]) == pytest.approx(4e-6 + 4e-6)
    assert float(values["ps"]) == pytest.approx(8e-6 + 12e-6)
    assert values["pre_layout"] == "0"
    assert float(devices(merged)["X2"][1]["w"]) == pytest.approx(2e-6)
    dummy = devices(merged)["X3"][1]
    assert (float(dummy["ad"]), float(dummy["as"])) == pytest.approx((4e-12, 4e-12))
    assert "X4 out vss vss rhigh l=82.37u w=0.5u" in merged.read_text()
    assert "Cw0 out vss 2.5e-16" in merged.read_text()


def test_other_lengths_stay_apart(tmp_path):
    done, merged = run(tmp_path, NETLIST.replace("as=1p ps=4u w=10u l=4u", "as=1p ps=4u w=10u l=2u"))
    assert done.returncode == 0, done.stderr
    assert {"X0", "X1"} <= set(devices(merged))


# FAILURES

@pytest.mark.parametrize("change, message", [("as=1p", "has no ps"), ("as=1p pd=4u", "twice")])
def test_missing_or_repeated_parameter_fails(tmp_path, change, message):
    done, merged = run(tmp_path, NETLIST.replace("as=1p ps=4u", change))
    assert done.returncode != 0 and message in done.stderr
    assert not merged.exists()


@pytest.mark.parametrize("damage", ["number", "word", "continuation", "multiplier", "empty"])
def test_garbled_netlist_fails(tmp_path, damage):
    text = NETLIST
    if damage == "number":
        text = text.replace("w=2u", "w=2x")
    elif damage == "word":
        text = text.replace("pre_layout=0\nX2", "pre_layout\nX2")
    elif damage == "continuation":
        text = text.replace(" pre_layout=0\nX2", "\n+ pre_layout=0\nX2")
    elif damage == "multiplier":
        text = text.replace("w=2u l=1u", "w=2u l=1u m=2")
    else:
        text = ""
    done, merged = run(tmp_path, text)
    assert done.returncode != 0 and not merged.exists()


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "out.spice").exists()
