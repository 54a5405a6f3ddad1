import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from follow import newest_progress  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
progress: 185 of about 1080 us, warming up, sensor cycle 26
progress: 190 of about 1080 us, counting, sensor cycle 27
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
"""


def test_newest_progress_line_with_its_run(tmp_path):
    (tmp_path / "spec" / "run").mkdir(parents=True)
    (tmp_path / "spec" / "run" / "run.log").write_text(LOG)
    assert newest_progress(tmp_path, 0) == "spec/run: 190 of about 1080 us, counting, sensor cycle 27"


def test_log_without_progress_gives_nothing(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "run.log").write_text("Doing analysis\n progress 190 us\n")
    assert newest_progress(tmp_path, 0) is None
