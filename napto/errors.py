"""The one error type napto reports as a one-line message (never a traceback)."""


class NaptoError(Exception):
    """A user-facing failure: bad input, a missing tool, a failed simulation."""


class SimulationError(NaptoError):
    """ngspice failed, did not converge, or produced no usable result."""


class NoFigure(SimulationError):
    """The simulation ran, and what it shows has no figure for the row: a response that is not
    an all-pass (no fp at that VC), an oscillator that did not start. Unlike a failed run, this
    is a measured failure of the circuit (a planted fault that causes it is caught)."""
