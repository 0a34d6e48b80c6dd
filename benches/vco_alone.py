import pathlib
import sys

# signoff starts the bench from the project root without it on the module path
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tick import ring, spice  # noqa: E402

TEMPLATE = "benches/vco_alone/open_loop.sp"
BAND = 15


def fixture():
    """Paths and values that the deck takes besides the ring deck's: the bias block's and the lanes' schematics,
    and the loop's estimated wire load on nring."""
    return {"bias": spice.ROOT / "spice" / "bias.spice", "lanes": spice.ROOT / "spice" / "lane.spice",
            "cnring": spice.element_value(spice.ROOT / "spice" / "pll.spice", "cnring")}


def main():
    corner = spice.Corner()

    # top band at the top of the window
    _, top = ring.window(corner)
    guess = ring.preset_guess(None, BAND, top)
    result = ring.run_points(corner, corner.folder, [(BAND, top, guess)], tag="high", template=TEMPLATE,
                             **fixture())[0]
    spice.figure("f_high_mhz", result["hz"] / 1e6)
    spice.figure("vctrl_v", top)
    spice.figure("vco_current_ma", result["ring_a"] * 1e3)
    spice.figure("bias_current_ma", result["bias_a"] * 1e3)
    spice.figure("lane_inputs_current_ma", result["load_a"] * 1e3)
    spice.figure("cpu_minutes", spice.children_cpu_seconds() / 60)


if __name__ == "__main__":
    spice.bench("vco_alone", main)
