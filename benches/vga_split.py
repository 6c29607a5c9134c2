#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import run_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "vga_split.sp"
CELL = ROOT / "circuits" / "vga.sp"
ROW_KEYS = ("rg_ohm", "rggm", "re_ohm", "delta", "split", "tail_vds_mv", "pair_vds_mv", "re_drop_mv", "quad_vds_mv",
            "load_drop_mv", "gain_db", "bw_ghz")


def fail(message):
    sys.exit(f"vga_split: {message}")


def devices(path, name, renames=None):
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return sorted(lines)
        elif inside and words and (words[0][0] in "Nn" or words[0].lower().startswith(("rg", "rl"))):
            lines.append(" ".join((renames or {}).get(word, word) for word in words))
    fail(f"no subcircuit {name} in {path}")


def check_study_copy():
    # the re variant is a copy of the cell, so its devices are compared with the cell's before every run
    renames = {"sa1": "a", "sa2": "a", "sb1": "b", "sb2": "b"}
    if devices(CELL, "vga") != devices(DECK, "vga_re", renames):
        fail(f"vga_re in {DECK.name} no longer matches the vga in {CELL.name} apart from re")


def run_corner(corner_name, run_dir, vdd):
    try:
        corner = run_deck.corner_table(corner_name)
        if vdd is not None:
            corner = {**corner, "vdd": vdd}
        deck = run_deck.build(DECK, corner, None, corner["temp"])
        spiceinit = run_deck.spiceinit()
    except run_deck.DeckError as error:
        fail(str(error))
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit)
    (run_dir / "run.sp").write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(run_dir), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    (run_dir / "run.log").write_text(done.stdout)
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}, see {run_dir / 'run.log'}")
    if problems := run_deck.failures(done.stdout):
        fail(f"{problems[0]}, see {run_dir / 'run.log'}")
    return parse_rows(done.stdout, run_dir / "run.log")


def parse_rows(text, source):
    # a failed measure leaves its old value, so a row without a -3 dB point fails
    rows = []
    for line in text.splitlines():
        if not line.startswith("split_row"):
            continue
        fields = line.split()[1:]
        values = dict(zip(fields[0::2], fields[1::2]))
        if tuple(values) != ROW_KEYS:
            fail(f"{source}: garbled row: {line.strip()}")
        try:
            row = {key: float(value) for key, value in values.items()}
        except ValueError:
            fail(f"{source}: garbled row: {line.strip()}")
        if not row["bw_ghz"] > 0:
            fail(f"{source}: no -3 dB point in row: {line.strip()}")
        rows.append(row)
    if not rows:
        fail(f"{source}: no split rows")
    return rows


def cases(rows):
    grouped = {}
    for row in rows:
        grouped.setdefault((row["rg_ohm"], row["re_ohm"]), []).append(row)
    return grouped


def print_table(corner, rows):
    print(f"corner {corner}")
    print("rg_ohm  rg*gm  re_ohm  delta_v  split   gain_db  bw_ghz  tail_mv  pair_mv  re_mv  quad_mv  load_mv")
    for row in sorted(rows, key=lambda row: (row["rggm"], -row["re_ohm"], row["delta"])):
        print(f"{row['rg_ohm']:6.1f}  {row['rggm']:5.2f}  {row['re_ohm']:6.1f}  {row['delta']:7.3f}  {row['split']:.4f}  "
              f"{row['gain_db']:7.2f}  {row['bw_ghz']:6.2f}  {row['tail_vds_mv']:7.0f}  {row['pair_vds_mv']:7.0f}  "
              f"{row['re_drop_mv']:5.0f}  {row['quad_vds_mv']:7.0f}  {row['load_drop_mv']:7.0f}")


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    figure, axes = plt.subplots(2, len(results), figsize=(5 * len(results), 6.4), sharey="col", squeeze=False)
    for column, (corner, rows) in enumerate(results.items()):
        levels = sorted({round(row["rggm"], 2) for row in rows})
        largest_re = max(row["re_ohm"] for row in rows)
        for (rg, re_ohm), points in cases(rows).items():
            rggm = round(points[0]["rggm"], 2)
            if re_ohm < 1:
                style, re_label = "--", "no re"
            else:
                style, re_label = ("-" if re_ohm == largest_re else ":"), f"re {re_ohm:.0f} ohm"
            label = f"rg {rg:.0f} ohm (rg gm {rggm:.2f}), {re_label}"
            for row, key in enumerate(("split", "gain_db")):
                axes[row][column].plot([p[key] for p in points], [p["bw_ghz"] for p in points], style, marker="o",
                                       markersize=2.5, color=colours[levels.index(rggm) % len(colours)], label=label)
        axes[0][column].set_title(corner)
        axes[0][column].set_xlabel("quad current split")
        axes[1][column].set_xlabel("gain (dB)")
        axes[1][column].legend(fontsize=6)
        for row in range(2):
            axes[row][column].set_ylabel("-3 dB bandwidth (GHz)")
            axes[row][column].grid(True, alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser(description="vga bandwidth against the quad current split")
    parser.add_argument("--corner", action="append", default=None, help="tt, ss or ff; repeat for more")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V instead of the corner's")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "vga_split")
    parser.add_argument("--png", type=Path, default=None)
    args = parser.parse_args()

    check_study_copy()
    results = {}
    for corner in args.corner or ["tt", "ss"]:
        rows = run_corner(corner, args.run_dir / corner, args.vdd)
        print_table(corner, rows)
        results[corner] = rows
    if args.png:
        plot(results, args.png)


if __name__ == "__main__":
    main()
