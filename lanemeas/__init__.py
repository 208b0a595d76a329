class MeasureError(Exception):
    """A waveform or bit record that cannot be measured."""


from lanemeas import bits, energy, eye, prbs, stress, waveform  # noqa: E402

__all__ = ["MeasureError", "bits", "energy", "eye", "prbs", "stress", "waveform"]
