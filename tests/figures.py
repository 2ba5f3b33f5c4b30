import re
import subprocess
import sys

FIGURE = re.compile(r"^\s*\S+\s*=\s*\S+")


def run_script(script, *arguments):
    """Exit code, {name: value} of the figure lines, and the whole standard output of a script."""
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if FIGURE.match(line):
            name, number = line.split("=")
            figures[name.strip()] = float(number)
    return result.returncode, figures, result.stdout
