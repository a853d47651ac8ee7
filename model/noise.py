import json
import math
import sys

REF_FLOOR_DBC = -150.0  # assumed reference floor
OFFSET_HZ = 1e6
LINEAR_LIMIT = 0.1  # the double kick must move twice as far within 10 %

GROUPS = {
    "npd": "stage_pmos",
    "nnd": "stage_nmos",
    "npl": "latch_pmos",
    "nnl": "latch_nmos",
}


class BudgetError(Exception):
    pass


def group_of(device):
    for prefix, name in GROUPS.items():
        if device.startswith(prefix):
            return name
    return "ring_other"


# SENSITIVITY

def isf_samples(kicks):
    """Single ring kicks as sorted (phase, s/C), the vr sensitivity and the linearity ratio."""
    if not kicks:
        raise BudgetError("no kicks")
    charges = [k["charge_c"] for k in kicks if k["node"] != "vr"]
    if not charges:
        raise BudgetError("no ring kicks")
    unit = min(charges)
    samples = []
    doubles = []
    vr = []
    for k in kicks:
        for key in ("node", "charge_c", "phase", "shift_s"):
            if key not in k:
                raise BudgetError(f"kick without {key}")
        q = float(k["charge_c"])
        if not q > 0 or not math.isfinite(float(k["shift_s"])):
            raise BudgetError(f"kick {k} is not a positive charge with a finite shift")
        g = float(k["shift_s"]) / q
        if k["node"] == "vr":
            vr.append(g)
        elif abs(q - unit) < 1e-3 * unit:
            samples.append((float(k["phase"]) % 1.0, g, k["node"]))
        elif abs(q - 2 * unit) < 1e-3 * unit:
            doubles.append((float(k["phase"]) % 1.0, float(k["shift_s"]), k["node"]))
        else:
            raise BudgetError(f"kick charge {q} is neither the unit nor twice it")
    if len(samples) < 20:
        raise BudgetError(f"{len(samples)} single ring kicks, 20 or more needed")
    if not vr:
        raise BudgetError("no vr kick")
    ratios = []
    for phase, shift, node in doubles:
        twins = [g * unit for p, g, n in samples if n == node and abs(p - phase) < 0.01]
        if not twins:
            raise BudgetError(f"the double kick on {node} at phase {phase:.3f} has no single twin")
        ratios.append(shift / (2.0 * twins[0]))
    if not ratios:
        raise BudgetError("no double kick to show linearity")
    for r in ratios:
        if abs(r - 1.0) > LINEAR_LIMIT:
            raise BudgetError(f"double kick moved {r:.3f} times twice the single one: not linear")
    samples.sort()
    return samples, sum(vr) / len(vr), ratios


def isf_at(samples, phase):
    """Sensitivity at a phase, linear between samples around the cycle."""
    phase %= 1.0
    n = len(samples)
    for i in range(n):
        p0, g0 = samples[i][0], samples[i][1]
        p1, g1 = samples[(i + 1) % n][0], samples[(i + 1) % n][1]
        if i == n - 1:
            p1 += 1.0
        x = phase if phase >= p0 else phase + 1.0
        if p0 <= x <= p1:
            return g0 if p1 == p0 else g0 + (g1 - g0) * (x - p0) / (p1 - p0)
    return samples[0][1]


# BUDGET
# The kick run gives the timing shift of the edges per charge injected into a node at a phase of
# the cycle (the impulse sensitivity, in s/C). Each device's noise is cyclostationary, so at each
# bias point its sensitivity is that of its node at that phase less that of the net at its other
# end. White noise adds a random walk of timing whose rate c is half the cycle mean of g^2 S, so
# L(f) = f0^2 c / f^2. Flicker, as K/f modulated along the cycle, gives a timing rate whose density
# is the square of the cycle mean of g sqrt(K) over f, so L(f) = f0^2 A / (2 f^3). This is the
# time-variant formulation of "A general theory of phase noise in electrical oscillators"
# (sections on the impulse sensitivity function and on 1/f^3 noise), with g = Gamma / (q_max w0).

def sources(measured):
    """Per group: white-FM coefficient (s^2/s) and flicker coefficient (s^2, frequency noise
    density of the timing rate times f)."""
    samples, g_vr, _ = isf_samples(measured["kicks"])
    offsets = measured["node_offsets"]
    points = measured["points"]
    if len(points) < 8:
        raise BudgetError(f"{len(points)} bias points, 8 or more needed")
    sums = {}
    for point in points:
        for node, devices in point["nodes"].items():
            g_node = isf_at(samples, point["phase"] - offsets[node])
            for device, d in devices.items():
                other = d["other"]
                if other == "vr":
                    g = g_node - g_vr
                elif other in ("vss", "0"):
                    g = g_node
                elif other in offsets:
                    g = g_node - isf_at(samples, point["phase"] - offsets[other])
                else:
                    raise BudgetError(f"device {device} joins {node} to unknown net {other}")
                white = float(d["white_a2_per_hz"])
                flicker = float(d["flicker_a2"])
                if white < 0 or flicker < 0 or not math.isfinite(white + flicker):
                    raise BudgetError(f"device {device}: densities {white}, {flicker}")
                key = (group_of(device), device)
                entry = sums.setdefault(key, [0.0, 0.0])
                entry[0] += g * g * white
                entry[1] += g * math.sqrt(flicker)
    count = len(points)
    groups = {}
    for (group, _), (g2s, gk) in sums.items():
        white_fm = 0.5 * g2s / count
        flicker_fm = (gk / count) ** 2
        entry = groups.setdefault(group, [0.0, 0.0])
        entry[0] += white_fm
        entry[1] += flicker_fm
    dac = measured["dac"]
    groups["dac_bias"] = [0.5 * g_vr ** 2 * float(dac["white_a2_per_hz"]),
                          g_vr ** 2 * float(dac["flicker_a2"])]
    return groups


def phase_noise(f0, white_fm, flicker_fm, offset):
    """L(offset) as a ratio: f0^2 c / f^2 for white FM and f0^2 A / (2 f^3) for flicker."""
    return f0 ** 2 * white_fm / offset ** 2, f0 ** 2 * flicker_fm / (2.0 * offset ** 3)


def dbc(x):
    if not x > 0:
        raise BudgetError(f"phase noise {x} is not positive")
    return 10.0 * math.log10(x)


def budget(measured):
    for key in ("f_hz", "kicks", "node_offsets", "points", "dac", "bbpd", "corner"):
        if key not in measured:
            raise BudgetError(f"measurement has no {key}")
    f0 = float(measured["f_hz"])
    groups = sources(measured)
    _, g_vr, ratios = isf_samples(measured["kicks"])
    white = sum(v[0] for v in groups.values())
    flicker = sum(v[1] for v in groups.values())
    table = {}
    for group, (c, a) in sorted(groups.items()):
        lw, lf = phase_noise(f0, c, a, OFFSET_HZ)
        if c > 0:
            table[f"{group}_thermal"] = dbc(lw)
        if a > 0:
            table[f"{group}_flicker"] = dbc(lf)
    lw, lf = phase_noise(f0, white, flicker, OFFSET_HZ)
    sigma = float(measured["bbpd"]["sigma_s"])
    if not sigma > 0:
        raise BudgetError("no detector noise width")
    return {
        "ring_white_s2_per_s": white,
        "ring_flicker_corner_hz": flicker / (2.0 * white),
        "ring_pn_1mhz_dbc": dbc(lw + lf),
        "bbpd_noise_s": sigma,
        "ref_floor_dbc": REF_FLOOR_DBC,
        "sources": table,
        "corner": measured["corner"],
        "f_hz": f0,
        "ring_flicker_s2": flicker,
        "vr_sensitivity_s_per_c": g_vr,
        "kick_linearity": ratios,
        "basis": "estimate from simulated kick sensitivities and .noise device densities (schematic)",
    }


# PLOT

def plot(measured, path, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f0 = float(measured["f_hz"])
    groups = sources(measured)
    offsets = [10 ** (4 + 0.05 * i) for i in range(81)]
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    total = [0.0] * len(offsets)
    for number, (group, (c, a)) in enumerate(sorted(groups.items())):
        for kind, index, style in (("thermal", 0, "-"), ("flicker", 1, "--")):
            values = [phase_noise(f0, c, a, f)[index] for f in offsets]
            if max(values) <= 0:
                continue
            total = [t + v for t, v in zip(total, values)]
            ax.semilogx(offsets, [dbc(v) for v in values], style, color=f"C{number}", lw=1.0,
                        label=f"{group} {kind}")
    ax.semilogx(offsets, [dbc(v) for v in total], "k", lw=2.0, label="total")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.set_title(title or f"DCO phase noise by source at {measured['corner']}, free running (estimate)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=110)


# COMMAND LINE

def load(path):
    with open(path) as fh:
        return json.load(fh)


def main(argv):
    usage = "usage: noise.py budget MEASURED OUT | noise.py plot MEASURED PNG [TITLE]"
    if len(argv) < 3:
        print(usage, file=sys.stderr)
        return 2
    command, source = argv[0], argv[1]
    try:
        measured = load(source)
        if command == "budget" and len(argv) == 3:
            result = budget(measured)
            with open(argv[2], "w") as fh:
                json.dump(result, fh, indent=1)
            for key in ("ring_white_s2_per_s", "ring_flicker_corner_hz", "ring_pn_1mhz_dbc", "bbpd_noise_s"):
                print(f"{key} = {result[key]:.6g}", file=sys.stderr)
        elif command == "plot" and len(argv) in (3, 4):
            plot(measured, argv[2], argv[3] if len(argv) == 4 else None)
        else:
            print(usage, file=sys.stderr)
            return 2
    except (BudgetError, KeyError, ValueError, TypeError, OSError) as error:
        print(f"noise.py: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
