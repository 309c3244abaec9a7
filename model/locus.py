"""Root locus of the modulator's linearised loop against the quantizer gain kq.

The denominator D(z) shared by the STF and NTF (paper Eq. 1 and 2) is built with sympy and multiplied out to a
polynomial in z. Its roots are then found numerically on grids of a2 and kq, which gives the kq intervals where the
loop is stable, the kq at which it becomes unstable, and a picture of the stability region (paper Fig. 2).
"""

import argparse
import functools

import numpy as np
import sympy

from model import picture as canvas_tools
from model.loop import FIR_TAPS

PAPER_A1 = 0.1253
PAPER_C1 = 0.4938
PAPER_A2 = 0.3368
PAPER_KQ = 3.47

GRID_STEPS = 20000
TOLERANCE = 1e-6

KQ_RANGE = (0.0, 10.0)
A2_RANGE = (0.0, 1.0)
SOFTWARE = "TILSA model/locus.py"

SHADE = (184, 206, 232)
OUTLINE = (40, 80, 140)
MARK_COLORS = ((200, 30, 30), (20, 140, 40), (150, 60, 170), (230, 120, 0))


def denominator(taps=FIR_TAPS):
    """D(z) times z^(taps + 1) as a sympy Poly in z, with a1, c1, a2 and kq as symbols."""
    _check_taps(taps)
    a1, c1, a2, kq, z = sympy.symbols("a1 c1 a2 kq z")
    fir = sum(z ** -index for index in range(taps)) / taps
    loop = 1 - (2 - a2 * kq) / z + (1 - a2 * kq + a1 * c1 * kq * fir) / z ** 2
    polynomial = sympy.Poly(sympy.expand(loop * z ** (taps + 1)), z)

    if polynomial.degree() != taps + 1 or polynomial.LC() != 1:
        raise ValueError(f"D(z) for {taps} taps should be monic of degree {taps + 1}, "
                         f"got degree {polynomial.degree()} with leading coefficient {polynomial.LC()}")
    return polynomial


@functools.lru_cache(maxsize=None)
def _coefficient_function(taps):
    a1, c1, a2, kq = sympy.symbols("a1 c1 a2 kq")
    terms = denominator(taps).all_coeffs()
    return sympy.lambdify((a1, c1, a2, kq), terms, "numpy")


def coefficients(a1, c1, a2, kq, taps=FIR_TAPS):
    """Coefficients of z^(taps + 1) D(z), highest power first, stacked along the last axis."""
    _check_taps(taps)
    a1 = _scalar("a1", a1, positive=True)
    c1 = _scalar("c1", c1, positive=True)
    a2 = _array("a2", a2)
    kq = _array("kq", kq)
    try:
        shape = np.broadcast_shapes(a2.shape, kq.shape)
    except ValueError as error:
        raise ValueError(f"a2 of shape {a2.shape} and kq of shape {kq.shape} do not broadcast together") from error

    values = _coefficient_function(taps)(a1, c1, a2, kq)
    return np.stack([np.broadcast_to(np.asarray(value, dtype=float), shape) for value in values], axis=-1)


def largest_root(a1, c1, a2, kq, taps=FIR_TAPS):
    """Largest root magnitude of D(z) for each broadcast pair of a2 and kq; a float for scalar inputs."""
    polynomial = coefficients(a1, c1, a2, kq, taps)
    order = polynomial.shape[-1] - 1

    # Batched companion matrices
    companion = np.zeros(polynomial.shape[:-1] + (order, order))
    companion[..., 0, :] = -polynomial[..., 1:]
    companion[..., np.arange(1, order), np.arange(order - 1)] = 1.0

    magnitude = np.abs(np.linalg.eigvals(companion)).max(axis=-1)
    return float(magnitude) if magnitude.ndim == 0 else magnitude


def stable_intervals(a1, c1, a2, kq_max=KQ_RANGE[1], steps=GRID_STEPS, taps=FIR_TAPS):
    """The kq intervals in (0, kq_max] where every root of D(z) lies inside the unit circle.

    Edges are found on a grid of steps points and refined by bisection to 1e-6. An interval that holds the first
    grid point is reported as starting at 0, and one that holds kq_max ends at kq_max. Stable intervals narrower
    than kq_max / steps can be missed.
    """
    a2 = _scalar("a2", a2)
    kq_max = _scalar("kq_max", kq_max, positive=True)
    if not isinstance(steps, int) or isinstance(steps, bool) or steps < 2:
        raise ValueError(f"steps must be a whole number of at least 2, not {steps!r}")

    # At kq = 0, D(z) has a double root at z = 1, and to first order the pair leaves it with
    # |z|^2 = 1 + kq ((taps + 1) a1 c1 / 2 - a2). Small a2 is therefore unstable just above 0, so we read the
    # first grid point rather than assume a stable start.
    grid = np.linspace(kq_max / steps, kq_max, steps)
    stable = largest_root(a1, c1, a2, grid, taps) < 1.0

    changes = np.flatnonzero(stable[1:] != stable[:-1])
    edges = _bisect(a1, c1, a2, grid[changes], grid[changes + 1], stable[changes], taps)

    bounds = ([0.0] if stable[0] else []) + [float(edge) for edge in edges] + ([kq_max] if stable[-1] else [])
    return [(bounds[index], bounds[index + 1]) for index in range(0, len(bounds), 2)]


def instability_kq(a1, c1, a2, kq_max=KQ_RANGE[1], steps=GRID_STEPS, taps=FIR_TAPS):
    """The kq at which the loop becomes unstable, the upper edge of the stable interval that starts at 0."""
    intervals = stable_intervals(a1, c1, a2, kq_max, steps, taps)
    if not intervals or intervals[0][0] != 0.0:
        raise ValueError(f"no stable interval starts near kq = 0 for a2 = {a2:g}")
    upper = intervals[0][1]
    if upper >= kq_max:
        raise ValueError(f"the stable interval from kq = 0 for a2 = {a2:g} does not end below kq_max = {kq_max:g}")
    return upper


def picture(path, a1=PAPER_A1, c1=PAPER_C1, marks=((PAPER_KQ, PAPER_A2),), taps=FIR_TAPS):
    """Write a PNG of the stability region, a2 against kq, with (kq, a2) points marked; return its bytes."""
    width, height = 480, 360
    left, right, top, bottom = 56, 464, 16, 304
    kq_low, kq_high = KQ_RANGE
    a2_low, a2_high = A2_RANGE

    marks = [(_scalar("marked kq", kq), _scalar("marked a2", a2)) for kq, a2 in marks]
    for kq, a2 in marks:
        if not (kq_low <= kq <= kq_high and a2_low <= a2 <= a2_high):
            raise ValueError(f"mark at kq = {kq:g}, a2 = {a2:g} lies outside the plotted range")

    def column(kq):
        return left + (kq - kq_low) / (kq_high - kq_low) * (right - left)

    def row(a2):
        return bottom - (a2 - a2_low) / (a2_high - a2_low) * (bottom - top)

    # Stability at pixel centres
    kq_centres = kq_low + (np.arange(right - left) + 0.5) / (right - left) * (kq_high - kq_low)
    a2_centres = a2_high - (np.arange(bottom - top) + 0.5) / (bottom - top) * (a2_high - a2_low)
    stable = largest_root(a1, c1, a2_centres[:, None], kq_centres[None, :], taps) < 1.0

    image = canvas_tools.blank(width, height)
    area = image[top:bottom, left:right]
    area[stable] = SHADE

    # Region outline
    border = np.zeros_like(stable)
    border[:, 1:] |= stable[:, 1:] != stable[:, :-1]
    border[1:, :] |= stable[1:, :] != stable[:-1, :]
    area[border] = OUTLINE

    # Frame, ticks and numbers
    canvas_tools.line(image, (left - 1, top - 1), (right, top - 1), canvas_tools.BLACK)
    canvas_tools.line(image, (left - 1, bottom), (right, bottom), canvas_tools.BLACK)
    canvas_tools.line(image, (left - 1, top - 1), (left - 1, bottom), canvas_tools.BLACK)
    canvas_tools.line(image, (right, top - 1), (right, bottom), canvas_tools.BLACK)

    for kq in range(int(kq_low), int(kq_high) + 1, 2):
        x = int(round(column(kq)))
        canvas_tools.line(image, (x, bottom), (x, bottom + 4), canvas_tools.BLACK)
        label = str(kq)
        canvas_tools.text(image, x - canvas_tools.text_width(label) // 2, bottom + 8, label)

    for tenth in range(0, 11, 2):
        a2 = a2_low + tenth / 10 * (a2_high - a2_low)
        y = int(round(row(a2)))
        canvas_tools.line(image, (left - 5, y), (left - 1, y), canvas_tools.BLACK)
        label = f"{a2:.1f}"
        canvas_tools.text(image, left - 8 - canvas_tools.text_width(label), y - 5, label)

    # Axis names
    canvas_tools.text(image, (left + right - canvas_tools.text_width("kq", 3)) // 2, bottom + 26, "kq", scale=3)
    canvas_tools.text(image, 2, (top + bottom) // 2 - 24, "a2", scale=3)

    # Marked points
    for index, (kq, a2) in enumerate(marks):
        x, y = int(round(column(kq))), int(round(row(a2)))
        color = MARK_COLORS[index % len(MARK_COLORS)]
        canvas_tools.line(image, (x - 5, y - 5), (x + 5, y + 5), color, thickness=2)
        canvas_tools.line(image, (x - 5, y + 5), (x + 5, y - 5), color, thickness=2)

    return canvas_tools.write(path, image, SOFTWARE)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Stability region of the modulator's linearised loop.")
    parser.add_argument("path", help="PNG file to write")
    parser.add_argument("--mark", nargs=2, type=float, action="append", default=[], metavar=("KQ", "A2"),
                        help="further point to mark after the paper's kq = 3.47 at a2 = 0.3368")
    options = parser.parse_args(arguments)

    content = picture(options.path, marks=[(PAPER_KQ, PAPER_A2)] + [tuple(mark) for mark in options.mark])
    print(f"wrote {options.path} ({len(content)} bytes)")

    for a2 in sorted([round(0.05 * step, 2) for step in range(1, 21)] + [PAPER_A2]):
        try:
            print(f"a2 = {a2:g}  kq_unstable = {instability_kq(PAPER_A1, PAPER_C1, a2):.5f}")
        except ValueError as error:
            print(f"a2 = {a2:g}  kq_unstable = none, {error}")


def _bisect(a1, c1, a2, low, high, low_stable, taps):
    low, high = low.copy(), high.copy()
    while low.size and np.max(high - low) > TOLERANCE:
        middle = (low + high) / 2
        same = (largest_root(a1, c1, a2, middle, taps) < 1.0) == low_stable
        low = np.where(same, middle, low)
        high = np.where(same, high, middle)
    return (low + high) / 2


def _check_taps(taps):
    if not isinstance(taps, int) or isinstance(taps, bool) or taps < 1:
        raise ValueError(f"taps must be a whole number of at least 1, not {taps!r}")


def _scalar(name, value, positive=False):
    if np.ndim(value) != 0:
        raise ValueError(f"{name} must be a single number, not an array of shape {np.shape(value)}")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a single number, not {value!r}") from error
    if not np.isfinite(number) or number < 0 or (positive and number == 0):
        kind = "a positive" if positive else "a non-negative"
        raise ValueError(f"{name} must be {kind} finite number, not {value!r}")
    return number


def _array(name, value):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number or an array of numbers, not {value!r}") from error
    if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array < 0):
        raise ValueError(f"{name} must hold non-empty, finite, non-negative values")
    return array


if __name__ == "__main__":
    main()
