"""Runs ngspice decks for the command benches and reads what they write."""

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)


class MeasurementError(RuntimeError):
    pass


def signoff_env():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError("not run by signoff: %s unset" % ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    env["SIGNOFF_TEMP"] = float(env["SIGNOFF_TEMP"])
    env["SIGNOFF_VDD"] = float(env["SIGNOFF_VDD"])
    return env


def compose(env, body, root):
    """The deck: title, the corner's header, the leaves, then the bench body."""
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    body = body.replace("$ROOT", str(root))
    title, _, rest = body.partition("\n")
    return "\n".join([title, header, netlist, rest])


def run(deck_text, folder, name):
    """Runs one deck in batch mode; returns its echoed figures. Any ngspice error fails."""
    folder = Path(folder)
    deck = folder / (name + ".sp")
    log = folder / (name + ".log")
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError("%s: ngspice exited %d, see %s" % (name, result.returncode, log))
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if errors:
        raise MeasurementError("%s: %s (see %s)" % (name, errors[0].strip(), log))
    return parse_figures(result.stdout, name)


def parse_figures(text, name="deck"):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1).lower()] = value
    return figures


def need(figures, key, name="deck"):
    if key not in figures:
        raise MeasurementError("%s printed no %s" % (name, key))
    value = figures[key]
    if not math.isfinite(value):
        raise MeasurementError("%s: %s is %s" % (name, key, value))
    return value


def read_raw(path):
    """An ascii rawfile of one real plot, as {vector: [values]}."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError("no rawfile %s" % path)
    lines = path.read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1] for i in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasurementError("garbled rawfile %s: %s" % (path, error))
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise MeasurementError("garbled rawfile %s: %r" % (path, line))
    if len(numbers) != count * points:
        raise MeasurementError("rawfile %s holds %d values, not %d x %d"
                               % (path, len(numbers), count, points))
    vectors = {name: numbers[i::count] for i, name in enumerate(names)}
    for name, values in vectors.items():
        if not all(math.isfinite(v) for v in values):
            raise MeasurementError("rawfile %s: %s is not finite" % (path, name))
    return vectors


def noise_devices(vectors, point=0):
    """Each device's output noise density at one point, its components left out."""
    names = [n for n in vectors if n.startswith("onoise") and n != "onoise_spectrum"]
    totals = {}
    for name in names:
        component = any(name != other and name.startswith(other) and name[len(other)] in "._"
                        for other in names)
        if not component:
            totals[name] = vectors[name][point]
    if "onoise_spectrum" not in vectors:
        raise MeasurementError("no onoise_spectrum in the noise plot")
    total = vectors["onoise_spectrum"][point] ** 2
    summed = sum(v * v for v in totals.values())
    if total <= 0 or abs(summed - total) > 1e-3 * total:
        raise MeasurementError("device noise adds to %.4g, the total is %.4g" % (summed, total))
    return totals
