#!/usr/bin/env python3
# LugVband datasheet plots

import argparse
import csv
import io
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402

BAND_GHZ = (57, 64)
SP_SPAN_GHZ = (40, 80)
MU_SPAN_GHZ = (1, 120)
PTAT_WINDOW = (0.9, 1.1)
FIGURE_SIZE = (8, 5)
DPI = 100
MAX_BYTES = 100_000
MODES = {1: "high gain (hg=1)", 0: "low power (hg=0)"}
COMPRESSION_CORNERS = ("tt", "ss_hot", "ff_cold")
COLORS = ["black", "tab:blue", "tab:red", "tab:green", "tab:orange", "tab:brown", "tab:olive"]


class PlotError(Exception):
    pass


class MissingInput(PlotError):
    pass


def log(message):
    print(f"plots: {message}", file=sys.stderr)


def run_label(root):
    # Name the commit, and say so when tracked files differ from it
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":(exclude)doc"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise PlotError(f"git cannot name the commit of {root}")
    return f"{commit} with local changes" if changes else commit


def read_corners(config):
    # Collect corners from the configuration and the files it includes
    names = []
    pending = [Path(config)]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except FileNotFoundError:
            raise PlotError(f"{path}: no such file")
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{path}: {error}")
        names += [corner["name"] for corner in data.get("corner", []) if "name" in corner]
        includes = data.get("include", [])
        pending += [Path(name) for name in ([includes] if isinstance(includes, str) else includes)]
    if not names:
        raise PlotError(f"{config} defines no corners")
    return names


def parse_folder(name, corners):
    # Split a run folder name such as ss_cold_hg_1_temp_-20 into corner and parameters
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            tokens = name[len(corner) + 1:].split("_") if name != corner else []
            if len(tokens) % 2:
                return None
            return corner, dict(zip(tokens[::2], tokens[1::2]))
    return None


def find_run(runs, bench, corners, corner, **params):
    folder = Path(runs) / bench / "spec" / bench
    wanted = {key: str(value) for key, value in params.items()}
    if folder.is_dir():
        for path in sorted(folder.iterdir()):
            parsed = parse_folder(path.name, corners)
            if parsed == (corner, wanted):
                return path
    text = " ".join(f"{key}={value}" for key, value in wanted.items())
    raise MissingInput(f"no {bench} run at {corner} {text} in {folder}")


def view_of(folder):
    # Read the view from the header that signoff writes above the cells
    path = folder / "cells.spice"
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            header = [next(handle, "") for _ in range(5)]
    except FileNotFoundError:
        raise MissingInput(f"{path}: no such file")
    if any("lvb_core" in line and "extracted" in line for line in header):
        return "extracted"
    return "schematic"


def core_view(folders):
    views = {view_of(folder) for folder in folders}
    return "extracted core" if views == {"extracted"} else "schematic core"


def sim_temperature(folder):
    path = folder / "run.sp"
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MissingInput(f"{path}: no such file")
    match = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise PlotError(f"{path}: no .temp line")
    try:
        return float(match.group(1))
    except ValueError:
        raise PlotError(f"{path}: .temp is not a number")


def read_network(path):
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise PlotError(f"{path}: not a readable Touchstone file ({error})")
    if network.nports != 2 or len(network.f) < 2:
        raise PlotError(f"{path}: not a 2-port with two or more points")
    if not np.all(np.isfinite(network.s)):
        raise PlotError(f"{path}: non-finite S-parameters")
    return network


def noise_figure_curve(freq, inoise, source_temp_c, path="noise data"):
    # Shift each point onto 60 GHz, where rfmeas.noise_figure takes its density
    freq = np.asarray(freq, dtype=float)
    if np.any(freq <= 0):
        raise PlotError(f"{path}: frequencies must be positive")
    figures = []
    for index, point in enumerate(freq):
        try:
            result = rfmeas.noise_figure(freq * (rfmeas.F_CENTER / point), inoise, path, source_temp_c)
        except rfmeas.InputError as error:
            raise PlotError(str(error))
        figures.append(result["nf_db"])
    return np.array(figures)


def read_noise(path):
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path}: no such file")
    try:
        return rfmeas.read_wrdata(path)
    except rfmeas.InputError as error:
        raise PlotError(str(error))


def read_waveforms(path, names):
    # Read wrdata with one time column and vector names in its first line
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path}: file is empty")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} in the header")
    rows = []
    for number, tokens in enumerate(lines[1:], start=2):
        if len(tokens) != len(header):
            raise PlotError(f"{path}:{number}: expected {len(header)} columns, found {len(tokens)}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number")
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: time does not increase strictly")
    return {name: data[:, header.index(name.lower())] for name in ["time"] + list(names)}


def read_compression(path):
    # Read pin_dbm,gain_db rows in order of rising input power
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path}: no such file")
    with open(path, newline="", errors="replace") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"pin_dbm", "gain_db"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: columns pin_dbm and gain_db needed")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                pin, gain = float(row["pin_dbm"]), float(row["gain_db"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: not a number")
            if not (math.isfinite(pin) and math.isfinite(gain)):
                raise PlotError(f"{path}:{number}: non-finite value")
            rows.append((pin, gain))
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: pin_dbm does not increase strictly")
    return data[:, 0], data[:, 1]


def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, **options)
    return figure, axes


def shade_band(axes):
    axes.axvspan(*BAND_GHZ, color="0.9", zorder=0)


def finish(figure, title, note, path):
    figure.suptitle(title, fontsize=11)
    figure.text(0.01, 0.01, note, fontsize=7, color="0.3")

    # Store a 64-colour palette image, because antialiased lines make full-colour PNGs large
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)
    size = path.stat().st_size
    if size > MAX_BYTES:
        path.unlink()
        raise PlotError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    log(f"wrote {path} ({size // 1000} kB)")


def corner_legend(axes, corners, styles):
    # Label corners by colour and curves by line style
    corner_lines = [plt.Line2D([], [], color=COLORS[index % len(COLORS)], label=corner)
                    for index, corner in enumerate(corners)]
    style_lines = [plt.Line2D([], [], color="0.3", linestyle=style, label=name)
                   for name, style in styles.items()]
    first = axes.legend(handles=corner_lines, title="Corner", loc="upper left",
                        bbox_to_anchor=(1.01, 1.0), fontsize=8, title_fontsize=8)
    axes.add_artist(first)
    axes.legend(handles=style_lines, loc="lower left", bbox_to_anchor=(1.01, 0.0), fontsize=8)
    axes.set_xlim(*SP_SPAN_GHZ)
    axes.set_xlabel("Frequency (GHz)")
    axes.grid(alpha=0.3)


def plot_sparams(context, hg, path):
    figure, axes = new_figure()
    figure.subplots_adjust(left=0.09, right=0.8, top=0.9, bottom=0.16)
    shade_band(axes)
    folders = []

    # Draw S21, S11 and S22 at each corner
    styles = {"S21": ((1, 0), "-"), "S11": ((0, 0), "--"), "S22": ((1, 1), ":")}
    for index, corner in enumerate(context["corners"]):
        folder = find_run(context["runs"], "sp", context["corners"], corner, hg=hg)
        folders.append(folder)
        network = read_network(folder / "sp.s2p")
        freq = network.f / 1e9
        keep = (freq >= SP_SPAN_GHZ[0]) & (freq <= SP_SPAN_GHZ[1])
        if np.count_nonzero(keep) < 2:
            raise PlotError(f"{folder / 'sp.s2p'}: fewer than two points from 40 to 80 GHz")
        for name, ((row, column), style) in styles.items():
            axes.plot(freq[keep], network.s_db[keep, row, column], style,
                      color=COLORS[index % len(COLORS)], linewidth=1.2)

    corner_legend(axes, context["corners"], {name: style for name, (_, style) in styles.items()})
    axes.set_ylabel("Magnitude (dB)")

    view = core_view(folders)
    finish(figure, f"S-parameters, {MODES[hg]}, {view}",
           f"Run: commit {context['label']}, bench sp, {view}. The 57 to 64 GHz band is shaded.", path)


def plot_noise(context, path):
    figure, axes = new_figure()
    figure.subplots_adjust(left=0.09, right=0.97, top=0.9, bottom=0.16)
    shade_band(axes)
    folders = []

    # Convert each corner's input noise to NF against a 290 K source
    for index, corner in enumerate(context["corners"]):
        folder = find_run(context["runs"], "noise", context["corners"], corner, hg=1)
        folders.append(folder)
        freq, inoise = read_noise(folder / "noise.txt")
        temperature = sim_temperature(folder)
        figure_db = noise_figure_curve(freq, inoise, temperature, folder / "noise.txt")
        try:
            at_center = rfmeas.noise_figure(freq, inoise, folder / "noise.txt", temperature)["nf_db"]
        except rfmeas.InputError as error:
            raise PlotError(str(error))
        log(f"noise {corner}: {len(freq)} points, NF {at_center:.2f} dB at 60 GHz")
        axes.plot(freq / 1e9, figure_db, color=COLORS[index % len(COLORS)], marker=".",
                  markersize=3, linewidth=1.2, label=f"{corner} ({at_center:.2f} dB at 60 GHz)")

    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)

    view = core_view(folders)
    finish(figure, f"Noise figure, high gain (hg=1), {view}",
           f"Run: commit {context['label']}, bench noise, {view}. From .noise, referred to a 290 K source. "
           "The 57 to 64 GHz band is shaded.", path)


def plot_mu(context, path):
    figure, axes = new_figure()
    figure.subplots_adjust(left=0.09, right=0.8, top=0.9, bottom=0.16)
    shade_band(axes)
    folders = []
    highest = 1.0

    # Compute mu at each corner in both modes
    for index, corner in enumerate(context["corners"]):
        for hg, style in ((1, "-"), (0, "--")):
            folder = find_run(context["runs"], "sp", context["corners"], corner, hg=hg)
            folders.append(folder)
            network = read_network(folder / "sp.s2p")
            freq = network.f / 1e9
            keep = (freq >= MU_SPAN_GHZ[0]) & (freq <= MU_SPAN_GHZ[1])
            s = network.s[keep]
            mu = rfmeas.stability_mu(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])
            highest = max(highest, float(np.max(mu)))
            log(f"mu {corner} hg={hg}: lowest {np.min(mu):.3f} at {freq[keep][np.argmin(mu)]:g} GHz")
            axes.plot(freq[keep], mu, style, color=COLORS[index % len(COLORS)], linewidth=1.2)

    axes.axhline(1.0, color="tab:purple", linewidth=1.5, linestyle="-.")
    axes.set_yscale("log")
    axes.set_ylim(0.8, highest * 1.3)
    axes.set_xlim(*MU_SPAN_GHZ)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Stability factor mu")
    axes.grid(alpha=0.3, which="both")

    # Label corners by colour and modes by line style
    corner_lines = [plt.Line2D([], [], color=COLORS[index % len(COLORS)], label=corner)
                    for index, corner in enumerate(context["corners"])]
    mode_lines = [plt.Line2D([], [], color="0.3", linestyle="-", label="hg=1"),
                  plt.Line2D([], [], color="0.3", linestyle="--", label="hg=0"),
                  plt.Line2D([], [], color="tab:purple", linestyle="-.", label="mu = 1")]
    first = axes.legend(handles=corner_lines, title="Corner", loc="upper left",
                        bbox_to_anchor=(1.01, 1.0), fontsize=8, title_fontsize=8)
    axes.add_artist(first)
    axes.legend(handles=mode_lines, loc="lower left", bbox_to_anchor=(1.01, 0.0), fontsize=8)

    view = core_view(folders)
    finish(figure, f"Stability factor mu, both modes, {view}",
           f"Run: commit {context['label']}, bench sp, {view}. The 57 to 64 GHz band is shaded.", path)


def plot_startup(context, path):
    folder = find_run(context["runs"], "startup", context["corners"], "tt", hg=1)
    names = ["v(vdd)", "v(ratio)", "i(vdd)"]
    ramps = [("10 ns ramp", read_waveforms(folder / "startup_fast.txt", names)),
             ("100 us ramp", read_waveforms(folder / "startup_slow.txt", names))]
    figure, axes = new_figure(3, 2, sharex="col")
    figure.subplots_adjust(left=0.1, right=0.97, top=0.88, bottom=0.14, hspace=0.15, wspace=0.25)

    # Draw supply, PTAT ratio and supply current for each ramp
    for column, (title, waves) in enumerate(ramps):
        time_us = waves["time"] * 1e6
        axes[0, column].set_title(title, fontsize=9)
        axes[0, column].plot(time_us, waves["v(vdd)"], color="black")
        axes[1, column].plot(time_us, waves["v(ratio)"], color="tab:blue")
        for limit in PTAT_WINDOW:
            axes[1, column].axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
        axes[2, column].plot(time_us, -1e3 * waves["i(vdd)"], color="tab:green")
        axes[2, column].set_xlabel("Time (us)")
        for row in range(3):
            axes[row, column].grid(alpha=0.3)
    axes[0, 0].set_ylabel("VDD (V)")
    axes[1, 0].set_ylabel("PTAT ratio")
    axes[2, 0].set_ylabel("IDD (mA)")

    view = core_view([folder])
    finish(figure, f"Bias start-up at tt, high gain (hg=1), {view}",
           f"Run: commit {context['label']}, bench startup, {view}. "
           "PTAT ratio is the voltage across Rp over VT ln 8, with its 0.9 to 1.1 window dashed.", path)


def plot_mode(context, path):
    folder = find_run(context["runs"], "mode", context["corners"], "tt")
    waves = read_waveforms(folder / "mode.txt", ["v(hg)", "v(ratio)", "q1", "q3"])
    time_us = waves["time"] * 1e6
    figure, axes = new_figure(3, 1, sharex=True)
    figure.subplots_adjust(left=0.1, right=0.97, top=0.9, bottom=0.14, hspace=0.12)

    # Draw the mode pin, the collector currents and the PTAT ratio
    axes[0].plot(time_us, waves["v(hg)"], color="black")
    axes[0].set_ylabel("HG (V)")
    axes[1].plot(time_us, 1e3 * waves["q1"], color="tab:blue", label="Q1")
    axes[1].plot(time_us, 1e3 * waves["q3"], color="tab:orange", label="Q3")
    axes[1].set_ylabel("Collector (mA)")
    axes[1].legend(fontsize=8, loc="upper left")
    axes[2].plot(time_us, waves["v(ratio)"], color="tab:green")
    for limit in PTAT_WINDOW:
        axes[2].axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axes[2].set_ylim(0.8, 1.2)
    axes[2].set_ylabel("PTAT ratio")
    axes[2].set_xlabel("Time (us)")
    for row in axes:
        row.grid(alpha=0.3)

    view = core_view([folder])
    finish(figure, f"Mode change at tt, HG toggled 0, 1, 0, {view}",
           f"Run: commit {context['label']}, bench mode, {view}. "
           "Collector currents are read in Lc1 and Lc3. The PTAT window 0.9 to 1.1 is dashed.", path)


def plot_compression(context, path):
    figure, axes = new_figure()
    figure.subplots_adjust(left=0.09, right=0.8, top=0.9, bottom=0.16)
    corners = [corner for corner in COMPRESSION_CORNERS if corner in context["corners"]]
    if not corners:
        raise MissingInput(f"none of the corners {', '.join(COMPRESSION_CORNERS)} in the configuration")
    folders = []

    # Draw the model's curve and the transistors' tone levels at each corner
    for index, corner in enumerate(corners):
        folder = find_run(context["runs"], "model", context["corners"], corner, compression=1, hg=1)
        folders.append(folder)
        color = COLORS[index % len(COLORS)]
        pin, gain = read_compression(folder / "compression.csv")
        axes.plot(pin, gain, "-", color=color, linewidth=1.2, label=f"{corner}, model")
        pin, gain = read_compression(folder / "sweep.csv")
        axes.plot(pin, gain, "o", color=color, markersize=4, label=f"{corner}, transistors")

    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
    axes.grid(alpha=0.3)
    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("Gain (dB)")
    view = core_view(folders)
    finish(figure, f"Gain compression, high gain (hg=1), model and {view}",
           f"Run: commit {context['label']}, bench model with compression=1. Curves from the model, "
           f"points from the transistors' tone levels on the {view}.", path)


def plot_model_s21(context, path):
    figure, axes = new_figure()
    figure.subplots_adjust(left=0.09, right=0.8, top=0.9, bottom=0.16)
    shade_band(axes)
    folders = []

    # Draw the transistors' and the model's S21 at each corner
    for index, corner in enumerate(context["corners"]):
        folder = find_run(context["runs"], "model", context["corners"], corner, hg=1)
        folders.append(folder)
        color = COLORS[index % len(COLORS)]
        for name, style in (("lna.s2p", "-"), ("model.s2p", "--")):
            network = read_network(folder / name)
            freq = network.f / 1e9
            axes.plot(freq, network.s_db[:, 1, 0], style, color=color, linewidth=1.2)

    corner_legend(axes, context["corners"], {"transistors": "-", "model": "--"})
    axes.set_ylabel("S21 (dB)")

    view = core_view(folders)
    finish(figure, f"S21 of the model and the transistors, high gain (hg=1), {view}",
           f"Run: commit {context['label']}, bench model, transistors on the {view}.", path)


PLOTS = [
    ("sparams_hg.png", "S-parameters in high gain", lambda context, path: plot_sparams(context, 1, path)),
    ("sparams_lp.png", "S-parameters in low power", lambda context, path: plot_sparams(context, 0, path)),
    ("nf_hg.png", "noise figure", plot_noise),
    ("mu.png", "stability factor", plot_mu),
    ("startup.png", "start-up transient", plot_startup),
    ("mode.png", "mode change", plot_mode),
    ("compression.png", "compression", plot_compression),
    ("model_s21.png", "model against transistors", plot_model_s21),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from signoff sim runs")
    parser.add_argument("--config", default="signoff/lugvband.toml")
    parser.add_argument("--runs", default="build/datasheet", help="folder of the signoff sim outputs")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)

    # Gather what every plot needs
    try:
        context = {"corners": read_corners(args.config), "runs": Path(args.runs),
                   "label": run_label(Path.cwd())}
    except PlotError as error:
        log(f"error: {error}")
        return 1
    log(f"commit {context['label']}, corners {' '.join(context['corners'])}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Draw each plot, and go on past one that fails
    problems = []
    for name, title, draw in PLOTS:
        log(f"drawing the {title}")
        (out / name).unlink(missing_ok=True)
        try:
            draw(context, out / name)
        except MissingInput as error:
            problems.append(f"{title} plot skipped because its input is missing: {error}")
            log(problems[-1])
        except PlotError as error:
            problems.append(f"{title} plot failed: {error}")
            log(problems[-1])
        plt.close("all")

    log(f"{len(PLOTS) - len(problems)} of {len(PLOTS)} plots written to {out}")
    for problem in problems:
        log(problem)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
