from dataclasses import dataclass

import numpy as np

from measure.levels import MeasurementError

CODES = 1024


@dataclass
class Linearity:
    codes: np.ndarray  # 1..1022, the codes with two transitions
    dnl: np.ndarray  # LSB, code width against the end-point width
    inl: np.ndarray  # LSB, each code's lower transition against the end-point line
    missing: list

    @property
    def dnl_max(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_max(self):
        return float(np.max(np.abs(self.inl)))


def histogram(codes, count=CODES):
    """Hits of each code; raises on anything that is not codes 0..count-1."""
    try:
        values = np.asarray(codes, dtype=float).ravel()
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"codes are not numbers: {error}") from None
    if values.size == 0:
        raise MeasurementError("no codes")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
        raise MeasurementError("a code is not a whole number")
    if values.min() < 0 or values.max() > count - 1:
        raise MeasurementError(f"a code lies outside 0..{count - 1} ({values.min():.0f} to {values.max():.0f})")
    return np.bincount(values.astype(int), minlength=count)


def transition_levels(hits):
    """Transitions 1..count-1 of a sine's code histogram, in units of the sine's amplitude.

    Transition k lies where the sine spends the share of its time below it that codes 0..k-1 hold,
    which the arcsine law turns into -cos(pi * share). The sine's offset and amplitude are unknown
    and drop out of the end-point fit.
    """
    hits = np.asarray(hits)
    if hits.ndim != 1 or hits.size < 4:
        raise MeasurementError(f"a histogram needs at least 4 codes, got {hits.shape}")
    if hits[0] == 0 or hits[-1] == 0:
        raise MeasurementError("the sine does not overdrive both end codes, so the end transitions are unknown")
    share = np.cumsum(hits)[:-1] / np.sum(hits)
    return -np.cos(np.pi * share)


def code_density(codes=None, hits=None):
    """DNL and INL of codes 1..count-2 from a sine that overdrives both ends, end-point fit, in LSB."""
    if (codes is None) == (hits is None):
        raise MeasurementError("give either codes or a histogram")
    if hits is None:
        hits = histogram(codes)
    hits = np.asarray(hits)
    transitions = transition_levels(hits)
    width = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    inner = np.arange(1, hits.size - 1)
    dnl = np.diff(transitions) / width - 1
    inl = (transitions[:-1] - transitions[0]) / width - (inner - 1)
    missing = [int(code) for code in inner if hits[code] == 0]
    return Linearity(codes=inner, dnl=dnl, inl=inl, missing=missing)
