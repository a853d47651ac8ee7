import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import loop  # noqa: E402
import run  # noqa: E402


# DECISION STATISTICS
def lag_products(seen, lags=(1, 2, 3, 4)):
    """Mean of sgn(x[n]) sgn(x[n-k]) of the detector input for each lag k."""
    sign = np.where(np.asarray(seen) < 0.0, 1.0, -1.0)
    return {k: float(np.mean(sign[k:] * sign[:-k])) for k in lags}


# KERNEL AT FIXED GAINS
def kernel_point(blocks, noise, kp, ki, step=None, corner=None):
    """Track mode of the logic's kernel on the jitter seed: jitter (s), lag products, bandwidth (Hz)."""
    step = dict(loop.RESET_STEP, **(step or {}))
    count = run.SETTLE + run.RECORD
    streams = loop.Noise(noise, blocks["fref_hz"], count, run.SEED_JITTER, corner)
    filter_ = loop.kernel(blocks["integ"], kp, ki, calibrate=False, step=step)
    output, seen, _ = loop.run(blocks, filter_, streams, count, record_from=run.SETTLE)
    jitter = float(loop.integrated_jitter(output, blocks["fref_hz"])[0])
    gain = float(loop.bbpd_gain(seen)[()])
    bandwidth, peaking = run.transfer(blocks, gain, kp, ki)
    return jitter, lag_products(seen), bandwidth, peaking


# VARIANT LOOP
def variant_point(blocks, noise, kp, ki, latency=1, mash=True, dac_lag=True, corner=None):
    """A loop with the kernel's P and integral paths but a chosen integral latency (cycles
    after the P path), with or without the MASH and the DAC lag. latency 1, MASH and DAC lag
    is the logic. Returns jitter (s) and lag products."""
    count = run.SETTLE + run.RECORD
    fref = blocks["fref_hz"]
    period = 1.0 / fref
    streams = loop.Noise(noise, fref, count, run.SEED_JITTER, corner)
    closed = loop.Loop(blocks)
    low, slope, divide = closed.low, closed.slope, closed.divide
    alpha, beta = (closed.alpha, closed.beta) if dac_lag else (0.0, 0.0)
    move = kp * blocks["p_unit_s"]
    threshold = (streams.detector - streams.ref - blocks["bbpd_offset_s"]).tolist()
    ring = streams.ring.tolist()

    word = (int(blocks["integ"]) << 12) | 0x800
    pending = [word] * latency             # words in flight, the oldest drives the DAC
    acc1 = acc2 = carry_last = 0
    frequency = low + slope * (word / 4096.0)
    lagged = frequency
    error = 0.0
    output = []
    seen_list = []
    for index in range(count):
        seen = error + threshold[index]
        half = period / 2.0
        if seen >= half or seen < -half:
            seen = (seen + half) % period - half
        bb = seen < 0.0
        if index >= run.SETTLE:
            output.append(error)
            seen_list.append(seen)

        # Integral word, then the DAC input of this cycle
        word = min(max(word - ki if bb else word + ki, loop.WORD_MIN), loop.WORD_MAX)
        pending.append(word)
        applied = pending.pop(0)
        if mash:
            sum1 = acc1 + (applied & 0xFFF)
            sum2 = acc2 + (sum1 & 0xFFF)
            carry = sum2 >> 12
            code = (applied >> 12) + (sum1 >> 12) + carry - carry_last
            acc1, acc2, carry_last = sum1 & 0xFFF, sum2 & 0xFFF, carry
        else:
            code = applied / 4096.0
        target = low + slope * code
        mean = target + (lagged - target) * alpha
        lagged = target + (lagged - target) * beta
        error += divide / mean - period + (move if bb else -move) + ring[index]
    output = np.array(output)
    return float(loop.integrated_jitter(output, fref)[0]), lag_products(seen_list)


# SWEEPS
def sweep_kp(blocks, noise, codes, ki, step):
    print(f"{'kp':>4}{'ki':>6}{'jitter_ps':>11}{'lag1':>9}{'lag2':>9}{'bw_mhz':>9}{'peak_db':>9}")
    for kp in codes:
        jitter, lags, bandwidth, peaking = kernel_point(blocks, noise, kp, ki, step)
        print(f"{kp:>4}{ki:>6}{jitter * 1e12:>11.4f}{lags[1]:>9.4f}{lags[2]:>9.4f}"
              f"{bandwidth / 1e6:>9.2f}{peaking:>9.2f}", flush=True)


def sweep_ki(blocks, noise, kp, codes, variants, step):
    names = {"logic": dict(), "kernel": None, "no lag": dict(dac_lag=False),
             "no mash": dict(mash=False), "latency 0": dict(latency=0),
             "latency 0, no lag": dict(latency=0, dac_lag=False), "latency 2": dict(latency=2)}
    for name in variants:
        print(f"# {name}, kp {kp}")
        print(f"{'ki':>6}{'jitter_ps':>11}{'lag1':>9}{'lag2':>9}{'lag3':>9}")
        for ki in codes:
            if names[name] is None:
                jitter, lags, _, _ = kernel_point(blocks, noise, kp, ki, step)
            else:
                jitter, lags = variant_point(blocks, noise, kp, ki, **names[name])
            print(f"{ki:>6}{jitter * 1e12:>11.4f}{lags[1]:>9.4f}{lags[2]:>9.4f}{lags[3]:>9.4f}", flush=True)


def converge(blocks, noise, targets, ratios, ceilings):
    print(f"{'target':>7}{'ratio':>6}{'ceiling':>8}{'kp':>4}{'ki':>5}{'cycles':>10}{'jitter_ps':>11}"
          f"{'lag1':>8}{'lag2':>8}{'bw_mhz':>8}{'peak_db':>8}")
    for target in targets:
        for ratio in ratios:
            for ceiling in ceilings:
                step = dict(loop.RESET_STEP, ki_ratio=ratio, kp_ceiling=ceiling)
                run.KP_TARGET = target
                kp, ki, cycles, converged = run.calibrate(blocks, noise, None, step)
                jitter, lags, bandwidth, peaking = kernel_point(blocks, noise, kp, ki, step)
                print(f"{target:>7}{ratio:>6}{ceiling:>8}{kp:>4}{ki:>5}{cycles:>10}"
                      f"{'' if converged else '*':>1}{jitter * 1e12:>10.4f}{lags[1]:>8.4f}{lags[2]:>8.4f}"
                      f"{bandwidth / 1e6:>8.2f}{peaking:>8.2f}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="PICO studies on the loop model")
    parser.add_argument("what", choices=("kp", "ki", "pico"))
    parser.add_argument("blocks", type=pathlib.Path)
    parser.add_argument("noise", type=pathlib.Path)
    parser.add_argument("--kp", type=int, nargs="+", default=[13])
    parser.add_argument("--ki", type=int, nargs="+", default=[16])
    parser.add_argument("--variant", nargs="+", default=["kernel"])
    parser.add_argument("--target", type=int, nargs="+", default=[2])
    parser.add_argument("--ratio", type=int, nargs="+", default=[2])
    parser.add_argument("--ceiling", type=int, nargs="+", default=[13])
    args = parser.parse_args(argv)
    blocks = loop.read_blocks(args.blocks)
    noise = loop.read_noise(args.noise)
    print(f"loop model, corner {blocks.get('corner', '?')}, {args.blocks}, {args.noise}")
    if args.what == "pico":
        converge(blocks, noise, args.target, args.ratio, args.ceiling)
    else:
        # Fixed gains are held in track mode under the ki limit of the first --ratio
        step = dict(loop.RESET_STEP, ki_ratio=args.ratio[0], kp_ceiling=127)
        if args.what == "kp":
            sweep_kp(blocks, noise, args.kp, args.ki[0], step)
        else:
            sweep_ki(blocks, noise, args.kp[0], args.ki, args.variant, step)
    return 0


if __name__ == "__main__":
    sys.exit(main())
