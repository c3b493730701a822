"""Measurement code of the NAHLA sign-off benches."""

from rf.readers import RfError, read_raw, read_touchstone

__all__ = ["RfError", "read_raw", "read_touchstone"]
