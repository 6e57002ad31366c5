"""Plot the errors after the two-point fit that the convert bench printed at each corner of a signoff run."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import linearity

RUN = Path("build/signoff/yelcap_sar/spec/convert")
OUTPUT = Path("doc/img/linearity_extracted_dac.png")


def errors_of(log):
    match = re.search(r"(?m)^errors after the fit \(LSB\): (.*)$", log)
    if not match:
        raise linearity.MeasurementError("the convert log printed no errors after the fit")
    values = [float(word) for word in match[1].split()]
    if len(values) != len(linearity.LEVEL_CODES):
        raise linearity.MeasurementError(f"expected {len(linearity.LEVEL_CODES)} errors, got {len(values)}")
    return values


def main():
    logs = sorted(RUN.glob("*/command.log"))
    if not logs:
        raise linearity.MeasurementError(f"no convert run under {RUN}; run signoff first")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for log in logs:
        axes.plot(linearity.LEVEL_CODES, errors_of(log.read_text()), marker="o", label=log.parent.name)
    for limit in (-1, 1):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("level (code centre)")
    axes.set_ylabel("error after two-point fit (LSB)")
    axes.set_title("schematic blocks, extracted DAC, mean of four offsets", fontsize=10)
    axes.set_ylim(-1.5, 1.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT} from {len(logs)} corners")


if __name__ == "__main__":
    try:
        main()
    except linearity.MeasurementError as error:
        print(f"plot_linearity: {error}", file=sys.stderr)
        sys.exit(1)
