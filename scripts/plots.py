import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
RUNS = ROOT / "build" / "signoff"
OUT = ROOT / "doc" / "plots"
CONTROL_RATIOS = (0.30, 0.50, 0.70)


def run_folder(bench, corner):
    """The bench's run folder from the whole sign-off run, or else from 'make run'."""
    for name in ("hebilock", f"hebilock.sim.{bench}"):
        folder = RUNS / name / "spec" / bench / corner
        if folder.is_dir():
            return folder
    raise SystemExit(f"no {bench} run at {corner} under {RUNS}; run 'make run' first")


def tuning(corner):
    table = np.loadtxt(run_folder("blocks", corner) / "tuning.csv", delimiter=",")
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for band in range(table.shape[0]):
        axes.plot(CONTROL_RATIOS, table[band] / 1e9, color=plt.cm.viridis(band / 31), linewidth=0.9)
    axes.axhspan(4.0, 6.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl / VDD")
    axes.set_ylabel("f_osc (GHz)")
    axes.set_title(f"Oscillator bands 0 (top) to 31, schematic, {corner}")
    figure.tight_layout()
    figure.savefig(OUT / f"tuning_{corner}.png")


def lock_transient(corner):
    folder = run_folder("loop", corner)
    data = spice.read_raw(folder / "loop.raw")
    t = data["time"]
    vdd = float(np.max(data["v(ref)"]))
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fdiv)"], vdd / 2, "rise")
    offsets = measure.phase_offsets(fb[fb > 2e-9], ref[ref > 2e-9])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.4), dpi=110, sharex=True)
    step = max(1, len(t) // 4000)
    top.plot(t[::step] * 1e9, data["v(xcore.vctrl)"][::step] * 1e3, linewidth=0.8)
    top.set_ylabel("vctrl (mV)")
    bottom.plot(ref[ref > 2e-9] * 1e9, offsets * 1e12, ".", markersize=2)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"Closed loop at N = 24, schematic, {corner}, 100 ps reference step")
    figure.tight_layout()
    figure.savefig(OUT / f"lock_{corner}.png")


def phase_noise(corner, folder=None):
    """Locked phase noise at the highest ratio by source, from the blocks bench's noise budget."""
    path = Path(folder or run_folder("blocks", corner)) / "phase_noise.csv"
    table = np.genfromtxt(path, delimiter=",", names=True)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for name in table.dtype.names[1:]:
        axes.semilogx(table["offset_hz"], table[name], linewidth=1.6 if name == "total_dbc" else 0.9,
                      color="black" if name == "total_dbc" else None, label=name.removesuffix("_dbc").replace("_", " "))
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_ylim(-160, -60)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Locked output at 6.0 GHz by source, estimate, {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / f"phase_noise_{corner}.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    corners = sys.argv[1:] or ["tt"]
    for corner in corners:
        tuning(corner)
        lock_transient(corner)
        phase_noise(corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
