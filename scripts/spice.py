import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = "set num_threads=1\nosdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi\n"

class SimulationError(RuntimeError):
    pass


def render(template, params, header, netlist, root=ROOT):
    """Fill a bench deck: corner header, leaf cells, repository paths and .param values."""
    text = Path(template).read_text()
    seen = set()
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        lower = stripped.lower()
        if lower == ".include corner.spice":
            line = f".include {header}"
        elif lower == ".include leaves.spice":
            line = f".include {netlist}"
        elif lower.startswith(".include circuits/") or lower.startswith(".include benches/"):
            line = f".include {root / stripped.split(None, 1)[1]}"
        else:
            match = re.match(r"\.param\s+(\w+)\s*=", stripped, re.IGNORECASE)
            if match and match.group(1) in params:
                name = match.group(1)
                line = f".param {name}={params[name]}"
                seen.add(name)
        lines.append(line)
    missing = set(params) - seen
    if missing:
        raise SimulationError(f"{template}: no .param line for {sorted(missing)}")
    return "\n".join(lines) + "\n"


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def run(deck_text, folder, name, raw=False):
    """Run one ngspice deck in batch mode and return its log; any error line fails."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = prepare(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    command = ["ngspice", "-b", deck.name]
    if raw:
        command += ["-r", f"{name}.raw"]
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    error = measure.log_error(result.stdout)
    if error:
        raise SimulationError(f"ngspice reported '{error}' on {deck}; see {log}")
    return result.stdout


def read_raw(path):
    """Read an ngspice binary raw file of one real transient plot into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1])
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise SimulationError(f"{path}: complex data is not a transient")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: header lacks variable or point count")
    if count != len(names) or count < 2:
        raise SimulationError(f"{path}: {count} variables declared, {len(names)} listed")
    body = data[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) < expected or points < 2:
        raise SimulationError(f"{path}: {len(body)} bytes of data, {expected} expected")
    values = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: non-finite samples")
    result = {name.lower(): values[:, i].copy() for i, name in enumerate(names)}
    if np.any(np.diff(result[names[0].lower()]) <= 0):
        raise SimulationError(f"{path}: time does not increase")
    return result
