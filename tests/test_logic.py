import glob
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_reset_leaves_no_unknown_output(tmp_path):
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    bench = os.path.join(ROOT, "tests", "logic", "reset_tb.sv")
    image = str(tmp_path / "reset_tb.vvp")

    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", image, bench] + sources,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "reset test: PASS" in run.stdout, run.stdout
