import pathlib
import subprocess
import sys

import numpy
import pytest

from tick import measure, spice

sys.path.insert(0, str(spice.ROOT / "layout"))
import merge_fingers  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = spice.ROOT / "layout" / "merge_fingers.py"
FLAT = spice.ROOT / "build" / "extracted" / "vco.spice"
MERGED = spice.ROOT / "build" / "merged" / "vco.spice"


def mos_lines(text):
    return [line.split() for line in text.splitlines() if "sg13_lv_nmos" in line]


# small cases

def test_parallel_fingers_merge_in_either_order():
    text, devices, fingers = merge_fingers.merge((CASES / "merge_flat_small.spice").read_text())
    lines = mos_lines(text)
    assert (devices, fingers) == (3, 5)
    assert len(lines) == 3
    first = dict(word.split("=") for word in lines[0][6:])
    assert lines[0][:5] == ["X0", "a", "g", "b", "vss"]
    assert first["m"] == "3" and first["ad"] == "0.5p" and first["as"] == "0.3p" and first["w"] == "1u"


def test_fingers_with_other_edges_or_width_stay_apart():
    text, _, _ = merge_fingers.merge((CASES / "merge_flat_small.spice").read_text())
    lines = {words[0]: dict(word.split("=") for word in words[6:]) for words in mos_lines(text)}
    assert lines["X3"]["m"] == "1" and lines["X3"]["ad"] == "0.3p"
    assert lines["X4"]["m"] == "1" and lines["X4"]["w"] == "2u"


def test_other_lines_are_kept_as_they_are():
    source = (CASES / "merge_flat_small.spice").read_text().splitlines()
    text, _, _ = merge_fingers.merge("\n".join(source))
    for line in ("X5 a b vss rppd l=10u w=1u b=0", "Cw0 a b 1e-15", ".ends cell", source[1]):
        assert line in text.splitlines()


def test_multiplied_fingers_add_up():
    text = ".subckt c a g vss\nX0 a g vss vss sg13_lv_nmos w=1u l=1u m=2\nX1 vss g a vss sg13_lv_nmos w=1u l=1u\n.ends\n"
    merged, devices, fingers = merge_fingers.merge(text)
    assert (devices, fingers) == (1, 3)
    assert "m=3" in merged


@pytest.mark.parametrize("text", [
    (CASES / "merge_flat_garbled.spice").read_text(),
    ".subckt c a g vss\nX0 a g vss vss sg13_lv_nmos w=1u l=1u\n",
    "X0 a g vss vss sg13_lv_nmos w=1u l=1u\n.ends\n",
    ".subckt c a g vss\nX0 a g vss vss sg13_lv_nmos w=1u\n.ends\n",
    ".subckt c a g vss\nX0 a g vss vss sg13_lv_nmos w=1u l=1u junk\n.ends\n",
    ".subckt c a g vss\n.ends\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_script_fails_on_missing_or_garbled_input(tmp_path):
    missing = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.spice", tmp_path / "out.spice"],
                             capture_output=True, text=True)
    garbled = subprocess.run([sys.executable, SCRIPT, CASES / "merge_flat_garbled.spice", tmp_path / "out.spice"],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and "merge_fingers" in missing.stderr
    assert garbled.returncode != 0 and not (tmp_path / "out.spice").exists()


# the drawn vco, flat against merged on one ring point

def ring_point(netlist, folder):
    if not netlist.is_file():
        raise AssertionError(f"{netlist} is missing: run make extract")
    deck = spice.fill("tests/cases/merge_ring_point.sp", netlist=netlist, output="point.txt")
    spice.run(deck, folder, "point", minutes=10)
    table = spice.wrdata(folder / "point.txt", 2)
    time, wave, current = table[:, 0], table[:, 1], -table[:, 2]
    rises = measure.crossings(time, wave, 0.6, "rise", hysteresis=0.1)
    if rises.size < 6:
        raise AssertionError(f"{rises.size} rising edges of ph0, at least 6 needed")
    start, end = rises[-5], rises[-1]
    inside = (time >= start) & (time <= end)
    supply = numpy.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return 4 / (end - start), supply


@pytest.fixture(scope="module")
def both_points(tmp_path_factory):
    flat = ring_point(FLAT, tmp_path_factory.mktemp("flat"))
    merged = ring_point(MERGED, tmp_path_factory.mktemp("merged"))
    return flat, merged


def test_merged_netlist_runs_as_the_flat_one(both_points):
    (flat_hz, flat_a), (merged_hz, merged_a) = both_points
    assert flat_hz > 300e6 and flat_a > 1e-3
    assert merged_hz == pytest.approx(flat_hz, rel=1e-3)
    assert merged_a == pytest.approx(flat_a, rel=1e-3)


def test_merged_netlist_is_smaller():
    if not MERGED.is_file() or not FLAT.is_file():
        raise AssertionError("the extracted and merged netlists are missing: run make extract")
    flat = sum("sg13_lv_" in line for line in FLAT.read_text().splitlines())
    merged = sum("sg13_lv_" in line for line in MERGED.read_text().splitlines())
    assert merged * 3 < flat
