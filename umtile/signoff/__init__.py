"""Sign-off runners: Magic/KLayout DRC (drc.py), Magic+netgen LVS (lvs.py),
Magic parasitic extraction (pex.py).  Outputs go to build/signoff/<cell>/."""
from .common import SignoffError

__all__ = ["SignoffError"]
