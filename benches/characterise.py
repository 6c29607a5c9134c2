#!/usr/bin/env python3
"""Characterise the receiver's blocks in ngspice at one corner for the behavioural model."""

import argparse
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
from lane import CORNERS, LEAVES  # noqa: E402
from lane_measure import prbs7  # noqa: E402

LEVELS = ["rx_frontend", "dfe_half"]


UI = 1.0 / 14e9
REFERENCE_CURRENT = 50e-6
SLICERS = ["data_even", "error_even", "data_odd", "error_odd"]
SHORT = {"data_even": "de", "error_even": "ee", "data_odd": "do", "error_odd": "eo"}
# the error slicers' output latch, as dfe_half calls it
ERROR_SLICER_PARAMS = {"clear_qb_fins": 24}


def slicer_call(slicer):
    """The slicer cell with the parameters that dfe_half gives this slicer."""
    if slicer.startswith("error"):
        return "slicer " + " ".join(f"{key}={value}" for key, value in ERROR_SLICER_PARAMS.items())
    return "slicer"

FREQ_POINTS = 1001
FREQ_STOP = 50e9
CTLE_LOAD_GAIN = 32
# the boost code moves the input impedance by under 0.2 % to 14 GHz, so one code serves the pulse
ZIN_BOOST = 4
TAP_CODES = [-31, -10, 0, 10, 31]
TAP_MAGNITUDES = list(range(1, 32))
GAIN_CODES = list(range(64))
COMPRESSION_CODES = list(range(7, 64, 8))
COMPRESSION_STEP = 0.01
# noise is taken at the top codes, where the front end has its highest gain and peaking
NOISE_BOOST = 7
NOISE_GAIN = 63

CLOCK_SWING = 0.1
CLOCK_COMMON = 0.35
CLOCK_EDGE = 20e-12
CLOCK_FIRST = 50e-12
OFFSET_SPAN = 0.04
OFFSET_STEPS = 9
INSTANT_CENTRE = 45e-12
INSTANT_SPAN = 40e-12
INSTANT_STEPS = 8
REF_TEST_CODE = {"data_even": 40, "data_odd": 40, "error_even": -40, "error_odd": -40}
REF_NOMINAL = 2e-3
THRESHOLD_SPAN = 0.09
THRESHOLD_STEPS = 9
STEP_AMPLITUDE = 0.05
STEP_WIDTH = 1.5e-12
WINDOW_START = 115e-12
WINDOW_RAMP = 5e-12
WINDOW_FLAT = 20e-12
SAW_WRAP = 120e-12
PHASE_END = 150e-12

WORD_BITS = 32
STREAM_LEVEL = 0.05
ERROR_STREAM_SHIFT = 64
# the first word reaches back to the second bit the slicers launch, since the retiming adds a clock cycle
RESET_CYCLE = 7
RESET_AFTER_EDGE = 110e-12
RESET_RAMP = 20e-12
RESET_CLEARANCE = 0.3 * UI
WORD_CYCLES = 18
READ_AFTER_EDGE = 150e-12
OUTPUT_LOAD = lane.OUTPUT_LOAD
LATENCY_STEP = 4e-12

DRIVER_LEVEL = 0.4
DRIVER_OHMS = 50.0
# a long run of ones puts about this much across the pads, so a code that compresses only beyond it never does in use
COMPRESSION_SWEEP = DRIVER_LEVEL
DRIVER_PAD = 200e-15
DRIVER_EDGE = 20e-12
PULSE_DT = 1e-12
PULSE_LENGTH = 12e-9

REQUIRED = ["corner", "ui", "freq", "ctle", "vga", "tap_step h1", "tap_step h2", "ref_step",
            "slicer_offset data_even", "slicer_offset data_odd", "slicer_offset error_even",
            "slicer_offset error_odd", "clock_delay even", "clock_delay odd", "compression_1db",
            "noise_rms", "latency_bits"]


class CharacteriseError(Exception):
    pass


# corner set-up

def own_header(run_dir, corner, wire_scale):
    if not os.environ.get("PDK_ROOT"):
        raise CharacteriseError("PDK_ROOT is not set; the models are read from $PDK_ROOT/asap7")
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "asap7/models/ngspice" / CORNERS[corner]["model"]
    if not models.is_file():
        raise CharacteriseError(f"no model file {models}")
    return lane.own_header(run_dir, corner, wire_scale)


def setup(run_dir, corner):
    run_dir.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("PDK_ROOT"):
        raise CharacteriseError("PDK_ROOT is not set; the OSDI models are read from $PDK_ROOT/asap7")
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "asap7/models/osdi/bsimcmg.osdi"
    (run_dir / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    if os.environ.get("SIGNOFF_HEADER"):
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        header, netlist, vdd = own_header(run_dir, corner, float(os.environ.get("WIRE_SCALE", "1")))
    return header, netlist, vdd


CPU_SECONDS = {}


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(run_dir, name, deck):
    (run_dir / f"{name}.sp").write_text(deck)
    started = child_seconds()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, capture_output=True, text=True)
    CPU_SECONDS[name] = child_seconds() - started
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise CharacteriseError(f"ngspice failed on {name} (exit {result.returncode}), see {run_dir / name}.log")
    fatal = [line for line in log.splitlines()
             if re.search(r"\berror\b|doAnalyses|aborted|timestep too small", line, re.I)
             and not line.lower().startswith("warning")]
    if fatal:
        raise CharacteriseError(f"ngspice reported '{fatal[0].strip()}' on {name}, see {run_dir / name}.log")
    return log


# deck pieces

def rails(value, width, vdd):
    return [vdd if (value >> bit) & 1 else 0.0 for bit in range(width)]


def sign_magnitude(value):
    if not -31 <= value <= 31:
        raise CharacteriseError(f"tap code {value} is out of range")
    return abs(value) | (32 if value < 0 else 0)


def twos_complement(value):
    if not -128 <= value <= 127:
        raise CharacteriseError(f"ref code {value} is out of range")
    return value & 0xFF


def code_sources(name, width):
    return "\n".join(f"V{name}{bit} {name}{bit} 0 dc 0" for bit in range(width))


def alter_code(name, value, width, vdd):
    return "\n".join(f"alter v{name}{bit} dc = {level:g}" for bit, level in enumerate(rails(value, width, vdd)))


def includes(header, netlist, levels=LEVELS):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'circuits' / level}.sp" for level in levels]
    return "\n".join(lines)


def lane_loads(nets):
    """The lane's own long-net loads on the nets that a bench holds, as rx_lane places them."""
    text = (ROOT / "circuits/rx_lane.sp").read_text()
    lines = []
    for name, node, value in re.findall(r"^(C\S+)\s+(\S+)\s+vss\s+(\S+)\s*$", text, re.MULTILINE):
        if node in nets:
            lines.append(f"{name} {node} 0 {value}")
    return "\n".join(lines)


def supplies(vdd):
    return f"""Vsup vdd 0 dc {vdd}
Vrsup vrs 0 dc {vdd}
Iref vrs iref {REFERENCE_CURRENT:g}
Xbias iref ib_term ib_ctle ib_vga ib_vgadac ib_sume ib_sumo ib_tap1 ib_tap2 ib_refde ib_refee ib_refdo ib_refeo vdd 0 bias"""


def front_netlist(vdd):
    """The front end and both summers with their tap DACs, codes on sources."""
    return f"""{supplies(vdd)}
{code_sources('boost', 3)}
{code_sources('gain', 6)}
{code_sources('h1_', 6)}
{code_sources('h2_', 6)}
Xfe padp padn vp vn boost0 boost1 boost2 gain0 gain1 gain2 gain3 gain4 gain5 ib_term ib_ctle ib_vga ib_vgadac vdd 0 rx_frontend
Xtap1 h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 ih1pe ih1ne ih1po ih1no ib_tap1 vdd 0 tap_dac
Xtap2 h2_0 h2_1 h2_2 h2_3 h2_4 h2_5 ih2pe ih2ne ih2po ih2no ib_tap2 vdd 0 tap_dac
{lane_loads({"vp", "vn"})}

* every previous decision is +1
Vd1p d1p 0 dc {vdd}
Vd1n d1n 0 dc 0"""


def summers(vdd):
    return f"""{front_netlist(vdd)}
Vd2p d2p 0 dc {vdd}
Vd2n d2n 0 dc 0
Xsume vp vn d1p d1n d2p d2n ih1pe ih1ne ih2pe ih2ne sumep sumen ib_sume vdd 0 dfe_summer
Xsumo vp vn d1p d1n d2p d2n ih1po ih1no ih2po ih2no sumop sumon ib_sumo vdd 0 dfe_summer"""


def halves(vdd):
    """Both DFE halves with their slicers in precharge and ref_dacs at code 0."""
    refs = " ".join("0" for _ in range(16))
    holds = "\n".join(f"Rhold{node} {node} {rail} 10k" for node, rail in
                      [("qe", "vdd"), ("qbe", "0"), ("ee", "vdd"), ("eeb", "0"),
                       ("qo", "vdd"), ("qbo", "0"), ("eo", "vdd"), ("eob", "0")])
    return f"""{front_netlist(vdd)}
Vclk clk 0 dc 0
Xeven vp vn d1p d1n ih1pe ih1ne ih2pe ih2ne clk {refs} ib_sume ib_refde ib_refee qe qbe ee eeb sumep sumen vdd 0 dfe_half
Xodd vp vn d1p d1n ih1po ih1no ih2po ih2no clk {refs} ib_sumo ib_refdo ib_refeo qo qbo eo eob sumop sumon vdd 0 dfe_half
* 10 kohm holds every latch at +1: an operating point can otherwise sit at the metastable midpoint
{holds}"""


def ac_deck(header, netlist, vdd):
    lines = [f"* ctle at each boost code, vga gain {CTLE_LOAD_GAIN} as its load",
             alter_code("gain", CTLE_LOAD_GAIN, 6, vdd)]
    for boost in range(8):
        lines += [alter_code("boost", boost, 3, vdd),
                  f"ac lin {FREQ_POINTS} 0 {FREQ_STOP:g}",
                  "let ctle = (v(xfe.cp) - v(xfe.cn)) / (v(padp) - v(padn))",
                  "let zin = (v(padp) - v(padn)) / 0.01",
                  "let summer = (v(sumep) - v(sumen)) / (v(vp) - v(vn))",
                  "wrdata ctle.dat ctle zin summer"]
    lines += ["* vga at each gain code, into the summer outputs"]
    for gain in range(64):
        lines += [alter_code("gain", gain, 6, vdd),
                  f"ac lin {FREQ_POINTS} 0 {FREQ_STOP:g}",
                  "let vga_even = (v(sumep) - v(sumen)) / (v(xfe.cp) - v(xfe.cn))",
                  "let vga_odd = (v(sumop) - v(sumon)) / (v(xfe.cp) - v(xfe.cn))",
                  "wrdata vga.dat vga_even vga_odd"]
    control = "\n".join(lines)
    return f"""hesvar characterisation: front end and summers, ac
{includes(header, netlist)}
{summers(vdd)}
* differential current into the pads: no dc path, so the termination sets the common mode
Iin padn padp dc 0 ac 0.01
.control
set wr_singlescale
set wr_vecnames
set appendwrite
op
let cm_ep = v(sumep)
let cm_en = v(sumen)
echo level sum_cm $&cm_ep $&cm_en
{control}
.endc
.end
"""


def load_deck(header, netlist, vdd):
    return f"""hesvar characterisation: slicer load on the summers, and noise
{includes(header, netlist)}
{halves(vdd)}
* the channel's 50 ohm a side behind the pads; noiseless, because the channel attenuates the driver's own noise
Rsrcp padp ib_term 50 noisy=0
Rsrcn padn ib_term 50 noisy=0
Iin padn padp dc 0 ac 0.01
* klu gives wrong .noise results
.options sparse
.control
set wr_singlescale
set wr_vecnames
{alter_code("gain", CTLE_LOAD_GAIN, 6, vdd)}
ac lin {FREQ_POINTS} 0 {FREQ_STOP:g}
let summer = (v(sumep) - v(sumen)) / (v(vp) - v(vn))
let vga = (v(vp) - v(vn)) / (v(xfe.cp) - v(xfe.cn))
wrdata load.dat summer vga
{alter_code("boost", NOISE_BOOST, 3, vdd)}
{alter_code("gain", NOISE_GAIN, 6, vdd)}
noise v(sumep, sumen) iin lin 2001 1e6 100e9
echo level noise_rms $&onoise_total
.endc
.end
"""


def dc_deck(header, netlist, vdd, gains=GAIN_CODES):
    lines = [alter_code("gain", CTLE_LOAD_GAIN, 6, vdd)]
    for tap in ("h1_", "h2_"):
        for code in TAP_CODES:
            lines += [alter_code(tap, sign_magnitude(code), 6, vdd), "op",
                      "let even = v(sumep) - v(sumen)", "let odd = v(sumop) - v(sumon)",
                      f"echo tap {tap[:2]} {code} $&even $&odd"]
        lines.append(alter_code(tap, 0, 6, vdd))
    # positive codes only, because the two signs of a code give levels within 0.03 mV of each other
    for tap in ("h1_", "h2_"):
        for code in [0] + TAP_MAGNITUDES:
            lines += [alter_code(tap, code, 6, vdd), "op",
                      "let even = v(sumep) - v(sumen)", "let odd = v(sumop) - v(sumon)",
                      f"echo taplevel {tap[:2]} {code} $&even $&odd"]
        lines.append(alter_code(tap, 0, 6, vdd))
    for gain in gains:
        lines += [alter_code("gain", gain, 6, vdd),
                  f"dc vin {-COMPRESSION_SWEEP:g} {COMPRESSION_SWEEP:g} {COMPRESSION_STEP:g}",
                  "let out_even = v(sumep) - v(sumen)",
                  "wrdata compression.dat out_even"]
    control = "\n".join(lines)
    return f"""hesvar characterisation: tap steps and compression, dc
{includes(header, netlist)}
{summers(vdd)}
* pads driven about the termination's own common mode, so no common-mode current flows
Vin vin 0 dc 0
Epadp padp ib_term vin 0 0.5
Epadn padn ib_term vin 0 -0.5
.control
set wr_singlescale
set wr_vecnames
set appendwrite
{control}
.endc
.end
"""


def compression_at_gain(path, gain):
    """1 dB compression at the summer output for one gain code, from the characterisation's dc transfer, or
    None where the pads never reach it."""
    records = read_characterisation(path)
    key = f"dc_transfer {gain}"
    if "dc_sweep" not in records or key not in records:
        raise CharacteriseError(f"{path}: no {key} to find the compression at gain code {gain}")
    return compression_point(records["dc_sweep"][1:], records[key])


def clock_pwl(t_stop):
    """Bench clock source ckp from mid swing; ckp rises at CLOCK_FIRST and every 2 ui after."""
    high, low = CLOCK_COMMON + CLOCK_SWING, CLOCK_COMMON - CLOCK_SWING
    points = [(0.0, CLOCK_COMMON), (CLOCK_FIRST - CLOCK_EDGE / 2, CLOCK_COMMON), (CLOCK_FIRST + CLOCK_EDGE / 2, high)]
    edge, level = CLOCK_FIRST + UI, high
    while edge < t_stop + 2 * UI:
        points.append((edge - CLOCK_EDGE / 2, level))
        level = low if level == high else high
        points.append((edge + CLOCK_EDGE / 2, level))
        edge += UI
    return points


def pwl_text(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


class Timeline:
    """Clock cycles of a slicer run: offsets, a dead cycle and sampling instants with every ref_dac at code 0;
    or, in a run of its own, thresholds at the test codes, which the ref_dacs hold from the operating point."""

    def __init__(self, thresholds=False):
        first = 1
        self.offset, self.instant, self.threshold = [], [], []
        if thresholds:
            self.threshold = list(range(first, first + THRESHOLD_STEPS))
            last = self.threshold[-1]
        else:
            self.offset = list(range(first, first + OFFSET_STEPS))
            first = self.offset[-1] + 2
            self.instant = list(range(first, first + INSTANT_STEPS))
            last = self.instant[-1]
        self.stop = self.edge(last, "odd") + PHASE_END + 10e-12

    @staticmethod
    def edge(cycle, half):
        return CLOCK_FIRST + (2 * cycle + (half == "odd")) * UI

    def boundary(self, phase):
        return self.edge(phase[-1], "odd") + PHASE_END

    def windows(self, half, cycles, steps):
        """Trapezoids after each decision of the half; each moves its integrator by the given step."""
        points = [(0.0, 0.0)]
        for cycle, step in zip(cycles, steps):
            start = self.edge(cycle, half) + WINDOW_START
            height = step * 1e-12 / (WINDOW_FLAT + WINDOW_RAMP)
            points += [(start, 0.0), (start + WINDOW_RAMP, height), (start + WINDOW_RAMP + WINDOW_FLAT, height),
                       (start + 2 * WINDOW_RAMP + WINDOW_FLAT, 0.0)]
        return points

    def saw(self, half):
        """Time after the half's next clock edge, in ns, wrapping after each decision."""
        points = []
        cycle = 0
        while True:
            wrap = self.edge(cycle, half) + SAW_WRAP
            if wrap > self.stop + 2 * UI:
                break
            after = self.edge(cycle + 1, half)
            points += [(wrap, (wrap - after) * 1e9), (after + SAW_WRAP - 0.1e-12, (SAW_WRAP - 0.1e-12) * 1e9)]
            cycle += 1
        return [(0.0, points[0][1])] + points


def clock_source(clock):
    """The bench's clock source through 50 ohm a side into the clock buffer."""
    return f"""Vckp cksp 0 pwl({pwl_text(clock)})
Vckn cksn 0 pwl({pwl_text([(t, 2 * CLOCK_COMMON - v) for t, v in clock])})
Rckp cksp ckp 50
Rckn cksn ckn 50
Xclk ckp ckn ck0 ck180 dck0 dck180 vdd 0 clock_buffer"""


def step_pwl(at, before, after, edge=10e-12):
    return [(0.0, before), (at, before), (at + edge, after)]


def halving(span, count):
    return [span / 2 ** (k + 1) for k in range(count)]


def slicer_deck(header, netlist, vdd, common, thresholds=False):
    """Every slicer on the clock buffer with its own ref_dac, searched by its own decisions in one transient.

    Each slicer's input is the sum of integrator nodes that its decisions move by halving steps between
    evaluations, so the ref_dacs see their slicers' kickback in continuous operation, as in the lane. The
    offsets and sampling instants are searched at code 0, and the thresholds at the test codes in a run of
    their own: a ref_dac with twenty-fin units settles from a code step with a time constant of about 1 ns,
    which the logic covers by blanking 8 words after a threshold change and one run could only cover with
    some 50 more clock cycles.
    """
    line = Timeline(thresholds)
    clock = clock_pwl(line.stop)
    parts = []
    for half in ("even", "odd"):
        h = half[0]
        if thresholds:
            moves = line.windows(half, line.threshold, halving(THRESHOLD_SPAN, THRESHOLD_STEPS))
            parts += [f"Vwx{h} wx{h} 0 pwl({pwl_text(moves)})", f"Vwt{h} wt{h} 0 dc 0"]
        else:
            parts += [f"Vwx{h} wx{h} 0 pwl({pwl_text(line.windows(half, line.offset, halving(OFFSET_SPAN, OFFSET_STEPS)))})",
                      f"Vwt{h} wt{h} 0 pwl({pwl_text(line.windows(half, line.instant, halving(INSTANT_SPAN * 1e9, INSTANT_STEPS)))})"]
        parts.append(f"Vsaw{h} saw{h} 0 pwl({pwl_text(line.saw(half))})")
    if thresholds:
        parts.append("Vamp amp 0 dc 0")
    else:
        parts.append(f"Vamp amp 0 pwl({pwl_text(step_pwl(line.boundary(line.offset), 0.0, STEP_AMPLITUDE))})")
    for slicer in SLICERS:
        s = SHORT[slicer]
        h = "e" if slicer.endswith("even") else "o"
        code = REF_TEST_CODE[slicer] if thresholds else 0
        bits = rails(twos_complement(code), 8, vdd)
        parts += [f"Vr{s}{bit} r{s}{bit} 0 dc {level:g}" for bit, level in enumerate(bits)]
        parts += [f"""Vctr{s} ctr{s} 0 dc {code * REF_NOMINAL:g}
Cx{s} x{s} 0 1p
Rx{s} x{s} 0 1e15
Bx{s} 0 x{s} I = v(wx{h}) * tanh(({vdd / 2:g} - v(q{s})) * 40)
Ct{s} tau{s} 0 1p
Rt{s} tau{s} tstart 1e15
Bt{s} 0 tau{s} I = v(wt{h}) * tanh((v(q{s}) - {vdd / 2:g}) * 40)
Bi{s} d{s} 0 V = v(x{s}) + v(ctr{s}) + v(amp) * tanh((v(saw{h}) - v(tau{s})) / {STEP_WIDTH * 1e9:g})
B{s}p i{s}p 0 V = {common:.6g} + v(d{s}) / 2
B{s}n i{s}n 0 V = {common:.6g} - v(d{s}) / 2
Xref{s} {' '.join(f'r{s}{bit}' for bit in range(8))} rf{s}p rf{s}n ib_ref{s} vdd 0 ref_dac
X{s} i{s}p i{s}n rf{s}p rf{s}n {'ck0' if h == 'e' else 'ck180'} q{s} qb{s} vdd 0 {slicer_call(slicer)}"""]
    measures = []
    for slicer in SLICERS:
        s = SHORT[slicer]
        if thresholds:
            measures += [f"meas tran th_{s} find v(d{s}) at={line.stop - 5e-12:.6e}",
                         f"echo result {slicer} $&th_{s}"]
        else:
            measures += [f"meas tran off_{s} find v(x{s}) at={line.boundary(line.offset):.6e}",
                         f"meas tran tau_{s} find v(tau{s}) at={line.boundary(line.instant):.6e}",
                         f"echo result {slicer} $&off_{s} $&tau_{s}"]
    save = " ".join(f"v(x{SHORT[s]}) v(tau{SHORT[s]}) v(d{SHORT[s]}) v(q{SHORT[s]})" for s in SLICERS)
    body = "\n".join(parts)
    name = "slicer_ref" if thresholds else "slicer"
    title = "ref steps" if thresholds else "slicer offsets and sampling instants"
    return f"""hesvar characterisation: {title}
{includes(header, netlist, levels=[])}
{supplies(vdd)}
{clock_source(clock)}
{lane_loads({"ck0", "ck180", "dck0", "dck180"})}
Vtstart tstart 0 dc {INSTANT_CENTRE * 1e9:g}

* search: x and tau are integrators that each decision moves by a halving step between evaluations,
* tau in ns; saw is the time after the half's clock edge, and the input steps where saw passes tau
{body}
.save {save}
.control
tran 1p {line.stop:.6e} 0 1p
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {save}
{chr(10).join(measures)}
.endc
.end
""", line


def stream_bits(count):
    """Bits for the data and error slicers, bit n decided at the n-th bench clock edge."""
    data = prbs7(count)
    error = prbs7(count + ERROR_STREAM_SHIFT)[ERROR_STREAM_SHIFT:]
    return data, error


def stream_pwl(bits, half):
    """One half's slicer input, each bit changing on the other half's clock edge.

    The ramps share the clock source's breakpoints, which keeps the run's time steps down. A slicer samples
    some 35 to 45 ps after its bench clock edge, well before the ramp starts 61 ps after it.
    """
    parity = 0 if half == "even" else 1
    level = [STREAM_LEVEL if bit else -STREAM_LEVEL for bit in bits[parity::2]]
    points = [(0.0, level[0])]
    for k in range(1, len(level)):
        change = CLOCK_FIRST + (2 * k + parity - 1) * UI - CLOCK_EDGE / 2
        points += [(change, level[k - 1]), (change + CLOCK_EDGE, level[k])]
    return points


def latency_times():
    """Reset release, half a cycle after a clock0 edge, and the end of the run just after the first word."""
    release = CLOCK_FIRST + 2 * RESET_CYCLE * UI + RESET_AFTER_EDGE
    stop = CLOCK_FIRST + 2 * (RESET_CYCLE + WORD_CYCLES) * UI + READ_AFTER_EDGE
    return release, stop


def latency_levels_deck(header, netlist, vdd):
    return f"""hesvar characterisation: clock buffer and bias levels for the latency run
{includes(header, netlist, levels=[])}
{supplies(vdd)}
Vcks cks 0 dc {CLOCK_COMMON}
Rckp cks ckp 50
Rckn cks ckn 50
Xclk ckp ckn ck0 ck180 dck0 dck180 vdd 0 clock_buffer
.control
op
echo level nodes $&v(iref) $&v(xbias.pg) $&v(xclk.mid) $&v(xclk.ap) $&v(xclk.an) $&v(xclk.bp) $&v(xclk.bn)
.endc
.end
"""


def latency_deck(header, netlist, vdd, common, levels):
    """The deserialiser on the clock buffer, fed by the four slicers, from reset to its first word."""
    release, stop = latency_times()
    nodes = ["iref", "xbias.pg", "xclk.mid", "xclk.ap", "xclk.an", "xclk.bp", "xclk.bn"]
    start = " ".join(f"v({node})={value:.6g}" for node, value in zip(nodes, levels))
    clock = clock_pwl(stop)
    data, error = stream_bits(int(stop / UI) + 4)
    outputs = {"data_even": ("qe", "qbe"), "error_even": ("ee", "eeb"),
               "data_odd": ("qo", "qbo"), "error_odd": ("eo", "eob")}
    parts = []
    for slicer in SLICERS:
        s = SHORT[slicer]
        half = "even" if slicer.endswith("even") else "odd"
        bits = data if slicer.startswith("data") else error
        q, qb = outputs[slicer]
        parts.append(f"""Vd{s} d{s} 0 pwl({pwl_text(stream_pwl(bits, half))})
B{s}p i{s}p 0 V = {common:.6g} + v(d{s}) / 2
B{s}n i{s}n 0 V = {common:.6g} - v(d{s}) / 2
Xref{s} 0 0 0 0 0 0 0 0 rf{s}p rf{s}n ib_ref{s} vdd 0 ref_dac
X{s} i{s}p i{s}n rf{s}p rf{s}n {'ck0' if half == 'even' else 'ck180'} {q} {qb} vdd 0 {slicer_call(slicer)}""")
    words = [f"data{i}" for i in range(WORD_BITS)] + [f"err{i}" for i in range(WORD_BITS)]
    loaded = [f"data{i}" for i in range(WORD_BITS)] + ["wclk"]
    loads = "\n".join(f"Cload_{net} {net} 0 {OUTPUT_LOAD:g}" for net in loaded)
    save = latency_columns()
    return f"""hesvar characterisation: deserialiser latency from its first word after reset
{includes(header, netlist, levels=[])}
{supplies(vdd)}
{clock_source(clock)}
Vrstn rstn 0 pwl(0 0 {release:.6e} 0 {release + RESET_RAMP:.6e} {vdd:g})

* slicer inputs about the summers' common mode, each bit settled 61 ps before its slicer's clock edge
{chr(10).join(parts)}

Xdes qe qo ee eo dck0 dck180 rstn {' '.join(words)} wclk vdd 0 deserializer

* the lane's loads
{lane_loads({"ck0", "ck180", "dck0", "dck180", "qe", "qbe", "qo", "qbo", "ee", "eo"})}
{loads}

* no operating point: with its clocks at mid rail the deserialiser's dynamic nodes defeat Newton, so the run
* starts from the clock buffer's and the bias's own levels and the flops flush from zero
.ic v(ckp)={CLOCK_COMMON} v(ckn)={CLOCK_COMMON} {start}

* klu stops on a time step too small at the first clock edge, and a 1 Tohm shunt on every node carries it through
.save {' '.join(save)}
.option klu rshunt=1e12
.control
tran 1p {stop:.6e} 0 {LATENCY_STEP * 1e12:g}p uic
set wr_singlescale
set wr_vecnames
wrdata latency.dat {' '.join(save)}
.endc
.end
"""


# readers

def read_blocks(path, columns):
    """Blocks of an appended wrdata file: a header line, then rows of numbers."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error.strerror}") from None
    blocks, header, rows = [], None, []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if header is not None:
                blocks.append(_block(path, header, rows, columns))
            header, rows = fields, []
            continue
        if header is None:
            raise CharacteriseError(f"{path}: data before the first header line")
        if len(values) != len(header) or not all(np.isfinite(values)):
            raise CharacteriseError(f"{path}: line {number} is garbled or not finite")
        rows.append(values)
    if header is not None:
        blocks.append(_block(path, header, rows, columns))
    return blocks


def _block(path, header, rows, columns):
    if len(rows) < 2:
        raise CharacteriseError(f"{path}: a block has fewer than two rows")
    table = np.array(rows)
    block = {"scale": table[:, 0]}
    for name in columns:
        where = [index for index, field in enumerate(header) if field == name]
        if len(where) == 2:
            block[name] = table[:, where[0]] + 1j * table[:, where[1]]
        elif len(where) == 1:
            block[name] = table[:, where[0]]
        else:
            raise CharacteriseError(f"{path}: no column {name} in {' '.join(header)}")
    return block


def echo_lines(log, key):
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == key:
            rows.append(fields[1:])
    return rows


def echo_values(log, key, count):
    rows = {}
    for fields in echo_lines(log, key):
        try:
            rows[fields[0]] = [float(value) for value in fields[1:1 + count]]
        except (ValueError, IndexError):
            raise CharacteriseError(f"garbled '{key}' line: {' '.join(fields)}") from None
        if len(rows[fields[0]]) != count or not all(np.isfinite(rows[fields[0]])):
            raise CharacteriseError(f"garbled '{key}' line: {' '.join(fields)}")
    return rows


def rising_edges(time, wave, threshold):
    above = wave >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def latency_columns():
    names = ["v(ck0)", "v(ck180)", "v(xdes.clock0)", "v(rstn)", "v(wclk)"] + [f"v(d{SHORT[s]})" for s in SLICERS]
    names += ["v(qe)", "v(qo)", "v(ee)", "v(eo)"]
    return names + [f"v(data{i})" for i in range(WORD_BITS)] + [f"v(err{i})" for i in range(WORD_BITS)]


def read_latency(block, vdd, ui=UI):
    """Time from the slicer clock edge that launches bit 0 of the first word after reset to the rising edge
    of wclk that takes it, in ui, with the launch time and the words read."""
    names = latency_columns()
    missing = [name for name in names if name not in block]
    if missing:
        raise CharacteriseError(f"latency: no column {missing[0]} in the record")
    time = np.asarray(block["scale"], dtype=float)
    waves = {name: np.asarray(block[name], dtype=float) for name in names}
    if time.size < 2 or np.any(np.diff(time) <= 0) or not all(np.all(np.isfinite(w)) for w in waves.values()):
        raise CharacteriseError("latency: the record's time is not increasing or a value is not finite")
    threshold = vdd / 2

    # reset, clear of the synchroniser's clock
    releases = rising_edges(time, waves["v(rstn)"], threshold)
    if releases.size != 1:
        raise CharacteriseError(f"latency: reset released {releases.size} times, not once")
    release = releases[0]
    sync_edges = rising_edges(time, waves["v(xdes.clock0)"], threshold)
    if sync_edges.size == 0 or np.min(np.abs(sync_edges - release)) < RESET_CLEARANCE:
        raise CharacteriseError(f"latency: reset released within {RESET_CLEARANCE * 1e12:.0f} ps of a clock edge "
                                "of the synchroniser")

    # the first word after reset
    reads = rising_edges(time, waves["v(wclk)"], threshold)
    reads = reads[reads > release]
    if reads.size == 0:
        raise CharacteriseError("latency: no rising edge of wclk after the reset, so no word was taken")
    read = reads[0]
    word = {kind: np.array([np.interp(read, time, waves[f"v({kind}{i})"]) > threshold for i in range(WORD_BITS)])
            for kind in ("data", "err")}

    # every bit launched in time for the read, as driven at its slicer's input and as decided
    rows = []
    for clock, half, data, error in (("v(ck0)", 0, "v(qe)", "v(ee)"), ("v(ck180)", 1, "v(qo)", "v(eo)")):
        h = "eo"[half]
        for edge in rising_edges(time, waves[clock], threshold):
            decided = edge + 1.5 * ui
            if decided <= read:
                rows.append([edge, half, np.interp(edge, time, waves[f"v(dd{h})"]) > 0,
                             np.interp(edge, time, waves[f"v(de{h})"]) > 0,
                             np.interp(decided, time, waves[data]) > threshold,
                             np.interp(decided, time, waves[error]) > threshold])
    if len(rows) < WORD_BITS:
        raise CharacteriseError(f"latency: {len(rows)} bits launched before the first word, fewer than a word")
    rows.sort(key=lambda row: row[0])
    edges, halves, driven_data, driven_error, decided_data, decided_error = (np.array(column) for column in zip(*rows))

    # the one run of launched bits that the word holds
    matches = [k for k in range(edges.size - WORD_BITS + 1)
               if np.array_equal(decided_data[k:k + WORD_BITS], word["data"])
               and np.array_equal(decided_error[k:k + WORD_BITS], word["err"])]
    shown = "".join("1" if bit else "0" for bit in word["data"])
    if not matches:
        raise CharacteriseError(f"latency: the first word (data {shown}) holds no 32 bits that the slicers launched")
    if len(matches) > 1:
        raise CharacteriseError(f"latency: the first word (data {shown}) matches {len(matches)} runs of launched bits")
    first = matches[0]
    bits = slice(first, first + WORD_BITS)
    if halves[first] != 0:
        raise CharacteriseError("latency: bit 0 of the word was launched by ck180, not ck0")
    if np.any(halves[bits][1:] == halves[bits][:-1]):
        raise CharacteriseError("latency: the word's bits do not alternate between ck0 and ck180")
    wrong = np.nonzero((driven_data[bits] != decided_data[bits]) | (driven_error[bits] != decided_error[bits]))[0]
    if wrong.size:
        raise CharacteriseError(f"latency: a slicer decided bit {wrong[0]} of the word against its input")
    return {"latency_ui": (read - edges[first]) / ui, "launch": edges[first], "read": read, "release": release,
            "data": word["data"], "err": word["err"]}


# measurements

def tap_step(codes, outputs):
    """Summer output per tap code, fitted; positive when a positive code subtracts the decision."""
    codes = np.asarray(codes, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if codes.size < 3 or codes.size != outputs.size or np.ptp(codes) == 0:
        raise CharacteriseError("tap step needs three or more distinct codes with an output each")
    slope = np.polyfit(codes, outputs, 1)[0]
    step = -slope
    if step <= 0:
        raise CharacteriseError(f"a positive tap code adds the previous decision ({slope:+.4g} V a code)")
    return step


def tap_levels(rows):
    """Summer output subtracted by each positive code 1..31 from its level at code 0, both halves averaged."""
    outputs = {}
    for fields in rows:
        try:
            code, even, odd = int(fields[1]), float(fields[2]), float(fields[3])
        except (ValueError, IndexError):
            raise CharacteriseError(f"garbled tap level line: {' '.join(fields)}") from None
        if not (np.isfinite(even) and np.isfinite(odd)):
            raise CharacteriseError(f"garbled tap level line: {' '.join(fields)}")
        outputs[code] = (even + odd) / 2
    levels = []
    for code in [0] + TAP_MAGNITUDES:
        if code not in outputs:
            raise CharacteriseError(f"tap level: no operating point at code {code}")
    for code in TAP_MAGNITUDES:
        levels.append(outputs[0] - outputs[code])
    if levels[0] <= 0 or np.any(np.diff(levels) <= 0):
        raise CharacteriseError("tap level does not rise with the code")
    return levels


def dc_transfer(blocks):
    """The shared pad sweep and each block's summer output on it."""
    if not blocks:
        raise CharacteriseError("dc transfer: no sweeps")
    sweep = blocks[0]["scale"]
    for block in blocks:
        if block["scale"].size != sweep.size or not np.allclose(block["scale"], sweep):
            raise CharacteriseError("dc transfer: sweeps on different pad levels")
    if not (sweep[0] < 0 < sweep[-1]) or np.any(np.diff(sweep) <= 0):
        raise CharacteriseError("dc transfer: the sweep must rise through 0")
    return sweep, [block["out_even"] for block in blocks]


def compression_point(x, y, loss_db=1.0):
    """Output amplitude at which the odd part of y(x) falls loss_db under its small-signal line.

    Returns None when the sweep never compresses that far.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 5:
        raise CharacteriseError("compression needs a sweep of five or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise CharacteriseError("compression sweep holds a value that is not finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if x[0] >= 0 or x[-1] <= 0:
        raise CharacteriseError("compression needs a sweep through zero")
    span = min(-x[0], x[-1])
    amplitude = x[(x > 0) & (x <= span)]
    if amplitude.size < 3:
        raise CharacteriseError("compression sweep has too few points on each side of zero")
    odd = (np.interp(amplitude, x, y) - np.interp(-amplitude, x, y)) / 2
    # the cubic term is taken out of the first two points, so the small-signal gain is not read low
    first, second = odd[0] / amplitude[0], np.interp(2 * amplitude[0], amplitude, odd) / (2 * amplitude[0])
    gain = (4 * first - second) / 3
    if gain == 0:
        raise CharacteriseError("compression sweep shows no gain")
    ratio = odd / (gain * amplitude)
    limit = 10 ** (-loss_db / 20)
    below = np.nonzero(ratio <= limit)[0]
    if below.size == 0:
        return None
    i = below[0]
    if i == 0:
        raise CharacteriseError("compressed at the first point of the sweep")
    fraction = (ratio[i - 1] - limit) / (ratio[i - 1] - ratio[i])
    return float(abs(odd[i - 1] + fraction * (odd[i] - odd[i - 1])))


def abcd_from_s(s, z0):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21) / z0
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return a, b, c, d


def pad_transfer(f, sdd, zin, z0=100.0):
    """Pad differential voltage over the driver's open-circuit differential voltage."""
    a, b, c, d = abcd_from_s(sdd, z0)
    y_pad = 2j * np.pi * f * DRIVER_PAD / 2
    c = c + y_pad * a
    d = d + y_pad * b
    source = 2 * DRIVER_OHMS
    return 1.0 / (a + b / zin + source * (c + d / zin))


def pulse_response(f, transfer, level, ui=UI, edge=DRIVER_EDGE, dt=PULSE_DT, length=PULSE_LENGTH):
    """Response to one bit of the driver from its own edge, the transfer taken as zero past f[-1]."""
    df = f[1] - f[0]
    if f[0] != 0 or not np.allclose(np.diff(f), df, rtol=1e-6):
        raise CharacteriseError("the channel must start at dc on a uniform grid")
    count = int(round(1 / (df * dt)))
    grid = np.fft.rfftfreq(count, dt)
    if grid[-1] < 2 * f[-1]:
        raise CharacteriseError("pulse time step too coarse for the channel's frequency range")
    response = np.zeros(grid.size, dtype=complex)
    inside = grid <= f[-1]
    response[inside] = np.interp(grid[inside], f, transfer.real) + 1j * np.interp(grid[inside], f, transfer.imag)
    source = level * ui * np.sinc(grid * ui) * np.sinc(grid * edge) * np.exp(-1j * np.pi * grid * (ui + edge))
    wave = np.fft.irfft(response * source, count) / dt
    samples = int(round(length / dt))
    if samples > count // 2:
        raise CharacteriseError("pulse longer than half the channel's time window")
    return wave[:samples]


def channel_pulse(touchstone, zin_f, zin, level=2 * DRIVER_LEVEL):
    import skrf

    try:
        network = skrf.Network(str(touchstone))
    except Exception as error:
        raise CharacteriseError(f"{touchstone}: unreadable touchstone ({error})") from None
    if network.nports != 4:
        raise CharacteriseError(f"{touchstone}: expected 4 ports, found {network.nports}")
    if network.f[0] > 0:
        network = network.extrapolate_to_dc(kind="linear")
    mixed = network.copy()
    mixed.se2gmm(p=2)
    f = network.f
    if zin_f[-1] < f[-1]:
        raise CharacteriseError("the receiver's input impedance stops short of the channel's range")
    z = np.interp(f, zin_f, zin.real) + 1j * np.interp(f, zin_f, zin.imag)
    return pulse_response(f, pad_transfer(f, mixed.s[:, :2, :2], z), level)


# characterisation file

def format_characterisation(records):
    lines = []
    for key, value in records:
        if isinstance(value, str):
            lines.append(f"{key} {value}")
        elif np.iterable(value):
            lines.append(f"{key} " + " ".join(f"{v:.9g}" for v in value))
        else:
            lines.append(f"{key} {value:.9g}")
    return "\n".join(lines) + "\n"


def read_characterisation(path):
    """Records by key ('ctle 3', 'tap_step h1', ...) with their numbers; checks what the model needs."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error.strerror}") from None
    records = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        key = fields[0]
        if key in ("ctle", "vga", "tap_step", "slicer_offset", "clock_delay", "freq", "tap_level", "dc_transfer"):
            if len(fields) < 3:
                raise CharacteriseError(f"{path}: line {number}: record {key} is incomplete")
            if key != "freq":
                key = f"{key} {fields[1]}"
                fields = fields[1:]
        if key in records:
            raise CharacteriseError(f"{path}: line {number}: record {key} appears twice")
        if key == "corner":
            records[key] = fields[1] if len(fields) == 2 else None
            if records[key] is None:
                raise CharacteriseError(f"{path}: line {number}: garbled corner record")
            continue
        try:
            values = np.array([float(v) for v in fields[1:]])
        except ValueError:
            raise CharacteriseError(f"{path}: line {number}: record {key} is garbled") from None
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise CharacteriseError(f"{path}: line {number}: record {key} is garbled")
        records[key] = values
    for key in REQUIRED:
        if key in ("ctle", "vga"):
            continue
        if key not in records:
            raise CharacteriseError(f"{path}: record {key} is missing")
    freq = records["freq"]
    count = int(freq[0])
    if count != freq.size - 1 or count < 2 or np.any(np.diff(freq[1:]) <= 0):
        raise CharacteriseError(f"{path}: record freq is garbled")
    for kind, codes in (("ctle", 8), ("vga", 64)):
        for code in range(codes):
            key = f"{kind} {code}"
            if key not in records:
                raise CharacteriseError(f"{path}: record {key} is missing")
            if records[key].size != 2 * count:
                raise CharacteriseError(f"{path}: record {key} holds {records[key].size} values, not {2 * count}")
        extra = [key for key in records if key.startswith(kind + " ") and int(float(key.split()[1])) not in range(codes)]
        if extra:
            raise CharacteriseError(f"{path}: record {extra[0]} is out of range")
    for tap in ("h1", "h2"):
        level = records.get(f"tap_level {tap}")
        if level is not None and (level.size != len(TAP_MAGNITUDES) or level[0] <= 0 or np.any(np.diff(level) <= 0)):
            raise CharacteriseError(f"{path}: record tap_level {tap} must hold 31 rising positive values")
    transfers = [key for key in records if key.startswith("dc_transfer ")]
    if transfers or "dc_sweep" in records:
        if "dc_sweep" not in records:
            raise CharacteriseError(f"{path}: record dc_sweep is missing")
        sweep = records["dc_sweep"]
        if int(sweep[0]) != sweep.size - 1 or sweep.size < 4 or np.any(np.diff(sweep[1:]) <= 0) \
                or not sweep[1] < 0 < sweep[-1]:
            raise CharacteriseError(f"{path}: record dc_sweep is garbled")
        for gain in GAIN_CODES:
            key = f"dc_transfer {gain}"
            if key not in records:
                raise CharacteriseError(f"{path}: record {key} is missing")
            if records[key].size != sweep.size - 1:
                raise CharacteriseError(f"{path}: record {key} holds {records[key].size} values, not {sweep.size - 1}")
        extra = [key for key in transfers if int(float(key.split()[1])) not in GAIN_CODES]
        if extra:
            raise CharacteriseError(f"{path}: record {extra[0]} is out of range")
    for key in ("tap_step h1", "tap_step h2", "ref_step", "compression_1db", "noise_rms"):
        if records[key].size != 1 or records[key][0] <= 0:
            raise CharacteriseError(f"{path}: record {key} must be one positive number")
    latency = records["latency_bits"]
    if latency.size != 1 or latency[0] != round(latency[0]) or latency[0] < WORD_BITS:
        raise CharacteriseError(f"{path}: record latency_bits must be one whole number of bits, at least {WORD_BITS}")
    return records


def read_pulse(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error.strerror}") from None
    dt, values = None, []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "dt" and len(fields) == 2:
                dt = float(fields[1])
            elif fields[0] == "v" and len(fields) == 2:
                values.append(float(fields[1]))
            else:
                raise ValueError
        except ValueError:
            raise CharacteriseError(f"{path}: line {number} is garbled") from None
    if dt is None or not dt > 0 or len(values) < 2:
        raise CharacteriseError(f"{path}: needs a positive dt and two or more samples")
    return dt, np.array(values)


def measure_slicers(run_dir, header, netlist, vdd, common):
    """Offsets, ref steps per code and sampling instants after the bench clock edge, by slicer."""
    deck, _ = slicer_deck(header, netlist, vdd, common)
    found = echo_values(run_ngspice(run_dir, "slicer", deck), "result", 2)
    deck, _ = slicer_deck(header, netlist, vdd, common, thresholds=True)
    held = echo_values(run_ngspice(run_dir, "slicer_ref", deck), "result", 1)
    offsets, steps, instants = {}, {}, {}
    for slicer in SLICERS:
        for rows, name in ((found, "slicer"), (held, "slicer_ref")):
            if slicer not in rows:
                raise CharacteriseError(f"slicer search gave nothing for {slicer}, see {run_dir / (name + '.log')}")
        offset, tau = found[slicer]
        threshold = held[slicer][0]
        offsets[slicer] = offset
        instants[slicer] = tau * 1e-9
        steps[slicer] = (threshold - offset) / REF_TEST_CODE[slicer]
        if abs(offset) > OFFSET_SPAN * (1 - 2 ** -OFFSET_STEPS) - 1e-6:
            raise CharacteriseError(f"{slicer}: offset at the end of its search range")
        if abs(tau * 1e-9 - INSTANT_CENTRE) > INSTANT_SPAN * (1 - 2 ** -INSTANT_STEPS) - 1e-15:
            raise CharacteriseError(f"{slicer}: sampling instant at the end of its search range")
        if abs(threshold - REF_TEST_CODE[slicer] * REF_NOMINAL) > THRESHOLD_SPAN * (1 - 2 ** -THRESHOLD_STEPS) - 1e-6:
            raise CharacteriseError(f"{slicer}: threshold at ref code {REF_TEST_CODE[slicer]} at the end of its search range")
    if min(steps.values()) <= 0:
        raise CharacteriseError("a positive ref code lowers a slicer's threshold")
    return offsets, steps, instants


def measure_latency(run_dir, header, netlist, vdd, common):
    """The deserialiser's latency in ui, and in whole bits rounded up."""
    levels = echo_values(run_ngspice(run_dir, "latency_levels", latency_levels_deck(header, netlist, vdd)), "level", 7)
    if "nodes" not in levels:
        raise CharacteriseError(f"no clock buffer levels in {run_dir / 'latency_levels.log'}")
    (run_dir / "latency.dat").unlink(missing_ok=True)
    run_ngspice(run_dir, "latency", latency_deck(header, netlist, vdd, common, levels["nodes"]))
    blocks = read_blocks(run_dir / "latency.dat", latency_columns())
    if len(blocks) != 1:
        raise CharacteriseError(f"latency: {len(blocks)} records in {run_dir / 'latency.dat'}, not one")
    found = read_latency(blocks[0], vdd)
    # the logic cannot take a word before the edge, so a part bit counts as a whole one
    return found["latency_ui"], int(np.ceil(found["latency_ui"]))


def lowest_compression(table):
    """Lowest compression over the codes that reach it, with its code."""
    reached = {code: value for code, value in table.items() if value is not None}
    if not reached:
        raise CharacteriseError(f"the path never compresses by 1 dB within {COMPRESSION_SWEEP} V at the pads")
    code = min(reached, key=lambda key: (reached[key], key))
    return reached[code], code


# the run

def characterise(run_dir, corner, touchstone, report=print):
    header, netlist, vdd = setup(run_dir, corner)
    for stale in ("ctle.dat", "vga.dat", "load.dat", "compression.dat", "latency.dat"):
        (run_dir / stale).unlink(missing_ok=True)

    # front end and summers, ac
    log = run_ngspice(run_dir, "ac", ac_deck(header, netlist, vdd))
    levels = echo_values(log, "level", 2)
    if "sum_cm" not in levels:
        raise CharacteriseError(f"no operating point in {run_dir / 'ac.log'}")
    common = float(np.mean(levels["sum_cm"]))
    ctle = read_blocks(run_dir / "ctle.dat", ["ctle", "zin", "summer"])
    vga = read_blocks(run_dir / "vga.dat", ["vga_even", "vga_odd"])
    if len(ctle) != 8 or len(vga) != 64:
        raise CharacteriseError(f"ac runs incomplete: {len(ctle)} ctle and {len(vga)} vga codes, see {run_dir / 'ac.log'}")
    freq = ctle[0]["scale"]
    if freq.size != FREQ_POINTS or any(not np.allclose(b["scale"], freq) for b in ctle + vga):
        raise CharacteriseError("ac runs are on different frequency grids")
    halves_apart = max(float(np.max(np.abs(b["vga_even"] - b["vga_odd"]) / np.maximum(np.abs(b["vga_even"]), 1e-3)))
                       for b in vga)

    # slicer load and noise, with both dfe halves
    log = run_ngspice(run_dir, "load", load_deck(header, netlist, vdd))
    noise = echo_values(log, "level", 1).get("noise_rms")
    if noise is None or not noise[0] > 0:
        raise CharacteriseError(f"no integrated noise in {run_dir / 'load.log'}")
    loaded = read_blocks(run_dir / "load.dat", ["summer", "vga"])
    if len(loaded) != 1 or not np.allclose(loaded[0]["scale"], freq):
        raise CharacteriseError(f"slicer load run incomplete, see {run_dir / 'load.log'}")
    slicer_load = loaded[0]["summer"] / ctle[0]["summer"]
    bare = vga[CTLE_LOAD_GAIN]["vga_even"] / ctle[0]["summer"]
    vga_shift = float(np.max(np.abs(loaded[0]["vga"] / bare - 1)))

    # tap steps and compression
    log = run_ngspice(run_dir, "dc", dc_deck(header, netlist, vdd))
    taps = {}
    for tap in ("h1", "h2"):
        rows = [fields for fields in echo_lines(log, "tap") if fields[0] == tap]
        if len(rows) != len(TAP_CODES):
            raise CharacteriseError(f"tap {tap}: {len(rows)} of {len(TAP_CODES)} operating points, see {run_dir / 'dc.log'}")
        try:
            codes = [int(r[1]) for r in rows]
            even = [float(r[2]) for r in rows]
            odd = [float(r[3]) for r in rows]
        except (ValueError, IndexError):
            raise CharacteriseError(f"tap {tap}: garbled operating points in {run_dir / 'dc.log'}") from None
        taps[tap] = (tap_step(codes, even), tap_step(codes, odd))
    levels = {tap: tap_levels([fields for fields in echo_lines(log, "taplevel") if fields[0] == tap])
              for tap in ("h1", "h2")}
    sweeps = read_blocks(run_dir / "compression.dat", ["out_even"])
    if len(sweeps) != len(GAIN_CODES):
        raise CharacteriseError(f"dc transfer: {len(sweeps)} of {len(GAIN_CODES)} sweeps, see {run_dir / 'dc.log'}")
    sweep, transfer = dc_transfer(sweeps)
    compression = {gain: compression_point(sweep, transfer[gain]) for gain in COMPRESSION_CODES}
    lowest, lowest_code = lowest_compression(compression)

    # slicers
    offsets, steps, instants = measure_slicers(run_dir, header, netlist, vdd, common)
    ref_step = float(np.mean(list(steps.values())))
    delay_even = (instants["data_even"] + instants["error_even"]) / 2
    delay_odd = (instants["data_odd"] + instants["error_odd"]) / 2

    # deserialiser latency
    latency_ui, latency_bits = measure_latency(run_dir, header, netlist, vdd, common)

    # channel pulse at the pads
    zin = ctle[ZIN_BOOST]["zin"]
    pulse = channel_pulse(touchstone, freq, zin)

    records = [("corner", corner), ("ui", repr(UI)), ("freq", [FREQ_POINTS] + list(freq))]
    for boost, block in enumerate(ctle):
        records.append((f"ctle {boost}", np.column_stack([block["ctle"].real, block["ctle"].imag]).ravel()))
    for gain, block in enumerate(vga):
        response = block["vga_even"] * slicer_load
        records.append((f"vga {gain}", np.column_stack([response.real, response.imag]).ravel()))
    records += [("tap_step h1", float(np.mean(taps["h1"]))), ("tap_step h2", float(np.mean(taps["h2"]))),
                ("ref_step", ref_step)]
    records += [(f"slicer_offset {slicer}", offsets[slicer]) for slicer in SLICERS]
    records += [("clock_delay even", delay_even), ("clock_delay odd", delay_odd),
                ("compression_1db", lowest), ("noise_rms", noise[0]), ("latency_bits", latency_bits)]
    records += [(f"tap_level {tap}", levels[tap]) for tap in ("h1", "h2")]
    records.append(("dc_sweep", [sweep.size] + list(sweep)))
    records += [(f"dc_transfer {gain}", transfer[gain]) for gain in GAIN_CODES]
    text = format_characterisation(records)
    (run_dir / "characterisation").write_text(text)
    read_characterisation(run_dir / "characterisation")

    pulse_lines = ["# pad differential voltage for one bit of the driver, +0.4 V on p and -0.4 V on n "
                   "behind 50 ohm a side from an idle 0 V, from the start of its edge",
                   f"dt {PULSE_DT:.9g}"] + [f"v {v:.9g}" for v in pulse]
    (run_dir / "pulse").write_text("\n".join(pulse_lines) + "\n")

    dc = [abs(ctle[b]["ctle"][0]) for b in range(8)]
    peak = [float(np.max(np.abs(ctle[b]["ctle"]))) for b in range(8)]
    gains = [20 * np.log10(max(abs(vga[g]["vga_even"][0] * slicer_load[0]), 1e-12)) for g in range(64)]
    report(f"ctle_dc_gain_db = {20 * np.log10(dc[0]):.2f}")
    report(f"ctle_peaking_top_db = {20 * np.log10(peak[7] / dc[7]):.2f}")
    report(f"vga_dc_gain_top_db = {gains[63]:.2f}")
    report(f"vga_dc_gain_code32_db = {gains[32]:.2f}")
    report(f"vga_half_mismatch = {halves_apart:.2e}")
    report(f"slicer_load_at_7ghz_db = {20 * np.log10(abs(np.interp(7e9, freq, np.abs(slicer_load)))):.3f}")
    report(f"slicer_load_vga_shift = {vga_shift:.2e}")
    report(f"tap_step_h1_mv = {1e3 * float(np.mean(taps['h1'])):.4f}")
    report(f"tap_step_h2_mv = {1e3 * float(np.mean(taps['h2'])):.4f}")
    report(f"ref_step_mv = {1e3 * ref_step:.4f}")
    report(f"ref_step_spread_mv = {1e3 * (max(steps.values()) - min(steps.values())):.4f}")
    for slicer in SLICERS:
        report(f"slicer_offset_{slicer}_mv = {1e3 * offsets[slicer]:.3f}")
    report(f"clock_delay_even_ps = {1e12 * delay_even:.2f}")
    report(f"clock_delay_odd_ps = {1e12 * delay_odd:.2f}")
    report(f"compression_1db_mv = {1e3 * lowest:.1f}")
    report(f"compression_1db_gain_code = {lowest_code}")
    report(f"noise_rms_mv = {1e3 * noise[0]:.4f}")
    report(f"deserializer_latency_ui = {latency_ui:.3f}")
    report(f"latency_bits = {latency_bits}")
    report(f"pulse_peak_mv = {1e3 * float(np.max(pulse)):.2f}")
    for name, seconds in CPU_SECONDS.items():
        report(f"cpu_{name}_s = {seconds:.1f}")
    return {"characterisation": run_dir / "characterisation", "pulse": run_dir / "pulse",
            "compression": compression, "header": header, "netlist": netlist, "vdd": vdd}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(CORNERS))
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/characterise")))
    parser.add_argument("--touchstone", default=str(ROOT / "channel/hesvar_channel.s4p"))
    args = parser.parse_args(argv)
    try:
        characterise(pathlib.Path(args.run_dir).resolve(), args.corner, pathlib.Path(args.touchstone))
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
