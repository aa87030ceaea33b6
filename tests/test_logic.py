import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "model_ideal.params"


def run_bench(tmp_path, params):
    return subprocess.run(["sh", "benches/logic/run.sh", str(params)], cwd=ROOT, capture_output=True, text=True,
                          timeout=120, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


def test_missing_parameter_file_fails(tmp_path):
    done = run_bench(tmp_path, tmp_path / "absent.params")
    assert done.returncode != 0
    assert "is missing" in done.stderr
    assert "failures =" not in done.stdout


def test_garbled_value_fails(tmp_path):
    params = tmp_path / "garbled.params"
    params.write_text(IDEAL.read_text().replace("ota_gain = 1e9", "ota_gain = 1e9 V/V"))
    done = run_bench(tmp_path, params)
    assert done.returncode != 0
    assert "not a parameter line" in done.stderr
    assert "failures =" not in done.stdout


def test_missing_parameter_fails(tmp_path):
    lines = [line for line in IDEAL.read_text().splitlines() if not line.startswith("comparator_delay")]
    params = tmp_path / "short.params"
    params.write_text("\n".join(lines) + "\n")
    done = run_bench(tmp_path, params)
    assert done.returncode != 0
    assert "has no comparator_delay" in done.stderr


def test_repeated_parameter_fails(tmp_path):
    params = tmp_path / "twice.params"
    params.write_text(IDEAL.read_text() + "tap5 = 0.95\n")
    done = run_bench(tmp_path, params)
    assert done.returncode != 0
    assert "given twice" in done.stderr
