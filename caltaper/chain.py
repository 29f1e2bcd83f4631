"""Inverter chain figures of merit, edge model and taper search."""

import math
from dataclasses import dataclass

import numba
import numpy as np

# kit width draw per instance, not scaled by area
WIDTH_SIGMA_NM = 4.0


# input checks

def check_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def check_lambda(value, allow_zero=False):
    lam = check_number(value, "lambda")
    if lam < 0 or (lam == 0 and not allow_zero):
        bound = "at least 0" if allow_zero else "above 0"
        raise ValueError(f"lambda (C_out/C_in) must be {bound}, got {lam:g}")
    return lam


def check_gamma(value):
    gamma = check_number(value, "Gamma_N")
    if gamma < 1:
        raise ValueError(f"Gamma_N (C_L/C_in,1) must be at least 1, got {gamma:g}")
    return gamma


def check_stages(value, even=False):
    if isinstance(value, bool):
        raise ValueError(f"N must be a whole number, got {value!r}")
    try:
        stages = int(value)
    except (TypeError, ValueError):
        raise ValueError(f"N must be a whole number, got {value!r}") from None
    if isinstance(value, float) and value != stages:
        raise ValueError(f"N must be a whole number, got {value!r}")
    if stages < 1:
        raise ValueError(f"N must be at least 1, got {stages}")
    if even and stages % 2:
        raise ValueError(f"N must be even to keep the pulse polarity, got {stages}")
    return stages


def check_tapers(tapers):
    array = np.asarray(tapers, dtype=float)
    if array.ndim != 1 or array.size < 1:
        raise ValueError("tapers must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError(f"every taper must be a finite number above 0, got {array.tolist()}")
    return array


# constant-taper optima

def delay_optimal_taper(lam):
    """Constant taper of least delay, the root of rho (ln rho - 1) = lambda."""
    lam = check_lambda(lam, allow_zero=True)
    rho = math.e + lam
    for _ in range(60):
        step = (rho * (math.log(rho) - 1) - lam) / math.log(rho)
        rho -= step
        if abs(step) < 1e-12 * rho:
            return rho
    raise ArithmeticError(f"no delay-optimal taper found for lambda {lam:g}")


def stochastic_optimal_taper(lam):
    lam = check_lambda(lam)
    return 1.5 + 0.5 * lam + math.sqrt(0.25 * (lam + 5) ** 2 - 4)


def deterministic_optimal_taper(lam):
    lam = check_lambda(lam)
    return 1 + 0.25 * lam + math.sqrt((0.25 * lam + 2) ** 2 - 3)


def rounded_stage_count(gamma, rho):
    gamma = check_gamma(gamma)
    if gamma == 1:
        return 1
    return max(1, round(math.log(gamma) / math.log(rho)))


# tapers

def constant_taper(gamma, stages):
    gamma = check_gamma(gamma)
    stages = check_stages(stages)
    return np.full(stages, gamma ** (1.0 / stages))


def exponential_taper(gamma, stages):
    gamma = check_gamma(gamma)
    stages = check_stages(stages)
    index = np.arange(1, stages + 1)
    return gamma ** (2.0 * index / (stages * (stages + 1)))


# figures of merit

def figures_of_merit(tapers, lam):
    """Power, jitter and FOM sums of the chain paper, equations 6 and 8 to 11.

    Each figure is relative: power in units of f_c VDD^2 C_in,1, stochastic
    jitter in units of the first stage's noise term, deterministic jitter in
    units of the unloaded first inverter's variance."""
    tapers = check_tapers(tapers)
    lam = check_lambda(lam)
    before = np.concatenate(([1.0], np.cumprod(tapers)[:-1]))
    power = float(np.sum(before * (tapers + lam)))
    stochastic = float(np.sum((tapers + lam) / before))
    deterministic = float(np.sum((1 + tapers / lam) ** 2 / before))
    return {
        "power": power,
        "stochastic": stochastic,
        "deterministic": deterministic,
        "fom_stochastic": power * stochastic,
        "fom_deterministic": power * deterministic,
    }


def best_stage_count(gamma, lam, kind="exponential", fom="fom_stochastic", most=20):
    taper = {"exponential": exponential_taper, "constant": constant_taper}[kind]
    values = [figures_of_merit(taper(gamma, n), lam)[fom] for n in range(1, most + 1)]
    return int(np.argmin(values)) + 1


# rise-time iteration

@dataclass
class EdgeModel:
    rise_int_ps: float
    threshold_v: float
    vdd_v: float
    input_rise_ps: float

    def __post_init__(self):
        self.rise_int_ps = check_number(self.rise_int_ps, "intrinsic rise time")
        self.threshold_v = check_number(self.threshold_v, "threshold")
        self.vdd_v = check_number(self.vdd_v, "VDD")
        self.input_rise_ps = check_number(self.input_rise_ps, "input rise time")
        if self.rise_int_ps <= 0:
            raise ValueError(f"intrinsic rise time must be above 0 ps, got {self.rise_int_ps:g}")
        if self.input_rise_ps <= 0:
            raise ValueError(f"input rise time must be above 0 ps, got {self.input_rise_ps:g}")
        if self.vdd_v <= 0:
            raise ValueError(f"VDD must be above 0 V, got {self.vdd_v:g}")
        if not 0 <= self.threshold_v < self.vdd_v:
            raise ValueError(
                f"threshold must lie from 0 V to below VDD, got {self.threshold_v:g} V at {self.vdd_v:g} V")


def crossing(time, wave, level):
    above = np.nonzero(wave >= level)[0]
    if above.size == 0:
        return math.nan
    k = above[0]
    if k == 0:
        return float(time[0])
    return float(np.interp(level, wave[k - 1:k + 1], time[k - 1:k + 1]))


def stage_waves(tapers, lam, model, step_ps=0.05):
    """Output of every stage by equation 12, each edge taken as rising."""
    tapers = check_tapers(tapers)
    lam = check_lambda(lam)
    vdd, vt = model.vdd_v, model.threshold_v
    ramp = model.input_rise_ps / 0.6
    span = ramp + sum(4 * model.rise_int_ps * (rho + lam) / lam * vdd / (vdd - vt) for rho in tapers)
    time = np.arange(0.0, span + step_ps, step_ps)
    wave = np.minimum(vdd, 0.6 * vdd / model.input_rise_ps * time)
    waves = [wave]
    for rho in tapers:
        gain = 0.8 * vdd / (model.rise_int_ps * (vdd - vt)) * lam / (rho + lam)
        drive = np.maximum(0.0, wave - vt)
        charge = np.concatenate(([0.0], np.cumsum(0.5 * (drive[1:] + drive[:-1]) * step_ps)))
        wave = np.minimum(vdd, gain * charge)
        waves.append(wave)
    return time, waves


def predict_edge(tapers, lam, model):
    """20 to 80% edge at the chain output and each stage's 50% delay, in ps."""
    time, waves = stage_waves(tapers, lam, model)
    vdd = model.vdd_v
    last = waves[-1]
    edge = crossing(time, last, 0.8 * vdd) - crossing(time, last, 0.2 * vdd)
    halves = np.array([crossing(time, wave, 0.5 * vdd) for wave in waves])
    if not math.isfinite(edge) or not np.all(np.isfinite(halves)):
        raise ArithmeticError("the edge model did not reach 80% of VDD")
    return edge, np.diff(halves)


# non-scaling mismatch

def instance_sigma(width_um, length_pct):
    """Relative delay sigma of one instance from its own length and width draws.

    length_pct is the delay change for one sigma of length, taken from the
    lambda_fit bench. The width draw moves the current by dw/W."""
    width_um = check_number(width_um, "width")
    length_pct = check_number(length_pct, "length sensitivity")
    if width_um <= 0:
        raise ValueError(f"width must be above 0 um, got {width_um:g}")
    if length_pct < 0:
        raise ValueError(f"length sensitivity must not be negative, got {length_pct:g}")
    return math.hypot(length_pct / 100, WIDTH_SIGMA_NM / (1000 * width_um))


def nonscaling_sigma(stage_delays_ps, instances, stage_sigma):
    """Chain delay sigma in ps from per-instance draws that do not shrink with area.

    A stage of n separate instances averages n draws, so its share falls as
    1/sqrt(n). Copies made with m share one draw and count as one."""
    delays = np.asarray(stage_delays_ps, dtype=float)
    counts = np.asarray(instances, dtype=float)
    sigmas = np.broadcast_to(np.asarray(stage_sigma, dtype=float), delays.shape)
    if counts.shape != delays.shape:
        raise ValueError("need one instance count for every stage")
    if np.any(counts < 1) or np.any(counts != np.round(counts)):
        raise ValueError(f"instance counts must be whole numbers of at least 1, got {counts.tolist()}")
    if not np.all(np.isfinite(delays)) or not np.all(np.isfinite(sigmas)):
        raise ValueError("stage delays and sigmas must be finite")
    return float(np.sqrt(np.sum((delays * sigmas) ** 2 / counts)))


# random taper search

@numba.njit
def _draw_set(tapers, log_gamma):
    """Fill tapers with factors drawn uniform in (0, 1], scaled so that their
    product is Gamma_N. The log sum keeps the scale finite for long chains."""
    stages = tapers.size
    log_sum = 0.0
    for i in range(stages):
        draw = 1.0 - np.random.random()
        tapers[i] = draw
        log_sum += np.log(draw)
    scale = np.exp((log_gamma - log_sum) / stages)
    for i in range(stages):
        tapers[i] *= scale


@numba.njit
def _sets_numba(gamma, stages, count, seed):
    np.random.seed(seed)
    sets = np.empty((count, stages))
    for k in range(count):
        _draw_set(sets[k], np.log(gamma))
    return sets


@numba.njit
def _search_numba(gamma, lam, stages, count, seed):
    np.random.seed(seed)
    log_gamma = np.log(gamma)
    tapers = np.empty(stages)
    best_tapers_s = np.empty(stages)
    best_tapers_d = np.empty(stages)
    best_s = np.inf
    best_d = np.inf
    for _ in range(count):
        _draw_set(tapers, log_gamma)
        before = 1.0
        power = 0.0
        stochastic = 0.0
        deterministic = 0.0
        for i in range(stages):
            rho = tapers[i]
            power += before * (rho + lam)
            stochastic += (rho + lam) / before
            deterministic += (1.0 + rho / lam) ** 2 / before
            before *= rho
        if power * stochastic < best_s:
            best_s = power * stochastic
            best_tapers_s[:] = tapers
        if power * deterministic < best_d:
            best_d = power * deterministic
            best_tapers_d[:] = tapers
    return best_s, best_tapers_s, best_d, best_tapers_d


def _draw_sets_numpy(gamma, stages, count):
    """The numpy search's next count sets, from numpy's global generator."""
    draws = 1.0 - np.random.random_sample((count, stages))
    scale = np.exp((math.log(gamma) - np.sum(np.log(draws), axis=1)) / stages)
    return draws * scale[:, None]


def _search_numpy(gamma, lam, stages, count, seed, chunk=200_000):
    np.random.seed(seed)
    best_s = best_d = math.inf
    best_tapers_s = best_tapers_d = None
    done = 0
    while done < count:
        size = min(chunk, count - done)
        tapers = _draw_sets_numpy(gamma, stages, size)
        before = np.concatenate((np.ones((size, 1)), np.cumprod(tapers, axis=1)[:, :-1]), axis=1)
        power = np.sum(before * (tapers + lam), axis=1)
        fom_s = power * np.sum((tapers + lam) / before, axis=1)
        fom_d = power * np.sum((1 + tapers / lam) ** 2 / before, axis=1)
        k = int(np.argmin(fom_s))
        if fom_s[k] < best_s:
            best_s, best_tapers_s = float(fom_s[k]), tapers[k].copy()
        k = int(np.argmin(fom_d))
        if fom_d[k] < best_d:
            best_d, best_tapers_d = float(fom_d[k]), tapers[k].copy()
        done += size
    return best_s, best_tapers_s, best_d, best_tapers_d


def check_count(count):
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"the search count must be a whole number of at least 1, got {count!r}")
    return int(count)


def check_seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 <= seed < 2 ** 32:
        raise ValueError(f"the seed must be a whole number from 0 to 2**32 - 1, got {seed!r}")
    return int(seed)


def random_tapers(gamma, stages, count, seed, engine="numba"):
    """Every taper set that random_search draws for these arguments, in order,
    from the same code as the search itself."""
    gamma = check_gamma(gamma)
    stages = check_stages(stages)
    count = check_count(count)
    seed = check_seed(seed)
    if engine == "numba":
        return _sets_numba(gamma, stages, count, seed)
    if engine == "numpy":
        np.random.seed(seed)
        return _draw_sets_numpy(gamma, stages, count)
    raise ValueError(f"unknown search engine {engine!r}")


def random_search(gamma, lam, stages, count=1_000_000, seed=1, engine="numba"):
    """Best random taper set for each FOM, with factors drawn uniform in (0, 1]
    and each set scaled so that its product is Gamma_N."""
    gamma = check_gamma(gamma)
    lam = check_lambda(lam)
    stages = check_stages(stages)
    count = check_count(count)
    seed = check_seed(seed)
    if engine == "numba":
        best_s, tapers_s, best_d, tapers_d = _search_numba(gamma, lam, stages, count, seed)
    elif engine == "numpy":
        best_s, tapers_s, best_d, tapers_d = _search_numpy(gamma, lam, stages, count, seed)
    else:
        raise ValueError(f"unknown search engine {engine!r}")
    return {
        "fom_stochastic": float(best_s),
        "tapers_stochastic": np.array(tapers_s),
        "fom_deterministic": float(best_d),
        "tapers_deterministic": np.array(tapers_d),
    }


# choice of N

def choose_by_edge(gamma, lam, model, last_taper_max=2.8, edge_max_ps=55.0, most=24):
    """Smallest even N whose exponential taper meets the last-taper and edge bounds."""
    gamma = check_gamma(gamma)
    lam = check_lambda(lam)
    for stages in range(2, most + 1, 2):
        tapers = exponential_taper(gamma, stages)
        if tapers[-1] > last_taper_max:
            continue
        edge, _ = predict_edge(tapers, lam, model)
        if edge <= edge_max_ps:
            return stages
    raise ValueError(
        f"no even N up to {most} gives a last taper of at most {last_taper_max:g} "
        f"and an edge of at most {edge_max_ps:g} ps")


# power and mismatch of one path

def path_charge_ff(tapers, lam, cin1_ff, charge_ratio):
    """Charge switched per edge over VDD (fF): every stage input as charge, every
    stage output's own lambda C_in, and C_L = Gamma_N C_in,1 at the end."""
    tapers = check_tapers(tapers)
    lam = check_lambda(lam)
    cin1_ff = check_number(cin1_ff, "C_in,1")
    charge_ratio = check_number(charge_ratio, "charge ratio")
    if cin1_ff <= 0 or charge_ratio <= 0:
        raise ValueError("C_in,1 and the charge ratio must be above 0")
    inputs = cin1_ff * np.concatenate(([1.0], np.cumprod(tapers)[:-1]))
    return float((charge_ratio + lam) * inputs.sum() + cin1_ff * np.prod(tapers))


def threshold_coefficient(chain_sigma_ps, deterministic, cin1_ff, nonscaling_ps):
    """Coefficient k of the area-scaled term k J_d / C_in,1 (ps^2 fF), from a
    measured chain delay sigma and the per-instance term of the same chain."""
    chain_sigma_ps = check_number(chain_sigma_ps, "chain sigma")
    deterministic = check_number(deterministic, "J_d")
    cin1_ff = check_number(cin1_ff, "C_in,1")
    nonscaling_ps = check_number(nonscaling_ps, "per-instance sigma")
    if deterministic <= 0 or cin1_ff <= 0:
        raise ValueError("J_d and C_in,1 must be above 0")
    residual = chain_sigma_ps ** 2 - nonscaling_ps ** 2
    if residual <= 0:
        raise ValueError(f"a chain sigma of {chain_sigma_ps:g} ps leaves nothing above the "
                         f"per-instance term of {nonscaling_ps:g} ps")
    return residual * cin1_ff / deterministic


def chain_sigma(deterministic, cin1_ff, coefficient, nonscaling_ps):
    """Chain delay sigma (ps): the area-scaled threshold term and the
    per-instance term in quadrature."""
    deterministic = check_number(deterministic, "J_d")
    cin1_ff = check_number(cin1_ff, "C_in,1")
    coefficient = check_number(coefficient, "threshold coefficient")
    nonscaling_ps = check_number(nonscaling_ps, "per-instance sigma")
    if deterministic <= 0 or cin1_ff <= 0 or coefficient < 0:
        raise ValueError("J_d and C_in,1 must be above 0 and the coefficient not negative")
    return math.sqrt(coefficient * deterministic / cin1_ff + nonscaling_ps ** 2)


def pick_design(candidates, edge_max_ps, last_taper_max, power_max_mw):
    """Candidate of least power times chain variance (the deterministic-jitter
    FOM with the per-instance term) that meets the edge, taper and power bounds.

    Each candidate is a dict with edge_ps, last_taper, power_mw and sigma_ps."""
    best = None
    for candidate in candidates:
        values = [candidate[key] for key in ("edge_ps", "last_taper", "power_mw", "sigma_ps")]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"candidate with a value that is not finite: {candidate}")
        if (candidate["edge_ps"] > edge_max_ps or candidate["last_taper"] > last_taper_max
                or candidate["power_mw"] > power_max_mw):
            continue
        fom = candidate["power_mw"] * candidate["sigma_ps"] ** 2
        if best is None or fom < best[0]:
            best = (fom, candidate)
    if best is None:
        raise ValueError(f"no candidate meets an edge of {edge_max_ps:g} ps, a last taper of "
                         f"{last_taper_max:g} and {power_max_mw:g} mW")
    return best[1]


# widths

def instance_count(width_um, most_um):
    """Separate instances for a device, always an even number so that each of
    the two layout halves of a path holds the same devices."""
    count = max(2, math.ceil(width_um / most_um - 1e-9))
    return count + count % 2


def stage_widths(tapers, cin1_ff, unit_nmos_um, unit_pmos_um, unit_cin_ff, most_um=8.0):
    tapers = check_tapers(tapers)
    rows = []
    before = 1.0
    for index, rho in enumerate(tapers, start=1):
        cin = cin1_ff * before
        scale = cin / unit_cin_ff
        nmos, pmos = unit_nmos_um * scale, unit_pmos_um * scale
        rows.append({
            "stage": index,
            "taper": float(rho),
            "cin_ff": cin,
            "nmos_um": nmos,
            "pmos_um": pmos,
            "nmos_instances": instance_count(nmos, most_um),
            "pmos_instances": instance_count(pmos, most_um),
        })
        before *= rho
    return rows
