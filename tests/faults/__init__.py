"""Deliberate test bugs: transformations that tests and the fault campaign (estrim faults) apply to
COPIES of a block's layout or CDL, one file per kind.  None of them is ever applied to the design."""
