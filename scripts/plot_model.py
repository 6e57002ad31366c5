"""Plot the model's transfer, DNL and INL and the spectrum of its SNDR tone from the codes of a signoff run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import code_density
import model_bench
import sndr

RUN = Path("build/signoff/yelcap_sar/spec")
IMAGES = Path("doc/img")


def codes_of(path):
    if not path.exists():
        raise code_density.MeasurementError(f"{path} is missing; run signoff first")
    return code_density.read_codes(path)


def transfer_and_linearity(folder):
    codes = codes_of(folder / "ramp.codes")
    inputs = model_bench.ramp_input(len(codes))
    result = code_density.measure(codes)
    label = f"model, {folder.name}"

    figure, axes = plt.subplots(figsize=(6, 2.8), dpi=100)
    axes.plot(inputs, codes, linewidth=0.8)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code")
    axes.set_title(f"transfer, {label}", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(IMAGES / "model_transfer.png")
    plt.close(figure)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    top.plot(np.arange(len(result["dnl"])), result["dnl"], linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    top.set_ylim(-0.6, 0.6)
    bottom.plot(np.arange(len(result["inl"])), result["inl"], linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_ylim(-1.1, 1.1)
    bottom.set_xlabel("code")
    for axes, limit in ((top, 0.5), (bottom, 1.0)):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        axes.axhline(-limit, color="grey", linestyle="--", linewidth=0.8)
        axes.grid(alpha=0.3)
    top.set_title(f"code density of a slow ramp, {label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(IMAGES / "model_dnl_inl.png")
    plt.close(figure)
    return result


def spectrum(folder):
    codes = codes_of(folder / "tone.codes")
    result = sndr.measure(codes, model_bench.TONE_CYCLES)
    values = np.asarray(codes, dtype=float)
    magnitude = np.abs(np.fft.rfft(values - values.mean())) / (len(values) / 2)
    full_scale = 512.0
    decibels = 20 * np.log10(np.maximum(magnitude, 1e-12) / full_scale)
    frequency = np.arange(len(magnitude)) / len(values) * model_bench.RATE_HZ / 1e3

    figure, axes = plt.subplots(figsize=(6, 2.8), dpi=100)
    axes.plot(frequency[1:], decibels[1:], linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-130, 5)
    axes.set_title(f"model, {folder.name}: {model_bench.TONE_CYCLES} cycles in {len(values)} conversions, "
                   f"SNDR {result['sndr_db']:.1f} dB", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(IMAGES / "model_spectrum.png")
    plt.close(figure)
    return result


def main():
    linearity_run = RUN / "model_linearity" / "tt_sample_1"
    tone_run = RUN / "model_sndr" / "tt"
    result = transfer_and_linearity(linearity_run)
    print(f"wrote {IMAGES}/model_transfer.png and model_dnl_inl.png from {linearity_run}: "
          f"DNL {result['dnl_lsb']:.3f} LSB, INL {result['inl_lsb']:.3f} LSB")
    result = spectrum(tone_run)
    print(f"wrote {IMAGES}/model_spectrum.png from {tone_run}: SNDR {result['sndr_db']:.2f} dB")


if __name__ == "__main__":
    try:
        main()
    except code_density.MeasurementError as error:
        print(f"plot_model: {error}", file=sys.stderr)
        sys.exit(1)
