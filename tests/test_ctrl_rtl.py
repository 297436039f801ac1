import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "brudiv_ctrl.sv"
TESTBENCH = ROOT / "tests" / "cases" / "brudiv_ctrl_tb.sv"

SUMMARY = re.compile(r"^brudiv_ctrl_tb: (\d+) checks, (\d+) errors$", re.MULTILINE)


def test_ctrl_testbench(tmp_path):
    for source in (RTL, TESTBENCH):
        if not source.is_file():
            raise FileNotFoundError(source)

    image = tmp_path / "brudiv_ctrl_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "brudiv_ctrl_tb", "-o", str(image), str(RTL), str(TESTBENCH)],
        check=True,
    )
    run = subprocess.run(
        ["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True, timeout=120
    )
    output = run.stdout + run.stderr
    assert run.returncode == 0, output

    summary = SUMMARY.search(output)
    assert summary, f"no summary line from the testbench:\n{output}"
    checks, errors = (int(value) for value in summary.groups())
    assert errors == 0, output
    assert checks > 2000, f"only {checks} checks ran:\n{output}"
