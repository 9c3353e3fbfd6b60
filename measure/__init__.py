"""Post-processing for the riblattice benches."""

from measure.common import MeasureError, wrap_deg

__all__ = ["MeasureError", "wrap_deg"]
