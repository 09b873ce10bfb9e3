# =============================================================================
# __init__.py
# roamix measurement and production trim
# =============================================================================

from roamix import measure, spice, trim

__all__ = ["measure", "spice", "trim"]
