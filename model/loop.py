import json
import math
import pathlib

import numpy as np

import logic

# PARAMETER FILES
BLOCK_KEYS = (
    "fref_hz", "n", "f_target_hz", "band", "integ", "band_step_hz", "integ_lsb_hz", "integ_codes",
    "band_step_lsb", "tuning", "p_unit_s", "vr_tau_s", "bbpd_offset_s", "div_delay_s",
    "dfdt_hz_per_k", "dfdvdd_hz_per_v", "vdd", "temp",
)
NOISE_KEYS = ("ring_white_s2_per_s", "ring_flicker_corner_hz", "bbpd_noise_s", "ref_floor_dbc")


class ParameterError(ValueError):
    pass


def _number(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{path}: {key} is missing or not a finite number")
    return float(value)


def read_json(path, keys):
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from error
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: not a JSON object")
    values = dict(data)
    for key in keys:
        if key == "tuning":
            continue
        values[key] = _number(data, key, path)
    return values


FAR_KEYS = ("temp", "integ_lsb_hz", "band_step_hz", "band_step_lsb", "p_unit_s", "vr_tau_s", "dfdt_hz_per_k")


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _tuning(rows, path, what="tuning"):
    if not isinstance(rows, list) or len(rows) < 2:
        raise ParameterError(f"{path}: {what} must list at least two bands")
    table = {}
    for row in rows:
        if (not isinstance(row, list) or len(row) != 3 or not all(_finite(v) for v in row)
                or row[0] != int(row[0]) or not 0 <= row[0] <= 63 or row[2] <= row[1]):
            raise ParameterError(f"{path}: {what} row {row!r} is not [band 0..63, f0, f255 above f0]")
        table[int(row[0])] = (float(row[1]), float(row[2]))
    return table


def _optional_blocks(blocks, path):
    """The model bench's extra measurements, checked where present: the worst mismatch seed's
    band step errors at the carries and the DCO at the far end of the temperature range."""
    if "band_step_errors" in blocks:
        rows = blocks["band_step_errors"]
        if not isinstance(rows, list) or not rows:
            raise ParameterError(f"{path}: band_step_errors must list [carry, lsb, hz] rows")
        errors = []
        for row in rows:
            if (not isinstance(row, list) or len(row) != 3 or not all(_finite(v) for v in row)
                    or row[0] != int(row[0]) or not 1 <= row[0] <= 63):
                raise ParameterError(f"{path}: band step error {row!r} is not [carry 1..63, lsb, hz]")
            errors.append((int(row[0]), float(row[1]), float(row[2])))
        if len({carry for carry, _, _ in errors}) != len(errors):
            raise ParameterError(f"{path}: band_step_errors names a carry twice")
        blocks["band_step_errors"] = errors
    if "mismatch_seed" in blocks:
        seed = blocks["mismatch_seed"]
        if not _finite(seed) or seed != int(seed) or seed < 1:
            raise ParameterError(f"{path}: mismatch_seed {seed!r} is not a positive whole number")
    if "far" in blocks:
        far = blocks["far"]
        if not isinstance(far, dict):
            raise ParameterError(f"{path}: far is not an object")
        for key in FAR_KEYS:
            far[key] = _number(far, key, f"{path} far")
        far["tuning"] = _tuning(far.get("tuning"), path, "far tuning")
        if far["temp"] == blocks["temp"] or far["p_unit_s"] == 0.0:
            raise ParameterError(f"{path}: far end at the corner's own temperature, or a zero P unit")


def read_blocks(path):
    blocks = read_json(path, BLOCK_KEYS)
    blocks["tuning"] = _tuning(blocks.get("tuning"), path)
    table = blocks["tuning"]
    if int(blocks["band"]) not in table:
        raise ParameterError(f"{path}: band {int(blocks['band'])} has no tuning row")
    if blocks["p_unit_s"] == 0.0 or blocks["fref_hz"] <= 0 or blocks["integ_codes"] != 256:
        raise ParameterError(f"{path}: p_unit_s is zero, fref_hz not positive or integ_codes not 256")
    if blocks["n"] not in range(12, 17) or not 0 <= blocks["integ"] <= 255 or blocks["vr_tau_s"] < 0:
        raise ParameterError(f"{path}: n outside 12..16, integ outside 0..255 or vr_tau_s negative")
    _optional_blocks(blocks, path)
    return blocks


def read_noise(path):
    noise = read_json(path, NOISE_KEYS)
    if noise["ring_white_s2_per_s"] < 0 or noise["bbpd_noise_s"] < 0 or noise["ring_flicker_corner_hz"] < 0:
        raise ParameterError(f"{path}: a noise figure is negative")
    return noise


# REGISTER RESET VALUES
# The STEP and LOCKCFG fields as sairo_regs resets them, from the logic port
RESET_STEP = {**logic.step_fields(logic.STEP_RESET), **logic.lockcfg_fields(logic.LOCKCFG_RESET)}
RESET_KP = 64
RESET_KI = 64


# DCO
class Dco:
    """Frequency from band and integral code, linear in the code between the measured ends.

    Bands without a measured row (the band search visits bands far from the target) are
    interpolated, or extrapolated along the two nearest measured bands, so that the search
    reads them fast or slow. steps, (carry, hz) pairs, add an error to the step into each
    carry's band, which moves that band and every band above it.
    """

    def __init__(self, blocks, steps=()):
        bands = sorted(blocks["tuning"])
        low = np.array([blocks["tuning"][band][0] for band in bands])
        high = np.array([blocks["tuning"][band][1] for band in bands])
        every = np.arange(64)
        self.low = self._fill(every, bands, low)
        self.high = self._fill(every, bands, high)
        for carry, hz in steps:
            self.low[carry:] += hz
            self.high[carry:] += hz
        self.measured = set(bands)

    @staticmethod
    def _fill(every, bands, values):
        if len(bands) == 1:
            return np.full(every.size, values[0])
        filled = np.interp(every, bands, values)
        below = every < bands[0]
        above = every > bands[-1]
        filled[below] = values[0] + (every[below] - bands[0]) * (values[1] - values[0]) / (bands[1] - bands[0])
        filled[above] = values[-1] + (every[above] - bands[-1]) * (values[-1] - values[-2]) / (bands[-1] - bands[-2])
        return filled

    def frequency(self, band, code):
        return self.low[band] + (self.high[band] - self.low[band]) * (np.asarray(code) / 255.0)


# NOISE SOURCES
def ring_increments(rng, count, white_s2_per_s, corner_hz, fref):
    """Ring timing increments a reference cycle, white FM plus 1/f FM below the corner.

    The sequence is shaped in one FFT, so flicker below fref/count is left out; the loop's
    integral path removes that part anyway.
    """
    sigma = math.sqrt(white_s2_per_s / fref)
    white = rng.standard_normal(count)
    if corner_hz <= 0.0:
        return sigma * white
    spectrum = np.fft.rfft(white)
    frequency = np.fft.rfftfreq(count, 1.0 / fref)
    frequency[0] = frequency[1]
    spectrum *= np.sqrt(1.0 + corner_hz / frequency)
    return sigma * np.fft.irfft(spectrum, count)


def ref_sigma(floor_dbc, fref):
    """Reference edge jitter from a white floor taken out to half the reference frequency."""
    phase = math.sqrt(2.0 * 10.0 ** (floor_dbc / 10.0) * fref / 2.0)
    return phase / (2.0 * math.pi * fref)


SEEDS = {"ring": 1, "reference": 2, "detector": 3}


class Noise:
    """Fixed-seed noise streams of one run; runs given the same seed see the same noise."""

    def __init__(self, noise, fref, count, seed, corner_hz=None):
        corner = noise["ring_flicker_corner_hz"] if corner_hz is None else corner_hz
        ring_rng = np.random.default_rng([seed, SEEDS["ring"]])
        ref_rng = np.random.default_rng([seed, SEEDS["reference"]])
        detector_rng = np.random.default_rng([seed, SEEDS["detector"]])
        self.ring = ring_increments(ring_rng, count, noise["ring_white_s2_per_s"], corner, fref)
        self.ref = ref_sigma(noise["ref_floor_dbc"], fref) * ref_rng.standard_normal(count)
        self.detector = noise["bbpd_noise_s"] * detector_rng.standard_normal(count)


class Quiet:
    """No noise, for the step response and the scripted tests."""

    def __init__(self, count):
        self.ring = np.zeros(count)
        self.ref = self.ring
        self.detector = self.ring


# LOOP FILTER, PICO AND DSM
WORD_MIN = 1 << 12
WORD_MAX = (253 << 12) | 0xFFF
KP_FRAC = logic.Pico.KP_FRAC
KI_FRAC = 16
WINDOW = 4096


def kernel(integ, kp, ki, calibrate, step=None, ki_frozen=False, gear=True, code=None,
           kp_target=None):
    """Track and calibrate modes of sairo_dlf, sairo_pico and sairo_dsm, one edge a send.

    A generator: the first next() gives the outputs held from reset, and each send(bb) the
    outputs registered at the next reference edge, as (code, kpen, word, kp, ki, gear). The
    sequencer is not part of it, so force_word, load, hold and restart never occur here.
    ki_frozen keeps ki at its preset for the Kp-only cases; the logic has no such mode.
    gear and code replace the reset's for a start from a recorded state. kp_target is the
    lag-1 target of kp in 64ths, the logic's own when None; other values are studies. The
    whole P bank on a long run, which the sequencer asks for in lock, is applied from the
    end of the gear, so the kernel differs from the logic only on a long run inside the
    sequencer's verify window.
    """
    step = dict(RESET_STEP, **(step or {}))
    kp_rate = step["kp_rate"]
    ki_rate = step["ki_rate"]
    gear_step = step["gear_step"] << 12
    ki_ratio = step["ki_ratio"]
    ceiling = step["kp_ceiling"] or 1
    gear_changes = step["gear_changes"]
    gear_limit = step["gear_limit"]
    lol_run = step["lol_run"]
    kp_target = logic.Pico.KP_TARGET if kp_target is None else kp_target
    kp_increment = 1 << (KP_FRAC - kp_rate)
    kp_bias = kp_target << (KP_FRAC - 6 - kp_rate)
    kp_increment_up = kp_increment - kp_bias
    kp_increment_down = kp_increment + kp_bias
    ki_increment = 1 << (KI_FRAC - (6 + kp_rate + ki_rate))

    # Reset state
    kp_default = min(max(int(kp), 1), 127)
    ki_default = min(max(int(ki), 1), min(kp_default << (ki_ratio + 2), 1023))
    kp_start = (kp_default << KP_FRAC) | (1 << (KP_FRAC - 1))
    ki_start = (ki_default << KI_FRAC) | (1 << (KI_FRAC - 1))
    kp_acc = kp_start
    ki_acc = ki_start
    word = (min(max(int(integ), 1), 253) << 12) | 0x800
    code = word >> 12 if code is None else int(code)
    acc1 = acc2 = carry2_last = 0
    gear = bool(gear)
    history = []                   # gear samples, newest last, at most 7
    cycles = 0
    kpen = 127 if gear else kp_default
    bb_1 = bb_2 = False
    run = 0                        # equal decisions in a row since the gear ended
    kp_updates = ki_updates = kp_tally = ki_tally = 0
    failed = False

    while True:
        kp = kp_acc >> KP_FRAC
        ki = ki_acc >> KI_FRAC
        bb = yield code, kpen, word, kp, ki, gear
        bb = bool(bb)

        # Integral word
        move = gear_step if gear else ki
        if bb:
            word_next = word - move
            if word_next < WORD_MIN:
                word_next = WORD_MIN
        else:
            word_next = word + move
            if word_next > WORD_MAX:
                word_next = WORD_MAX

        # Gear closure
        gear_next = gear
        if gear:
            samples = history + [bb]
            changes = sum(1 for a, b in zip(samples, samples[1:]) if a != b)
            period_four = len(samples) == 8 and all(a != b for a, b in zip(samples, samples[2:]))
            if changes >= gear_changes or period_four or cycles + 1 >= gear_limit:
                gear_next = False
            history = samples[-7:]
            cycles = (cycles + 1) & 0x3FF
        elif history:
            history = []
            cycles = 0

        # Run of equal decisions
        if gear:
            run = 0
        elif run and bb == bb_1:
            run = min(run + 1, 255)
        else:
            run = 1
        long_run = not gear and lol_run != 255 and run > lol_run >> 1

        # PICO
        kp_up = bb == bb_1
        ki_up = bb == bb_2
        active = calibrate and not gear and not failed
        kp_move = kp_acc
        ki_move = ki_acc
        if active:
            if kp_up:
                kp_move = kp_acc + kp_increment_up
            else:
                kp_move = kp_acc - kp_increment_down if kp_acc > kp_increment_down else 0
            if not ki_frozen:
                if ki_up:
                    ki_move = ki_acc + ki_increment
                else:
                    ki_move = ki_acc - ki_increment if ki_acc > ki_increment else 0
        ki_top = kp << (ki_ratio + 2)
        if ki_top > 1023:
            ki_top = 1023
        ki_high = (ki_top << KI_FRAC) | 0xFFFF
        kp_high = (max(kp, ceiling) << KP_FRAC) | ((1 << KP_FRAC) - 1)
        kp_next = 1 << KP_FRAC if kp_move < 1 << KP_FRAC else kp_high if kp_move > kp_high else kp_move
        ki_next = 1 << KI_FRAC if ki_move < 1 << KI_FRAC else ki_high if ki_move > ki_high else ki_move

        # Calibration failure, judged on a signed tally while a code sits at its rail
        if active:
            kp_rail = kp == 1
            ki_rail = ki == 1 or ki == 1023
            fail_now = False
            if kp_rail:
                tally = kp_tally + (-1 if kp_up else 1)
                if kp_updates == WINDOW - 1:
                    fail_now = tally > 0
                    kp_updates = kp_tally = 0
                else:
                    kp_updates += 1
                    kp_tally = tally
            else:
                kp_updates = kp_tally = 0
            if ki_rail:
                toward = (not ki_up) if ki == 1 else ki_up
                tally = ki_tally + (1 if toward else -1)
                if ki_updates == WINDOW - 1:
                    fail_now = fail_now or tally > 0
                    ki_updates = ki_tally = 0
                else:
                    ki_updates += 1
                    ki_tally = tally
            else:
                ki_updates = ki_tally = 0
            if fail_now:
                failed = True
                kp_next = kp_start
                ki_next = ki_start

        # MASH 1-1 on the word taken at this edge
        sum1 = acc1 + (word_next & 0xFFF)
        sum2 = acc2 + (sum1 & 0xFFF)
        carry2 = sum2 >> 12
        code = ((word_next >> 12) + (sum1 >> 12) + carry2 - carry2_last) & 0xFF
        acc1 = sum1 & 0xFFF
        acc2 = sum2 & 0xFFF
        carry2_last = carry2

        # Registers
        kpen = 127 if gear_next or long_run else kp
        gear = gear_next
        word = word_next
        kp_acc = kp_next
        ki_acc = ki_next
        bb_2 = bb_1
        bb_1 = bb


# LOOP PHYSICS
class Loop:
    """Constants of the loop at one band and N, and the edge difference.

    error is the divider edge less the ideal reference edge at the BBPD inputs (s), so it
    is also the output phase in time. The detector sees it less the reference's own jitter,
    plus its own noise, against its static offset.
    """

    def __init__(self, blocks, error=0.0, tau=None, band=None):
        self.fref = blocks["fref_hz"]
        self.period = 1.0 / self.fref
        self.p_unit = blocks["p_unit_s"]
        self.offset = blocks["bbpd_offset_s"]
        self.divide = blocks["n"]
        dco = Dco(blocks)
        band = int(blocks["band"]) if band is None else band
        self.low = dco.low[band]
        self.slope = (dco.high[band] - self.low) / 255.0
        if band not in dco.measured:
            raise ParameterError(f"band {band} has no tuning row")
        tau = blocks["vr_tau_s"] if tau is None else tau
        self.beta = math.exp(-self.period / tau) if tau > 0.0 else 0.0
        self.alpha = tau / self.period * (1.0 - self.beta) if tau > 0.0 else 0.0
        self.error = error


class Closed:
    """Closed loop around a kernel generator at the blocks' band and N, resumable in pieces."""

    def __init__(self, blocks, filter_, error=0.0):
        self.loop = Loop(blocks, error)
        self.filter = filter_
        self.outputs = next(filter_)
        self.lagged = self.loop.low + self.loop.slope * self.outputs[0]
        self.cycle = 0

    def run(self, noise, cycles, record_from=0, drift=None, trace=None, every=0, samples=None):
        """Runs the next cycles on noise streams that start with them. Returns the output
        timing and the detector input from record_from (counted in this piece) on. With
        every set, the kernel's outputs are added to samples once every that many cycles.
        A trace gets, for each cycle, its start edge's error and decision and the kernel
        outputs in effect over the cycle."""
        loop = self.loop
        outputs = self.outputs
        send = self.filter.send
        recorded = []
        seen_list = []
        period = loop.period
        half = period / 2.0
        offset = loop.offset
        low = loop.low
        slope = loop.slope
        divide = loop.divide
        p_unit = loop.p_unit
        alpha = loop.alpha
        beta = loop.beta
        lagged = self.lagged
        error = loop.error
        first = self.cycle

        # With no DAC lag and no drift, the period error of each DAC code comes from a table.
        table = None
        if alpha == 0.0 and drift is None:
            table = [divide / (low + slope * code) - period for code in range(256)]
        chunk = 1 << 16
        for base in range(0, cycles, chunk):
            stop = min(base + chunk, cycles)
            ring = noise.ring[base:stop].tolist()
            ref = noise.ref[base:stop]
            threshold = (noise.detector[base:stop] - ref - offset).tolist()
            extra = drift[base:stop].tolist() if drift is not None else None
            for index in range(stop - base):
                seen = error + threshold[index]
                if seen >= half or seen < -half:
                    seen = (seen + half) % period - half
                bbq = seen < 0.0
                if trace is not None:
                    trace.append((first + base + index, error, bbq) + tuple(outputs))
                if base + index >= record_from:
                    recorded.append(error)
                    seen_list.append(seen)
                move = outputs[1] * p_unit
                if table is not None:
                    error += table[outputs[0]] + (move if bbq else -move) + ring[index]
                else:
                    frequency = low + slope * outputs[0]
                    if extra is not None:
                        frequency += extra[index]
                    mean = frequency + (lagged - frequency) * alpha
                    lagged = frequency + (lagged - frequency) * beta
                    error += divide / mean - period + (move if bbq else -move) + ring[index]
                outputs = send(bbq)
                if every and (first + base + index + 1) % every == 0:
                    samples.append((first + base + index + 1,) + tuple(outputs))
        loop.error = error
        self.lagged = lagged
        self.outputs = outputs
        self.cycle = first + cycles
        return np.array(recorded), np.array(seen_list)


def run(blocks, filter_, noise, cycles, record_from=0, error=0.0, **options):
    """One closed-loop run from the kernel's reset; see Closed.run."""
    closed = Closed(blocks, filter_, error)
    output, seen = closed.run(noise, cycles, record_from, **options)
    return output, seen, closed.outputs


# LOCK FROM RESET
class Acquisition:
    """The whole loop from reset around the logic port: DAC, P bank, divider with its reset,
    ripple counter and detector, once a reference cycle."""

    def __init__(self, blocks, logic, noise, start_phase=0.0, drift=None, writes=()):
        self.blocks = blocks
        self.logic = logic
        self.noise = noise
        self.dco = Dco(blocks)
        self.period = 1.0 / blocks["fref_hz"]
        self.p_unit = blocks["p_unit_s"]
        self.offset = blocks["bbpd_offset_s"]
        self.div_delay = blocks["div_delay_s"]
        tau = blocks["vr_tau_s"]
        self.beta = math.exp(-self.period / tau) if tau > 0.0 else 0.0
        self.alpha = tau / self.period * (1.0 - self.beta) if tau > 0.0 else 0.0
        self.start_phase = start_phase
        self.drift = drift
        self.writes = list(writes)          # register writes, one at each of the first edges
        self.error = 0.0           # divider edge less ideal reference edge, s
        self.phase = 0.0           # divider phase, divider cycles, rising edges at integers
        self.prescale = 0.0        # prescaler phase, its own cycles
        self.count = 0
        self.held = False
        self.lagged = None
        self.mean = math.nan
        self.cycle = 0
        self.out = logic.out
        self.band_searches = 0
        self.band_steps = 0                 # band changes in acquisition or lock, not in a search
        self.last_state = self.out.state
        self.last_band = self.out.band

    def frequency(self, band, code):
        low = self.dco.low[band]
        frequency = low + (self.dco.high[band] - low) * code / 255.0
        if self.drift is not None:
            frequency += self.drift(self.cycle)
        return frequency

    def step(self):
        """Reference cycle after the logic's last edge, then the next edge. Returns bbq of
        the edge that starts the cycle, which the logic is given at the next edge."""
        out = self.out
        noise = self.noise
        cycle = self.cycle
        target = self.frequency(out.band, out.code)
        if self.lagged is None:
            self.lagged = target
        mean = target + (self.lagged - target) * self.alpha
        self.lagged = target + (self.lagged - target) * self.beta
        self.mean = mean
        divide = 2 * out.m + out.sw
        modulus = out.m

        # Detector at the edge that starts this cycle; a held divider reads low
        if self.held:
            bbq = False
        else:
            seen = self.error - noise.ref[cycle] + noise.detector[cycle] - self.offset
            half = self.period / 2.0
            seen = (seen + half) % self.period - half
            bbq = seen < 0.0

        # Divider and counter over the cycle
        start = self.phase
        if out.div_rst:
            self.held = True
            self.phase = 0.0
            self.prescale = 0.0
            falls = 0
        else:
            if self.held:
                # First DCO edge after the release, then N cycles and the divider delay
                first = (self.start_phase + divide) / mean + self.div_delay
                self.error = first - self.period
                self.phase = -first * mean / divide
                start = self.phase
                self.held = False
                self.phase = start + self.period * mean / divide
            else:
                # The divider's period this cycle, P moves and ring noise included, so that its
                # phase and the falls of divclk stay with the edge error
                move = out.kpen * self.p_unit
                spent = divide / mean + (move if bbq else -move) + noise.ring[cycle]
                self.error += spent - self.period
                self.phase = start + self.period / spent
            falls = math.floor(max(self.phase, 0.0) - 0.5) - math.floor(max(start, 0.0) - 0.5)
        before = self.prescale
        self.prescale = self.prescale + (self.phase - start) * modulus if not out.div_rst else 0.0
        if out.fc_clr:
            self.count = 0
        elif out.fc_en:
            self.count += math.floor(self.prescale) - math.floor(before)

        # Next edge, which takes this cycle's decision through the retiming flop
        if self.writes:
            self.logic.write(*self.writes.pop(0))
        self.logic.cycle_fast(bbq, self.count & 0x3FF, falls)
        self.cycle = cycle + 1
        state = out.state
        if state == 1 and self.last_state != 1:
            self.band_searches += 1
        if out.band != self.last_band and self.last_state >= 5 and state >= 5:
            self.band_steps += 1
        self.last_state = state
        self.last_band = out.band
        return bbq

    def wrapped_error(self):
        half = self.period / 2.0
        return (self.error + half) % self.period - half


# SPECTRUM
def timing_psd(series, fref, segment=1 << 16):
    """One-sided PSD of a timing sequence (s^2/Hz), Welch with Hann windows and half overlap."""
    series = np.asarray(series, float)
    if series.ndim == 1:
        series = series[:, None]
    count = series.shape[0]
    if count < segment:
        raise ValueError(f"{count} samples is less than one segment of {segment}")
    window = np.hanning(segment)
    scale = 2.0 / (fref * np.sum(window ** 2))
    starts = range(0, count - segment + 1, segment // 2)
    total = 0.0
    pieces = 0
    for start in starts:
        piece = series[start:start + segment]
        piece = piece - piece.mean(axis=0)
        total = total + np.abs(np.fft.rfft(piece * window[:, None], axis=0)) ** 2
        pieces += 1
    psd = total * scale / pieces
    psd[0] *= 0.5
    if segment % 2 == 0:
        psd[-1] *= 0.5
    return np.fft.rfftfreq(segment, 1.0 / fref), psd


def integrated_jitter(series, fref, low=10e3, high=100e6, segment=1 << 16):
    """rms timing jitter (s) from the PSD integrated over [low, high], one figure a column."""
    frequency, psd = timing_psd(series, fref, segment)
    band = (frequency >= low) & (frequency <= high)
    step = frequency[1] - frequency[0]
    return np.sqrt(np.sum(psd[band], axis=0) * step)


# LINEARISED LOOP
def bbpd_gain(seen):
    """Bussgang gain of a sign detector, E[x sgn x] / E[x^2], per second of edge time."""
    seen = np.asarray(seen, float)
    return np.mean(np.abs(seen), axis=0) / np.mean(seen ** 2, axis=0)


def closed_loop(frequency, fref, gain, proportional, integral, alpha=0.0, beta=0.0):
    """Sampled transfer from reference phase to output phase.

    proportional is the P path's move per cycle (s) for one decision, within the cycle;
    integral the integral word's move per cycle (s a cycle) for one decision, taken at the
    next edge and passed through the DAC's first-order lag.
    """
    z = np.exp(2j * math.pi * np.asarray(frequency, float) / fref)
    lag = (1.0 - alpha) + alpha * (1.0 - beta) / (z - beta)
    path = proportional + integral * lag / (z - 1.0)
    return gain * path / (z - 1.0 + gain * path)


def bandwidth_and_peaking(fref, gain, proportional, integral, alpha=0.0, beta=0.0, points=20000):
    frequency = np.linspace(fref / 2.0 / points, fref / 2.0, points)
    magnitude = np.abs(closed_loop(frequency, fref, gain, proportional, integral, alpha, beta))
    below = np.nonzero(magnitude < 1.0 / math.sqrt(2.0))[0]
    if below.size == 0:
        bandwidth = fref / 2.0
    else:
        index = below[0]
        if index == 0:
            bandwidth = frequency[0]
        else:
            f0, f1 = frequency[index - 1], frequency[index]
            m0, m1 = magnitude[index - 1], magnitude[index]
            bandwidth = f0 + (f1 - f0) * (m0 - 1.0 / math.sqrt(2.0)) / (m0 - m1)
    peaking = 20.0 * math.log10(max(magnitude.max(), 1.0))
    return bandwidth, peaking


# WORST CASES
def worst(values, keys=None):
    """Largest value and its key, NaN counted as worst."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick a worst from")
    keys = list(range(len(values))) if keys is None else list(keys)
    best_index = 0
    for index, value in enumerate(values):
        current = values[best_index]
        if math.isnan(value) or (not math.isnan(current) and value > current):
            best_index = index
            if math.isnan(value):
                break
    return values[best_index], keys[best_index]
