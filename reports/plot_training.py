# ------------------------------------------------------------------------------
# plot_training.py    Bring-up trace of a lane run
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from benches import bringup

LOG = Path("bringup") / f"{bringup.BENCH_TOP}_taps.log"


def main():
    parser = argparse.ArgumentParser(description="Draw both loops' searches and the codes loaded, from a lane run.")
    parser.add_argument("run", type=Path, help="folder of one lane run, holding the bring-up log")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    dump = bringup.parse_dump((arguments.run / LOG).read_text().splitlines())
    codes = bringup.check_dump(dump)

    figure, panels = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=100)
    for axes, loop, loaded, name in ((panels[0], "term", codes.term, "termination"),
                                     (panels[1], "duty", codes.dcc, "corrector")):
        steps = bringup.trace_arrays(dump, loop)
        axes.step(steps["step"], steps["code"], where="post", color="grey", linewidth=0.6)
        for swap, colour, label in ((0, "tab:blue", "straight"), (1, "tab:orange", "swapped")):
            for decision, marker in ((1, "^"), (0, "v")):
                chosen = (steps["swap"] == swap) & (steps["decision"] == decision)
                axes.plot(steps["step"][chosen], steps["code"][chosen], marker, color=colour, markersize=4,
                          linestyle="none", label=f"{label}, comparator {decision}")
        straight, swapped = dump.trips[loop]
        axes.axhline(loaded, color="black", linewidth=0.8, linestyle="--")
        axes.set_title(f"{name}: trips {straight}/{swapped}, code {loaded} loaded", fontsize=9)
        axes.set_xlabel("search step")
        axes.set_ylabel("code")
        axes.grid(True, linewidth=0.3)
    panels[1].legend(fontsize=6, loc="lower right")
    figure.suptitle(f"{arguments.title or 'bring-up'}; TAPS written {codes.pre}/{codes.main}/{codes.post}",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
