#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf
from scipy.optimize import brentq, lsq_linear
from skrf.media import DefinedGammaZ0
from skrf.vectorFitting import VectorFitting

CHANNEL_DIR = Path(__file__).resolve().parent
ROOT = CHANNEL_DIR.parent
# the committed channel/ files and doc/channel_loss.png are copies of what this writes into build/channel
TOUCHSTONE = "hesvar_channel.s4p"
NETLIST = "channel.sp"
LADDER_NETLIST = "channel_ladder.sp"
PLOT = "channel_loss.png"

# stripline
LENGTH = 0.35
Z_LINE = 50.0
DELAY_PER_METRE = 6.6e-9
F_NYQUIST = 7e9
TARGET_LOSS_DB = 14.0
SKIN_SHARE = 0.4

# 5 mil wide, 0.5 oz copper
R_DC = 1.72e-8 / (125e-6 * 17.5e-6)

# Djordjevic-Sarkar dielectric, relaxation spread over 1 kHz to 1 THz
DS_LOW = 3
DS_HIGH = 12

INDUCTANCE = Z_LINE * DELAY_PER_METRE
CAPACITANCE = DELAY_PER_METRE / Z_LINE
DK = (299792458.0 * DELAY_PER_METRE) ** 2

FREQUENCY = skrf.Frequency(0, 30000, 1501, "MHz")

# spice ladder
SECTIONS = 150
FIT_LOW = 1e6
FIT_HIGH = 40e9
SKIN_CORNERS = np.logspace(5, 12, 11)
DIELECTRIC_CORNERS = np.logspace(5, 12, 11)

# The T-line segments take the permittivity at 300 GHz rather than at the top of the fit, because every
# Debye branch adds capacitance at all frequencies and cannot bring the excess to zero at 40 GHz.
TLINE_PERMITTIVITY_AT = 300e9

# vector fit
VF_POLES_REAL = 3
VF_POLES_COMPLEX = 5
VF_HIGH = 50e9


def ds_shape(f):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return np.log10((10.0**DS_HIGH + 1j * w) / (10.0**DS_LOW + 1j * w)) / (DS_HIGH - DS_LOW)


def permittivity(f, loss_tangent):
    """Complex permittivity that equals DK(1 - j loss_tangent) at F_NYQUIST."""
    k_ref = ds_shape(F_NYQUIST)
    spread = -DK * loss_tangent / k_ref.imag
    high = DK - spread * k_ref.real
    return high + spread * ds_shape(f)


def high_frequency_permittivity(loss_tangent):
    k_ref = ds_shape(F_NYQUIST)
    return DK + DK * loss_tangent / k_ref.imag * k_ref.real


def series_impedance(f, skin):
    """Per-metre Z of one line. The skin term carries its own internal inductance to stay causal."""
    f = np.asarray(f, dtype=float)
    return R_DC + skin * np.sqrt(f) * (1 + 1j) + 2j * np.pi * f * INDUCTANCE


def shunt_admittance(f, loss_tangent):
    f = np.asarray(f, dtype=float)
    return 2j * np.pi * f * CAPACITANCE * permittivity(f, loss_tangent) / DK


def line_network(skin, loss_tangent, frequency=FREQUENCY):
    """One line. The dc point is the series resistance alone, where the wave form has no limit."""
    f = frequency.f
    s = np.zeros((len(f), 2, 2), dtype=complex)
    ac = f > 0
    z = series_impedance(f[ac], skin)
    y = shunt_admittance(f[ac], loss_tangent)
    band = skrf.Frequency.from_f(f[ac], unit="Hz")
    media = DefinedGammaZ0(band, z0_port=Z_LINE, z0=np.sqrt(z / y), gamma=np.sqrt(z * y))
    s[ac] = media.line(LENGTH, "m").s
    resistance = R_DC * LENGTH
    s[~ac] = np.array([[resistance, 2 * Z_LINE], [2 * Z_LINE, resistance]]) / (resistance + 2 * Z_LINE)
    return skrf.Network(frequency=frequency, s=s, z0=Z_LINE)


def pair_network(line):
    """Two uncoupled lines as a 4-port: 1 inp, 2 inn, 3 outp, 4 outn."""
    s = np.zeros((len(line.f), 4, 4), dtype=complex)
    for ports in ([0, 2], [1, 3]):
        s[np.ix_(range(len(line.f)), ports, ports)] = line.s
    return skrf.Network(frequency=line.frequency, s=s, z0=Z_LINE, name="hesvar_channel")


def differential_s21(pair):
    mixed = pair.copy()
    mixed.se2gmm(p=2)
    return mixed.s[:, 1, 0]


def loss_db(skin, loss_tangent, f=F_NYQUIST):
    line = line_network(skin, loss_tangent, skrf.Frequency.from_f([f], unit="Hz"))
    return -20 * np.log10(np.abs(line.s[0, 1, 0]))


def solve_coefficients():
    """Scale skin and loss tangent together until the Nyquist loss is on target."""
    neper = TARGET_LOSS_DB / 20 / np.log10(np.e) / LENGTH
    skin = (2 * Z_LINE * SKIN_SHARE * neper - R_DC) / np.sqrt(F_NYQUIST)
    loss_tangent = 2 * (1 - SKIN_SHARE) * neper / (Z_LINE * 2 * np.pi * F_NYQUIST * CAPACITANCE)
    scale = brentq(lambda x: loss_db(x * skin, x * loss_tangent) - TARGET_LOSS_DB, 0.5, 1.5, xtol=1e-12)
    return skin * scale, loss_tangent * scale


def build_network():
    skin, loss_tangent = solve_coefficients()
    return pair_network(line_network(skin, loss_tangent)), skin, loss_tangent


def foster_fit(f, target, corners):
    """Non-negative weights g of sum g * (jf/fc) / (1 + jf/fc) matching target in relative terms."""
    basis = (1j * f[:, None] / corners) / (1 + 1j * f[:, None] / corners)
    weight = 1 / np.abs(target)
    a = np.vstack([(basis.real * weight[:, None]), (basis.imag * weight[:, None])])
    b = np.concatenate([target.real * weight, target.imag * weight])
    scale = np.abs(a).max(axis=0)
    return lsq_linear(a / scale, b, bounds=(0, np.inf), method="bvls").x / scale


def ladder_design(skin, loss_tangent):
    """Lossless T-line segments carry L and the high-band C; lumps carry skin, dc and dielectric loss."""
    f = np.logspace(np.log10(FIT_LOW), np.log10(FIT_HIGH), 400)
    skin_r = foster_fit(f, skin * np.sqrt(f) * (1 + 1j), SKIN_CORNERS)

    eps_tline = permittivity(TLINE_PERMITTIVITY_AT, loss_tangent).real
    excess = 2j * np.pi * f * CAPACITANCE * (permittivity(f, loss_tangent) - eps_tline) / DK
    dielectric_g = foster_fit(f, excess, DIELECTRIC_CORNERS)

    c_tline = CAPACITANCE * eps_tline / DK
    segment = LENGTH / SECTIONS
    return {
        "z0": np.sqrt(INDUCTANCE / c_tline),
        "td": np.sqrt(INDUCTANCE * c_tline) * segment,
        "rdc": R_DC * segment,
        "skin": [(r * segment, r * segment / (2 * np.pi * fc)) for r, fc in zip(skin_r, SKIN_CORNERS) if r > 0],
        "dielectric": [
            (1 / (g * segment), g * segment / (2 * np.pi * fc))
            for g, fc in zip(dielectric_g, DIELECTRIC_CORNERS)
            if g > 0
        ],
    }


def ladder_network(design, frequency=FREQUENCY):
    """The spice ladder of one side evaluated by ABCD cascade, for design checks only."""
    w = 2 * np.pi * frequency.f
    z = design["rdc"] + sum(1j * w * l * r / (r + 1j * w * l) for r, l in design["skin"])
    y = sum(1j * w * c / (1 + 1j * w * r * c) for r, c in design["dielectric"])
    ones, zeros = np.ones_like(w), np.zeros_like(w)

    def tline(delay):
        theta = w * delay
        z0 = design["z0"]
        return np.array([[np.cos(theta), 1j * z0 * np.sin(theta)], [1j * np.sin(theta) / z0, np.cos(theta)]])

    lump = np.einsum("ijf,jkf->ikf", np.array([[ones, z], [zeros, ones]]), np.array([[ones, zeros], [y, ones]]))
    abcd = tline(design["td"] / 2)
    for index in range(SECTIONS):
        abcd = np.einsum("ijf,jkf->ikf", abcd, lump)
        abcd = np.einsum("ijf,jkf->ikf", abcd, tline(design["td"] / 2 if index == SECTIONS - 1 else design["td"]))
    return skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd.transpose(2, 0, 1), Z_LINE), z0=Z_LINE)


def netlist(design, skin, loss_tangent):
    lines = [
        "* generated by channel/make_channel.py, do not edit",
        f"* {LENGTH * 100:g} cm stripline pair as two uncoupled 50 ohm lines, {SECTIONS} sections per side,",
        "* each a lossless T-line segment followed by a skin lump (series R-L chain) and a dielectric lump (R-C branches)",
        f"* skin {skin * 1e3:.4g} mohm/m/sqrt(Hz), dc {R_DC:.4g} ohm/m, loss tangent {loss_tangent:.4g} at 7 GHz",
        "* the channel belongs to the testbench, so its R and C are not scaled with res_scale or cap_scale",
        "* save only the nets a bench needs, because ngspice otherwise keeps every ladder node (about 90 MB per ns)",
        ".subckt channel inp inn outp outn",
    ]
    for side, (start, end) in (("p", ("inp", "outp")), ("n", ("inn", "outn"))):
        lines.append("")
        lines.append(f"* {side} line")
        node = start
        for index in range(SECTIONS + 1):
            last = index == SECTIONS
            target = end if last else f"{side}{index}a"
            delay = design["td"] / 2 if index in (0, SECTIONS) else design["td"]
            lines.append(f"T{side}{index} {node} 0 {target} 0 Z0={design['z0']:.6g} TD={delay:.6g} rel=10")
            if last:
                break
            mid = f"{side}{index}b"
            series = [target] + [f"{side}{index}s{k}" for k in range(len(design["skin"]))] + [mid]
            lines.append(f"R{side}{index}dc {series[0]} {series[1]} {design['rdc']:.6g}")
            for k, (r, l) in enumerate(design["skin"]):
                lines.append(f"R{side}{index}s{k} {series[k + 1]} {series[k + 2]} {r:.6g}")
                lines.append(f"L{side}{index}s{k} {series[k + 1]} {series[k + 2]} {l:.6g}")
            for k, (r, c) in enumerate(design["dielectric"]):
                lines.append(f"R{side}{index}d{k} {mid} {side}{index}d{k} {r:.6g}")
                lines.append(f"C{side}{index}d{k} {side}{index}d{k} 0 {c:.6g}")
            node = mid
    lines.append("")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def bulk_delay(loss_tangent):
    """Flight time at the dielectric's high-frequency limit, which no part of the response can beat."""
    return LENGTH * np.sqrt(INDUCTANCE * CAPACITANCE * high_frequency_permittivity(loss_tangent) / DK)


def fit_design(skin, loss_tangent):
    """Vector fit of one line's S21 with the bulk delay taken out.

    The line's own reflection (below -23 dB) stays out of the fit, so the fitted block is matched and an
    ideal 50 ohm line behind it carries the delay.
    """
    f = np.unique(np.concatenate([[0.0], np.logspace(6, 9, 61), np.linspace(1e9, VF_HIGH, 491)]))
    band = skrf.Frequency.from_f(f, unit="Hz")
    delay = bulk_delay(loss_tangent)
    advanced = line_network(skin, loss_tangent, band).s[:, 1, 0] * np.exp(2j * np.pi * f * delay)
    fit = VectorFitting(skrf.Network(frequency=band, s=advanced[:, None, None], z0=Z_LINE))
    fit.vector_fit(n_poles_real=VF_POLES_REAL, n_poles_cmplx=VF_POLES_COMPLEX, init_pole_spacing="log",
                   fit_constant=True, fit_proportional=False)
    if np.any(fit.poles.real >= 0):
        raise RuntimeError("vector fit gave an unstable pole")
    return {"delay": delay, "poles": fit.poles, "residues": fit.residues[0], "constant": float(fit.constant_coeff[0])}


def fit_response(fit, f):
    """S21 of the fitted block and its delay line."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    response = np.full(s.shape, fit["constant"], dtype=complex)
    for pole, residue in zip(fit["poles"], fit["residues"]):
        response += residue / (s - pole)
        if pole.imag != 0:
            response += np.conj(residue) / (s - np.conj(pole))
    return response * np.exp(-s * fit["delay"])


def fit_block(side, start, fit):
    """Matched two-port with S21 = S12 = the fit, from linear controlled sources only.

    Each port is 50 ohm to ground fed by a current of 2 b / 50, so its incident wave is v(port) - v(b).
    The states are scaled to the size of the wave, since ngspice judges a node's error in volts.
    """
    ports = (start, f"{side}mid")
    waves = (f"{side}b1", f"{side}b2")
    lines = []
    for index, (port, wave) in enumerate(zip(ports, waves)):
        lines.append(f"R{side}port{index + 1} {port} 0 {Z_LINE:g}")
        lines.append(f"G{side}port{index + 1} 0 {port} {wave} 0 {2 / Z_LINE:.6g}")
        lines.append(f"R{side}wave{index + 1} {wave} 0 1")
    for index, wave in enumerate(waves):
        source = 1 - index
        drive = f"{ports[source]} {waves[source]}"
        prefix = f"{side}{source + 1}{index + 1}"
        if fit["constant"] != 0:
            lines.append(f"G{prefix}d 0 {wave} {drive} {fit['constant']:.9g}")
        for k, (pole, residue) in enumerate(zip(fit["poles"], fit["residues"])):
            size = abs(pole)
            state = f"{prefix}x{k}"
            if pole.imag == 0:
                lines.append(f"C{state} {state} 0 {1 / size:.9g}")
                lines.append(f"R{state} {state} 0 1")
                lines.append(f"G{state} 0 {state} {drive} 1")
                lines.append(f"G{state}out 0 {wave} {state} 0 {residue.real / size:.9g}")
                continue
            real, imag = f"{state}r", f"{state}i"
            lines.append(f"C{real} {real} 0 {1 / size:.9g}")
            lines.append(f"R{real} {real} 0 {-size / pole.real:.9g}")
            lines.append(f"G{real} 0 {real} {drive} 1")
            lines.append(f"G{real}x 0 {real} {imag} 0 {-pole.imag / size:.9g}")
            lines.append(f"C{imag} {imag} 0 {1 / size:.9g}")
            lines.append(f"R{imag} {imag} 0 {-size / pole.real:.9g}")
            lines.append(f"G{imag}x 0 {imag} {real} 0 {pole.imag / size:.9g}")
            lines.append(f"G{real}out 0 {wave} {real} 0 {2 * residue.real / size:.9g}")
            lines.append(f"G{imag}out 0 {wave} {imag} 0 {-2 * residue.imag / size:.9g}")
    return lines


def fit_netlist(fit, skin, loss_tangent):
    lines = [
        "* generated by channel/make_channel.py, do not edit",
        f"* {LENGTH * 100:g} cm stripline pair as two uncoupled 50 ohm lines, each a vector fit of S21 with the bulk",
        f"* delay taken out ({len(fit['poles'])} poles, {VF_POLES_REAL} real and {VF_POLES_COMPLEX} complex to start)"
        f" and an ideal line of {fit['delay'] * 1e9:.4f} ns behind it",
        f"* skin {skin * 1e3:.4g} mohm/m/sqrt(Hz), dc {R_DC:.4g} ohm/m, loss tangent {loss_tangent:.4g} at 7 GHz",
        "* the channel belongs to the testbench, so it is not scaled with res_scale or cap_scale",
        ".subckt channel inp inn outp outn",
    ]
    for side, (start, end) in (("p", ("inp", "outp")), ("n", ("inn", "outn"))):
        lines.append("")
        lines.append(f"* {side} line")
        lines += fit_block(side, start, fit)
        lines.append(f"T{side} {side}mid 0 {end} 0 Z0={Z_LINE:g} TD={fit['delay']:.9g} rel=10")
    lines.append("")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the reference channel's Touchstone file, spice models and loss plot")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "channel")
    out = parser.parse_args(argv).out
    out.mkdir(parents=True, exist_ok=True)

    pair, skin, loss_tangent = build_network()
    sdd21 = differential_s21(pair)
    design = ladder_design(skin, loss_tangent)

    pair.comments = "\n".join(
        [
            "generated by channel/make_channel.py",
            "channel example for board teams: 35 cm differential stripline, 14 dB at 7 GHz",
            "dc to 30 GHz in 20 MHz steps, the dc point holds the copper resistance alone",
            "ports: 1 inp (near end), 2 inn (near end), 3 outp (far end), 4 outn (far end), 50 ohm each",
            "two uncoupled 50 ohm lines with skin and dielectric loss, no connector or via",
        ]
    )
    pair.write_touchstone(
        str(out / TOUCHSTONE), skrf_comment=False, form="ri", format_spec_A="{:.6g}", format_spec_B="{:.6g}",
        format_spec_freq="{:.6g}",
    )
    (out / LADDER_NETLIST).write_text(netlist(design, skin, loss_tangent))
    fit = fit_design(skin, loss_tangent)
    (out / NETLIST).write_text(fit_netlist(fit, skin, loss_tangent))

    loss = -20 * np.log10(np.abs(sdd21))
    ladder = -20 * np.log10(np.abs(ladder_network(design).s[:, 1, 0]))
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot(pair.f / 1e9, loss, color="tab:blue", label="RLGC model (s4p)")
    ax.plot(pair.f / 1e9, ladder, color="tab:orange", ls="--", label="spice ladder")
    ax.plot(pair.f / 1e9, -20 * np.log10(np.abs(fit_response(fit, pair.f))), color="tab:green", ls=":",
            label="vector fit")
    ax.legend(loc="lower left", fontsize=8)
    ax.axvline(F_NYQUIST / 1e9, color="grey", lw=0.8, ls="--")
    ax.plot([F_NYQUIST / 1e9], [loss_db(skin, loss_tangent)], "o", color="tab:red")
    ax.annotate(f"{loss_db(skin, loss_tangent):.2f} dB at 7 GHz", (F_NYQUIST / 1e9, loss_db(skin, loss_tangent)),
                xytext=(8, -14), textcoords="offset points")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("differential insertion loss (dB)")
    ax.set_xlim(0, 30)
    ax.invert_yaxis()
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / PLOT)

    neper = 20 * np.log10(np.e) * LENGTH
    w = 2 * np.pi * F_NYQUIST
    conductor = neper * (R_DC + skin * np.sqrt(F_NYQUIST)) / (2 * Z_LINE)
    dielectric = neper * (w * CAPACITANCE * loss_tangent) * Z_LINE / 2
    print(f"loss_7ghz_db = {loss_db(skin, loss_tangent):.3f}")
    print(f"skin_ohm_per_m_sqrt_hz = {skin:.4e}")
    print(f"rdc_ohm_per_m = {R_DC:.3f}")
    print(f"loss_tangent = {loss_tangent:.4f}")
    print(f"dk = {DK:.3f}")
    print(f"conductor_share = {conductor / (conductor + dielectric):.3f}")
    print(f"delay_ns = {np.sqrt(INDUCTANCE * CAPACITANCE) * LENGTH * 1e9:.3f}")
    at = np.argmin(np.abs(pair.f - F_NYQUIST))
    print(f"ladder_loss_7ghz_db = {ladder[at]:.3f}")
    print(f"sections = {SECTIONS}")
    print(f"skin_branches = {len(design['skin'])}")
    print(f"dielectric_branches = {len(design['dielectric'])}")
    line = line_network(skin, loss_tangent).s[:, 1, 0]
    print(f"fit_poles = {len(fit['poles'])}")
    print(f"fit_delay_ns = {fit['delay'] * 1e9:.4f}")
    print(f"fit_error_max = {np.abs(fit_response(fit, pair.f) - line).max():.2e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
