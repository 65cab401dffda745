# ------------------------------------------------------------------------------
# plot_budget.py    Margin scan and bathtub of a budget run
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    parser = argparse.ArgumentParser(description="Draw the margin scan and bathtub from a budget run folder.")
    parser.add_argument("run", type=Path, help="folder of one budget run, holding budget_scan.npz")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    saved = np.load(arguments.run / "budget_scan.npz")
    ber = float(saved["ber"])
    lane_codes = "/".join(str(int(code)) for code in saved["lane_codes"])
    ber_codes = "/".join(str(int(code)) for code in saved["ber_codes"])
    figure, (opening, bathtub) = plt.subplots(2, 1, figsize=(6.4, 6.0), dpi=100, sharex=True)

    # opening against phase
    opening.plot(saved["sequence_phases_ui"], saved["sequence_upper_mv"], color="tab:blue",
                 label=f"upper, PRBS7 sequence, codes {lane_codes}")
    opening.plot(saved["sequence_phases_ui"], saved["sequence_lower_mv"], color="tab:orange",
                 label=f"lower, PRBS7 sequence, codes {lane_codes}")
    opening.plot(saved["phases_ui"], saved["opening_upper_mv"], color="tab:blue", linestyle="--",
                 label=f"upper at {ber:.0e}, no aggressor, codes {ber_codes}")
    opening.plot(saved["phases_ui"], saved["opening_lower_mv"], color="tab:orange", linestyle=":",
                 label=f"lower at {ber:.0e}, no aggressor, codes {ber_codes}")
    opening.axhline(30, color="tab:red", linewidth=0.8, label="30 mV")
    opening.set_ylim(bottom=-20)
    opening.set_ylabel("eye opening (mV)")
    opening.legend(fontsize=7, loc="upper right")
    opening.grid(True, linewidth=0.3)
    opening.set_title(arguments.title or "eye margin scan")

    # error ratio at each eye's threshold
    floor = 1e-30
    for name, colour, style in (("upper", "tab:blue", "-"), ("lower", "tab:orange", ":")):
        bathtub.semilogy(saved["phases_ui"], np.maximum(saved[f"bathtub_{name}"], floor), color=colour,
                         linestyle=style, label=f"{name} eye, no aggressor")
        bathtub.semilogy(saved["phases_ui"], np.maximum(saved[f"aggressor_bathtub_{name}"], floor), color=colour,
                         linestyle=style, alpha=0.5, linewidth=2.5, label=f"{name} eye, both aggressors")
    bathtub.axhline(ber, color="tab:red", linewidth=0.8)
    bathtub.set_ylim(floor, 1)
    bathtub.set_xlim(-0.5, 0.5)
    bathtub.set_xlabel("sampling phase from the nominal instant (UI)")
    bathtub.set_ylabel(f"error ratio at the threshold, codes {ber_codes}")
    bathtub.legend(fontsize=7, loc="lower right")
    bathtub.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
