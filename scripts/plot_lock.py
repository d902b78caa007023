#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import waves  # noqa: E402


def main(run, target):
    run = Path(run)
    data = waves.read_wrdata(run / "lock.txt", ["vtune"])
    phase = np.loadtxt(run / "phase_error.txt")
    figures = dict(line.split(" = ") for line in (run / "figures.txt").read_text().splitlines() if " = " in line)

    # thin the waveform to one point a nanosecond
    t = data["time"]
    keep = np.searchsorted(t, np.arange(t[0], t[-1], 1e-9))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    top.plot(t[keep] * 1e9, data["vtune"][keep], color="tab:blue")
    top.set_ylabel("vtune (V)")
    top.grid(alpha=0.3)
    bottom.plot(phase[:, 0] * 1e9, phase[:, 1] * 1e12, ".", markersize=3, color="tab:red", label="release")
    lead_file = run / "lead_phase_error.txt"
    if lead_file.exists():
        lead = np.loadtxt(lead_file)
        bottom.plot(lead[:, 0] * 1e9, lead[:, 1] * 1e12, ".", markersize=3, color="tab:green",
                    label="early-feedback release, preset codes")
        bottom.legend(fontsize=7)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    source = "stand-ins" if any(name.startswith("behavioural_") for name in figures) else "transistors"
    top.set_title(f"lock at the 9 MHz code, typical, {source} (run {run.resolve().name})", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
