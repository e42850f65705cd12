#!/usr/bin/env python3
"""Writes the datasheet's plots in doc/plots/ from a sign-off run and the loop model."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tdc import loopmodel  # noqa: E402

FULL_SCALE = 16e-9
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TRIM_BITS = 5


class PlotError(ValueError):
    pass


def figure_lines(text, names):
    """The 'name = value' lines of a bench log, as floats; every name must be there once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise PlotError(f"expected one line '{name} = value', found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise PlotError(f"{name} is not a number: {found[0]!r}") from None
        if not np.isfinite(values[name]):
            raise PlotError(f"{name} is {found[0]}")
    return values


def parse_time(text):
    """A bench input such as -7.2n, 3.6n or 0 in seconds."""
    match = re.fullmatch(r"(-?\d+(?:\.\d+)?)(n?)", text)
    if not match:
        raise PlotError(f"input {text!r} is not a time")
    return float(match.group(1)) * (1e-9 if match.group(2) else 1.0)


def transfer_error_pct(mean_code, tin):
    """Mean code read back as a time, less the input, in % of the 16 ns full scale."""
    reading = (mean_code - loopmodel.MID_CODE) / loopmodel.CODES_PER_8NS * 8e-9
    return (reading - tin) / FULL_SCALE * 100


def convert_points(run):
    """(corner, tin, error % FS) of every convert run that printed a mean code."""
    points = []
    for folder in sorted((run / "spec" / "convert").glob("*_tin_*")):
        corner, tin = folder.name.split("_tin_")
        log = folder / "command.log"
        if not log.is_file():
            raise PlotError(f"{log} is missing")
        mean = figure_lines(log.read_text(errors="replace"), ["mean_code"])["mean_code"]
        points.append((corner, parse_time(tin), transfer_error_pct(mean, parse_time(tin))))
    if not points:
        raise PlotError(f"no convert run under {run}")
    return points


def trim_samples(run):
    """Bit weights (ps) and trimmed offset (ps) of every trim sample, by corner."""
    samples = {}
    names = [f"bit{bit}_weight_ps" for bit in range(TRIM_BITS)] + ["offset_trimmed_ps"]
    for folder in sorted((run / "spec" / "trim").glob("*_sample_*")):
        corner = folder.name.split("_sample_")[0]
        log = folder / "command.log"
        if not log.is_file():
            raise PlotError(f"{log} is missing")
        values = figure_lines(log.read_text(errors="replace"), names)
        samples.setdefault(corner, []).append(values)
    if not samples:
        raise PlotError(f"no trim sample under {run}")
    return samples


def worst_model_run(run):
    """(run name, figures path, SNDR dB, INL % FS) of the model run with the lowest SNDR."""
    found = []
    for folder in sorted((run / "spec" / "model").glob("*")):
        log = folder / "command.log"
        if not log.is_file():
            raise PlotError(f"{log} is missing")
        values = figure_lines(log.read_text(errors="replace"), ["sndr_db", "inl_pct_fs"])
        figures = folder / "figures.json"
        if not figures.is_file():
            raise PlotError(f"{figures} is missing")
        found.append((folder.name, figures, values["sndr_db"], values["inl_pct_fs"]))
    if not found:
        raise PlotError(f"no model run under {run}")
    return min(found, key=lambda item: (item[2], item[0]))


def inl_curve(output, inputs):
    """(inputs, deviation in % FS) of the band-filtered ramp output from its fitted line."""
    taps = loopmodel.lowpass()
    output = np.asarray(output, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if output.shape != inputs.shape or len(output) < 2 * len(taps):
        raise PlotError("the ramp needs one input a sample and twice the filter's length")
    filtered = np.convolve(output, taps, mode="valid")
    centre = inputs[(len(taps) - 1) // 2:][:len(filtered)]
    line = np.polyval(np.polyfit(centre, filtered, 1), centre)
    return centre, (filtered - line) / FULL_SCALE * 100


def plot_transfer(points, path, plt):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        mine = sorted((tin, error) for name, tin, error in points if name == corner)
        if mine:
            tins, errors = zip(*mine)
            axes.plot(np.array(tins) * 1e9, errors, "o-", color=COLOURS[corner], label=corner)
    for limit, style in ((2.0, "--"), (1.0, ":")):
        for sign in (1, -1):
            axes.axhline(sign * limit, color="grey", linestyle=style, linewidth=0.8)
    axes.set_xlabel("input tin (ns)")
    axes.set_ylabel("transfer error (% FS)")
    axes.set_xlim(-8, 8)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_trim(samples, path, plt):
    figure, (weights, trimmed) = plt.subplots(1, 2, figsize=(7, 3.0))
    for offset, corner in enumerate(CORNERS):
        for values in samples.get(corner, []):
            bits = np.arange(TRIM_BITS) + (offset - 1) * 0.12
            weights.semilogy(bits, [values[f"bit{bit}_weight_ps"] for bit in range(TRIM_BITS)],
                             ".", color=COLOURS[corner])
        offsets = [values["offset_trimmed_ps"] for values in samples.get(corner, [])]
        trimmed.plot(np.full(len(offsets), offset), offsets, "o", color=COLOURS[corner])
    weights.set_xlabel("trim bit")
    weights.set_ylabel("bit weight (ps)")
    weights.set_xticks(range(TRIM_BITS))
    weights.grid(alpha=0.3, which="both")
    for sign in (1, -1):
        trimmed.axhline(sign * 50, color="grey", linestyle="--", linewidth=0.8)
    trimmed.set_xticks(range(len(CORNERS)), CORNERS)
    trimmed.set_ylabel("trimmed offset (ps)")
    trimmed.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_spectrum(figures, path, plt, samples=2 ** 16):
    ratio = 2110
    tin = 7.2e-9 * np.sin(2 * np.pi * np.arange(samples + 1) / ratio)
    output, _ = loopmodel._output(figures, tin, loopmodel.RESET_TRIM, 0)
    power = loopmodel.power_spectrum(output)
    frequency = np.arange(len(power)) * loopmodel.FS / len(output)
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / ((FULL_SCALE / 2) ** 2 / 2))
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.semilogx(frequency[1:] / 1e6, dbfs[1:], linewidth=0.6)
    axes.axvline(loopmodel.BAND / 1e6, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS a bin)")
    axes.set_ylim(-160, 0)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_inl(figures, path, plt, samples=2 ** 17):
    inputs = np.linspace(-8e-9, 8e-9, samples + 1)
    output, _ = loopmodel._output(figures, inputs, loopmodel.RESET_TRIM, 0)
    # the code at each CLK edge is the sample before it
    centre, deviation = inl_curve(output, inputs[:len(output)])
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(centre * 1e9, deviation, linewidth=0.8)
    for sign in (1, -1):
        axes.axhline(sign * 0.5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input tin (ns)")
    axes.set_ylabel("INL (% FS)")
    axes.set_xlim(-8, 8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/tdc", help="signoff's folder of the run")
    parser.add_argument("--figures",
                        help="block figures of the model's spectrum and INL, the run's model "
                             "sample with the lowest SNDR if none")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = Path(args.run)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_transfer(convert_points(run), out / "transfer_error.png", plt)
    plot_trim(trim_samples(run), out / "trim.png", plt)
    if args.figures:
        figures = Path(args.figures)
    else:
        name, figures, sndr, inl = worst_model_run(run)
        print(f"model plots on {name}: SNDR {sndr:.1f} dB, INL {inl:.3f}% FS")
    figures = loopmodel.load(figures)
    plot_spectrum(figures, out / "model_spectrum.png", plt)
    plot_inl(figures, out / "model_inl.png", plt)
    return 0


if __name__ == "__main__":
    sys.exit(main())
