#!/usr/bin/env python3
"""The model and lane benches: characterise the blocks, train the logic on the model, run the lane."""

import argparse
import json
import math
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import lane_measure  # noqa: E402

TRAIN = ROOT / "build/model/hesvar_train"
EYE = ROOT / "build/model/hesvar_eye"
TRAIN_WORDS = 250000
GAIN_CODES = 64
CODE_KEYS = ["boost", "gain", "h1", "h2", "ref_data_even", "ref_data_odd", "ref_error_even", "ref_error_odd"]
LANE_KEYS = ["bit_errors", "bits_compared", "eye_height_mv", "energy_pj_per_bit", "err_mismatches",
             "err_bits_compared", "ref_drift_lsb", "des_setup_window_ps", "des_hold_window_ps",
             "des_stream_setup_window_ps", "des_stream_hold_window_ps"]
WORD_BITS = 32


class BenchError(Exception):
    pass


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        name = name.strip()
        if not name or " " in name:
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def cpu_seconds():
    """CPU of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_tool(command, log_path, needed):
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{pathlib.Path(str(command[0])).name} failed (exit {result.returncode}), see {log_path}")
    figures = parse_figures(result.stdout)
    missing = [name for name in needed if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{pathlib.Path(str(command[0])).name} printed no {', '.join(missing)}, see {log_path}")
    return figures


def tool(path):
    if not path.is_file():
        raise BenchError(f"{path.relative_to(ROOT)} is missing; build the model with 'make -C model' first")
    return path


def first_compared_bit(offset, bits_compared):
    """Sent index of the first compared bit: received bit j is sent bit offset + j, in whole words."""
    if bits_compared <= 0 or bits_compared % WORD_BITS:
        raise BenchError(f"the lane compared {bits_compared} bits, not whole words")
    skipped = 0 if offset >= 0 else -(offset // WORD_BITS) * WORD_BITS
    return offset + skipped


def clock_edge_delay(time, clock, vdd, first_edge, period, after):
    """Median delay from the bench clock edges to the clock's rising crossings at vdd / 2, after a time."""
    edges = lane_measure.crossings(time, clock, vdd / 2, "rising")
    edges = edges[edges > after]
    if edges.size < 4:
        raise BenchError(f"fewer than four clock edges after {after:.4g} s")
    return float(np.median((edges - first_edge) % period))


def compression_margin_db(compression, level):
    if not level > 0:
        raise BenchError(f"the trained data level is {level * 1e3:.4g} mV")
    return 20 * math.log10(compression / level)


def model_error_pct(model_mv, lane_mv):
    if not lane_mv > 0:
        raise BenchError(f"the lane's eye is {lane_mv:.4g} mV, so the model cannot be compared with it")
    return abs(model_mv - lane_mv) / lane_mv * 100


def train(run_dir, files):
    figures = run_tool([tool(TRAIN), "--char", files["characterisation"], "--pulse", files["pulse"],
                        "--words", TRAIN_WORDS, "--codes-out", run_dir / "codes.json"],
                       run_dir / "train.log", ["lms_words", "eye_height_mv", "trained_level_mv", "clock_delay_ps"]
                       + CODE_KEYS)
    try:
        codes = json.loads((run_dir / "codes.json").read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"no trained codes in {run_dir / 'codes.json'} ({error})") from None
    for key in CODE_KEYS:
        if codes.get(key) != int(figures[key]):
            raise BenchError(f"codes.json and the training log disagree on {key}")

    print(f"lms_words = {int(figures['lms_words'])}")
    print(f"model_eye_height_mv = {figures['eye_height_mv']:.2f}")
    for key in CODE_KEYS:
        print(f"{key} = {int(figures[key])}")
    print(f"clock_delay_ps = {figures['clock_delay_ps']:.1f}")
    for key in ("stat_eye_estimate_mv", "locked", "failed", "final_state"):
        if key in figures:
            print(f"{key} = {figures[key]:g}")

    gain = int(figures["gain"])
    level = figures["trained_level_mv"] * 1e-3
    at_gain = characterise.compression_at_gain(files["characterisation"], gain)
    print(f"trained_level_mv = {level * 1e3:.2f}")
    print(f"gain_end_margin_codes = {min(gain, GAIN_CODES - 1 - gain)}")
    if at_gain is None:
        print("compression_at_gain_reached = 0")
    else:
        print(f"compression_at_gain_mv = {at_gain * 1e3:.2f}")
        print(f"compression_margin_db = {compression_margin_db(at_gain, level):.2f}")


def lane(run_dir, corner, files, codes_path, eye_png=None, phase_offset_ps=0.0):
    lane_dir = run_dir / "lane"
    lane_dir.mkdir(parents=True, exist_ok=True)
    plot = ["--eye-png", pathlib.Path(eye_png).resolve()] if eye_png else []
    shift = ["--phase-offset-ps", f"{phase_offset_ps:g}"] if phase_offset_ps else []
    figures = run_tool([sys.executable, ROOT / "benches/lane.py", "--corner", corner, "--codes", codes_path,
                        "--char", files["characterisation"], "--run-dir", lane_dir, *plot, *shift],
                       run_dir / "lane.log", LANE_KEYS + ["alignment_offset_bits"])
    for line in (run_dir / "lane.log").read_text().splitlines():
        name = line.partition("=")[0].strip()
        if name in figures and name not in CODE_KEYS + ["clock_delay_ps", "cpu_seconds"]:
            print(line.strip())
    compare_model(run_dir, lane_dir, files, codes_path, figures, phase_offset_ps)


def compare_model(run_dir, lane_dir, files, codes_path, figures, phase_offset_ps=0.0):
    """The model's noise-free eye on the lane's compared bits, sampled where the lane reads its eye."""
    try:
        facts = json.loads((lane_dir / "facts.json").read_text())
        sent = facts["sent"]
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"no sent bits in {lane_dir / 'facts.json'} ({error})") from None
    if not sent or set(sent) - {"0", "1"}:
        raise BenchError(f"garbled sent bits in {lane_dir / 'facts.json'}")
    (run_dir / "lane_bits.txt").write_text(sent + "\n")
    count = int(figures["bits_compared"])
    first_bit = first_compared_bit(int(figures["alignment_offset_bits"]), count)
    if first_bit + count > len(sent):
        raise BenchError(f"compared bits {first_bit} to {first_bit + count - 1} run past the {len(sent)} sent")
    codes = json.loads(pathlib.Path(codes_path).read_text())
    phase = (codes["clock_delay_ps"] + phase_offset_ps) * 1e-12

    # the lane reads its eye at each slicer clock's crossing, so the model is sampled there too
    ui, vdd = float(facts["ui"]), float(facts["vdd"])
    columns = facts["columns"]
    try:
        waves = lane_measure.read_wrdata(lane_dir / "lane.dat", [columns["ck_even"], columns["ck_odd"]])
    except (lane_measure.MeasureError, KeyError) as error:
        raise BenchError(f"no slicer clocks in the lane's record ({error})") from None
    first = float(facts["t_prbs_start"]) + phase
    after = float(facts["t_words_valid"])
    lane_delay = {"even": clock_edge_delay(waves["time"], waves[columns["ck_even"]], vdd, first, 2 * ui, after),
                  "odd": clock_edge_delay(waves["time"], waves[columns["ck_odd"]], vdd, first + ui, 2 * ui, after)}
    records = characterise.read_characterisation(files["characterisation"])
    shift = np.mean([lane_delay[half] - records[f"clock_delay {half}"][0] for half in ("even", "odd")])
    for half in ("even", "odd"):
        print(f"lane_clock_edge_{half}_ps = {lane_delay[half] * 1e12:.2f}")
    print(f"model_sampling_shift_ps = {shift * 1e12:.2f}")

    # both readings decide the bits of the lane's own phase, whichever side of the model's window the shift lands
    eyes = {}
    for label, at in (("edge", phase + shift), ("instant", phase)):
        eyes[label] = run_tool([tool(EYE), "--char", files["characterisation"], "--pulse", files["pulse"],
                                "--codes", codes_path, "--bits", run_dir / "lane_bits.txt", "--first", first_bit,
                                "--count", count, "--phase-ps", f"{at * 1e12:.3f}", "--hold-phase-ps",
                                f"{phase * 1e12:.3f}"],
                               run_dir / f"model_eye_{label}.log", ["eye_height_mv"])["eye_height_mv"]
    print(f"model_eye_at_sampling_instant_mv = {eyes['instant']:.2f}")
    print(f"model_eye_on_lane_bits_mv = {eyes['edge']:.2f}")
    print(f"model_error_pct = {model_error_pct(eyes['edge'], figures['eye_height_mv']):.2f}")
    if "eye_height_instant_mv" not in figures:
        raise BenchError("the lane printed no eye_height_instant_mv")
    print(f"model_error_at_instant_pct = {model_error_pct(eyes['instant'], figures['eye_height_instant_mv']):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "lane"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(characterise.CORNERS))
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--touchstone", default=str(ROOT / "channel/hesvar_channel.s4p"))
    parser.add_argument("--eye-png", default=None, help="lane only: draw the eye at the slicer input")
    parser.add_argument("--phase-offset-ps", type=float, default=0.0,
                        help="lane only: added to the trained clock phase of the lane")
    args = parser.parse_args(argv)
    run_dir = pathlib.Path(args.run_dir or ROOT / "build" / args.bench / args.corner).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    stages = {}
    try:
        started = cpu_seconds()
        files = characterise.characterise(run_dir / "characterise", args.corner, pathlib.Path(args.touchstone))
        stages["characterise"] = cpu_seconds() - started

        started = cpu_seconds()
        train(run_dir, files)
        stages["training"] = cpu_seconds() - started

        if args.bench == "lane":
            started = cpu_seconds()
            lane(run_dir, args.corner, files, run_dir / "codes.json", args.eye_png, args.phase_offset_ps)
            stages["lane"] = cpu_seconds() - started
    except (characterise.CharacteriseError, BenchError) as error:
        print(f"hesvar_bench {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, seconds in stages.items():
        print(f"{name}_cpu_seconds = {seconds:.1f}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
