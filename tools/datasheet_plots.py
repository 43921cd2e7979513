# ==============================================================================
# datasheet_plots.py    datasheet curves from a sign-off run's folders
# ==============================================================================
import argparse
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import spectrum  # noqa: E402
from measure.waves import dac_volts  # noqa: E402

FCLK = 1.28e6
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)


def figures(folder):
    """The 'name = value' lines that a command bench printed into its log."""
    with open(os.path.join(folder, "command.log")) as stream:
        return {name: float(value) for name, value in FIGURE.findall(stream.read())}


def one(pattern):
    found = sorted(glob.glob(pattern))
    if not found:
        sys.exit(f"datasheet_plots: nothing matches {pattern}")
    return found


# ------------------------------------------------------------------------------
# Output spectrum with and without DWA
# ------------------------------------------------------------------------------
def spectra(run, corner, tone, path):
    folder = one(os.path.join(run, "spec", "sndr", corner))[0]
    plt.figure(figsize=(7, 3.6))
    for name, label, shade in (("model_no_dwa", "DWA off", "tab:red"), ("model_dwa", "DWA on", "tab:blue")):
        volts = dac_volts(np.loadtxt(os.path.join(folder, f"{name}.txt"), dtype=int))
        frequency, power = spectrum.power_spectrum(volts, FCLK)
        dbfs = 10 * np.log10(np.maximum(power, 1e-30) / (0.8 ** 2 / 2))
        sndr = spectrum.sndr_db(volts, FCLK, tone, 10e3)
        plt.semilogx(frequency[1:], dbfs[1:], color=shade, linewidth=0.6, label=f"{label}, SNDR {sndr:.1f} dB in 10 kHz")
    plt.axvline(10e3, color="gray", linewidth=0.8, linestyle="--")
    plt.xlim(20, FCLK / 2)
    plt.ylim(-160, 0)
    plt.xlabel("frequency (Hz)")
    plt.ylabel("power per bin (dBFS)")
    plt.title(f"Model output, -6 dBFS at {tone:.0f} Hz, {corner}, 2^16 cycles, Blackman-Harris")
    plt.legend(loc="lower right", fontsize=8)
    plt.grid(True, which="both", linewidth=0.3)
    plt.tight_layout()
    plt.savefig(path, dpi=110)
    plt.close()


# ------------------------------------------------------------------------------
# DC transfer error
# ------------------------------------------------------------------------------
def dc_transfer(run, path):
    plt.figure(figsize=(6, 3.6))
    for corner in CORNERS:
        points = []
        for folder in one(os.path.join(run, "spec", "dcsteps", f"{corner}_vdc_*")):
            level = float(folder.rsplit("_vdc_", 1)[1])
            found = figures(folder)
            points.append((level, found["signed_error_pct"], found["model_signed_error_pct"]))
        points.sort()
        levels, transistors, model = zip(*points)
        line, = plt.plot(levels, transistors, "o-", label=f"{corner}, transistors")
        plt.plot(levels, model, "x--", color=line.get_color(), label=f"{corner}, model")
    plt.axhline(1.0, color="gray", linewidth=0.8)
    plt.axhline(-1.0, color="gray", linewidth=0.8)
    plt.xlabel("DC input (V differential)")
    plt.ylabel("mean error (% of full scale)")
    plt.title("Bitstream mean over 100 cycles against the input")
    plt.legend(fontsize=7, ncol=2)
    plt.grid(True, linewidth=0.3)
    plt.tight_layout()
    plt.savefig(path, dpi=110)
    plt.close()


# ------------------------------------------------------------------------------
# Offset against temperature
# ------------------------------------------------------------------------------
def trim_offsets(run, path):
    fig, (left, right) = plt.subplots(1, 2, figsize=(7, 3.4), sharex=True)
    for folder in one(os.path.join(run, "spec", "trim", "tt_sample_*")):
        with open(os.path.join(folder, "trim_offsets.csv")) as stream:
            rows = sorted((float(row["temp_c"]), float(row["before_uv"]), float(row["after_uv"])) for row in csv.DictReader(stream))
        temps, before, after = zip(*rows)
        left.plot(temps, np.array(before) * 1e-3, "-", color="tab:red", linewidth=0.7, marker=".")
        right.plot(temps, np.array(after) * 1e-3, "-", color="tab:blue", linewidth=0.7, marker=".")
    left.set_title("TRIM = 0")
    right.set_title("after the 27 C trim")
    for axes in (left, right):
        axes.set_xlabel("temperature (C)")
        axes.grid(True, linewidth=0.3)
    right.axhline(1.0, color="gray", linewidth=0.8)
    right.axhline(-1.0, color="gray", linewidth=0.8)
    left.set_ylabel("input-referred offset (mV)")
    fig.suptitle("Model offset of 20 mismatch samples of the extracted int1", fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run")
    parser.add_argument("run", help="the run's folder, for example build/signoff/labdsm")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--tone", type=float, default=77 * FCLK / 2 ** 16)
    options = parser.parse_args()
    spectra(options.run, "ss_hot", options.tone, os.path.join(options.out, "spectrum.png"))
    dc_transfer(options.run, os.path.join(options.out, "dc_transfer.png"))
    trim_offsets(options.run, os.path.join(options.out, "trim_offset.png"))


if __name__ == "__main__":
    main()
