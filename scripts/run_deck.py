import argparse
import os
import sys
import tomllib
from pathlib import Path

import spice

ROOT = spice.ROOT
LIMITS = ROOT / "signoff" / "hebilock.limits.toml"
CONFIG = ROOT / "signoff" / "hebilock.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def header(corner_name, pdk_root):
    """The corner header that signoff gives its benches, written from the locked corners."""
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if corner_name not in corners:
        raise spice.SimulationError(f"no corner {corner_name} in {LIMITS}")
    corner = corners[corner_name]
    lines = [f"* {corner_name}", f".include {pdk_root}/asap7/models/ngspice/{MODELS[corner['process']]}",
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def leaves():
    """Every leaf cell that the sign-off configuration lists, in one netlist."""
    cells = tomllib.loads(CONFIG.read_text())["cell"]
    return "".join((ROOT / (cell.get("schematic") or cell["netlist"])).read_text() + "\n" for cell in cells)


def main():
    parser = argparse.ArgumentParser(description="run one bench deck at one corner, outside signoff")
    parser.add_argument("deck")
    parser.add_argument("corner")
    parser.add_argument("params", nargs="*", help="name=value pairs for the deck's .param lines")
    arguments = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1
    deck = Path(arguments.deck)
    folder = ROOT / "build" / "decks" / f"{deck.stem}_{arguments.corner}"
    try:
        spice.prepare(folder)
        (folder / "header.spice").write_text(header(arguments.corner, pdk_root))
        (folder / "cells.spice").write_text(leaves())
        params = dict(pair.split("=", 1) for pair in arguments.params)
        text = spice.render(deck.resolve(), params, folder / "header.spice", folder / "cells.spice")
        log = spice.run(text, folder, deck.stem)
    except (spice.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"deck failed: {error}", file=sys.stderr)
        return 1
    print(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
