"""Inverter chain sizer for the switch drivers: python -m caltaper.size [--gamma 30.9]."""

import argparse
import math
import sys
import time

import numpy as np

from caltaper import chain

# Unit inverter (nmos 1 um, pmos 2.4 um) as fitted by the lambda_fit bench on
# the schematic, "signoff sim signoff/caltaper.toml lambda_fit --corner
# ss_hot", to rising and falling edges together. The unit's input draws
# 6.383 fF of charge but slows an edge like 5.176 fF of switch gate, so C_L
# and C_in,1 are counted in the latter.
SS_HOT_LAMBDA = 0.7393
SS_HOT_RISE_INT_PS = 16.57
SS_HOT_THRESHOLD_V = 0.542
SS_HOT_VDD_V = 1.08
UNIT_NMOS_UM = 1.0
UNIT_PMOS_UM = 2.4
UNIT_CIN_FF = 5.176
UNIT_CHARGE_FF = 6.383

# switch gate charge of one sixteenth of the 180 um switch, same run
SWITCH_SLICE_FF = 14.4
SWITCH_SLICES = 16

# estimated wire on each switch gate, as in the top level's wire loads
GATE_WIRE_FF = 20.0
LOAD_FF = SWITCH_SLICES * SWITCH_SLICE_FF + GATE_WIRE_FF

# Delay change of one instance for one sigma of length, same bench at ss_cold
# where the skew rows are judged. The falling edge reads -0.071%, because a
# longer nmos there is slightly faster. Only its size counts in a sigma.
LENGTH_RISE_PCT = 1.197
LENGTH_FALL_PCT = 0.071

# ct_gate's slower output edge at ss_hot, into the first stage and its wire.
# The predicted gate edge moves by under 0.1 ps between 45 and 67 ps here.
INPUT_RISE_PS = 67.0

# Chains-only mismatch split of the first cut (ct_path, N = 8, C_in,1 10 fF as
# charge, instances of at most 8 um), 20 samples of the pulses bench at
# ss_cold and 1.0 GHz: skew sigma of 3.0 to 5.1 ps per adjacent pair. A pair
# holds two independent chains, and the rms of the two ends stands for all four.
FIRST_CUT_PAIR_PS = (3.0, 5.1)
FIRST_CUT_STAGES = 8
FIRST_CUT_CIN1_FF = 10.0 * UNIT_CIN_FF / UNIT_CHARGE_FF
FIRST_CUT_INSTANCE_MAX_UM = 8.0

# Power budget of the four chains with their switch gates, at tt, 1.0 GHz and
# 1.2 V. The charges are the ss_hot fit's, so they are scaled by the switch
# slice's charge at tt over ss_hot (15.58 over 14.40 fF, same lambda_fit runs).
POWER_BUDGET_MW = 5.0
TT_CHARGE_SCALE = 15.58 / 14.40
PATHS = 4
POWER_VDD_V = 1.2
POWER_FLO_HZ = 1.0e9

# One gate finger per instance, so the schematic draws the per-instance
# errors as often as the extracted layout, which has a device per finger.
# Fingers up to 6 um keep the extracted block small enough for CI and cost
# about 0.05 ps per pair in the per-instance width and length draws.
INSTANCE_MAX_UM = 6.0
CIN1_STEP_FF = 0.5
CIN1_MOST_FF = 60.0
STAGES_MOST = 10


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None


def parse(argv):
    parser = argparse.ArgumentParser(prog="python -m caltaper.size", description=__doc__.split(":")[0])
    parser.add_argument("--lambda", dest="lam", type=number, default=SS_HOT_LAMBDA,
                        help="C_out/C_in of the unit inverter")
    parser.add_argument("--gamma", type=number, help="Gamma_N = C_L/C_in,1, instead of the sizer's choice")
    parser.add_argument("--stages", type=whole, help="force an even N instead of the sizer's choice")
    parser.add_argument("--load-ff", type=number, default=LOAD_FF, help="C_L, switch gate and wire (fF)")
    parser.add_argument("--unit-nmos-um", type=number, default=UNIT_NMOS_UM)
    parser.add_argument("--unit-pmos-um", type=number, default=UNIT_PMOS_UM)
    parser.add_argument("--unit-cin-ff", type=number, default=UNIT_CIN_FF,
                        help="unit inverter input as gate load of equal edge (fF)")
    parser.add_argument("--unit-charge-ff", type=number, default=UNIT_CHARGE_FF,
                        help="unit inverter input charge over VDD (fF)")
    parser.add_argument("--rise-int-ps", type=number, default=SS_HOT_RISE_INT_PS, help="t_r,int of equation 12")
    parser.add_argument("--threshold-v", type=number, default=SS_HOT_THRESHOLD_V, help="V_T of equation 12")
    parser.add_argument("--vdd", type=number, default=SS_HOT_VDD_V)
    parser.add_argument("--input-rise-ps", type=number, default=INPUT_RISE_PS, help="20 to 80%% edge into the chain")
    parser.add_argument("--edge-max-ps", type=number, default=55.0)
    parser.add_argument("--last-taper-max", type=number, default=2.8)
    parser.add_argument("--length-rise-pct", type=number, default=LENGTH_RISE_PCT,
                        help="delay sigma of one instance from its length draw, output rising")
    parser.add_argument("--length-fall-pct", type=number, default=LENGTH_FALL_PCT,
                        help="the same, output falling")
    parser.add_argument("--instance-max-um", type=number, default=INSTANCE_MAX_UM, help="widest single instance")
    parser.add_argument("--power-budget-mw", type=number, default=POWER_BUDGET_MW,
                        help="four chains with their switch gates at tt, 1.0 GHz")
    parser.add_argument("--count", type=whole, default=1_000_000, help="random taper sets for each N")
    parser.add_argument("--seed", type=whole, default=1)
    parser.add_argument("--benchmark", action="store_true", help="time the numba search against numpy")
    parser.add_argument("--repeat", type=whole, default=3, help="timed runs of each engine in the benchmark")
    args = parser.parse_args(argv)
    try:
        args.lam = chain.check_lambda(args.lam)
        if args.gamma is not None:
            args.gamma = chain.check_gamma(args.gamma)
        if args.stages is not None:
            args.stages = chain.check_stages(args.stages, even=True)
        if args.count < 1:
            raise ValueError(f"--count must be at least 1, got {args.count}")
        if args.repeat < 1:
            raise ValueError(f"--repeat must be at least 1, got {args.repeat}")
        for name in ("load_ff", "unit_nmos_um", "unit_pmos_um", "unit_cin_ff", "unit_charge_ff", "instance_max_um",
                     "edge_max_ps", "last_taper_max", "power_budget_mw"):
            if getattr(args, name) <= 0:
                raise ValueError(f"--{name.replace('_', '-')} must be above 0")
        for name in ("length_rise_pct", "length_fall_pct"):
            if getattr(args, name) < 0:
                raise ValueError(f"--{name.replace('_', '-')} must not be negative")
        args.model = chain.EdgeModel(args.rise_int_ps, args.threshold_v, args.vdd, args.input_rise_ps)
    except ValueError as error:
        parser.error(str(error))
    return args


def row(name, tapers, lam, model):
    foms = chain.figures_of_merit(tapers, lam)
    edge, delays = chain.predict_edge(tapers, lam, model)
    return {"name": name, "tapers": tapers, "edge": edge, "delays": delays, **foms}


def print_rows(rows, reference):
    print(f"  {'taper':<22} {'power':>7} {'J_s':>6} {'J_d':>7} {'FOM_s':>6} {'FOM_d':>6} {'edge ps':>8}  rho_i")
    for item in rows:
        print(f"  {item['name']:<22} {item['power']:7.1f} {item['stochastic']:6.2f} {item['deterministic']:7.1f}"
              f" {item['fom_stochastic'] / reference['fom_stochastic']:6.3f}"
              f" {item['fom_deterministic'] / reference['fom_deterministic']:6.3f}"
              f" {item['edge']:8.1f}  {' '.join(f'{r:.2f}' for r in item['tapers'])}")


def nonscaling(rows, delays, length_rise_pct=LENGTH_RISE_PCT, length_fall_pct=LENGTH_FALL_PCT):
    """Chain delay sigma from the per-instance length and width draws, for the
    switch gate's rising and falling edge. Stages alternate between a rising
    and a falling output, and the last stage's output is the gate edge."""
    sigmas = {}
    for gate_rising in (True, False):
        total = 0.0
        for item, delay in zip(rows, delays):
            output_rising = gate_rising == ((len(rows) - item["stage"]) % 2 == 0)
            if output_rising:
                length, width, count = length_rise_pct, item["pmos_um"], item["pmos_instances"]
            else:
                length, width, count = length_fall_pct, item["nmos_um"], item["nmos_instances"]
            per_instance = chain.instance_sigma(width / count, length)
            total += chain.nonscaling_sigma([delay], [count], per_instance) ** 2
        sigmas[gate_rising] = math.sqrt(total)
    return sigmas


def path_power_mw(tapers, lam, cin1_ff, unit_cin_ff=UNIT_CIN_FF, unit_charge_ff=UNIT_CHARGE_FF):
    charge = chain.path_charge_ff(tapers, lam, cin1_ff, unit_charge_ff / unit_cin_ff)
    return TT_CHARGE_SCALE * charge * 1e-15 * POWER_VDD_V ** 2 * POWER_FLO_HZ * 1e3


def evaluate(cin1_ff, stages, lam, model, load_ff=LOAD_FF, instance_max_um=INSTANCE_MAX_UM,
             unit_nmos_um=UNIT_NMOS_UM, unit_pmos_um=UNIT_PMOS_UM, unit_cin_ff=UNIT_CIN_FF,
             unit_charge_ff=UNIT_CHARGE_FF, length_rise_pct=LENGTH_RISE_PCT, length_fall_pct=LENGTH_FALL_PCT):
    """Edge, power and per-instance mismatch of one path at this C_in,1 and N."""
    gamma = load_ff / cin1_ff
    tapers = chain.exponential_taper(gamma, stages)
    edge, delays = chain.predict_edge(tapers, lam, model)
    widths = chain.stage_widths(tapers, cin1_ff, unit_nmos_um, unit_pmos_um, unit_cin_ff, instance_max_um)
    return {
        "cin1_ff": cin1_ff,
        "stages": stages,
        "gamma": gamma,
        "tapers": tapers,
        "last_taper": float(tapers[-1]),
        "edge_ps": edge,
        "delays": delays,
        "widths": widths,
        "deterministic": chain.figures_of_merit(tapers, lam)["deterministic"],
        "nonscaling_ps": nonscaling(widths, delays, length_rise_pct, length_fall_pct)[True],
        "power_mw": path_power_mw(tapers, lam, cin1_ff, unit_cin_ff, unit_charge_ff),
    }


def calibrate(lam, model):
    """Threshold coefficient of chain.chain_sigma from the first cut's split,
    taken on the rising gate edge because skew is taken between rising edges."""
    first = evaluate(FIRST_CUT_CIN1_FF, FIRST_CUT_STAGES, lam, model,
                     instance_max_um=FIRST_CUT_INSTANCE_MAX_UM)
    pair = math.sqrt(sum(value ** 2 for value in FIRST_CUT_PAIR_PS) / len(FIRST_CUT_PAIR_PS))
    coefficient = chain.threshold_coefficient(pair / math.sqrt(2), first["deterministic"],
                                              FIRST_CUT_CIN1_FF, first["nonscaling_ps"])
    return coefficient, first


def candidates(lam, model, coefficient, stages_list=None, load_ff=LOAD_FF, instance_max_um=INSTANCE_MAX_UM):
    stages_list = stages_list or range(2, STAGES_MOST + 1, 2)
    found = []
    for cin1 in np.arange(CIN1_STEP_FF, CIN1_MOST_FF + CIN1_STEP_FF / 2, CIN1_STEP_FF):
        if cin1 > load_ff:
            break
        for stages in stages_list:
            item = evaluate(float(cin1), stages, lam, model, load_ff, instance_max_um)
            item["sigma_ps"] = chain.chain_sigma(item["deterministic"], item["cin1_ff"], coefficient,
                                                 item["nonscaling_ps"])
            item["pair_ps"] = math.sqrt(2) * item["sigma_ps"]
            found.append(item)
    return found


def design(lam=SS_HOT_LAMBDA, model=None, power_budget_mw=POWER_BUDGET_MW, edge_max_ps=55.0,
           last_taper_max=2.8):
    """The chosen path: C_in,1 and N of least power times chain variance under
    the edge, last-taper and power bounds."""
    model = model or chain.EdgeModel(SS_HOT_RISE_INT_PS, SS_HOT_THRESHOLD_V, SS_HOT_VDD_V, INPUT_RISE_PS)
    coefficient, _ = calibrate(lam, model)
    return chain.pick_design(candidates(lam, model, coefficient), edge_max_ps, last_taper_max,
                             power_budget_mw / PATHS)


def run_search(args, stages_list, chosen):
    print(f"\nRandom taper search, {args.count} sets for each N, seed {args.seed}, best FOM against the "
          "constant taper of the same N and against the chosen design")
    print(f"  {'':2} {'to constant':>13} {'to chosen':>14}")
    print(f"  {'N':>2} {'FOM_s':>6} {'FOM_d':>6} {'FOM_s':>7} {'FOM_d':>6}  best for FOM_s / best for FOM_d")
    found = {}
    for stages in stages_list:
        result = chain.random_search(args.gamma, args.lam, stages, args.count, args.seed)
        constant = chain.figures_of_merit(chain.constant_taper(args.gamma, stages), args.lam)
        print(f"  {stages:2d} {result['fom_stochastic'] / constant['fom_stochastic']:6.3f}"
              f" {result['fom_deterministic'] / constant['fom_deterministic']:6.3f}"
              f" {result['fom_stochastic'] / chosen['fom_stochastic']:7.3f}"
              f" {result['fom_deterministic'] / chosen['fom_deterministic']:6.3f}"
              f"  {' '.join(f'{r:.2f}' for r in result['tapers_stochastic'])}"
              f" / {' '.join(f'{r:.2f}' for r in result['tapers_deterministic'])}")
        found[stages] = result
    return found


def benchmark(args, stages):
    # compile first, then keep the fastest of the repeats for each engine
    chain.random_search(args.gamma, args.lam, stages, 10, args.seed)
    timings = {}
    for engine in ("numba", "numpy"):
        seconds = []
        for _ in range(args.repeat):
            start = time.perf_counter()
            result = chain.random_search(args.gamma, args.lam, stages, args.count, args.seed, engine)
            seconds.append(time.perf_counter() - start)
        timings[engine] = (min(seconds), max(seconds), result)
    same = all(np.array_equal(timings["numba"][2][key], timings["numpy"][2][key])
               for key in ("tapers_stochastic", "tapers_deterministic"))
    print(f"Random search benchmark, N = {stages}, {args.count} sets, seed {args.seed}, one thread, "
          f"fastest of {args.repeat}")
    for engine, (fastest, slowest, _) in timings.items():
        print(f"  {engine:<6} {fastest:7.3f} s  {args.count / fastest / 1e6:6.2f} M sets/s  (slowest {slowest:.3f} s)")
    print(f"  numba is {timings['numpy'][0] / timings['numba'][0]:.1f} times faster; "
          f"same best sets: {'yes' if same else 'no'}")
    return 0 if same else 1


def print_choice(args, coefficient, first, found, chosen):
    pair = math.sqrt(sum(value ** 2 for value in FIRST_CUT_PAIR_PS) / len(FIRST_CUT_PAIR_PS))
    print(f"\nThreshold term calibrated on the first cut (N = {FIRST_CUT_STAGES}, C_in,1 {FIRST_CUT_CIN1_FF:.2f} fF, "
          f"J_d {first['deterministic']:.1f}): {pair:.2f} ps per pair, so {pair / math.sqrt(2):.2f} ps per chain "
          f"of which {first['nonscaling_ps']:.2f} ps per instance, k = {coefficient:.3f} ps^2 fF")
    print(f"Best C_in,1 for each N within a {args.edge_max_ps:g} ps edge, last taper {args.last_taper_max:g} and "
          f"{args.power_budget_mw:g} mW for {PATHS} paths, by power x chain variance")
    print(f"  {'N':>2} {'C_in,1':>7} {'Gamma_N':>7} {'last':>5} {'edge ps':>8} {'mW/path':>8} {'J_d':>6}"
          f" {'inst. ps':>8} {'pair ps':>8}")
    for stages in sorted({item["stages"] for item in found}):
        try:
            best = chain.pick_design([item for item in found if item["stages"] == stages], args.edge_max_ps,
                                     args.last_taper_max, args.power_budget_mw / PATHS)
        except ValueError:
            print(f"  {stages:2d}  none")
            continue
        mark = "  chosen" if best is chosen else ""
        print(f"  {stages:2d} {best['cin1_ff']:7.1f} {best['gamma']:7.2f} {best['last_taper']:5.2f} {best['edge_ps']:8.1f}"
              f" {best['power_mw']:8.3f} {best['deterministic']:6.1f} {best['nonscaling_ps']:8.2f}"
              f" {best['pair_ps']:8.2f}{mark}")


def main(argv=None):
    args = parse(argv)
    lam, model = args.lam, args.model

    # choice of C_in,1 and N
    coefficient, first = calibrate(lam, model)
    chosen_design = None
    if args.gamma is None:
        found = candidates(lam, model, coefficient, load_ff=args.load_ff, instance_max_um=args.instance_max_um)
        try:
            chosen_design = chain.pick_design(found, args.edge_max_ps, args.last_taper_max,
                                              args.power_budget_mw / PATHS)
        except ValueError as error:
            print(f"python -m caltaper.size: error: {error}", file=sys.stderr)
            return 1
        args.gamma = chosen_design["gamma"]
    gamma = args.gamma

    print(f"Chain sizing at lambda {lam:g} and Gamma_N {gamma:g}")
    print(f"Edge model: t_r,int {model.rise_int_ps:g} ps, V_T {model.threshold_v:g} V, "
          f"VDD {model.vdd_v:g} V, {model.input_rise_ps:g} ps into the first stage")
    if chosen_design is not None:
        print_choice(args, coefficient, first, found, chosen_design)

    # constant-taper optima
    optima = {
        "delay": chain.delay_optimal_taper(lam),
        "FOM_PJs": chain.stochastic_optimal_taper(lam),
        "FOM_PJd": chain.deterministic_optimal_taper(lam),
    }
    print("\nConstant-taper optima")
    for name, rho in optima.items():
        print(f"  {name:<8} rho {rho:5.2f}  N {chain.rounded_stage_count(gamma, rho)}")
    # the search runs every N up to N_c + 3, N_c the larger constant-taper FOM optimum
    constant_best = max(chain.rounded_stage_count(gamma, optima[name]) for name in ("FOM_PJs", "FOM_PJd"))

    # choice of N
    best_s = chain.best_stage_count(gamma, lam, "exponential", "fom_stochastic")
    best_d = chain.best_stage_count(gamma, lam, "exponential", "fom_deterministic")
    try:
        by_edge = chain.choose_by_edge(gamma, lam, model, args.last_taper_max, args.edge_max_ps)
    except ValueError as error:
        if args.stages is None:
            print(f"python -m caltaper.size: error: {error}", file=sys.stderr)
            return 1
        by_edge = None
    stages = args.stages or (chosen_design["stages"] if chosen_design else by_edge)

    if args.benchmark:
        return benchmark(args, stages)

    print(f"\nExponential taper, N by FOM: {best_s} for FOM_PJs, {best_d} for FOM_PJd")
    if by_edge is None:
        print(f"N by edge: none up to 24 meets last taper {args.last_taper_max:g} and {args.edge_max_ps:g} ps")
    else:
        last = chain.exponential_taper(gamma, by_edge)[-1]
        edge, _ = chain.predict_edge(chain.exponential_taper(gamma, by_edge), lam, model)
        print(f"N by edge: {by_edge} (smallest even N with last taper {last:.2f} <= {args.last_taper_max:g} "
              f"and edge {edge:.1f} ps <= {args.edge_max_ps:g} ps)")
    if args.stages:
        print(f"N forced to {args.stages}")
    elif chosen_design:
        print(f"N by power x chain variance: {stages}")

    chosen = chain.figures_of_merit(chain.exponential_taper(gamma, stages), lam)
    print(f"\nFOM cost of N = {stages} against the exponential optimum")
    for key, best, label in (("fom_stochastic", best_s, "FOM_PJs"), ("fom_deterministic", best_d, "FOM_PJd")):
        optimum = chain.figures_of_merit(chain.exponential_taper(gamma, best), lam)[key]
        print(f"  {label}  {chosen[key] / optimum:5.3f} times the value at N = {best}"
              f" ({100 * (chosen[key] / optimum - 1):+.1f}%)")

    # tapers at the chosen N and at the FOM optima
    for count in sorted({stages, best_s, best_d}):
        exponential = row("exponential", chain.exponential_taper(gamma, count), lam, model)
        constant = row("constant", chain.constant_taper(gamma, count), lam, model)
        print(f"\nTapers at N = {count} (power, J_s and J_d relative to the first stage; FOMs to the constant taper)")
        print_rows([exponential, constant], constant)
        print(f"  At equal power the exponential taper has {exponential['fom_stochastic'] / constant['fom_stochastic']:.3f}"
              f" times the constant taper's stochastic jitter and "
              f"{exponential['fom_deterministic'] / constant['fom_deterministic']:.3f} times its deterministic jitter.")

    # widths
    tapers = chain.exponential_taper(gamma, stages)
    chosen_row = row("exponential", tapers, lam, model)
    cin1 = args.load_ff / gamma
    widths = chain.stage_widths(tapers, cin1, args.unit_nmos_um, args.unit_pmos_um, args.unit_cin_ff,
                                args.instance_max_um)
    charge = args.unit_charge_ff / args.unit_cin_ff
    print(f"\nWidths at N = {stages} for C_L {args.load_ff:g} fF, so C_in,1 {cin1:.2f} fF as load, "
          f"{cin1 * charge:.2f} fF as charge")
    print(f"  (unit nmos {args.unit_nmos_um:g} um, pmos {args.unit_pmos_um:g} um, "
          f"C_in {args.unit_cin_ff:g} fF as load and {args.unit_charge_ff:g} fF as charge)")
    print(f"  {'stage':>5} {'rho_i':>6} {'C_in fF':>8} {'charge':>7} {'nmos um':>8} {'pmos um':>8}"
          f" {'inst n/p':>9} {'delay ps':>9}")
    for item, delay in zip(widths, chosen_row["delays"]):
        print(f"  {item['stage']:5d} {item['taper']:6.3f} {item['cin_ff']:8.2f} {item['cin_ff'] * charge:7.2f}"
              f" {item['nmos_um']:8.2f} {item['pmos_um']:8.2f} {item['nmos_instances']:4d}/{item['pmos_instances']:<4d}"
              f" {delay:9.1f}")
    print(f"  Predicted 20 to 80% edge at the gate: {chosen_row['edge']:.1f} ps; "
          f"chain delay {sum(chosen_row['delays']):.1f} ps")

    # mismatch
    sigmas = nonscaling(widths, chosen_row["delays"], args.length_rise_pct, args.length_fall_pct)
    single = [dict(item, nmos_instances=1, pmos_instances=1) for item in widths]
    single_sigmas = nonscaling(single, chosen_row["delays"], args.length_rise_pct, args.length_fall_pct)
    print("\nDeterministic jitter")
    print(f"  equation 10 sum (area-scaled threshold term): {chosen_row['deterministic']:.1f} "
          "times the unloaded first inverter's variance")
    print(f"  non-scaling length and width term: {sigmas[True]:.2f} ps on the rising gate edge, "
          f"{sigmas[False]:.2f} ps on the falling one")
    print(f"  with one instance per device it would be {single_sigmas[True]:.2f} and {single_sigmas[False]:.2f} ps")

    run_search(args, sorted(set(range(1, constant_best + 4)) | {stages}), chosen)
    return 0


if __name__ == "__main__":
    sys.exit(main())
