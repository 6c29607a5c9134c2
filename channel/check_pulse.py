#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

CHANNEL_DIR = Path(__file__).resolve().parent
ROOT = CHANNEL_DIR.parent

UI = 1 / 14e9
EDGE = 20e-12
START = 100e-12
STEP = 1e-12
STOP = 6e-9
SOURCE_OHMS = 50.0

PEAK_TOLERANCE = 0.03
SAMPLE_TOLERANCE = 0.02
WINDOW_BEFORE = 5
WINDOW_UI = 40

DECK = """channel pulse response
.include {netlist}
Vp srcp 0 dc 1 pwl(0 0 {t0} 0 {t1} 1 {t2} 1 {t3} 0)
Vn srcn 0 dc -1 pwl(0 0 {t0} 0 {t1} -1 {t2} -1 {t3} 0)
Rsp srcp inp {rs}
Rsn srcn inn {rs}
Xchannel inp inn outp outn channel
Rlp outp 0 {rs}
Rln outn 0 {rs}
.save v(outp) v(outn)
.control
op
print v(outp)-v(outn)
tran {step} {stop} 0 {step}
wrdata {data} v(outp)-v(outn)
quit
.endc
.end
"""


def source_spectrum(f, amplitude=1.0):
    """Trapezoid pulse, 1 UI wide at half height, as seen across a matched load."""
    centre = START + (UI + EDGE) / 2
    return amplitude * UI * np.sinc(f * UI) * np.sinc(f * EDGE) * np.exp(-2j * np.pi * f * centre)


def read_sdd21(path):
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: unreadable touchstone ({error})") from error
    if network.nports != 4:
        raise ValueError(f"{path}: expected 4 ports, found {network.nports}")
    if network.f[0] > 0:
        network = network.extrapolate_to_dc(kind="linear")
    mixed = network.copy()
    mixed.se2gmm(p=2)
    return network.f, mixed.s[:, 1, 0]


def fft_pulse(f, sdd21, step=STEP, stop_frequency=500e9):
    """Pulse response by inverse FFT, with the channel taken as zero above its last frequency."""
    df = f[1] - f[0]
    if not np.allclose(np.diff(f), df, rtol=1e-6) or f[0] != 0:
        raise ValueError("Sdd21 must start at dc on a uniform grid")
    count = int(round(1 / (df * step)))
    grid = np.fft.rfftfreq(count, step)
    if grid[-1] < stop_frequency / 2:
        raise ValueError("time step too coarse for the frequency grid")
    response = np.zeros(len(grid), dtype=complex)
    inside = grid <= f[-1]
    response[inside] = np.interp(grid[inside], f, sdd21.real) + 1j * np.interp(grid[inside], f, sdd21.imag)
    y = np.fft.irfft(response * source_spectrum(grid), count) / step
    return np.arange(count) * step, y


def run_spice(netlist, run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    data = run_dir / "pulse.txt"
    data.unlink(missing_ok=True)
    deck = run_dir / "pulse.sp"
    deck.write_text(
        DECK.format(
            netlist=netlist.resolve(),
            t0=START,
            t1=START + EDGE,
            t2=START + UI,
            t3=START + UI + EDGE,
            rs=SOURCE_OHMS,
            step=STEP,
            stop=STOP,
            data=data.name,
        )
    )
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "pulse.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed, see {run_dir / 'pulse.log'}")
    dc = re.search(r"^v\(outp\)-v\(outn\) = (\S+)", result.stdout, re.MULTILINE)
    if dc is None:
        raise RuntimeError(f"ngspice gave no operating point, see {run_dir / 'pulse.log'}")
    t, v = np.loadtxt(data, unpack=True)
    if t[-1] < STOP * 0.999:
        raise RuntimeError(f"ngspice stopped at {t[-1]:.4g} s, see {run_dir / 'pulse.log'}")
    return t, v, float(dc.group(1))


def cursors(t, y):
    peak = int(np.argmax(y))
    at = lambda offset: float(np.interp(t[peak] + offset * UI, t, y))
    return {"peak_time": float(t[peak]), "main": float(y[peak]), "pre1": at(-1), "h1": at(1), "h2": at(2), "h3": at(3)}


def compare(t, reference, test):
    """Peak error and worst sample error, both relative to the reference peak, over the window."""
    main = cursors(t, reference)
    window = (t >= main["peak_time"] - WINDOW_BEFORE * UI) & (t <= main["peak_time"] + (WINDOW_UI - WINDOW_BEFORE) * UI)
    if window.sum() < WINDOW_UI * UI / STEP * 0.99:
        raise ValueError("comparison window runs past the data")
    return {
        "peak_error": abs(test.max() - main["main"]) / main["main"],
        "sample_error": float(np.abs(test[window] - reference[window]).max() / main["main"]),
        "peak_shift": cursors(t, test)["peak_time"] - main["peak_time"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the spice channel with an FFT of its Sdd21")
    parser.add_argument("--touchstone", type=Path, default=CHANNEL_DIR / "hesvar_channel.s4p")
    parser.add_argument("--netlist", type=Path, default=CHANNEL_DIR / "channel.sp")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "channel")
    args = parser.parse_args(argv)

    for path in (args.touchstone, args.netlist):
        if not path.is_file():
            print(f"error: missing {path}", file=sys.stderr)
            return 2
    try:
        f, sdd21 = read_sdd21(args.touchstone)
        t_fft, y_fft = fft_pulse(f, sdd21)
        t_spice, v_spice, dc_gain = run_spice(args.netlist, args.run_dir)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    t = np.arange(0, STOP, STEP)
    reference = np.interp(t, t_fft, y_fft)
    test = np.interp(t, t_spice, v_spice)
    result = compare(t, reference, test)
    fft_cursors = cursors(t, reference)
    spice_cursors = cursors(t, test)

    print(f"dc_loss_db = {-20 * np.log10(abs(sdd21[0])):.3f}")
    print(f"spice_dc_loss_db = {-20 * np.log10(dc_gain):.3f}")
    print(f"loss_7ghz_db = {-20 * np.log10(abs(np.interp(7e9, f, np.abs(sdd21)))):.3f}")
    print(f"peak_time_ns = {fft_cursors['peak_time'] * 1e9:.4f}")
    print(f"peak_delay_ns = {(fft_cursors['peak_time'] - START - (UI + EDGE) / 2) * 1e9:.4f}")
    for name in ("main", "pre1", "h1", "h2", "h3"):
        print(f"fft_{name} = {fft_cursors[name]:.4f}")
    for name in ("main", "pre1", "h1", "h2", "h3"):
        print(f"spice_{name} = {spice_cursors[name]:.4f}")
    print(f"peak_shift_ps = {result['peak_shift'] * 1e12:.2f}")
    print(f"peak_error = {result['peak_error']:.4f}")
    print(f"peak_tolerance = {PEAK_TOLERANCE}")
    print(f"sample_error = {result['sample_error']:.4f}")
    print(f"sample_tolerance = {SAMPLE_TOLERANCE}")
    passed = result["peak_error"] <= PEAK_TOLERANCE and result["sample_error"] <= SAMPLE_TOLERANCE
    print(f"pass = {int(passed)}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
