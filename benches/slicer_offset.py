#!/usr/bin/env python3
"""Slicer offset after trim, from the pads to one DFE half, over seeded threshold mismatch."""

import argparse
import concurrent.futures
import contextlib
import dataclasses
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import hesvar_bench  # noqa: E402
import lane  # noqa: E402

SEEDS = list(range(1, 31))
SIGMA_ONE_FIN = 20e-3
WORKERS = 2
TOUCHSTONE = ROOT / "channel/hesvar_channel.s4p"
TRAINED_RANGES = {"boost": (0, 7), "gain": (0, 63), "h1": (-31, 31), "h2": (-31, 31)}

# every instance gets its own renamed copy of its cell, so its draws are its own; the clock buffer comes last
# so that the other blocks keep the draws that they had without it
INSTANCES = [("bias", "bias"), ("term", "rx_term"), ("ctle", "ctle"), ("gdac", "vga_dac"), ("vga", "vga"),
             ("tap1", "tap_dac"), ("tap2", "tap_dac"), ("sum", "dfe_summer"), ("refd", "ref_dac"),
             ("refe", "ref_dac"), ("data", "slicer"), ("err", "slicer"), ("clk", "clock_buffer")]
LOAD_FILES = ["rx_lane", "rx_frontend", "dfe_half"]
LOAD_NETS = ["tp", "tn", "vp", "vn", "sump", "sumn", "ck0", "ck180", "dck0", "dck180", "qe", "qbe", "ee"]

UI = lane.UI
REFERENCE_CURRENT = 50e-6
SOURCE_OHMS = 50

# clock source as in the lane: 50 ohm a side, 400 mVppd open-circuit, 20 ps edges
CLOCK_OHMS = 50
CLOCK_COMMON = lane.CLOCK_COMMON
CLOCK_SWING = lane.CLOCK_SWING
CLOCK_EDGE = lane.CLOCK_EDGE
CLOCK_FIRST = 15e-12
CLOCK_TERMINATION = 50
HOLD_RELEASE = 1e-12
HOLD_RAMP = 2e-12

# a decision is read once the watched slicers have resolved, or else as ck0 falls through 90 % of vdd, about
# 35 ps after the bench clock's fall at ss. A run that reaches neither within 80 ps fails.
FALL_LEVEL = 0.9
FALL_LIMIT = 80e-12
DECISION_SWEEP_STEPS = 4

# against a 1 ps maximum step the flip moved by 0.25 mV at 5 ps and by 7 mV at 20 ps
MAX_STEP = 2e-12
CODE_STEPS = 8

# flip reading: two runs' strongarm output differences, interpolated to zero at the last instant at which both
# are within 100 mV. A pair 3 mV apart read at 200 mV put the flip 0.09 mV off, against 0.06 mV at 100 mV
# (seed 1 at tt).
LINEAR_LIMIT = 0.1
READ_STEP = 0.25e-12
# an interpolated flip is trusted to a tenth of its pair's span; a code closer than twice that is decided by
# a run at that code
SPAN_TRUST = 0.1
FLIP_FLOOR = 0.02e-3
# first step from a lone run, the guard past an estimate, and the runs allowed for one search
REF_STEP = 12e-3
REF_GUARD = 0.3e-3
PAD_STEP = 4e-3
RESOLUTION = 0.1e-3
PAD_GUARD = 0.8 * RESOLUTION
SEARCH_RUNS = 10
# a run whose strongarm output difference is under 30 mV at the fall of ck0 has not decided, and only its time
# is spent
COMMITTED = 0.03
# a ref_dac output is worked out from its neighbours only this many steps away from a flip; operating points
# at one code agree to a few microvolts
DAC_ALLOWANCE = 4
SAME_OUTPUT = 20e-6
CENTRED = 0.1e-3

GAIN_PROBE = 5e-3
SECANT_SPAN = 0.05e-3
LEAST_PATH_GAIN = 0.02
GAIN_CODES = 64
LEVEL_CODES = 40
GAIN_TRIES = 12
# the ref pair's spread against the input pair, on flips that a run reads off its centre
RATIO_SPREAD = 0.05

# a split outside 40 to 60 % at an end code fails calibration
SPLIT_LOW = 0.4
SPLIT_HIGH = 0.6

# the slicer whose decision a run needs; the other one may sit at its threshold by design and resolve late
BOTH = ("data", "error")
SLICER_NODES = {"data": ("xdata", "qe"), "error": ("xerr", "ee")}

# output latches, started at their midpoint: held at either rail they moved the flip by 0.5 mV (seed 1, ss)
LATCHES = ["qe", "qbe", "ee", "eeb"]

# nodes that sources set, left out of the node sets; a node set on both ends of a shift source made the
# operating point singular
DRIVEN = re.compile(r"^(vdd|vrs|cksp|cksn|hold|sp|sn|decp|decn|resolved|fell"
                    r"|boost\d|gain\d|h1_\d|h2_\d|refd\d|refe\d|rdpk|rdnk|repk|renk)$")


class BenchError(Exception):
    pass


# codes

def signed_code(offset_binary):
    if not 0 <= offset_binary <= 255:
        raise BenchError(f"offset-binary code {offset_binary} is out of range")
    return offset_binary - 128


def code_bits(code):
    """Two's complement bits of a threshold code, bit 0 first."""
    if not -128 <= code <= 127:
        raise BenchError(f"threshold code {code} is out of range")
    return [((code & 0xFF) >> bit) & 1 for bit in range(8)]


def unsigned_bits(value, width):
    if not 0 <= value < 1 << width:
        raise BenchError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in range(width)]


def tap_bits(code):
    """Sign-magnitude bits of a tap code, bit 0 first, sign in bit 5."""
    if not -31 <= code <= 31:
        raise BenchError(f"tap code {code} is out of range")
    return unsigned_bits(abs(code) | (32 if code < 0 else 0), 6)


def saturate(value):
    return max(-128, min(127, value))


def final_data_code(trim_data, trim_error, centred_error):
    """The data threshold after the level correction: its trim plus the error slicer's move from its trim."""
    return saturate(trim_data + (centred_error - trim_error))


def search_step(search, step, keep, bits=8):
    """One step of offset_cal's search on an offset-binary code."""
    mask = (1 << (bits - 1)) >> step
    return ((search if keep else search & ~mask) | (mask >> 1)) & ((1 << bits) - 1)


def binary_search(one_at, bits, base):
    """The highest code at which the slicer still decides one, searched from mid range as offset_cal does."""
    search = 1 << (bits - 1)
    for step in range(bits):
        search = search_step(search, step, one_at(base + search), bits)
    return base + search


def centred_code(one_at, trim):
    """The error slicer's code at the path's centre: 64 codes around its trim first, all 256 if that misses."""
    base = min(max(trim - 32, -128), 127 - 63)
    code = binary_search(one_at, 6, base)
    inside = (base < code < base + 63) or (code == base == -128) or (code == base + 63 == 127)
    return code if inside else binary_search(one_at, 8, -128)


def calibration_failed(code, ones, decisions):
    if decisions <= 0:
        raise BenchError("a calibration check counted no decisions")
    return code in (-128, 127) and not SPLIT_LOW <= ones / decisions <= SPLIT_HIGH


def worst_offset(offsets):
    """Largest magnitude and its index."""
    if len(offsets) == 0:
        raise BenchError("no offsets to judge")
    magnitudes = [abs(value) for value in offsets]
    if not all(math.isfinite(value) for value in magnitudes):
        raise BenchError("an offset is not finite")
    index = int(np.argmax(magnitudes))
    return magnitudes[index], index


# mismatch draws

def vth_sigma(nfin, sigma_one_fin=SIGMA_ONE_FIN):
    if nfin < 1:
        raise BenchError(f"a device with {nfin} fins")
    return sigma_one_fin / math.sqrt(nfin)


def subcircuits(text):
    """Subcircuit bodies by lower-case name, continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    cells, name, body = {}, None, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise BenchError(f"subcircuit {words[1]} opens inside {name}")
            name, body = words[1].lower(), [line]
        elif keyword == ".ends":
            if name is None:
                raise BenchError("an .ends without a subcircuit")
            body.append(line)
            cells[name] = body
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise BenchError(f"subcircuit {name} has no .ends")
    return cells


def call_parts(line):
    """Instance name, called cell and parameters of a subcircuit call."""
    words = line.split()
    named = [i for i, word in enumerate(words) if "=" in word or word.lower() == "params:"]
    end = named[0] if named else len(words)
    if end < 2:
        raise BenchError(f"a call without a cell: {line}")
    params = {}
    for word in words[end:]:
        if word.lower() == "params:":
            continue
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise BenchError(f"a call parameter that is not NAME=VALUE: {line}")
        params[key.lower()] = value
    return words[0].lower(), words[end - 1].lower(), end - 1, params


def bound(body, params):
    """A cell's lines with its parameters replaced by the call's values, or the cell's defaults."""
    header = body[0].split()
    named = [i for i, word in enumerate(header) if "=" in word or word.lower() == "params:"]
    ports = header[:named[0]] if named else header
    values = {}
    for word in header[len(ports):]:
        if word.lower() == "params:":
            continue
        key, _, value = word.partition("=")
        values[key.lower()] = value
    unknown = set(params) - set(values)
    if unknown:
        raise BenchError(f"{header[1]} has no parameter {', '.join(sorted(unknown))}")
    values.update(params)
    lines = [" ".join(ports)]
    for line in body[1:]:
        for key, value in values.items():
            line = re.sub(r"\{([^}]*)\}", lambda m: "{" + re.sub(rf"\b{key}\b", f"({value})", m.group(1),
                                                                    flags=re.I) + "}", line)
        lines.append(line)
    return lines


def fin_count(line):
    match = re.search(r"\bnfin\s*=\s*(\{[^}]*\}|\S+)", line, re.I)
    if not match:
        raise BenchError(f"no nfin on {line.split()[0]}")
    text = match.group(1).strip("{}")
    if not re.fullmatch(r"[\d\s.()*+/-]+", text):
        raise BenchError(f"nfin of {line.split()[0]} is not a number: {match.group(1)}")
    value = eval(text, {"__builtins__": {}})  # digits and arithmetic only, checked above
    if value != int(value):
        raise BenchError(f"nfin of {line.split()[0]} is not whole: {value}")
    return int(value)


def transistors(body):
    """Instance name and fin count of every transistor of a subcircuit body, calls left out."""
    devices = []
    for line in body[1:-1]:
        if line[0].lower() != "n":
            continue
        if re.search(r"\bdelvtrand\s*=", line, re.I):
            raise BenchError(f"{line.split()[0]} already sets delvtrand")
        devices.append((line.split()[0].lower(), fin_count(line)))
    return devices


def copies(cells, cell, path, params=None):
    """A renamed copy of a cell for one call, and of every cell it calls, each with its own path."""
    if cell not in cells:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    body = bound(cells[cell], params or {})
    name = f"{cell}_{path.replace('.', '_')}"
    lines, nested = [" ".join([body[0].split()[0], name] + body[0].split()[2:])], []
    for line in body[1:-1]:
        if line[0].lower() == "x":
            instance, callee, position, call_params = call_parts(line)
            inner = f"{path}.{instance}"
            nested += copies(cells, callee, inner, call_params)
            words = line.split()
            line = " ".join(words[:position] + [f"{callee}_{inner.replace('.', '_')}"])
        lines.append(line)
    lines.append(f".ends {name}")
    return nested + [(path, lines)]


def half_calls():
    """The parameters that dfe_half gives its data and error slicers, by this bench's instance names."""
    calls = {}
    for line in (ROOT / "circuits" / "dfe_half.sp").read_text().splitlines():
        if line[:1].lower() == "x":
            instance, cell, _, params = call_parts(line)
            if cell == "slicer":
                calls[{"xdata": "data", "xerr": "err"}.get(instance, instance)] = params
    if set(calls) != {"data", "err"}:
        raise BenchError("dfe_half does not call exactly a data and an error slicer")
    return calls


def all_copies(cells):
    result = []
    calls = half_calls()
    for instance, cell in INSTANCES:
        result += copies(cells, cell, instance, calls.get(instance))
    if not any(transistors(lines) for _, lines in result):
        raise BenchError("the bench circuit has no transistors")
    return result


def draw(cells, seed, sigma_one_fin=SIGMA_ONE_FIN):
    """delvtrand in volts for every transistor, keyed by call path and device, in a fixed order."""
    rng = np.random.default_rng(seed)
    values = {}
    for path, lines in all_copies(cells):
        for device, nfin in transistors(lines):
            values[(path, device)] = float(rng.normal(0.0, vth_sigma(nfin, sigma_one_fin)))
    return values


def drawn_cells(cells, values):
    """Renamed copies of each cell, one a call, with their draws on every transistor."""
    text = []
    for path, lines in all_copies(cells):
        for line in lines:
            if line[0].lower() == "n":
                # +50 mV of delvtrand raised |id| at 4 fins: nmos_lvt 173 to 192 uA, pmos_lvt 156 to 173 uA
                line = f"{line} delvtrand={values[(path, line.split()[0].lower())]:.6e}"
            text.append(line)
    return "\n".join(text) + "\n"


# trained state

def read_trained_codes(path):
    """Boost, gain and both taps from a codes.json that the model's training wrote."""
    try:
        codes = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"no trained codes in {path} ({error})") from None
    if not isinstance(codes, dict):
        raise BenchError(f"{path} holds no table of codes")
    trained = {}
    for key, (low, high) in TRAINED_RANGES.items():
        value = codes.get(key)
        if isinstance(value, bool) or not isinstance(value, int):
            raise BenchError(f"{path} gives no whole {key} code")
        if not low <= value <= high:
            raise BenchError(f"{path} gives {key} code {value}, outside {low} to {high}")
        trained[key] = value
    return trained


def check_cells(cells):
    """The characterisation runs every block, the clock buffer and deserialiser among them."""
    missing = [cell for cell in lane.LEAVES if cell not in cells]
    if missing:
        raise BenchError(f"the netlist has no subcircuit {', '.join(missing)}, which the training needs")


def train(run_dir, corner, touchstone=TOUCHSTONE):
    """The model bench's characterisation and training at this corner, in a folder of the run."""
    folder = run_dir / "training"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "codes.json").unlink(missing_ok=True)
    with open(folder / "figures.log", "w") as log:
        try:
            with contextlib.redirect_stdout(log):
                files = characterise.characterise(folder / "characterise", corner, pathlib.Path(touchstone))
                hesvar_bench.train(folder, files)
        except (characterise.CharacteriseError, hesvar_bench.BenchError) as error:
            raise BenchError(f"training failed: {error}") from None
    return read_trained_codes(folder / "codes.json")


# bench circuit

@dataclasses.dataclass(frozen=True)
class Codes:
    boost: int
    gain: int
    h1: int
    h2: int
    data: int
    error: int
    data_shift: float = 0.0
    error_shift: float = 0.0


def long_net_loads():
    lines = []
    for name in LOAD_FILES:
        text = (ROOT / "circuits" / f"{name}.sp").read_text()
        for capacitor, node, value in re.findall(r"^(C\S+)\s+(\S+)\s+vss\s+(\S+)\s*$", text, re.MULTILINE):
            if node in LOAD_NETS:
                lines.append(f"{capacitor}_{name} {node} 0 {value}")
    missing = set(LOAD_NETS) - {line.split()[1] for line in lines}
    if missing:
        raise BenchError(f"no long-net load for {', '.join(sorted(missing))}")
    return "\n".join(lines)


def resolved(slicer, output, vdd):
    """1 once a slicer's strongarm has regenerated and its output sits at the rail that the decision sets."""
    split = f"v({slicer}.op) - v({slicer}.on)"
    return (f"(abs({split}) > {0.8 * vdd:g}) * "
            f"(abs(v({output}) - {vdd:g} * ({split} > 0)) < {0.1 * vdd:g})")


def run_end():
    return CLOCK_FIRST + UI + FALL_LIMIT


def clock_points():
    """ckp from its low level, up at CLOCK_FIRST and down one UI later."""
    high, low = CLOCK_COMMON + CLOCK_SWING, CLOCK_COMMON - CLOCK_SWING
    return [(0.0, low), (CLOCK_FIRST - CLOCK_EDGE / 2, low), (CLOCK_FIRST + CLOCK_EDGE / 2, high),
            (CLOCK_FIRST + UI - CLOCK_EDGE / 2, high), (CLOCK_FIRST + UI + CLOCK_EDGE / 2, low)]


def clock_sources():
    ckp = clock_points()
    ckn = [(t, 2 * CLOCK_COMMON - v) for t, v in ckp]
    return "\n".join([f"Vckp cksp 0 pwl({lane.pwl_text(ckp)})", f"Vckn cksn 0 pwl({lane.pwl_text(ckn)})",
                      f"Rckp cksp ckp {CLOCK_OHMS}", f"Rckn cksn ckn {CLOCK_OHMS}"])


def pin_swing(res_scale):
    """Half the clock swing at each buffer pin: the source's 50 ohm against the buffer's termination."""
    termination = CLOCK_TERMINATION * res_scale
    return CLOCK_SWING * termination / (termination + CLOCK_OHMS)


def header_param(header_text, name):
    found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", header_text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"the deck header sets {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"the deck header sets {name} to {found[0]}") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"the deck header sets {name} to {found[0]}")
    return value


def buffer_hold(trip, swing):
    """Sources that hold the clock buffer's inputs at the low half of the clock until just before its first edge.

    The ac-coupled buffer sits at its trip point at an operating point, which leaves ck0 at mid rail, where the
    slicers half decide and Newton needs gmin stepping. Held below and above the trip point by the swing at
    the pins (through 1 ohm), the buffer has its clocks low and the slicers precharged at the operating point,
    the coupling capacitors charged as in steady clocking, and its first rising edge is the one that it gives
    in use.
    """
    hold = [(0.0, 1.0), (HOLD_RELEASE, 1.0), (HOLD_RELEASE + HOLD_RAMP, 0.0)]
    return "\n".join([f"Vhold hold 0 pwl({lane.pwl_text(hold)})",
                      f"Bholdp xclk.ap 0 I = (v(xclk.ap) - {trip[0] - swing:.6g}) * v(hold)",
                      f"Bholdn xclk.an 0 I = (v(xclk.an) - {trip[1] + swing:.6g}) * v(hold)"])


def circuit(vdd, codes, drive, hold="", watch=BOTH):
    pins = {}
    pins.update({f"boost{bit}": level for bit, level in enumerate(unsigned_bits(codes.boost, 3))})
    pins.update({f"gain{bit}": level for bit, level in enumerate(unsigned_bits(codes.gain, 6))})
    pins.update({f"h1_{bit}": level for bit, level in enumerate(tap_bits(codes.h1))})
    pins.update({f"h2_{bit}": level for bit, level in enumerate(tap_bits(codes.h2))})
    pins.update({f"refd{bit}": level for bit, level in enumerate(code_bits(codes.data))})
    pins.update({f"refe{bit}": level for bit, level in enumerate(code_bits(codes.error))})
    sources = "\n".join(f"V{name} {name} 0 dc {vdd * level:g}" for name, level in pins.items())
    refs = {name: " ".join(f"{name}{bit}" for bit in range(8)) for name in ("refd", "refe")}
    return f"""Vsup vdd 0 dc {vdd}
Vrsup vrs 0 dc {vdd}
Iref vrs iref {REFERENCE_CURRENT:g}
Xbias iref ib_term ib_ctle ib_vga ib_vgadac ib_sume ib_sumo ib_tap1 ib_tap2 ib_refde ib_refee ib_refdo ib_refeo vdd 0 bias_bias

* floating source: 50 ohm a side and no common-mode path, as the lane's coupling capacitors at dc
Vstim sp sn dc {drive:.9e}
Rsp sp padp {SOURCE_OHMS}
Rsn sn padn {SOURCE_OHMS}

Xterm padp padn tp tn ib_term vdd 0 rx_term_term
Xctle tp tn cp cn boost0 boost1 boost2 ib_ctle vdd 0 ctle_ctle
Xgdac gain0 gain1 gain2 gain3 gain4 gain5 vcp vcn ib_vgadac vdd 0 vga_dac_gdac
Xvga cp cn vp vn vcp vcn ib_vga vdd 0 vga_vga

* both previous decisions held at +1, swept to -1 in the gain probe
Vdecp decp 0 dc {vdd}
Bdecn decn 0 V = {vdd:g} - v(decp)
Xtap1 {' '.join(f"h1_{bit}" for bit in range(6))} ih1pe ih1ne ih1po ih1no ib_tap1 vdd 0 tap_dac_tap1
Xtap2 {' '.join(f"h2_{bit}" for bit in range(6))} ih2pe ih2ne ih2po ih2no ib_tap2 vdd 0 tap_dac_tap2
Xsum vp vn decp decn decp decn ih1pe ih1ne ih2pe ih2ne sump sumn ib_sume vdd 0 dfe_summer_sum
Xrefd {refs['refd']} rdp rdn ib_refde vdd 0 ref_dac_refd
Xrefe {refs['refe']} rep ren ib_refee vdd 0 ref_dac_refe

* each threshold moved at its slicer's ref pins by an ideal source split over both sides, so the ref_dac's
* common mode and load are unchanged; 0 V except while a flip is searched
Vshdp rdpk rdp dc {codes.data_shift / 2:.9e}
Vshdn rdnk rdn dc {-codes.data_shift / 2:.9e}
Vshep repk rep dc {codes.error_shift / 2:.9e}
Vshen renk ren dc {-codes.error_shift / 2:.9e}
Xdata sump sumn rdpk rdnk ck0 qe qbe vdd 0 slicer_data
Xerr sump sumn repk renk ck0 ee eeb vdd 0 slicer_err

{long_net_loads()}

* stop once each watched strongarm has regenerated and its output has followed to within 10 % of vdd, which
* nothing later in the clock phase can undo. q alone will not do, because it can start at either rail.
Bresolved resolved 0 V = {' * '.join(resolved(*SLICER_NODES[slicer], vdd) for slicer in watch)}
Bfell fell 0 V = (time > {CLOCK_FIRST + UI:.6e}) * (v(ck0) < {FALL_LEVEL * vdd:g})

{clock_sources()}
Xclk ckp ckn ck0 ck180 dck0 dck180 vdd 0 clock_buffer_clk
{hold}

{sources}
"""


def node_sets(nodes, codes, vdd):
    """The last operating point as node sets, with the code inverters' outputs moved to the new codes.

    From scratch every operating point needs gmin stepping (about 200 Newton iterations). From the last one
    it takes about ten, provided that no inverter output is held at its old rail.
    """
    values = {name: value for name, value in nodes.items() if not DRIVEN.match(name)}
    for latch in LATCHES:
        values[latch] = vdd / 2
    for bit, level in enumerate(code_bits(codes.data)):
        values[f"xrefd.codeb{bit}"] = vdd * (1 - level)
    for bit, level in enumerate(code_bits(codes.error)):
        values[f"xrefe.codeb{bit}"] = vdd * (1 - level)
    for bit, level in enumerate(unsigned_bits(codes.gain, 6)):
        values[f"xgdac.gainb{bit}"] = vdd * (1 - level)
    for tap, code in [("xtap1", codes.h1), ("xtap2", codes.h2)]:
        values[f"{tap}.sgnb"] = vdd * (1 - tap_bits(code)[5])
    items = [f"v({name})={value:.7g}" for name, value in sorted(values.items())]
    return "\n".join(".nodeset " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)) + "\n"


def start_deck(title, header, cells_path, vdd, codes, nodes=None, hold=""):
    """An operating point alone: the node sets of the first decision and the clock buffer's trip point, or new
    node sets once the path's codes have changed.

    Every analysis starts from the node sets, and stale ones cost gmin stepping in each of a run's four.
    """
    return f"""{title}
.include {header}
.include {cells_path}
{circuit(vdd, codes, 0.0, hold)}
{node_sets(nodes, codes, vdd) if nodes else ''}
.control
option noinit
op
print all > nodes.txt
let ref_data = v(rdp) - v(rdn)
let ref_error = v(rep) - v(ren)
echo refs $&ref_data $&ref_error
echo finished
.endc
.end
"""


# operating point from the node sets, with the summer and both thresholds there
STATE_OP = """option noinit
op
print all > nodes.txt
let centre = v(sump) - v(sumn)
let ref_data = v(rdp) - v(rdn)
let ref_error = v(rep) - v(ren)
echo state $&centre $&ref_data $&ref_error
destroy all"""


def probe_deck(title, header, cells_path, vdd, codes, nodes, hold):
    """The path at these codes from the last operating point, swept from it: the pads moved by GAIN_PROBE and
    both previous decisions reversed, because a fresh operating point there starts from node sets that no
    longer fit."""
    return f"""{title}
.include {header}
.include {cells_path}
{circuit(vdd, codes, 0.0, hold)}
{node_sets(nodes, codes, vdd)}
.control
{STATE_OP}
dc vstim 0 {GAIN_PROBE:.9e} {GAIN_PROBE:.9e}
let centre = v(sump) - v(sumn)
let last = length(centre) - 1
let moved = centre[last]
echo moved $&moved
destroy all
dc vdecp {vdd:g} 0 {-vdd / DECISION_SWEEP_STEPS:.6g}
let centre = v(sump) - v(sumn)
let last = length(centre) - 1
let reversed = centre[last]
echo reversed $&reversed
echo finished
.endc
.end
"""


def step_deck(title, header, cells_path, vdd, codes, drive, nodes, hold, wave, watch=BOTH):
    """One decision from the last operating point, with both strongarms' output differences written to wave."""
    at = run_end()
    return f"""{title}
.include {header}
.include {cells_path}
{circuit(vdd, codes, drive, hold, watch)}
{node_sets(nodes, codes, vdd)}
.ic {' '.join(f"v({latch})={vdd / 2:g}" for latch in LATCHES)}
.control
{STATE_OP}
stop when v(resolved) > 0.5
stop when v(fell) > 0.5
tran 1p {at:.6e} 0 {MAX_STEP:g}
let last = length(time) - 1
let q_data = v(qe)[last]
let q_error = v(ee)[last]
let ended = time[last]
let done = v(resolved)[last]
echo decision $&q_data $&q_error $&ended $&done
wrdata {wave} v(xdata.op)-v(xdata.on) v(xerr.op)-v(xerr.on)
echo finished
.endc
.end
"""


# runs and readers

@dataclasses.dataclass
class Decision:
    centre: float
    ref_data: float
    ref_error: float
    one_data: bool
    one_error: bool
    resolved: bool = True
    time: np.ndarray = None
    diffs: dict = None


def values_after(log, key, width):
    found = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != key:
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise BenchError(f"garbled '{key}' line: {line.strip()}") from None
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise BenchError(f"garbled '{key}' line: {line.strip()}")
        found.append(values)
    if len(found) != 1:
        raise BenchError(f"{len(found)} '{key}' lines where one was expected")
    return found[0]


def read_nodes(text):
    nodes = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if not match or "#" in match.group(1) or "(" in match.group(1):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise BenchError(f"node {match.group(1)} is not finite at the operating point")
        nodes[match.group(1).lower()] = value
    for name in ["sump", "sumn", "xclk.ap", "xclk.an", "rdp", "rdn", "rep", "ren"] + LATCHES:
        if name not in nodes:
            raise BenchError(f"the operating point lists no node {name}")
    return nodes


def read_wave(text):
    """Time and both strongarms' output differences from wrdata's columns (time, data, time, error)."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"garbled wave line: {line.strip()}") from None
        if len(row) != 4 or not all(math.isfinite(value) for value in row) or row[0] != row[2]:
            raise BenchError(f"garbled wave line: {line.strip()}")
        rows.append(row)
    if len(rows) < 10:
        raise BenchError(f"a wave of {len(rows)} points")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise BenchError("the wave's time runs backwards")
    # ngspice repeats a time point at a breakpoint; the later value stands
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], {"data": table[keep, 1], "error": table[keep, 3]}


def read_decision(log, vdd):
    centre, ref_data, ref_error = values_after(log, "state", 3)
    q_data, q_error, ended, done = values_after(log, "decision", 4)
    if not 0 < ended < run_end() * (1 - 1e-6):
        raise BenchError(f"the decision transient ended at {ended:.4g} s, neither resolved nor at the fall of ck0")
    for q in (q_data, q_error):
        if not -0.05 * vdd < q < 1.05 * vdd:
            raise BenchError(f"a slicer output of {q:.4g} V is off the rails")
    return Decision(centre, ref_data, ref_error, q_data > vdd / 2, q_error > vdd / 2, done > 0.5)


def read_probe(log):
    centre, ref_data, ref_error = values_after(log, "state", 3)
    return {"centre": centre, "ref_data": ref_data, "ref_error": ref_error,
            "moved": values_after(log, "moved", 1)[0], "reversed": values_after(log, "reversed", 1)[0]}


def fatal_lines(log):
    """ngspice's reports of a failed run.

    A met stop condition pauses the transient, which ngspice reports through doAnalyses. When the stop falls
    on a step that Newton then gives up, the report reads as a convergence failure right after the stop.
    """
    lines = log.splitlines()
    return [line for number, line in enumerate(lines)
            if re.search(r"\berror\b|doAnalyses|aborted|timestep too small|singular", line, re.I)
            and not line.lower().startswith("warning") and "pause requested" not in line
            and not (line.startswith("doAnalyses") and number > 0 and "condition met: stop" in lines[number - 1])]


def run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {folder / name}.sp (exit {result.returncode})")
    fatal = fatal_lines(log)
    if fatal:
        raise BenchError(f"ngspice reported '{fatal[0].strip()}' in {folder / name}.log")
    return log


class Seed:
    """One seed's circuit, run a decision at a time, each from the last operating point."""

    def __init__(self, folder, header, cells, vdd, seed, sigma_one_fin=SIGMA_ONE_FIN, planted=None):
        self.folder, self.header, self.vdd, self.seed = folder, header, vdd, seed
        folder.mkdir(parents=True, exist_ok=True)
        osdi = lane.pdk_root() / "asap7/models/osdi/bsimcmg.osdi"
        (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
        values = draw(cells, seed, sigma_one_fin)
        for key, value in (planted or {}).items():
            if key not in values:
                raise BenchError(f"no device {key[1]} in instance {key[0]}")
            values[key] = value
        self.cells_path = folder / "drawn_cells.spice"
        self.cells_path.write_text(drawn_cells(cells, values))
        self.swing = pin_swing(header_param(pathlib.Path(header).read_text(), "res_scale"))
        self.trip = self.path = None
        self.nodes = None
        self.runs = 0
        self.operating_points = 0
        self.unresolved = 0

    def run(self, name, text):
        nodes_file = self.folder / "nodes.txt"
        nodes_file.unlink(missing_ok=True)
        log = run_ngspice(self.folder, name, text)
        try:
            self.nodes = read_nodes(nodes_file.read_text())
        except OSError:
            raise BenchError(f"{name} wrote no operating point, see {self.folder / name}.log") from None
        if "finished" not in [line.strip() for line in log.splitlines()]:
            raise BenchError(f"ngspice stopped before the end of {self.folder / name}.sp")
        return log

    def title(self, name):
        return f"slicer_offset seed {self.seed} {name}"

    def hold(self):
        return buffer_hold(self.trip, self.swing)

    def start(self, codes):
        log = self.run("start", start_deck(self.title("start"), self.header, self.cells_path, self.vdd, codes))
        self.trip = (self.nodes["xclk.ap"], self.nodes["xclk.an"])
        self.path = path_codes(codes)
        return log

    def settle(self, codes):
        name = f"op{self.runs:02d}_{self.operating_points:02d}"
        self.operating_points += 1
        log = self.run(name, start_deck(self.title(name), self.header, self.cells_path, self.vdd, codes, self.nodes,
                                        self.hold()))
        self.path = path_codes(codes)
        return log

    def references(self, codes):
        """Both ref_dac outputs at these codes, from an operating point alone."""
        log = self.start(codes) if self.nodes is None else self.settle(codes)
        return dict(zip(BOTH, values_after(log, "refs", 2)))

    def probe(self, codes):
        if self.nodes is None:
            self.start(codes)
        name = f"probe{self.runs:02d}_{self.operating_points:02d}"
        self.operating_points += 1
        log = self.run(name, probe_deck(self.title(name), self.header, self.cells_path, self.vdd, codes,
                                        self.nodes, self.hold()))
        self.path = path_codes(codes)
        try:
            found = read_probe(log)
        except BenchError as error:
            raise BenchError(f"{error}, see {self.folder / name}.log") from None
        return path_figures(found["centre"], found["moved"], found["reversed"], codes.h1 == codes.h2 == 0)

    def decide(self, codes, drive=0.0, watch=BOTH):
        if self.nodes is None:
            self.start(codes)
        elif path_codes(codes) != self.path:
            self.settle(codes)
        name = f"step{self.runs:02d}"
        self.runs += 1
        log = self.run(name, step_deck(self.title(name), self.header, self.cells_path, self.vdd, codes, drive,
                                       self.nodes, self.hold(), f"{name}.wave", watch))
        try:
            decision = read_decision(log, self.vdd)
            decision.time, decision.diffs = read_wave((self.folder / f"{name}.wave").read_text())
            decision.one_data, decision.one_error = (bool(decision.diffs[slicer][-1] > 0) for slicer in BOTH)
        except OSError:
            raise BenchError(f"{name} wrote no wave, see {self.folder / name}.log") from None
        except BenchError as error:
            raise BenchError(f"{error}, see {self.folder / name}.log") from None
        self.unresolved += not decision.resolved
        return decision


def path_codes(codes):
    return codes.boost, codes.gain, codes.h1, codes.h2


def path_figures(centre, moved, reversed_centre, untapped):
    """Path gain and centre from the summer output at zero drive, GAIN_PROBE up and with the decisions reversed.

    The tap pairs switch fully, so over both previous decisions each load carries half of a tap's current, and
    the level loops settle on the mean of the summer outputs for the two decisions. That mean is the centre, and
    drive is the pad drive that puts the summer there.
    """
    path_gain = (moved - centre) / GAIN_PROBE
    if not math.isfinite(path_gain) or path_gain <= 0:
        raise BenchError(f"pad to summer gain {path_gain:.4g}")
    middle = (centre + reversed_centre) / 2
    drive = 0.0 if untapped else (middle - centre) / path_gain
    return {"path_gain": path_gain, "centre": middle, "drive": drive, "tap_level": (reversed_centre - centre) / 2}


# flip reading

class Uncertain(Exception):
    """The runs so far do not settle a code's decision."""

    def __init__(self, code):
        super().__init__(f"code {code} is not settled")
        self.code = code


class UnknownOutput(Exception):
    """A ref_dac output that has to be simulated before a decision can be taken from it."""

    def __init__(self, code):
        super().__init__(f"ref_dac output at code {code} is needed")
        self.code = code


@dataclasses.dataclass
class Reading:
    """One run's view of a slicer: its input x (a threshold at the ref pins, or the summer output), its
    decision, and its strongarm's output difference in time. spread bounds the error of x."""
    x: float
    one: bool
    time: np.ndarray
    diff: np.ndarray
    spread: float = 0.0


@dataclasses.dataclass
class Estimate:
    flip: float
    uncertainty: float
    low: float = None
    high: float = None
    slope: tuple = None

    @property
    def bracketed(self):
        return self.low is not None


def at_code(reading, value):
    """A run at the code itself decides it, with the summer output within CENTRED of the centre: the pad
    drive for the centre comes from the runs around it and can miss it by tens of microvolts."""
    offset = reading.spread / RATIO_SPREAD
    return offset <= CENTRED and abs(reading.x - value) <= SAME_OUTPUT + offset


def committed(reading):
    return abs(reading.diff[-1]) >= COMMITTED


def sides(readings, rising):
    """Committed readings along x, each marked True above the flip; one flip only, or the slicer is not
    monotonic.

    rising: the slicer decides one above the flip (the summer output), or below it (a threshold).
    """
    ordered = sorted(filter(committed, readings), key=lambda reading: reading.x)
    above = [reading.one == rising for reading in ordered]
    if any(not later for earlier, later in zip(above, above[1:]) if earlier):
        raise BenchError("the slicer's decisions are not monotonic in its input")
    return ordered, above


def pair_slope(first, second):
    """Output difference per unit of x at common instants, and where both runs are within LINEAR_LIMIT."""
    if first.x == second.x:
        raise BenchError("two readings at the same input")
    start, end = max(first.time[0], second.time[0]), min(first.time[-1], second.time[-1])
    if end <= start:
        raise BenchError("two readings share no time")
    grid = np.arange(start, end, READ_STEP)
    one = np.interp(grid, first.time, first.diff)
    two = np.interp(grid, second.time, second.diff)
    slope = (two - one) / (second.x - first.x)
    linear = (np.abs(one) <= LINEAR_LIMIT) & (np.abs(two) <= LINEAR_LIMIT) & (slope != 0)
    return grid, slope, linear, one


def flip_estimate(readings, rising):
    """The flip interpolated between the two readings nearest it on either side, or beyond the two nearest it.

    The strongarm's output difference is linear in its input until regeneration bends it, so the zero of the
    line through two runs, read at the last instant at which both are still within LINEAR_LIMIT, is the flip.
    """
    # a run repeated at one input adds nothing, and the later one stands
    readings = list({round(reading.x, 9): reading for reading in filter(committed, readings)}.values())
    if len(readings) < 2:
        raise BenchError("a flip needs two readings at different inputs")
    ordered, above = sides(readings, rising)
    if any(above) and not all(above):
        index = above.index(True)
        first, second = ordered[index - 1], ordered[index]
    elif all(above):
        first, second = ordered[0], ordered[1]
    else:
        first, second = ordered[-1], ordered[-2]
    grid, slope, linear, one = pair_slope(first, second)
    if not linear.any():
        raise BenchError("two readings share no instant within the linear limit")
    at = np.nonzero(linear)[0][-1]
    flip = first.x - one[at] / slope[at]
    span = abs(second.x - first.x)
    spread = max(first.spread, second.spread)
    if any(above) and not all(above):
        flip = min(max(flip, first.x), second.x)
        return Estimate(flip, max(SPAN_TRUST * span, FLIP_FLOOR) + spread, first.x, second.x,
                        (grid, slope, linear))
    distance = min(abs(flip - first.x), abs(flip - second.x))
    return Estimate(flip, 3 * SPAN_TRUST * (span + distance) + FLIP_FLOOR + spread, slope=(grid, slope, linear))


def lone_estimate(reading, prior):
    """The flip from one reading and the output difference per unit of x of an earlier pair."""
    grid, slope, linear = prior
    diff = np.interp(grid, reading.time, reading.diff, right=np.nan)
    usable = linear & np.isfinite(diff) & (np.abs(diff) <= LINEAR_LIMIT)
    if not usable.any():
        return None
    at = np.nonzero(usable)[0][-1]
    flip = reading.x - diff[at] / slope[at]
    return Estimate(flip, abs(flip - reading.x) / 2 + FLIP_FLOOR + reading.spread)


class FlipSearch:
    """Runs placed at a slicer's flip: a first step from a lone run, then past each estimate by a guard."""

    def __init__(self, rising, step, guard, prior=None):
        self.rising, self.step, self.guard, self.prior = rising, step, guard, prior
        self.readings = []

    def add(self, reading):
        self.readings.append(reading)

    def estimate(self):
        if len(list(filter(committed, self.readings))) >= 2:
            return flip_estimate(self.readings, self.rising)
        if self.readings and self.prior is not None and committed(self.readings[0]):
            return lone_estimate(self.readings[0], self.prior)
        return None

    def towards(self, reading):
        """+1 if the flip lies above this reading's x."""
        return -1 if reading.one == self.rising else 1

    def side(self, value):
        """True if value certainly lies above the flip, False if below, None if the runs cannot tell yet."""
        if not self.readings:
            return None
        ordered, above = sides(self.readings, self.rising)
        if not ordered:
            return None
        for reading, up in zip(ordered, above):
            if at_code(reading, value):
                return up
        below = [reading.x - reading.spread for reading, up in zip(ordered, above) if not up]
        over = [reading.x + reading.spread for reading, up in zip(ordered, above) if up]
        if below and value <= max(below):
            return False
        if over and value >= min(over):
            return True
        estimate = self.estimate()
        if estimate is not None and abs(value - estimate.flip) > 2 * estimate.uncertainty:
            return value > estimate.flip
        return None

    def proposal(self):
        place = self.placed()
        # a place on top of an earlier run would repeat it, so the run goes a guard past that run instead
        for _ in range(len(self.readings)):
            repeated = [reading for reading in self.readings if abs(reading.x - place) < self.guard / 4]
            if not repeated:
                break
            place = repeated[0].x + self.towards(repeated[0]) * self.guard
        return place

    def placed(self):
        if not self.readings:
            raise BenchError("a search proposes from at least one reading")
        estimate = self.estimate()
        if estimate is None:
            reading = self.readings[-1]
            return reading.x + self.towards(reading) * (self.step if committed(reading) else self.guard)
        if estimate.bracketed:
            toward = 1 if estimate.high - estimate.flip > estimate.flip - estimate.low else -1
            end = estimate.high if toward > 0 else estimate.low
            place = estimate.flip + toward * self.guard
            return place if (end - place) * toward > 0 else (estimate.flip + end) / 2
        nearest_first = min(self.readings, key=lambda reading: abs(reading.x - estimate.flip))
        place = estimate.flip + self.towards(nearest_first) * self.guard
        # an extrapolation from two runs on one side goes no further than four first steps
        reach = 4 * self.step
        return min(max(place, nearest_first.x - reach), nearest_first.x + reach)

    def bracket(self):
        if len(list(filter(committed, self.readings))) < 2:
            return None
        estimate = self.estimate()
        return (estimate.low, estimate.high) if estimate.bracketed else None


class Dac:
    """One ref_dac's outputs by code: simulated ones, and between them a straight line."""

    def __init__(self):
        self.known = {}

    def note(self, code, value):
        if not math.isfinite(value):
            raise BenchError(f"ref_dac output at code {code} is not finite")
        if code in self.known and abs(self.known[code] - value) > SAME_OUTPUT:
            raise BenchError(f"ref_dac output at code {code} read {self.known[code]:.6g} and then {value:.6g} V")
        self.known.setdefault(code, value)

    def step(self):
        if len(self.known) < 2:
            raise BenchError("a ref_dac step needs two codes")
        low, high = min(self.known), max(self.known)
        return (self.known[high] - self.known[low]) / (high - low)

    def guess(self, code):
        if code in self.known:
            return self.known[code]
        codes = sorted(self.known)
        if len(codes) < 2:
            raise BenchError("a ref_dac output is interpolated from two codes")
        below = [c for c in codes if c < code]
        above = [c for c in codes if c > code]
        low, high = (below[-1], above[0]) if below and above else ((codes[0], codes[1]) if not below
                                                                   else (codes[-2], codes[-1]))
        return self.known[low] + (self.known[high] - self.known[low]) * (code - low) / (high - low)

    def value(self, code, near):
        """The output at code; one within DAC_ALLOWANCE steps of any of near must have been simulated."""
        if code in self.known:
            return self.known[code]
        guess = self.guess(code)
        if any(abs(guess - point) <= DAC_ALLOWANCE * abs(self.step()) for point in near):
            raise UnknownOutput(code)
        return guess


def code_decision(search, dac, code):
    """The decision of a slicer at a ref code: one where the threshold lies below the flip."""
    estimate = search.estimate()
    near = [reading.x for reading in search.readings]
    if estimate is not None:
        near += [estimate.flip - 2 * estimate.uncertainty, estimate.flip + 2 * estimate.uncertainty]
    value = dac.value(code, near)
    side = search.side(value)
    if side is None:
        raise Uncertain(code)
    return not side


def muted_trim(search, dac):
    """offset_cal's search on one slicer and its end check, on the decisions that the runs settle."""
    trim = binary_search(lambda code: code_decision(search, dac, code), 8, -128)
    failed = trim in (-128, 127) and calibration_failed(trim, int(code_decision(search, dac, trim)), 1)
    return trim, failed


def placement(dac, target):
    """The simulated code nearest a threshold, and the shift that puts it there."""
    code = min(dac.known, key=lambda known: abs(dac.known[known] - target))
    return code, target - dac.known[code]


def next_plans(searches, dacs, emulations, outputs):
    """None once every emulated search is settled, else each unsettled slicer's next (code, shift, exact).

    outputs(missing) simulates the ref_dac outputs that a decision needs. Once the flip is bracketed, a code
    whose decision is in doubt is run at that code (exact), and otherwise the run goes where the slicer's search
    proposes.
    """
    for _ in range(SEARCH_RUNS):
        uncertain, missing = {}, {}
        for slicer, emulate in emulations.items():
            try:
                emulate()
            except UnknownOutput as need:
                missing[slicer] = need.code
            except Uncertain as need:
                uncertain[slicer] = need.code
        if missing:
            outputs(missing)
            continue
        if not uncertain:
            return None
        plans = {}
        for slicer, code in uncertain.items():
            estimate = searches[slicer].estimate()
            value = dacs[slicer].guess(code)
            tried = any(at_code(reading, value) for reading in searches[slicer].readings)
            if estimate is not None and estimate.bracketed and abs(value - estimate.flip) <= 2 * estimate.uncertainty \
                    and not tried:
                plans[slicer] = (code, 0.0, True)
            else:
                plans[slicer] = (*placement(dacs[slicer], searches[slicer].proposal()), False)
        return plans
    raise BenchError("the ref_dac outputs that the searches need were not settled")


def pin_reading(decision, slicer, shift, offset=0.0, ratio=1.0):
    """A slicer's reading at its ref pins; offset is the summer output's distance from the centre, which the
    ref pair's ratio to the input pair turns into a threshold."""
    reference = decision.ref_data if slicer == "data" else decision.ref_error
    one = decision.one_data if slicer == "data" else decision.one_error
    return Reading(reference + shift - offset / ratio, one, decision.time, decision.diffs[slicer],
                   RATIO_SPREAD * abs(offset) / ratio)


def note_outputs(dacs, codes, found):
    dacs["data"].note(codes.data, found["data"])
    dacs["error"].note(codes.error, found["error"])


def latest_slope(search):
    estimate = search.estimate() if len(search.readings) >= 2 else None
    return estimate.slope if estimate is not None else None


# phases

def muted_phase(circuit_seed, trained, dacs, prior=None):
    """offset_cal with the path muted (gain and taps at 0), each slicer's flip read at its ref pins.

    prior places each slicer's second run: the output difference per volt at the ref pins, from the undrawn die.
    """
    base = Codes(trained["boost"], 0, 0, 0, 0, 0)
    searches = {slicer: FlipSearch(rising=False, step=REF_STEP, guard=REF_GUARD, prior=prior) for slicer in BOTH}
    emulations = {slicer: (lambda slicer=slicer: muted_trim(searches[slicer], dacs[slicer])) for slicer in BOTH}
    plan = {slicer: (0, 0.0, True) for slicer in BOTH}
    watch, centres = BOTH, []

    def outputs(missing):
        codes = dataclasses.replace(base, data=missing.get("data", plan["data"][0]),
                                    error=missing.get("error", plan["error"][0]))
        note_outputs(dacs, codes, circuit_seed.references(codes))

    for _ in range(SEARCH_RUNS):
        codes = dataclasses.replace(base, data=plan["data"][0], error=plan["error"][0],
                                    data_shift=plan["data"][1], error_shift=plan["error"][1])
        decision = circuit_seed.decide(codes, watch=watch)
        note_outputs(dacs, codes, {"data": decision.ref_data, "error": decision.ref_error})
        centres.append(decision.centre)
        for slicer in watch:
            searches[slicer].add(pin_reading(decision, slicer, plan[slicer][1]))
        plans = next_plans(searches, dacs, emulations, outputs)
        if plans is None:
            trims = {slicer: emulations[slicer]() for slicer in BOTH}
            return {"searches": searches, "trims": {slicer: trims[slicer][0] for slicer in BOTH},
                    "failures": [slicer for slicer in BOTH if trims[slicer][1]], "centre": float(np.mean(centres))}
        plan.update(plans)
        watch = tuple(slicer for slicer in BOTH if slicer in plans)
    raise BenchError(f"offset_cal's search was not settled in {SEARCH_RUNS} runs")


def gain_step(gains, last, target, per_code):
    """The gain code whose path gain lies nearest the target in dB, or None and the next code to probe.

    The gain loop walks the code towards its target and stops between two neighbouring codes, so the walk goes
    from the last code probed, by the codes that per_code (nepers a code) predicts, until two neighbours
    bracket the target or an end code falls short of it.
    """
    if any(not (math.isfinite(value) and value > 0) for value in gains.values()):
        raise BenchError("a path gain that is not positive")
    if not per_code > 0:
        raise BenchError(f"a gain of {per_code:.3g} nepers a code")
    up = gains[last] < target
    for neighbour in (last + 1, last - 1):
        if neighbour in gains and (gains[neighbour] < target) != up and (neighbour > last) == up:
            return min((last, neighbour), key=lambda code: abs(math.log(gains[code] / target))), None
    if (up and last == GAIN_CODES - 1) or (not up and last == 0):
        return last, None
    move = max(1, round(abs(math.log(target / gains[last])) / per_code))
    tried = [code for code in gains if (code > last) == up and code != last]
    limit = (min(tried) - 1 if up else max(tried) + 1) if tried else (GAIN_CODES - 1 if up else 0)
    step = last + move if up else last - move
    step = min(step, limit) if up else max(step, limit)
    if step == last:
        step = last + (1 if up else -1)
    return None, step


def own_gain(circuit_seed, base, start, target, per_code):
    """The gain code that this die's training would settle on, and the path there."""
    probes, code = {}, start
    for _ in range(GAIN_TRIES):
        probes[code] = circuit_seed.probe(dataclasses.replace(base, gain=code))
        chosen, code = gain_step({known: found["path_gain"] for known, found in probes.items()}, code, target,
                                 per_code)
        if chosen is not None:
            return chosen, probes[chosen]
    # where the gain falls again at higher codes (a path offset that compresses the summer) the walk need not
    # end between neighbours, so the code probed nearest the target stands
    chosen = min(probes, key=lambda known: abs(math.log(probes[known]["path_gain"] / target)))
    return chosen, probes[chosen]


def drive_for(found, level, driven=()):
    """The pad drive for a summer output: from the two runs nearest it in (drive, summer output) where they lie
    apart, else from the nearest run and the path's small-signal gain, which compresses by some 2 % at 15 mV."""
    points = sorted(dict(driven).items(), key=lambda point: abs(point[1] - level))
    if not points:
        return found["drive"] + (level - found["centre"]) / found["path_gain"]
    drive, summer = points[0]
    if len(points) > 1 and abs(points[1][1] - summer) >= SECANT_SPAN:
        other, other_summer = points[1]
        return drive + (level - summer) * (other - drive) / (other_summer - summer)
    return drive + (level - summer) / found["path_gain"]


def loaded_phase(circuit_seed, base, found, dacs, muted, ratio):
    """The error slicer centred on the path and the data slicer's flip at the pads, at the die's own gain.

    The level loops converge where the error slicer sits at the path's centre, and the data threshold is moved
    from its trim by the error slicer's move from its own trim. A run that moves the pads for the data slicer
    leaves the error slicer off the centre, which its reading takes back through the ref pair's ratio.
    """
    centre, trims = found["centre"], muted["trims"]
    slopes = {slicer: latest_slope(muted["searches"][slicer]) for slicer in BOTH}
    data_prior = None
    if slopes["data"] is not None:
        grid, slope, linear = slopes["data"]
        data_prior = (grid, -slope / ratio, linear)
    error = FlipSearch(rising=False, step=REF_STEP, guard=REF_GUARD, prior=slopes["error"])
    error_first = muted["searches"]["error"].estimate().flip + (centre - muted["centre"]) / ratio
    data_first = muted["searches"]["data"].estimate().flip

    def centred(one_at):
        return centred_code(one_at, trims["error"])

    emulations = {"error": lambda: centred(lambda code: code_decision(error, dacs["error"], code))}
    error_plan = (*placement(dacs["error"], error_first), False)
    data, data_code, settled, driven = None, None, None, []

    def outputs(missing):
        codes = dataclasses.replace(base, data=data_code, error=missing["error"])
        note_outputs(dacs, codes, circuit_seed.references(codes))

    for _ in range(2 * SEARCH_RUNS):
        estimate = error.estimate()
        flip = estimate.flip if estimate is not None else error_first
        guessed = settled
        if guessed is None:
            guessed = centred(lambda code: dacs["error"].guess(code) < flip)
        code = final_data_code(trims["data"], trims["error"], guessed)
        if code != data_code:
            data_code = code
            data = FlipSearch(rising=True, step=PAD_STEP, guard=PAD_GUARD, prior=data_prior)
        bracket = data.bracket()
        if settled is not None and bracket is not None and bracket[1] - bracket[0] <= 2 * RESOLUTION * (1 + 1e-9):
            result = data.estimate()
            return {"centred": settled, "final": data_code, "flip": result.flip,
                    "resolution": (bracket[1] - bracket[0]) / 2}

        if data.readings:
            level = data.proposal()
        else:
            level = muted["centre"] + ratio * (dacs["data"].guess(data_code) - data_first)
        watch = ("data",) if settled is not None else BOTH
        if settled is None and error_plan[2]:
            level = centre
        offset = level - centre
        error_shift = error_plan[1] + (0.0 if error_plan[2] else offset / ratio)
        codes = dataclasses.replace(base, data=data_code, error=error_plan[0], error_shift=error_shift)
        drive = drive_for(found, level, driven)
        decision = circuit_seed.decide(codes, drive, watch=watch)
        driven.append((drive, decision.centre))
        note_outputs(dacs, codes, {"data": decision.ref_data, "error": decision.ref_error})
        data.add(Reading(decision.centre, decision.one_data, decision.time, decision.diffs["data"]))
        if settled is None:
            error.add(pin_reading(decision, "error", error_shift, decision.centre - centre, ratio))
            plans = next_plans({"error": error}, dacs, emulations, outputs)
            if plans is None:
                settled = emulations["error"]()
            else:
                error_plan = plans["error"]
    raise BenchError(f"the loaded searches were not settled in {2 * SEARCH_RUNS} runs")


def pad_flip(circuit_seed, codes, found):
    """The data slicer's flip at the pads, as summer output, to within RESOLUTION."""
    search = FlipSearch(rising=True, step=PAD_STEP, guard=PAD_GUARD)
    level, references, driven = found["centre"], [], []
    for _ in range(SEARCH_RUNS):
        drive = drive_for(found, level, driven)
        decision = circuit_seed.decide(codes, drive, watch=("data",))
        driven.append((drive, decision.centre))
        references.append(decision.ref_data)
        search.add(Reading(decision.centre, decision.one_data, decision.time, decision.diffs["data"]))
        bracket = search.bracket()
        if bracket is not None and bracket[1] - bracket[0] <= 2 * RESOLUTION * (1 + 1e-9):
            estimate = search.estimate()
            return {"flip": estimate.flip, "ref_data": references[0], "slope": estimate.slope}
        level = search.proposal()
    raise BenchError(f"the data slicer's flip was not bracketed in {SEARCH_RUNS} runs")


def input_ratio(low, high):
    """Volts of threshold at the slicer input per volt of ref_dac output, from the flips at two codes."""
    span = high["ref_data"] - low["ref_data"]
    if abs(span) < 1e-3:
        raise BenchError(f"the two ref_dac codes are {span * 1e3:.3g} mV apart")
    ratio = (high["flip"] - low["flip"]) / span
    if not 0.5 < ratio < 1.5:
        raise BenchError(f"the ref pair moves the threshold by {ratio:.3g} of its input")
    return ratio


def level_step(dacs):
    """The error ref_dac's mean step over the trained levels, on which the gain loop's target is counted."""
    return (dacs["error"].known[LEVEL_CODES] - dacs["error"].known[-LEVEL_CODES]) / (2 * LEVEL_CODES)


def level_outputs(circuit_seed, base, dacs):
    # the first operating point is solved at mid code: at ff seeds 18 and 20 found none from scratch at code 40
    for code in (0, LEVEL_CODES, -LEVEL_CODES):
        codes = dataclasses.replace(base, data=code, error=code)
        note_outputs(dacs, codes, circuit_seed.references(codes))


def nominal(folder, header, cells, vdd, trained, codes=(-8, 8)):
    """The undrawn die at the trained codes: its path gain and level step, which set each seed's own gain, the
    gain a code around the trained one, and the ref pair's ratio to the input pair from its flips at two codes
    (the ref pair sits lower than the input pair and has less gm)."""
    circuit_seed = Seed(folder, header, cells, vdd, 0, sigma_one_fin=0.0)
    dacs = {slicer: Dac() for slicer in BOTH}
    level_outputs(circuit_seed, Codes(trained["boost"], 0, 0, 0, 0, 0), dacs)
    base = loaded_codes(trained, 0, 0)
    other = trained["gain"] + (2 if trained["gain"] < GAIN_CODES - 2 else -2)
    beside = circuit_seed.probe(dataclasses.replace(base, gain=other))
    found = circuit_seed.probe(base)
    per_code = math.log(beside["path_gain"] / found["path_gain"]) / (other - trained["gain"])
    low, high = (pad_flip(circuit_seed, dataclasses.replace(base, data=code), found) for code in codes)
    ratio = input_ratio(low, high)
    grid, slope, linear = high["slope"]
    return {"path_gain": found["path_gain"], "step": level_step(dacs), "per_code": per_code, "ratio": ratio,
            "prior": (grid, -ratio * slope, linear), "runs": circuit_seed.runs}


def loaded_codes(trained, data, error):
    return Codes(trained["boost"], trained["gain"], trained["h1"], trained["h2"], data, error)


def run_seed(folder, header, cells, vdd, trained, undrawn, seed, sigma_one_fin=SIGMA_ONE_FIN, planted=None):
    circuit_seed = Seed(folder, header, cells, vdd, seed, sigma_one_fin, planted)
    dacs = {slicer: Dac() for slicer in BOTH}
    level_outputs(circuit_seed, Codes(trained["boost"], 0, 0, 0, 0, 0), dacs)
    muted = muted_phase(circuit_seed, trained, dacs, undrawn["prior"])

    # the gain loop holds the data level at 40 of the die's own error ref_dac steps, so the die settles where
    # its path gain over its step meets the undrawn die's at the trained code
    step = level_step(dacs)
    target = undrawn["path_gain"] * step / undrawn["step"]
    base = loaded_codes(trained, 0, 0)
    gain, found = own_gain(circuit_seed, base, trained["gain"], target, undrawn["per_code"])
    if found["path_gain"] < LEAST_PATH_GAIN:
        raise BenchError(f"pad to summer gain {found['path_gain']:.4g} at gain code {gain} is too small to search on")
    loaded = loaded_phase(circuit_seed, dataclasses.replace(base, gain=gain), found, dacs, muted, undrawn["ratio"])

    before = dacs["data"].known[0] - muted["searches"]["data"].estimate().flip
    return {"seed": seed, "trim_data": muted["trims"]["data"], "trim_error": muted["trims"]["error"],
            "centred_error": loaded["centred"], "final_data": loaded["final"], "failures": muted["failures"],
            "gain_code": gain, "path_gain": found["path_gain"], "target_gain": target, "step": step,
            "centre": found["centre"], "offset": loaded["flip"] - found["centre"], "resolution": loaded["resolution"],
            "before": before, "runs": circuit_seed.runs, "operating_points": circuit_seed.operating_points,
            "unresolved": circuit_seed.unresolved}


def measured_seed(*args, **kwargs):
    """run_seed, or the seed and the reason that it has no figure."""
    try:
        return run_seed(*args, **kwargs)
    except BenchError as error:
        return {"seed": args[6], "unmeasured": str(error)}


# report

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def table(results, ratio):
    lines = ["seed gain_code path_gain trim_data trim_error centred_error final_data offset_mv before_trim_mv "
             "resolution_mv runs operating_points unresolved failed"]
    for r in results:
        if "unmeasured" in r:
            lines.append(f"{r['seed']} unmeasured: {r['unmeasured']}")
            continue
        lines.append(f"{r['seed']} {r['gain_code']} {r['path_gain']:.4f} {r['trim_data']} {r['trim_error']} "
                     f"{r['centred_error']} {r['final_data']} {r['offset'] * 1e3:.3f} {r['before'] * ratio * 1e3:.2f} "
                     f"{r['resolution'] * 1e3:.3f} {r['runs']} {r['operating_points']} {r['unresolved']} "
                     f"{','.join(r['failures']) or '-'}")
    return "\n".join(lines) + "\n"


def summary(results, ratio):
    """Figures over the seeds; ratio takes the before-trim thresholds from the ref_dac to the slicer input.

    A seed without a figure leaves offset_max_mv out, so that the row fails, and is counted in seeds.
    """
    measured = [r for r in results if "unmeasured" not in r]
    figures = {"seeds": len(results), "unmeasured_seeds": len(results) - len(measured)}
    if not measured:
        return figures
    offsets = [r["offset"] * 1e3 for r in measured]
    worst, index = worst_offset(offsets)
    before = [r["before"] * ratio * 1e3 for r in measured]
    if figures["unmeasured_seeds"] == 0:
        figures.update({"worst_seed": measured[index]["seed"], "offset_max_mv": worst})
    else:
        figures["offset_max_measured_mv"] = worst
    spread = len(offsets) > 1
    figures.update({
        "offset_mean_mv": float(np.mean(offsets)),
        "offset_sigma_mv": float(np.std(offsets, ddof=1)) if spread else 0.0,
        "offset_before_trim_sigma_mv": float(np.std(before, ddof=1)) if spread else 0.0,
        "calibration_failures": sum(len(r["failures"]) for r in measured),
        "unresolved_decisions": sum(r["unresolved"] for r in measured),
        "resolution_mv": max(r["resolution"] for r in measured) * 1e3,
        "gain_code_min": min(r["gain_code"] for r in measured),
        "gain_code_max": max(r["gain_code"] for r in measured),
        "decisions_per_seed": float(np.mean([r["runs"] for r in measured])),
        "ref_to_input_ratio": ratio})
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(lane.CORNERS))
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/slicer_offset")))
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="the first N seeds only, while working")
    args = parser.parse_args()
    if not 1 <= args.seeds <= len(SEEDS):
        parser.error(f"--seeds takes 1 to {len(SEEDS)}")
    seeds = SEEDS[:args.seeds]

    run_dir = pathlib.Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER"):
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        header, netlist, vdd = lane.own_header(run_dir, args.corner, float(os.environ.get("WIRE_SCALE", "1")))
    print(f"seed list: {' '.join(str(seed) for seed in seeds)}")
    print(f"sigma_vth_one_fin_mv = {SIGMA_ONE_FIN * 1e3:g}")

    started = child_seconds()
    try:
        cells = subcircuits(netlist.read_text())
        check_cells(cells)
        trained = train(run_dir, args.corner)
        print(f"training_cpu_seconds = {child_seconds() - started:.0f}")
        for key in TRAINED_RANGES:
            print(f"{key}_code = {trained[key]}")
        undrawn = nominal(run_dir / "undrawn", header, cells, vdd, trained)
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
            results = list(pool.map(lambda seed: measured_seed(run_dir / f"seed{seed:02d}", header, cells, vdd,
                                                               trained, undrawn, seed), seeds))
        figures = summary(results, undrawn["ratio"])
    except BenchError as error:
        print(f"slicer_offset: {error}", file=sys.stderr)
        sys.exit(1)
    cpu = child_seconds() - started
    (run_dir / "slicer_offset_seeds.txt").write_text(table(results, undrawn["ratio"]))

    for r in results:
        if "unmeasured" in r:
            print(f"seed {r['seed']} has no figure: {r['unmeasured']}", file=sys.stderr)
            continue
        for slicer in r["failures"]:
            print(f"calibration failure: seed {r['seed']}, the {slicer} slicer ended at an end of its range")
    if "worst_seed" in figures:
        print(f"worst seed: {figures.pop('worst_seed')}")
    print(f"undrawn_path_gain = {undrawn['path_gain']:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_seconds = {cpu:.0f}")


if __name__ == "__main__":
    main()
