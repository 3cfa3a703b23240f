import os
import subprocess
import sys
from pathlib import Path

import pytest

from coldtrim import waveform

ROOT = Path(__file__).resolve().parent.parent


def test_reads_pairs_of_columns(tmp_path):
    data = tmp_path / "wave.dat"
    data.write_text(" 0.0 1.0 0.0 2.0\n 1e-6 1.5 1e-6 2.5\n")
    times, columns = waveform.read(data, ["a", "b"])
    assert times == [0.0, 1e-6]
    assert columns == {"a": [1.0, 1.5], "b": [2.0, 2.5]}


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 1\n", "0 1 0 2\n1 x 1 2\n", "1 1 1 1\n0 1 0 1\n"])
def test_garbled_output_fails(tmp_path, text):
    data = tmp_path / "wave.dat"
    data.write_text(text)
    with pytest.raises(waveform.WaveformError):
        waveform.read(data, ["a", "b"])


def test_missing_output_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="missing"):
        waveform.read(tmp_path / "none.dat", ["a"])


@pytest.mark.parametrize("script", ["conversion_post.py", "chop_offset_post.py", "dvbe_post.py"])
def test_post_scripts_fail_clearly_without_simulator_output(tmp_path, script):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert " = " not in result.stdout


def test_chop_offset_post_fails_on_a_garbled_log(tmp_path):
    (tmp_path / "run.log").write_text("i_ptat_00 = 5e-07\ni_be_00 = nan-ish\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "chop_offset_post.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "lacks" in result.stderr
