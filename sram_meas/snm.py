import argparse
import bisect
import math
import sys

# numpy is left out on purpose: this runs once for each of 1,000 hold samples in CI, where
# importing numpy cost more CPU than the measurement itself.

MIN_POINTS = 20


def read_vtc(path):
    """Return the two transfer curves of a wrdata file as ((q, qb), (q, qb)).

    The file holds a header line and then rows of sweep, q and qb with Q
    forced, q and qb with QB forced.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < MIN_POINTS + 1:
        raise ValueError(f"{path}: too few lines for two transfer curves")

    header, rows = lines[0], lines[1:]
    if len(header) != 5 or any(_is_number(field) for field in header):
        raise ValueError(f"{path}: first line is not a header of 5 vector names")
    try:
        data = [[float(field) for field in row] for row in rows]
    except ValueError as error:
        raise ValueError(f"{path}: a data row is not numeric ({error})") from None
    if any(len(row) != 5 for row in data):
        raise ValueError(f"{path}: every data row must have 5 columns")
    if not all(math.isfinite(value) for row in data for value in row):
        raise ValueError(f"{path}: data holds nan or inf")

    columns = list(zip(*data))
    return (columns[1], columns[2]), (columns[3], columns[4])


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _rotated(q, qb):
    # Along a line of slope +1 u is constant and v runs along the line.
    scale = math.sqrt(2.0)
    pairs = sorted(((float(b) - float(a)) / scale, (float(b) + float(a)) / scale) for a, b in zip(q, qb))
    u = [pair[0] for pair in pairs]
    v = [pair[1] for pair in pairs]
    if any(later <= earlier for earlier, later in zip(u, u[1:])):
        raise ValueError("transfer curve is not monotonic")
    return u, v


def _interp(x, xs, ys):
    """Linear interpolation in ascending xs, held at the end values outside them."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    index = bisect.bisect_right(xs, x)
    x0, x1 = xs[index - 1], xs[index]
    y0, y1 = ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def _running_max(values):
    result = []
    best = -math.inf
    for value in values:
        best = max(best, value)
        result.append(best)
    return result


def lobes(qb_of_q, q_of_qb, points=4001):
    """Side of the largest square in each lobe of the butterfly, in volts.

    Both curves are (q, qb) arrays, the first taken with Q forced and the
    second with QB forced. A square between the curves has its diagonal on
    a line of slope +1, so its side is the gap between the curves along
    that line over sqrt(2). Returns the lobe of the stored 0 (Q low) and
    the lobe of the stored 1. A lobe that does not exist comes out zero or
    negative.
    """
    u_a, v_a = _rotated(*qb_of_q)
    u_b, v_b = _rotated(*q_of_qb)
    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if high <= low:
        raise ValueError("transfer curves do not overlap")

    step = (high - low) / (points - 1)
    grid = [low + step * index for index in range(points)]
    scale = math.sqrt(2.0)
    gap = [(_interp(u, u_a, v_a) - _interp(u, u_b, v_b)) / scale for u in grid]

    # The stored-1 lobe lies below the metastable point in u and the stored-0 lobe above it,
    # each with its own sign of the gap. The split is searched rather than taken at the
    # middle crossing, so that crossings in the tails near the stable points and a latch
    # with a single crossing are handled alike.
    one = _running_max([-value for value in gap])
    zero = _running_max(gap[::-1])[::-1]
    smaller = [min(a, b) for a, b in zip(zero, one)]
    largest = max(smaller)
    splits = [index for index, value in enumerate(smaller) if value == largest]
    split = max(splits, key=lambda index: (zero[index] + one[index], -index))
    return zero[split], one[split]


def hold_snm(qb_of_q, q_of_qb):
    """Static noise margin in volts, the smaller of the two lobes."""
    return min(lobes(qb_of_q, q_of_qb))


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold static noise margin from two transfer curves")
    parser.add_argument("--vtc", required=True, help="wrdata file of the hold bench")
    args = parser.parse_args(argv)

    try:
        snm = hold_snm(*read_vtc(args.vtc))
    except (OSError, ValueError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    print(f"snm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
