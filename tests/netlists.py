"""Ideal test netlists and bench runs"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def parameter_copy(source, folder, name, changes):
    """A copy of a netlist with some of its ideal_* parameters changed, each of which must exist once."""
    text = Path(source).read_text()
    for key, value in changes.items():
        text, count = re.subn(rf"\bideal_{key}=\S+", f"ideal_{key}={value}", text, count=1)
        assert count == 1, f"{Path(source).name} has no parameter ideal_{key}"
    path = Path(folder) / f"{name}.spice"
    path.write_text(text)
    return path


def run_bench(bench, folder, netlist, header_path, **changes):
    """Run a bench as signoff does, with its variables set; a value of None drops a variable."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header_path), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder))
    for key, value in changes.items():
        if value is None:
            environment.pop(key, None)
        else:
            environment[key] = str(value)
    return subprocess.run([sys.executable, "-m", f"salve.benches.{bench}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
