#!/usr/bin/env python3
"""Long records of the model: mismatch THD histograms, a long noisy output spectrum and the dynamic range."""

import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.signal import welch

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from asclowpass import measure, model  # noqa: E402
from records import arguments, finish, markdown_table  # noqa: E402

CONFIG = "signoff/asclowpass.toml"
CORNERS = ["tt", "ss", "ff", "ss_bcs", "ff_wcs"]
TONE_HZ = 250.0
HISTOGRAM_RUNS = 1000
HISTOGRAM_SEED = 7
HISTOGRAM_AMPLITUDES = (0.06, 0.1)
SPECTRUM_SECONDS = 8.0
SPECTRUM_RATE = 16000.0
SPECTRUM_SEED = 11
SEGMENT_SECONDS = 2.0
BAND_HZ = (1.0, 1e3)
FIGURE = re.compile(r"^(\w+) (\w+)(?: \S+)?: (.*)$")


class RecordError(Exception):
    pass


def run(command):
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode not in (0, 1):
        raise RecordError(f"{' '.join(command)} exited {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def figures(output, bench):
    """Fails unless signoff sim printed figures for every run of the bench."""
    lines = [found for found in map(FIGURE.match, output.splitlines()) if found and found[1] == bench]
    if not lines:
        raise RecordError(f"signoff sim printed no {bench} figures:\n{output}")
    for found in lines:
        if not all("=" in item for item in found[3].split(", ")):
            raise RecordError(f"run {found[2]} gave no figures: {found[0]}")


def printed(path, names):
    """name = value lines of a run's post log."""
    text = path.read_text()
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise RecordError(f"{path}: {len(found)} lines of {name} where one was expected")
        values[name] = float(found[0])
    return values


# transistor runs

def model_runs(out, jobs):
    figures(run(["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNERS), "-j", str(jobs),
                 "--out", str(out / "model")]), "model")
    records = {}
    for corner in CORNERS:
        path = ROOT / out / "model" / "spec" / "model" / corner / "model.json"
        if not path.is_file():
            raise RecordError(f"{path}: missing")
        records[corner] = json.loads(path.read_text())
    return records


def thd_runs(out, jobs, amplitude):
    """The thd bench at tt: ten mismatch samples, and nominal at the model's 1% amplitude."""
    names = ("thd_pct", "thd100_pct")
    figures(run(["signoff", "sim", CONFIG, "thd", "--corner", "tt", "--samples", "10", "-j", str(jobs),
                 "--out", str(out / "thd_mismatch")]), "thd")
    folders = sorted((ROOT / out / "thd_mismatch" / "spec" / "thd").glob("tt_sample_*"))
    if len(folders) != 10:
        raise RecordError(f"{len(folders)} THD samples where 10 were asked")
    mismatch = [printed(folder / "post.log", names) for folder in folders]

    figures(run(["signoff", "sim", CONFIG, "thd", "--corner", "tt", "--samples", "0",
                 "--at", f"amp={amplitude:.4f}", "--out", str(out / "thd_check")]), "thd")
    folders = list((ROOT / out / "thd_check" / "spec" / "thd").iterdir())
    if len(folders) != 1:
        raise RecordError(f"{len(folders)} runs of the THD check where one was expected")
    return mismatch, printed(folders[0] / "post.log", names)


# the model's records

def thd_histogram(filter_model, sigma, amplitude):
    """THD of HISTOGRAM_RUNS draws of the four OTAs' input offsets, integrated side by side."""
    rng = np.random.default_rng(HISTOGRAM_SEED)
    offsets = rng.normal(0.0, sigma, size=(HISTOGRAM_RUNS, 4))
    return filter_model.thd_pct(amplitude, TONE_HZ, offsets=offsets)


def shaped_noise(filter_model, count, rate, rng):
    """A seeded output noise record: white sequences shaped by each path's transfer and density."""
    freq = np.fft.rfftfreq(count, 1 / rate)
    total = np.zeros(count)
    paths = filter_model.noise_paths(freq[1:])
    for transfer, density in paths:
        white = np.fft.rfft(rng.standard_normal(count))
        # unit-variance white samples have a one-sided density of 2/rate
        shape = np.concatenate(([0.0], transfer * np.sqrt(density * rate / 2)))
        total += np.fft.irfft(white * shape, count)
    return total


def long_spectrum(filter_model, amplitude):
    """A SPECTRUM_SECONDS record of a 250 Hz tone through the model plus its noise, and its density."""
    count = int(SPECTRUM_SECONDS * SPECTRUM_RATE)
    per_period = SPECTRUM_RATE / TONE_HZ
    if per_period != round(per_period):
        raise RecordError("the record rate must hold a whole number of samples a period")

    # the tone in periodic steady state, one period tiled over the record
    wave_time, outputs = filter_model.waveform(amplitude, TONE_HZ, periods=1)
    grid = wave_time[0] + np.arange(int(per_period)) / SPECTRUM_RATE
    period = np.interp(grid, wave_time, outputs[0])
    tone = np.tile(period, count // int(per_period) + 1)[:count]

    record = tone + shaped_noise(filter_model, count, SPECTRUM_RATE, np.random.default_rng(SPECTRUM_SEED))
    freq, density = welch(record, SPECTRUM_RATE, window="hann", nperseg=int(SEGMENT_SECONDS * SPECTRUM_RATE))

    # the tone and its harmonics are masked and the floor carried across them
    floor = density.copy()
    masked = np.zeros(freq.size, dtype=bool)
    for order in range(1, 10):
        masked |= np.abs(freq - order * TONE_HZ) <= 3.0
    floor[masked] = np.interp(freq[masked], freq[~masked], density[~masked])
    band = (freq >= BAND_HZ[0]) & (freq <= BAND_HZ[1])
    floor_uvrms = 1e6 * math.sqrt(np.trapezoid(floor[band], freq[band]))
    return freq, density, floor, floor_uvrms


def dynamic_range(filter_model):
    """Input amplitude for 1% THD, the output rms there, and its ratio to the integrated noise."""
    amplitude = filter_model.amplitude_at_thd(1.0, TONE_HZ)
    gain = abs(filter_model.response(TONE_HZ))
    signal_rms = amplitude * gain / (2 * math.sqrt(2))
    noise_rms = 1e-6 * filter_model.noise_uvrms()
    return amplitude, signal_rms, 20 * math.log10(signal_rms / noise_rms)


# plots

SOURCE_MODEL = "model from the block runs of make long-records"


def plot_histogram(histograms, transistor, path):
    figure, axis = plt.subplots(figsize=(7, 4))
    bins = np.logspace(-2, 1, 61)
    for (amplitude, values), color in zip(histograms.items(), ("tab:blue", "tab:red")):
        axis.hist(values, bins=bins, alpha=0.6, color=color,
                  label=f"model, {1e3 * amplitude:.0f} mVpp, {HISTOGRAM_RUNS} draws")
    for index, (name, values) in enumerate(transistor.items()):
        axis.plot(values, np.full(len(values), 5 + 5 * index), "|", markersize=12,
                  color=("navy", "darkred")[index], label=f"transistors, {name}, 10 samples")
    axis.axvline(1.0, color="black", linestyle=":", label="1% limit")
    axis.set_xscale("log")
    axis.set_xlabel("THD at 250 Hz (%)")
    axis.set_ylabel("runs")
    axis.legend(fontsize=8)
    finish(figure, axis, f"THD with pair mismatch at tt\n({SOURCE_MODEL}; transistors: signoff sim thd --samples 10)", path)


def plot_spectrum(freq, density, model_density, transistor, path):
    figure, axis = plt.subplots(figsize=(7, 4))
    axis.loglog(freq[1:], 1e9 * np.sqrt(density[1:]), linewidth=0.8, color="tab:gray",
                label=f"model record, {SPECTRUM_SECONDS:g} s, 60 mVpp tone, Welch {SEGMENT_SECONDS:g} s Hann")
    axis.loglog(freq[1:], 1e9 * np.sqrt(model_density), color="black", label="model density from .noise fits")
    axis.loglog(transistor["frequency"], 1e9 * transistor["onoise_spectrum"], color="tab:red", linestyle="--",
                label="transistors, .noise of the whole IP")
    axis.set_xlim(1, SPECTRUM_RATE / 2)
    axis.set_ylim(1, 1e8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential output (nV/rtHz)")
    axis.legend(fontsize=8, loc="upper right")
    finish(figure, axis, f"Long output spectrum at tt\n({SOURCE_MODEL})", path)


def plot_noise(records, folders, path):
    figure, axis = plt.subplots(figsize=(7, 4))
    colors = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "ss_bcs": "tab:cyan", "ff_wcs": "tab:orange"}
    for corner, record in records.items():
        table = measure.read_table(folders[corner] / "filter_noise.dat")
        filter_model = model.from_dict(record["model"])
        axis.loglog(table["frequency"], 1e9 * table["onoise_spectrum"], color=colors[corner], linewidth=1,
                    label=f"{corner}, transistors, {record['ip']['noise_uvrms']:.0f} uVrms")
        axis.loglog(table["frequency"], 1e9 * np.sqrt(filter_model.noise_density(table["frequency"])),
                    color=colors[corner], linestyle=":", linewidth=1.5)
    axis.plot([], [], color="gray", linestyle=":", label="model from the block .noise fits")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential output (nV/rtHz)")
    axis.legend(fontsize=8, loc="lower left")
    finish(figure, axis, "Output noise density, 1 Hz to 1 kHz integrated in the legend\n"
           "(schematic with the OTA extracted, .noise; make long-records)", path)


def plot_thd_amplitude(records, check, path):
    figure, axis = plt.subplots(figsize=(7, 4))
    amplitudes = np.linspace(0.03, 0.4, 24)
    colors = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "ss_bcs": "tab:cyan", "ff_wcs": "tab:orange"}
    for corner, record in records.items():
        filter_model = model.from_dict(record["model"])
        values = filter_model.thd_pct(amplitudes, TONE_HZ)
        axis.loglog(1e3 * amplitudes, values, color=colors[corner], label=f"{corner}, model")
    points = [(0.06, records["tt"]["ip"]["thd_pct"])] + [(amplitude, value) for amplitude, value in check]
    axis.loglog([1e3 * amplitude for amplitude, _ in points], [value for _, value in points], "o", color="black",
                fillstyle="none", label="tt, transistors")
    axis.axhline(1.0, color="gray", linestyle=":")
    axis.set_xlabel("differential input (mVpp) at 250 Hz")
    axis.set_ylabel("THD (%)")
    axis.legend(fontsize=8)
    finish(figure, axis, "THD against amplitude without mismatch\n"
           f"({SOURCE_MODEL}; transistors: signoff sim thd)", path)


# report

def report(out, records, histograms, mismatch_ip, spectrum, ranges, check, seconds):
    model_rows = []
    for corner, record in records.items():
        ip, figures_model, blocks = record["ip"], record["figures"], record["blocks"]
        model_rows.append([corner, f"{ip['code']}", f"{ip['f3db_hz']:.1f}", f"{figures_model['f3db_hz']:.1f}",
                           f"{ip['noise_uvrms']:.1f}", f"{figures_model['noise_uvrms']:.1f}",
                           f"{ip['thd_pct']:.4f}", f"{figures_model['thd_pct']:.4f}",
                           f"{ip['gain_db']:.3f}", f"{figures_model['gain_db']:.3f}",
                           f"{blocks['ota_offset_sigma_mv']:.2f}"])
    histogram_rows = []
    for amplitude, values in histograms.items():
        ip_values = [sample["thd_pct" if amplitude == 0.06 else "thd100_pct"] for sample in mismatch_ip]
        histogram_rows.append([f"{1e3 * amplitude:.0f}", f"{np.median(values):.3f}", f"{np.percentile(values, 99):.3f}",
                               f"{np.max(values):.3f} (run {int(np.argmax(values))})",
                               f"{np.mean(values > 1.0):.3f}",
                               f"{min(ip_values):.3f} to {max(ip_values):.3f}"])
    range_rows = [[corner, f"{1e3 * amplitude:.1f}", f"{1e3 * signal:.1f}",
                   f"{records[corner]['figures']['noise_uvrms']:.1f}", f"{value:.1f}"]
                  for corner, (amplitude, signal, value) in ranges.items()]
    check_amplitude, check_thd = check[0]
    freq, density, floor, floor_uvrms = spectrum
    tt = records["tt"]
    filter_model = model.from_dict(tt["model"])
    # band means, since one Welch bin of seven segments scatters by about 20% in amplitude
    spot_rows = []
    for spot in (2.0, 10.0, 100.0):
        band = (freq >= 0.8 * spot) & (freq <= 1.25 * spot)
        spot_rows.append([f"{0.8 * spot:g} to {1.25 * spot:g}", f"{1e9 * math.sqrt(np.mean(floor[band])):.0f}",
                          f"{1e9 * math.sqrt(np.mean(filter_model.noise_density(freq[band]))):.0f}"])

    return f"""Generated by tools/long_records.py (make long-records). Edit the script, not this file.

# Long records

These records run outside CI. `make long-records` ran them in {seconds:.0f} s and keeps its runs
in {out}. The model figures come from asclowpass/model.py, built at each corner from the block
runs of the model bench (`signoff sim {CONFIG} model`, schematic bias blocks, CMFB and buffer
with the OTA extracted). The transistor figures come from the whole IP on the same netlist.

## Model against transistors

At each corner's supply and temperature, at the code that the trim search picked. Noise is the
differential output integrated from 1 Hz to 1 kHz; the model's figure is an estimate from the
blocks' .noise densities. THD is for 60 mVpp at 250 Hz without mismatch. The offset sigma
comes from 32 OTA copies under the kit's mismatch models with one fixed seed.

{markdown_table(["corner", "code", "f-3dB IP (Hz)", "f-3dB model (Hz)", "noise IP (uVrms)", "noise model (uVrms)",
        "THD IP (%)", "THD model (%)", "gain IP (dB)", "gain model (dB)", "offset sigma (mV)"], model_rows)}

## THD with mismatch

{HISTOGRAM_RUNS} draws of the four OTAs' input offsets (normal, sigma from the tt model run,
seed {HISTOGRAM_SEED}) shift each tanh, which gives the second harmonic. The transistor column
is the thd bench at tt with 10 mismatch samples (`signoff sim {CONFIG} thd --corner tt --samples 10`).

{markdown_table(["input (mVpp)", "median (%)", "99th percentile (%)", "worst (%)", "fraction above 1%",
        "transistors, 10 samples (%)"], histogram_rows)}

![THD histogram](thd_histogram.png)

## Long output spectrum

The record runs for {SPECTRUM_SECONDS:g} s at {SPECTRUM_RATE:g} samples/s and holds a 60 mVpp, 250 Hz
tone through the model at tt and the model's noise. Each noise source is a seeded white sequence (seed
{SPECTRUM_SEED}) shaped by its fitted .noise density and its transfer to the output. The Welch
density ({SEGMENT_SECONDS:g} s Hann segments) with the tone and its harmonics masked integrates to
{floor_uvrms:.1f} uVrms from 1 Hz to 1 kHz. The model's .noise estimate is
{tt['figures']['noise_uvrms']:.1f} uVrms and the transistors' .noise gives {tt['ip']['noise_uvrms']:.1f} uVrms.

{markdown_table(["band (Hz)", "floor of the record (nV/rtHz)", "model density (nV/rtHz)"], spot_rows)}

![Long output spectrum](long_spectrum.png)

![Output noise density](noise_spectrum.png)

## Dynamic range

The input amplitude at which the model's THD (no mismatch, 250 Hz) reaches 1%, the output rms
there, and its ratio to the integrated output noise. At tt the amplitude was checked on
transistors (`signoff sim {CONFIG} thd --corner tt --at amp={check_amplitude:.4f}`), which gave
{check_thd:.3f}% THD.

{markdown_table(["corner", "input for 1% THD (mVpp)", "output (mVrms)", "noise (uVrms)", "dynamic range (dB)"], range_rows)}

![THD against amplitude](thd_amplitude.png)
"""


def main():
    args = arguments("Long records of the model for the datasheet.")
    start = time.monotonic()

    try:
        records = model_runs(args.out, args.jobs)
        models = {corner: model.from_dict(record["model"]) for corner, record in records.items()}
        sigma = 1e-3 * records["tt"]["blocks"]["ota_offset_sigma_mv"]
        histograms = {amplitude: thd_histogram(models["tt"], sigma, amplitude) for amplitude in HISTOGRAM_AMPLITUDES}
        spectrum = long_spectrum(models["tt"], 0.06)
        ranges = {corner: dynamic_range(filter_model) for corner, filter_model in models.items()}
        mismatch_ip, check_runs = thd_runs(args.out, args.jobs, ranges["tt"][0])
        check = [(ranges["tt"][0], check_runs["thd_pct"]), (0.1, check_runs["thd100_pct"])]
    except (RecordError, OSError, KeyError, ValueError) as error:
        print(f"long-records: {error}", file=sys.stderr)
        return 1

    doc = ROOT / args.doc
    folders = {corner: ROOT / args.out / "model" / "spec" / "model" / corner for corner in CORNERS}
    transistor_noise = measure.read_table(folders["tt"] / "filter_noise.dat")
    freq, density, floor, _ = spectrum
    plot_histogram(histograms, {"60 mVpp": [run["thd_pct"] for run in mismatch_ip],
                                "100 mVpp": [run["thd100_pct"] for run in mismatch_ip]}, doc / "thd_histogram.png")
    plot_spectrum(freq, density, models["tt"].noise_density(freq[1:]), transistor_noise, doc / "long_spectrum.png")
    plot_noise(records, folders, doc / "noise_spectrum.png")
    plot_thd_amplitude(records, check, doc / "thd_amplitude.png")
    (doc / "long_records.md").write_text(report(args.out, records, histograms, mismatch_ip, spectrum, ranges, check,
                                                time.monotonic() - start))
    print(f"wrote {args.doc}/long_records.md and four figures in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
