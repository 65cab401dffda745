# ------------------------------------------------------------------------------
# plot_eye.py    Far-end eye of a lane run
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches.lane_deck import UI
from measure.eye import measure_eye


def main():
    parser = argparse.ArgumentParser(description="Draw the far-end eye from a lane run folder.")
    parser.add_argument("run", type=Path, help="folder of one lane run, holding far_end.npz")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    saved = np.load(arguments.run / "far_end.npz")
    time, far, clock = saved["time"], saved["far"], saved["clock"]
    window = tuple(int(value) for value in saved["window"])
    eye = measure_eye(time, far, time, clock, saved["coded"], saved["data"], UI, float(saved["t_ref"]),
                      int(saved["latency_ui"]), window, 1, 0.5)

    # each compared bit from one UI before its sampling edge to one after
    span = np.linspace(-UI, UI, 401)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for edge in eye.edge_times:
        axes.plot(span / UI, np.interp(edge + span, time, far) * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)
    for threshold in (eye.decision_upper_mv, eye.decision_lower_mv):
        axes.axhline(threshold, color="tab:red", linewidth=0.8, linestyle="--")
    axes.axvline(eye.sampling_phase_ui, color="black", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time from the sampling clock's rising edge (UI)")
    axes.set_ylabel("differential voltage at the slicer (mV)")
    axes.set_title(arguments.title or "far-end eye")
    axes.text(0.01, 0.02, f"upper {eye.eye_upper_mv:.1f} mV, {eye.eye_upper_ui:.2f} UI; "
              f"lower {eye.eye_lower_mv:.1f} mV, {eye.eye_lower_ui:.2f} UI; "
              f"{eye.bits_compared} bits, {eye.bit_errors} errors", transform=axes.transAxes, fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
