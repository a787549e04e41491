"""Runs a post script as signoff does: in a run folder, with the corner's values set."""

import subprocess
import sys


def run_post(module, folder, vdd, **values):
    """The finished process and the figures that it printed as 'name = number'."""
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd), "PATH": "/usr/bin:/bin"}
    env.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in values.items()})
    result = subprocess.run([sys.executable, "-m", module], env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result, figures
