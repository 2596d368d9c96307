import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"(?i)^(error|.*\berror:|.*timestep too small|.*could not find|.*measure.*failed)")


class SimulationError(RuntimeError):
    pass


def environment():
    """Paths that signoff gives a command bench, or None outside one."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        return None
    return Path(header), Path(netlist), Path(os.environ.get("SIGNOFF_DIR", "."))


def includes(*names):
    """.include cards for files of the project, by their path from its root."""
    return "\n".join(f".include {ROOT / name}" for name in names)


def figures(text):
    """Every 'name = number' line of an ngspice log, the last value of each name kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def run(body, name, folder=None, header=None, netlist=None, timeout=1800, may_fail=()):
    """Run one ngspice deck made of the corner header, the cells and a body, and return its printed figures.

    The deck and log stay in the folder so that a failed run can be read afterwards. Measures named in
    may_fail may fail without voiding the run, and are then left out of the figures.
    """
    given = environment()
    if given:
        header = header or given[0]
        netlist = netlist or given[1]
        folder = folder or given[2]
    if header is None or netlist is None:
        raise SimulationError("no corner header or netlist: run inside a signoff command bench, or pass both")
    folder = Path(folder or ".")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"* {name}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{body}\n.end\n")
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text(SPICEINIT.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: ngspice ran past {timeout} s") from error
    log.write_text(done.stdout + done.stderr)
    lines = (done.stdout + done.stderr).splitlines()
    expected = {name.lower() for name in may_fail}
    failed = {match[1].lower() for line in lines if (match := re.match(r"\s*(?:error: measure\s+|meas\w*\s+\w+\s+)(\w+)", line, re.I))
              and re.search(r"out of interval|failed", line)}
    bad = [line for line in lines if FAILURE.match(line.strip()) and not any(re.search(rf"\b{name}\b", line, re.I) for name in failed & expected)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{deck}: ngspice failed ({done.returncode}): {bad[:3]}")
    found = figures(done.stdout)
    return {name: value for name, value in found.items() if name not in failed}


def final_values(path):
    """The last point of every vector in an ngspice raw file written with filetype=ascii, by name."""
    try:
        lines = Path(path).read_text().splitlines()
        names_at, values_at = lines.index("Variables:"), lines.index("Values:")
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: no ASCII raw file ({error})") from None
    names = [line.split()[1] for line in lines[names_at + 1:values_at] if line.strip()]
    numbers = " ".join(lines[values_at + 1:]).split()
    width = len(names) + 1
    if not names or not numbers or len(numbers) % width:
        raise SimulationError(f"{path}: {len(numbers)} numbers do not fill points of {len(names)} vectors")
    try:
        values = [float(number) for number in numbers[-width + 1:]]
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if not all(map(math.isfinite, values)):
        raise SimulationError(f"{path}: the last point is not finite")
    return dict(zip(names, values))


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
"""
