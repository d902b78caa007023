#!/usr/bin/env python3
import os
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import vco  # noqa: E402

CODES = (0, 16, 24, 32, 48, 63)
TUNES = tuple(np.round(np.arange(0.40, 0.901, 0.05), 2))


def main(target, run):
    env = vco.environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    frequencies = vco.simulate(env, [(code, tune) for code in CODES for tune in TUNES], "tuning")
    rows = [(code, tune, frequencies[code, tune]) for code in CODES for tune in TUNES]
    np.savetxt(folder / "tuning.txt", rows, header="band vtune_v f_ghz", fmt="%d %.2f %.5f")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    for code in CODES:
        axes.plot(TUNES, [frequencies[code, tune] for tune in TUNES], marker=".", label=f"band {code}")
    axes.axvspan(vco.WINDOW_LOW, vco.WINDOW_HIGH, color="0.9", zorder=0)
    axes.axhspan(vco.TARGET_LOW_GHZ, vco.TARGET_HIGH_GHZ, color="tab:green", alpha=0.1, zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"oscillator tuning, {env['SIGNOFF_CORNER']} corner, run {run}, schematic with coil and loads", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py PNG RUN_NAME")
    main(sys.argv[1], sys.argv[2])
