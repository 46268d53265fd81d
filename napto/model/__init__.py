"""Behavioural model of the MOSFET-C first-order all-pass section (Metin et al.)."""
from .allpass import Section  # noqa: F401
