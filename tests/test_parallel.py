# ----------------------------------------------------------------------------
#  test_parallel.py    folding of parallel fingers in an extracted netlist
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("parallel", ROOT / "layout" / "parallel.py")
parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(parallel)


def body(text, cell):
    lines = text.splitlines()
    start = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt %s " % cell)][0]
    stop = [i for i in range(start, len(lines)) if lines[i].startswith(".ends")][0]
    return lines[start + 1:stop]


def test_alike_fingers_fold_into_one_multiplied_instance():
    text = parallel.fold((CASES / "parallel_fingers.spice").read_text(), "core")
    lines = body(text, "core")
    folded = [line for line in lines if line.endswith("m=3")]
    assert len(folded) == 1
    assert folded[0].split()[1:5] == ["p", "n", "vss", "vss"]


def test_unlike_area_or_swapped_nodes_stay_apart():
    lines = body(parallel.fold((CASES / "parallel_fingers.spice").read_text(), "core"), "core")
    transistors = [line for line in lines if "nfet" in line]
    assert len(transistors) == 3
    assert any("ad=0.435" in line and "m=" not in line for line in transistors)
    assert any(line.split()[1:3] == ["n", "p"] and "m=" not in line for line in transistors)


def test_capacitors_and_multiplied_instances_are_untouched():
    lines = body(parallel.fold((CASES / "parallel_fingers.spice").read_text(), "core"), "core")
    assert sum(line.startswith("C") for line in lines) == 2
    mims = [line for line in lines if "cap_mim" in line]
    assert len(mims) == 2 and all(line.endswith("m=2") for line in mims)


def test_other_subcircuits_are_untouched():
    text = parallel.fold((CASES / "parallel_fingers.spice").read_text(), "core")
    assert len(body(text, "other")) == 2
    assert len(body(text, "last")) == 1


def test_device_count_is_kept():
    source = (CASES / "parallel_fingers.spice").read_text()
    lines = body(parallel.fold(source, "core"), "core")
    count = 0
    for line in lines:
        if line.startswith("X") and "nfet" in line:
            multiplier = [field for field in line.split() if field.startswith("m=")]
            count += int(multiplier[0][2:]) if multiplier else 1
    assert count == 5


@pytest.mark.parametrize("text", [
    ".subckt other a b\n.ends\n",
    ".subckt core p n\nX0 p n sky130_fd_pr__nfet_01v8 w=1 l=1\n",
    "+ w=1\n.subckt core p n\n.ends\n",
    ".subckt core p n\nX0\n.ends\n",
])
def test_missing_or_garbled_netlist_fails(text):
    with pytest.raises(parallel.NetlistError):
        parallel.fold(text, "core")


def test_finger_drawn_source_first_folds_with_its_mirror():
    lines = body(parallel.fold((CASES / "parallel_fingers.spice").read_text(), "mirrored"),
                 "mirrored")
    transistors = [line.split() for line in lines if "nfet" in line]
    assert len(transistors) == 3
    pair = [fields for fields in transistors if fields[-1] == "m=2"]
    assert len(pair) == 1
    params = dict(field.split("=") for field in pair[0][6:-1])
    drain, source = pair[0][1], pair[0][3]
    area = {"p": "0.87", "vss": "0.435"}
    assert params["ad"] == area[drain] and params["as"] == area[source]


def test_mirrored_finger_with_its_areas_unswapped_stays_apart():
    lines = body(parallel.fold((CASES / "parallel_fingers.spice").read_text(), "mirrored"),
                 "mirrored")
    alone = [line for line in lines if "nfet" in line and "m=" not in line]
    assert any(line.split()[1:4] in (["p", "n", "vss"], ["vss", "n", "p"]) for line in alone)
