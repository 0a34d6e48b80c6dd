import pathlib

import numpy
import pytest

from tick import spice

CASES = pathlib.Path(__file__).parent / "cases"


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")
    return path


def test_wrdata_drops_repeated_time(tmp_path):
    rows = [[t, 2 * t, t, -t] for t in (0.0, 1e-9, 2e-9)]
    table = spice.wrdata(write(tmp_path / "out.txt", rows), 2)
    assert table.shape == (3, 3)
    assert table[2, 1] == pytest.approx(4e-9)
    assert table[2, 2] == pytest.approx(-2e-9)


def test_wrdata_wrong_column_count(tmp_path):
    rows = [[t, 2 * t, t, -t] for t in (0.0, 1e-9, 2e-9)]
    with pytest.raises(spice.SimulationError):
        spice.wrdata(write(tmp_path / "out.txt", rows), 1)


def test_wrdata_time_bases_differ(tmp_path):
    rows = [[t, 1.0, t + 1e-12, 0.0] for t in (0.0, 1e-9, 2e-9)]
    with pytest.raises(spice.SimulationError):
        spice.wrdata(write(tmp_path / "out.txt", rows), 2)


def test_wrdata_not_finite(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0 1\n1e-9 nan\n")
    with pytest.raises(spice.SimulationError):
        spice.wrdata(path, 1)


def test_wrdata_garbled_and_missing(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0 1\n1e-9 one\n")
    with pytest.raises(spice.SimulationError):
        spice.wrdata(path, 1)
    with pytest.raises(spice.SimulationError):
        spice.wrdata(tmp_path / "absent.txt", 1)


def test_corner_needs_signoff_environment(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.Corner({"SIGNOFF_CORNER": "tt_1v20_25c"})


def test_corner_reads_environment(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    corner = spice.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                           "SIGNOFF_CORNER": "ss_1v14_125c", "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "125",
                           "SIGNOFF_PROCESS": "ss"})
    assert corner.vdd == pytest.approx(1.14)
    assert corner.temp == pytest.approx(125)
    paths = corner.includes()
    assert paths["header"] == header and paths["netlist"] == netlist
    assert paths["stdcells"].is_file() and "wiring" not in paths
    assert corner.includes(wiring=True)["wiring"].name == "pll.spice"


def test_figure_refuses_nan(capsys):
    spice.figure("f_low_mhz", 351.25)
    assert capsys.readouterr().out == "f_low_mhz = 351.25\n"
    with pytest.raises(spice.SimulationError):
        spice.figure("f_low_mhz", float("nan"))
    with pytest.raises(spice.SimulationError):
        spice.figure("f_low_mhz", None)


def test_run_reports_a_broken_deck(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("broken deck\nr1 a 0 1k\nxmissing a b nokit_cell\n.end\n", tmp_path, "broken", minutes=1)


def test_run_reads_a_divider(tmp_path):
    deck = ("divider deck\nv1 a 0 1.2\nr1 a b 3k\nr2 b 0 1k\n"
            ".control\nset num_threads=1\nop\nwrdata out.txt v(b)\n.endc\n.end\n")
    spice.run(deck, tmp_path, "divider", minutes=1)
    table = numpy.loadtxt(tmp_path / "out.txt", ndmin=2)
    assert table[0, 1] == pytest.approx(0.3, rel=1e-6)


def test_fill_replaces_every_placeholder():
    text = spice.fill("tests/cases/fill_template.sp", vdd="1.2", load="2k")
    assert "vsupply vdd 0 1.2\n" in text
    assert "rload vdd out 2k\n" in text
    assert "{{" not in text


def test_fill_missing_value_raises():
    with pytest.raises(spice.SimulationError, match="no value for \\['load'\\]"):
        spice.fill("tests/cases/fill_template.sp", vdd="1.2")


def test_fill_misspelt_value_raises():
    with pytest.raises(spice.SimulationError, match="no placeholder for \\['lod'\\]"):
        spice.fill("tests/cases/fill_template.sp", vdd="1.2", load="2k", lod="1k")


def test_fill_missing_template_raises():
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.fill("tests/cases/no_such_template.sp")


@pytest.mark.parametrize("log, fatal", [
    ("Warning: singular matrix:  check node n.x1.m1#NOI\nNote: Dynamic gmin stepping completed\n", False),
    ("singular matrix:  check node n.x1.m1#NOI\n", True),
    ("OSDI(debug) n.xpll.xvco.xrbit3.nr1: WARNING: Warning: singular matrix:  check node n.x1#NOI\n", False),
    ("Error: singular matrix\n", True),
    ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n", True),
    ("doAnalyses: TRAN:  Timestep too small; initial timepoint\n", True),
    ("run simulation(s) aborted\n", True),
    ("Note: Dynamic gmin stepping completed\n", False),
])
def test_fatal_log_lines(log, fatal):
    assert bool(spice.FATAL.search(log)) == fatal


def test_element_value_reads_one_capacitor():
    assert spice.element_value(CASES / "wire_loads.sp", "cnring") == "12f"
    assert spice.element_value(CASES / "wire_loads.sp", "CNRING_TAP") == "3f"


@pytest.mark.parametrize("name", ["cvmid", "cncp", "cpcp"])
def test_element_value_twice_garbled_or_absent(name):
    with pytest.raises(spice.SimulationError):
        spice.element_value(CASES / "wire_loads.sp", name)


def test_element_value_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.element_value(tmp_path / "pll.spice", "cnring")
