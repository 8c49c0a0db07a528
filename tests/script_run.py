# Script runner for the tests

import subprocess
import sys


def run_script(script, *args):
    # Run a script and collect the "name = value" lines that it prints
    result = subprocess.run([sys.executable, str(script), *map(str, args)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr
