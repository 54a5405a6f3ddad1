import os
from pathlib import Path

from corcdc.runlog import analysis_seconds

log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
print(f"cpu_seconds = {analysis_seconds(log.read_text(errors='replace')):.1f}")
