# =============================================================================
# test_logic_scripts.py: the ctrl and flow benches stop on a missing input
# =============================================================================

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(script, tmp_path, **settings):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), **settings)
    return subprocess.run(["bash", script], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_ctrl_without_the_model_fails(tmp_path):
    result = run("benches/ctrl.sh", tmp_path, GLEMIRA_MODEL_DIR=str(tmp_path / "nomodel"))
    assert result.returncode != 0
    assert "glemira_model.sv is missing" in result.stderr
    assert "failures" not in result.stdout


def test_flow_without_the_flow_fails(tmp_path):
    result = run("flow/run.sh", tmp_path, FLOW_HOME=str(tmp_path / "noflow"))
    assert result.returncode != 0
    assert "FLOW_HOME holds no flow" in result.stderr


def test_flow_without_the_kit_fails(tmp_path):
    (tmp_path / "Makefile").write_text("")
    result = run("flow/run.sh", tmp_path, FLOW_HOME=str(tmp_path), PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "no sky130_fd_sc_hd Liberty" in result.stderr
