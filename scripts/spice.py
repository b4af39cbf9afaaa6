import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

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
    """Read an ngspice raw file of one real transient plot into a dict of arrays, keyed by
    lower-case trace name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except (SpiceReadException, ValueError, KeyError, IndexError, UnicodeDecodeError) as error:
        raise SimulationError(f"{path}: unreadable raw file ({error})") from error
    if raw.get_nr_plots() != 1:
        raise SimulationError(f"{path}: {raw.get_nr_plots()} plots, expected one transient")
    names = raw.get_trace_names()
    if len(names) < 2 or names[0].lower() != "time":
        raise SimulationError(f"{path}: not a transient with time and a trace, got {names}")
    if "complex" in raw.get_raw_property("Flags"):
        raise SimulationError(f"{path}: complex data is not a transient")

    # the axis is taken as stored, because spicelib returns its magnitude
    result = {"time": np.array(raw.get_trace(0).data, dtype=float)}
    for name in names[1:]:
        result[name.lower()] = np.array(raw.get_wave(name), dtype=float)
    if result["time"].size < 2:
        raise SimulationError(f"{path}: {result['time'].size} points")
    for name, values in result.items():
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"{path}: non-finite samples in {name}")
    if np.any(np.diff(result["time"]) <= 0):
        raise SimulationError(f"{path}: time does not increase")
    return result


def set_seed(text, seed):
    """Put the run's seed on the one '.option seed' line of a deck or corner header."""
    lines = text.splitlines()
    found = [i for i, line in enumerate(lines) if line.strip().lower().startswith(".option seed=")]
    if len(found) != 1:
        raise SimulationError(f"{len(found)} '.option seed' lines where one is needed")
    lines[found[0]] = f".option seed={int(seed)}"
    return "\n".join(lines) + "\n"
