import ctypes
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest
import skrf
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ibis.file import IBISModel
from scipy.signal import fftconvolve

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/model"
LIBRARY = ROOT / "build/model/hesvar_rx.so"
AMI = ROOT / "model/hesvar_rx.ami"
UI = 1 / 14e9
STEPS_PER_UI = 8
DT = UI / STEPS_PER_UI
ROW = 4096
TRAIN_WORDS = 160000  # mission mode on the reference channel comes between 145,000 and 147,000 words
RUN_BITS = 4096
STATE_NAMES = ["idle", "reset", "cal", "sweep", "eye", "final", "lock", "mission", "failed"]


@pytest.fixture(scope="module")
def library():
    built = subprocess.run(["make", "-C", str(ROOT / "model")], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return LIBRARY


def reference_sdd21():
    network = skrf.Network(str(ROOT / "channel/hesvar_channel.s4p"))
    network.se2gmm(p=2)
    return network.f, network.s[:, 1, 0]


@pytest.fixture(scope="module")
def impulse():
    # Sdd21 of the reference channel, in V/s on the model's sample grid
    f, sdd21 = reference_sdd21()
    size = 2 * ROW
    grid = np.fft.rfftfreq(size, DT)
    response = np.interp(grid, f, sdd21.real, right=0) + 1j * np.interp(grid, f, sdd21.imag, right=0)
    return np.fft.irfft(response, size)[:ROW] / DT


def longer_channel(length):
    # a line `length` times as long has Sdd21 to that power, with the phase unwrapped
    f, sdd21 = reference_sdd21()
    magnitude = np.abs(sdd21) ** length
    phase = np.unwrap(np.angle(sdd21)) * length
    size = 2 * ROW
    grid = np.fft.rfftfreq(size, DT)
    response = np.interp(grid, f, magnitude, right=0) * np.exp(1j * np.interp(grid, f, phase))
    return np.fft.irfft(response, size)[:ROW] / DT


def flight_time(impulse):
    # from a bit's driver edge to the peak of its pulse at the pad
    pulse = np.convolve(impulse * DT, np.ones(STEPS_PER_UI))[:impulse.size]
    return np.argmax(pulse) * DT


def prbs7_wave(impulse, count):
    bits = np.resize(prbs7(127), count)
    drive = np.repeat(np.where(bits > 0, 0.4, -0.4), STEPS_PER_UI)
    return bits, fftconvolve(drive, impulse * DT)[:drive.size]


def settings(**changes):
    configurator = AMIParamConfigurator(AMI.read_text())
    assert not configurator.ami_parsing_errors
    params = dict(configurator.input_ami_params)
    params["char_file"] = str(CASES / "synthetic.char")
    params.update(changes)
    return configurator, params


def initialise(library, impulse, params, configurator):
    model = AMIModel(str(library))
    init = AMIModelInitializer(params, info_params=configurator.info_ami_params,
                               channel_response=(ctypes.c_double * ROW)(*impulse), row_size=ROW,
                               num_aggressors=0, sample_interval=ctypes.c_double(DT),
                               bit_time=ctypes.c_double(UI))
    model.initialize(init)
    return model


def outputs(text):
    return dict(re.findall(r"\((\w+) \"?([^()\"]*)\"?\)", text))


def prbs7(count):
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def test_ami_file_and_ibis_parse():
    configurator = AMIParamConfigurator(AMI.read_text())
    assert configurator.ami_parsing_errors == []
    reserved = configurator.info_ami_params
    assert reserved["Init_Returns_Impulse"].pvalue and reserved["GetWave_Exists"].pvalue

    # pyibis-ami takes Ignore_Bits from the reserved parameters' pvalue
    ignore = reserved["Ignore_Bits"]
    assert (ignore.pusage, ignore.ptype) == ("Info", "Integer")
    assert isinstance(ignore.pvalue, int) and ignore.pvalue >= 2
    assert configurator.fetch_param_val(["Reserved_Parameters", "Ignore_Bits"]) == ignore.pvalue
    ibis = IBISModel(str(ROOT / "model/hesvar_rx.ibs"))
    assert ibis.dll_file == "hesvar_rx.so" and ibis.ami_file == "hesvar_rx.ami"
    model = ibis.model_dict["models"]["hesvar_input"]
    assert model.mtype == "Input"
    assert model.zin == pytest.approx(50, rel=1e-3)


def test_init_with_fixed_codes_returns_the_equalised_impulse(library, impulse):
    configurator, params = settings(adapt=False, ctle_code=5, gain_code=48)
    model = initialise(library, impulse, params, configurator)
    out = outputs(model.ami_params_out)
    assert out["status"] == "fixed", model.msg
    assert "state" not in out and "lms_words" not in out
    assert (int(out["boost"]), int(out["gain"]), int(out["h1"])) == (5, 48, 12)

    # the synthetic front end has a dc gain of 0.7 times 0.05 a gain code
    equalised = np.array(model.initOut)
    assert equalised.sum() == pytest.approx(0.7 * 2.4 * impulse.sum(), rel=0.01)

    # at 7 GHz (bin 256) the impulse is raised by the characterised ctle 5 and vga 48 responses
    records = {tuple(line.split()[:2]): [float(x) for x in line.split()[2:]]
               for line in (CASES / "synthetic.char").read_text().splitlines() if line.startswith(("ctle", "vga"))}
    at_7ghz = 14  # 0.5 GHz grid
    ctle = records[("ctle", "5")]
    vga = records[("vga", "48")]
    gain = abs(complex(*ctle[2 * at_7ghz:2 * at_7ghz + 2]) * complex(*vga[2 * at_7ghz:2 * at_7ghz + 2]))
    ratio = abs(np.fft.rfft(equalised)[256]) / abs(np.fft.rfft(impulse)[256])
    assert ratio == pytest.approx(gain, rel=0.03)
    assert float(out["eye_height_mv"]) > 0
    assert float(out["stat_eye_estimate_mv"]) < float(out["eye_height_mv"])
    message = model.msg.decode()
    assert "Init ok" in message and "estimate" in message and "0.3 ps" in message


def test_getwave_goes_on_from_the_trained_logic(library, impulse):
    configurator, params = settings(adapt=True, train_words=TRAIN_WORDS)
    model = initialise(library, impulse, params, configurator)
    trained = outputs(model.ami_params_out)
    assert trained["status"] == "converged", model.msg
    assert (trained["state"], trained["locked"], trained["failed"]) == ("7", "1", "0")
    assert 0 < int(trained["lms_words"]) < TRAIN_WORDS
    assert "mission mode reached" in model.msg.decode()
    phase = float(trained["clock_phase_ps"]) * 1e-12
    ignore = configurator.info_ami_params["Ignore_Bits"].pvalue

    bits, wave = prbs7_wave(impulse, RUN_BITS)
    out, clocks, params_out = model.getWave(wave, bits_per_call=RUN_BITS)
    assert len(params_out) == 1
    after = outputs(params_out[-1])
    assert after["status"] == "converged"
    assert (after["state"], after["locked"], after["failed"]) == ("7", "1", "0")
    assert int(after["lms_words"]) == pytest.approx(int(trained["lms_words"]), abs=2048)
    clocks = clocks[clocks >= 0]
    assert int(after["words"]) == clocks.size // 32

    # sampling instants, less half a ui, from the chosen phase and the characterised delays
    assert clocks[0] == pytest.approx(phase + 52e-12 - UI / 2, abs=1e-15)
    assert np.diff(clocks[:5]) == pytest.approx([UI + 1e-12, UI - 1e-12] * 2, abs=1e-15)

    # before the first decision the line is idle and both decisions are -1, so the output is Init's taps at
    # synthetic.char's 2 mV a code (a logic from reset would show taps of 0)
    time = np.arange(out.size) * DT
    taps = (int(trained["h1"]) + int(trained["h2"])) * 2e-3
    assert taps > 0
    assert out[time < clocks[0] + UI / 2] == pytest.approx(taps, abs=1e-4)

    # live from the first bit after Ignore_Bits and the flight time: every sample has the sign of its bit
    flight = flight_time(impulse)
    instants = clocks + UI / 2
    sent = np.round((instants - flight) / UI).astype(int)
    checked = (clocks >= ignore * UI + flight) & (sent < bits.size)
    assert checked.sum() >= RUN_BITS - ignore - flight / UI - 4
    value = np.interp(instants[checked], time, out)
    one = bits[sent[checked]] > 0
    assert np.array_equal(value > 0, one)

    # the eye at those samples is Init's noise-free eye at the trained codes
    eye = value[one].min() - value[~one].max()
    assert eye * 1e3 == pytest.approx(float(trained["eye_height_mv"]), rel=0.1)

    # the codes stay near Init's under mission LMS
    for name, band in [("gain", 2), ("h1", 2), ("h2", 2), ("ref_data_even", 2), ("ref_data_odd", 2)]:
        assert abs(int(after[name]) - int(trained[name])) <= band, (name, after[name], trained[name])
    assert after["boost"] == trained["boost"]

    # the taps follow the channel's positive post-cursors, and the trims the slicers' offsets (even +3, odd -5 mV)
    assert int(trained["h1"]) >= 5 and int(trained["h2"]) >= 1
    assert int(trained["ref_data_even"]) < int(trained["ref_data_odd"])
    assert int(trained["gain"]) > 0
    assert np.isfinite(out).all()


def test_getwave_counts_lms_words_from_reset(library, impulse):
    # 16 bits complete no word, so GetWave's count runs over Init's training alone
    configurator, params = settings(adapt=True, train_words=TRAIN_WORDS)
    model = initialise(library, impulse, params, configurator)
    trained = outputs(model.ami_params_out)
    _, wave = prbs7_wave(impulse, 16)
    _, _, params_out = model.getWave(wave, bits_per_call=16)
    after = outputs(params_out[-1])
    assert after["words"] == "0"
    assert after["lms_words"] == trained["lms_words"]
    assert [after[name] for name in ["boost", "gain", "h1", "h2"]] == [trained[name] for name in
                                                                      ["boost", "gain", "h1", "h2"]]


def test_init_on_a_longer_channel(library, impulse):
    longer = longer_channel(1.6)
    assert flight_time(longer) / flight_time(impulse) == pytest.approx(1.6, rel=0.03)
    configurator, params = settings(adapt=True, train_words=TRAIN_WORDS)
    model = initialise(library, longer, params, configurator)
    out = outputs(model.ami_params_out)
    message = model.msg.decode()
    if out["status"] == "converged":
        assert (out["state"], out["locked"], out["failed"]) == ("7", "1", "0")
        assert 0 < int(out["lms_words"]) < TRAIN_WORDS
    else:
        assert out["status"] == "not_converged", message
        assert "lms_words" not in out
        assert f"state {STATE_NAMES[int(out['state'])]} after" in message


def test_init_names_the_state_where_training_stops(library, impulse):
    configurator, params = settings(adapt=True, train_words=20000)
    model = initialise(library, impulse, params, configurator)
    out = outputs(model.ami_params_out)
    message = model.msg.decode()
    assert out["status"] == "not_converged", message
    assert (out["state"], out["failed"]) == ("3", "0")
    assert "lms_words" not in out
    assert "did not reach mission mode: state sweep after 20000 words, failure cause 0 (none)" in message

    # getwave carries on with the sweep, not from reset
    _, wave = prbs7_wave(impulse, 1024)
    _, _, params_out = model.getWave(wave, bits_per_call=1024)
    after = outputs(params_out[-1])
    assert after["status"] == "not_converged"
    assert after["state"] == "3" and "lms_words" not in after
    assert after["boost"] == out["boost"]


def test_init_names_the_failure_cause(library, impulse):
    # at 20 mV a bit the gain runs to code 63 and the final lms times out
    configurator, params = settings(adapt=True, train_words=200000, tx_level_mv=20.0)
    model = initialise(library, impulse, params, configurator)
    out = outputs(model.ami_params_out)
    message = model.msg.decode()
    assert out["status"] == "not_converged", message
    assert (out["state"], out["failed"], out["gain"]) == ("8", "1", "63")
    assert "lms_words" not in out
    assert "state failed after 200000 words, failure cause 6 (final LMS time-out)" in message


def test_init_warns_of_a_front_end_longer_than_ignore_bits(library, tmp_path):
    # a ctle with a pole at 100 MHz rings for some 200 ui, the flat one for none
    flat = (CASES / "flat.char").read_text().replace("corner flat", "corner tt")
    freq = np.linspace(0, 50e9, 1001)
    pole = 1 / (1 + 1j * freq / 100e6)
    pairs = " ".join(f"{x.real:.9g} {x.imag:.9g}" for x in pole)
    unity = " ".join("1 0" for _ in freq)
    lines = [line for line in flat.splitlines() if not line.startswith(("freq", "ctle", "vga"))]
    lines.append("freq " + " ".join([str(freq.size)] + [f"{f:g}" for f in freq]))
    lines += [f"ctle {b} {pairs}" for b in range(8)] + [f"vga {g} {unity}" for g in range(64)]
    slow = tmp_path / "slow.char"
    slow.write_text("\n".join(lines) + "\n")
    quick = tmp_path / "flat.char"
    quick.write_text(flat)
    delta = np.zeros(ROW)
    delta[0] = 1 / DT
    for path, warned in [(slow, True), (quick, False)]:
        configurator, params = settings(char_file=str(path), adapt=False)
        model = initialise(library, delta, params, configurator)
        assert outputs(model.ami_params_out)["status"] == "fixed", model.msg
        assert ("longer than Ignore_Bits covers" in model.msg.decode()) == warned, model.msg


BAD = [
    ({"ctle_code": 9}, "ctle_code"),
    ({"gain_code": "high"}, "gain_code"),
    ({"adapt": "sometimes"}, "adapt"),
    ({"clock_phase_ps": -3.0}, "clock_phase_ps"),
    ({"corner": "xx"}, "corner"),
    ({"corner": "ss"}, "corner"),
    ({"char_file": str(CASES / "absent.char")}, "absent.char"),
    ({"train_words": 12.5}, "train_words"),
]


def test_getwave_subtracts_the_taps(library, tmp_path):
    # every response is 1, so the summer output is the input less h1 and h2 times the last two decisions
    flat = tmp_path / "flat.char"
    flat.write_text((CASES / "flat.char").read_text().replace("corner flat", "corner tt"))
    configurator, params = settings(char_file=str(flat), adapt=False, auto_phase=False,
                                    clock_phase_ps=20.0, h1_code=5, h2_code=-3)
    delta = np.zeros(ROW)
    delta[0] = 1 / DT
    model = initialise(library, delta, params, configurator)
    assert outputs(model.ami_params_out)["status"] == "fixed", model.msg
    wave = np.full(40 * STEPS_PER_UI, 0.1)
    out, clocks, _ = model.getWave(wave, bits_per_call=40)
    first = 20e-12 + 30e-12
    assert clocks[0] == pytest.approx(first - UI / 2, abs=1e-15)
    time = np.arange(wave.size) * DT
    assert out[time < first] == pytest.approx(0.1 + 0.010 - 0.006, abs=1e-9)
    assert out[time >= first + UI + DT] == pytest.approx(0.1 - 0.010 + 0.006, abs=1e-9)

    # a decision's feedback shows from the next sample, so each instant reads what its slicers saw
    assert np.interp(first, time, out) == pytest.approx(0.1 + 0.010 - 0.006, abs=1e-9)
    assert np.interp(first + UI, time, out) == pytest.approx(0.1 - 0.010 - 0.006, abs=1e-9)


def test_getwave_state_carries_across_calls(library, impulse):
    configurator, params = settings(adapt=True, train_words=TRAIN_WORDS)
    _, wave = prbs7_wave(impulse, RUN_BITS)
    whole, _, whole_params = initialise(library, impulse, params, configurator).getWave(wave, bits_per_call=RUN_BITS)
    split, _, split_params = initialise(library, impulse, params, configurator).getWave(wave, bits_per_call=1000)
    assert len(split_params) == 5
    assert np.array_equal(whole, split)
    assert whole_params[-1] == split_params[-1]
    assert outputs(whole_params[-1])["state"] == "7"


@pytest.mark.parametrize("change, name", BAD)
def test_bad_parameter_ends_with_a_message(library, impulse, change, name):
    configurator, params = settings(**change)
    model = initialise(library, impulse, params, configurator)
    message = model.msg.decode()
    assert "Init failed" in message and name in message
    assert outputs(model.ami_params_out)["status"] == "error"

    # the host may still call GetWave and Close
    wave = np.linspace(-0.1, 0.1, 800)
    out, _, params_out = model.getWave(wave, bits_per_call=100)
    assert np.allclose(out, wave)
    assert "error" in params_out[-1]


def test_missing_parameter_uses_its_default(library, impulse):
    configurator, params = settings(adapt=False)
    del params["h2_code"]
    model = initialise(library, impulse, params, configurator)
    message = model.msg.decode()
    assert "Init ok" in message and "'h2_code' is missing, default 0 used" in message


def raw_init(library, impulse, text):
    lib = ctypes.CDLL(str(library))
    lib.AMI_Init.restype = ctypes.c_long
    lib.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double,
                             ctypes.c_double, ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p),
                             ctypes.POINTER(ctypes.c_void_p), ctypes.POINTER(ctypes.c_char_p)]
    lib.AMI_Close.argtypes = [ctypes.c_void_p]
    lib.AMI_Close.restype = ctypes.c_long
    row = (ctypes.c_double * ROW)(*impulse)
    params_out, message, handle = ctypes.c_char_p(), ctypes.c_char_p(), ctypes.c_void_p()
    status = lib.AMI_Init(row, ROW, 0, DT, UI, text, ctypes.byref(params_out), ctypes.byref(handle),
                          ctypes.byref(message))
    return lib, status, message.value.decode(), handle


@pytest.mark.parametrize("text, words", [
    (b"(hesvar_rx (ctle_code 3)", "expected ')'"),
    (b'(hesvar_rx (corner "tt)', "not closed"),
    (b"(hesvar_rx (ctle_code 3 4))", "'ctle_code' has more than one value"),
    (b"hesvar_rx", "expected '('"),
    (b"", "expected '('"),
    (None, "no parameter string"),
    (b"(hesvar_rx (ctle_code 3)(ctle_code 4))", "'ctle_code' is given twice"),
])
def test_garbled_string_ends_with_a_message(library, impulse, text, words):
    lib, status, message, handle = raw_init(library, impulse, text)
    assert status == 0
    assert "Init failed" in message and words in message
    assert lib.AMI_Close(handle) == 1
    assert lib.AMI_Close(handle) == 0


def test_second_close_is_harmless(library, impulse):
    text = f'(hesvar_rx (adapt False)(char_file "{CASES / "synthetic.char"}"))'.encode()
    lib, status, message, handle = raw_init(library, impulse, text)
    assert status == 1, message
    assert lib.AMI_Close(handle) == 1
    assert lib.AMI_Close(handle) == 0


def test_plain_float_initialiser_does_not_abort(library):
    # pyibis-ami closes the handle, fails on the plain float, and its destructor closes the same handle again
    script = f"""
import ctypes
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer
configurator = AMIParamConfigurator(open({str(AMI)!r}).read())
params = dict(configurator.input_ami_params)
params["char_file"] = {str(CASES / "synthetic.char")!r}
params["adapt"] = False
model = AMIModel({str(library)!r})
impulse = (ctypes.c_double * 128)(*([0.0, 1.0 / {DT!r}] + [0.0] * 126))
good = AMIModelInitializer(params, info_params=configurator.info_ami_params, channel_response=impulse,
                           row_size=128, sample_interval=ctypes.c_double({DT!r}), bit_time=ctypes.c_double({UI!r}))
model.initialize(good)
plain = AMIModelInitializer(params, info_params=configurator.info_ami_params, channel_response=impulse,
                            row_size=128, sample_interval={DT!r}, bit_time={UI!r})
try:
    model.initialize(plain)
except Exception as error:
    print("initialize raised", type(error).__name__)
del model
print("done")
"""
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "done" in result.stdout
