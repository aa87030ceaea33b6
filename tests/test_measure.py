import math

import numpy as np
import pytest

from measure import convert, dc, pd, residue_cm, settle, spectrum, static, waves

COUNT, CYCLES = 64, 29


def tone(amplitude=1.0, cycles=CYCLES, count=COUNT, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def write(path, names, columns):
    rows = [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


# spectrum

def test_sinad_of_a_known_spur():
    record = tone() + tone(0.01, cycles=5)
    assert spectrum.sinad_db(record, CYCLES) == pytest.approx(40.0, abs=0.01)
    assert spectrum.enob(record, CYCLES) == pytest.approx((40.0 - 1.76) / 6.02, abs=0.002)


def test_spur_at_nyquist_counts_once():
    record = tone() + 0.01 * np.cos(np.pi * np.arange(COUNT))
    assert spectrum.sinad_db(record, CYCLES) == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=0.01)


def test_ideal_seven_bit_quantiser():
    codes = np.round(63.5 + 63 * tone())
    assert 6.6 < spectrum.enob(codes, CYCLES) < 7.2


def test_halved_spur_gains_six_db():
    low = spectrum.sinad_db(tone() + tone(0.02, cycles=7), CYCLES)
    high = spectrum.sinad_db(tone() + tone(0.01, cycles=7), CYCLES)
    assert high - low == pytest.approx(6.02, abs=0.02)


@pytest.mark.parametrize("record, cycles", [
    (np.r_[tone()[:-1], np.nan], CYCLES),
    (tone(), 32),
    (tone()[:4], 1),
    (np.zeros(COUNT), CYCLES),
])
def test_spectrum_refuses_bad_records(record, cycles):
    with pytest.raises(ValueError):
        spectrum.sinad_db(record, cycles)


def test_record_of_another_tone_is_refused():
    # a sine of 27 cycles read as 29 would otherwise give about -9 bits
    with pytest.raises(ValueError, match="largest bin is 27"):
        spectrum.enob(np.round(63.5 + 63 * tone(cycles=27)), CYCLES)


def test_tone_just_above_its_spurs_is_kept():
    record = tone(0.5) + tone(0.4, cycles=3) + tone(0.4, cycles=11)
    assert spectrum.sinad_db(record, CYCLES) == pytest.approx(10 * math.log10(0.25 / 0.32), abs=0.01)


# waves

def test_crossings_by_direction():
    time = np.linspace(0, 4, 401)
    values = np.where((time > 1) & (time < 3), 1.0, 0.0)
    assert waves.crossings(time, values, 0.5, rising=True) == pytest.approx([1.005], abs=0.01)
    assert waves.crossings(time, values, 0.5, rising=False) == pytest.approx([3.005], abs=0.01)


def clocked(path, codes, valid, zero_code=64, period=100e-9):
    time = np.arange(0, len(codes) * period, period / 100)
    cycle = np.minimum(np.floor(time / period + 1e-6).astype(int), len(codes) - 1)
    clock = np.where((time % period) < period / 2, 1.8, 0.0)
    columns, names = [time, clock, np.array(valid, float)[cycle] * 1.8], ["time", "v(clk_logic)", "v(valid)"]
    for bit in range(7):
        columns.append(((np.array(codes)[cycle] >> bit) & 1) * 1.8)
        names.append(f"v(code{bit})")
    for bit in range(7):
        columns.append(np.full(len(time), ((zero_code >> bit) & 1) * 1.8))
        names.append(f"v(z{bit})")
    return write(path, names, columns)


def test_codes_read_lsb_first(tmp_path):
    # the record opens with the clock high, so its first cycle has no rising edge and is not read
    samples = waves.codes(waves.read(clocked(tmp_path / "w.txt", [3, 5, 80, 127, 0], [1, 0, 1, 1, 1], zero_code=66)))
    assert [sample.code for sample in samples] == [5, 80, 127, 0]
    assert [sample.valid for sample in samples] == [False, True, True, True]
    assert samples[1].zero_code == 66
    assert samples[1].issued == pytest.approx(200e-9, abs=1e-9)
    assert samples[1].time == pytest.approx(250e-9, abs=1e-9)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "garbled.txt")
    (tmp_path / "headless.txt").write_text("0 1\n1 2\n")
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "headless.txt")
    record = waves.read(clocked(tmp_path / "w.txt", [1, 2], [1, 1]))
    with pytest.raises(waves.WaveError):
        record["code9"]


# wake-up and offset

def sample(issued, code, valid=True):
    return waves.Sample(issued + 50e-9, code, valid, 64, issued)


def test_wake_time_takes_first_valid_code_near_ideal():
    samples = [sample(0.5e-6, 102, valid=False), sample(0.6e-6, 90), sample(0.7e-6, 103), sample(0.8e-6, 102)]
    assert static.wake_time(0.2e-6, samples, lambda time: 102.4) == pytest.approx(0.5e-6)


def test_wake_time_ignores_codes_before_release():
    samples = [sample(0.1e-6, 102), sample(0.9e-6, 102)]
    assert static.wake_time(0.2e-6, samples, lambda time: 102.4) == pytest.approx(0.7e-6)


def test_wake_time_fails_without_a_good_code():
    with pytest.raises(ValueError):
        static.wake_time(0.0, [sample(0.5e-6, 90), sample(0.6e-6, 110)], lambda time: 102.4)


def analog_columns(time, period=100e-9, shifts=None, init_end=0.7e-6, lines=None, zero_shift=0.0):
    """The dc bench's analog nodes: early phases, init, zero, the bias lines and taps, and each ota's outputs.

    init falls a cycle before zero rises. shifts moves each ota's outputs in common mode, lines adds a function of
    time to a bias line or tap, and zero_shift moves ota12's common mode in its first phi2 after zero rises.
    """
    shifts = shifts or {"o12": -0.004, "o34": 0.003, "o5": 0.002}
    phase = (time % period) / period
    columns = {"xanalog.phi1e": np.where((phase > 0.02) & (phase < 0.48), 1.8, 0.0),
               "xanalog.phi2e": np.where((phase > 0.52) & (phase < 0.98), 1.8, 0.0),
               "init": np.where(time < init_end, 1.8, 0.0),
               "zero": np.where((time >= init_end + period) & (time < init_end + 2 * period), 1.8, 0.0)}
    levels = {"vcmi": 0.95, "vbcm": 0.78, "vbn": 0.78, "vbp": 0.64, "vbnc": 0.99, "vbpc": 0.36,
              "t1": 0.7125, "t3": 0.8375, "t4": 0.9, "t5": 0.9625, "t7": 1.0875}
    for name, level in levels.items():
        columns[f"xanalog.{name}"] = level + (lines[name](time) if lines and name in lines else np.zeros(len(time)))
    swing = 0.2 * np.sin(2 * np.pi * time / (7 * period))
    for ota, shift in shifts.items():
        columns[f"xanalog.{ota}p"] = 0.9 + shift + swing
        columns[f"xanalog.{ota}n"] = 0.9 + shift - swing
    first = (time > init_end + 1.5 * period) & (time < init_end + 2 * period)
    for name in ("xanalog.o12p", "xanalog.o12n"):
        columns[name] = columns[name] + np.where(first, zero_shift, 0.0)
    return columns


def converter_record(path, pd_high, held, edge_from, releases, ends, zero_codes, offset_lsb=0.4, wake=1.2e-6,
                     period=100e-9, stop=2.4e-6, analog=None):
    """Codes of a converter with a given offset, as the dc and pd benches drive it.

    pd_high lists the intervals of power-down, held the (start, end, volts) of each held input, and from edge_from
    the input sits half an lsb above zero. offset_lsb is a number or a function of the sample's time. Each complete
    wake-up (release, end) gives valid codes from wake after its release, corrected with its own zero code. analog
    holds the keywords of analog_columns, whose nodes are added when it is given.
    """
    step = 1e-9
    time = np.arange(0, stop, step)
    lsb = 1 / 128
    pd = np.zeros(len(time))
    for low, high in pd_high:
        pd = np.where((time > low) & (time < high), 1.8, pd)
    differential = np.zeros(len(time))
    for low, high, value in held:
        differential = np.where((time >= low) & (time < high), value, differential)
    if edge_from is not None:
        differential = np.where(time >= edge_from, 0.5 * lsb, differential)
    cycle = np.floor(time / period).astype(int)
    clock = np.where((time % period) < period / 2, 1.8, 0.0)
    valid = np.zeros(len(time))
    code = np.full(len(time), 64)
    zero = np.full(len(time), 64)
    taken = (cycle - 4) * period + period / 2
    offset = offset_lsb(taken) if callable(offset_lsb) else offset_lsb
    for release, finish, zero_code in zip(releases, ends, zero_codes):
        first = np.ceil((release + wake) / period) * period
        awake = (time >= first) & (time < finish)
        valid[awake] = 1.8
        ideal = np.floor(np.interp(taken, time, differential) / lsb + offset + 0.5) + 64
        code = np.where(awake, np.clip(ideal - (zero_code - 64), 0, 127), code)
        zero = np.where(time >= release, zero_code, zero)
    names = ["time", "v(clk_logic)", "v(valid)", "v(pd_board)", "v(srcp)", "v(srcn)"]
    columns = [time, clock, valid, pd, 0.9 + differential / 2, 0.9 - differential / 2]
    for bit in range(7):
        names += [f"v(code{bit})", f"v(z{bit})"]
        columns += [((code.astype(int) >> bit) & 1) * 1.8, ((zero.astype(int) >> bit) & 1) * 1.8]
    if analog is not None:
        for name, values in analog_columns(time, period, **analog).items():
            names.append(f"v({name})")
            columns.append(values)
    return write(path, names, columns)


def dc_record(path, held=0.3, zero_code=64, offset_lsb=0.4, wake=1.15e-6, period=100e-9, hold_end=0.875e-6, **analog):
    """One wake-up with an input held through it, then half an lsb, as the dc bench drives it."""
    return converter_record(path, [(0, 125e-9)], [(0, hold_end, held)], hold_end + 1e-9, [126e-9], [9], [zero_code],
                            offset_lsb, wake, period, stop=1.85e-6, analog=analog)


def pd_record(path, zero_codes=(64, 64), held=(0.3, -0.3), wake=1.05e-6, pulse=True):
    """A wake-up cut by a pulse, a burst, power-down and a second wake-up, as the pd bench drives them."""
    high = [(0, 125e-9), (1655e-9, 2655e-9)] + ([(325e-9, 355e-9)] if pulse else [])
    return converter_record(path, high, [(0, 1.9e-6, held[0]), (1.9e-6, 9, held[1])], None,
                            [356e-9, 2656e-9], [1655e-9, 9], zero_codes, 0.2, wake, stop=4.0e-6)


def printed(capsys, name):
    return [float(line.split(" = ")[1]) for line in capsys.readouterr().out.split("\n") if line.startswith(name + " ")]


def test_dc_bench_wake_time(tmp_path, capsys):
    dc.main([str(dc_record(tmp_path / "dc.txt"))])
    assert printed(capsys, "wake_us") == pytest.approx([1.174], abs=0.01)


@pytest.mark.parametrize("held", [0.3, -0.3])
def test_dc_bench_reads_the_held_input(tmp_path, capsys, held):
    dc.main([str(dc_record(tmp_path / "dc.txt", held=held))])
    assert printed(capsys, "held_input_v") == pytest.approx([held], abs=1e-3)


@pytest.mark.parametrize("offset, shown", [(0.4, 0.5), (-0.4, 0.5), (0.95, 0.5), (1.2, 1.5), (-1.2, 1.5), (-2.3, 2.5)])
def test_dc_bench_offset_of_each_code(tmp_path, capsys, offset, shown):
    dc.main([str(dc_record(tmp_path / "dc.txt", offset_lsb=offset))])
    assert printed(capsys, "offset_lsb") == pytest.approx([shown], abs=1e-3)


@pytest.mark.parametrize("late", [False, True])
def test_dc_bench_finds_one_code_past_the_limit(tmp_path, capsys, late):
    # the sample of the first or the last code of the record -1.2 lsb off, the others -0.4
    moment = 1.35e-6 if late else 0.95e-6

    def offset(time):
        return np.where(np.abs(time - moment) < 40e-9, -1.2, -0.4)

    dc.main([str(dc_record(tmp_path / "dc.txt", offset_lsb=offset))])
    out = capsys.readouterr().out
    assert [float(line.split(" = ")[1]) for line in out.split("\n") if line.startswith("offset_lsb ")] == [1.5]
    worst = [float(line.split(" = ")[1]) for line in out.split("\n") if line.startswith("worst_code_us ")]
    # the code of the sample taken at moment appears four cycles later
    assert worst == pytest.approx([(moment + 0.35e-6 - 126e-9) * 1e6], abs=0.06)


@pytest.mark.parametrize("offset", [0.4, -0.4])
def test_dc_bench_raw_offset(tmp_path, capsys, offset):
    dc.main([str(dc_record(tmp_path / "dc.txt", offset_lsb=offset))])
    assert printed(capsys, "raw_offset_mv") == pytest.approx([math.copysign(0.5, offset) * 1000 / 128], abs=1e-3)


@pytest.mark.parametrize("zero_code, after", [(64, 0.5), (63, 1.5), (65, 0.5)])
def test_dc_bench_offset_after_its_zero_code(tmp_path, capsys, zero_code, after):
    dc.main([str(dc_record(tmp_path / "dc.txt", offset_lsb=0.4, zero_code=zero_code))])
    out = capsys.readouterr().out
    offsets = [float(line.split(" = ")[1]) for line in out.split("\n") if line.startswith("offset_lsb")]
    raws = [float(line.split(" = ")[1]) for line in out.split("\n") if line.startswith("raw_offset_mv")]
    assert offsets == pytest.approx([after], abs=1e-3)
    assert raws == pytest.approx([0.5 * 1000 / 128], abs=1e-3)


@pytest.mark.parametrize("offset", [0.4, -1.4])
def test_dc_bench_at_20_msps_judges_every_code(tmp_path, capsys, offset):
    dc.main([str(dc_record(tmp_path / "dc.txt", offset_lsb=offset, wake=0.7e-6, period=50e-9, hold_end=0.6375e-6))])
    assert printed(capsys, "offset_lsb") == pytest.approx([0.5 if offset > 0 else 1.5], abs=1e-3)


def test_dc_bench_refuses_an_input_off_the_code_edge(tmp_path):
    path = dc_record(tmp_path / "dc.txt")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line]
    for row in rows:
        if float(row[0]) > 1.1e-6:
            row[names.index("v(srcp)")] = f"{0.9 + 0.25 / 256:.9e}"
            row[names.index("v(srcn)")] = f"{0.9 - 0.25 / 256:.9e}"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(waves.WaveError, match="code edge"):
        dc.main([str(path)])


def test_dc_bench_without_wake_fails(tmp_path):
    with pytest.raises(ValueError):
        dc.main([str(dc_record(tmp_path / "dc.txt", wake=9e-6))])


def settling(amplitude, tau=100e-9, start=0.4e-6):
    return lambda time: np.where(time > start, amplitude * np.exp(-(time - start) / tau), amplitude)


def test_lines_at_the_zero_sample(tmp_path, capsys):
    # vcmi 40 mV low from 0.4 us, decaying over 100 ns: its mean over the zero cycle (0.8 to 0.9 us)
    dc.main([str(dc_record(tmp_path / "dc.txt", lines={"vcmi": settling(-0.04), "t4": settling(0.02)}))])
    expected = -0.04 * (math.exp(-4) - math.exp(-5)) * 1e3
    assert printed(capsys, "zero_vcmi_mv") == pytest.approx([expected], abs=0.02)


@pytest.mark.parametrize("first, second", [(-0.03, 0.02), (0.02, -0.03)])
def test_worst_bias_line_and_tap_in_either_order(tmp_path, capsys, first, second):
    lines = {"vcmi": lambda time: np.where(time < 1e-6, first, 0.0), "vbp": lambda time: np.where(time < 1e-6, second, 0.0),
             "t3": lambda time: np.where(time < 1e-6, second, 0.0), "t5": lambda time: np.where(time < 1e-6, first, 0.0)}
    dc.main([str(dc_record(tmp_path / "dc.txt", lines=lines))])
    out = capsys.readouterr().out
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.split("\n") if " = " in line}
    assert values["zero_bias_error_mv"] == pytest.approx(-30.0, abs=0.01)
    assert values["zero_tap_error_mv"] == pytest.approx(-30.0, abs=0.01)
    assert values["zero_vbn_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("shift", [-0.04, 0.025])
def test_residue_common_mode_of_the_zero_sample(tmp_path, capsys, shift):
    dc.main([str(dc_record(tmp_path / "dc.txt", zero_shift=shift))])
    # the taps' common mode is 0.9 V, and every ota12 phase but the first after zero sits 4 mV low
    assert printed(capsys, "zero_residue_cm_mv") == pytest.approx([(shift - 0.004) * 1e3], abs=0.01)


def test_zero_sample_needs_one_zero_pulse():
    time = np.arange(0, 1.85e-6, 0.5e-9)
    columns = analog_columns(time)
    columns["zero"] = np.where((time % 0.5e-6) < 100e-9, 1.8, 0.0)
    with pytest.raises(waves.WaveError, match="not one pulse"):
        dc.line_errors(waves.Waves(time, columns))
    del columns["zero"]
    with pytest.raises(waves.WaveError):
        dc.line_errors(waves.Waves(time, columns))


def test_lines_need_a_record_that_outlasts_the_zero_sample():
    time = np.arange(0, 1.0e-6, 0.5e-9)
    with pytest.raises(waves.WaveError, match="ends too soon"):
        dc.line_errors(waves.Waves(time, analog_columns(time)))


@pytest.mark.parametrize("shifts", [{"o12": -0.05, "o34": 0.02, "o5": 0.0}, {"o12": 0.03, "o34": -0.06, "o5": 0.01}])
def test_residue_common_mode_against_the_taps(shifts):
    time = np.arange(0, 2e-6, 0.5e-9)
    found = dc.residue_common_modes(waves.Waves(time, analog_columns(time, shifts=shifts)))
    assert found == pytest.approx(shifts, abs=1e-4)


def test_dc_bench_prints_each_residue_common_mode(tmp_path, capsys):
    dc.main([str(dc_record(tmp_path / "dc.txt"))])
    assert printed(capsys, "residue_cm_o34_mv") == pytest.approx([3.0], abs=0.05)


def test_residue_common_mode_after_a_given_time():
    time = np.arange(0, 2e-6, 0.5e-9)
    columns = analog_columns(time, shifts={"o12": 0.0, "o34": 0.0, "o5": 0.0})
    # 30 mV low until 1 us, as the loop leaves the init level
    for name in ("xanalog.o12p", "xanalog.o12n"):
        columns[name] = columns[name] - np.where(time < 1e-6, 0.03, 0.0)
    record = waves.Waves(time, columns)
    assert dc.residue_common_modes(record)["o12"] == pytest.approx(-0.03, abs=1e-4)
    assert dc.residue_common_modes(record, 1.01e-6)["o12"] == pytest.approx(0.0, abs=1e-4)


def test_residue_common_mode_needs_the_phases():
    time = np.arange(0, 2e-6, 0.5e-9)
    columns = analog_columns(time)
    del columns["xanalog.phi2e"]
    with pytest.raises(waves.WaveError):
        dc.residue_common_modes(waves.Waves(time, columns))


# the pd bench's wake-ups

@pytest.mark.parametrize("zero_codes, shift", [((64, 64), 0), ((65, 63), 2), ((63, 65), 2), ((64, 63), 1)])
def test_pd_bench_zero_shift(tmp_path, capsys, zero_codes, shift):
    pd.main([str(pd_record(tmp_path / "pd.txt", zero_codes=zero_codes))])
    out = capsys.readouterr().out
    assert f"zero_shift_lsb = {shift}" in out.split("\n")
    assert [int(line.split(" = ")[1]) for line in out.split("\n") if line.startswith("zero_code")] == list(zero_codes)


def test_pd_bench_skips_the_wake_up_cut_by_the_pulse(tmp_path, capsys):
    pd.main([str(pd_record(tmp_path / "pd.txt", wake=1.0e-6))])
    wakes = printed(capsys, "wake_us")
    assert wakes == pytest.approx([1.044, 1.044], abs=0.01)
    pd.main([str(pd_record(tmp_path / "pd.txt", wake=1.1e-6))])
    assert printed(capsys, "wake_us") == pytest.approx([1.144, 1.144], abs=0.01)


@pytest.mark.parametrize("held", [(0.3, 0.3), (-0.3, -0.3)])
def test_pd_bench_needs_opposite_inputs(tmp_path, held):
    with pytest.raises(waves.WaveError):
        pd.main([str(pd_record(tmp_path / "pd.txt", held=held))])


def test_pd_bench_needs_two_wake_ups(tmp_path):
    record = tmp_path / "pd.txt"
    converter_record(record, [(0, 125e-9)], [(0, 9, 0.3)], None, [126e-9], [9], [64], stop=4.0e-6)
    with pytest.raises(waves.WaveError):
        pd.main([str(record)])
    with pytest.raises(waves.WaveError):
        pd.main([str(tmp_path / "none.txt")])


# settling

def settling_record(path, tau=5e-9, step=0.5, period=100e-9):
    time = np.arange(0, 1e-6, 0.05e-9)
    rise1, rise2 = 100e-9, 100e-9 + period
    normal = period / 2 - 3e-9
    phase = np.where(((time > rise1) & (time < rise1 + normal)) | ((time > rise2) & (time < rise2 + 300e-9)), 1.8, 0.0)
    residue = np.where(time > rise2, step * (1 - np.exp(-(time - rise2) / tau)), 0.0)
    return write(path, ["time", "v(phi2e)", "v(o12p)", "v(o12n)"],
                 [time, phase, 0.9 + residue / 2, 0.9 - residue / 2])


@pytest.mark.parametrize("tau", [5e-9, 8e-9])
def test_settling_error_of_a_known_exponential(tmp_path, tau):
    found = settle.errors(waves.read(settling_record(tmp_path / "s.txt", tau=tau)))
    assert len(found) == 1
    period, error, final = found[0]
    assert period == pytest.approx(100e-9, rel=1e-3)
    assert error == pytest.approx(0.5 * math.exp(-47e-9 / tau), rel=0.02)
    assert final == pytest.approx(0.5, abs=1e-4)


def test_settling_names_its_rate(tmp_path, capsys):
    settle.main([str(settling_record(tmp_path / "s.txt", period=50e-9))])
    assert "error_20msps_mv" in capsys.readouterr().out


def test_settling_without_stretch_fails(tmp_path):
    time = np.arange(0, 1e-6, 1e-9)
    phase = np.where((time % 100e-9) < 47e-9, 1.8, 0.0)
    path = write(tmp_path / "s.txt", ["time", "v(phi2e)", "v(o12p)", "v(o12n)"],
                 [time, phase, time * 0 + 0.9, time * 0 + 0.9])
    with pytest.raises(waves.WaveError):
        settle.errors(waves.read(path))


# residue common mode

def common_mode_record(path, errors, init_end=200e-9, taps=0.895, period=100e-9, end=None, kick=0.0):
    """Phases of a running clock after init, with the residue common mode at taps + errors[k] in phase k after init.

    The common mode jumps 100 mV at each phase's fall, so a reading taken after the edge is off by 100 mV.
    """
    time = np.arange(0, end or init_end + len(errors) * period / 2 - 1e-9, 0.1e-9)
    position = time % period
    phi1 = np.where((position > 2e-9) & (position < 47e-9), 1.8, 0.0)
    phi2 = np.where((position > 52e-9) & (position < 97e-9), 1.8, 0.0)
    init = np.where(time < init_end, 1.8, 0.0)
    index = np.floor((time - init_end) / (period / 2)).astype(int)
    error = np.where(index >= 0, np.array([0.0] + list(errors) + [0.0] * 4)[np.clip(index + 1, 0, None)], 0.0)
    error = error + np.where(position % (period / 2) > 47.2e-9, 0.1, 0.0)
    difference = 0.3 * np.sin(2e7 * time)
    tap = taps + np.where((position % (period / 2) > 46e-9) & (position % (period / 2) < 47.5e-9), kick, 0.0)
    return write(path, ["time", "v(phi1e)", "v(phi2e)", "v(init)", "v(o12p)", "v(o12n)", "v(t3)", "v(t5)"],
                 [time, phi1, phi2, init, taps + error + difference / 2, taps + error - difference / 2,
                  tap - 0.0625, tap + 0.0625])


def test_common_mode_error_of_known_levels(tmp_path):
    errors = [0.05, 0.05, -0.004, -0.006, -0.005, 0.002]
    found = residue_cm.errors(waves.read(common_mode_record(tmp_path / "c.txt", errors)))
    assert [item[3] for item in found] == pytest.approx(errors[residue_cm.SKIP:], abs=1e-4)
    assert [item[0] for item in found] == ["phi1e", "phi2e", "phi1e", "phi2e"]
    assert found[0][2] == pytest.approx(0.895 - 0.004, abs=1e-4)


@pytest.mark.parametrize("errors, worst", [
    ([0, 0, -0.008, 0.012, 0.003], 0.012),
    ([0, 0, 0.012, -0.008, 0.003], 0.012),
    ([0, 0, 0.003, -0.015, 0.012], -0.015),
])
def test_common_mode_worst_either_order_and_sign(tmp_path, capsys, errors, worst):
    path = common_mode_record(tmp_path / "c.txt", errors)
    assert residue_cm.worst(residue_cm.errors(waves.read(path)))[3] == pytest.approx(worst, abs=1e-4)
    residue_cm.main([str(path)])
    assert f"residue_cm_error_mv = {worst * 1e3:.3f}" in capsys.readouterr().out


def test_common_mode_ignores_kickback_on_the_taps(tmp_path):
    # an instantaneous reading at the phase end would be 40 mV off
    path = common_mode_record(tmp_path / "c.txt", [0, 0, 0.005, -0.005], kick=0.04)
    found = residue_cm.errors(waves.read(path))
    assert [item[3] for item in found] == pytest.approx([0.005, -0.005], abs=1.5e-3)


def test_common_mode_without_taps_fails(tmp_path):
    time = np.arange(0, 1e-6, 1e-9)
    path = write(tmp_path / "c.txt", ["time", "v(phi1e)", "v(phi2e)", "v(init)", "v(o12p)", "v(o12n)"],
                 [time, time * 0, time * 0, time * 0, time * 0 + 0.9, time * 0 + 0.9])
    with pytest.raises(waves.WaveError):
        residue_cm.errors(waves.read(path))


def test_common_mode_with_init_held_fails(tmp_path):
    path = common_mode_record(tmp_path / "c.txt", [0.0] * 4, init_end=2e-6, end=1e-6)
    with pytest.raises(waves.WaveError):
        residue_cm.errors(waves.read(path))


def test_common_mode_of_a_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        residue_cm.main([str(tmp_path / "none.txt")])


# overrange recovery

def overrange_case(levels, memory):
    """Samples of a converter fed one level a cycle (lsb), whose first code after an overrange is off by memory[sign]."""
    period, lsb = 100e-9, 1 / 128
    time = np.arange(0, (len(levels) + 6) * period, 1e-9)
    differential = np.array(levels + [0] * 6, dtype=float)[(time // period).astype(int)] * lsb
    record = waves.Waves(time, {"srcp": 0.9 + differential / 2, "srcn": 0.9 - differential / 2})
    samples = []
    for index in range(4, len(levels) + 4):
        level, before = levels[index - 4], levels[index - 5] if index > 4 else 0
        code = int(np.clip(64 + level, 0, 127))
        if abs(before) > 64 and abs(level) < 63:
            code += memory[1 if before > 0 else -1]
        samples.append(waves.Sample((index + 0.5) * period, code, True, 64, index * period))
    return record, samples


@pytest.mark.parametrize("levels", [
    [0, 0, 90, 90, -24, 0, -90, 24, 0],
    [0, -90, -90, 24, 0, 90, -24, 0, 0],
])
def test_overrange_errors_keep_their_sign(levels):
    high, low = convert.overrange_errors(*overrange_case(levels, {1: 3, -1: -2}))
    assert high == [pytest.approx(3)] and low == [pytest.approx(-2)]


def test_overrange_needs_both_signs():
    with pytest.raises(waves.WaveError):
        convert.overrange_errors(*overrange_case([0, 90, -24, 0, 0], {1: 0, -1: 0}))


# the convert plot's folded record and spectrum

def test_folded_phase_of_a_coherent_record():
    phase = spectrum.folded_phase(COUNT, CYCLES)
    assert phase[1] == pytest.approx(CYCLES / COUNT)
    assert phase[3] == pytest.approx((3 * CYCLES % COUNT) / COUNT)
    assert np.sort(phase) == pytest.approx(np.arange(COUNT) / COUNT)
    with pytest.raises(ValueError):
        spectrum.folded_phase(64, 32)


@pytest.mark.parametrize("amplitude, level", [(63.5, 0.0), (31.75, -6.02)])
def test_power_of_a_known_tone(amplitude, level):
    codes = 63.5 + amplitude * np.sin(2 * np.pi * CYCLES * np.arange(COUNT) / COUNT)
    power = spectrum.power_dbfs(codes)
    assert int(np.argmax(power)) + 1 == CYCLES
    assert power[CYCLES - 1] == pytest.approx(level - 20 * math.log10(64 / 63.5), abs=0.01)
