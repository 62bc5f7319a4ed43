"""tools/step, which times each step of make test."""

import os
import subprocess
import sys
from pathlib import Path

STEP = Path(__file__).resolve().parents[1] / "tools" / "step"


def run(tmp_path, *args):
    return subprocess.run([str(STEP), *args], cwd=tmp_path, capture_output=True, text=True, timeout=60)


def test_step_prints_and_keeps_its_line_and_passes_the_exit_status_on(tmp_path):
    done = run(tmp_path, "probe", "sh", "-c", "echo hello; exit 3")
    assert done.returncode == 3
    assert done.stdout.startswith("hello\n")
    line = done.stdout.splitlines()[-1]
    assert line.startswith("test step probe ") and line.endswith("(exit 3)")
    assert (tmp_path / "build" / "test-steps.txt").read_text() == line + "\n"


def test_step_counts_the_cpu_of_the_processes_it_waited_for(tmp_path):
    # a child that spins for about half a second of CPU and sleeps for half a second
    burn = "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.5: pass\ntime.sleep(0.5)"
    done = run(tmp_path, "burn", sys.executable, "-c", burn)
    assert done.returncode == 0
    fields = done.stdout.split()
    wall, cpu = float(fields[3]), float(fields[6])
    assert 0.9 <= wall < 5
    assert 0.45 <= cpu < wall


def test_step_without_a_command_fails(tmp_path):
    done = run(tmp_path, "lonely")
    assert done.returncode == 2
    assert "usage" in done.stderr
    assert not (tmp_path / "build").exists()
