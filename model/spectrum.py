"""Spectrum of the modulator's single-bit output.

We read the bitstream that a transient writes and measure SINAD, SNR and THD of its
coherent test tone in the signal band. Every figure that cannot be measured is refused
with a MeasureError, so that a broken run never passes as a number.
"""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A file or a parameter that a measurement cannot use."""


def number(path, line, token):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{path}:{line}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line}: '{token}' is not a finite number")
    return value


def read_columns(path, tokens=None):
    """Read a file of one column of values, or of two columns of time and value.

    Blank lines and lines starting with '#' are skipped. In a one-column file, every value
    must be one of `tokens` when they are given. Returns the values as a float array of one
    or two columns and the line number of each row.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    rows = []
    lines = []
    columns = None
    for line, content in enumerate(text.splitlines(), start=1):
        fields = content.split()
        if not fields or fields[0].startswith("#"):
            continue
        if columns is None:
            columns = len(fields)
            if columns > 2:
                raise MeasureError(f"{path}:{line}: {columns} columns, expected one or two")
        elif len(fields) != columns:
            raise MeasureError(f"{path}:{line}: {len(fields)} columns after {columns} on earlier lines")
        if columns == 1 and tokens is not None and fields[0] not in tokens:
            raise MeasureError(f"{path}:{line}: '{fields[0]}' is not one of {', '.join(tokens)}")
        rows.append([number(path, line, field) for field in fields])
        lines.append(line)
    if not rows:
        raise MeasureError(f"{path}: no data lines")

    table = np.array(rows, dtype=float)
    lines = np.array(lines)

    # time strictly increasing
    if columns == 2:
        stalled = np.flatnonzero(np.diff(table[:, 0]) <= 0)
        if stalled.size:
            raise MeasureError(f"{path}:{lines[stalled[0] + 1]}: time does not increase")
    return table, lines


def read_bitstream(path, vdd=None):
    """Return the bits of a one-column file of 0 and 1, or of ngspice wrdata of dout in volts."""
    table, lines = read_columns(path, tokens=("0", "1"))
    if table.shape[1] == 1:
        return table[:, 0].astype(np.int8)

    if vdd is None:
        raise MeasureError(f"{path}: two columns in volts need vdd")
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"vdd must be a positive finite voltage, got {vdd}")
    volts = table[:, 1]

    # A value written in decimal at exactly 0.1 vdd from a rail must pass, so the margin
    # takes a relative slack of 1e-9 against the rounding of 0.1 * vdd.
    margin = 0.1 * vdd * (1 + 1e-9)
    undecided = np.flatnonzero(np.minimum(np.abs(volts), np.abs(volts - vdd)) > margin)
    if undecided.size:
        index = undecided[0]
        raise MeasureError(
            f"{path}:{lines[index]}: {volts[index]:g} V is more than 0.1 vdd from both rails")
    return (volts > vdd / 2).astype(np.int8)


def _integer(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise MeasureError(f"{name} must be an integer of at least {least}, got {value!r}")
    return int(value)


def _decibels(numerator, denominator, name):
    if not (numerator > 0 and denominator > 0):
        raise MeasureError(f"{name} cannot be measured because a power in it is zero")
    return float(10 * np.log10(numerator / denominator))


def analyse(bits, osr=256, harmonics=3, tone_bin=None):
    """Measure SINAD, SNR and THD of a coherent tone in a bitstream of 0 and 1.

    Harmonics default to 3 because a tone at bin 3 of an 8192-cycle record at OSR 256
    has 16 in-band bins, and taking out harmonics up to the 5th would leave no noise bin.
    """
    osr = _integer("osr", osr, 1)
    harmonics = _integer("harmonics", harmonics, 2)
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise MeasureError(f"bits must be one-dimensional, got shape {bits.shape}")
    stray = np.flatnonzero((bits != 0) & (bits != 1))
    if stray.size:
        raise MeasureError(f"bits[{stray[0]}] is {bits[stray[0]]}, not 0 or 1")
    length = bits.size
    if length == 0 or length % (2 * osr):
        raise MeasureError(f"{length} bits is not a multiple of 2 * osr = {2 * osr}")
    band_bins = length // (2 * osr)

    # windowed power spectrum
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    power = np.abs(np.fft.rfft((2.0 * bits - 1) * window)) ** 2

    # tone
    in_band = np.arange(2, band_bins + 1)
    if in_band.size == 0:
        raise MeasureError(f"{length} bits at osr {osr} leave no in-band bin")
    tone = int(in_band[np.argmax(power[in_band])])
    if tone_bin is not None and tone != tone_bin:
        raise MeasureError(f"the largest in-band bin is {tone}, not tone_bin {tone_bin}")
    if tone < 3:
        raise MeasureError(f"tone at bin {tone} is below bin 3, so its lobe reaches the DC bins")
    if tone > band_bins - 1:
        raise MeasureError(f"tone at bin {tone} is above bin {band_bins - 1}, so its lobe leaves the band")
    if tone % 2 == 0:
        raise MeasureError(f"tone at bin {tone} is even, so the record is not coherent")

    # signal, harmonic and noise bins
    signal = {tone - 1, tone, tone + 1}
    harmonic = set()
    for order in range(2, harmonics + 1):
        centre = order * tone
        harmonic.update(range(centre - 1, centre + 2))
    harmonic = {index for index in harmonic if 2 <= index <= band_bins} - signal
    noise = set(in_band.tolist()) - signal - harmonic
    if not noise:
        raise MeasureError(
            f"tone at bin {tone} with harmonics up to {harmonics} leaves no noise bin "
            f"in the {band_bins} bins of the band")
    if not harmonic:
        raise MeasureError(f"no harmonic of the tone at bin {tone} is in the band, so THD cannot be measured")

    signal_power = power[sorted(signal)].sum()
    harmonic_power = power[sorted(harmonic)].sum()
    noise_power = power[sorted(noise)].sum()
    nonsignal = len(harmonic) + len(noise)

    # A full-scale sine puts N^2/16 in its centre bin and N^2/64 in each side bin.
    full_scale = 3 * length**2 / 32
    return {
        "sinad_db": _decibels(signal_power, harmonic_power + noise_power, "SINAD"),
        "snr_db": _decibels(signal_power, noise_power * nonsignal / len(noise), "SNR"),
        "thd_db": _decibels(harmonic_power, signal_power, "THD"),
        "tone_bin": tone,
        "signal_dbfs": _decibels(signal_power, full_scale, "signal level"),
        "band_bins": band_bins,
        "noise_bins": len(noise),
    }
