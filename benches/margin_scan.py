#!/usr/bin/env python3
"""The model's bathtub at 1e-12 beside the lane's sampling-margin scan, per corner, with one plot.

With no run folder given, it reads the lane runs of a finished sign-off run (tt, ss and ff).
"""

import argparse
import csv
import json
import math
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import hesvar_bench  # noqa: E402
import lane_measure  # noqa: E402

EYE = ROOT / "build/model/hesvar_eye"
SIGNOFF_RUN = ROOT / "build/signoff/hesvar"
SIGNOFF_CORNERS = ["tt", "ss", "ff"]
SCAN_HEADER = ["offset_ps", "eye_even_mv", "eye_odd_mv"]
ERROR_RATE = 1e-12
MODEL_KEYS = ["eye_height_mv", "stat_eye_estimate_mv", "stat_noise_rms_mv", "stat_jitter_rms_ps"]
LANE_CENTRES = ["eye_centre_even_ps", "eye_centre_odd_ps", "eye_centre_even_instant_ps", "eye_centre_odd_instant_ps"]
TABLE_HEADER = ["offset_ps", "model_phase_ps", "lane_eye_even_mv", "lane_eye_odd_mv", "lane_eye_mv",
                "model_eye_mv", "model_stat_eye_mv"]


class MarginError(Exception):
    pass


def read_scan(path):
    """Offsets (ps) and the eye height of each half (mV) from a lane's scan.csv."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MarginError(f"cannot read {path}: {error.strerror}") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or [field.strip() for field in rows[0]] != SCAN_HEADER:
        raise MarginError(f"{path}: the first line must be {','.join(SCAN_HEADER)}")

    values = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(SCAN_HEADER):
            raise MarginError(f"{path}: line {number} has {len(row)} fields, not {len(SCAN_HEADER)}")
        try:
            numbers = [float(field) for field in row]
        except ValueError:
            raise MarginError(f"{path}: line {number} is garbled") from None
        if not all(math.isfinite(value) for value in numbers):
            raise MarginError(f"{path}: line {number} holds a non-finite value")
        values.append(numbers)
    if len(values) < 3:
        raise MarginError(f"{path}: {len(values)} offsets, three or more are needed")

    table = np.array(values)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MarginError(f"{path}: the offsets do not rise line by line")
    return {"offset": table[:, 0], "even": table[:, 1], "odd": table[:, 2]}


def open_width(offsets, heights):
    """Width of the span around offset 0 where the height stays above 0, and whether a scan end cuts it.

    Each side ends where the height falls to 0, interpolated between steps. A side still open at the end of
    the offsets stops there, so the width is then a lower bound. The lane bench measures its eye width alike.
    """
    offsets = np.asarray(offsets, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if offsets.ndim != 1 or offsets.shape != heights.shape or offsets.size < 2:
        raise MarginError(f"a width from {offsets.size} offsets and {heights.size} heights")
    if np.any(np.diff(offsets) <= 0):
        raise MarginError("the offsets do not rise")
    zero = np.flatnonzero(np.abs(offsets) < 1e-3 * np.diff(offsets).min())
    if zero.size != 1:
        raise MarginError("the offsets hold no 0")
    if heights[zero[0]] <= 0:
        return 0.0, False

    ends, cut = [], False
    for direction in (-1, 1):
        index = int(zero[0])
        while 0 <= index + direction < heights.size and heights[index + direction] > 0:
            index += direction
        following = index + direction
        if 0 <= following < heights.size:
            fraction = heights[index] / (heights[index] - heights[following])
            ends.append(offsets[index] + fraction * (offsets[following] - offsets[index]))
        else:
            ends.append(offsets[index])
            cut = True
    return float(ends[1] - ends[0]), cut


def worse_half(scan):
    return np.minimum(scan["even"], scan["odd"])


def sampling_shift(lane_delay, model_delay):
    """Time by which the lane's clock edges follow the model's sampling instants, averaged over the halves."""
    return float(np.mean([lane_delay[half] - model_delay[half] for half in ("even", "odd")]))


def model_phase(trained_phase, shift, offset):
    return trained_phase + shift + offset


def read_facts(lane_dir):
    try:
        facts = json.loads((lane_dir / "facts.json").read_text())
        return {"ui": float(facts["ui"]), "vdd": float(facts["vdd"]), "t_prbs_start": float(facts["t_prbs_start"]),
                "t_words_valid": float(facts["t_words_valid"]),
                "phase_offset": float(facts.get("phase_offset_ps", 0)) * 1e-12,
                "columns": [facts["columns"]["ck_even"], facts["columns"]["ck_odd"]]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MarginError(f"no clock facts in {lane_dir / 'facts.json'} ({error})") from None


def lane_clock_delays(lane_dir, facts, lane_phase):
    """Delay of each half's slicer clock edge after the start of its bit, read from the lane record."""
    ui, vdd, columns = facts["ui"], facts["vdd"], facts["columns"]
    first = facts["t_prbs_start"] + lane_phase
    try:
        waves = lane_measure.read_wrdata(lane_dir / "lane.dat", columns)
        time, after = waves["time"], facts["t_words_valid"]
        return {"even": hesvar_bench.clock_edge_delay(time, waves[columns[0]], vdd, first, 2 * ui, after),
                "odd": hesvar_bench.clock_edge_delay(time, waves[columns[1]], vdd, first + ui, 2 * ui, after)}
    except (lane_measure.MeasureError, hesvar_bench.BenchError) as error:
        raise MarginError(f"no slicer clock edges in the lane record ({error})") from None


def run_model(files, codes_path, phase, span_ps, step_ps, error_rate, jitter_ps, log_path):
    """The model's scan about a phase, on the bits that that phase decides: offsets (ps) and eyes (mV)."""
    command = [EYE, "--char", files["characterisation"], "--pulse", files["pulse"], "--codes", codes_path,
               "--phase-ps", f"{phase * 1e12:.3f}", "--scan-ps", f"{span_ps:g}", "--scan-step-ps", f"{step_ps:g}",
               "--stat", "--error-rate", f"{error_rate:g}"]
    if jitter_ps is not None:
        command += ["--jitter-ps", f"{jitter_ps:g}"]
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    with open(log_path, "a") as log:
        log.write(f"$ {' '.join(str(part) for part in command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise MarginError(f"hesvar_eye failed (exit {result.returncode}) at {phase * 1e12:.3f} ps, see {log_path}")
    figures = hesvar_bench.parse_figures(result.stdout)
    missing = [key for key in MODEL_KEYS if key not in figures or not math.isfinite(figures[key])]
    if missing:
        raise MarginError(f"hesvar_eye printed no {', '.join(missing)}, see {log_path}")

    rows = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] != ["scan"]:
            continue
        try:
            row = [float(field) for field in fields[1:]]
        except ValueError:
            raise MarginError(f"hesvar_eye printed a garbled scan line '{line}', see {log_path}") from None
        if len(row) != 5 or not all(math.isfinite(value) for value in row):
            raise MarginError(f"hesvar_eye printed a garbled scan line '{line}', see {log_path}")
        rows.append(row)
    expected = 2 * math.floor(span_ps / step_ps + 1e-9) + 1
    if len(rows) != expected:
        raise MarginError(f"hesvar_eye printed {len(rows)} scan lines, not {expected}, see {log_path}")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MarginError(f"hesvar_eye's scan offsets do not rise, see {log_path}")
    return figures, {"offset": table[:, 0], "eye": table[:, 1], "even": table[:, 2], "odd": table[:, 3],
                     "stat": table[:, 4]}


def half_height_centre(offsets, heights):
    """Middle of the offsets, one each side of the best, where the height falls to half its best."""
    offsets = np.asarray(offsets, dtype=float)
    heights = np.asarray(heights, dtype=float)
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        raise MarginError(f"the model's eye never opens (best {heights[best]:.4g} mV), so it has no centre")
    early = lane_measure.half_height_offset(offsets, heights, best, -1)
    late = lane_measure.half_height_offset(offsets, heights, best, 1)
    if early is None or late is None:
        raise MarginError("the model's eye stays above half its best to the end of its scan, so it has no centre")
    return (early + late) / 2


def lane_figures(run_dir):
    """The lane's eye centres from the bench's log of its lane run."""
    path = run_dir / "lane.log"
    try:
        figures = hesvar_bench.parse_figures(path.read_text())
    except OSError as error:
        raise MarginError(f"cannot read {path}: {error.strerror}") from None
    missing = [key for key in LANE_CENTRES if key not in figures or not math.isfinite(figures[key])]
    if missing:
        raise MarginError(f"{path} holds no {', '.join(missing)}")
    return {key: figures[key] for key in LANE_CENTRES}


def signoff_runs(folder):
    """The lane bench's run folders of a sign-off run, one a corner."""
    runs = [folder / "spec/lane" / corner for corner in SIGNOFF_CORNERS]
    missing = [str(run) for run in runs if not (run / "lane/scan.csv").is_file()]
    if missing:
        raise MarginError(f"no finished lane run in {', '.join(missing)}")
    return runs


def model_offsets(scan_offsets, step):
    """Whole steps from 0 that lie within the scan, so that offset 0 is always run."""
    low = math.ceil(scan_offsets[0] / step - 1e-6)
    high = math.floor(scan_offsets[-1] / step + 1e-6)
    return np.arange(low, high + 1) * step


def scan_run(run_dir, step, error_rate, jitter_ps, shift_ps):
    lane_dir = run_dir / "lane"
    scan = read_scan(lane_dir / "scan.csv")
    lane_centres = lane_figures(run_dir)
    files = {"characterisation": run_dir / "characterise/characterisation", "pulse": run_dir / "characterise/pulse"}
    try:
        records = characterise.read_characterisation(files["characterisation"])
        characterise.read_pulse(files["pulse"])
    except characterise.CharacteriseError as error:
        raise MarginError(str(error)) from None
    codes_path = run_dir / "codes.json"
    try:
        trained_phase = float(json.loads(codes_path.read_text())["clock_delay_ps"]) * 1e-12
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MarginError(f"no clock_delay_ps in {codes_path} ({error})") from None

    # the scan counts from each slicer's clock edge in the lane, and the model samples at its phase plus the
    # characterised clock delay, so the model's phase is moved by the lane's edge delay less the characterised
    # one, as the lane bench does when it compares the two
    model_delay = {half: float(records[f"clock_delay {half}"][0]) for half in ("even", "odd")}
    if shift_ps is None:
        facts = read_facts(lane_dir)
        lane_phase = trained_phase + facts["phase_offset"]
        shift = sampling_shift(lane_clock_delays(lane_dir, facts, lane_phase), model_delay)
    else:
        lane_phase, shift = trained_phase, shift_ps * 1e-12

    # one scan a UI each way about the phase at which the lane reads its eye, on that phase's bits, so that
    # the model's curves follow the bit that the lane decides past the clock edge
    ui = float(records["ui"][0])
    centre_phase = model_phase(lane_phase, shift, 0.0)
    log_path = lane_dir / "margin_scan.log"
    log_path.unlink(missing_ok=True)
    printed, model_scan = run_model(files, codes_path, centre_phase, math.floor(ui * 1e12 / step) * step, step,
                                    error_rate, jitter_ps, log_path)
    inside = np.isin(np.round(model_scan["offset"] / step).astype(int),
                     np.round(model_offsets(scan["offset"], step) / step).astype(int))
    offsets = model_scan["offset"][inside]

    lane_eye = worse_half(scan)
    model = {"offset": offsets, "phase": centre_phase * 1e12 + offsets,
             "eye": model_scan["eye"][inside], "stat": model_scan["stat"][inside]}
    widths = {"lane_eye_width_ps": (scan["offset"], lane_eye),
              "lane_eye_width_even_ps": (scan["offset"], scan["even"]),
              "lane_eye_width_odd_ps": (scan["offset"], scan["odd"]),
              "model_eye_width_ps": (model["offset"], model["eye"]),
              "model_stat_width_ps": (model["offset"], model["stat"])}
    figures, cut = {}, {"lane": False, "model": False}
    for name, (x, y) in widths.items():
        figures[name], at_end = open_width(x, y)
        cut[name.split("_")[0]] |= at_end
    figures["lane_width_at_scan_end"] = int(cut["lane"])
    figures["model_width_at_scan_end"] = int(cut["model"])

    # eye centres against the clock edge and against the characterised sampling instant, which lies at an
    # offset of -shift on the lane's axis for both the lane and the model
    centres = {}
    for half in ("even", "odd"):
        model_centre = half_height_centre(model_scan["offset"], model_scan[half])
        centres[half] = {"lane": lane_centres[f"eye_centre_{half}_ps"], "model": model_centre,
                         "lane_instant": lane_centres[f"eye_centre_{half}_instant_ps"],
                         "model_instant": model_centre + shift * 1e12}
        figures[f"lane_eye_centre_{half}_ps"] = centres[half]["lane"]
        figures[f"model_eye_centre_{half}_ps"] = model_centre
        figures[f"lane_eye_centre_{half}_instant_ps"] = centres[half]["lane_instant"]
        figures[f"model_eye_centre_{half}_instant_ps"] = centres[half]["model_instant"]
        figures[f"lane_centre_after_model_{half}_ps"] = centres[half]["lane_instant"] - centres[half]["model_instant"]
    return {
        "run_dir": run_dir, "corner": records["corner"], "scan": scan, "lane_eye": lane_eye, "model": model,
        "trained_offset_ps": (trained_phase - lane_phase) * 1e12, "trained_phase_ps": trained_phase * 1e12,
        "shift_ps": shift * 1e12, "noise_mv": printed["stat_noise_rms_mv"], "jitter_ps": printed["stat_jitter_rms_ps"],
        "figures": figures, "centres": centres,
    }


def write_table(path, result):
    scan, model = result["scan"], result["model"]
    lines = [",".join(TABLE_HEADER)]
    for offset, phase, eye, stat in zip(model["offset"], model["phase"], model["eye"], model["stat"]):
        match = np.nonzero(np.abs(scan["offset"] - offset) < 1e-6)[0]
        lane = [f"{scan['even'][match[0]]:.3f}", f"{scan['odd'][match[0]]:.3f}",
                f"{result['lane_eye'][match[0]]:.3f}"] if match.size else ["", "", ""]
        lines.append(",".join([f"{offset:.3f}", f"{phase:.3f}", *lane, f"{eye:.3f}", f"{stat:.3f}"]))
    path.write_text("\n".join(lines) + "\n")


def draw(path, results, error_rate):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(results), figsize=(8, 3.6), dpi=100, sharey=True, squeeze=False)
    for axis, result in zip(axes[0], results):
        scan, model = result["scan"], result["model"]
        axis.plot(scan["offset"], scan["even"], color="0.6", linewidth=0.5, label="lane, each half")
        axis.plot(scan["offset"], scan["odd"], color="0.6", linewidth=0.5)
        axis.plot(scan["offset"], result["lane_eye"], color="black", linewidth=1.4, label="lane, worse half")
        axis.plot(model["offset"], model["eye"], color="tab:blue", linewidth=1.0, linestyle="--",
                  label="model, noise-free")
        axis.plot(model["offset"], model["stat"], color="tab:red", linewidth=1.2,
                  label=f"model at BER {error_rate:.0e}")
        axis.axhline(0, color="black", linewidth=0.6)
        axis.axvline(0, color="black", linewidth=0.4)
        axis.axvline(result["trained_offset_ps"] - result["shift_ps"], color="tab:green", linewidth=1.0,
                     linestyle=":", label="characterised sampling instant")
        axis.set_title(f"{result['corner']}, noise {result['noise_mv']:.2f} mV, "
                       f"jitter {result['jitter_ps']:.2f} ps assumed", fontsize=8)
        axis.set_xlabel("offset from slicer clock edge (ps)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3, alpha=0.5)
    axes[0][0].set_ylabel("eye height (mV)", fontsize=8)
    axes[0][0].legend(fontsize=6, loc="best")
    figure.suptitle("Sampling margin: schematic lane and model estimate", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dirs", nargs="*", metavar="RUN_DIR",
                        help="lane bench run folder, one a corner (default: the lane runs of --signoff-run)")
    parser.add_argument("--signoff-run", default=str(SIGNOFF_RUN),
                        help="a finished sign-off run, whose lane runs at tt, ss and ff are drawn")
    parser.add_argument("--png", default=str(ROOT / "build/margin_scan.png"))
    parser.add_argument("--step-ps", type=float, default=1.0, help="model phase step, 2 ps or finer")
    parser.add_argument("--error-rate", type=float, default=ERROR_RATE)
    parser.add_argument("--jitter-ps", type=float, default=None, help="rms jitter for the model (its own default)")
    parser.add_argument("--shift-ps", type=float, default=None,
                        help="model sampling shift, for a run folder without the lane's record "
                             "whose clock ran at the trained phase")
    args = parser.parse_args(argv)
    if not 0 < args.step_ps <= 2:
        parser.error("--step-ps must lie above 0 and at most 2")

    try:
        if not EYE.is_file():
            raise MarginError(f"{EYE.relative_to(ROOT)} is missing; build the model with 'make -C model' first")
        run_dirs = args.run_dirs or signoff_runs(pathlib.Path(args.signoff_run).resolve())
        results = []
        for run_dir in run_dirs:
            result = scan_run(pathlib.Path(run_dir).resolve(), args.step_ps, args.error_rate, args.jitter_ps,
                              args.shift_ps)
            write_table(result["run_dir"] / "lane/margin_scan.csv", result)
            results.append(result)

            print(f"# {result['corner']}: {result['run_dir']}")
            print(f"trained_clock_delay_ps = {result['trained_phase_ps']:.2f}")
            print(f"model_sampling_shift_ps = {result['shift_ps']:.2f}")
            for name, value in result["figures"].items():
                print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")
            print(f"model_noise_rms_mv = {result['noise_mv']:.3f}")
            print(f"model_jitter_rms_ps = {result['jitter_ps']:.2f}")
            print("# the jitter is an assumption of the model; the lane's clock sources have none")
        draw(args.png, results, args.error_rate)
    except MarginError as error:
        print(f"margin_scan: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
