"""Runs a command and prints the progress lines of the ngspice logs under a folder while it runs.

    follow.py FOLDER COMMAND...

Every PERIOD seconds the last 'progress:' line of the run log under FOLDER that was
written last is printed with the run's folder, so a rerun after a stall shows as its own
folder. At the end the bench's figures are printed from its command logs,
and the exit code is the command's.
"""
import re
import subprocess
import sys
import time
from pathlib import Path

PERIOD = 20  # seconds between looks at the logs
_FIGURE = re.compile(r"^(code|done|overflow|t_done|ratio|code_error_counts|code_error_pct|energy_nj|stalled_runs|cpu_seconds) = ")


def newest_progress(folder, since):
    """The last progress line of the run log written last, with the run's folder."""
    logs = [log for log in Path(folder).glob("**/run*/run.log") if log.stat().st_mtime >= since]
    if not logs:
        return None
    log = max(logs, key=lambda path: path.stat().st_mtime)
    lines = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("progress:")]
    if not lines:
        return None
    return f"{log.parent.relative_to(folder)}: {lines[-1][len('progress:'):].strip()}"


def main():
    folder, command = Path(sys.argv[1]), sys.argv[2:]
    since = time.time()
    start = time.monotonic()
    process = subprocess.Popen(command)
    while process.poll() is None:
        time.sleep(1)
        if time.monotonic() - start >= PERIOD:
            start += PERIOD
            progress = newest_progress(folder, since)
            if progress:
                print(progress, flush=True)

    for log in sorted(folder.glob("**/command.log")):
        if log.stat().st_mtime < since:
            continue
        for line in log.read_text(errors="replace").splitlines():
            if _FIGURE.match(line):
                print(f"{log.parent.relative_to(folder)}: {line}")
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
