import pathlib

import numpy


def read(path):
    """Vectors of an ngspice ASCII raw file with one real plot, as a dict of name to array."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        data = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ASCII raw file") from None
    if any(line.startswith("Flags:") and "complex" in line for line in lines):
        raise ValueError(f"{path}: complex data, expected real")

    numbers = " ".join(lines[data:]).split()
    if len(numbers) != points * (count + 1):
        raise ValueError(f"{path}: {len(numbers)} fields for {points} points of {count} vectors")
    try:
        table = numpy.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not numpy.array_equal(table[:, 0], numpy.arange(points)):
        raise ValueError(f"{path}: the point numbers are out of order")
    if not numpy.all(numpy.isfinite(table[:, 1:])):
        raise ValueError(f"{path}: a value is not finite")
    return {name: table[:, 1 + k] for k, name in enumerate(names)}
