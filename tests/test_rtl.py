"""Controller RTL: lint and synthesis"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [str(ROOT / line) for line in (ROOT / "rtl" / "controller.f").read_text().split()]


def run(command, folder):
    """Run a tool; a missing tool raises, so the test fails rather than skips."""
    print("running", " ".join(command[:3]), "...")
    return subprocess.run(command, capture_output=True, text=True, cwd=folder)


def test_every_module_is_listed():
    listed = {Path(source).name for source in SOURCES}
    on_disk = {path.name for path in (ROOT / "rtl").glob("*.sv")}
    assert listed == on_disk


def test_one_module_a_file():
    for source in SOURCES:
        text = Path(source).read_text()
        modules = re.findall(r"^\s*module\s+(\w+)", text, flags=re.MULTILINE)
        assert modules == [Path(source).stem], source


def test_verilator_lint_is_clean(tmp_path):
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "controller", *SOURCES], tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


def test_yosys_synthesis_is_clean(tmp_path):
    script = f"read_slang {' '.join(SOURCES)} --top controller; synth -top controller; check -assert; stat"
    result = run(["yosys", "-p", script], tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-3000:]
    assert "Build succeeded: 0 errors, 0 warnings" in output
    warnings = [line for line in output.splitlines() if re.match(r"\s*warning", line, flags=re.IGNORECASE)]
    assert not warnings, warnings
    assert re.search(r"\$_DFF", output), "no flip-flops left after synthesis"


def test_icarus_compiles_without_warnings(tmp_path):
    result = run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "controller.vvp"), *SOURCES], tmp_path)
    assert result.returncode == 0 and not result.stderr.strip(), result.stderr
