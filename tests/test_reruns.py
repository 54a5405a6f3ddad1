import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ringsim  # noqa: E402
from ringsim import Stalled, with_reruns  # noqa: E402


def stalling(times, seen):
    """A run function that stalls on its first `times` calls and then returns its folder."""
    def run(where, scale):
        seen.append((where.name, scale))
        if len(seen) <= times:
            raise Stalled(f"stalled in {where}")
        return where.name
    return run


def test_first_run_through(tmp_path, monkeypatch):
    monkeypatch.setattr(ringsim, "STALLS", [])
    seen = []
    assert with_reruns(stalling(0, seen), tmp_path, "trim") == "trim"
    assert seen == [("trim", 1.0)]
    assert ringsim.STALLS == []


def test_reruns_scale_the_ceiling(tmp_path, monkeypatch):
    monkeypatch.setattr(ringsim, "STALLS", [])
    seen = []
    assert with_reruns(stalling(2, seen), tmp_path, "trim") == "trim_rerun2"
    assert [name for name, _ in seen] == ["trim", "trim_rerun1", "trim_rerun2"]
    assert [scale for _, scale in seen] == pytest.approx([1.0, 0.8, 0.64])
    assert ringsim.STALLS == [tmp_path / "trim", tmp_path / "trim_rerun1"]


def test_third_stall_is_raised(tmp_path, monkeypatch):
    monkeypatch.setattr(ringsim, "STALLS", [])
    seen = []
    with pytest.raises(Stalled):
        with_reruns(stalling(3, seen), tmp_path, "points")
    assert len(seen) == ringsim.ATTEMPTS
    assert len(ringsim.STALLS) == ringsim.ATTEMPTS
