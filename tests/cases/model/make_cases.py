#!/usr/bin/env python3
"""Synthetic characterisations and pulses for the model core's tests and for logic benches."""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
UI = 1.0 / 14e9
FLAT_CURSORS = {-1: 0.02, 0: 0.16, 1: 0.07, 2: 0.03, 3: -0.01}
FLAT_MAIN_UI = 10
FLAT_STEPS_PER_UI = 8


def common_records(corner, offsets, delays):
    lines = [f"ui {UI!r}",
             f"corner {corner}",
             "tap_step h1 2e-3", "tap_step h2 2e-3", "ref_step 2e-3"]
    lines += [f"slicer_offset {name} {value:g}" for name, value in offsets.items()]
    lines += [f"clock_delay even {delays[0]:g}", f"clock_delay odd {delays[1]:g}"]
    lines += ["compression_1db 0.2", "noise_rms 0.8e-3", "latency_bits 40"]
    return lines


def responses(lines, freq, ctle, vga):
    lines.append(f"freq {len(freq)} " + " ".join(f"{f:.6g}" for f in freq))
    for name, table in (("ctle", ctle), ("vga", vga)):
        for code, h in enumerate(table):
            values = " ".join(f"{x.real:.7g} {x.imag:.7g}" for x in h)
            lines.append(f"{name} {code} {values}")


def write_pulse(path, dt, values, note):
    text = [f"# written by tests/cases/model/make_cases.py: {note}", f"dt {dt!r}"] + [f"v {v:.9g}" for v in values]
    path.write_text("\n".join(text) + "\n")


def flat():
    # every response is exactly 1 and the pulse is straight lines between the cursors,
    # so the summer samples follow from the cursors alone
    dt = UI / FLAT_STEPS_PER_UI
    length = (FLAT_MAIN_UI + 8) * FLAT_STEPS_PER_UI
    t = np.arange(length) * dt
    knots_t = [(FLAT_MAIN_UI + k) * UI for k in sorted(FLAT_CURSORS)]
    knots_v = [FLAT_CURSORS[k] for k in sorted(FLAT_CURSORS)]
    knots_t = [knots_t[0] - UI] + knots_t + [knots_t[-1] + UI]
    knots_v = [0.0] + knots_v + [0.0]
    pulse = np.interp(t, knots_t, knots_v)
    write_pulse(HERE / "flat.pulse", dt, pulse, "straight lines between the cursors, main cursor at 10 ui")

    offsets = {"data_even": 0.0, "data_odd": 0.0, "error_even": 0.0, "error_odd": 0.0}
    lines = ["# written by tests/cases/model/make_cases.py: every response exactly 1"] + common_records("flat", offsets, (30e-12, 30e-12))
    freq = np.array([0.0, 200e9])
    ones = [np.ones(2, dtype=complex)]
    responses(lines, freq, ones * 8, ones * 64)
    (HERE / "flat.char").write_text("\n".join(lines) + "\n")


def synthetic():
    # a ctle zero and pole for each boost code and a vga gain in proportion to its code
    freq = np.arange(0, 50.01e9, 0.5e9)
    s = 2j * np.pi * freq
    ctle = []
    for boost in range(8):
        pole2 = 1 / (1 + s / (2 * np.pi * 30e9))
        if boost == 0:
            ctle.append(0.7 * pole2)
            continue
        zero = 2 * np.pi * 12e9 / boost
        ctle.append(0.7 * (1 + s / zero) / (1 + s / (2.8 * zero)) * pole2)
    vga = [0.05 * gain / (1 + s / (2 * np.pi * 45e9)) for gain in range(64)]

    offsets = {"data_even": 3e-3, "data_odd": -5e-3, "error_even": 7e-3, "error_odd": -2e-3}
    lines = ["# written by tests/cases/model/make_cases.py: a synthetic front end standing in for tt, not a characterisation of the circuits"]
    lines += common_records("tt", offsets, (52e-12, 53e-12))
    responses(lines, freq, ctle, vga)
    (HERE / "synthetic.char").write_text("\n".join(lines) + "\n")

    # one 1-ui bit of 0.4 V with 20 ps edges through a line of 14 dB at 7 GHz (0.4 of it from skin loss)
    dt = 1e-12
    n = 16384
    f = np.fft.rfftfreq(n, dt)
    skin = 5.6 / 8.686 / np.sqrt(7e9)
    dielectric = 8.4 / 8.686 / 7e9
    # the phase that goes with each loss keeps the pulse causal
    log_f = np.log(np.maximum(f, 1e6) / 7e9)
    line = np.exp(-skin * np.sqrt(f) * (1 + 1j) - dielectric * f * (1 + 2j / np.pi * log_f)
                  - 2j * np.pi * f * 2.33e-9)
    t = np.arange(n) * dt
    bit = 0.4 * np.clip(np.minimum(t / 20e-12, (UI + 20e-12 - t) / 20e-12), 0, 1)
    pulse = np.fft.irfft(np.fft.rfft(bit) * line, n)
    keep = int(round(2.33e-9 / dt + 60 * UI / dt))
    write_pulse(HERE / "synthetic.pulse", dt, pulse[:keep], "a synthetic lossy line, not the reference channel")


if __name__ == "__main__":
    flat()
    synthetic()
