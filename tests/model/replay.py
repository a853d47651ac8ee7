import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from model.logic import Logic  # noqa: E402

STRAPS = ("band", "integ", "kp", "ki", "mode", "n", "skip")
INPUTS = ("cycle", "bb", "cnt", "divclk", "we", "addr", "wdata")
OUTPUTS = ("kpen", "band", "ith", "ibin", "m", "sw", "fc_en", "fc_clr", "bias_en", "ki", "gear",
           "div_rst", "lock", "word", "kp", "code", "state", "lol", "ref_missing", "cal_done",
           "cal_failed", "rdata", "dout")

# sairo_cosim dout fields, LSB first
DOUT = (("kpen", 7), ("band", 6), ("ith", 15), ("ibin", 4), ("m", 4), ("sw", 1), ("fc_en", 1),
        ("fc_clr", 1), ("bias_en", 1), ("ki", 10), ("gear", 1), ("div_rst", 1), ("lock", 1),
        ("word", 8))


class RecordError(Exception):
    pass


def read_record(path):
    """Straps and rows of integers from a record written by tb_record."""
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise RecordError(f"{path}: {len(lines)} lines, no edges")

    head = lines[0].split()
    if head[:2] != ["#", "straps"]:
        raise RecordError(f"{path}: first line is not the straps")
    straps = {}
    for item in head[2:]:
        name, _, value = item.partition("=")
        straps[name] = int(value)
    if tuple(sorted(straps)) != tuple(sorted(STRAPS)):
        raise RecordError(f"{path}: straps {sorted(straps)}")

    columns = lines[1].split()
    if columns != ["#", *INPUTS, *OUTPUTS]:
        raise RecordError(f"{path}: columns {columns[1:]}")

    rows = []
    for number, text in enumerate(lines[2:], start=3):
        fields = text.split()
        if len(fields) != len(INPUTS) + len(OUTPUTS):
            raise RecordError(f"{path}, line {number}: {len(fields)} fields")
        try:
            row = [int(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}, line {number}: not an integer row") from None
        if row[0] != len(rows):
            raise RecordError(f"{path}, line {number}: cycle {row[0]}, expected {len(rows)}")
        rows.append(row)
    return straps, rows


def unpack(dout):
    fields = {}
    for name, width in DOUT:
        fields[name] = dout & ((1 << width) - 1)
        dout >>= width
    return fields


def replay(straps, rows):
    """First (cycle, field, recorded, model) that differs, or None.

    One model takes every input and is compared with the core. A second takes the same
    inputs without the register writes, as the wrapper does, and is compared with dout.
    """
    logic = Logic(straps)
    wrapped = Logic(straps)
    offset = len(INPUTS)
    for row in rows:
        cycle, bb, cnt, falls, we, addr, wdata = row[:offset]
        if we:
            logic.write(addr, wdata)
        else:
            logic.read(addr)
        out = logic.cycle(bb=bb, cnt=cnt, divclk=falls)
        for index, name in enumerate(OUTPUTS[:-1]):
            model = int(getattr(out, name))
            if model != row[offset + index]:
                return cycle, name, row[offset + index], model
        out = wrapped.cycle(bb=bb, cnt=cnt, divclk=falls)
        for name, value in unpack(row[-1]).items():
            model = int(getattr(out, name))
            if model != value:
                return cycle, f"dout {name}", value, model
    return None


def main(argv):
    if len(argv) != 2:
        print("usage: replay.py RECORD", file=sys.stderr)
        return 2
    try:
        straps, rows = read_record(argv[1])
    except (OSError, RecordError) as error:
        print(f"replay: {error}", file=sys.stderr)
        return 1
    difference = replay(straps, rows)
    if difference:
        print("replay: cycle %d, %s: RTL %d, model %d" % difference)
        return 1
    print(f"replay: {len(rows)} edges, every field equal")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
