import argparse
import re
from pathlib import Path

import numpy as np

from .measure import LSB, MeasurementError, dnl
from .static import FINE, referred_levels

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def table_rows(path, header, columns):
    """Rows of numbers under a header line of a bench's log, up to the first line that is not such a row."""
    lines = Path(path).read_text().splitlines()
    starts = [i for i, line in enumerate(lines) if line.split() == header.split()]
    if not starts:
        raise MeasurementError(f"{path} has no table headed '{header}'")
    rows = []
    for line in lines[starts[0] + 1:]:
        fields = line.split()
        if len(fields) != columns or not all(re.fullmatch(NUMBER, field) for field in fields):
            break
        rows.append([float(field) for field in fields])
    if not rows:
        raise MeasurementError(f"the table '{header}' in {path} is empty")
    return np.array(rows)


def figure_values(path, name):
    values = [float(value) for value in re.findall(rf"^{name} = ({NUMBER})$", Path(path).read_text(), re.M)]
    if not values:
        raise MeasurementError(f"{path} prints no {name}")
    return np.array(values)


def ramp_codes(run):
    """Input and code of each ramp sample from the converter bench's log."""
    rows = table_rows(Path(run) / "spec/converter/tt/post.log", "sample vd/LSB code ideal valid", 5)
    return rows[:, 1], rows[:, 2]


def sample_dnl(log):
    """DNL by code of one static sample: the core's crossings moved by its detectors' residuals."""
    rows = table_rows(log, "transition level/LSB error/LSB slope lag/LSB", 5)
    if len(rows) != 63:
        raise MeasurementError(f"{log} lists {len(rows)} transitions, not 63")
    residual = figure_values(log, "residual_mv") * 1e-3
    if len(residual) != FINE:
        raise MeasurementError(f"{log} lists {len(residual)} residuals, not {FINE}")
    return dnl(referred_levels(rows[:, 1] * LSB, rows[:, 3], residual))


def sine_codes(run, corner="tt"):
    rows = table_rows(Path(run) / f"spec/sine/{corner}/post.log", "sample vd/LSB code", 3)
    return rows[:, 2]


def spectrum_db(codes):
    """Power of each bin up to Nyquist in dB against the fundamental, from a coherent record."""
    codes = np.asarray(codes, float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    return 10 * np.log10(np.maximum(power, 1e-30) / power.max())


def plot_codes(run, out, pyplot):
    vd, codes = ramp_codes(run)
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 4), sharex=True, height_ratios=[3, 1])
    upper.step(vd, np.clip(np.floor(vd + 32), 0, 63), where="post", color="0.6", label="ideal")
    upper.plot(vd, codes, ".", markersize=3, label="transistors, tt")
    upper.set_ylabel("code")
    upper.legend(loc="upper left", frameon=False)
    lower.plot(vd, codes - np.clip(np.floor(vd + 32), 0, 63), ".", markersize=3)
    lower.set_ylabel("error")
    lower.set_xlabel("differential input (LSB from mid-scale)")
    figure.tight_layout()
    figure.savefig(out, dpi=72)


def plot_dnl(run, out, pyplot):
    figure, axes = pyplot.subplots(len(CORNERS), 1, figsize=(6, 6), sharex=True)
    for axis, corner in zip(axes, CORNERS):
        logs = sorted(Path(run).glob(f"spec/static/{corner}_sample_*/command.log"))
        if not logs:
            raise MeasurementError(f"{run} holds no static sample at {corner}")
        for log in logs:
            axis.plot(np.arange(1, 63), sample_dnl(log), linewidth=0.8)
        axis.axhline(0.5, color="0.6", linestyle=":")
        axis.axhline(-0.5, color="0.6", linestyle=":")
        axis.set_ylim(-0.6, 0.6)
        axis.set_ylabel(f"{corner}\nDNL (LSB)")
    axes[-1].set_xlabel("code")
    figure.tight_layout()
    figure.savefig(out, dpi=72)


def plot_spectra(records, out, pyplot):
    figure, axes = pyplot.subplots(len(records), 1, figsize=(6, 2.2 * len(records)))
    for axis, (label, codes, sample_rate) in zip(np.atleast_1d(axes), records):
        level = spectrum_db(codes)
        frequency = np.arange(len(level)) * sample_rate / len(codes) / 1e6
        axis.plot(frequency[1:], level[1:], linewidth=0.8)
        axis.set_ylim(-90, 5)
        axis.set_ylabel("dBc")
        axis.set_title(label, fontsize=9)
    np.atleast_1d(axes)[-1].set_xlabel("frequency (MHz)")
    figure.tight_layout()
    figure.savefig(out, dpi=72)


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from a run of signoff/kawfold.toml")
    parser.add_argument("run", help="the run folder, such as build/signoff/kawfold")
    parser.add_argument("--label", required=True, help="the run's name for the figure titles")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--model-codes", help="a file of the model's 4096 codes at tt, one a line")
    parser.add_argument("--model-label", default="", help="the name of the model run that wrote them")
    arguments = parser.parse_args()
    if not arguments.label.strip():
        parser.error("every figure names the run that made it: give --label")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    out = Path(arguments.out)
    plot_codes(arguments.run, out / "codes.png", pyplot)
    plot_dnl(arguments.run, out / "dnl.png", pyplot)
    records = [(f"transistors, tt, 128 samples, 10.16 MHz ({arguments.label})", sine_codes(arguments.run), 100e6)]
    if arguments.model_codes:
        if not arguments.model_label.strip():
            parser.error("the model's spectrum names its run: give --model-label")
        records.append((f"model, tt, 4096 samples, 9.89 MHz ({arguments.model_label})", np.loadtxt(arguments.model_codes), 100e6))
    plot_spectra(records, out / "spectra.png", pyplot)


if __name__ == "__main__":
    main()
