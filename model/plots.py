import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path, columns):
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if header[: len(columns)] != columns:
            raise ValueError(f"{path}: header {header} does not start with {columns}")
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < len(columns):
                raise ValueError(f"{path}, line {number}: {len(fields)} fields")
            rows.append(fields)
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def tuning(table, png, title):
    rows = read_table(table, ["band", "f_bottom_hz", "f_top_hz"])
    fig, ax = plt.subplots(figsize=(5.6, 3.8), dpi=100)
    ax.axhspan(3.0, 4.0, color="#d7e6f5", label="3.0 to 4.0 GHz")
    for band, bottom, top in (row[:3] for row in rows):
        if "-" in (bottom, top):
            continue
        ax.plot([int(band), int(band)], [float(bottom) / 1e9, float(top) / 1e9], color="#1e50aa", lw=2)
    ax.set_xlabel("band code (integral DAC 0 to 255 along each bar)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)


def lock(table, png, title):
    rows = read_table(table, ["cycle", "error_ps", "bb"])
    cycles = [int(row[0]) for row in rows]
    errors = [float(row[1]) for row in rows]
    decisions = [int(row[2]) for row in rows]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 3.8), dpi=100, sharex=True,
                                      gridspec_kw={"height_ratios": [3, 1]})
    top.plot(cycles, errors, marker="o", ms=3, color="#1e50aa")
    top.axhline(0, color="grey", lw=0.8)
    top.set_ylabel("divider - reference\nless BBPD offset (ps)")
    top.set_title(title, fontsize=9)
    top.grid(alpha=0.3)
    bottom.step(cycles, decisions, where="post", color="#c82828")
    bottom.set_ylabel("bb")
    bottom.set_xlabel("reference cycle")
    bottom.set_yticks([0, 1])
    fig.tight_layout()
    fig.savefig(png)


def model_lock(states, frequency_mhz, error_ps, png, title):
    """Loop model's lock from reset: DCO frequency error and edge difference by cycle."""
    phases = {0: ("bias settle", "#eeeeee"), 1: ("band search", "#d7e6f5"), 2: ("band search", "#d7e6f5"),
              3: ("integral search", "#f5e6d7"), 4: ("divider reset", "#eeeeee"),
              5: ("pull-in", "#e0f0dc"), 6: ("lock check", "#f0f0c8"), 7: ("locked", "#ffffff")}
    cycles = range(len(states))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 3.8), dpi=100, sharex=True)
    start = 0
    shown = set()
    for cycle in range(1, len(states) + 1):
        if cycle == len(states) or states[cycle] != states[start]:
            name, colour = phases.get(states[start], ("other", "#ffffff"))
            for axis in (top, bottom):
                axis.axvspan(start, cycle, color=colour, lw=0,
                             label=name if axis is top and name not in shown else None)
            shown.add(name)
            start = cycle
    top.plot(cycles, frequency_mhz, color="#1e50aa", lw=1)
    top.set_ylim(-60, 60)
    top.set_ylabel("DCO - N fref\n(MHz)")
    top.set_title(title, fontsize=8)
    top.legend(loc="upper right", fontsize=6, ncol=3)
    bottom.plot(cycles, error_ps, color="#c82828", lw=1)
    bottom.set_ylim(-300, 300)
    bottom.set_ylabel("divider - reference\n(ps)")
    bottom.set_xlabel("reference cycle from reset")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def startup(trace, error_ps, fref_hz, png, title, steps=None, limit_us=3.0, source=""):
    """Start-up from reset: band, integral word, edge difference and lock flag by cycle, the
    steps shaded. steps are the (name, cycles) of the run, and without them nothing is shaded.
    source goes into the PNG's Description text."""
    colours = {"bias settle": "#e4e4e4", "band search": "#d7e6f5", "nearest band": "#b4cdeb",
               "integral search": "#f5e6d7", "pull-in": "#e0f0dc", "lock window": "#f0f0c8"}
    marks = {"divider release": "#7a3c96", "gear shift": "#2a7a2a"}
    cycles = range(len(trace))
    limit = limit_us * 1e-6 * fref_hz
    end = len(trace)
    if steps:
        end = min(len(trace), max(sum(length for _, length in steps) + 150, limit + 50))
    fig, axes = plt.subplots(4, 1, figsize=(6.0, 5.0), dpi=100, sharex=True,
                             gridspec_kw={"height_ratios": [2, 2, 2, 1]})
    band, word, edge, flag = axes

    # steps
    start = 0
    for name, length in steps or ():
        for axis in axes:
            if name in colours:
                axis.axvspan(start, start + length, color=colours[name], lw=0,
                             label=name if axis is band else None)
            elif name in marks:
                axis.axvline(start + length, color=marks[name], lw=0.9, ls="--",
                             label=name if axis is band else None)
        start += length
    for axis in axes:
        axis.axvline(limit, color="#c82828", lw=1.2, label=f"{limit_us:g} \u00b5s limit" if axis is band else None)

    # traces
    band.step(cycles, [row[3] for row in trace], where="post", color="#1e50aa", lw=1)
    band.set_ylabel("band")
    word.plot(cycles, [row[4] for row in trace], color="#1e50aa", lw=1)
    word.set_ylabel("integral\nword (LSB)")
    word.set_ylim(0, 256)
    edge.plot(cycles, error_ps, color="#c82828", lw=1)
    edge.set_ylim(-400, 400)
    edge.set_ylabel("divider -\nreference (ps)")
    flag.step(cycles, [row[2] for row in trace], where="post", color="#000000", lw=1)
    flag.set_ylim(-0.2, 1.2)
    flag.set_yticks([0, 1])
    flag.set_ylabel("lock")
    flag.set_xlabel("reference cycle from reset", fontsize=8)
    flag.set_xlim(0, end)
    top = band.secondary_xaxis("top", functions=(lambda c: c / fref_hz * 1e6, lambda t: t * 1e-6 * fref_hz))
    top.set_xlabel("time from reset (\u00b5s)", fontsize=8, labelpad=2)
    top.tick_params(labelsize=7)
    band.set_title(title, fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
        axis.yaxis.label.set_size(8)
    handles, labels = band.get_legend_handles_labels()
    fig.legend(handles, labels, loc="lower center", fontsize=7, ncol=5, frameon=False,
               handlelength=1.5, columnspacing=1.0)
    fig.tight_layout(h_pad=0.3, rect=(0, 0.08, 1, 1))
    fig.savefig(png, metadata={"Description": source} if source else None)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="DCO tuning curves or the loop's lock transient")
    parser.add_argument("kind", choices=["tuning", "lock"])
    parser.add_argument("table", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    {"tuning": tuning, "lock": lock}[args.kind](args.table, args.png, args.title)


if __name__ == "__main__":
    main()
