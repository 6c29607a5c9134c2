#!/usr/bin/env python3
"""PRBS7 through the driver, the channel and the transistor receiver slice in ngspice."""

import argparse
import json
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane_measure as measure  # noqa: E402

LEAVES = ["rx_term", "ctle", "vga", "vga_dac", "dfe_summer", "tap_dac", "slicer",
          "ref_dac", "clock_buffer", "deserializer", "bias"]
LEVELS = ["rx_frontend", "dfe_half", "rx_lane"]

CORNERS = {
    "tt": {"model": "7nm_TT.pm", "vdd": 0.70, "temp": 25, "res_scale": 1.0, "cap_scale": 1.0},
    "ss": {"model": "7nm_SS.pm", "vdd": 0.665, "temp": 100, "res_scale": 1.2, "cap_scale": 1.2},
    "ff": {"model": "7nm_FF.pm", "vdd": 0.735, "temp": 0, "res_scale": 0.8, "cap_scale": 0.8},
}

BIT_RATE = 14e9
UI = 1.0 / BIT_RATE
WORD_BITS = 32
# words are taken from two words after the reset to the end of the run, and wclk at any phase has
# floor(span / 32) edges in that span: 385 UI hold nine words, and 7 UI more keep the last edge clear of the end
RUN_UI = 392
BLANK_WORDS = 2
T_START = 0.1e-9
DRIVER_SWING = 0.4
DRIVER_EDGE = 20e-12
CLOCK_SWING = 0.1
CLOCK_COMMON = 0.35
CLOCK_EDGE = 20e-12
FLIGHT_UI = 33
CHANNEL_DELAY = 2.33e-9
REFERENCE_CURRENT = 50e-6
RIPPLE_AMPLITUDE = 0.015
RIPPLE_FREQUENCY = 100e6
OUTPUT_LOAD = 1e-15
# start-up hold of the operating-point nodes, 1 S each, then let go linearly
HOLD_TIME = 0.1e-9
RELEASE_TIME = 0.1e-9


def child_cpu(before, after):
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


def pdk_root():
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set; the ASAP7 models are found under $PDK_ROOT/asap7")
    return pathlib.Path(os.environ["PDK_ROOT"])


def own_header(run_dir, corner, wire_scale):
    c = CORNERS[corner]
    models = pdk_root() / "asap7/models/ngspice" / c["model"]
    lines = [f"* {corner}", f".include {models}", ".option seed=1", f".temp {c['temp']}",
             f".param vdd={c['vdd']}", f".param res_scale={c['res_scale']}",
             f".param cap_scale={c['cap_scale']}", ".param wire_ff=0.15",
             f".param wire_scale={wire_scale}"]
    header = run_dir / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = run_dir / "cells.spice"
    netlist.write_text("".join((ROOT / "circuits" / f"{leaf}.sp").read_text() for leaf in LEAVES))
    return header, netlist, c["vdd"]


def bits_to_rails(value, width, name):
    return {f"{name}{i}": "vdd" if (value >> i) & 1 else "0" for i in range(width)}


def signed(value, width, name):
    if not -(1 << (width - 1)) <= value < (1 << (width - 1)):
        fail(f"{name} code {value} is out of range")
    return value & ((1 << width) - 1)


def sign_magnitude(value, name):
    if not -31 <= value <= 31:
        fail(f"{name} code {value} is out of range")
    return abs(value) | (32 if value < 0 else 0)


def code_pins(codes):
    pins = {}
    pins.update(bits_to_rails(codes["boost"], 3, "boost"))
    pins.update(bits_to_rails(codes["gain"], 6, "gain"))
    pins.update(bits_to_rails(sign_magnitude(codes["h1"], "h1"), 6, "h1_"))
    pins.update(bits_to_rails(sign_magnitude(codes["h2"], "h2"), 6, "h2_"))
    for key, name in [("ref_data_even", "refde"), ("ref_error_even", "refee"),
                      ("ref_data_odd", "refdo"), ("ref_error_odd", "refeo")]:
        pins.update(bits_to_rails(signed(codes[key], 8, key), 8, name))
    return pins


def clock_pwl(t_stop, delay, level_high, level_low, start):
    """7 GHz square wave from mid swing; the first edge rises at start + delay."""
    period = 2 * UI
    mid = 0.5 * (level_high + level_low)
    points = [(0.0, mid), (start + delay - CLOCK_EDGE / 2, mid),
              (start + delay + CLOCK_EDGE / 2, level_high)]
    edge_time = start + delay + UI
    level = level_high
    while edge_time < t_stop + period:
        points.append((edge_time - CLOCK_EDGE / 2, level))
        level = level_low if level == level_high else level_high
        points.append((edge_time + CLOCK_EDGE / 2, level))
        edge_time += UI
    return points


def pwl_text(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


# the lane's blocks without its slicers and deserializer, under the instance names of rx_lane, so that an
# operating point of this wrapper names every node as the lane does
LEVELS_CELLS = """.subckt levels_half inp inn d1p d1n ih1p ih1n ih2p ih2n refd0 refd1 refd2 refd3 refd4 refd5 refd6 refd7 refe0 refe1 refe2 refe3 refe4 refe5 refe6 refe7 ib_sum ib_refd ib_refe q qb vdd vss
Xsum inp inn d1p d1n q qb ih1p ih1n ih2p ih2n sump sumn ib_sum vdd vss dfe_summer
Xrefd refd0 refd1 refd2 refd3 refd4 refd5 refd6 refd7 rdp rdn ib_refd vdd vss ref_dac
Xrefe refe0 refe1 refe2 refe3 refe4 refe5 refe6 refe7 rep ren ib_refe vdd vss ref_dac
.ends levels_half

.subckt levels_lane padp padn ckp ckn iref boost0 boost1 boost2 gain0 gain1 gain2 gain3 gain4 gain5 h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 h2_0 h2_1 h2_2 h2_3 h2_4 h2_5 refde0 refde1 refde2 refde3 refde4 refde5 refde6 refde7 refee0 refee1 refee2 refee3 refee4 refee5 refee6 refee7 refdo0 refdo1 refdo2 refdo3 refdo4 refdo5 refdo6 refdo7 refeo0 refeo1 refeo2 refeo3 refeo4 refeo5 refeo6 refeo7 vdd vss
Xbias iref ib_term ib_ctle ib_vga ib_vgadac ib_sume ib_sumo ib_tap1 ib_tap2 ib_refde ib_refee ib_refdo ib_refeo vdd vss bias
Xfe padp padn vp vn boost0 boost1 boost2 gain0 gain1 gain2 gain3 gain4 gain5 ib_term ib_ctle ib_vga ib_vgadac vdd vss rx_frontend
Xclk ckp ckn ck0 ck180 dck0 dck180 vdd vss clock_buffer
Xtap1 h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 ih1pe ih1ne ih1po ih1no ib_tap1 vdd vss tap_dac
Xtap2 h2_0 h2_1 h2_2 h2_3 h2_4 h2_5 ih2pe ih2ne ih2po ih2no ib_tap2 vdd vss tap_dac
* every decision held at 0
Xeven vp vn vss vdd ih1pe ih1ne ih2pe ih2ne refde0 refde1 refde2 refde3 refde4 refde5 refde6 refde7 refee0 refee1 refee2 refee3 refee4 refee5 refee6 refee7 ib_sume ib_refde ib_refee vss vdd vdd vss levels_half
Xodd vp vn vss vdd ih1po ih1no ih2po ih2no refdo0 refdo1 refdo2 refdo3 refdo4 refdo5 refdo6 refdo7 refeo0 refeo1 refeo2 refeo3 refeo4 refeo5 refeo6 refeo7 ib_sumo ib_refdo ib_refeo vss vdd vdd vss levels_half
.ends levels_lane

.subckt levels_refs iref refde0 refde1 refde2 refde3 refde4 refde5 refde6 refde7 refee0 refee1 refee2 refee3 refee4 refee5 refee6 refee7 refdo0 refdo1 refdo2 refdo3 refdo4 refdo5 refdo6 refdo7 refeo0 refeo1 refeo2 refeo3 refeo4 refeo5 refeo6 refeo7 vdd vss
Xbias iref ib_term ib_ctle ib_vga ib_vgadac ib_sume ib_sumo ib_tap1 ib_tap2 ib_refde ib_refee ib_refdo ib_refeo vdd vss bias
Xde refde0 refde1 refde2 refde3 refde4 refde5 refde6 refde7 data_even_p data_even_n ib_refde vdd vss ref_dac
Xee refee0 refee1 refee2 refee3 refee4 refee5 refee6 refee7 error_even_p error_even_n ib_refee vdd vss ref_dac
Xdo refdo0 refdo1 refdo2 refdo3 refdo4 refdo5 refdo6 refdo7 data_odd_p data_odd_n ib_refdo vdd vss ref_dac
Xeo refeo0 refeo1 refeo2 refeo3 refeo4 refeo5 refeo6 refeo7 error_odd_p error_odd_n ib_refeo vdd vss ref_dac
.ends levels_refs
"""

# each threshold: its ref_dac's outputs in the lane and its code
THRESHOLDS = {
    "data_even": ("xlane.xeven.rdp", "xlane.xeven.rdn", "ref_data_even"),
    "error_even": ("xlane.xeven.rep", "xlane.xeven.ren", "ref_error_even"),
    "data_odd": ("xlane.xodd.rdp", "xlane.xodd.rdn", "ref_data_odd"),
    "error_odd": ("xlane.xodd.rep", "xlane.xodd.ren", "ref_error_odd"),
}

# the deserializer's retimed decisions
RETIMED = ["retimed_de", "retimed_ee", "retimed_do", "retimed_eo"]


def check_retiming(netlist):
    """The lane reads its capture windows at the retiming stage, so a deserializer without it cannot be measured."""
    text = "\n".join(line for line in pathlib.Path(netlist).read_text().splitlines() if not line.startswith("*"))
    missing = [net for net in RETIMED if not re.search(rf"\b{net}\b", text)]
    if missing:
        fail(f"the deserializer in {netlist} has no {', '.join(missing)}; the lane measures each decision's "
             f"window at its retiming stage and cannot run without them")


# the clock buffer swings from mid rail under the clock, so only its inputs start from the operating point
CLOCK_NODES = ["xlane.xclk.mid", "xlane.xclk.ap", "xlane.xclk.an", "xlane.xclk.bp", "xlane.xclk.bn"]
CLOCK_OUTPUTS = ["xlane.ck0", "xlane.ck180", "xlane.dck0", "xlane.dck180"]
TOP_NODES = ["padp", "padn", "ckp", "ckn", "iref"]


def step_codes(codes):
    """Every ref_dac one code up, or one down from the top of its range."""
    stepped = dict(codes)
    for _, _, key in THRESHOLDS.values():
        stepped[key] = codes[key] + 1 if codes[key] < 127 else codes[key] - 1
    return stepped


def lane_pin_list(pins):
    return ([pins[f"boost{i}"] for i in range(3)] + [pins[f"gain{i}"] for i in range(6)]
            + [pins[f"h1_{i}"] for i in range(6)] + [pins[f"h2_{i}"] for i in range(6)]
            + ref_pin_list(pins))


def ref_pin_list(pins):
    return [pins[f"{name}{i}"] for name in ["refde", "refee", "refdo", "refeo"] for i in range(8)]


def levels_deck(header, netlist, vdd, codes):
    levels = "".join(f'.include {ROOT / "circuits" / level}.sp\n' for level in LEVELS if level != "rx_lane")
    return f"""hesvar lane settling levels
.include {header}
.include {netlist}
{levels}{LEVELS_CELLS}
Vsup vdd 0 dc {vdd}
Vrsup vrs 0 dc {vdd}
Iref vrs iref {REFERENCE_CURRENT:g}
Vcks cks 0 dc {CLOCK_COMMON}
Rckp cks ckp 50
Rckn cks ckn 50
Xlane padp padn ckp ckn iref {' '.join(lane_pin_list(code_pins(codes)))} vdd 0 levels_lane

* every ref_dac one code away, from a bias block of its own, for the step per code
Irefstep vrs irefstep {REFERENCE_CURRENT:g}
Xstep irefstep {' '.join(ref_pin_list(code_pins(step_codes(codes))))} vdd 0 levels_refs
.control
op
print all
.endc
.end
"""


def parse_op(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or not name or " " in name or "#" in name:
            continue
        try:
            values[name.lower()] = float(value)
        except ValueError:
            continue
    return values


def threshold_steps(values, codes):
    """Each ref_dac's differential output step per code at the lane's codes (V)."""
    stepped = step_codes(codes)
    steps = {}
    for name, (positive, negative, key) in THRESHOLDS.items():
        at_code = values[positive] - values[negative]
        at_step = values[f"xstep.{name}_p"] - values[f"xstep.{name}_n"]
        steps[name] = abs(at_step - at_code) / abs(stepped[key] - codes[key])
    return steps


def start_levels(values):
    """The lane's initial node levels: every node of the operating point except the clock buffer's swing."""
    levels = {name: value for name, value in values.items()
              if name.startswith("xlane.") and not name.startswith("xlane.xclk.") and name not in CLOCK_OUTPUTS}
    levels.update({name: values[name] for name in CLOCK_NODES + TOP_NODES})
    return levels


def settled_levels(run_dir, header, netlist, vdd, codes):
    """Operating point of the lane's blocks with its codes, and each ref_dac's step per code.

    The whole lane has no operating point that ngspice can find: the AC-coupled clock buffer holds every
    slicer and the deserialiser at mid rail, and Newton ends in NaN. The lane therefore starts from
    initial conditions taken from this operating point of every block but the slicers and the deserializer.
    """
    (run_dir / "levels.sp").write_text(levels_deck(header, netlist, vdd, codes))
    result = subprocess.run(["ngspice", "-b", "levels.sp"], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "levels.log").write_text(result.stdout + result.stderr)
    values = parse_op(result.stdout)
    wanted = CLOCK_NODES + TOP_NODES + [net for nets in THRESHOLDS.values() for net in nets[:2]]
    wanted += [f"xstep.{name}_{side}" for name in THRESHOLDS for side in "pn"]
    missing = [name for name in wanted if name not in values]
    if result.returncode != 0 or missing:
        fail(f"settling levels not solved ({', '.join(missing) or 'ngspice exit'}), see {run_dir / 'levels.log'}")
    steps = threshold_steps(values, codes)
    if not all(step > 0 for step in steps.values()):
        fail(f"a ref_dac does not step with its code ({steps}), see {run_dir / 'levels.log'}")
    return start_levels(values), steps


def held_nodes(levels):
    """Every started node but the clock's and the summers'.

    The summers' outputs also drive the slicers, which start unresolved, and holding them stops ngspice at its
    first time point; they settle within picoseconds of their own.
    """
    return [node for node in levels if node not in CLOCK_NODES + ["ckp", "ckn"]
            and not node.endswith((".sump", ".sumn")) and ".xsum." not in node]


def hold_sources(levels):
    release = HOLD_TIME + RELEASE_TIME
    lines = [f"Vhold hold 0 pwl(0 1 {HOLD_TIME:.6e} 1 {release:.6e} 0)"]
    lines += [f"Bhold{index} {node} 0 i=(v({node})-{levels[node]:.6g})*v(hold)"
              for index, node in enumerate(held_nodes(levels))]
    return "\n".join(lines)


def initial_conditions(levels, per_line=6):
    values = {"chp": 0.0, "chn": 0.0, **levels}
    entries = [f"v({node})={value:.6g}" for node, value in values.items()]
    return "\n".join(".ic " + " ".join(entries[first:first + per_line])
                     for first in range(0, len(entries), per_line))


def sampling_delays(path):
    """Each half's characterised time from the bench clock edge to its slicer decision (s)."""
    import characterise

    try:
        records = characterise.read_characterisation(path)
        return {half: float(records[f"clock_delay {half}"][0]) for half in ("even", "odd")}
    except (characterise.CharacteriseError, KeyError, IndexError, TypeError, ValueError) as error:
        fail(f"no sampling instants in the characterisation {path} ({error}); give it with --char")


def word_span():
    """The deserialiser's reset release, the first instant that a compared word may be taken and the end (s)."""
    t_reset = T_START + FLIGHT_UI * UI
    return t_reset, t_reset + BLANK_WORDS * WORD_BITS * UI, T_START + RUN_UI * UI


def write_deck(run_dir, header, netlist, vdd, codes, sent, levels, phase_offset=0.0):
    t_reset, _, t_stop = word_span()
    pins = code_pins(codes)
    drive_p = measure.pwl_points(sent, UI, T_START, DRIVER_EDGE, DRIVER_SWING, -DRIVER_SWING, 0.0)
    drive_n = [(t, -v) for t, v in drive_p]
    delay = codes["clock_delay_ps"] * 1e-12 + phase_offset
    if T_START + delay < CLOCK_EDGE:
        fail(f"clock phase {delay * 1e12:.1f} ps puts the first clock edge before the start of the run")
    clock_p = clock_pwl(t_stop, delay, CLOCK_COMMON + CLOCK_SWING, CLOCK_COMMON - CLOCK_SWING, T_START)
    clock_n = [(t, 2 * CLOCK_COMMON - v) for t, v in clock_p]

    lane_ports = (["padp", "padn", "ckp", "ckn", "iref", "rstn"] + lane_pin_list(pins)
                  + [f"data{i}" for i in range(32)] + ["wclk", "vdd", "0"])
    loads = "\n".join(f"Cload_{n} {n} 0 {OUTPUT_LOAD:g}"
                      for n in [f"data{i}" for i in range(32)] + ["wclk"])
    probes = (["v(padp)", "v(padn)", "v(xlane.sumep)", "v(xlane.sumen)", "v(xlane.sumop)",
               "v(xlane.sumon)", "v(xlane.ck0)", "v(xlane.ck180)", "v(xlane.qe)", "v(xlane.qo)",
               "v(xlane.ee)", "v(xlane.eo)", "v(xlane.xdes.clock0)", "v(xlane.xdes.clock180)",
               "v(wclk)"] + [f"v(data{i})" for i in range(32)] + [f"v(xlane.err{i})" for i in range(32)]
              + [f"v({net})" for nets in THRESHOLDS.values() for net in nets[:2]]
              + [f"v(xlane.xdes.{net})" for net in RETIMED] + ["i_vdd", "i_ref"])
    deck = f"""hesvar lane
.include {header}
.include {netlist}
{''.join(f'.include {ROOT / "circuits" / level}.sp{chr(10)}' for level in LEVELS)}.include {ROOT / "channel/channel.sp"}
* supply with ripple; the reference has its own source so that its current is counted
Vsup vdd 0 dc {vdd} sin({vdd} {RIPPLE_AMPLITUDE} {RIPPLE_FREQUENCY:g} 0 0 0)
Vrsup vrs 0 dc {vdd}
Iref vrs iref {REFERENCE_CURRENT:g}

* driver, 50 ohm per side with its pad, 0 V differential until the prbs starts
Vdrvp drvp 0 pwl({pwl_text(drive_p)})
Vdrvn drvn 0 pwl({pwl_text(drive_n)})
Rdrvp drvp txp 50
Rdrvn drvn txn 50
Ctxp txp 0 200f
Ctxn txn 0 200f
Xchannel txp txn chp chn channel
Ccouplep chp padp 100n
Ccouplen chn padn 100n

* clocks from 50 ohm, starting at mid swing
Vckp cksp 0 pwl({pwl_text(clock_p)})
Vckn cksn 0 pwl({pwl_text(clock_n)})
Rckp cksp ckp 50
Rckn cksn ckn 50

Vrstn rstn 0 pwl(0 0 {t_reset:.6e} 0 {t_reset + 20e-12:.6e} {vdd})

Xlane {' '.join(lane_ports)} rx_lane
{loads}

* start from initial conditions: every node but the slicers', the deserializer's and the clock buffer's swing
* starts at its operating point
{initial_conditions(levels)}

* the kit's devices start their internal drain and thermal nodes at 0 V under uic, whatever the .ic says, and the
* charge they take on the first step throws the ref_dacs' weak-inversion nodes off for tens of nanoseconds;
* each node is therefore held at its level at first and let go well before the first bit reaches the pads
{hold_sources(levels)}

* keep only the probed nets: every node of the lane would take close to a gigabyte
.save {' '.join(p for p in probes if p.startswith("v("))} i(vsup) i(vrsup)

* a 2 ps maximum step, where ASAP7 decks usually take 1 ps: the README compares the lane's figures at both
.option klu
.tran 1p {t_stop:.6e} 0 2p uic
.control
run
let i_vdd = -i(vsup)
let i_ref = -i(vrsup)
set wr_singlescale
set wr_vecnames
wrdata lane.dat {' '.join(probes)}
.endc
.end
"""
    (run_dir / "lane.sp").write_text(deck)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(CORNERS))
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/lane")))
    parser.add_argument("--codes", required=True, help="codes and clock phase, as the model writes them")
    parser.add_argument("--char", default=None,
                        help="characterisation with the slicers' sampling instants "
                             "(default: characterise/characterisation beside the codes)")
    parser.add_argument("--eye-png", default=None)
    parser.add_argument("--phase-offset-ps", type=float, default=0.0, help="added to the trained clock phase")
    args = parser.parse_args()

    run_dir = pathlib.Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER"):
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        header, netlist, vdd = own_header(run_dir, args.corner, float(os.environ.get("WIRE_SCALE", "1")))

    osdi = pdk_root() / "asap7/models/osdi/bsimcmg.osdi"
    (run_dir / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    codes = json.loads(pathlib.Path(args.codes).read_text())
    char_path = pathlib.Path(args.codes).parent / "characterise/characterisation"
    delays = sampling_delays(pathlib.Path(args.char) if args.char else char_path)
    sent = measure.prbs7(RUN_UI + 8)
    check_retiming(netlist)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    levels, steps = settled_levels(run_dir, header, netlist, vdd, codes)
    settled = resource.getrusage(resource.RUSAGE_CHILDREN)
    write_deck(run_dir, header, netlist, vdd, codes, sent, levels, args.phase_offset_ps * 1e-12)
    _, t_words_valid, _ = word_span()

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(run_dir / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = child_cpu(before, after)
    data = run_dir / "lane.dat"
    if result.returncode != 0 or not data.exists() or data.stat().st_size == 0:
        fail(f"ngspice failed (exit {result.returncode}), see {run_dir / 'ngspice.log'}")

    facts = {
        "ui": UI, "vdd": vdd, "bit_rate": BIT_RATE, "t_prbs_start": T_START,
        "sent": "".join(str(b) for b in sent),
        "t_words_valid": t_words_valid,
        "min_delay_bits": 20, "max_delay_bits": 60,
        "min_word_delay_bits": 30, "max_word_delay_bits": 150,
        "channel_delay": CHANNEL_DELAY, "phase_offset_ps": args.phase_offset_ps,
        "clock_phase": codes["clock_delay_ps"] * 1e-12 + args.phase_offset_ps * 1e-12, "sampling_delay": delays,
        "columns": {
            "padp": "v(padp)", "padn": "v(padn)",
            "sum_even_p": "v(xlane.sumep)", "sum_even_n": "v(xlane.sumen)",
            "sum_odd_p": "v(xlane.sumop)", "sum_odd_n": "v(xlane.sumon)",
            "ck_even": "v(xlane.ck0)", "ck_odd": "v(xlane.ck180)",
            "q_even": "v(xlane.qe)", "q_odd": "v(xlane.qo)", "e_even": "v(xlane.ee)", "e_odd": "v(xlane.eo)",
            "des_ck_even": "v(xlane.xdes.clock180)", "des_ck_odd": "v(xlane.xdes.clock0)",
            "wclk": "v(wclk)", "data_prefix": "v(data", "err_prefix": "v(xlane.err",
            "retime_ck_even": "v(xlane.xdes.clock0)", "retime_ck_odd": "v(xlane.xdes.clock180)",
            **{net: f"v(xlane.xdes.{net})" for net in RETIMED},
            **{f"ref_{name}_{side}": f"v({net})" for name, nets in THRESHOLDS.items()
               for side, net in zip("pn", nets[:2])},
            "i_vdd": "i_vdd", "i_ref": "i_ref",
        },
        "ref_step": steps, "ripple_frequency": RIPPLE_FREQUENCY,
    }
    (run_dir / "facts.json").write_text(json.dumps(facts, indent=1))
    command = [sys.executable, str(ROOT / "benches/lane_measure.py"), str(data), str(run_dir / "facts.json"),
               "--scan-csv", str(run_dir / "scan.csv")]
    if args.eye_png:
        command += ["--eye-png", args.eye_png]
    measured = subprocess.run(command, capture_output=True, text=True)
    done = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stdout.write(measured.stdout)
    sys.stderr.write(measured.stderr)
    if measured.returncode != 0:
        fail("measurement failed")
    if args.phase_offset_ps:
        print(f"clock_phase_offset_ps = {args.phase_offset_ps:g}")
    print(f"simulated_ui = {RUN_UI}")
    print(f"levels_cpu_seconds = {child_cpu(started, settled):.1f}")
    print(f"ngspice_cpu_seconds = {cpu:.0f}")
    print(f"measure_cpu_seconds = {child_cpu(after, done):.1f}")
    print(f"cpu_seconds_per_bit = {cpu / RUN_UI:.3f}")


if __name__ == "__main__":
    main()
