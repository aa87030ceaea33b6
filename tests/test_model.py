import math

import numpy as np
import pytest

from measure import convert, linearity, model, spectrum, waves

IDEAL = {
    "ota_gain": 1e12, "ota_slew": 1e15, "loop_tau": 1e-15, "cs_a": 100e-15, "cf_a": 100e-15,
    "cs_b": 100e-15, "cf_b": 100e-15, "cin": 0.0, "amplify_time": 45e-9, "sample_delay": 0.0,
    "comparator_delay": 0.0, "tap1": 0.7125, "tap3": 0.8375, "tap5": 0.9625, "tap7": 1.0875, "refp": 1.15,
    "refn": 0.65, "stage_trip_high": 0.125, "stage_trip_low": -0.125, "noise_rms": 0.0, "input_tau": 0.0, "input_cap": 200e-15,
    "ron_1": 1000.0, "ron_2": 1000.0, "ron_3": 1000.0, "ron_4": 1000.0, "ron_5": 1000.0,
    "comparator_cm_gain": 0.0, "residue_cm": 0.0, "flash_trip1": -0.375, "flash_trip2": -0.125, "flash_trip3": 0.125,
}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def params(tmp_path, name="params.txt", **changes):
    values = dict(IDEAL, **changes)
    return model.write_params({key: value for key, value in values.items() if value is not None}, tmp_path / name)


def levels(times):
    return model.AMPLITUDE / model.LSB * np.sin(2 * np.pi * model.CYCLES * times / (model.RECORD * model.PERIOD) + 0.3)


def ideal_codes(times):
    return np.clip(np.floor(levels(times) + 0.5) + model.MID_CODE, 0, 127)


def assert_ideal(codes, times):
    """Codes equal to an ideal quantiser's, except within 0.02 lsb of a decision, where the input's pwl joins
    can tip them by one."""
    ideal = ideal_codes(times)
    near = np.abs(levels(times) - np.floor(levels(times)) - 0.5) < 0.02
    assert np.all(codes[~near] == ideal[~near])
    assert np.max(np.abs(codes - ideal)) <= 1


# parameter file

def test_parameter_file_is_read(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("# corner\n" + "".join(f"{name} = {value}  # note\n" for name, value in IDEAL.items()))
    assert model.read_params(path)["tap5"] == pytest.approx(0.9625)


@pytest.mark.parametrize("text", ["ota_gain 1e3\n", "ota_gain = fast\n", "ota gain = 1e3\n", "ota_gain = nan\n"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = params(tmp_path)
    path.write_text(path.read_text() + text)
    with pytest.raises(model.ModelError):
        model.read_params(path)


def test_missing_parameter_fails(tmp_path):
    with pytest.raises(model.ModelError, match="ota_slew"):
        model.read_params(params(tmp_path, ota_slew=None))
    with pytest.raises(model.ModelError):
        model.read_params(tmp_path / "none.txt")


def test_model_stops_on_a_missing_parameter(tmp_path, binary):
    with pytest.raises(model.ModelError, match="gives no input_tau"):
        model.run_model(params(tmp_path, input_tau=None), tmp_path, samples=16, binary=binary)


def test_model_stops_on_a_garbled_value(tmp_path, binary):
    path = params(tmp_path)
    path.write_text(path.read_text().replace("ota_gain = 1e+12", "ota_gain = 1e12x"))
    with pytest.raises(model.ModelError, match="not a number"):
        model.run_model(path, tmp_path, samples=16, binary=binary)


def test_bench_fails_without_a_parameter_file(tmp_path):
    assert model.main(["--params", str(tmp_path / "none.txt"), "--workdir", str(tmp_path)]) == 1


# the model against an ideal converter

def test_ideal_model_gives_the_ideal_codes_and_enob(tmp_path, binary):
    codes = model.run_model(params(tmp_path), tmp_path, binary=binary).record(model.RECORD)
    # code of cycle c was sampled four cycles earlier, at the falling edge
    times = model.FIRST_EDGE + (codes.cycle - 4) * model.PERIOD + model.PERIOD / 2
    assert_ideal(codes.code, times)
    assert codes.zero_code[0] == 64
    ideal = ideal_codes(times)
    assert spectrum.enob(codes.code, model.CYCLES) == pytest.approx(spectrum.enob(ideal, model.CYCLES), abs=0.02)
    assert 6.85 < spectrum.enob(codes.code, model.CYCLES) < 7.0


def test_sample_delay_moves_the_sampling_instant(tmp_path, binary):
    late = model.run_model(params(tmp_path, sample_delay=5e-9), tmp_path, binary=binary).record(model.RECORD)
    times = model.FIRST_EDGE + (late.cycle - 4) * model.PERIOD + model.PERIOD / 2
    assert_ideal(late.code, times + 5e-9)
    # the input network's lag takes the instant back by the same amount
    back = model.run_model(params(tmp_path, sample_delay=5e-9, input_tau=5e-9), tmp_path,
                           binary=binary).record(model.RECORD)
    assert_ideal(back.code, times)


def test_low_gain_costs_enob(tmp_path, binary):
    # 1/(A beta) = 1/16 in every stage leaves 2 lsb steps at stage 1's decisions
    codes = model.run_model(params(tmp_path, ota_gain=32.0), tmp_path, binary=binary).record(model.RECORD)
    assert spectrum.enob(codes.code, model.CYCLES) < 6.0


def test_zero_conversion_subtracts_a_comparator_offset(tmp_path, binary):
    # 150 mV at the flash input, 0.6 lsb at the converter's, puts zero in code 63
    shifted = {f"flash_trip{index}": IDEAL[f"flash_trip{index}"] + 0.15 for index in (1, 2, 3)}
    codes = model.run_model(params(tmp_path, **shifted), tmp_path, binary=binary).record(model.RECORD)
    assert codes.zero_code[0] == 63
    assert np.all(codes.code == np.clip(codes.raw_code - codes.zero_code + 64, 0, 127))


def ramp_widths(tmp_path, binary, **changes):
    codes = model.run_model(params(tmp_path, **changes), tmp_path, kind="ramp", samples=8192, amplitude=0.52,
                            binary=binary).record(8192)
    dnl, _ = linearity.transfer(codes.code)
    return dnl


@pytest.mark.parametrize("residue", [-0.05, 0.05])
def test_residue_below_the_taps_widens_alternate_codes(tmp_path, binary, residue):
    # a gain of 6 per volt at 50 mV below the taps widens stage 5's and the flash's trip points by 30 %
    flash = {"flash_trip1": -0.375 * 1.3, "flash_trip2": -0.125 * 1.3, "flash_trip3": 0.125 * 1.3}
    scale = 1 - 6.0 * residue
    flash = {name: value / 1.3 * scale for name, value in flash.items()}
    dnl = ramp_widths(tmp_path, binary, comparator_cm_gain=6.0, residue_cm=residue, **flash)
    assert np.max(np.abs(dnl)) > 0.2
    # the ideal model stays within the ramp's resolution
    assert np.max(np.abs(ramp_widths(tmp_path, binary))) < 0.1


def test_level_dependent_switch_bends_a_fast_sine(tmp_path, binary):
    flat = model.run_model(params(tmp_path, input_tau=0.3e-9), tmp_path, binary=binary).record(model.RECORD)
    bent = model.run_model(params(tmp_path, input_tau=0.3e-9, ron_1=100.0, ron_2=400.0, ron_4=8000.0, ron_5=16000.0),
                           tmp_path, binary=binary).record(model.RECORD)
    assert spectrum.enob(bent.code, model.CYCLES) < spectrum.enob(flat.code, model.CYCLES) - 0.3


# sine fit

def test_sine_fit_of_a_known_spur():
    count, cycles = 1024, 509
    index = np.arange(count)
    record = 3 + 40 * np.sin(2 * np.pi * cycles * index / count + 0.7) + 0.4 * np.sin(2 * np.pi * 77 * index / count)
    amplitude, rms, frequency = model.sine_fit(record, cycles)
    assert amplitude == pytest.approx(40, rel=1e-4)
    assert rms == pytest.approx(0.4 / math.sqrt(2), rel=1e-3)
    assert frequency == pytest.approx(cycles, abs=1e-4)
    assert model.fit_enob(record, cycles) == pytest.approx((40 - 1.76) / 6.02, abs=0.01)
    assert model.fit_enob(record, cycles) == pytest.approx(spectrum.enob(record, cycles), abs=0.01)


def test_sine_fit_refuses_a_short_record():
    with pytest.raises(ValueError):
        model.sine_fit([1.0, 2.0], 1)


# linearity

def test_ideal_ramp_has_no_dnl_or_inl():
    dnl, inl = linearity.transfer(np.repeat(np.arange(128), 40))
    assert len(dnl) == 126 and len(inl) == 127
    assert np.max(np.abs(dnl)) == 0 and np.max(np.abs(inl)) == 0


def stage_one_gain_error(x, error):
    """Codes of a converter whose stage 1 residue is (1 + error) times ideal, the rest ideal; x in lsb."""
    d1 = np.where(x > 16, 1, np.where(x < -16, -1, 0))
    back = np.floor((1 + error) * (x - 32 * d1) + 0.5)
    return np.clip(64 + 32 * d1 + back, 0, 127).astype(int)


def test_stage_gain_error_gives_its_inl_shape():
    error = -1 / 16
    codes = stage_one_gain_error(np.linspace(-70, 70, 1 << 18), error)
    dnl, inl = linearity.transfer(codes)

    # transitions: slope 16/15 lsb a code in each region, and codes 48 and 80 lost at stage 1's decisions
    def edge(k):
        if k <= 47:
            return -32 + (k - 32.5) / (1 + error)
        if k <= 49:
            return -16.0
        if k <= 79:
            return (k - 64.5) / (1 + error)
        if k <= 81:
            return 16.0
        return 32 + (k - 96.5) / (1 + error)

    edges = np.array([edge(k) for k in range(1, 128)])
    width = (edges[-1] - edges[0]) / 126
    expected = (edges - edges[0]) / width - np.arange(127)
    assert np.max(np.abs(inl - expected)) < 0.01
    assert dnl[47] == -1 and dnl[79] == -1
    # a sawtooth: rising 0.033 lsb a code across each region and falling about 1.5 lsb over each lost code
    for low, high in ((1, 46), (50, 78), (83, 126)):
        assert (inl[high] - inl[low]) / (high - low) == pytest.approx(16 / 15 / width - 1, abs=1e-3)
    assert inl[48] - inl[46] == pytest.approx(-1.49, abs=0.02)
    assert inl[80] - inl[78] == pytest.approx(-1.49, abs=0.02)


def test_linearity_refuses_a_short_or_partial_ramp():
    with pytest.raises(ValueError, match="end codes"):
        linearity.transfer(np.repeat(np.arange(1, 128), 40))
    with pytest.raises(ValueError, match="hits"):
        linearity.transfer(np.arange(128))
    with pytest.raises(ValueError):
        linearity.transfer(np.array([0.5, 127.0]))
    with pytest.raises(ValueError):
        linearity.transfer(np.array([0, 128]))


def test_worst_keeps_the_sign_in_both_orders():
    assert linearity.worst([0.3, -0.5]) == -0.5
    assert linearity.worst([-0.5, 0.3]) == -0.5
    assert linearity.worst([0.5, -0.3]) == 0.5
    assert linearity.worst([-0.3, 0.5]) == 0.5


# agreement with the convert bench

def bench_file(path, codes, zero_code):
    """A convert.txt whose logic clock lags the board clock by 1 ns, with the given code in each cycle."""
    level = 1.8
    names = (["time", "v(clk_logic)", "v(valid)"] + [f"v(code{bit})" for bit in range(7)]
             + [f"v(z{bit})" for bit in range(7)] + ["v(srcp)", "v(srcn)"])
    zero = [level * ((zero_code >> bit) & 1) for bit in range(7)]
    rows, before = [], (0, 0)
    for cycle, valid, code in zip(codes.cycle, codes.valid, codes.code):
        start = model.FIRST_EDGE + cycle * model.PERIOD + 1e-9
        for time, clock, (now_valid, now_code) in ((start - 0.2e-9, 0, before), (start + 0.2e-9, level, (valid, code)),
                                                   (start + 49.8e-9, level, (valid, code)),
                                                   (start + 50.2e-9, 0, (valid, code))):
            bits = [level * ((int(now_code) >> bit) & 1) for bit in range(7)]
            rows.append([time, clock, level * now_valid] + bits + zero + [0.9, 0.9])
        before = (valid, code)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                       for row in rows) + "\n")
    return path


def bench_record(path):
    return convert.record(waves.codes(waves.read(path)))


def test_agreement_with_itself_and_with_changed_codes(tmp_path, binary):
    path = params(tmp_path)
    own = model.run_model(path, tmp_path / "own", kind="convert", samples=80, binary=binary)
    assert model.agreement(bench_record(bench_file(tmp_path / "same.txt", own, 64)), path, tmp_path / "a") == (0.0, 64, 0)

    first = int(np.nonzero(own.valid)[0][0])
    for step_one, step_two in ((1, -2), (-2, 1)):
        changed = model.Codes(own.cycle, own.valid, own.code.copy(), own.zero_code, own.raw_code)
        changed.code[first + 3] = np.clip(changed.code[first + 3] + step_one, 0, 127)
        changed.code[first + 9] = np.clip(changed.code[first + 9] + step_two, 0, 127)
        error, _, differing = model.agreement(bench_record(bench_file(tmp_path / "changed.txt", changed, 64)), path,
                                              tmp_path / "b")
        assert (error, differing) == (2.0, 2)


def test_agreement_takes_the_bench_zero_code(tmp_path, binary):
    path = params(tmp_path)
    own = model.run_model(path, tmp_path / "own", kind="convert", samples=80, binary=binary)
    shifted = model.Codes(own.cycle, own.valid, np.clip(own.code - 1, 0, 127), own.zero_code, own.raw_code)
    error, zero, differing = model.agreement(bench_record(bench_file(tmp_path / "shifted.txt", shifted, 65)), path,
                                             tmp_path / "a")
    assert (error, zero, differing) == (0.0, 64, 0)


def test_agreement_fails_on_a_missing_garbled_or_empty_record(tmp_path):
    path = params(tmp_path)
    with pytest.raises(waves.WaveError):
        bench_record(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk_logic)\n0 0\n1e-9 high\n")
    with pytest.raises(waves.WaveError):
        bench_record(garbled)
    with pytest.raises(model.ModelError):
        model.agreement([], path, tmp_path)


def test_codes_file_must_be_whole(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# header\n0 0 0 64 64\n1 1 3\n")
    with pytest.raises(model.ModelError):
        model.read_codes(path)
    path.write_text("# header only\n")
    with pytest.raises(model.ModelError):
        model.read_codes(path)


def test_bench_prints_its_figures(tmp_path, capsys):
    assert model.main(["--params", str(params(tmp_path)), "--workdir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["enob_bits"]) == pytest.approx(6.93, abs=0.02)
    assert float(printed["noise_rms_mv"]) == 0 and printed["zero_code"] == "64"


def test_linearity_page_records_a_failed_corner(tmp_path):
    corner = linearity.run_corner("slow_cold", tmp_path / "none.txt", tmp_path)
    assert corner.failure
    page = linearity.report([corner], "", None)
    assert "slow_cold   failed" in page and "none.txt" in page
