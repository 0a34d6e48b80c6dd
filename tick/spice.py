"""Deck set-up and ngspice runs for the project's benches."""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# ngspice reports most deck faults on stdout and still exits 0. A singular matrix that it only warns of
# is met by gmin stepping, whose failure ends in source stepping failing or the run being aborted.
FATAL = re.compile(r"^\s*(error|fatal)\b|could not find|unknown subckt|^(?!.*warning).*singular matrix"
                   r"|timestep too small|source stepping failed|no such vector|simulation\(s\) aborted"
                   r"|unknown parameter", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                   "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS") if not environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.name = environ["SIGNOFF_CORNER"]
        self.process = environ["SIGNOFF_PROCESS"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = environ.get("SIGNOFF_SEED") or ""
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")

    def includes(self, wiring=False):
        """Paths that a deck template includes, as placeholders for fill(): the corner header, the bench's cells,
        the kit's standard cells and, with wiring, the loop's top level."""
        paths = {"header": self.header, "netlist": self.netlist, "stdcells": STDCELLS}
        if wiring:
            paths["wiring"] = ROOT / "spice" / "pll.spice"
        return paths


PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


def fill(path, **values):
    """Text of the deck template at path (relative to the project root) with each {{name}} replaced by its value.

    Raises when a placeholder has no value or a value has no placeholder, so a misspelt name can't pass.
    """
    path = ROOT / path
    if not path.is_file():
        raise SimulationError(f"deck template {path} is missing")
    text = path.read_text()
    names = set(PLACEHOLDER.findall(text))
    missing, unused = names - values.keys(), values.keys() - names
    if missing or unused:
        raise SimulationError(f"{path.name}: no value for {sorted(missing)}, no placeholder for {sorted(unused)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


def run(deck, folder, name, minutes=30):
    """Write deck as folder/name.sp, run ngspice on one thread, and return its log.

    Raises SimulationError when ngspice fails, times out or reports an error in the log.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(SPICEINIT, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    environment = os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": str(KIT.parent), "OMP_NUM_THREADS": "1"}
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} min") from None
    text = log.read_text(errors="replace")
    fault = FATAL.search(text)
    if done.returncode != 0 or fault:
        reason = fault.group(0) if fault else f"exit {done.returncode}"
        raise SimulationError(f"{name}: {reason}; see {log}")
    return text


def children_cpu_seconds():
    """CPU time of every finished child process, ngspice runs included."""
    usage = os.times()
    return usage.children_user + usage.children_system


def wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into an array of shape (points, 1 + columns).

    wrdata writes a time column before every vector; the repeats are checked and dropped.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if table.shape[1] != 2 * columns or table.shape[0] < 2:
        raise SimulationError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {2 * columns} columns")
    if not numpy.all(numpy.isfinite(table)):
        raise SimulationError(f"{path}: a value is not finite")
    time_columns = table[:, 0::2]
    if numpy.any(time_columns != time_columns[:, :1]):
        raise SimulationError(f"{path}: the vectors have different time bases")
    return numpy.column_stack([table[:, 0], table[:, 1::2]])


def last_point(path):
    """The last point of every vector in an ngspice ASCII raw file, by vector name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split()[1] for k in range(count)]
        values = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path} is not an ASCII raw file") from None
    numbers = " ".join(lines[values + 1:]).split()
    if len(numbers) < count + 1 or len(numbers) % (count + 1):
        raise SimulationError(f"{path} holds {len(numbers)} numbers for {count} vectors")
    try:
        return {name: float(value) for name, value in zip(names, numbers[-count:])}
    except ValueError:
        raise SimulationError(f"{path}: a value of the last point is not a number") from None


def nodesets(voltages):
    """.nodeset lines, one a node, sorted by node name, from node voltages by name."""
    return "\n".join(f".nodeset v({node})={value:.6g}" for node, value in sorted(voltages.items()))


def figure(name, value, digits=6):
    """Print one figure in the form signoff reads."""
    if value is None or not numpy.isfinite(value):
        raise SimulationError(f"{name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def bench(name, body):
    """Run a bench's main function and exit with its code, or with 1 and a message when a run or a
    measurement fails."""
    wall = time.perf_counter()
    try:
        code = body()
    except (SimulationError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    bench_times(wall)
    sys.exit(code)


def bench_times(wall):
    """Print the bench's wall minutes since `wall` (a perf_counter reading) and its CPU minutes, children included."""
    usage = os.times()
    figure("bench_wall_minutes", (time.perf_counter() - wall) / 60)
    figure("bench_cpu_minutes", (usage.user + usage.system + usage.children_user + usage.children_system) / 60)


VALUE = re.compile(r"^[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?(f|p|n|u|m|k|meg|g|t)?$", re.IGNORECASE)


def element_value(path, name):
    """Value of the two-terminal element `name` (a capacitor such as cnring) in a netlist, as written.

    Raises when the file is missing, or the element is absent, written more than once or has no plain value.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    found = [line.split() for line in path.read_text().splitlines()
             if line.split() and line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise SimulationError(f"{path.name}: {len(found)} elements named {name}, one expected")
    words = found[0]
    if len(words) < 4 or not VALUE.match(words[3]):
        raise SimulationError(f"{path.name}: {name} has no plain value")
    return words[3]
