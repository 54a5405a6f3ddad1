
class MeasurementError(ValueError):
    """A measurement or reading that cannot be trusted."""


from corcdc import calibration, edges, readout, trim  # noqa: E402
from corcdc.calibration import TwoPoint, inl_pct_fs  # noqa: E402
from corcdc.edges import edge_times, frequency, read_wrdata  # noqa: E402
from corcdc.readout import parse_conversion  # noqa: E402
from corcdc.trim import (  # noqa: E402
    C_NOM,
    CODES,
    FULL_SCALE,
    TrimResult,
    averaged_ratio,
    ratio_error_pct_fs,
    search,
    target_ratio,
)

__all__ = [
    "MeasurementError",
    "C_NOM",
    "CODES",
    "FULL_SCALE",
    "TrimResult",
    "TwoPoint",
    "averaged_ratio",
    "calibration",
    "edge_times",
    "edges",
    "frequency",
    "inl_pct_fs",
    "parse_conversion",
    "ratio_error_pct_fs",
    "read_wrdata",
    "readout",
    "search",
    "target_ratio",
    "trim",
]
