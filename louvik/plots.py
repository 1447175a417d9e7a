"""Datasheet curves"""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from louvik import model  # noqa: E402
from louvik.post import READ_DELAY, RECORD, SIGNAL_BIN, SUPPLY_SETTLED, first_crossing  # noqa: E402
from louvik.post import logic_threshold, sampling_edges  # noqa: E402
from louvik.spectrum import power_spectrum  # noqa: E402
from louvik.waves import read_wave  # noqa: E402

SIZE = (5.0, 3.0)


def save(figure, path, source):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Description": f"Made by louvik/plots.py from {source}"})
    plt.close(figure)
    print(f"plots: wrote {path}")


def spectrum(folder, path, source):
    """32-point spectrum of the sine bench's held samples."""
    wave = read_wave(folder / "wave.txt", ["time", "clk", "ready", "outp", "outn"])
    threshold = logic_threshold(wave)
    ready = first_crossing(wave["time"], wave["ready"], threshold, +1, "ready", SUPPLY_SETTLED)
    edges = sampling_edges(wave, ready, threshold, RECORD)
    samples = np.interp(edges + READ_DELAY, wave["time"], wave["outp"] - wave["outn"])
    power = power_spectrum(samples)
    level = 10.0 * np.log10(np.maximum(power / power[SIGNAL_BIN], 1e-16))

    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(np.arange(len(level)), level + 160.0, bottom=-160.0, width=0.6)
    axes.set_xlabel("Bin (fs/32)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-160.0, 5.0)
    axes.set_title("Output spectrum, 2 Vpp at 15/32 fs, tt", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, path, source)


def long_spectrum(parameters, path, source):
    """4096-point spectrum of the model, noise left out."""
    _, power, _, _ = model.long_records(parameters)
    level = 10.0 * np.log10(np.maximum(power / power.max(), 1e-16))
    frequency = np.arange(len(level)) / (2.0 * (len(level) - 1))

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency, level, linewidth=0.8)
    axes.set_xlabel("Frequency (fs)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-160.0, 5.0)
    axes.set_title("Model spectrum, 4096 points, noise left out, tt", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, path, source)


def transfer_error(folder, path, source):
    """DC transfer error after a straight-line fit."""
    wave = read_wave(folder / "wave.txt", ["vd", "outp", "outn"])
    output = wave["outp"] - wave["outn"]
    line = np.polynomial.polynomial.polyfit(wave["vd"], output, 1)
    error = output - np.polynomial.polynomial.polyval(wave["vd"], line)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(wave["vd"], error * 1e6)
    axes.set_xlabel("Differential input (V)")
    axes.set_ylabel("Error (uV)")
    axes.set_title("DC transfer error after a line fit, tt, forced track", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, path, source)


def settling(folder, path, source):
    """Settling bench output, and each held sample against the last steady sample of its level."""
    wave = read_wave(folder / "wave.txt", ["time", "clk", "ready", "outp", "outn"])
    threshold = logic_threshold(wave)
    ready = first_crossing(wave["time"], wave["ready"], threshold, +1, "ready", SUPPLY_SETTLED)
    edges = sampling_edges(wave, ready, threshold)
    output = wave["outp"] - wave["outn"]
    samples = np.interp(edges + READ_DELAY, wave["time"], output)
    steady = {np.sign(samples[-1]): samples[-1]}
    for value in samples[::-1]:
        steady.setdefault(np.sign(value), value)
    error = [(value - steady[np.sign(value)]) * 1e3 for value in samples]
    start = int(np.searchsorted(wave["time"], edges[0] - 30e-6))
    origin = wave["time"][start]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 4.2), sharex=True)
    upper.plot((wave["time"][start:] - origin) * 1e6, output[start:], linewidth=0.8)
    upper.plot((edges + READ_DELAY - origin) * 1e6, samples, "o", markersize=3)
    upper.set_ylabel("Output (V)")
    upper.set_title("Alternating +/-1 V steps, then steady samples, tt", fontsize=9)
    lower.plot((edges + READ_DELAY - origin) * 1e6, error, "o-", markersize=3, linewidth=0.8)
    lower.set_ylabel("Against steady (mV)")
    lower.set_xlabel("Time (us)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    save(figure, path, source)


def noise_density(folder, path, source):
    """Track and hold noise densities of the model bench's .noise runs."""
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label in (("track", "Track, sampled nodes"), ("hold", "Hold, outputs")):
        wave = read_wave(folder / f"{name}_density.txt", ["frequency", "onoise_spectrum"])
        axes.loglog(wave["frequency"], wave["onoise_spectrum"] * 1e9, label=label)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("nV/rtHz")
    axes.set_title("Noise density, differential, .noise estimate, tt", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    save(figure, path, source)


def sensor_levels(folder, path, source):
    """Output levels of the sensor range over INP, INN at 0.6 V, in forced track."""
    wave = read_wave(folder / "wave.txt", ["vin_p", "outp", "outn"])

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(wave["vin_p"], wave["outp"], label="OUTP")
    axes.plot(wave["vin_p"], wave["outn"], label="OUTN")
    axes.plot(wave["vin_p"], (wave["outp"] + wave["outn"]) / 2.0, "--", label="Common mode")
    axes.set_xlabel("INP (V), INN at 0.6 V")
    axes.set_ylabel("Output (V)")
    axes.set_title("Sensor range output levels, tt, forced track", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, path, source)


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from the folders of a sign-off run")
    parser.add_argument("spec", type=Path, nargs="?", help="spec folder of a sign-off run of the whole circuit")
    parser.add_argument("model", type=Path, nargs="?", help="run folder of the model bench at tt")
    parser.add_argument("--spec-source", help="name of the sign-off run, written into its PNGs")
    parser.add_argument("--model-source", help="name of the model bench run, written into its PNGs")
    parser.add_argument("--sensor", type=Path, help="spec folder of a run that holds the sensor transfer bench at tt")
    parser.add_argument("--sensor-source", help="name of the sensor transfer run, written into its PNG")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    options = parser.parse_args()
    if options.spec is None and options.sensor is None:
        parser.error("give the spec and model folders, or --sensor, or both")
    if options.spec is not None and (options.model is None or not options.spec_source or not options.model_source):
        parser.error("the spec folder needs the model folder, --spec-source and --model-source")
    if options.sensor is not None and not options.sensor_source:
        parser.error("--sensor needs --sensor-source")
    options.out.mkdir(parents=True, exist_ok=True)

    if options.spec is not None:
        spectrum(options.spec / "sine" / "tt", options.out / "spectrum.png", options.spec_source)
        transfer_error(options.spec / "transfer" / "tt_sample_1", options.out / "transfer_error.png",
                       options.spec_source)
        settling(options.spec / "settling" / "tt", options.out / "settling.png", options.spec_source)
        noise_density(options.model, options.out / "noise_density.png", options.model_source)
        parameters = model.Parameters(**json.loads((options.model / "model.json").read_text()))
        long_spectrum(parameters, options.out / "model_spectrum.png", options.model_source)

    # Draw the sensor range from its transfer bench
    if options.sensor is not None:
        sensor_levels(options.sensor / "sensor_transfer" / "tt_sample_1", options.out / "sensor_levels.png",
                      options.sensor_source)

if __name__ == "__main__":
    main()
