"""Running a small ngspice deck for a test and reading the figures that it prints as name = number."""

import re
import subprocess


def figures(tmp_path, name, text, timeout=120):
    """Write text to tmp_path/name, run ngspice in batch mode on it, and return {name: value} of its prints."""
    path = tmp_path / name
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=timeout)
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
