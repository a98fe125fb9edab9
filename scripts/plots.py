#!/usr/bin/python3
# =============================================================================
# plots.py    datasheet curves from sign-off run folders
# =============================================================================
# make plots RUN=build/signoff/modulator/spec CORNER=typ, after a signoff run.
# The PNGs it writes under doc/ are generated files.

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

SIZE = (6.4, 3.2)
DPI = 100


def fail(message):
    sys.exit(f"plots: {message}")


def read_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2:
            values[words[0]] = float(words[1])
    return values


# -----------------------------------------------------------------------------
# SNDR against input level
# -----------------------------------------------------------------------------
def sndr_level(folder, out):
    path = folder / "sndr_table.csv"
    if not path.is_file():
        fail(f"no {path}")
    lines = path.read_text().splitlines()
    title = lines[0].lstrip("# ")
    rows = [line.split(",") for line in lines[2:] if line.strip()]
    table = numpy.array([[float(field) for field in row] for row in rows])
    tones = title.split("tones at ")[1].replace(" MHz", "").split(" and ")

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(table[:, 0], table[:, 1], "o-", label=f"calibrated, {tones[0]} MHz")
    axes.plot(table[:, 0], table[:, 2], "o--", label=f"nominal taps, {tones[0]} MHz")
    axes.plot(table[:, 0], table[:, 3], "s-", label=f"calibrated, {tones[1]} MHz")
    axes.plot(table[:, 0], table[:, 4], "s--", label=f"nominal taps, {tones[1]} MHz")
    axes.axhline(62, color="grey", lw=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


# -----------------------------------------------------------------------------
# Calibrated output spectrum
# -----------------------------------------------------------------------------
def spectrum(folder, out):
    path = folder / "model" / "spectrum_record.txt"
    if not path.is_file():
        fail(f"no {path}")
    word = numpy.loadtxt(path, usecols=0)
    length = len(word)
    window = numpy.hanning(length)
    power = numpy.abs(numpy.fft.rfft(word * window)) ** 2
    power /= power.max()
    frequency = numpy.arange(len(power)) * 80.0 / length

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.semilogx(frequency[1:], 10 * numpy.log10(power[1:] + 1e-30), lw=0.5)
    axes.axvline(1.25, color="grey", lw=0.8)
    axes.set_xlim(frequency[1], 40)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dB, tone = 0)")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


# -----------------------------------------------------------------------------
# Wake-up of the first-integrator common mode
# -----------------------------------------------------------------------------
def wakeup(folder, out):
    parameters = read_parameters(folder / "powercycle_params.txt")
    table = numpy.loadtxt(folder / "powercycle_samples.txt", skiprows=1)
    time, common = table[:, 0], (table[:, 1] + table[:, 2]) / 2
    period = parameters["period"]
    release = parameters["release2"]
    assert_pd = parameters["assert2"]

    # One sample a period, late in phi2
    first = parameters["cm_first"]
    count = int((time[-1] - first) / period) + 1
    instants = first + period * numpy.arange(count)
    sampled = numpy.interp(instants, time, common)
    before = (instants < assert_pd) & (instants >= assert_pd - 8 * period)
    if before.sum() != 8:
        fail("fewer than eight running samples before pd")
    reference = sampled[before].mean()
    after = (instants > release) & (instants < parameters["assert3"])
    tolerance = parameters["tolerance"]

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(1e9 * (instants[after] - release), 1e3 * (sampled[after] - reference), "o-", ms=3)
    for edge in (-1, 1):
        axes.axhline(1e3 * edge * tolerance, color="grey", lw=0.8)
    axes.set_ylim(-60, 60)
    axes.set_xlabel("time after pd falls (ns)")
    axes.set_ylabel("v1 CM less running CM (mV)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=pathlib.Path, help="spec folder of a modulator sign-off run")
    parser.add_argument("corner")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    arguments = parser.parse_args()

    model = arguments.run / "model" / arguments.corner
    powercycle = arguments.run / "powercycle" / arguments.corner
    for folder in (model, powercycle):
        if not folder.is_dir():
            fail(f"no run folder {folder}")

    sndr_level(model, arguments.out / "sndr_level.png")
    spectrum(model, arguments.out / "spectrum.png")
    wakeup(powercycle, arguments.out / "wakeup.png")


if __name__ == "__main__":
    main()
