# =============================================================================
# test_rtl.py      Lint and synthesis of the loop logic
# =============================================================================
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
TOP = "olomark_logic"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the path")
    return path


def test_sources_found():
    names = {pathlib.Path(path).stem for path in SOURCES}
    assert {"olomark_seq", "olomark_band", "olomark_lock", "olomark_trim", "olomark_regs",
            "olomark_tmon", TOP} <= names


def test_verilator_lint_is_clean():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP, *SOURCES],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr, result.stderr


def test_yosys_slang_synthesis_is_clean(tmp_path):
    script = (f"read_slang {' '.join(SOURCES)} --top {TOP}; synth -top {TOP}; "
              f"tee -o {tmp_path / 'stat.txt'} stat")
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True,
                            env=environment, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Build succeeded: 0 errors, 0 warnings" in result.stdout + result.stderr, result.stdout + result.stderr
    stat = (tmp_path / "stat.txt").read_text()
    cells = [line for line in stat.splitlines() if line.strip().endswith("cells")]
    assert cells and int(cells[-1].split()[0]) > 1000, stat
