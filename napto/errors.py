"""The one error type napto reports as a one-line message (never a traceback)."""


class NaptoError(Exception):
    """A user-facing failure: bad input, a missing tool, a failed simulation."""


class SimulationError(NaptoError):
    """ngspice failed, did not converge, or produced no usable result."""
