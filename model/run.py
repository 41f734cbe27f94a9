"""The model bench: block runs at the corner and sample it is given, then the real-number model.

Each run first finds its capacitor code by the search on rcref alone (model/tuning.py) and
prints rc_code and rc_residual_pct; the bench parameter search_temp searches at another
temperature than the corner's, for the drift cases. Each study then runs only the blocks that it
needs at that code, writes params.txt and the curve tables into the run folder, builds
model/pawdsm_model.sv in Verilator there and prints its figures:

    sndr        peak SNDR over an amplitude sweep of a +500 kHz tone, 0 to +1 MHz without DC
    im3         two -9 dBFS tones at +450 and +550 kHz
    irr         a +500 kHz tone against its image at -500 kHz, and the mismatch bench's untrimmed
                estimate on the same block runs
    agreement   the decoded -6 dBFS tone through the CIC, model against a transistor tone run
    ensemble    1024-period records of the -6 dBFS tone with its phase stepped, as make spectrum
                runs them on the transistors, noise off (make model-ensemble)
    replay      one period at a time from a saved transistor record (make replay)
"""

import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import image_rejection_db, im3_dbc, power_spectrum, sndr_db  # noqa: E402
from model import cic  # noqa: E402
from model.image import estimate  # noqa: E402
from model.integrators import curve_tables, deck_text, integrator_parameters, noise_parameters  # noqa: E402
from model.quantizer import LEVELS, comparator_parameters, dac_parameters  # noqa: E402
from model.spice import SimulationError, child_seconds, fill, record_cpu, run_deck, stored  # noqa: E402
from model.tuning import search_code, tune_parameters  # noqa: E402

CLOCK = 64e6
PERIOD = 1 / CLOCK
FIRST_EDGE = 500e-9
TONE = 500e3
BAND = (0, 1e6)

# peak SNDR: each amplitude is the mean of RECORDS records with the tone's phase stepped and
# their own noise seeds, so that the figure moves by less than 0.3 dB between seed sets;
# seed_base (a bench parameter) draws another set
SWEEP_DBFS = (-12, -9, -6, -4, -3, -2, -1)
SWEEP_PERIODS = 131072
RECORDS = 8
# both intermodulation tones and their products fit 65280 periods in whole cycles
IM3_PERIODS = 65280
IM3_DBFS = -9
IRR_PERIODS = 65536
IRR_DBFS = -6
# the transistor ensemble's records: 0.5 us of settling after the first edge, then 1024 periods
ENSEMBLE_PHASES = 64
ENSEMBLE_PERIODS = 1024
ENSEMBLE_SETTLE = 32
CMP_LEVELS = len(LEVELS)

BLOCKS = {
    "sndr": ("integrators", "curves", "comparator", "dac", "noise"),
    "im3": ("integrators", "curves", "comparator", "dac"),
    "irr": ("integrators", "curves", "comparator", "dac"),
    "agreement": ("integrators", "curves", "comparator", "dac"),
    "ensemble": ("integrators", "curves", "comparator", "dac"),
    "replay": ("integrators", "curves", "comparator", "dac"),
}


class ModelError(RuntimeError):
    pass


def straighten_thresholds(values):
    """Put each comparator's thresholds on the straight line fitted through them.

    The loop then sees the measured weight without the bend of the threshold curve, which
    separates the bend's share of the distortion from the rest (bench parameter threshold_line).
    """
    levels = values["cmp_level_low"] + values["cmp_level_step"] * np.arange(CMP_LEVELS)
    for channel in ("i", "q"):
        names = [f"cmp_{channel}_threshold{index}" for index in range(CMP_LEVELS)]
        slope, intercept = np.polyfit(levels, [values[name] for name in names], 1)
        for name, level in zip(names, levels):
            values[name] = float(intercept + slope * level)
        print(f"cmp_{channel}_line_weight = {-slope:.4f}")


def block_parameters(folder, full_scale_ua, blocks):
    """Find the capacitor code on rcref, simulate the blocks at it through the sign-off netlist and
    write params.txt; the code goes among the parameters as rc_code."""
    code, residual = search_code(folder)
    print(f"rc_code = {code}")
    print(f"rc_residual_pct = {residual:.3f}")
    tune = tune_parameters(code, float(os.environ["SIGNOFF_VDD"]))
    values, runs = {"rc_code": code}, {}
    if "integrators" in blocks:
        values.update(integrator_parameters(folder, full_scale_ua, runs=runs, tune=tune))
    if "curves" in blocks:
        curve_tables(folder)
    if "comparator" in blocks:
        values.update(comparator_parameters(folder))
        if float(os.environ.get("SIGNOFF_THRESHOLD_LINE", "0")):
            straighten_thresholds(values)
    if "dac" in blocks:
        values.update(dac_parameters(folder, full_scale_ua))
    if "noise" in blocks:
        # each group's share of the noise goes to the command's log, not among its figures
        values.update(noise_parameters(folder, full_scale_ua, runs=runs, tune=tune,
                                       report=lambda line: print(line, file=sys.stderr)))
    for name, value in values.items():
        if not np.isfinite(value):
            raise ModelError(f"block parameter {name} is {value}")
    (Path(folder) / "params.txt").write_text("".join(f"{name} = {value:.9e}\n" for name, value in sorted(values.items())))
    return values


def build(folder, top):
    """Verilate the model with one of its testbenches; return the binary.

    The C++ stays in one file: split into several (Verilator's default) the model's step ran
    fifteen times slower once int1's zero was added, since its functions were no longer inlined.
    Every study of a build runs the same binary, so it is built once, in build/deck_runs under a
    digest of its sources, its command and Verilator, and its log is copied into the run folder.
    """
    folder = Path(folder)
    sources = [ROOT / "model/pawdsm_model.sv", ROOT / "model" / f"{top}.sv"]
    command = ["verilator", "--binary", "-O3", "-j", "1", "-Wno-fatal", "--output-split", "0", "--top-module", top,
               "--Mdir", f"obj_{top}", "-o", top, *map(str, sources)]
    verilator = Path(shutil.which("verilator") or "verilator")
    digest = hashlib.sha256("\0".join(
        [" ".join(command), str(verilator.resolve()), str(verilator.stat().st_mtime_ns if verilator.exists() else "")]
        + [source.read_text() for source in sources]).encode()).hexdigest()
    log = folder / f"verilator_{top}.log"
    with stored(digest) as (entry, passed):
        if not passed:
            staging = folder / f"verilate_{top}"
            shutil.rmtree(staging, ignore_errors=True)
            staging.mkdir()
            before = child_seconds()
            result = subprocess.run(command, cwd=staging, capture_output=True, text=True)
            record_cpu(folder, f"verilator_{top}", child_seconds() - before)
            log.write_text(result.stdout + result.stderr)
            if result.returncode != 0:
                raise ModelError(f"verilator failed on {top}; see {log.name}")
            fill(entry, [staging / f"obj_{top}", log], folder)
            shutil.rmtree(staging)
        else:
            shutil.copyfile(entry / log.name, log)
            record_cpu(folder, f"verilator_{top}_shared", 0.0)
    binary = entry / f"obj_{top}" / top
    if not os.access(binary, os.X_OK):
        raise ModelError(f"no model binary at {binary}")
    return binary


def simulate(binary, folder, name, periods, tones, seed=1, quiet=False, settle=512, first_edge=FIRST_EDGE + 0.1e-9):
    """Run the model with tones [(frequency, amplitude in A, phase in degrees)]; return I + jQ bits as +-1."""
    folder = Path(folder)
    bits = folder / f"bits_{name}.txt"
    arguments = [str(binary), "+params=params.txt", f"+periods={periods}", f"+settle={settle}",
                 f"+bits={bits.name}", f"+seed={seed}", f"+first_edge={first_edge:.12e}"]
    for index, (frequency, amplitude, phase) in enumerate(tones):
        arguments += [f"+f{index}={frequency:.9e}", f"+a{index}={amplitude:.9e}", f"+p{index}={phase:.6f}"]
    if quiet:
        arguments.append("+quiet")
    before = child_seconds()
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    record_cpu(folder, f"model_{name}", child_seconds() - before)
    (folder / f"model_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "%Fatal" in result.stdout + result.stderr:
        raise ModelError(f"the model failed on {name}; see model_{name}.log")
    table = np.loadtxt(bits, ndmin=2)
    if table.shape != (periods, 2):
        raise ModelError(f"{bits.name} holds {table.shape} bits, expected ({periods}, 2)")
    return (2 * table[:, 0] - 1) + 1j * (2 * table[:, 1] - 1)


def full_scale(values, channel):
    """Full scale of a channel in A: the mean loop current of a bit held at 1 and at 0."""
    return (values[f"dac_{channel}_charge1"] - values[f"dac_{channel}_charge0"]) / (2 * PERIOD)


def sweep_variant(folder, corner):
    """The part of the run folder's name beyond its corner, range and study ("_temp_85" for a
    row at another temperature), so that such a run keeps its own sweep file beside the
    corner's."""
    rest = Path(folder).name
    if rest.startswith(f"{corner}_"):
        rest = rest[len(corner) + 1:]
    rest = re.sub(r"(^|_)fs_ua_[\d.]+", "", rest)
    rest = re.sub(r"(^|_)study_sndr", "", rest).strip("_")
    return f"_{rest}" if rest else ""


def study_sndr(folder, binary, values, full_scale_ua):
    for channel in ("i", "q"):
        print(f"cmp_{channel}_weight = {values[f'cmp_{channel}_weight']:.4f}")
    print(f"noise1_white_pa_rthz = {np.sqrt(values['noise1_white']) * 1e12:.3f}")
    print(f"noise1_corner_khz = {values['noise1_corner'] / 1e3:.1f}")
    print(f"noise2_white_nv_rthz = {np.sqrt(values['noise2_white']) * 1e9:.2f}")
    scale = full_scale_ua * 1e-6
    seed_base = int(float(os.environ.get("SIGNOFF_SEED_BASE", "0")))
    figures = []
    for level in SWEEP_DBFS:
        records = []
        for record in range(RECORDS):
            bits = simulate(binary, folder, f"sndr_{level}_{record}", SWEEP_PERIODS,
                            [(TONE, scale * 10 ** (level / 20), 360.0 * record / RECORDS)], seed=1 + record + seed_base)
            records.append(sndr_db(bits, CLOCK, TONE, BAND))
        figures.append(np.mean(records))
        print(f"sndr_{abs(level)}dbfs_db = {figures[-1]:.2f}")
        print(f"sndr_{abs(level)}dbfs_spread_db = {np.ptp(records):.2f}")
    peak = int(np.argmax(figures))
    print(f"sndr_peak_db = {figures[peak]:.2f}")
    print(f"sndr_peak_dbfs = {SWEEP_DBFS[peak]}")

    # the sweep for the datasheet's plot, outside the run folder
    label = f"{full_scale_ua:g}".replace(".", "p") + "ua"
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    results = ROOT / "build" / "model"
    results.mkdir(parents=True, exist_ok=True)
    (results / f"sndr_{corner}{sweep_variant(folder, corner)}_{label}.txt").write_text(
        f"# peak SNDR sweep of the model, {corner}, {full_scale_ua:g} uA, {RECORDS} records of {SWEEP_PERIODS} periods\n"
        + "".join(f"{level} {figure:.3f}\n" for level, figure in zip(SWEEP_DBFS, figures)))


def study_im3(folder, binary, values, full_scale_ua):
    amplitude = full_scale_ua * 1e-6 * 10 ** (IM3_DBFS / 20)
    bits = simulate(binary, folder, "im3", IM3_PERIODS, [(450e3, amplitude, 0.0), (550e3, amplitude, 0.0)], quiet=True)
    print(f"im3_dbc = {im3_dbc(bits, CLOCK, (450e3, 550e3)):.2f}")


def study_irr(folder, binary, values, full_scale_ua):
    amplitude = full_scale_ua * 1e-6 * 10 ** (IRR_DBFS / 20)
    bits = simulate(binary, folder, "irr", IRR_PERIODS, [(TONE, amplitude, 0.0)], quiet=True)
    print(f"irr_db = {image_rejection_db(bits, CLOCK, TONE):.2f}")
    for channel in ("i", "q"):
        print(f"full_scale_{channel}_ua = {full_scale(values, channel) * 1e6:.4f}")
    # the mismatch bench's untrimmed estimate on this sample's comparator and DAC runs, for
    # the image_rejection_estimate row: one run of each block a sample instead of two
    estimate(folder, full_scale_ua, os.environ["SIGNOFF_CORNER"], values, values,
             tune_parameters(int(values["rc_code"]), float(os.environ["SIGNOFF_VDD"])))


def transistor_tone(folder, full_scale_ua):
    """The tone bench's run and decode at this corner and range; returns its decoded figures."""
    try:
        return cic.tone_run(folder, full_scale_ua)[2]
    except SimulationError as error:
        raise ModelError(str(error))


def study_agreement(folder, binary, values, full_scale_ua):
    # the tone bench's source: I = A cos(w t), Q = A sin(w t), t from the deck's time zero
    amplitude = 0.501187 * full_scale_ua * 1e-6
    periods = cic.FIRST_CYCLE + cic.CYCLES
    bits = simulate(binary, folder, "agreement", periods, [(TONE, amplitude, 0.0)], quiet=True, settle=0)
    window = bits[cic.FIRST_CYCLE:]
    scale_i, scale_q = (full_scale(values, channel) * 1e6 for channel in ("i", "q"))
    model = cic.decode((window.real > 0).astype(int), (window.imag > 0).astype(int), scale_i, scale_q,
                       full_scale_ua, folder)
    transistors = transistor_tone(folder, full_scale_ua)
    agreement = 20 * np.log10(model["decoded_ua"] / transistors["decoded_ua"])
    print(f"model_decoded_ua = {model['decoded_ua']:.4f}")
    print(f"model_sign = {model['sign']}")
    print(f"transistor_decoded_ua = {transistors['decoded_ua']:.4f}")
    print(f"transistor_sign = {transistors['sign']}")
    print(f"agreement_signed_db = {agreement:.4f}")
    print(f"agreement_db = {abs(agreement):.4f}")


def study_ensemble(folder, binary, values, full_scale_ua):
    amplitude = 0.501187 * full_scale_ua * 1e-6
    figures, power = [], []
    for index in range(ENSEMBLE_PHASES):
        phase = 360.0 * index / ENSEMBLE_PHASES
        bits = simulate(binary, folder, f"ensemble_{index}", ENSEMBLE_PERIODS, [(TONE, amplitude, phase)],
                        quiet=True, settle=ENSEMBLE_SETTLE)
        figures.append(sndr_db(bits, CLOCK, TONE, BAND))
        frequency, spectrum = power_spectrum(bits, CLOCK)
        power.append(spectrum)
    figures = np.array(figures)
    print(f"ensemble_records = {figures.size}")
    print(f"ensemble_sndr_mean_db = {figures.mean():.2f}")
    print(f"ensemble_sndr_standard_error_db = {figures.std(ddof=1) / np.sqrt(figures.size):.2f}")
    print(f"ensemble_sndr_deviation_db = {figures.std(ddof=1):.2f}")
    print(f"ensemble_sndr_lowest_db = {figures.min():.2f}")
    label = f"{full_scale_ua:g}".replace(".", "p") + "ua"
    results = ROOT / "build" / "spectrum"
    results.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    np.savez_compressed(results / f"model_ensemble_{corner}_{label}.npz", frequency=frequency,
                        power=np.mean(power, axis=0), sndr_db=figures)


STUDIES = {
    "sndr": study_sndr,
    "im3": study_im3,
    "irr": study_irr,
    "agreement": study_agreement,
    "ensemble": study_ensemble,
}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    study = os.environ.get("SIGNOFF_STUDY", "")
    full_scale_ua = float(os.environ["SIGNOFF_FS_UA"])
    if study not in BLOCKS:
        print(f"model: no study '{study}'; the studies are {', '.join(BLOCKS)}", file=sys.stderr)
        sys.exit(1)
    try:
        values = block_parameters(folder, full_scale_ua, BLOCKS[study])
        if study == "replay":
            from model.replay import study_replay
            study_replay(folder, build(folder, "replay_tb"), values, full_scale_ua)
        else:
            STUDIES[study](folder, build(folder, "model_tb"), values, full_scale_ua)
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
