import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RESET_TB = "tb/coch_seq_reset_tb.sv"

# 20 periods after the release, read at both clock edges
SAMPLES = 40


def run(tmp_path, *arguments):
    return subprocess.run(["tb/run.sh", *arguments], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.M)
    assert len(values) == 1
    return int(values[0])


def test_reset_counts_x_and_z_at_every_edge(tmp_path):
    result = run(tmp_path, "coch_seq_reset_tb", "unknown_outputs", RESET_TB,
                 str(CASES / "coch_seq_unknown_outputs.sv"))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 2 * SAMPLES


def test_reset_known_outputs_count_nothing(tmp_path):
    result = run(tmp_path, "coch_seq_reset_tb", "unknown_outputs", RESET_TB,
                 str(CASES / "coch_seq_quiet.sv"))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0


def test_missing_source_fails(tmp_path):
    result = run(tmp_path, "coch_seq_reset_tb", "unknown_outputs", RESET_TB,
                 str(CASES / "coch_seq_absent.sv"))
    assert result.returncode != 0


def test_garbled_source_fails(tmp_path):
    garbled = tmp_path / "coch_seq.sv"
    garbled.write_text((CASES / "coch_seq_quiet.sv").read_text().replace("endmodule", ""))
    result = run(tmp_path, "coch_seq_reset_tb", "unknown_outputs", RESET_TB, str(garbled))
    assert result.returncode != 0


def test_missing_figure_fails(tmp_path):
    result = run(tmp_path, "coch_seq_reset_tb", "failures", RESET_TB,
                 str(CASES / "coch_seq_quiet.sv"))
    assert result.returncode != 0


@pytest.mark.parametrize("arguments", [[], ["coch_seq_reset_tb", "unknown_outputs"]])
def test_missing_arguments_fail(tmp_path, arguments):
    assert run(tmp_path, *arguments).returncode != 0
