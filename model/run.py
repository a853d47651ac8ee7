import argparse
import math
import multiprocessing
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import loop  # noqa: E402

# RUN LENGTHS
# Jitter records are 2^17 cycles after 2^13 of settling, read in 2^16-cycle segments
# (3.8 kHz bins), so the 10 kHz lower limit falls on the third bin.
SETTLE = 1 << 13
RECORD = 1 << 17
PICO_PIECE = 1_000_000
PICO_MIN = 4_000_000
PICO_SPAN = 4
PICO_MAX = 24_000_000
LOCK_CYCLES = 1500
LOCK_HOLD = 200
LOCK_BAND_S = 10e-12
LOCK_PHASES = 8
LOCK_DIVIDES = (12, 13, 14, 15, 16)
RAMP_CYCLES = 200_000
DRIFT_HOLD = 20_000
SUPPLY_STEP = 0.05
TEMPERATURES = (-40.0, 125.0)
BW_LIMIT_HZ = 25e6

# NAMED SEEDS
SEED_JITTER = 1001
SEED_PICO = 1002
SEED_LOCK = 1003
SEED_DRIFT = 1004

# The three jitter rows are judged on the worst of five noise seeds, each a pair of the
# jitter seed (track runs and grids) and the PICO seed (calibration). The first pair is
# the one whose gains and loop figures are printed on their own.
JITTER_SEEDS = {"a": (SEED_JITTER, SEED_PICO), "b": (2001, 2002), "c": (3001, 3002),
                "d": (4001, 4002), "e": (5001, 5002)}
WORKERS = 3

# GAIN GRID
# Coarse codes first, then two finer rings of codes around the least jitter found.
GRID_KP = (2, 4, 8, 16, 32, 64, 127)
GRID_KI = (1, 4, 16, 64, 256, 1023)
CASES = {"corner": None, "fc20m": 20e6, "fc1k": 1e3}


class RunFailure(RuntimeError):
    pass


def settable(kp, ki, step):
    """Codes that the logic holds in track mode: kp from its preset, which the ceiling does
    not clamp, and ki under its ceiling relative to kp."""
    return 1 <= kp <= 127 and 1 <= ki <= min(kp << (step["ki_ratio"] + 2), 1023)


# JITTER AT FIXED GAINS
KP_TARGET = None   # lag-1 target of kp in 64ths for a study; None is the logic's


def track(blocks, noise, corner, kp, ki, step, seed=SEED_JITTER):
    """Track mode at fixed gains on a jitter seed. Returns jitter (s), BBPD gain (1/s)."""
    streams = loop.Noise(noise, blocks["fref_hz"], SETTLE + RECORD, seed, corner)
    filter_ = loop.kernel(blocks["integ"], kp, ki, calibrate=False, step=step)
    output, seen, last = loop.run(blocks, filter_, streams, SETTLE + RECORD, record_from=SETTLE)
    if last[3] != kp or last[4] != ki:
        raise RunFailure(f"track run moved its gains from {kp}, {ki} to {last[3]}, {last[4]}")
    return float(loop.integrated_jitter(output, blocks["fref_hz"])[0]), float(loop.bbpd_gain(seen)[()])


def grid(blocks, noise, corner, step, seed=SEED_JITTER):
    """Jitter over the settable gain grid, refined twice around its least value."""
    table = {}

    def visit(points):
        for kp, ki in points:
            if (kp, ki) not in table and settable(kp, ki, step):
                table[(kp, ki)] = track(blocks, noise, corner, kp, ki, step, seed)[0]

    visit((kp, ki) for kp in GRID_KP for ki in GRID_KI)
    for kp_ratio, ki_ratio in ((2 ** 0.5, 2.0), (2 ** 0.25, 2 ** 0.5)):
        (kp0, ki0), _ = min(table.items(), key=lambda item: item[1])
        visit((min(max(round(kp0 * kp_ratio ** a), 1), 127), min(max(round(ki0 * ki_ratio ** b), 1), 1023))
              for a in (-1, 0, 1) for b in (-1, 0, 1))
    return table


# CALIBRATION
def calibrate(blocks, noise, corner, step, ki_frozen=False, samples=None, minimum=None, maximum=None,
              seed=SEED_PICO):
    """PICO from the reset gains in pieces of a million cycles, each with its own noise seed.

    It has converged when the median codes of the last four pieces span at most two kp
    codes and six ki codes; ki still climbing at its usual rate far from its zero moves
    15 or more codes over four pieces. Returns kp, ki (medians of the last piece), the
    cycles run and whether it converged.
    """
    minimum = PICO_MIN if minimum is None else minimum
    maximum = PICO_MAX if maximum is None else maximum
    filter_ = loop.kernel(blocks["integ"], loop.RESET_KP, loop.RESET_KI, calibrate=True,
                          step=step, ki_frozen=ki_frozen, kp_target=KP_TARGET)
    closed = loop.Closed(blocks, filter_)
    samples = [] if samples is None else samples
    medians = []
    piece = 0
    while closed.cycle < maximum:
        length = min(PICO_PIECE, maximum - closed.cycle)
        streams = loop.Noise(noise, blocks["fref_hz"], length, seed + 7919 * piece, corner)
        mark = len(samples)
        closed.run(streams, length, record_from=length, every=min(1 << 12, max(length // 16, 1)),
                   samples=samples)
        medians.append((int(np.median([row[4] for row in samples[mark:]])),
                        int(np.median([row[5] for row in samples[mark:]]))))
        piece += 1
        last = medians[-PICO_SPAN:]
        if (closed.cycle >= minimum and len(last) == PICO_SPAN
                and max(m[0] for m in last) - min(m[0] for m in last) <= 2
                and max(m[1] for m in last) - min(m[1] for m in last) <= 6):
            return medians[-1][0], medians[-1][1], closed.cycle, True
    return medians[-1][0], medians[-1][1], closed.cycle, False


# LINEAR LOOP
def linear_gains(blocks, kp, ki):
    """P move and integral move per decision, both in seconds of edge time."""
    proportional = kp * blocks["p_unit_s"]
    integral = ki / 4096.0 * blocks["integ_lsb_hz"] / blocks["f_target_hz"] / blocks["fref_hz"]
    return proportional, integral


def lag(blocks):
    tau = blocks["vr_tau_s"]
    if tau <= 0.0:
        return 0.0, 0.0
    period = 1.0 / blocks["fref_hz"]
    beta = math.exp(-period / tau)
    return tau / period * (1.0 - beta), beta


def transfer(blocks, gain, kp, ki):
    proportional, integral = linear_gains(blocks, kp, ki)
    return loop.bandwidth_and_peaking(blocks["fref_hz"], gain, proportional, integral, *lag(blocks))


# LOCK FROM RESET
def new_logic(logic_module, straps, step):
    """The logic from reset. STEP and LOCKCFG fields other than the reset's are written at
    the first two edges, during the bias settle, through the register port."""
    logic = logic_module.Logic(straps)
    writes = []
    if step is not None and logic_module.step_word(step) != logic_module.step_word(loop.RESET_STEP):
        writes.append((logic_module.STEP_REG, logic_module.step_word(step)))
    if step is not None and logic_module.lockcfg_word(step) != logic_module.lockcfg_word(loop.RESET_STEP):
        writes.append((logic_module.LOCKCFG_REG, logic_module.lockcfg_word(step)))
    return logic, writes


def lock_run(blocks, noise, divide, phase, logic_module, straps=None, step=None, trace=None):
    """One start from reset; returns the lock time in cycles (None when not locked) and the trace.
    trace, when given, gets the state, gear, lock flag, band and integral word (in LSB) of
    every cycle, as the flops hold them through it."""
    straps = dict(dict(band=int(blocks["band"]), integ=int(blocks["integ"]), kp=loop.RESET_KP,
                       ki=loop.RESET_KI, mode=0, n=divide, skip=0), **(straps or {}))
    logic, writes = new_logic(logic_module, straps, step)
    streams = loop.Noise(noise, blocks["fref_hz"], LOCK_CYCLES, SEED_LOCK + divide)
    acquisition = loop.Acquisition(blocks, logic, streams, phase, writes=writes)
    errors = []
    locks = []
    states = []
    frequencies = []
    out = logic.out
    for _ in range(LOCK_CYCLES):
        state = out.state
        if trace is not None:
            trace.append((state, out.gear, out.lock, out.band, out.word_full / 4096.0))
        acquisition.step()
        errors.append(math.nan if acquisition.held else acquisition.wrapped_error())
        locks.append(bool(logic.out.lock))
        states.append(state)
        frequencies.append(acquisition.mean)
    return lock_time(errors, locks), (errors, locks, states, frequencies)


def lock_time(errors, locks):
    """First cycle from which lock stays flagged to the end and the edge difference stays
    within 10 ps of its settled mean (the mean of the last 200 cycles) for 200 cycles."""
    errors = np.asarray(errors, float)
    locks = np.asarray(locks, bool)
    count = errors.size
    if count < 2 * LOCK_HOLD or not locks[-1]:
        return None
    settled = np.mean(errors[-LOCK_HOLD:])
    inside = np.abs(errors - settled) <= LOCK_BAND_S
    flagged = count - int(np.argmin(locks[::-1])) if not locks.all() else 0
    for first in range(flagged, count - LOCK_HOLD + 1):
        if inside[first:first + LOCK_HOLD].all():
            return first
    return None


def lock_figures(blocks, noise, logic_module, straps=None, step=None):
    """Worst lock time over N and divider start phases; runs not locked count as the run length."""
    times = []
    keys = []
    unlocked = 0
    for divide in LOCK_DIVIDES:
        for index in range(LOCK_PHASES):
            cycles, _ = lock_run(blocks, noise, divide, index / LOCK_PHASES, logic_module, straps, step)
            if cycles is None:
                unlocked += 1
                cycles = LOCK_CYCLES
            times.append(float(cycles))
            keys.append((divide, index))
    worst, key = loop.worst(times, keys)
    return worst / blocks["fref_hz"], key, unlocked, float(np.median(times)) / blocks["fref_hz"]


# DRIFT
class DriftDco:
    """The DCO between its measurements at the corner's own temperature and at the far end:
    weight 0 reads the own tables, 1 the far ones, and values outside extrapolate."""

    def __init__(self, own, far):
        self.own = own
        self.far = far
        self.weight = 0.0
        self.low = own.low
        self.high = own.high

    def set_weight(self, weight):
        if weight != self.weight:
            self.weight = weight
            self.low = self.own.low + (self.far.low - self.own.low) * weight
            self.high = self.own.high + (self.far.high - self.own.high) * weight


def drift_steps(blocks):
    """The worst mismatch seed's band step errors as (carry, hz) pairs."""
    if "band_step_errors" not in blocks:
        raise loop.ParameterError("blocks: no band_step_errors, which the model bench measures for the drift case")
    return [(carry, hz) for carry, _, hz in blocks["band_step_errors"]]


def drift_run(blocks, noise, logic_module, offset, cycles, seed, step=None, weight=None):
    """Lock from reset with offset(cycle) added to the DCO, or with the DCO and P unit taken
    weight(cycle) of the way from the corner's own measurement to the far end's; both carry
    the worst seed's band step errors. Returns lock losses and band searches after the first
    lock, the worst edge error less the offset (s) while locked after it, whether lock was held
    at the end, and the band steps made in lock."""
    straps = dict(band=int(blocks["band"]), integ=int(blocks["integ"]), kp=loop.RESET_KP,
                  ki=loop.RESET_KI, mode=0, n=int(blocks["n"]), skip=0)
    logic, writes = new_logic(logic_module, straps, step)
    streams = loop.Noise(noise, blocks["fref_hz"], cycles, seed)
    acquisition = loop.Acquisition(blocks, logic, streams, 0.0, drift=offset, writes=writes)
    steps = drift_steps(blocks)
    dco = DriftDco(loop.Dco(blocks, steps), loop.Dco(blocks["far"], steps) if weight else None)
    acquisition.dco = dco
    p_own = blocks["p_unit_s"]
    p_far = blocks["far"]["p_unit_s"] if weight else p_own
    locked_once = False
    losses = 0
    searches_before = 0
    was_locked = False
    worst_error = 0.0
    for cycle in range(cycles):
        if weight:
            share = weight(cycle)
            dco.set_weight(share)
            acquisition.p_unit = p_own + (p_far - p_own) * share
        acquisition.step()
        locked = bool(logic.out.lock)
        if locked and not locked_once:
            locked_once = True
            searches_before = acquisition.band_searches
        if was_locked and not locked:
            losses += 1
        if locked and not acquisition.held:
            worst_error = max(worst_error, abs(acquisition.wrapped_error() - blocks["bbpd_offset_s"]))
        was_locked = locked
    if not locked_once:
        # Counted as one loss with half a period of edge error, so the case shows as failed
        return 1, acquisition.band_searches, acquisition.period / 2.0, False, acquisition.band_steps
    return (losses, acquisition.band_searches - searches_before, worst_error, was_locked,
            acquisition.band_steps)


def drift_figures(blocks, noise, logic_module, step=None):
    if "far" not in blocks:
        raise loop.ParameterError("blocks: no far-end measurement, which the model bench makes for the drift case")
    dfdv = blocks["dfdvdd_hz_per_v"]
    temp = blocks["temp"]
    far = blocks["far"]["temp"]
    lock_settle = LOCK_CYCLES
    runs = []
    for index, (begin, end) in enumerate((TEMPERATURES, TEMPERATURES[::-1])):
        def weight(cycle, begin=begin, end=end):
            share = min(max((cycle - lock_settle) / RAMP_CYCLES, 0.0), 1.0)
            return (begin + (end - begin) * share - temp) / (far - temp)
        runs.append(drift_run(blocks, noise, logic_module, None, lock_settle + RAMP_CYCLES + DRIFT_HOLD,
                              SEED_DRIFT + index, step, weight=weight))
    for index, sign in enumerate((1.0, -1.0)):
        def supply(cycle, sign=sign):
            return dfdv * blocks["vdd"] * SUPPLY_STEP * sign if cycle >= lock_settle else 0.0
        runs.append(drift_run(blocks, noise, logic_module, supply, lock_settle + DRIFT_HOLD,
                              SEED_DRIFT + 2 + index, step))

    # span at the 4 GHz codes, from the two ends' tables
    band, integ = int(blocks["band"]), blocks["integ"]
    own = loop.Dco(blocks).frequency(band, integ)
    chord = (loop.Dco(blocks["far"]).frequency(band, integ) - own) / (far - temp)
    return {
        "drift_lock_lost": sum(run[0] for run in runs),
        "drift_temp_lock_lost": sum(run[0] for run in runs[:2]),
        "drift_supply_lock_lost": sum(run[0] for run in runs[2:]),
        "drift_temp_band_searches": sum(run[1] for run in runs[:2]),
        "drift_band_searches": sum(run[1] for run in runs),
        "drift_edge_err_ps": max(run[2] for run in runs) * 1e12,
        "drift_unlocked_at_end": sum(0 if run[3] else 1 for run in runs),
        "drift_band_steps": sum(run[4] for run in runs),
        "drift_far_temp_c": far,
        "drift_dfdt_chord_mhz_per_k": chord / 1e6,
        "drift_temp_span_mhz": abs(chord) * (TEMPERATURES[1] - TEMPERATURES[0]) / 1e6,
        "drift_step_err_mhz_max": max(abs(hz) for _, hz in drift_steps(blocks)) / 1e6,
        "drift_supply_step_mhz": abs(dfdv) * blocks["vdd"] * SUPPLY_STEP / 1e6,
    }


# JITTER ROWS ON ONE SEED PAIR
def seed_figures(blocks, noise, step, seeds, kp_target=None):
    """PICO, the grids and the Kp-only cases on one pair of jitter and PICO seeds. Returns
    a dict of results, with failures as text."""
    global KP_TARGET
    KP_TARGET = kp_target
    jitter_seed, pico_seed = seeds
    result = {"failures": []}
    kp, ki, cycles, converged = calibrate(blocks, noise, None, step, seed=pico_seed)
    if not converged:
        result["failures"].append(f"PICO not converged after {cycles} cycles")
    jitter, gain = track(blocks, noise, None, kp, ki, step, jitter_seed)
    result.update(kp=kp, ki=ki, cycles=cycles, converged=converged, jitter=jitter, gain=gain)

    least = {}
    for case, corner in CASES.items():
        table = grid(blocks, noise, corner, step, jitter_seed)
        (kp0, ki0), least[case] = min(table.items(), key=lambda item: item[1])
        result[case] = dict(least=least[case], kp=kp0, ki=ki0, points=len(table))
    result["pico_excess"] = 100.0 * (jitter - least["corner"]) / least["corner"]

    for case in ("fc20m", "fc1k"):
        kp_only, _, _, converged = calibrate(blocks, noise, CASES[case], step, ki_frozen=True, seed=pico_seed)
        if not converged:
            result["failures"].append(f"Kp-only calibration ({case}) not converged")
        ki_default = min(loop.RESET_KI, min(kp_only << (step["ki_ratio"] + 2), 1023))
        jitter_only, _ = track(blocks, noise, CASES[case], kp_only, ki_default, step, jitter_seed)
        result[case].update(kponly_kp=kp_only,
                            kponly_excess=100.0 * (jitter_only - least[case]) / least[case])

    # PICO itself at the 20 MHz flicker corner, beside the Kp-only case. It gates nothing,
    # so it is cut at half the usual length and its convergence is only printed.
    kp20, ki20, _, converged = calibrate(blocks, noise, CASES["fc20m"], step, seed=pico_seed,
                                         maximum=PICO_MAX // 2)
    jitter20, _ = track(blocks, noise, CASES["fc20m"], kp20, ki20, step, jitter_seed)
    result["fc20m"].update(pico_kp=kp20, pico_ki=ki20, pico_converged=converged,
                           pico_excess=100.0 * (jitter20 - least["fc20m"]) / least["fc20m"])
    return result


def _seed_task(arguments):
    return seed_figures(*arguments)


def seed_runs(blocks, noise, step, workers):
    """seed_figures on every pair of JITTER_SEEDS, workers at a time, in the order of the pairs."""
    tasks = [(blocks, noise, step, seeds, KP_TARGET) for seeds in JITTER_SEEDS.values()]
    if workers <= 1:
        results = [_seed_task(task) for task in tasks]
    else:
        with multiprocessing.get_context("fork").Pool(min(workers, len(tasks))) as pool:
            results = pool.map(_seed_task, tasks, chunksize=1)
            pool.close()
            pool.join()
    return dict(zip(JITTER_SEEDS, results))


def worst_seed(results, key):
    """Largest of a figure over the seed pairs, NaN counted as worst, and its pair's name."""
    names = list(results)
    return loop.worst([key(results[name]) for name in names], names)


# FIGURES
def figures(blocks_path, noise_path, step=None, out=sys.stdout, workers=WORKERS):
    """Prints the figures as they are found, so a later failure keeps the earlier ones."""
    started = time.process_time()
    wall_started = time.monotonic()
    blocks = loop.read_blocks(blocks_path)
    noise = loop.read_noise(noise_path)
    step = dict(loop.RESET_STEP, **(step or {}))
    import logic as logic_module

    failures = []

    def emit(**values):
        for name, value in values.items():
            text = f"{value:.4g}" if isinstance(value, float) else f"{value}"
            print(f"{name} = {text}", file=out, flush=True)

    # Jitter rows on every seed pair, side by side
    emit(model_workers=workers, model_seeds=len(JITTER_SEEDS))
    seeds_wall = time.monotonic()
    results = seed_runs(blocks, noise, step, workers)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit(seeds_wall_s=time.monotonic() - seeds_wall, seeds_child_cpu_s=children.ru_utime + children.ru_stime)
    for name, result in results.items():
        failures += [f"seeds {name}: {text}" for text in result["failures"]]

    # PICO at the corner's own noise, first seed pair
    first = results[next(iter(JITTER_SEEDS))]
    kp, ki, gain = first["kp"], first["ki"], first["gain"]
    bandwidth, peaking = transfer(blocks, gain, kp, ki)
    emit(jitter_ps=first["jitter"] * 1e12, kp=kp, ki=ki, pico_cycles=first["cycles"],
         pico_converged=int(first["converged"]), bw_mhz=bandwidth / 1e6, peaking_db=peaking,
         bbpd_gain_per_ps=gain * 1e-12, loop_gain=gain * kp * blocks["p_unit_s"])

    # Limits of the linear loop at this run's detector gain
    ki_top = min(kp << (step["ki_ratio"] + 2), 1023)
    emit(peaking_at_ki_top_db=transfer(blocks, gain, kp, ki_top)[1],
         kp_bw_limit=max([code for code in range(1, 128) if transfer(blocks, gain, code, 0)[0] <= BW_LIMIT_HZ],
                         default=0))
    for case in CASES:
        grid_first = first[case]
        emit(**{f"grid_{case}_min_ps": grid_first["least"] * 1e12, f"grid_{case}_kp": grid_first["kp"],
                f"grid_{case}_ki": grid_first["ki"], f"grid_{case}_points": grid_first["points"]})

    # Each seed pair, then the worst, which the rows judge
    for name, result in results.items():
        rest_bandwidth, rest_peaking = transfer(blocks, result["gain"], result["kp"], result["ki"])
        emit(**{f"seed_{name}_kp": result["kp"], f"seed_{name}_ki": result["ki"],
                f"seed_{name}_bw_mhz": rest_bandwidth / 1e6, f"seed_{name}_peaking_db": rest_peaking,
                f"seed_{name}_jitter_ps": result["jitter"] * 1e12,
                f"seed_{name}_grid_min_ps": result["corner"]["least"] * 1e12,
                f"seed_{name}_pico_excess_pct": result["pico_excess"],
                f"seed_{name}_kponly_fc20m_excess_pct": result["fc20m"]["kponly_excess"],
                f"seed_{name}_kponly_fc1k_excess_pct": result["fc1k"]["kponly_excess"],
                f"seed_{name}_pico_fc20m_excess_pct": result["fc20m"]["pico_excess"]})
    value, name = worst_seed(results, lambda result: result["pico_excess"])
    emit(pico_excess_pct=value, pico_excess_seed=name)
    for case in ("fc20m", "fc1k"):
        # The Kp-only rows ask for a large excess at 20 MHz and a small one at 1 kHz, so the
        # worst at 20 MHz is the least.
        if case == "fc20m":
            value, name = worst_seed(results, lambda result: -result[case]["kponly_excess"])
            value = -value
        else:
            value, name = worst_seed(results, lambda result: result[case]["kponly_excess"])
        emit(**{f"kponly_{case}_excess_pct": value, f"kponly_{case}_seed": name,
                f"kponly_{case}_kp": results[name][case]["kponly_kp"]})
    value, name = worst_seed(results, lambda result: result["fc20m"]["pico_excess"])
    emit(pico_fc20m_excess_pct=value, pico_fc20m_seed=name, pico_fc20m_kp=results[name]["fc20m"]["pico_kp"],
         pico_fc20m_ki=results[name]["fc20m"]["pico_ki"],
         pico_fc20m_converged=sum(int(result["fc20m"]["pico_converged"]) for result in results.values()))

    # Lock from reset
    lock_s, (divide, phase), unlocked, median_s = lock_figures(blocks, noise, logic_module, step=step)
    emit(lock_time_us=lock_s * 1e6, lock_worst_n=divide, lock_worst_phase_eighths=phase,
         lock_unlocked_runs=unlocked, lock_median_us=median_s * 1e6)

    # Drift
    emit(**drift_figures(blocks, noise, logic_module, step))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit(cpu_s=time.process_time() - started + children.ru_utime + children.ru_stime,
         wall_s=time.monotonic() - wall_started)
    return failures


# PLOT
def plot_lock(blocks_path, noise_path, png):
    """Lock from reset at N = 16 and the slowest of the divider start phases."""
    import logic as logic_module
    import plots

    blocks = loop.read_blocks(blocks_path)
    noise = loop.read_noise(noise_path)
    runs = [lock_run(blocks, noise, int(blocks["n"]), index / LOCK_PHASES, logic_module)
            for index in range(LOCK_PHASES)]
    times = [LOCK_CYCLES if cycles is None else cycles for cycles, _ in runs]
    _, index = loop.worst([float(value) for value in times])
    cycles, (errors, _, states, frequencies) = runs[index]
    target = blocks["n"] * blocks["fref_hz"]
    title = (f"Model lock from reset, {blocks.get('corner', '?')}, N = {int(blocks['n'])}, "
             f"start phase {index}/{LOCK_PHASES}: "
             + ("not locked" if cycles is None else f"{cycles / blocks['fref_hz'] * 1e6:.2f} us"))
    released = states.index(logic_module.DIVRST) if logic_module.DIVRST in states else len(states)
    shown = [math.nan if cycle < released else value * 1e12 for cycle, value in enumerate(errors)]
    plots.model_lock(states, [(value - target) / 1e6 for value in frequencies], shown, png, title)
    return [] if cycles is not None else ["lock not reached in the plotted run"]


# START-UP STEPS
STEPS = ("bias settle", "band search", "nearest band", "integral search", "divider release",
         "pull-in", "gear shift", "lock window")
STEP_OF_STATE = {0: "bias settle", 1: "band search", 2: "nearest band", 3: "integral search",
                 4: "divider release", 6: "lock window", 7: "locked", 8: "held"}


class TraceError(ValueError):
    pass


def startup_steps(trace):
    """Lengths in reference cycles of the steps from reset to the lock flag, read from a lock
    run's trace (state, gear and lock flag of every cycle, further fields ignored). The pull-in
    is the acquisition state up to the last cycle with the gear on, and the gear shift is the
    rest of that state. A step missing, repeated or out of order, a trace that does not end
    locked or a lock flag that disagrees with the state fails."""
    labels = []
    gear_seen = False
    for cycle, row in enumerate(trace):
        try:
            state, gear, lock = row[:3]
        except (TypeError, ValueError):
            raise TraceError(f"cycle {cycle}: {row!r} is not a state, gear and lock flag") from None
        if not all(isinstance(value, int) for value in (state, gear, lock)) \
                or not 0 <= state <= 8 or gear not in (0, 1) or lock not in (0, 1):
            raise TraceError(f"cycle {cycle}: state {state!r}, gear {gear!r}, lock {lock!r} out of range")
        if lock != (state == 7):
            raise TraceError(f"cycle {cycle}: lock flag {lock} in state {state}")
        if state == 5:
            gear_seen = gear_seen or bool(gear)
            labels.append("gear shift" if gear_seen and not gear else "pull-in")
        else:
            gear_seen = False
            labels.append(STEP_OF_STATE[state])
    if not labels:
        raise TraceError("empty trace")

    steps = []
    for label in labels:
        if steps and steps[-1][0] == label:
            steps[-1][1] += 1
        else:
            steps.append([label, 1])
    order = [name for name, _ in steps]
    if order != list(STEPS) + ["locked"]:
        raise TraceError("steps " + ", ".join(f"{name} ({length})" for name, length in steps)
                         + " are not the sequence from reset to a lock held to the end")
    return [(name, length) for name, length in steps[:-1]]


def startup_runs(blocks, noise, logic_module):
    """The lock_time row's starts, each with its trace."""
    runs = []
    for divide in LOCK_DIVIDES:
        for index in range(LOCK_PHASES):
            trace = []
            cycles, (errors, _, _, _) = lock_run(blocks, noise, divide, index / LOCK_PHASES,
                                                 logic_module, trace=trace)
            runs.append(((divide, index), cycles, trace, errors))
    return runs


def startup(blocks_path, noise_path, png, out=sys.stdout):
    """Step lengths of every start of the lock_time row, the slowest start's and the
    medians, and the slowest start drawn."""
    import logic as logic_module
    import plots

    blocks = loop.read_blocks(blocks_path)
    noise = loop.read_noise(noise_path)
    fref = blocks["fref_hz"]
    runs = startup_runs(blocks, noise, logic_module)

    failures = []
    lengths = {}
    for key, cycles, trace, _ in runs:
        try:
            lengths[key] = startup_steps(trace)
        except TraceError as error:
            failures.append(f"N = {key[0]}, start phase {key[1]}/{LOCK_PHASES}: {error}")
        if cycles is None:
            failures.append(f"N = {key[0]}, start phase {key[1]}/{LOCK_PHASES}: not settled in lock")
    times = [float(LOCK_CYCLES if cycles is None else cycles) for _, cycles, _, _ in runs]
    worst, key = loop.worst(times, [run_key for run_key, _, _, _ in runs])

    # TABLE
    print(f"start-up from reset, loop model, corner {blocks.get('corner', '?')}, {blocks_path}, "
          f"{noise_path}", file=out)
    print(f"{len(runs)} starts: N {LOCK_DIVIDES[0]} to {LOCK_DIVIDES[-1]}, {LOCK_PHASES} divider "
          f"start phases each; slowest N = {key[0]}, start phase {key[1]}/{LOCK_PHASES}", file=out)
    print(f"{'step':<18}{'slowest':>9}{'median':>9}{'least':>9}{'most':>9}", file=out)
    table = {run_key: [length for _, length in steps] + [sum(length for _, length in steps)]
             for run_key, steps in lengths.items()}
    for index, name in enumerate(STEPS + ("lock flag edge",)):
        values = [row[index] for row in table.values()]
        if values:
            at_slowest = table[key][index] if key in table else "-"
            print(f"{name:<18}{at_slowest:>9}{np.median(values):>9g}{min(values):>9}{max(values):>9}", file=out)
    print(f"{'lock_time cycles':<18}{worst:>9g}{np.median(times):>9g}{min(times):>9g}{max(times):>9g}",
          file=out)
    # The row counts from edge 1, so a start settled when lock is flagged has a lock_time
    # one cycle less than its lock flag edge.
    settled = sum(1 for run_key, cycles, _, _ in runs if run_key in table and cycles == table[run_key][-1] - 1)
    print(f"starts settled at the lock flag: {settled} of {len(runs)}", file=out)
    print(f"lock_time_us = {worst / fref * 1e6:.4g}", file=out)
    print(f"lock_median_us = {np.median(times) / fref * 1e6:.4g}", file=out)

    # PLOT
    _, cycles, trace, errors = runs[[run_key for run_key, _, _, _ in runs].index(key)]
    released = next((cycle for cycle, row in enumerate(trace) if row[0] == 5), len(trace))
    shown = [math.nan if cycle < released else value * 1e12 for cycle, value in enumerate(errors)]
    title = (f"Model start-up, {blocks.get('corner', '?')}, N = {key[0]}, start phase "
             f"{key[1]}/{LOCK_PHASES}: lock_time "
             + ("not reached" if cycles is None else f"{cycles / fref * 1e6:.2f} \u00b5s"))
    plots.startup(trace, shown, fref, png, title, lengths.get(key),
                  source=f"Generated by python3 model/run.py startup {blocks_path} {noise_path} {png}")
    return failures


# STEP RESPONSE
START_KEYS = ("error_s", "freq_error_hz", "step_s", "step_after", "cycles")
STATE_KEYS = ("word", "code", "kp", "ki", "gear")       # checked against the replay when given
STRAPS = ("band", "integ", "kp", "ki", "mode", "n", "skip")
REPLAY_COLUMNS = ("bb_in", "falls", "word", "code", "kpen", "ki", "gear")
COUNTS = (0, 0x3FF)


def replay_rows(start, path):
    rows = start.get("replay")
    if not isinstance(rows, list) or not rows:
        raise loop.ParameterError(f"{path}: replay must list the run's cycles up to the start")
    # Rows hold the run's outputs to check, or only bb_in and falls for a start from reset
    # that is not checked against the run.
    width = len(rows[0]) if isinstance(rows[0], list) and len(rows[0]) == 2 else len(REPLAY_COLUMNS)
    checked = []
    for cycle, row in enumerate(rows):
        if (not isinstance(row, list) or len(row) != width
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v == int(v) for v in row)
                or row[0] not in (0, 1) or row[1] < 0):
            raise loop.ParameterError(f"{path}: replay row {cycle} {row!r} is not "
                                      + " ".join(REPLAY_COLUMNS[:width]))
        checked.append(tuple(int(v) for v in row))
    return checked


def port_state(port):
    parts = (port.regs, port.seq, port.dlf, port.pico, port.dsm)
    return tuple(tuple(getattr(part, name) for name in type(part).__slots__) for part in parts) + (port.code,)


def replay(straps, rows, count, codes=None):
    """The logic port from reset through the run's cycles, each edge given the decision and
    the divider's falling edges that the run's logic took there. The port's outputs after
    every edge must equal the run's where the rows hold them. codes, when given, gets the
    port's DAC code after every edge."""
    import logic as logic_module

    port = logic_module.Logic(straps)
    for cycle, (bb_in, falls, *recorded) in enumerate(rows):
        out = port.cycle(bb_in, count, falls)
        if codes is not None:
            codes.append(out.code)
        got = (out.word, out.code, out.kpen, out.ki, out.gear)
        if recorded and got != tuple(recorded):
            names = REPLAY_COLUMNS[2:]
            raise RunFailure(f"replay, cycle {cycle}: the logic port gives "
                             + ", ".join(f"{name} {value}" for name, value in zip(names, got))
                             + " where the run has "
                             + ", ".join(f"{name} {value}" for name, value in zip(names, recorded)))
    return port


def follow(port, count):
    """The port as a kernel for loop.Closed, one edge a send."""
    out = port.out
    while True:
        bb = yield out.code, out.kpen, out.word_full, out.kp, out.ki, out.gear
        port.cycle_fast(bb, count, True)


def step_sequence(blocks, start, rows, count):
    cycles = int(start["cycles"])
    after = int(start["step_after"])
    straps = {key: int(start["strap_" + key]) for key in STRAPS}
    codes = []
    port = replay(straps, rows, count, codes)
    out = port.out
    at_start = {"word": out.word, "code": out.code, "kp": out.kpen, "ki": out.ki, "gear": out.gear}
    for key, value in at_start.items():
        if key in start and int(start[key]) != value:
            raise RunFailure(f"the replayed logic has {key} {value} at the start, the start file {int(start[key])}")

    # DCO at the start band, freq_error_hz off N fref at DAC code freq_code (the start word
    # when not given)
    band = int(start.get("band", blocks["band"]))
    dco = loop.Dco(blocks)
    slope = (dco.high[band] - dco.low[band]) / 255.0
    base = blocks["n"] * blocks["fref_hz"] + start["freq_error_hz"] - slope * frequency_code(start)
    local = dict(blocks, band=band, tuning={band: (base, base + 255.0 * slope)})

    # DAC lag carried through the replayed codes from the strap code
    offset = blocks["bbpd_offset_s"]
    closed = loop.Closed(local, follow(port, count), start["error_s"] + offset)
    low, slope, beta = closed.loop.low, closed.loop.slope, closed.loop.beta
    lagged = low + slope * straps["integ"]
    for code in codes[:-1]:
        target = low + slope * code
        lagged = target + (lagged - target) * beta
    closed.lagged = lagged

    quiet = loop.Quiet(cycles)
    shift = np.zeros(cycles)
    shift[after + 1:] = start["step_s"]
    quiet.ref = shift
    trace = []
    closed.run(quiet, cycles, record_from=cycles, trace=trace)
    lines = [(cycle, (error - moved - offset) * 1e12, int(bbq), word_now >> 12, kpen)
             for (cycle, error, bbq, _, kpen, word_now, _, _, _), moved in zip(trace, shift)]
    return lines, port_state(port)


def frequency_code(start):
    return float(start["freq_code"] if "freq_code" in start else start["word"])


def step_response(blocks_path, start_path, out=sys.stdout):
    """Noiseless model from a transistor run's state at its cycle step_after, one line a cycle.

    The logic port is replayed from reset with the run's straps on the run's own decisions up
    to the start, so it starts with the run's word and fraction, modulator, gear, kp and ki.
    From there the port takes the model's decisions. error_s is the edge difference less the
    BBPD offset, and so is every printed error. The DCO is freq_error_hz off N fref at DAC
    code freq_code, or at the code equal to word, and follows the band's tuning slope from
    there, behind the DAC lag. The reference edge is step_s later in every cycle after
    step_after. The trace holds no ripple count, so the run is made with two counts and fails
    when they differ.

    A start from reset (a lock run's cycle 0) replays only the strap-loading decision and the
    divider's falls, as rows of bb_in and falls, and may leave out the state keys, which are
    checked against the replayed logic where given.
    """
    blocks = loop.read_blocks(blocks_path)
    start = loop.read_json(start_path, START_KEYS + tuple("strap_" + key for key in STRAPS))
    if int(start["cycles"]) < 1 or int(start["step_after"]) < 0:
        raise loop.ParameterError(f"{start_path}: cycles or step_after out of range")
    for key in STATE_KEYS + ("freq_code",):
        if key in start:
            loop._number(start, key, start_path)
    if "freq_code" not in start and "word" not in start:
        raise loop.ParameterError(f"{start_path}: neither freq_code nor word gives the code of freq_error_hz")
    if not (0 <= int(start.get("code", 0)) <= 255 and 1 <= int(start.get("word", 1)) <= 253
            and 0.0 <= frequency_code(start) <= 255.0):
        raise loop.ParameterError(f"{start_path}: word, code or freq_code out of range")
    rows = replay_rows(start, start_path)
    runs = [step_sequence(blocks, start, rows, COUNTS[0])]
    for count in COUNTS[1:]:
        try:
            runs.append(step_sequence(blocks, start, rows, count))
        except RunFailure as error:
            raise RunFailure(f"the logic read the ripple count, which the trace does not hold ({error})") from error
    if any(run != runs[0] for run in runs[1:]):
        raise RunFailure("the logic read the ripple count, which the trace does not hold")
    for cycle, error, bbq, word, kpen in runs[0][0]:
        print(f"{cycle} {error:.3f} {bbq} {word} {kpen}", file=out)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="SAIRO loop model")
    commands = parser.add_subparsers(dest="command", required=True)
    figures_parser = commands.add_parser("figures", help="model figures at one corner")
    figures_parser.add_argument("blocks", type=pathlib.Path)
    figures_parser.add_argument("noise", type=pathlib.Path)
    figures_parser.add_argument("--step", action="append", default=[], metavar="FIELD=VALUE",
                                help="STEP or LOCKCFG field other than its reset value (studies only)")
    figures_parser.add_argument("--workers", type=int, default=WORKERS,
                                help=f"seed pairs run side by side (default {WORKERS})")
    figures_parser.add_argument("--kp-target", type=int, default=None, metavar="SIXTYFOURTHS",
                                help="lag-1 target of PICO's kp other than the logic's (studies only)")
    plots_parser = commands.add_parser("plots", help="lock from reset at the worst start, as a PNG")
    plots_parser.add_argument("blocks", type=pathlib.Path)
    plots_parser.add_argument("noise", type=pathlib.Path)
    plots_parser.add_argument("png", type=pathlib.Path)
    startup_parser = commands.add_parser("startup", help="start-up step lengths and the slowest start as a PNG")
    startup_parser.add_argument("blocks", type=pathlib.Path)
    startup_parser.add_argument("noise", type=pathlib.Path)
    startup_parser.add_argument("png", type=pathlib.Path)
    step_parser = commands.add_parser("step", help="phase-step response from a start state")
    step_parser.add_argument("blocks", type=pathlib.Path)
    step_parser.add_argument("start", type=pathlib.Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "figures":
            fields = {}
            for item in args.step:
                name, _, value = item.partition("=")
                if name not in loop.RESET_STEP or not value.isdigit():
                    raise loop.ParameterError(f"--step {item}: unknown field or value")
                fields[name] = int(value)
            global KP_TARGET
            KP_TARGET = args.kp_target
            if args.workers < 1:
                raise loop.ParameterError(f"--workers {args.workers}: at least one")
            failures = figures(args.blocks, args.noise, fields, workers=args.workers)
        elif args.command == "plots":
            failures = plot_lock(args.blocks, args.noise, args.png)
        elif args.command == "startup":
            failures = startup(args.blocks, args.noise, args.png)
        else:
            step_response(args.blocks, args.start)
            failures = []
    except (loop.ParameterError, RunFailure, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
