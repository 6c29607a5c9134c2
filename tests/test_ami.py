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
TRAIN_WORDS = 16384


@pytest.fixture(scope="module")
def library():
    built = subprocess.run(["make", "-C", str(ROOT / "model")], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return LIBRARY


@pytest.fixture(scope="module")
def impulse():
    # Sdd21 of the reference channel, in V/s on the model's sample grid
    network = skrf.Network(str(ROOT / "channel/hesvar_channel.s4p"))
    network.se2gmm(p=2)
    sdd21 = network.s[:, 1, 0]
    size = 2 * ROW
    grid = np.fft.rfftfreq(size, DT)
    response = (np.interp(grid, network.f, sdd21.real, right=0)
                + 1j * np.interp(grid, network.f, sdd21.imag, right=0))
    return np.fft.irfft(response, size)[:ROW] / DT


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
    ibis = IBISModel(str(ROOT / "model/hesvar_rx.ibs"))
    assert ibis.dll_file == "hesvar_rx.so" and ibis.ami_file == "hesvar_rx.ami"
    model = ibis.model_dict["models"]["hesvar_input"]
    assert model.mtype == "Input"
    assert model.zin == pytest.approx(50, rel=1e-3)


def test_init_with_fixed_codes_returns_the_equalised_impulse(library, impulse):
    configurator, params = settings(adapt=False, ctle_code=5, gain_code=48)
    model = initialise(library, impulse, params, configurator)
    out = outputs(model.ami_params_out)
    assert out["status"] == "ok", model.msg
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


def test_getwave_trains_every_loop(library, impulse):
    configurator, params = settings(adapt=True, train_words=TRAIN_WORDS)
    model = initialise(library, impulse, params, configurator)
    predicted = outputs(model.ami_params_out)
    assert predicted["status"] == "ok", model.msg
    phase = float(predicted["clock_phase_ps"]) * 1e-12

    bits = np.resize(prbs7(127), TRAIN_WORDS * 32 + 64)
    drive = np.repeat(np.where(bits > 0, 0.4, -0.4), STEPS_PER_UI)
    wave = fftconvolve(drive, impulse * DT)[: drive.size]
    wave_out, clocks, params_out = model.getWave(wave, bits_per_call=bits.size)
    trained = outputs(params_out[-1])
    assert trained["status"] == "ok"
    assert int(trained["words"]) >= TRAIN_WORDS
    assert int(trained["failed"]) == 0 and int(trained["locked"]) == 1

    # sampling instants, less half a ui, from the chosen phase and the characterised delays
    assert clocks[0] == pytest.approx(phase + 52e-12 - UI / 2, abs=1e-15)
    assert np.diff(clocks[:5]) == pytest.approx([UI + 1e-12, UI - 1e-12] * 2, abs=1e-15)

    # the waveform run agrees with the same words of training on the bit-level model
    code = {name: int(trained[name]) for name in ["boost", "gain", "h1", "h2", "ref_data_even", "ref_data_odd",
                                                    "ref_error_even", "ref_error_odd"]}
    assert code["boost"] == int(predicted["boost"])
    for name, band in [("gain", 3), ("h1", 3), ("h2", 2), ("ref_data_even", 3), ("ref_data_odd", 3),
                       ("ref_error_even", 6), ("ref_error_odd", 6)]:
        assert abs(code[name] - int(predicted[name])) <= band, (name, code[name], predicted[name])

    # the taps follow the channel's positive post-cursors, and the trims the slicers' offsets (even +3, odd -5 mV)
    assert code["h1"] >= 5 and code["h2"] >= 1
    assert code["ref_data_even"] < code["ref_data_odd"]
    assert code["gain"] > 0
    assert np.isfinite(wave_out).all()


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
    assert outputs(model.ami_params_out)["status"] == "ok", model.msg
    wave = np.full(40 * STEPS_PER_UI, 0.1)
    out, clocks, _ = model.getWave(wave, bits_per_call=40)
    first = 20e-12 + 30e-12
    assert clocks[0] == pytest.approx(first - UI / 2, abs=1e-15)
    time = np.arange(wave.size) * DT
    assert out[time < first] == pytest.approx(0.1 + 0.010 - 0.006, abs=1e-9)
    assert out[time >= first + UI] == pytest.approx(0.1 - 0.010 + 0.006, abs=1e-9)


def test_getwave_state_carries_across_calls(library, impulse):
    configurator, params = settings(adapt=True, train_words=1000)
    bits = np.resize(prbs7(127), 4096)
    drive = np.repeat(np.where(bits > 0, 0.4, -0.4), STEPS_PER_UI)
    wave = fftconvolve(drive, impulse * DT)[: drive.size]
    whole, _, whole_params = initialise(library, impulse, params, configurator).getWave(wave, bits_per_call=4096)
    split, _, split_params = initialise(library, impulse, params, configurator).getWave(wave, bits_per_call=1000)
    assert len(split_params) == 5
    assert np.array_equal(whole, split)
    assert whole_params[-1] == split_params[-1]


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
