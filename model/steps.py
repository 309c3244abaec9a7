"""Range occupation and largest step of the first integrator's output V_s1."""

import math

import numpy as np

from model.spectrum import MeasureError, read_columns


def read_samples(path):
    """Return the values of a one-column file, or of a two-column file of time and value."""
    table, _ = read_columns(path)
    return table[:, -1].copy()


def measure(vs1, vfs, discard=256):
    """Measure V_s1 after the first `discard` samples, as fractions of the full scale vfs.

    range_occupation is (max - min) / vfs (Eq. 7 of the reference paper) and largest_step
    is max |V[n] - V[n-1]| / vfs (Eq. 8), where a step counts only when both of its
    samples lie after the discarded start-up. step_index is the n of that step.
    """
    if isinstance(discard, bool) or not isinstance(discard, (int, np.integer)) or discard < 0:
        raise MeasureError(f"discard must be a non-negative integer, got {discard!r}")
    if not (math.isfinite(vfs) and vfs > 0):
        raise MeasureError(f"vfs must be a positive finite voltage, got {vfs}")
    vs1 = np.asarray(vs1, dtype=float)
    if vs1.ndim != 1:
        raise MeasureError(f"vs1 must be one-dimensional, got shape {vs1.shape}")
    stray = np.flatnonzero(~np.isfinite(vs1))
    if stray.size:
        raise MeasureError(f"vs1[{stray[0]}] is {vs1[stray[0]]}, not a finite voltage")
    kept = vs1[discard:]
    if kept.size < 2:
        raise MeasureError(f"{vs1.size} samples leave fewer than two after discarding {discard}")

    steps = np.abs(np.diff(kept))
    largest = int(np.argmax(steps))
    return {
        "vs1_min": float(kept.min()),
        "vs1_max": float(kept.max()),
        "range_occupation": float((kept.max() - kept.min()) / vfs),
        "largest_step": float(steps[largest] / vfs),
        "step_index": discard + 1 + largest,
    }
