import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
PARTS = ("pins", "conditions", "programming", "fractional")

# doc/ is no package, so the generator is loaded from its file
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

SIGNOFF_RUN = "whole .ci/run of commit f5a0e1f"
CROSSINGS_RUN = "make crossings on 0de52bc"


def sheet(tmp_path, crossings=None, snapshot=None):
    """The datasheet's sources: the project's configuration, and the small snapshot, crossings and pending
    list of the cases, with crossings text or a changed snapshot where given."""
    path = tmp_path / "crossings.rst"
    path.write_text(crossings if crossings is not None else (CASES / "crossings.rst").read_text())
    return datasheet.Datasheet(ROOT, snapshot or CASES / "run", path, CASES / "pending")


def crossings_with(old, new):
    text = (CASES / "crossings.rst").read_text()
    assert old in text
    return text.replace(old, new)


def copied_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    return folder


# minimum, maximum and typical

@pytest.mark.parametrize("crossing_value, low, low_at", [
    ("599.800 MHz", 599.8, f"ss_1v14_m40c, {CROSSINGS_RUN}"),
    ("641.557 MHz", 616.257, f"ss_1v14_125c, {SIGNOFF_RUN}"),
])
def test_minimum_is_the_lower_of_corners_and_crossings(tmp_path, crossing_value, low, low_at):
    sources = sheet(tmp_path, crossings_with("641.557 MHz", crossing_value))
    low_found, high, low_place, high_place = sources.span(sources.rows["ring_high"])
    assert (low_found, low_place) == (low, low_at)
    assert (high, high_place) == (1159.92, f"ff_1v26_m40c, {SIGNOFF_RUN}")


@pytest.mark.parametrize("crossing_value, high, high_at", [
    ("1180.50 MHz", 1180.5, f"ff_1v26_m40c_rc_wcs, {CROSSINGS_RUN}"),
    ("1074.44 MHz", 1159.92, f"ff_1v26_m40c, {SIGNOFF_RUN}"),
])
def test_maximum_is_the_higher_of_corners_and_crossings(tmp_path, crossing_value, high, high_at):
    text = crossings_with("1074.44 MHz", crossing_value)
    sources = sheet(tmp_path, text)
    _, found, _, place = sources.span(sources.rows["ring_high"])
    assert (found, place) == (high, high_at)


def test_ties_name_every_place_with_its_run(tmp_path):
    sources = sheet(tmp_path)
    low, high, low_place, high_place = sources.span(sources.rows["lock_time"])
    assert (low, high) == (11.02, 11.86)
    assert low_place == f"tt_1v20_25c and ss_1v14_125c, {SIGNOFF_RUN}; ss_1v14_m40c, {CROSSINGS_RUN}"
    assert high_place == f"ff_1v26_m40c, {SIGNOFF_RUN}"


def test_samples_are_named_and_the_range_is_over_them(tmp_path):
    sources = sheet(tmp_path)
    row = sources.rows["phase_step_min"]
    assert sources.span(row)[2:] == (f"ss_1v14_125c sample 2, {SIGNOFF_RUN}", f"ss_1v14_125c sample 1, {SIGNOFF_RUN}")
    assert sources.range_over(row) == "3 mismatch samples at ss_1v14_125c"
    assert sources.typical(row) == "n/a"


def test_typical_is_the_tt_value(tmp_path):
    sources = sheet(tmp_path)
    assert sources.typical(sources.rows["ring_high"]) == "861"
    assert sources.typical(sources.rows["select_margin"]) == "49.4"


def test_range_says_where_the_crossings_did_not_run(tmp_path):
    sources = sheet(tmp_path)
    assert sources.range_over(sources.rows["ring_high"]) == "sign-off corners and crossings"
    assert sources.range_over(sources.rows["drawn_ring_high"]) == "sign-off corners only"
    assert sources.range_over(sources.rows["flow_setup_slack"]) == "one run, no corner"


def test_a_miss_at_a_crossing_names_its_pending_row(tmp_path):
    sources = sheet(tmp_path)
    assert sources.status(sources.rows["ring_startup"]) == "missed at ss_1v14_m40c (0), pending crossing-startup"
    assert sources.status(sources.rows["ring_high"]) == "met"


def test_a_miss_at_a_crossing_without_a_pending_row_fails(tmp_path):
    sources = sheet(tmp_path)
    sources.pending = {"supply-pushing": "the ring's supply pushing"}
    with pytest.raises(datasheet.DatasheetError, match="ring_startup and ss_1v14_m40c"):
        sources.status(sources.rows["ring_startup"])


# source of a row

def test_source_states_what_was_simulated(tmp_path):
    rows = sheet(tmp_path).rows
    assert rows["lock_time"].source == "model"
    assert rows["flow_setup_slack"].source == "flow"
    assert rows["logic_bench"].source == "RTL"
    assert rows["drawn_ring_high"].source == "extracted vco"
    assert rows["ring_high"].source == "extracted vco, other blocks as schematics"


# select margin against 7Δ

def test_margin_against_seven_steps_from_a_known_settle_time():
    # 593.5 ps of 7.5 x 156.25 = 1171.875 ps leaves 49.4%, of 7 x 156.25 = 1093.75 ps leaves 45.7%
    assert datasheet.margin_of_interval(593.5, 7.5) == pytest.approx(49.35, abs=0.01)
    assert datasheet.margin_of_interval(593.5) == pytest.approx(45.74, abs=0.01)
    assert datasheet.margin_of_interval(1093.75) == pytest.approx(0, abs=1e-9)


def test_select_margin_table_holds_the_lane_figure_to_the_row(tmp_path):
    text = sheet(tmp_path).select_margin()
    assert "593  " in text and "45.7" in text and "18.7" in text
    # the row's 20.99% at the crossing is (1 - 0.209902) x 1171.875 = 926.0 ps, 15.3% of 7Δ
    assert "926" in text and "15.3" in text
    run = copied_run(tmp_path)
    figures = run / "figures.csv"
    figures.write_text(figures.read_text().replace("889.289", "880.0"))
    with pytest.raises(datasheet.DatasheetError, match="select_settle_ps"):
        sheet(tmp_path, snapshot=run).select_margin()


# missing and garbled inputs

def test_a_missing_part_fails_naming_it(tmp_path):
    template = tmp_path / "template.rst"
    template.write_text("Title\n=====\n\n%% part pins\n\n%% part wiring\n")
    with pytest.raises(datasheet.DatasheetError, match="part wiring"):
        datasheet.expand(template, CASES / "parts", {})


def test_an_unknown_table_or_directive_fails(tmp_path):
    template = tmp_path / "template.rst"
    template.write_text("%% table nothing\n")
    with pytest.raises(datasheet.DatasheetError, match="nothing"):
        datasheet.expand(template, CASES / "parts", {"rows": lambda: ""})
    template.write_text("%% figure tuning\n")
    with pytest.raises(datasheet.DatasheetError, match="figure tuning"):
        datasheet.expand(template, CASES / "parts", {})


def test_parts_and_tables_replace_their_lines(tmp_path):
    template = tmp_path / "template.rst"
    template.write_text("Title\n=====\n\n%% part pins\n\n%% table rows\n")
    text = datasheet.expand(template, CASES / "parts", {"rows": lambda: "the rows"})
    assert text == "Title\n=====\n\nPins\n----\n\nPlaceholder for the pins part.\n\nthe rows\n"


@pytest.mark.parametrize("name", ["figures.csv", "run.toml", "vco/values.csv", "saunter_tick/table.md"])
def test_a_missing_snapshot_file_fails_naming_it(tmp_path, name):
    run = copied_run(tmp_path)
    (run / name).unlink()
    with pytest.raises(datasheet.DatasheetError, match=pathlib.Path(name).name):
        sheet(tmp_path, snapshot=run)


def test_a_values_row_absent_from_the_table_fails(tmp_path):
    run = copied_run(tmp_path)
    with open(run / "saunter_tick" / "values.csv", "a") as values:
        values.write("ring_low,tt_1v20_25c,82.237,MHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="ring_low is not in saunter_tick/table.md"):
        sheet(tmp_path, snapshot=run)


def test_a_table_that_disagrees_with_its_values_fails(tmp_path):
    run = copied_run(tmp_path)
    table = run / "saunter_tick" / "table.md"
    table.write_text(table.read_text().replace("| 616.26 | 1159.9 |", "| 616.26 | 1059.9 |"))
    with pytest.raises(datasheet.DatasheetError, match="ring_high Greatest"):
        sheet(tmp_path, snapshot=run)


def test_a_figure_a_table_needs_but_the_snapshot_lacks_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="ring.supply_pushing_ratio at tt_1v20_25c"):
        sheet(tmp_path).pushing()


@pytest.mark.parametrize("old, new, message", [
    ("641.557 MHz ", "fast MHz    ", "not a number"),
    ("ring_startup   0 ", "ring_startup   1 ", "missed against"),
    ("at least 20   met\nss_1v14_m40c", "at least 25   met\nss_1v14_m40c", "limit"),
    ("model    lock_time ", "model    lock_tme  ", "no row"),
    ("0.858           5.084", "0.858         5.084  ", "column boundary"),
    ("0.9909   53.08      0.9909", "0.9909" + " " * 14 + "0.9909", "Margin, ° is empty"),
    ("11.02 us ", "11.02 ms ", "in 'ms', the row in 'us'"),
])
def test_a_garbled_crossings_line_fails(tmp_path, old, new, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        sheet(tmp_path, crossings_with(old, new))


def test_crossings_without_their_run_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="commit and date"):
        sheet(tmp_path, crossings_with("on commit 0de52bc", "on a commit"))


# the snapshot

def test_figures_of_a_command_log():
    figures = datasheet.log_figures((CASES / "command.log").read_text(), "command.log")
    # a word, nan and an indented line are no figures; band is printed twice with one value
    assert figures == {"step_min_ps": "146.939", "step_max_ps": "166.125", "band": "6", "cpu_minutes": "0.857333"}


def test_a_name_printed_twice_with_two_values_fails():
    with pytest.raises(datasheet.DatasheetError, match="band is printed twice"):
        datasheet.log_figures((CASES / "command_repeated.log").read_text(), "command_repeated.log")


def build_folder(root):
    for configuration in ("saunter_tick", "vco"):
        spec = root / configuration / "spec"
        spec.mkdir(parents=True)
        for name in ("table.md", "values.csv"):
            shutil.copyfile(CASES / "run" / configuration / name, spec / name)
    for configuration, bench, corner in [("saunter_tick", "phase_steps", "ss_1v14_125c_sample_1"),
                                         ("saunter_tick", "ring", "tt_1v20_25c"),
                                         ("vco", "vco_alone", "ss_1v14_125c")]:
        folder = root / configuration / "spec" / bench / corner
        folder.mkdir(parents=True)
        shutil.copyfile(CASES / "command.log", folder / "command.log")


def test_snapshot_copies_tables_and_keeps_figures_but_samples(tmp_path):
    build_folder(tmp_path / "build")
    out = tmp_path / "out"
    datasheet.snapshot(tmp_path / "build", out, "a run, 2026-12-22")
    for configuration in ("saunter_tick", "vco"):
        for name in ("table.md", "values.csv"):
            assert (out / configuration / name).read_bytes() == (CASES / "run" / configuration / name).read_bytes()
    lines = (out / "figures.csv").read_text().splitlines()
    assert lines[0].startswith("# made by doc/datasheet.py snapshot")
    assert lines[1] == "bench,corner,name,value"
    assert "ring,tt_1v20_25c,step_min_ps,146.939" in lines and "vco_alone,ss_1v14_125c,band,6" in lines
    assert not any(line.startswith("phase_steps") for line in lines)
    run = (out / "run.toml").read_text()
    assert run.startswith("# made by doc/datasheet.py snapshot") and 'label = "a run, 2026-12-22"' in run


def test_snapshot_of_a_folder_without_values_fails(tmp_path):
    build_folder(tmp_path / "build")
    (tmp_path / "build" / "vco" / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        datasheet.snapshot(tmp_path / "build", tmp_path / "out", "a run")


# numbers

@pytest.mark.parametrize("value, text", [(-78.6499, "−78.6"), (0.0711952, "0.0712"), (1159.92, "1160"),
                                         (11.02, "11.0"), (3.0, "3"), (0.0, "0"), (12.3172, "12.3")])
def test_three_significant_figures_and_the_minus_sign(value, text):
    assert datasheet.fmt(value) == text


# the generated document

def test_template_and_snapshot_give_clean_restructuredtext():
    from docutils.core import publish_doctree
    from docutils.utils import SystemMessage

    text = datasheet.generate(ROOT, parts=CASES / "parts")
    try:
        publish_doctree(text, settings_overrides={"report_level": 2, "halt_level": 2, "warning_stream": False})
    except SystemMessage as error:
        pytest.fail(f"the generated datasheet has a docutils warning: {error}")
    assert text.startswith(".. Generated by doc/datasheet.py (make datasheet)")
    for part in PARTS:
        assert f"Placeholder for the {part} part." in text


def test_datasheet_is_what_the_generator_writes():
    missing = [part for part in PARTS if not (ROOT / "doc" / "datasheet" / f"{part}.rst").is_file()]
    if missing:
        pytest.fail(f"doc/datasheet/{', '.join(missing)}.rst missing, so doc/datasheet.rst can't be generated")
    path = ROOT / "doc" / "datasheet.rst"
    assert path.is_file(), "doc/datasheet.rst is missing: run make datasheet"
    assert path.read_text() == datasheet.generate(ROOT), "doc/datasheet.rst differs from make datasheet's output"
