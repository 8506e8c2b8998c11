"""The model's figures from the measured block results of one corner or sample."""

import math
import statistics

import equations as eq

# the plan's budgets for what the decks do not simulate for noise
STATIC_PATH_PS = 1.8
ARBITER_NOISE_PS = 1.0

# cells in the paths, besides the lines: five fast-biased START cells and five gate clock cells in the
# synchroniser, and the head tile's two shaping cells
PATH_FAST_CELLS = 11
PATH_SLOW_CELLS = 1


def stage_delays(array, dll_slow, dll_fast):
    slow = eq.scaled(array["slow"], dll_slow["phase_error_ps"], array["chain_slow"])
    fast = eq.scaled(array["fast"], dll_fast["phase_error_ps"], array["chain_fast"])
    return slow, fast


def arbiter_offset(array):
    # one conversion brackets the offset at one stage only, so it cannot give a slope
    pairs = [(record["lags"], record["bits"]) for record in array["conversions"]]
    return eq.offset_fit(pairs, slopes=[0.0] if len(pairs) < 2 else None)


def linearity(slow, fast, offset):
    stage_points = eq.transitions(slow, fast, offset)
    points = eq.ordered(stage_points)
    lsb = [s - f for s, f in zip(slow, fast)]
    return points, {
        "transitions_out_of_order": eq.disorders(stage_points),
        "inl_lsb": max(abs(value) for value in eq.inl(points)),
        "mean_lsb_ps": statistics.mean(lsb),
        "lsb_error_fit_ps": eq.fitted_lsb(points) - eq.LSB_PS,
        "range_end_ps": points[-1],
    }


def cell_sigma(noise, line, delay_ps):
    """sigma of one cell of a line: the front alternates between the nmos and pmos starvers."""
    suffix = line[0]
    variances = []
    for kind in "np":
        current, density = noise[f"{kind}_{suffix}"]
        variances.append(eq.cell_jitter(density, delay_ps * 1e-12, current) ** 2)
    return math.sqrt(statistics.mean(variances)) * 1e12


def cell_slope(noise, line, delay_ps):
    """Cell delay against its control in ps/mV, from the starving currents' slope: t_d moves as 1/I."""
    suffix = line[0]
    relative = statistics.mean(noise[f"slope_{kind}_{suffix}"] / noise[f"{kind}_{suffix}"][0] for kind in "np")
    return delay_ps * relative * 1e-3


def noise_terms(noise, slow, fast, dll_slow, dll_fast):
    delay_s, delay_f = statistics.mean(slow), statistics.mean(fast)
    cell_s, cell_f = cell_sigma(noise, "slow", delay_s), cell_sigma(noise, "fast", delay_f)
    path = math.sqrt(PATH_FAST_CELLS * cell_f ** 2 + PATH_SLOW_CELLS * cell_s ** 2 + STATIC_PATH_PS ** 2)
    slope_s, slope_f = cell_slope(noise, "slow", delay_s), cell_slope(noise, "fast", delay_f)
    # the two loops' wander is independent, their ripple comes on the same reference edges
    wander = math.hypot(slope_s * dll_slow["wander_mv"], slope_f * dll_fast["wander_mv"])
    ripple = eq.periodic_ripple(slope_s, dll_slow["ripple_mv"], 8) + eq.periodic_ripple(slope_f, dll_fast["ripple_mv"], 10)
    return {"sigma_cell_slow_ps": cell_s, "sigma_cell_fast_ps": cell_f, "sigma_path_ps": path,
            "sigma_arbiter_ps": ARBITER_NOISE_PS, "sigma_wander_stage_ps": wander, "sigma_ripple_ps": ripple,
            "cell_slope_slow_ps_per_mv": slope_s, "cell_slope_fast_ps_per_mv": slope_f}


def precision(points, terms):
    widths = eq.bins(points)

    def sigma_j(k):
        return eq.jitter(k, terms["sigma_cell_slow_ps"], terms["sigma_cell_fast_ps"], terms["sigma_path_ps"],
                         terms["sigma_arbiter_ps"], terms["sigma_wander_stage_ps"], terms["sigma_ripple_ps"])

    worst, code = eq.precision(widths, sigma_j)
    return {"precision_ps": worst, "precision_code": code, "sigma_q_ps": eq.quantisation(widths),
            "sigma_j_ps": sigma_j(eq.PRECISION_CODES)}


def common(array, dll_slow, dll_fast, boundary_interval):
    """Figures shared by the corner model and the mismatch model."""
    slow, fast = stage_delays(array, dll_slow, dll_fast)
    base, slope, gap, violations = arbiter_offset(array)
    points, result = linearity(slow, fast, (base, slope))
    result |= {
        "lsb_error_ps": eq.lsb_error(dll_slow["phase_error_ps"], dll_fast["phase_error_ps"]),
        "boundary_step_ps": eq.boundary_step(points, slow[0] - fast[0], boundary_interval),
        "boundary_interval_ps": boundary_interval,
        "offset_ps": base,
        "offset_slope_ps": slope,
        "offset_gap_ps": gap,
        "offset_violations": violations,
        "settle_slow_cycles": dll_slow["settle_cycles"],
        "settle_fast_cycles": dll_fast["settle_cycles"],
        "phase_error_slow_ps": dll_slow["phase_error_ps"],
        "phase_error_fast_ps": dll_fast["phase_error_ps"],
        "vctrl_slow_v": dll_slow["vctrl"],
        "vctrl_fast_v": dll_fast["vctrl"],
        "chain_slow_ps": array["chain_slow"],
        "chain_fast_ps": array["chain_fast"],
        "stage_slow_ps": statistics.mean(slow),
        "stage_fast_ps": statistics.mean(fast),
    }
    return points, slow, fast, result


def report(result):
    """Print every figure as name = number; a figure that is not a finite number fails the bench."""
    for name, value in result.items():
        if value is None or isinstance(value, bool) or not math.isfinite(float(value)):
            raise eq.ModelError(f"{name} is {value!r}")
    for name, value in result.items():
        print(f"{name} = {float(value):.6g}")
