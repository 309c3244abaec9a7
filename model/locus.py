"""Root locus of the modulator's linearised loop against the quantizer gain kq.

The denominator D(z) shared by the STF and NTF (paper Eq. 1 and 2) is built with sympy and multiplied out to a
polynomial in z. Its roots are then found numerically on grids of a2 and kq, which gives the kq intervals where the
loop is stable, the kq at which it becomes unstable, and a picture of the stability region (paper Fig. 2).
"""

import argparse
import functools
import io

import numpy as np
import sympy
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from model.loop import FIR_TAPS

PAPER_A1 = 0.1253
PAPER_C1 = 0.4938
PAPER_A2 = 0.3368
PAPER_KQ = 3.47

GRID_STEPS = 20000
TOLERANCE = 1e-6

KQ_RANGE = (0.0, 10.0)
A2_RANGE = (0.0, 1.0)

# Picture size in inches at DPI, and the cells of the stability grid along kq and a2
SIZE = (6.0, 4.5)
DPI = 100
CELLS = (500, 250)
SOFTWARE = "python -m model.figures"

SHADE = "#b8cee8"
OUTLINE = "#28508c"
MARK_COLORS = ("tab:red", "tab:green", "tab:purple", "tab:orange")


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
    kq_low, kq_high = KQ_RANGE
    a2_low, a2_high = A2_RANGE

    marks = [(_scalar("marked kq", kq), _scalar("marked a2", a2)) for kq, a2 in marks]
    for kq, a2 in marks:
        if not (kq_low <= kq <= kq_high and a2_low <= a2 <= a2_high):
            raise ValueError(f"mark at kq = {kq:g}, a2 = {a2:g} lies outside the plotted range")

    # Largest root at cell centres. At kq = 0 it is exactly 1 for every a2, so the grid keeps off that edge.
    kq_cells, a2_cells = CELLS
    kq = kq_low + (np.arange(kq_cells) + 0.5) / kq_cells * (kq_high - kq_low)
    a2 = a2_low + (np.arange(a2_cells) + 0.5) / a2_cells * (a2_high - a2_low)
    root = largest_root(a1, c1, a2[:, None], kq[None, :], taps)

    figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()

    # Region and its edge
    axes.contourf(kq, a2, root, levels=[0.0, 1.0], colors=[SHADE])
    axes.contour(kq, a2, root, levels=[1.0], colors=[OUTLINE], linewidths=1.0)

    # Marked points
    for index, (kq_mark, a2_mark) in enumerate(marks):
        axes.plot(kq_mark, a2_mark, marker="x", markersize=9, markeredgewidth=2,
                  color=MARK_COLORS[index % len(MARK_COLORS)], linestyle="none")

    # Axes
    axes.set_xlim(kq_low, kq_high)
    axes.set_ylim(a2_low, a2_high)
    axes.set_xlabel("$k_q$")
    axes.set_ylabel("$a_2$")

    # Without a Software entry matplotlib writes its own name and version into the file.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": SOFTWARE})
    content = buffer.getvalue()
    with open(path, "wb") as handle:
        handle.write(content)
    return content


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
