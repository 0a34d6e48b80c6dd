import pathlib
import sys

# signoff starts the bench from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tick import ring, spice  # noqa: E402

TEMPLATE = "benches/vco_alone/open_loop.sp"
BAND = 15
RETRIES = 2
HOLD = 10e-9


def fixture():
    """Paths and values that the deck takes besides the ring deck's: the bias block's and the lanes' schematics,
    and the loop's estimated wire load on nring."""
    return {"bias": spice.ROOT / "spice" / "bias.spice", "lanes": spice.ROOT / "spice" / "lane.spice",
            "cnring": spice.element_value(spice.ROOT / "spice" / "pll.spice", "cnring")}


def latched(corner, error):
    """Raise with the level that ph0 stopped at in the longest run, when that run ended and ph0 stopped."""
    path = corner.folder / f"high_{RETRIES}_0.txt"
    if not path.is_file():
        return
    table = spice.wrdata(path, 4)
    level = ring.stopped_at(table[:, 0], table[:, 1], corner.vdd, ring.ENABLE_AT, HOLD)
    if level is not None:
        raise spice.SimulationError(f"{error}: ph0 stopped at {level:.3g} V after en rose, so the ring latched") from None


def main():
    corner = spice.Corner()

    # top band at the top of the window
    _, top = ring.window(corner)
    guess = ring.preset_guess(None, BAND, top)
    try:
        result = ring.run_points(corner, corner.folder, [(BAND, top, guess)], tag="high", template=TEMPLATE,
                                 retries=RETRIES, **fixture())[0]
    except spice.SimulationError as error:
        latched(corner, error)
        raise
    spice.figure("f_high_mhz", result["hz"] / 1e6)
    spice.figure("vctrl_v", top)
    spice.figure("vco_current_ma", result["ring_a"] * 1e3)
    spice.figure("bias_current_ma", result["bias_a"] * 1e3)
    spice.figure("lane_inputs_current_ma", result["load_a"] * 1e3)
    spice.figure("cpu_minutes", spice.children_cpu_seconds() / 60)


if __name__ == "__main__":
    spice.bench("vco_alone", main)
