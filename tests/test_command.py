import json
import subprocess
import sys
from pathlib import Path


def test_installed_command_runs():
    # make venv installs the swidri command beside the venv's python
    command = Path(sys.executable).with_name("swidri")
    assert command.is_file(), f"{command} is missing: run make venv"
    result = subprocess.run([str(command), "params", "--json"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "tau_ps" in json.loads(result.stdout)
