#!/usr/bin/env python3
"""The model's bathtub at 1e-12 beside the lane's sampling-margin scan, per corner, with one plot."""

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
SCAN_HEADER = ["offset_ps", "eye_even_mv", "eye_odd_mv"]
ERROR_RATE = 1e-12
MODEL_KEYS = ["eye_height_mv", "stat_eye_estimate_mv", "stat_noise_rms_mv", "stat_jitter_rms_ps"]
TABLE_HEADER = ["offset_ps", "model_phase_ps", "lane_eye_even_mv", "lane_eye_odd_mv", "lane_eye_mv",
                "model_eye_mv", "model_stat_eye_mv", "model_same_bit"]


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


def run_model(files, codes_path, phase, error_rate, jitter_ps, log_path):
    command = [EYE, "--char", files["characterisation"], "--pulse", files["pulse"], "--codes", codes_path,
               "--phase-ps", f"{phase * 1e12:.3f}", "--stat", "--error-rate", f"{error_rate:g}"]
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
    return figures


def first_bit_half(files, codes_path, phase, bits_path, log_path):
    """The half that decides bit 0 at a phase, which flips wherever the model's phase window wraps."""
    command = [EYE, "--char", files["characterisation"], "--pulse", files["pulse"], "--codes", codes_path,
               "--phase-ps", f"{phase * 1e12:.3f}", "--bits", bits_path, "--first", "0", "--count", "4", "--summer"]
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    with open(log_path, "a") as log:
        log.write(f"$ {' '.join(str(part) for part in command)}\n{result.stdout}{result.stderr}")
    for line in result.stdout.splitlines():
        fields = line.split()
        if result.returncode == 0 and len(fields) > 2 and fields[:2] == ["summer", "0"] \
                and fields[2] in ("even", "odd"):
            return fields[2]
    raise MarginError(f"hesvar_eye gave no half for bit 0 at {phase * 1e12:.3f} ps, see {log_path}")


def same_bit_span(halves, zero):
    """Indices of the run of phases around offset 0 whose decisions carry the same bit labels."""
    low = high = zero
    while low > 0 and halves[low - 1] == halves[zero]:
        low -= 1
    while high < len(halves) - 1 and halves[high + 1] == halves[zero]:
        high += 1
    return low, high


def model_offsets(scan_offsets, step):
    """Whole steps from 0 that lie within the scan, so that offset 0 is always run."""
    low = math.ceil(scan_offsets[0] / step - 1e-6)
    high = math.floor(scan_offsets[-1] / step + 1e-6)
    return np.arange(low, high + 1) * step


def scan_run(run_dir, step, error_rate, jitter_ps, shift_ps):
    lane_dir = run_dir / "lane"
    scan = read_scan(lane_dir / "scan.csv")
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

    offsets = model_offsets(scan["offset"], step) * 1e-12
    phases = np.array([model_phase(lane_phase, shift, offset) for offset in offsets])
    log_path = lane_dir / "margin_scan.log"
    log_path.unlink(missing_ok=True)
    results = [run_model(files, codes_path, phase, error_rate, jitter_ps, log_path) for phase in phases]
    noise = {round(r["stat_noise_rms_mv"], 6) for r in results}
    jitter = {round(r["stat_jitter_rms_ps"], 6) for r in results}
    if len(noise) != 1 or len(jitter) != 1:
        raise MarginError(f"the model's noise or jitter changes with phase, see {log_path}")

    # the model keeps its sampling instant within half a UI of a reference pulse's peak and relabels the bits
    # when the phase crosses that edge, so only the phases that decide the same bits as at offset 0 match the scan
    bits_path = lane_dir / "margin_scan_bits.txt"
    bits_path.write_text("0011\n")
    halves = [first_bit_half(files, codes_path, phase, bits_path, log_path) for phase in phases]
    low, high = same_bit_span(halves, int(np.argmin(np.abs(offsets))))
    same = np.zeros(offsets.size, dtype=bool)
    same[low:high + 1] = True

    lane_eye = worse_half(scan)
    model = {"offset": offsets * 1e12, "phase": phases * 1e12, "same_bit": same,
             "eye": np.array([r["eye_height_mv"] for r in results]),
             "stat": np.array([r["stat_eye_estimate_mv"] for r in results])}
    widths = {"lane_eye_width_ps": (scan["offset"], lane_eye),
              "lane_eye_width_even_ps": (scan["offset"], scan["even"]),
              "lane_eye_width_odd_ps": (scan["offset"], scan["odd"]),
              "model_eye_width_ps": (model["offset"][same], model["eye"][same]),
              "model_stat_width_ps": (model["offset"][same], model["stat"][same])}
    figures, cut = {}, {"lane": False, "model": False}
    for name, (x, y) in widths.items():
        figures[name], at_end = open_width(x, y)
        cut[name.split("_")[0]] |= at_end
    figures["lane_width_at_scan_end"] = int(cut["lane"])
    figures["model_width_at_window_end"] = int(cut["model"])
    figures["model_window_first_ps"] = float(model["offset"][low])
    figures["model_window_last_ps"] = float(model["offset"][high])
    return {
        "run_dir": run_dir, "corner": records["corner"], "scan": scan, "lane_eye": lane_eye, "model": model,
        "trained_offset_ps": (trained_phase - lane_phase) * 1e12, "trained_phase_ps": trained_phase * 1e12,
        "shift_ps": shift * 1e12, "noise_mv": noise.pop(), "jitter_ps": jitter.pop(), "figures": figures,
    }


def write_table(path, result):
    scan, model = result["scan"], result["model"]
    lines = [",".join(TABLE_HEADER)]
    for offset, phase, eye, stat, same in zip(model["offset"], model["phase"], model["eye"], model["stat"],
                                              model["same_bit"]):
        match = np.nonzero(np.abs(scan["offset"] - offset) < 1e-6)[0]
        lane = [f"{scan['even'][match[0]]:.3f}", f"{scan['odd'][match[0]]:.3f}",
                f"{result['lane_eye'][match[0]]:.3f}"] if match.size else ["", "", ""]
        lines.append(",".join([f"{offset:.3f}", f"{phase:.3f}", *lane, f"{eye:.3f}", f"{stat:.3f}",
                               str(int(same))]))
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
        same = model["same_bit"]
        axis.plot(model["offset"], np.where(same, model["eye"], np.nan), color="tab:blue", linewidth=1.0,
                  linestyle="--", label="model, noise-free")
        axis.plot(model["offset"], np.where(same, model["stat"], np.nan), color="tab:red", linewidth=1.2,
                  label=f"model at BER {error_rate:.0e}")
        window = model["offset"][same]
        step = np.diff(model["offset"]).min()
        outside = [(scan["offset"][0], window[0] - step / 2), (window[-1] + step / 2, scan["offset"][-1])]
        for number, (start, stop) in enumerate(span for span in outside if span[1] > span[0]):
            axis.axvspan(start, stop, color="0.9", label="outside the model's window" if number == 0 else None)
        axis.axhline(0, color="black", linewidth=0.6)
        axis.axvline(0, color="black", linewidth=0.4)
        axis.axvline(result["trained_offset_ps"], color="tab:green", linewidth=1.0, linestyle=":",
                     label="trained sampling instant")
        axis.set_title(f"{result['corner']}, noise {result['noise_mv']:.2f} mV, "
                       f"jitter {result['jitter_ps']:.2f} ps assumed", fontsize=8)
        axis.set_xlabel("offset from slicer clock edge (ps)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3, alpha=0.5)
    axes[0][0].set_ylabel("eye height (mV)", fontsize=8)
    axes[0][0].legend(fontsize=6, loc="best")
    names = sorted({str(pathlib.Path(*result["run_dir"].parts[:-1]).relative_to(ROOT))
                    if result["run_dir"].is_relative_to(ROOT) else str(result["run_dir"].parent)
                    for result in results})
    figure.suptitle(f"Sampling margin of {', '.join(names)}: schematic lane and model estimate", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dirs", nargs="+", metavar="RUN_DIR", help="lane bench run folder, one a corner")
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
        results = []
        for run_dir in args.run_dirs:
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
