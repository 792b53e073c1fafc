"""Logic edges from ngspice event dumps and Verilator, and their comparison"""

from pathlib import Path

from .waves import WaveError

FEMTOSECONDS = {"s": 10**15, "ms": 10**12, "us": 10**9, "ns": 10**6, "ps": 10**3, "fs": 1}


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise WaveError(f"{path}: empty")
    return text.splitlines()


def read_vcd(path):
    """Digital nets of an eprvcd dump, as {net: (initial level, [(time_fs, level)])}.

    A level other than 0 or 1 (x or z) is kept as its letter, so that it can
    never match a logic edge.
    """
    lines = _lines(path)
    names, scale, time = {}, None, None
    initial, edges = {}, {}
    in_dumpvars = False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if fields[0] == "$timescale":
            try:
                count, unit = int(fields[1]), fields[2]
                scale = count * FEMTOSECONDS[unit]
            except (IndexError, ValueError, KeyError):
                raise WaveError(f"{where}: unreadable timescale {line.strip()!r}") from None
        elif fields[0] == "$var":
            if len(fields) != 6 or fields[1] != "wire" or fields[2] != "1":
                raise WaveError(f"{where}: not a one-bit wire {line.strip()!r}")
            names[fields[3]] = fields[4]
        elif fields[0] == "$dumpvars":
            in_dumpvars = True
        elif fields[0] == "$end" and in_dumpvars:
            in_dumpvars = False
            time = 0
        elif fields[0].startswith("$"):
            continue
        elif fields[0].startswith("#"):
            if scale is None or time is None:
                raise WaveError(f"{where}: time before the timescale or the initial values")
            try:
                stamp = int(fields[0][1:]) * scale
            except ValueError:
                raise WaveError(f"{where}: unreadable time {fields[0]!r}") from None
            if stamp < time:
                raise WaveError(f"{where}: time runs backwards")
            time = stamp
        else:
            level, ident = fields[0][0], fields[0][1:]
            if ident not in names or len(fields) != 1 or level not in "01xz":
                raise WaveError(f"{where}: unreadable value {line.strip()!r}")
            level = int(level) if level in "01" else level
            net = names[ident]
            if in_dumpvars:
                initial[net] = level
            elif time is None:
                raise WaveError(f"{where}: value outside the dump")
            else:
                edges.setdefault(net, []).append((time, level))
    if not names or time is None:
        raise WaveError(f"{path}: no nets or no initial values")
    missing = set(names.values()) - set(initial)
    if missing:
        raise WaveError(f"{path}: no initial value for {', '.join(sorted(missing))}")
    return {net: (initial[net], edges.get(net, [])) for net in names.values()}


def read_reference(path, delay_fs):
    """Verilator's output changes, one 'time_fs net level' a line, the
    first at time 0 for every net, moved later by delay_fs."""
    nets = {}
    for number, line in enumerate(_lines(path), 1):
        fields = line.split()
        try:
            time, net, level = int(fields[0]), fields[1], int(fields[2])
        except (IndexError, ValueError):
            raise WaveError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
        if len(fields) != 3 or level not in (0, 1):
            raise WaveError(f"{path}:{number}: unreadable line {line.strip()!r}")
        if time == 0:
            if net in nets:
                raise WaveError(f"{path}:{number}: {net} has two initial levels")
            nets[net] = (level, [])
        elif net not in nets:
            raise WaveError(f"{path}:{number}: {net} has no initial level")
        else:
            nets[net][1].append((time + delay_fs, level))
    return nets


def level_at(net, time):
    """Level of one net, (initial, edges), just after time."""
    level = net[0]
    for when, value in net[1]:
        if when > time:
            break
        level = value
    return level


def compare(reference, actual, start, tolerance):
    """Mismatches between two sets of nets after start, as (net, reference
    edge or None, actual edge or None). An edge matches one of the other
    set with the same level at most tolerance (fs) away; every net's level
    at start must agree, and every reference net must be present."""
    missing = set(reference) - set(actual)
    if missing:
        raise WaveError(f"no record of {', '.join(sorted(missing))}")
    mismatches = []
    for net in sorted(reference):
        if level_at(reference[net], start) != level_at(actual[net], start):
            mismatches.append((net, (start, level_at(reference[net], start)), (start, level_at(actual[net], start))))
        expected = [edge for edge in reference[net][1] if edge[0] > start]
        seen = [edge for edge in actual[net][1] if edge[0] > start]

        # walk both in time, pairing edges that agree
        i = j = 0
        while i < len(expected) or j < len(seen):
            if i < len(expected) and j < len(seen):
                (ref_time, ref_level), (act_time, act_level) = expected[i], seen[j]
                if ref_level == act_level and abs(ref_time - act_time) <= tolerance:
                    i += 1
                    j += 1
                elif ref_time <= act_time:
                    mismatches.append((net, expected[i], None))
                    i += 1
                else:
                    mismatches.append((net, None, seen[j]))
                    j += 1
            elif i < len(expected):
                mismatches.append((net, expected[i], None))
                i += 1
            else:
                mismatches.append((net, None, seen[j]))
                j += 1
    return mismatches
