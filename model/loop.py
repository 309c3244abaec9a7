"""Difference equations of the modulator's loop, in volts, cycle by cycle.

A cycle is phase 1 (clk high) then phase 2 (clk low). V_s1[n] and V_s2[n] are the integrator outputs at the
end of phase 1 of cycle n, where C_S samples vin, C_S1 samples V_s1 and the comparator's J1 samples V_s2. The
decision v[n] is made in phase 2 and reaches tap 0 and the a2 branch through the latch LQ in the same phase 2.
D1 captures it on the next rising edge of clk, so taps 1 to 3 carry v[n-1] to v[n-3] and dout is D1's output.
"""

import numpy as np


FIR_TAPS = 4
NOFIR_TAPS = 1


def simulate(vin, a1, b1, c1, a2, taps=FIR_TAPS, vdd=0.9, threshold=None, vs1_start=None, vs2_start=None,
             bits_start=(0, 0, 0), late=False):
    """Run the loop on vin[n] (volts, one sample a cycle); return the bits v[n] and V_s1[n], V_s2[n].

    With late=True a flip-flop stands in front of tap 0 and the a2 branch, the fault of design review O3.
    """
    if taps not in (FIR_TAPS, NOFIR_TAPS):
        raise ValueError(f"taps must be {FIR_TAPS} (3-tap FIR) or {NOFIR_TAPS} (FIR-less), not {taps!r}")
    vin = checked_input(vin, bits_start)

    centre = vdd / 2
    threshold = centre if threshold is None else threshold
    vs1 = centre if vs1_start is None else vs1_start
    vs2 = threshold if vs2_start is None else vs2_start
    delayed = [vdd * bit for bit in bits_start]
    held = delayed[0]

    count = vin.size
    bits = np.empty(count, dtype=np.int8)
    vs1_trace = np.empty(count)
    vs2_trace = np.empty(count)
    for n in range(count):
        vs1_trace[n] = vs1
        vs2_trace[n] = vs2
        bit = 1 if vs2 > threshold else 0
        bits[n] = bit
        level = vdd * bit
        if late:
            level, held = held, level

        # Feedback to the first integrator
        if taps == FIR_TAPS:
            feedback = (level + delayed[0] + delayed[1] + delayed[2]) / 4
        else:
            feedback = level
        delayed = [level, delayed[0], delayed[1]]

        vs1, vs2 = (vs1 + b1 * (vin[n] - centre) - a1 * (feedback - centre),
                    vs2 + c1 * (vs1 - centre) - a2 * (level - centre))

    return {"bits": bits, "vs1": vs1_trace, "vs2": vs2_trace}


def checked_input(vin, bits_start):
    """The input samples as an array, refused unless finite, with the three flip-flop states as 0 or 1."""
    vin = np.asarray(vin, dtype=float)
    if vin.ndim != 1 or vin.size == 0 or not np.all(np.isfinite(vin)):
        raise ValueError("vin must be a non-empty one-dimensional array of finite volts")
    if len(bits_start) != 3 or any(bit not in (0, 1) for bit in bits_start):
        raise ValueError(f"bits_start must hold the three states of D1..D3 as 0 or 1, not {bits_start!r}")
    return vin


def sine(count, amplitude, cycles_per_period, vdd=0.9, phase=0.0):
    """Input samples VDD/2 + amplitude sin(2 pi n / cycles_per_period + phase)."""
    n = np.arange(count)
    return vdd / 2 + amplitude * np.sin(2 * np.pi * n / cycles_per_period + phase)


def quantizer_gain(vs2, vdd=0.9, threshold=None, discard=256):
    """Effective quantizer gain of the reference paper's Eq. 4, with V_s2 scaled so that the bit is +-1."""
    threshold = vdd / 2 if threshold is None else threshold
    vs2 = np.asarray(vs2, dtype=float)[discard:]
    if vs2.size < 2:
        raise ValueError(f"quantizer_gain needs more than {discard} samples, got {vs2.size + discard}")
    scaled = (vs2 - threshold) / (vdd / 2)
    return float(np.mean(np.abs(scaled)) / np.mean(scaled ** 2))
