"""The datasheet's curves (make plots), from the runs that make plots starts and from the
ensembles that make spectrum and make model-ensemble leave in build/spectrum."""

import argparse
import io
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

GENERATOR = "make plots (scripts/plots.py)"
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "pawdsm.limits.toml"
RANGES = (50.0, 12.5)
CORNERS = ("tt", "ss_cold", "ff_hot")
SNDR_CORNERS = ("ss_cold", "tt")
ENSEMBLE_CORNER = "tt"
ENSEMBLE_SETTINGS = "1024p_100ps_rtol0.0001"
BAND = (0.0, 1e6)
SPAN = 4e6
COLOURS = {"tt": "k", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SIZE = (6.4, 3.6)
DPI = 100


class PlotError(RuntimeError):
    pass


def range_label(full_scale_ua):
    return f"{full_scale_ua:g}".replace(".", "p") + "ua"


def limit(row, bound):
    """A bound of a row of the specification's limits."""
    rows = [spec for spec in tomllib.loads(LIMITS.read_text()).get("spec", []) if spec.get("name") == row]
    if len(rows) != 1 or bound not in rows[0]:
        raise PlotError(f"{LIMITS} has no {bound} for the row {row}")
    return float(rows[0][bound])


def header_and_rows(path, width):
    """The # lines and the rows of numbers of a text table, each row `width` wide."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    header, rows = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            header.append(line[1:].strip())
            continue
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(fields) != width:
            raise PlotError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        rows.append(fields)
    table = np.array(rows, dtype=float)
    if len(rows) < 2 or not np.all(np.isfinite(table)):
        raise PlotError(f"{path} holds fewer than two rows of finite numbers")
    return header, table


def run_folder(header, path):
    """The run folder named in a header line '... run FOLDER'."""
    for line in header:
        found = re.search(r"\brun (\S+)", line)
        if found:
            return Path(found[1])
    raise PlotError(f"{path} does not name the run that wrote it")


def output_folder(run):
    """The --out folder of signoff sim that holds a run folder."""
    return str(run).split("/spec/")[0]


def check_printed(path, log, expected):
    """Each figure kept in path must be the one that the run printed in its log, to two decimals."""
    if not log.is_file():
        raise PlotError(f"{path} names a run whose {log.name} is gone ({log}); run it again")
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
    for name, value in expected.items():
        try:
            shown = float(printed[name])
        except (KeyError, ValueError):
            raise PlotError(f"{log} does not print {name}") from None
        if abs(shown - value) > 0.006:
            raise PlotError(f"{path} holds {name} = {value:g}, but {log} printed {printed[name]}")


def figure_and_axes(rows=1, columns=1, **options):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    return plt, figure, axes


def save(plt, figure, path, source):
    from PIL import Image, PngImagePlugin

    figure.text(0.99, 0.01, f"made by {GENERATOR} from {source}", ha="right", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas = io.BytesIO()
    figure.savefig(canvas, format="png")
    plt.close(figure)

    # a palette of 64 colours makes each file about a quarter of the size
    information = PngImagePlugin.PngInfo()
    information.add_text("Software", GENERATOR)
    with Image.open(canvas) as image:
        image.convert("RGB").quantize(64).save(path, optimize=True, pnginfo=information)
    print(f"plots: wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def check_sweep(path, table, run, corner, full_scale_ua):
    """The sweep file names no run, so the run folder of its corner and range is looked up."""
    logs = []
    for log in sorted(Path(run).glob(f"spec/model/{corner}_*/command.log")):
        found = re.fullmatch(rf"{corner}_fs_ua_([\d.]+)_study_sndr", log.parent.name)
        if found and float(found[1]) == full_scale_ua:
            logs.append(log)
    if len(logs) != 1:
        raise PlotError(f"{run} holds {len(logs)} sndr runs of the model at {corner}, {full_scale_ua:g} uA, not one")
    check_printed(path, logs[0], {f"sndr_{abs(level):g}dbfs_db": figure for level, figure in table})


def plot_sndr(build, doc, run):
    floor = limit("sndr", "min")
    curves, sweeps = {}, set()
    for corner in SNDR_CORNERS:
        for full_scale_ua in RANGES:
            path = build / "model" / f"sndr_{corner}_{range_label(full_scale_ua)}.txt"
            header, table = header_and_rows(path, 2)
            named = [re.search(rf", {corner}, {full_scale_ua:g} uA, (\d+ records of \d+ periods)", line) for line in header]
            named = [found for found in named if found]
            if not named:
                raise PlotError(f"{path}: its header does not name {corner}, {full_scale_ua:g} uA and the records")
            sweeps.add(named[0][1])
            if np.any(np.diff(table[:, 0]) <= 0):
                raise PlotError(f"{path}: the input levels do not rise")
            check_sweep(path, table, run, corner, full_scale_ua)
            curves[corner, full_scale_ua] = table

    plt, figure, axes = figure_and_axes()
    for (corner, full_scale_ua), table in curves.items():
        peak = int(np.argmax(table[:, 1]))
        style = "-" if full_scale_ua == RANGES[0] else "--"
        axes.plot(table[:, 0], table[:, 1], style, marker="o", ms=3, lw=1, color=COLOURS[corner],
                  label=f"{corner}, {full_scale_ua:g} uA: peak {table[peak, 1]:.1f} dB at {table[peak, 0]:g} dBFS")
    axes.axhline(floor, color="0.3", lw=0.8, ls=":")
    axes.text(0.01, floor, f" specification {floor:g} dB", transform=axes.get_yaxis_transform(),
              va="bottom", fontsize=7, color="0.3")
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR, 0 to +1 MHz (dB)")
    lowest = min(floor, *(table[:, 1].min() for table in curves.values()))
    axes.set_ylim(np.floor(lowest / 2) * 2 - 2, None)
    axes.set_title(f"Real-number model, +500 kHz tone, each point the mean of {' or '.join(sorted(sweeps))}",
                   fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, loc="best")
    save(plt, figure, doc / "sndr_amplitude.png", f"{run} (model bench, study sndr)")


def ensemble_paths(build):
    paths = {}
    for full_scale_ua in RANGES:
        label = range_label(full_scale_ua)
        paths[full_scale_ua] = (
            build / "spectrum" / f"ensemble_{ENSEMBLE_CORNER}_{label}_{ENSEMBLE_SETTINGS}.npz",
            build / "spectrum" / f"model_ensemble_{ENSEMBLE_CORNER}_{label}.npz",
        )
    return paths


def check_ensembles(build):
    missing = [str(path) for pair in ensemble_paths(build).values() for path in pair if not path.is_file()]
    if missing:
        raise PlotError("the ensembles are missing (make spectrum makes ensemble_*, make model-ensemble makes "
                        "model_ensemble_*; make plots runs neither): " + ", ".join(missing))


def read_ensemble(path):
    try:
        with np.load(path) as record:
            frequency, power, sndr = (np.asarray(record[key], dtype=float) for key in ("frequency", "power", "sndr_db"))
    except (OSError, KeyError, ValueError) as problem:
        raise PlotError(f"{path}: {problem}") from None
    if frequency.ndim != 1 or frequency.shape != power.shape or sndr.ndim != 1 or sndr.size < 2:
        raise PlotError(f"{path}: expected one spectrum and two or more records")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(sndr)) and np.all(power >= 0)):
        raise PlotError(f"{path}: a value is not finite or a power is negative")
    order = np.argsort(frequency)
    error = sndr.std(ddof=1) / np.sqrt(sndr.size)
    return frequency[order], power[order], sndr.mean(), error, sndr.size


def plot_spectrum(build, doc):
    check_ensembles(build)
    plt, figure, panels = figure_and_axes(1, len(RANGES), sharey=True)
    for axes, (full_scale_ua, paths) in zip(panels, ensemble_paths(build).items()):
        title = [f"{full_scale_ua:g} uA"]
        for path, name, colour, width in zip(paths, ("transistors", "model"), ("k", "tab:orange"), (0.7, 0.5)):
            frequency, power, mean, error, count = read_ensemble(path)
            shown = np.abs(frequency) <= SPAN
            axes.plot(frequency[shown] / 1e6, 10 * np.log10(np.maximum(power[shown], 1e-20)), lw=width,
                      color=colour, label=name)
            title.append(f"{name}: {mean:.1f} +- {error:.1f} dB, {count} records")
        axes.axvspan(BAND[0] / 1e6, BAND[1] / 1e6, color="0.85", zorder=0)
        axes.set_xlim(-SPAN / 1e6, SPAN / 1e6)
        axes.set_ylim(-120, 0)
        axes.set_xlabel("frequency (MHz)")
        axes.set_title("\n".join(title), fontsize=7)
        axes.grid(True, lw=0.3)
    panels[0].set_ylabel("power per bin (dBFS)")
    panels[0].legend(fontsize=7, loc="lower left")
    figure.suptitle(f"-6 dBFS at +500 kHz, {ENSEMBLE_CORNER}, mean spectrum and SNDR (mean +- standard error)",
                    fontsize=8)
    save(plt, figure, doc / "spectrum_ensemble.png",
         f"build/spectrum (make spectrum, make model-ensemble, {ENSEMBLE_CORNER})")


def plot_zin(build, doc):
    ceiling = limit("zin", "max")
    curves, runs = {}, set()
    for corner in CORNERS:
        for full_scale_ua in RANGES:
            path = build / "zin" / f"zin_{corner}_{range_label(full_scale_ua)}.txt"
            header, table = header_and_rows(path, 2)
            if not header or f", {corner}, {full_scale_ua:g} uA range," not in header[0]:
                raise PlotError(f"{path}: its header does not name {corner} and the {full_scale_ua:g} uA range")
            if table[0, 0] != 0 or np.any(np.diff(table[:, 0]) <= 0) or np.any(table[:, 1] <= 0):
                raise PlotError(f"{path}: expected the DC point first, rising tones and positive magnitudes")
            run = run_folder(header, path)
            tones = {f"zin_{tone / 1e3:.0f}k_ohm" if tone else "zin_dc_ohm": value for tone, value in table}
            check_printed(path, run / "post.log", tones)
            runs.add(output_folder(run))
            curves[corner, full_scale_ua] = table

    plt, figure, axes = figure_and_axes()
    for (corner, full_scale_ua), table in curves.items():
        style = "-" if full_scale_ua == RANGES[0] else "--"
        axes.semilogy(table[:, 0] / 1e6, table[:, 1], style, marker="o", ms=3, lw=1, color=COLOURS[corner],
                      label=f"{corner}, {full_scale_ua:g} uA")
    axes.axhline(ceiling, color="0.3", lw=0.8, ls=":")
    axes.text(0.01, ceiling, f" specification {ceiling:g} ohm", transform=axes.get_yaxis_transform(),
              va="top", fontsize=7, color="0.3")
    axes.set_ylim(1, 1000)
    axes.set_xlim(-0.02, 1.02)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential |Z| (ohm)")
    axes.set_title("Input impedance, DC and four -15 dBFS tones, first integrators extracted", fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, ncol=3, loc="center")
    save(plt, figure, doc / "zin.png", ", ".join(sorted(runs)) + " (zin bench)")


def read_loop(path):
    header, table = header_and_rows(path, 3)
    figures = next((re.search(r"pm_deg = (\S+), crossover_hz = (\S+)", line) for line in header
                    if line.startswith("pm_deg")), None)
    if figures is None:
        raise PlotError(f"{path}: no margin and crossover in its header")
    margin, crossover = float(figures[1]), float(figures[2])
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or not frequency[0] < crossover < frequency[-1]:
        raise PlotError(f"{path}: the sweep does not rise through the crossover")

    phase = table[:, 2]
    at_crossover = np.interp(np.log(crossover), np.log(frequency), phase)
    if abs(np.mod(at_crossover - margin + 180 + 180, 360) - 180) > 1.0:
        raise PlotError(f"{path}: the phase at the crossover does not give the margin in its header")
    return frequency, table[:, 1], phase, margin, crossover, header


def wrapped(phase):
    """Phase in [-300, 60) deg, broken where it wraps.

    The loop gain dips sharply near 200 kHz, where its phase turns by almost half a turn
    between two sweep points, so an unwrapped curve would push the crossover off the axes.
    """
    phase = np.mod(np.asarray(phase) + 300, 360) - 300
    jumps = np.nonzero(np.abs(np.diff(phase)) > 180)[0]
    return np.insert(phase, jumps + 1, np.nan), jumps


def plot_loop(build, doc):
    floor = limit("int1_pm", "min")
    worst, runs = {}, set()
    for corner in CORNERS:
        cases = []
        for level in (0, 1):
            for channel in ("i", "q"):
                path = build / "loop" / f"int1_loop_{corner}_{channel}_range{level}.txt"
                *curve, header = read_loop(path)
                run = run_folder(header, path)
                check_printed(path, run / "post.log", {f"pm_{channel}_range{level}_deg": curve[3]})
                runs.add(output_folder(run))
                cases.append((curve, channel, level))
        worst[corner] = min(cases, key=lambda case: case[0][3])

    plt, figure, (magnitude_axes, phase_axes) = figure_and_axes(2, 1, sharex=True)
    for corner, ((frequency, magnitude, phase, margin, crossover), channel, level) in worst.items():
        colour = COLOURS[corner]
        label = f"{corner}, {channel.upper()} range {level}: {margin:.1f} deg at {crossover / 1e6:.1f} MHz"
        magnitude_axes.semilogx(frequency, magnitude, lw=1, color=colour, label=label)
        shown, jumps = wrapped(phase)
        phase_axes.semilogx(np.insert(frequency, jumps + 1, np.nan), shown, lw=1, color=colour)
        at_crossover = np.mod(np.interp(np.log(crossover), np.log(frequency), phase) + 300, 360) - 300
        magnitude_axes.plot(crossover, 0, "o", ms=3, color=colour)
        phase_axes.plot([crossover, crossover], [-180, at_crossover], lw=1.5, color=colour)
    phase_axes.axhline(-180, color="0.3", lw=0.8)
    phase_axes.axhline(-180 + floor, color="0.3", lw=0.8, ls=":")
    phase_axes.text(0.99, -180 + floor, f"specification {floor:g} deg margin ",
                    transform=phase_axes.get_yaxis_transform(), ha="right", va="top", fontsize=7, color="0.3")
    magnitude_axes.axhline(0, color="0.3", lw=0.8)
    magnitude_axes.set_ylabel("|loop gain| (dB)")
    magnitude_axes.set_title("int1 loop gain opened at the ota1 gates, first integrators extracted, "
                             "worst channel and range", fontsize=8)
    magnitude_axes.legend(fontsize=6, loc="lower left")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_ylim(-200, 60)
    phase_axes.set_yticks(range(-180, 61, 60))
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_xlim(frequency[0], frequency[-1])
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="major", lw=0.3)
    save(plt, figure, doc / "int1_loop_gain.png", ", ".join(sorted(runs)) + " (int1_loop bench)")


PLOTS = ("sndr", "spectrum", "zin", "loop")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--check", action="store_true", help="only check that the ensembles are there")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    parser.add_argument("--sndr-run", default="build/signoff/plots_sndr")
    args = parser.parse_args()

    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")

    try:
        if args.check:
            check_ensembles(args.build)
            return
        for name in args.plots or PLOTS:
            if name == "sndr":
                plot_sndr(args.build, args.doc, args.sndr_run)
            elif name == "spectrum":
                plot_spectrum(args.build, args.doc)
            elif name == "zin":
                plot_zin(args.build, args.doc)
            else:
                plot_loop(args.build, args.doc)
    except PlotError as problem:
        print(f"plots: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
