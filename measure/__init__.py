"""Measurements on ngspice waveforms for the sampling-clock PLL benches."""


class MeasureError(Exception):
    """A waveform or a figure that cannot be measured."""


from measure import bands, edges, loop, power, report, waves  # noqa: E402

__all__ = ["MeasureError", "bands", "edges", "loop", "power", "report", "waves"]
