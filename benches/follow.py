"""Runs a command and prints the progress lines of the ngspice logs under a folder while it runs.

    follow.py FOLDER COMMAND...

Every PERIOD seconds the newest 'progress:' line of each run log under FOLDER is printed
with the run's folder. At the end the bench's figures are printed from its command logs,
and the exit code is the command's.
"""
import re
import subprocess
import sys
import time
from pathlib import Path

PERIOD = 20  # seconds between looks at the logs
_FIGURE = re.compile(r"^(code|done|overflow|t_done|ratio|code_error_counts|code_error_pct|stalled_runs|cpu_seconds) = ")


def newest_progress(folder, shown, since):
    for log in sorted(Path(folder).glob("**/run*/run.log")):
        # a log left from an earlier run is not this run's
        if log.stat().st_mtime < since:
            continue
        lines = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("progress:")]
        if lines and shown.get(log) != lines[-1]:
            shown[log] = lines[-1]
            print(f"{log.parent.relative_to(folder)}: {lines[-1][len('progress:'):].strip()}", flush=True)


def main():
    folder, command = Path(sys.argv[1]), sys.argv[2:]
    since = time.time()
    start = time.monotonic()
    process = subprocess.Popen(command)
    shown = {}
    while process.poll() is None:
        time.sleep(1)
        if time.monotonic() - start >= PERIOD:
            start += PERIOD
            newest_progress(folder, shown, since)
    newest_progress(folder, shown, since)

    for log in sorted(folder.glob("**/command.log")):
        if log.stat().st_mtime < since:
            continue
        for line in log.read_text(errors="replace").splitlines():
            if _FIGURE.match(line):
                print(f"{log.parent.relative_to(folder)}: {line}")
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
