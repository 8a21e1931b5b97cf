# ------------------------------------------------------------------------------
# plots.py   Datasheet figures from a sign-off run
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from raptil.analysis.capacitance import MeasurementError
from raptil.datasheet import pair_sigmas
from raptil.sizes import ROOT

KIND_STYLES = {
    "nfet": ("tab:blue", "o"),
    "pfet": ("tab:red", "s"),
}


def pair_sigma_points(run_dir):
    """(1/sqrt(area), measured sigma, hand sigma) of each size, by kind."""
    points = {}
    for size, sigma, hand in pair_sigmas(run_dir):
        area = size["w"] * size["l"] * size["fingers"]
        points.setdefault(size["kind"], []).append((area ** -0.5, sigma, hand))
    for values in points.values():
        values.sort()
    return points


def plot_pair_sigma(run_dir, path, config):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 4.0), dpi=120)
    for kind, values in pair_sigma_points(run_dir).items():
        colour, marker = KIND_STYLES[kind]
        x = [value[0] for value in values]
        axes.plot(x, [value[2] for value in values], color=colour, linestyle="--", linewidth=1,
                  label=f"{kind} hand value")
        axes.plot(x, [value[1] for value in values], color=colour, marker=marker, linestyle="none",
                  label=f"{kind}, 40 samples")
    axes.set_xlabel("1 / sqrt(W L) of one device (1/um)")
    axes.set_ylabel("offset sigma (mV)")
    axes.set_title(f"Matched pair offset sigma at tt\nsignoff run signoff/{config}.toml", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


PLOTS = {
    "pair_sigma": plot_pair_sigma,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[1] not in PLOTS:
        print(f"usage: python3 -m raptil.plots CONFIG {'|'.join(PLOTS)} OUT.png", file=sys.stderr)
        return 2
    config, name, out = argv
    try:
        PLOTS[name](ROOT / "build" / "signoff" / config, out, config)
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
