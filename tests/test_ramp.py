import numpy as np
import pytest

from measure import ramp, waves

LSB = 1 / 128


def ideal_transitions(offset=0.0, widths=None):
    """Transitions 1 to 127 in lsb of a mid-tread converter whose codes 1 to 126 have the given widths."""
    widths = np.ones(126) if widths is None else np.asarray(widths, dtype=float)
    return -63.5 - offset + np.concatenate(([0], np.cumsum(widths)))


def segments(transitions, count=8, per_lsb=8, width=16.9375, overlap=1.0, zero_code=64):
    parts = []
    for index in range(count):
        start = -64.75 + index * (width - overlap)
        inputs = np.arange(start, start + width, 1 / per_lsb) + 0.5 / per_lsb
        codes = np.searchsorted(transitions, inputs, side="right")
        parts.append(ramp.Segment(inputs, codes, zero_code))
    return parts


def test_ideal_converter():
    dnl, inl, offset = ramp.linearity(ramp.transfer(segments(ideal_transitions())))
    assert np.max(np.abs(dnl)) < 0.13 and np.max(np.abs(inl)) < 0.13
    assert offset == pytest.approx(0, abs=0.13)


@pytest.mark.parametrize("offset", [0.375, -0.375])
def test_offset_keeps_its_sign(offset):
    _, _, found = ramp.linearity(ramp.transfer(segments(ideal_transitions(offset))))
    assert found == pytest.approx(offset, abs=0.13)


@pytest.mark.parametrize("first", [1.25, 0.75])
def test_alternating_code_widths(first):
    widths = np.where(np.arange(126) % 2 == 0, first, 2 - first)
    dnl, inl, _ = ramp.linearity(ramp.transfer(segments(ideal_transitions(widths=widths))))
    assert dnl[0] == pytest.approx(first - 1, abs=0.13)
    assert dnl[1] == pytest.approx(1 - first, abs=0.13)
    assert np.max(np.abs(dnl)) == pytest.approx(0.25, abs=0.13)
    assert np.max(np.abs(inl)) == pytest.approx(0.25, abs=0.13)


def test_missing_code_and_wide_code():
    widths = np.ones(126)
    widths[40], widths[80] = 0.0, 2.0
    dnl, _, _ = ramp.linearity(ramp.transfer(segments(ideal_transitions(widths=widths))))
    assert np.sum(dnl <= -0.999) == 1 and dnl[40] == pytest.approx(-1, abs=0.01)
    assert dnl[80] == pytest.approx(1, abs=0.13)


def test_a_lost_segment_fails():
    parts = segments(ideal_transitions())
    with pytest.raises(ValueError):
        ramp.transfer(parts[:3] + parts[4:])
    with pytest.raises(ValueError):
        ramp.transfer([])
    with pytest.raises(ValueError):
        ramp.linearity(np.arange(100.0))


def write_segment(path, inputs, codes, period=100e-9, latency=4):
    """A ramp.txt with one input a cycle, whose code comes out latency cycles later."""
    rows = []
    for cycle in range(len(inputs) + latency):
        level = inputs[min(cycle, len(inputs) - 1)]
        valid, code = (1.8, codes[cycle - latency]) if cycle >= latency else (0.0, 64)
        start = cycle * period
        for time, clock in ((start, 1.8), (start + period / 2 - 1e-9, 1.8), (start + period / 2, 0.0),
                            (start + period - 1e-9, 0.0)):
            row = [time, clock, valid] + [1.8 * ((code >> bit) & 1) for bit in range(7)]
            row += [1.8 * ((64 >> bit) & 1) for bit in range(7)]
            row += [0.9 + level * LSB / 2, 0.9 - level * LSB / 2]
            rows.append(row)
    names = (["time", "v(clk_logic)", "v(valid)"] + [f"v(code{bit})" for bit in range(7)]
             + [f"v(z{bit})" for bit in range(7)] + ["v(srcp)", "v(srcn)"])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))
    return path


def test_segment_from_a_waveform(tmp_path):
    inputs = np.concatenate((np.full(6, -5.0), np.arange(-5.0, 5.0, 0.125), np.full(4, 5.0)))
    codes = np.clip(np.floor(inputs + 64.5), 0, 127).astype(int)
    part = ramp.segment(waves.read(write_segment(tmp_path / "ramp.txt", inputs, codes)))
    assert part.zero_code == 64
    assert part.inputs[0] > -5.0 and part.inputs[-1] < 5.0
    assert len(part.codes) == len(part.inputs) > 60
    # the record's input, not the sample's own, sets the transitions
    assert np.all(part.codes == np.floor(part.inputs + 64.5).astype(int))


def test_segment_without_ramp_or_file_fails(tmp_path):
    flat = np.full(40, 2.0)
    with pytest.raises(waves.WaveError):
        ramp.segment(waves.read(write_segment(tmp_path / "flat.txt", flat, np.full(40, 66))))
    with pytest.raises(waves.WaveError):
        ramp.segment(waves.read(tmp_path / "none.txt"))
