"""Datasheet plots in doc/plots/ from the run folders of one sign-off run.

    python3 -m doc.plots build/signoff/madtrim [TRIM_RUNS]

TRIM_RUNS is a folder of trim runs, every corner's nominal and seeds, in place of ROOT/spec/trim.
"""
import argparse
from pathlib import Path

from benches.measure import MeasureError
from doc.run_folders import (CORNERS, case_start, read_compare, read_spectrum, read_wave,
                             run_folder, run_views, trim_runs)

ROOT = Path(__file__).resolve().parent.parent

COLORS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
USABLE_CODES = (4, 59)
SIZE_IN = (6.4, 4.0)
DPI = 100


# Data of each plot, read in full before anything is drawn

def vref_temperature_data(root, trim_root):
    folders = {corner: run_folder(root, "model", corner) for corner in CORNERS}
    curves = {corner: read_compare(folder / "compare.csv") for corner, folder in folders.items()}
    return curves, run_views(folders.values())


def trim_codes_data(root, trim_root):
    runs = trim_runs(trim_root)
    folders = [Path(trim_root) / corner for corner in CORNERS]
    return runs, run_views(folders)


def wave_data(root, bench, file_name):
    folders = {corner: run_folder(root, bench, corner) for corner in CORNERS}
    waves = {}
    for corner, folder in folders.items():
        time, vref = read_wave(folder / file_name)
        start = case_start(folder, file_name)
        waves[corner] = ([(moment - start) * 1e6 for moment in time], vref)
    return waves, run_views(folders.values())


def startup_data(root, trim_root):
    return wave_data(root, "startup", "ramp.txt")


def wake_data(root, trim_root):
    return wave_data(root, "wake", "long.txt")


def noise_data(root, trim_root):
    folder = run_folder(root, "noise", "tt")
    return read_spectrum(folder / "spectrum.txt"), run_views([folder])


# Drawing

def figure(title, caption):
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    fig.subplots_adjust(left=0.13, right=0.97, top=0.91, bottom=0.2)
    axes.set_title(title, fontsize=11)
    fig.text(0.01, 0.015, caption, fontsize=7.5, color="dimgray")
    axes.grid(True, which="major", color="0.88", linewidth=0.6)
    return fig, axes


def draw_vref_temperature(data):
    curves, views = data
    fig, axes = figure("VREF over temperature at the trimmed code",
                       f"Solid: transistors, {views}. Dashed: model.")
    for corner, curve in curves.items():
        mean = sum(curve.transistor_v) / len(curve.transistor_v)
        axes.plot(curve.temp_c, [(value - mean) * 1e3 for value in curve.transistor_v],
                  color=COLORS[corner], marker="o", markersize=3.5,
                  label=f"{corner}, code {curve.code}, mean {mean:.3f} V")
        axes.plot(curve.temp_c, [(value - mean) * 1e3 for value in curve.model_v],
                  color=COLORS[corner], linestyle="--")
    axes.plot([], [], color="gray", marker="o", markersize=3.5, label="transistors")
    axes.plot([], [], color="gray", linestyle="--", label="model")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF minus its mean (mV)")
    axes.legend(fontsize=8, ncol=2)
    return fig


def draw_trim_codes(data):
    runs, views = data
    seeds = {corner: len(runs[corner]) - 1 for corner in runs}
    fig, axes = figure("Zero-slope trim code by corner and mismatch seed",
                       f"Trim bench. Netlists: {views}.")
    low, high = USABLE_CODES
    axes.axhspan(low, high, color="tab:green", alpha=0.12, label=f"usable codes {low} to {high}")

    # Seeds sharing a code are set side by side
    for place, (corner, table) in enumerate(runs.items()):
        codes = [run.code for seed, run in table.items() if seed]
        x, y = [], []
        for code in sorted(set(codes)):
            count = codes.count(code)
            x += [place - 0.12 + 0.05 * (index - (count - 1) / 2) for index in range(count)]
            y += [code] * count
        axes.plot(x, y, linestyle="none", marker="o", markersize=4, color=COLORS[corner],
                  alpha=0.8, label="seeds" if place == 0 else None)
        nominal = table[0]
        axes.plot([place + 0.2], [nominal.code], linestyle="none", marker="D", markersize=7,
                  markerfacecolor="white", markeredgecolor=COLORS[corner], markeredgewidth=1.5,
                  label="nominal: code (zero crossing)" if place == 0 else None)
        crossing = f"{nominal.crossing:.2f}" if nominal.crossing is not None else "none"
        axes.annotate(f"{nominal.code} ({crossing})", (place + 0.2, nominal.code),
                      xytext=(7, 0), textcoords="offset points", fontsize=7.5, va="center")
    axes.set_xticks(range(len(runs)), [f"{corner}\n({seeds[corner]} seeds)" for corner in runs])
    axes.set_xlim(-0.5, len(runs) - 0.5)
    axes.set_ylim(0, 63)
    axes.set_ylabel("Trim code")
    axes.legend(fontsize=8, loc="lower right")
    return fig


def draw_wave(data, title, xlabel):
    waves, views = data
    fig, axes = figure(title, f"Code 31, 2 pF load. Netlists: {views}.")
    for corner, (time_us, vref) in waves.items():
        axes.plot(time_us, vref, color=COLORS[corner], linewidth=1.2, label=corner)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("VREF (V)")
    axes.legend(fontsize=8, loc="lower right")
    return fig


def draw_startup(data):
    return draw_wave(data, "VREF after a 10 us supply ramp", "Time from the start of the ramp (us)")


def draw_wake(data):
    return draw_wave(data, "VREF after PD release from a long power-down",
                     "Time from PD release (us)")


def draw_noise(data):
    (frequency, density), views = data
    fig, axes = figure("Output noise spectral density at tt", f"Code 31, ngspice .noise. Netlists: {views}.")
    axes.loglog(frequency, density, color=COLORS["tt"])
    axes.grid(True, which="minor", color="0.94", linewidth=0.4)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(r"Noise density (V/$\sqrt{\mathrm{Hz}}$)")
    return fig


PLOTS = {
    "vref_temperature": (vref_temperature_data, draw_vref_temperature),
    "trim_codes": (trim_codes_data, draw_trim_codes),
    "startup": (startup_data, draw_startup),
    "wake": (wake_data, draw_wake),
    "noise": (noise_data, draw_noise),
}


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from sign-off run folders.")
    parser.add_argument("root", type=Path, help="run root, e.g. build/signoff/madtrim")
    parser.add_argument("trim_root", type=Path, nargs="?",
                        help="trim runs with seeds (default: ROOT/spec/trim)")
    parser.add_argument("--only", nargs="+", choices=PLOTS, help="draw these plots alone")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args()
    trim_root = args.trim_root or args.root / "spec" / "trim"
    names = args.only or list(PLOTS)

    # Every plot's data must read before one file is written, so that a half-finished run
    # never leaves a mix of old and new plots
    data, errors = {}, []
    for name in names:
        try:
            data[name] = PLOTS[name][0](args.root, trim_root)
        except MeasureError as error:
            errors.append(f"plots: {name}.png: {error}")
    if errors:
        raise SystemExit("\n".join(errors))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    args.out.mkdir(parents=True, exist_ok=True)
    for name in names:
        fig = PLOTS[name][1](data[name])
        path = args.out / f"{name}.png"
        fig.savefig(path, dpi=DPI)
        plt.close(fig)
        print(path)


if __name__ == "__main__":
    main()
