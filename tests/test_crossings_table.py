import os
import subprocess
import sys

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "crossings_table.py")


def run(values, output):
    return subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "crossings.toml"), values, str(output)],
                          capture_output=True, text=True)


def test_worst_and_misses(tmp_path):
    output = tmp_path / "crossings.rst"
    assert run(os.path.join(CASES, "crossings_values.csv"), output).returncode == 0
    text = output.read_text()
    assert "- 12.5 (missed)" in text
    assert "- 4\n" in text
    # both ends of a two-sided row, the low one outside
    assert "- 0.39 to 0.45 (missed)" in text
    assert "- not run" in text
    assert "delay at ``slow``" in text and "level at ``slow``" in text
    assert "delay at ``fast``" not in text


def test_garbled_value_fails(tmp_path):
    result = run(os.path.join(CASES, "crossings_garbled.csv"), tmp_path / "out.rst")
    assert result.returncode == 1 and "unreadable value" in result.stderr


def test_missing_values_fail(tmp_path):
    result = run(str(tmp_path / "absent.csv"), tmp_path / "out.rst")
    assert result.returncode == 1
