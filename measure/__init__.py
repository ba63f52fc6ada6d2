# ==============================================================================
# measure -- figures computed from the benches' data
# ==============================================================================
"""Figures computed from the data that the benches write."""


class MeasureError(Exception):
    """The data cannot give the figure: missing, garbled or out of range."""
