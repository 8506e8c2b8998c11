"""Error and noise equations of the Vernier channel, in ps, with stages numbered from 1."""

import math

PERIOD_PS = 1000.0
LSB_PS = 25.0
CODES_PER_PERIOD = 40
PRECISION_CODES = 44


class ModelError(ValueError):
    pass


def checked(values, count, name):
    """A list of exactly count finite numbers, or ModelError."""
    if values is None:
        raise ModelError(f"{name} is missing")
    values = list(values)
    if len(values) != count:
        raise ModelError(f"{name} holds {len(values)} values, expected {count}")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} holds {value!r}")
    return [float(value) for value in values]


def finite(value, name):
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is {value!r}")
    return float(value)


# scale

def scaled(delays, phase_error, chain_delay):
    """Stage delays scaled by (one period + the dll's chain error) over the replica chain in the same run."""
    phase_error = finite(phase_error, "phase error")
    chain_delay = finite(chain_delay, "replica chain delay")
    if chain_delay <= 0:
        raise ModelError(f"replica chain delay of {chain_delay} ps")
    factor = (PERIOD_PS + phase_error) / chain_delay
    return [delay * factor for delay in delays]


def lsb_error(slow_error, fast_error, slow_cells=8, fast_cells=10):
    return finite(slow_error, "slow phase error") / slow_cells - finite(fast_error, "fast phase error") / fast_cells


# dll settling

def settle_index(errors, window, band):
    """Index of the first error after which every error stays within band of the last window's mean.

    The band is taken about the loop's own settled error rather than about zero, so that a sample whose
    static phase error lies outside the lock tolerance still gives its figure. Fewer than window
    settled errors at the end of the run is a ModelError.
    """
    if errors is None or len(errors) < window:
        raise ModelError(f"{0 if errors is None else len(errors)} phase errors for a settled window of {window}")
    errors = checked(errors, len(errors), "phase errors")
    final = sum(errors[-window:]) / window
    outside = [k for k, error in enumerate(errors) if abs(error - final) > band]
    first = outside[-1] + 1 if outside else 0
    if len(errors) - first < window:
        raise ModelError(f"the phase error has not stayed within {band} ps of {final:.2f} ps for the last "
                         f"{window} of {len(errors)} cycles")
    return first


# transfer

def offsets(offset, stages):
    """The arbiter offset of every stage from a constant or from (a0, a1) giving a0 + a1 k."""
    if isinstance(offset, (tuple, list)):
        base, slope = offset
        return [finite(base, "offset") + finite(slope, "offset slope") * k for k in range(1, stages + 1)]
    return [finite(offset, "offset")] * stages


def transitions(slow, fast, offset):
    """T_k = a_k + sum of (d_s,j - d_f,j) for j up to k."""
    stages = len(slow)
    slow = checked(slow, stages, "slow stage delays")
    fast = checked(fast, stages, "fast stage delays")
    points, total = [], 0.0
    for (s, f), a in zip(zip(slow, fast), offsets(offset, stages)):
        total += s - f
        points.append(a + total)
    return points


def ordered(points):
    """The code's own transition points: the logic counts the ones, so the code steps at the T_k in rising
    order whatever their stage order, and a stage whose T_k falls below its neighbour's leaves a bubble."""
    return sorted(points)


def disorders(points):
    """Stages whose transition point lies below the one before it."""
    return sum(1 for earlier, later in zip(points, points[1:]) if later < earlier)


def code(interval, points):
    """Arbiter k reads START first when the interval exceeds T_k; the code counts the ones."""
    interval = finite(interval, "interval")
    return sum(1 for point in points if interval > point)


def bins(points):
    return [later - earlier for earlier, later in zip(points, points[1:])]


def position(interval, points, first_lsb):
    """Continuous code x(D): k at T_k and linear between them. Below T_1 the first stage's own LSB L_1 sets
    the slope, past T_48 the last bin's width does."""
    interval = finite(interval, "interval")
    first_lsb = finite(first_lsb, "first LSB")
    widths = bins(points)
    if first_lsb <= 0 or any(width <= 0 for width in widths):
        raise ModelError("transition points do not rise")
    if interval < points[0]:
        return 1 + (interval - points[0]) / first_lsb
    for k, width in enumerate(widths):
        if interval < points[k + 1]:
            return k + 1 + (interval - points[k]) / width
    return len(points) + (interval - points[-1]) / widths[-1]


def inl(points):
    """INL of every code in LSB against the line through the first and last transition points."""
    count = len(points)
    if count < 3:
        raise ModelError("INL needs three transition points")
    lsb = (points[-1] - points[0]) / (count - 1)
    if lsb <= 0:
        raise ModelError("the endpoint fit has no positive LSB")
    return [(point - (points[0] + lsb * k)) / lsb for k, point in enumerate(points)]


def fitted_lsb(points):
    return (points[-1] - points[0]) / (len(points) - 1)


# precision

def cell_jitter(noise_density, delay, current):
    """sigma_t of one cell from the starving device's noise current density S_i (A^2/Hz), its delay and current."""
    noise_density = finite(noise_density, "noise density")
    delay = finite(delay, "cell delay")
    current = finite(current, "starving current")
    if noise_density < 0 or delay <= 0 or current <= 0:
        raise ModelError("cell jitter needs a positive delay, current and noise density")
    return math.sqrt(noise_density * delay / (2 * current ** 2))


def jitter(k, slow_cell, fast_cell, path, arbiter, wander_per_stage, ripple=0.0):
    """sigma_j at code k.

    Independent cell jitter adds over k stages. The control's wander within a conversion reaches all
    k cells at once, so it grows with k. Ripple at the reference frequency is seen by successive cells
    at successive phases and stays bounded, so it enters once.
    """
    return math.sqrt(k * (slow_cell ** 2 + fast_cell ** 2) + path ** 2 + arbiter ** 2
                     + (k * wander_per_stage) ** 2 + ripple ** 2)


def periodic_ripple(slope, ripple_rms, cells_per_period):
    """Largest delay that a sinusoidal control ripple adds up over any run of cells, as an rms in ps.

    Successive cells sample the ripple 2 pi / N apart, so the sum stays within 1 / (2 sin(pi / N))
    of one cell's share.
    """
    return abs(slope) * ripple_rms / (2 * math.sin(math.pi / cells_per_period))


def quantisation(widths):
    """sigma_q over a uniform spread of intervals: sqrt(sum w^3 / (12 sum w))."""
    total = sum(widths)
    if total <= 0:
        raise ModelError("bins of no width")
    return math.sqrt(sum(width ** 3 for width in widths) / (12 * total))


def precision(widths, sigma_j, codes=PRECISION_CODES):
    """Worst over codes 1..codes of sqrt(w_k^2/12 + sigma_j(k)^2); sigma_j is a function of k."""
    if len(widths) < codes:
        raise ModelError(f"{len(widths)} bins for {codes} codes")
    worst = None
    for k in range(1, codes + 1):
        value = math.sqrt(widths[k - 1] ** 2 / 12 + sigma_j(k) ** 2)
        if worst is None or value > worst[0]:
            worst = (value, k)
    return worst


# period boundary

def boundary_step(points, first_lsb, boundary_interval):
    """Timestamp step when a hit at the decision boundary is counted against the next edge, in ps."""
    span = (position(boundary_interval + PERIOD_PS, points, first_lsb)
            - position(boundary_interval, points, first_lsb))
    return (CODES_PER_PERIOD - span) * LSB_PS


# agreement

def agreement(model_codes, transistor_codes):
    if not transistor_codes or len(model_codes) != len(transistor_codes):
        raise ModelError(f"{len(model_codes)} model codes against {len(transistor_codes)} transistor codes")
    return max(abs(mine - theirs) for mine, theirs in zip(model_codes, transistor_codes))


# arbiter offset from decisions

def offset_fit(conversions, slopes=None):
    """Arbiter offset a0 + a1 k (ps) that best separates the decisions of several conversions.

    Each conversion is (lags, bits): lags[k-1] = D_k, the time by which STOP trails START at stage k,
    and bits[k-1] = 1 where that arbiter read START first, which should hold exactly where D_k > a_k.
    For each slope the base that violates the fewest decisions and lies in the middle of the widest
    such gap is taken. The smallest slope with the fewest violations wins, so the offset depends on the
    stage only where the decisions need it. Returns (a0, a1, gap, violations); a gap of inf means that
    the decisions bound the offset on one side only.
    """
    if not conversions:
        raise ModelError("no conversion to take the arbiter offset from")
    if slopes is None:
        slopes = [step * 0.25 for step in range(-80, 81)]
    samples = []
    for lags, bits in conversions:
        stages = len(lags)
        lags = checked(lags, stages, "stage lags")
        if len(bits) != stages or any(bit not in (0, 1) for bit in bits):
            raise ModelError("decisions must be one bit a stage")
        samples += [(k + 1, lag, bit) for k, (lag, bit) in enumerate(zip(lags, bits))]
    fits = []
    for slope in slopes:
        values = sorted((lag - slope * k, bit) for k, lag, bit in samples)
        # a base between values[i - 1] and values[i] leaves the ones below it and the zeros above it wrong
        ones_below, zeros_above = 0, sum(1 for _, bit in values if bit == 0)
        best = None
        for i in range(len(values) + 1):
            low = values[i - 1][0] if i > 0 else -math.inf
            high = values[i][0] if i < len(values) else math.inf
            key = (ones_below + zeros_above, -(high - low))
            if best is None or key < best[0]:
                best = (key, low, high)
            if i < len(values):
                if values[i][1] == 1:
                    ones_below += 1
                else:
                    zeros_above -= 1
        (violations, _), low, high = best
        if math.isinf(low) and math.isinf(high):
            raise ModelError("the decisions bound the offset on neither side")
        if math.isinf(low):
            base = high - 2 * LSB_PS
        elif math.isinf(high):
            base = low + 2 * LSB_PS
        else:
            base = (low + high) / 2
        fits.append((violations, slope, base, high - low))
    fewest = min(fit[0] for fit in fits)
    violations, slope, base, gap = min((fit for fit in fits if fit[0] == fewest), key=lambda fit: (abs(fit[1]), fit[1]))
    return base, slope, gap, violations
