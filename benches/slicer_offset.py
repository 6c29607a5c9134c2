#!/usr/bin/env python3
"""Slicer offset after trim, from the pads to one DFE half, over seeded threshold mismatch."""

import argparse
import concurrent.futures
import dataclasses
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

import lane  # noqa: E402

SEEDS = list(range(1, 31))
SIGMA_ONE_FIN = 20e-3
WORKERS = 2

# boost and gain trained on the model in the sign-off run of commit 994a482; boost does not reach DC
TRAINED = {"tt": {"boost": 7, "gain": 18}, "ss": {"boost": 4, "gain": 22}, "ff": {"boost": 7, "gain": 27}}

# every instance gets its own renamed copy of its cell, so its draws are its own
INSTANCES = [("bias", "bias"), ("term", "rx_term"), ("ctle", "ctle"), ("gdac", "vga_dac"), ("vga", "vga"),
             ("tap1", "tap_dac"), ("tap2", "tap_dac"), ("sum", "dfe_summer"), ("refd", "ref_dac"),
             ("refe", "ref_dac"), ("data", "slicer"), ("err", "slicer")]
LOAD_FILES = ["rx_lane", "rx_frontend", "dfe_half"]
LOAD_NETS = ["tp", "tn", "vp", "vn", "sump", "sumn", "ck0", "qe", "qbe", "ee"]

UI = lane.UI
REFERENCE_CURRENT = 50e-6
SOURCE_OHMS = 50
CLOCK_OHMS = 50
CLOCK_EDGE = 20e-12
CLOCK_DELAY = 2e-12
READ_BEFORE_FALL = 1.5e-12

# against a 1 ps maximum step the flip moved by 0.25 mV at 5 ps and by 7 mV at 20 ps
MAX_STEP = 2e-12
CODE_STEPS = 8

# pad search: the first bracket is 4 mV at the slicer input, widened 4 times a try up to 64 mV, then halved
# until it is 0.5 mV wide, which gives the flip to 0.25 mV
BRACKET_START = 4e-3
BRACKET_LIMIT = 64e-3
BRACKET_WIDTH = 0.5e-3
HALVINGS = 12
GAIN_PROBE = 5e-3
LEAST_PATH_GAIN = 0.02

# a split outside 40 to 60 % at an end code fails calibration
SPLIT_LOW = 0.4
SPLIT_HIGH = 0.6

# output latches, started at their midpoint: held at either rail they moved the flip by 0.5 mV (seed 1, ss)
LATCHES = ["qe", "qbe", "ee", "eeb"]
LATCH_SPLIT = 0.2

# nodes that sources set, left out of the node sets
DRIVEN = re.compile(r"^(vdd|vrs|cks|sp|sn|resolved|boost\d|gain\d|refd\d|refe\d)$")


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


def all_copies(cells):
    result = []
    for instance, cell in INSTANCES:
        result += copies(cells, cell, instance)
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


# bench circuit

@dataclasses.dataclass(frozen=True)
class Codes:
    boost: int
    gain: int
    data: int
    error: int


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


def read_time():
    return CLOCK_DELAY + UI - READ_BEFORE_FALL


def circuit(vdd, codes, drive):
    pins = {}
    pins.update({f"boost{bit}": level for bit, level in enumerate(unsigned_bits(codes.boost, 3))})
    pins.update({f"gain{bit}": level for bit, level in enumerate(unsigned_bits(codes.gain, 6))})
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

* taps at code 0 carry no current, and the summer's decision inputs sit at the rails
Xtap1 0 0 0 0 0 0 ih1pe ih1ne ih1po ih1no ib_tap1 vdd 0 tap_dac_tap1
Xtap2 0 0 0 0 0 0 ih2pe ih2ne ih2po ih2no ib_tap2 vdd 0 tap_dac_tap2
Xsum vp vn vdd 0 vdd 0 ih1pe ih1ne ih2pe ih2ne sump sumn ib_sume vdd 0 dfe_summer_sum
Xrefd {refs['refd']} rdp rdn ib_refde vdd 0 ref_dac_refd
Xrefe {refs['refe']} rep ren ib_refee vdd 0 ref_dac_refe
Xdata sump sumn rdp rdn ck0 qe qbe vdd 0 slicer_data
Xerr sump sumn rep ren ck0 ee eeb vdd 0 slicer_err

{long_net_loads()}

* stop once each strongarm has regenerated and its output has followed to within 10 % of vdd, which nothing
* later in the clock phase can undo. q alone will not do, because it can start at either rail.
Bresolved resolved 0 V = {resolved('xdata', 'qe', vdd)} * {resolved('xerr', 'ee', vdd)}

* bench clock from 50 ohm in place of the clock_buffer, whose 20 devices would cost every decision and whose
* ac coupling finds no operating point
Vclk cks 0 pulse(0 {vdd} {CLOCK_DELAY:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {UI - CLOCK_EDGE:.6e} {2 * UI:.6e})
Rclk cks ck0 {CLOCK_OHMS}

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
    items = [f"v({name})={value:.7g}" for name, value in sorted(values.items())]
    return "\n".join(".nodeset " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)) + "\n"


def start_deck(title, header, cells_path, vdd, codes):
    """An operating point alone, to seed the node sets of the first decision."""
    return f"""{title}
.include {header}
.include {cells_path}
{circuit(vdd, codes, 0.0)}
.control
option noinit
op
print all > nodes.txt
echo finished
.endc
.end
"""


def step_deck(title, header, cells_path, vdd, codes, drive, nodes, gain_probe):
    probe = ""
    if gain_probe:
        probe = f"""alter vstim dc = {drive + GAIN_PROBE:.9e}
op
let centre = v(sump) - v(sumn)
echo moved $&centre
destroy all
alter vstim dc = {drive:.9e}
"""
    at = read_time()
    return f"""{title}
.include {header}
.include {cells_path}
{circuit(vdd, codes, drive)}
{node_sets(nodes, codes, vdd) if nodes else ''}
.control
option noinit
op
print all > nodes.txt
let centre = v(sump) - v(sumn)
let ref_data = v(rdp) - v(rdn)
let ref_error = v(rep) - v(ren)
echo state $&centre $&ref_data $&ref_error
destroy all
{probe}stop when v(resolved) > 0.5
tran 1p {at:.6e} 0 {MAX_STEP:g}
let last = length(time) - 1
let q_data = v(qe)[last]
let q_error = v(ee)[last]
let ended = time[last]
echo decision $&q_data $&q_error $&ended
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
    moved: float = float("nan")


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
    for name in ["sump", "sumn"] + LATCHES:
        if name not in nodes:
            raise BenchError(f"the operating point lists no node {name}")
    return nodes


def read_decision(log, vdd, gain_probe):
    centre, ref_data, ref_error = values_after(log, "state", 3)
    q_data, q_error, ended = values_after(log, "decision", 3)
    if not 0 < ended <= read_time() * (1 + 1e-6):
        raise BenchError(f"the decision transient ended at {ended:.4g} s")
    for q in (q_data, q_error):
        if not -0.05 * vdd < q < 1.05 * vdd:
            raise BenchError(f"a slicer output of {q:.4g} V is off the rails")
    decision = Decision(centre, ref_data, ref_error, q_data > vdd / 2, q_error > vdd / 2)
    if gain_probe:
        decision.moved = values_after(log, "moved", 1)[0]
    return decision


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
        self.nodes = None
        self.runs = 0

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

    def decide(self, codes, drive=0.0, gain_probe=False):
        if self.nodes is None:
            self.run("start", start_deck(f"slicer_offset seed {self.seed} start", self.header, self.cells_path,
                                         self.vdd, codes))
        name = f"step{self.runs:02d}"
        self.runs += 1
        log = self.run(name, step_deck(f"slicer_offset seed {self.seed} {name}", self.header, self.cells_path,
                                       self.vdd, codes, drive, self.nodes, gain_probe))
        for output, complement in zip(LATCHES[::2], LATCHES[1::2]):
            if abs(self.nodes[output] - self.nodes[complement]) > LATCH_SPLIT * self.vdd:
                raise BenchError(f"the {output} latch left its midpoint at the operating point, see "
                                 f"{self.folder / name}.log")
        try:
            return read_decision(log, self.vdd, gain_probe)
        except BenchError as error:
            raise BenchError(f"{error}, see {self.folder / name}.log") from None


# searches

def calibrate(decide, trained):
    """offset_cal's search of both slicers with the path muted, then the error slicer's at the trained gain.

    decide(codes) returns one Decision. The transient has no noise, so one decision stands for a step's split.
    """
    search_data = search_error = 0x80
    muted = []
    for step in range(CODE_STEPS):
        codes = Codes(trained["boost"], 0, signed_code(search_data), signed_code(search_error))
        decision = decide(codes)
        muted.append((codes, decision))
        search_data = search_step(search_data, step, decision.one_data)
        search_error = search_step(search_error, step, decision.one_error)
    trim_data, trim_error = signed_code(search_data), signed_code(search_error)

    failures = []
    if trim_data in (-128, 127) or trim_error in (-128, 127):
        check = decide(Codes(trained["boost"], 0, trim_data, trim_error))
        for slicer, code, one in [("data", trim_data, check.one_data), ("error", trim_error, check.one_error)]:
            if calibration_failed(code, int(one), 1):
                failures.append(slicer)

    # the level loops converge where the error slicer sits at the path's centre
    loaded = []

    def one_at(code):
        decision = decide(Codes(trained["boost"], trained["gain"], trim_data, code))
        loaded.append(decision)
        return decision.one_error

    centred = centred_code(one_at, trim_error)

    # before trim: the data threshold at mid code against the muted centre, to half a ref step, in ref_dac volts
    first, second = muted[0], muted[1]
    ref_step = (second[1].ref_data - first[1].ref_data) / (second[0].data - first[0].data)
    last = [decision for codes, decision in muted if codes.data == trim_data]
    if last:
        before = first[1].ref_data - (last[0].ref_data + ref_step / 2)
    else:
        below = [decision for codes, decision in muted if codes.data == trim_data + 1][0]
        before = first[1].ref_data - (below.ref_data - ref_step / 2)
    return {"trim_data": trim_data, "trim_error": trim_error, "centred_error": centred,
            "failures": failures, "before": before, "ref_step": ref_step,
            "muted_centre": first[1].centre, "loaded_centre": loaded[0].centre}


def threshold_search(probe, first, path_gain):
    """The slicer input at which the data decision flips, bracketed from zero drive and then halved.

    probe(drive) returns (slicer input, one); first is the result at zero drive.
    """
    if not math.isfinite(path_gain) or abs(path_gain) < LEAST_PATH_GAIN:
        raise BenchError(f"pad to summer gain {path_gain:.4g} is too small to search on")
    centre, one_at_centre = first
    points = [(0.0, centre, one_at_centre)]
    side = -1 if one_at_centre else 1
    width = BRACKET_START
    far = None
    while width <= BRACKET_LIMIT * (1 + 1e-9):
        drive = side * width / path_gain
        level, one = probe(drive)
        points.append((drive, level, one))
        if one != one_at_centre:
            far = (drive, level, one)
            break
        width *= 4
    if far is None:
        level = max(points, key=lambda point: abs(point[1] - centre))[1]
        return {"offset": level - centre, "resolution": float("inf"), "bracketed": False, "probes": len(points)}

    near = (points[-2][0], points[-2][1])
    low, high = ((far[0], far[1]), near) if one_at_centre else (near, (far[0], far[1]))
    for _ in range(HALVINGS):
        if abs(high[1] - low[1]) <= BRACKET_WIDTH:
            break
        drive = (low[0] + high[0]) / 2
        level, one = probe(drive)
        points.append((drive, level, one))
        if one:
            high = (drive, level)
        else:
            low = (drive, level)
    if high[1] <= low[1]:
        raise BenchError("the data slicer's decisions are not monotonic in its input")
    return {"offset": (high[1] + low[1]) / 2 - centre, "resolution": (high[1] - low[1]) / 2, "bracketed": True,
            "probes": len(points)}


def pad_threshold(circuit_seed, codes):
    """The data slicer's flip at the pads with these codes in place, and the centre it is taken against."""
    zero = circuit_seed.decide(codes, 0.0, gain_probe=True)
    path_gain = (zero.moved - zero.centre) / GAIN_PROBE

    def probe(drive):
        decision = circuit_seed.decide(codes, drive)
        return decision.centre, decision.one_data

    result = threshold_search(probe, (zero.centre, zero.one_data), path_gain)
    result.update({"path_gain": path_gain, "centre": zero.centre, "ref_data": zero.ref_data})
    return result


def input_ratio(low, high):
    """Volts of threshold at the slicer input per volt of ref_dac output, from the flips at two codes."""
    for flip in (low, high):
        if not flip["bracketed"]:
            raise BenchError("a flip of the undrawn circuit lies beyond the search")
    span = high["ref_data"] - low["ref_data"]
    if abs(span) < 1e-3:
        raise BenchError(f"the two ref_dac codes are {span * 1e3:.3g} mV apart")
    ratio = ((high["centre"] + high["offset"]) - (low["centre"] + low["offset"])) / span
    if not 0.5 < ratio < 1.5:
        raise BenchError(f"the ref pair moves the threshold by {ratio:.3g} of its input")
    return ratio


def nominal_ratio(folder, header, cells, vdd, trained, codes=(-8, 8)):
    """input_ratio on the undrawn circuit: the ref pair sits lower than the input pair and has less gm."""
    circuit_seed = Seed(folder, header, cells, vdd, 0, sigma_one_fin=0.0)
    low, high = (pad_threshold(circuit_seed, Codes(trained["boost"], trained["gain"], code, 0)) for code in codes)
    return input_ratio(low, high)


def run_seed(folder, header, cells, vdd, trained, seed, sigma_one_fin=SIGMA_ONE_FIN, planted=None):
    circuit_seed = Seed(folder, header, cells, vdd, seed, sigma_one_fin, planted)
    result = calibrate(circuit_seed.decide, trained)
    result["final_data"] = final_data_code(result["trim_data"], result["trim_error"], result["centred_error"])
    codes = Codes(trained["boost"], trained["gain"], result["final_data"], result["centred_error"])
    result.update(pad_threshold(circuit_seed, codes))
    result.update({"seed": seed, "runs": circuit_seed.runs})
    return result


# report

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def table(results, ratio):
    lines = ["seed trim_data trim_error centred_error final_data offset_mv before_trim_mv resolution_mv "
             "path_gain runs failed"]
    for r in results:
        lines.append(f"{r['seed']} {r['trim_data']} {r['trim_error']} {r['centred_error']} {r['final_data']} "
                     f"{r['offset'] * 1e3:.3f} {r['before'] * ratio * 1e3:.2f} {r['resolution'] * 1e3:.3f} "
                     f"{r['path_gain']:.4f} {r['runs']} {','.join(r['failures']) or '-'}")
    return "\n".join(lines) + "\n"


def summary(results, ratio):
    """Figures over the seeds; ratio takes the before-trim thresholds from the ref_dac to the slicer input."""
    failures = sum(len(r["failures"]) for r in results)
    offsets = [r["offset"] * 1e3 for r in results]
    worst, index = worst_offset(offsets)
    before = [r["before"] * ratio * 1e3 for r in results]
    return {"worst_seed": results[index]["seed"], "offset_max_mv": worst,
            "offset_mean_mv": float(np.mean(offsets)), "offset_sigma_mv": float(np.std(offsets, ddof=1)),
            "offset_before_trim_sigma_mv": float(np.std(before, ddof=1)),
            "seeds": len(results), "calibration_failures": failures,
            "resolution_mv": max([r["resolution"] for r in results if r["bracketed"]] or [BRACKET_LIMIT]) * 1e3,
            "ref_to_input_ratio": ratio}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(lane.CORNERS))
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/slicer_offset")))
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args()

    run_dir = pathlib.Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER"):
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        header, netlist, vdd = lane.own_header(run_dir, args.corner, float(os.environ.get("WIRE_SCALE", "1")))
    trained = TRAINED[args.corner]
    print(f"seed list: {' '.join(str(seed) for seed in SEEDS)}")
    print(f"sigma_vth_one_fin_mv = {SIGMA_ONE_FIN * 1e3:g}")
    print(f"gain_code = {trained['gain']}")

    started = child_seconds()
    try:
        cells = subcircuits(netlist.read_text())
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
            ratio = pool.submit(nominal_ratio, run_dir / "undrawn", header, cells, vdd, trained)
            jobs = [pool.submit(run_seed, run_dir / f"seed{seed:02d}", header, cells, vdd, trained, seed)
                    for seed in SEEDS]
            results = [job.result() for job in jobs]
            ratio = ratio.result()
        figures = summary(results, ratio)
    except BenchError as error:
        print(f"slicer_offset: {error}", file=sys.stderr)
        sys.exit(1)
    cpu = child_seconds() - started
    (run_dir / "slicer_offset_seeds.txt").write_text(table(results, ratio))

    for r in results:
        for slicer in r["failures"]:
            print(f"calibration failure: seed {r['seed']}, the {slicer} slicer ended at an end of its range")
        if not r["bracketed"]:
            print(f"offset beyond the search: seed {r['seed']}, at least {abs(r['offset']) * 1e3:.1f} mV")
    print(f"worst seed: {figures.pop('worst_seed')}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_seconds = {cpu:.0f}")


if __name__ == "__main__":
    main()
