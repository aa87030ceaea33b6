import numpy as np
import pytest

from measure import stage, waves

SUPPLY = 1.8
PERIOD = 20e-9
NAMES = ["time", "v(avdd)", "v(strobe)", "v(vinp)", "v(vinn)", "v(dh)", "v(dl)", "v(t3)", "v(t5)"]


def record(tmp_path, residues, trips, common_mode=0.9):
    """One strobe a residue: it rises 10 ns into the period, each latch follows it 0.5 ns later, and the residue
    moves on to the next step while the strobe is still high."""
    time, rows = [], []
    held = {"dh": 0.0, "dl": 0.0}
    for index, residue in enumerate(residues):
        start = index * PERIOD
        for offset in (0.5e-9, 9.0e-9, 9.9e-9, 10.1e-9, 10.5e-9, 11.0e-9, 19.5e-9, 19.9e-9):
            strobe = SUPPLY if 10.0e-9 < offset < 19.7e-9 else 0.0
            if offset > 10.4e-9:
                for name, trip in trips.items():
                    held[name] = SUPPLY if residue > trip else 0.0
            shown = residues[min(index + 1, len(residues) - 1)] if offset > 11.0e-9 else residue
            time.append(start + offset)
            rows.append([SUPPLY, strobe, common_mode + shown / 2, common_mode - shown / 2,
                         held["dh"], held["dl"], 0.8375, 0.9625])
    data = np.column_stack([np.array(time), np.array(rows)])
    path = tmp_path / "stage.txt"
    lines = [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text(" ".join(NAMES) + "\n" + "\n".join(lines) + "\n")
    return path


def ramps(step=0.5e-3, window=25e-3):
    low = np.arange(-0.125 - window, -0.125 + window + step / 2, step)
    return list(low) + list(low + 0.25)


def test_known_trip_points(tmp_path):
    path = record(tmp_path, ramps(), {"dh": 0.125 + 0.0061, "dl": -0.125 - 0.0033})
    found = stage.errors(waves.read(path))
    assert found["dh"] == pytest.approx(0.0061, abs=0.3e-3)
    assert found["dl"] == pytest.approx(-0.0033, abs=0.3e-3)


def test_signs_and_comparators_kept_apart(tmp_path):
    path = record(tmp_path, ramps(), {"dh": 0.125 - 0.0120, "dl": -0.125 + 0.0045})
    found = stage.errors(waves.read(path))
    assert found["dh"] == pytest.approx(-0.0120, abs=0.3e-3)
    assert found["dl"] == pytest.approx(0.0045, abs=0.3e-3)


def test_printed_figures(tmp_path, capsys):
    path = record(tmp_path, ramps(), {"dh": 0.125 + 0.0080, "dl": -0.125 - 0.0020})
    assert stage.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    named = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if line.startswith("d")}
    assert named["dh_trip_error_mv"] == pytest.approx(8.0, abs=0.3)
    assert named["dl_trip_error_mv"] == pytest.approx(-2.0, abs=0.3)
    values = [float(line.split("=")[1]) for line in lines if line.startswith("trip_error_mv")]
    assert len(values) == 2
    assert values[0] == pytest.approx(8.0, abs=0.3)
    assert values[1] == pytest.approx(-2.0, abs=0.3)
    tap = [float(line.split("=")[1]) for line in lines if line.startswith("tap_difference_mv")]
    assert tap == [pytest.approx(125.0, abs=0.01)]


def test_trip_beyond_the_ramp_fails(tmp_path):
    path = record(tmp_path, ramps(), {"dh": 0.125 + 0.040, "dl": -0.125})
    with pytest.raises(waves.WaveError, match="dh"):
        stage.errors(waves.read(path))


def test_no_strobe_fails(tmp_path):
    path = record(tmp_path, ramps(), {"dh": 0.125, "dl": -0.125})
    text = path.read_text().splitlines()
    names = text[0].split()
    column = names.index("v(strobe)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "0.0"
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(waves.WaveError, match="strobe"):
        stage.errors(waves.read(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        stage.main([str(tmp_path / "absent.txt")])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "stage.txt"
    path.write_text("time v(avdd) v(strobe)\n0 1.8 nonsense\n")
    with pytest.raises(waves.WaveError):
        stage.main([str(path)])


def test_missing_decision_fails(tmp_path):
    path = record(tmp_path, ramps(), {"dh": 0.125, "dl": -0.125})
    text = path.read_text().replace("v(dl)", "v(other)")
    path.write_text(text)
    with pytest.raises(waves.WaveError, match="dl"):
        stage.main([str(path)])
