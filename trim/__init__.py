# ------------------------------------------------------------------------------
# __init__.py   production trim of the bandgap
# ------------------------------------------------------------------------------

from .design import DESIGN, Design
from .routine import TrimError, TrimResult, parse_readings, reading_names, trim

__all__ = ["DESIGN", "Design", "TrimError", "TrimResult", "parse_readings", "reading_names", "trim"]
