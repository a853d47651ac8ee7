import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import logic  # noqa: E402
import loop  # noqa: E402
import run  # noqa: E402

# TRACE COLUMNS
REF_COLUMNS = ("edge", "time_s", "rst_n", "bb", "cnt", "falls", "state", "lock", "band", "code", "word",
               "kpen", "kp", "ki", "gear", "div_rst", "running", "freq_hz", "lagged_hz", "cycles")
REAL_COLUMNS = ("time_s", "freq_hz", "lagged_hz", "cycles")
STRAPS = ("band", "integ", "kp", "ki", "mode", "n", "skip")
CHECKED = ("state", "lock", "band", "code", "word", "kpen", "kp", "ki", "gear", "div_rst")

# LIMITS
# The bench's DCO takes a new code at the reference edge and runs its P bank through the
# first cycle after the divider release, where the loop model moves the code at the divider
# edge and leaves the P bank out of that cycle. Near the end of the gear the two edges may
# then stand a fraction of a picosecond apart on either side of the detector's threshold,
# which moves the end of the gear by a few cycles. The integral word dithers by about one
# LSB in lock, and the step response of a correct model stays within 1 % of the step.
LOCK_TOLERANCE_CYCLES = 20
WORD_TOLERANCE_LSB = 4
STEP_TOLERANCE_PCT = 5.0


class TraceError(ValueError):
    pass


# TRACE
def _number(text, what, integer):
    try:
        value = int(text) if integer else float(text)
    except ValueError:
        raise TraceError(f"{what}: {text!r} is not a number") from None
    if not integer and not math.isfinite(value):
        raise TraceError(f"{what}: {text!r} is not finite")
    return value


def read_trace(path):
    """The bench's trace: its settings, one record a reference edge, the divider's rising
    edges, the DCO's start and each divider release with the first DCO edge after it."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TraceError(f"{path}: {error.strerror}") from None
    if not lines:
        raise TraceError(f"{path}: empty")
    head = lines[0].split()
    if not head or len(head) % 2 or head[0] != "corner":
        raise TraceError(f"{path}: the first line is not the bench's settings")
    settings = dict(zip(head[::2], head[1::2]))
    trace = {"corner": settings["corner"], "refs": [], "divs": [], "starts": [], "releases": []}
    for key in STRAPS + ("step_after",):
        if key not in settings:
            raise TraceError(f"{path}: the settings have no {key}")
        trace[key] = _number(settings[key], f"{path}: {key}", True)
    for key in ("period_s", "step_s"):
        trace[key] = _number(settings.get(key, ""), f"{path}: {key}", False)

    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        where = f"{path}, line {number}"
        if not fields:
            raise TraceError(f"{where}: blank")
        kind = fields[0]
        if kind == "ref":
            if len(fields) != len(REF_COLUMNS) + 1:
                raise TraceError(f"{where}: {len(fields) - 1} fields, not {len(REF_COLUMNS)}")
            record = {}
            for name, text in zip(REF_COLUMNS, fields[1:]):
                if text == "x" and name in ("cnt", "bb"):
                    record[name] = None
                else:
                    record[name] = _number(text, f"{where}: {name}", name not in REAL_COLUMNS)
            refs = trace["refs"]
            if refs and record["edge"] != refs[-1]["edge"] + 1:
                raise TraceError(f"{where}: edge {record['edge']} follows edge {refs[-1]['edge']}")
            if record["edge"] >= 1 and (record["cnt"] is None or record["bb"] is None):
                raise TraceError(f"{where}: bb or cnt unknown after reset")
            refs.append(record)
        elif kind in ("div", "start") and len(fields) == 2:
            trace[kind + "s"].append(_number(fields[1], where, False))
        elif kind == "release" and len(fields) == 2:
            trace["releases"].append([_number(fields[1], where, False), None, None])
        elif kind == "ph0" and len(fields) == 3:
            if not trace["releases"] or trace["releases"][-1][1] is not None:
                raise TraceError(f"{where}: a first DCO edge without a release before it")
            trace["releases"][-1][1:] = [_number(fields[1], where, False), _number(fields[2], where, False)]
        else:
            raise TraceError(f"{where}: unread line {line!r}")
    if not trace["refs"] or trace["refs"][0]["edge"] > -1:
        raise TraceError(f"{path}: the edges do not start with two or more in reset")
    if any(record["rst_n"] != (record["edge"] >= 1) for record in trace["refs"]):
        raise TraceError(f"{path}: rst_n is not low up to edge 0 and high after it")
    if len(trace["starts"]) != 1:
        raise TraceError(f"{path}: the DCO started {len(trace['starts'])} times")
    return trace


def edge(trace, index):
    """The record of reference edge index (0 is the last edge in reset)."""
    refs = trace["refs"]
    position = index - refs[0]["edge"]
    if not 0 <= position < len(refs):
        raise TraceError(f"the trace has no reference edge {index}")
    return refs[position]


# EDGE DIFFERENCES
def edge_differences(ref_times, div_times, period):
    """Each divider rising edge less the reference edge that it falls within half a period
    of (s), NaN where none does. Both lists must rise."""
    ref_times = np.asarray(ref_times, float)
    div_times = np.asarray(div_times, float)
    for name, times in (("reference", ref_times), ("divider", div_times)):
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise TraceError(f"the {name} edge times are not a list of finite numbers")
        if np.any(np.diff(times) <= 0.0):
            raise TraceError(f"the {name} edge times do not rise")
    if not period > 0.0:
        raise TraceError(f"period {period} is not positive")
    half = period / 2.0
    differences = np.full(ref_times.size, np.nan)
    if div_times.size == 0:
        return differences
    nearest = np.searchsorted(div_times, ref_times)
    for index, (time, after) in enumerate(zip(ref_times, nearest)):
        best = math.nan
        for candidate in (after - 1, after):
            if 0 <= candidate < div_times.size:
                difference = div_times[candidate] - time
                if -half <= difference < half and not abs(difference) >= abs(best):
                    best = difference
        differences[index] = best
    return differences


def traced_errors(trace, first, count):
    """Edge differences at reference edges first to first + count - 1, to the edges as the
    bench placed them."""
    times = [edge(trace, index)["time_s"] for index in range(first, first + count)]
    return edge_differences(times, trace["divs"], trace["period_s"])


def bench_lock(trace, cycles):
    """Lock time in cycles of the bench from reset (None when not locked), judged as the loop
    model judges its own: edges 1 to cycles, with the edge differences and the lock pin."""
    errors = traced_errors(trace, 1, cycles)
    locks = np.array([bool(edge(trace, index)["lock"]) for index in range(1, cycles + 1)])
    return run.lock_time(errors, locks)


def window(decisions):
    """Cycles judged after a step: up to the cycle before the first change of the decision."""
    decisions = list(decisions)
    if any(value not in (0, 1, True, False) for value in decisions):
        raise TraceError(f"the decisions {decisions!r} are not all 0 or 1")
    count = 1
    while count < len(decisions) and decisions[count] == decisions[0]:
        count += 1
    if count >= len(decisions):
        raise TraceError(f"the decision holds over all {len(decisions)} cycles, so the slew does not end")
    if count < 3:
        raise TraceError(f"the decision changes at cycle {count}, which leaves no slew to judge")
    return count


def step_share(reference, other, step_s, count):
    """Largest difference over the first count cycles as a share of the step, in percent."""
    if step_s == 0.0:
        raise TraceError("the step is zero")
    reference = np.asarray(reference, float)[:count]
    other = np.asarray(other, float)[:count]
    if reference.size < count or other.size < count:
        raise TraceError(f"fewer than the {count} judged cycles")
    differences = np.abs(other - reference)
    if not np.all(np.isfinite(differences)):
        raise TraceError("a judged edge difference is missing")
    return float(differences.max() / abs(step_s) * 100.0)


# LOOP MODEL RUNS
def quiet(noise):
    """The noise file's sources, all set to zero, since the packaged model is noiseless."""
    return dict(noise, ring_white_s2_per_s=0.0, ring_flicker_corner_hz=0.0, bbpd_noise_s=0.0,
                ref_floor_dbc=-math.inf)


def straps_of(trace):
    return {key: trace[key] for key in STRAPS}


def start_phase(trace):
    """The DCO phase at the last divider release, as the loop model takes it: the wait for
    the first DCO edge in cycles of the frequency over the release cycle."""
    releases = [row for row in trace["releases"] if row[1] is not None]
    if not releases:
        raise TraceError("the trace has no divider release with a DCO edge after it")
    release_s, first_s, freq_hz = releases[-1]
    phase = (first_s - release_s) * freq_hz
    if not 0.0 <= phase < 1.0:
        raise TraceError(f"the first DCO edge comes {phase:.3f} cycles after the release")
    return phase


def model_lock(blocks, noise, trace, cycles):
    """The loop model from reset with the trace's straps and DCO phase at the last reset edge
    and divider release. Returns the edge differences, lock flags, ripple counts and outputs
    (band, word) of edges 1 to cycles."""
    divide = trace["n"]
    if divide % 2:
        raise TraceError("the prescaler alignment is set for an even N only")
    logic_port, writes = run.new_logic(logic, straps_of(trace), None)
    streams = loop.Noise(quiet(noise), blocks["fref_hz"], cycles, run.SEED_LOCK + divide)
    acquisition = loop.Acquisition(blocks, logic_port, streams, start_phase(trace), writes=writes)

    # The bench's DCO runs from the first reset edge, so its divider and prescaler are
    # already that far on at the last one.
    theta = edge(trace, 0)["cycles"]
    acquisition.phase = (theta % divide) / divide
    acquisition.prescale = (theta % 2.0) / 2.0

    errors, locks, counts, outputs = [], [], [], []
    for _ in range(cycles):
        acquisition.step()
        out = logic_port.out
        errors.append(math.nan if acquisition.held else acquisition.wrapped_error())
        locks.append(bool(out.lock))
        counts.append(acquisition.count & 0x3FF)
        outputs.append((out.band, out.word_full))
    return np.array(errors), np.array(locks), counts, outputs


def replay(trace, last):
    """The logic port through edges 1 to last on the inputs that the bench's logic took,
    checked against the bench's outputs after every edge."""
    port = logic.Logic(straps_of(trace))
    for index in range(1, last + 1):
        record = edge(trace, index)
        out = port.cycle(record["bb"], record["cnt"], record["falls"])
        got = {"state": out.state, "lock": out.lock, "band": out.band, "code": out.code,
               "word": out.word_full, "kpen": out.kpen, "kp": out.kp, "ki": out.ki, "gear": out.gear,
               "div_rst": out.div_rst}
        for name in CHECKED:
            if int(got[name]) != record[name]:
                raise TraceError(f"edge {index}: the logic port has {name} {int(got[name])}, "
                                 f"the bench's logic {record[name]}")
    return port


def model_step(blocks, trace, cycles):
    """The loop model from the bench's state at the edge before the step, through cycles
    edges after it. Returns the edge differences to the moved reference and the decisions
    of those edges."""
    start = trace["step_after"]
    port = replay(trace, start)
    streams = loop.Quiet(cycles + 1)
    shift = np.zeros(cycles + 1)
    shift[1:] = trace["step_s"]
    streams.ref = shift
    acquisition = loop.Acquisition(blocks, port, streams, 0.0)
    record = edge(trace, start)
    error = traced_errors(trace, start, 1)[0]
    if math.isnan(error):
        raise TraceError(f"no divider edge near reference edge {start}, where the step starts")
    divide = 2 * port.out.m + port.out.sw
    acquisition.error = error
    acquisition.lagged = edge(trace, start - 1)["lagged_hz"]
    acquisition.phase = -error * record["freq_hz"] / divide
    acquisition.prescale = acquisition.phase * port.out.m
    acquisition.count = record["cnt"]
    errors, decisions = [], []
    for cycle in range(cycles + 1):
        decision = acquisition.step()
        if cycle >= 1:
            decisions.append(int(decision))
        if cycle < cycles:
            errors.append(acquisition.error - trace["step_s"])
    return np.array(errors), decisions


# COMPARISON
def compare(trace_path, blocks_path, noise_path, step_cycles=60):
    """Figures of the comparison and the failures, each a line of text."""
    blocks = loop.read_blocks(blocks_path)
    noise = loop.read_noise(noise_path)
    trace = read_trace(trace_path)
    if trace["corner"] != blocks.get("corner", trace["corner"]):
        raise TraceError(f"the trace is of corner {trace['corner']}, the blocks of {blocks['corner']}")
    if abs(trace["period_s"] * blocks["fref_hz"] - 1.0) > 1e-9:
        raise TraceError(f"the bench's reference period {trace['period_s']} s is not 1 / fref_hz of the blocks")
    cycles = run.LOCK_CYCLES
    if trace["step_after"] < cycles + 1:
        raise TraceError(f"the step after edge {trace['step_after']} falls inside the lock run")
    figures = {}
    failures = []

    # Lock from reset
    errors, locks, counts, outputs = model_lock(blocks, noise, trace, cycles)
    model_cycles = run.lock_time(errors, locks)
    bench_cycles = bench_lock(trace, cycles)
    figures["start_phase"] = start_phase(trace)
    figures["model_lock_cycles"] = model_cycles
    figures["packaged_lock_cycles"] = bench_cycles
    if model_cycles is None or bench_cycles is None:
        failures.append(f"lock from reset: model {model_cycles}, packaged model {bench_cycles} cycles")
    else:
        figures["lock_difference_cycles"] = bench_cycles - model_cycles
        if abs(bench_cycles - model_cycles) > LOCK_TOLERANCE_CYCLES:
            failures.append(f"lock from reset: packaged model {bench_cycles} cycles, model {model_cycles}, "
                            f"more than {LOCK_TOLERANCE_CYCLES} apart")
    end = edge(trace, cycles)
    model_band, model_word = outputs[-1]
    figures["model_band_word"] = (model_band, model_word / 4096.0)
    figures["packaged_band_word"] = (end["band"], end["word"] / 4096.0)
    if end["band"] != model_band or abs(end["word"] - model_word) / 4096.0 > WORD_TOLERANCE_LSB:
        failures.append(f"at edge {cycles}: packaged model band {end['band']}, word {end['word'] / 4096.0:.2f}; "
                        f"model band {model_band}, word {model_word / 4096.0:.2f}")
    # Ripple counts read in the searches, at edges that follow a search state
    searched = [index for index in range(1, cycles + 1) if edge(trace, index - 1)["state"] in (1, 2, 3)]
    figures["search_count_mismatches"] = sum(1 for index in searched
                                             if counts[index - 1] != edge(trace, index)["cnt"])

    # Reference phase step in lock
    try:
        model_errors, decisions = model_step(blocks, trace, step_cycles)
        first = trace["step_after"] + 1
        bench_step = traced_errors(trace, first, step_cycles)
        judged = window(decisions)
        share = step_share(model_errors, bench_step, trace["step_s"], judged)
    except TraceError as error:
        failures.append(f"phase step: {error}")
    else:
        figures["step_judged_cycles"] = judged
        figures["step_err_pct"] = share
        if share > STEP_TOLERANCE_PCT:
            failures.append(f"phase step: {share:.2f} % of the step apart over {judged} cycles, "
                            f"more than {STEP_TOLERANCE_PCT} %")
    return figures, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="SAIRO packaged model against the loop model")
    parser.add_argument("trace", type=pathlib.Path)
    parser.add_argument("blocks", type=pathlib.Path)
    parser.add_argument("noise", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        figures, failures = compare(args.trace, args.blocks, args.noise)
    except (TraceError, loop.ParameterError, run.RunFailure) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(f"packaged model ({args.trace}) against the noiseless loop model ({args.blocks})")
    for name, value in figures.items():
        text = f"{value:.4g}" if isinstance(value, float) else f"{value}"
        print(f"{name} = {text}")
    for failure in failures:
        print(f"compare: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
