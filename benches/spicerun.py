# ---------------------------------------------------------------------------
# spicerun.py: ngspice runs, stepped sources and crossings
# ---------------------------------------------------------------------------

import os
import re
import subprocess

import numpy as np

FAILED = re.compile(r"^\s*Error|simulation\(s\) aborted|Timestep too small|singular matrix",
                    re.MULTILINE | re.IGNORECASE)
# The operating point of a deck holding the strobe path starts, at the fast
# corner, from an iterate in which a delay-line node is isolated: ngspice warns
# "singular matrix" and gmin stepping then converges.  The lane and strobe
# decks are therefore judged, as they always were, without that warning; an
# error, an abort or a time step too small still fails them.
FAILED_ON_ERROR = re.compile(r"^\s*Error|simulation\(s\) aborted|Timestep too small",
                             re.MULTILINE | re.IGNORECASE)
STEPPING = re.compile(r"gmin stepping|source stepping", re.IGNORECASE)


def run_deck(folder, name, lines, bench, failed=FAILED):
    """Write and run one deck in folder/name; fail loudly on any ngspice error
    (a line that failed matches)."""
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    # HSPICE-compatible parsing keeps one copy of each binned kit model.
    with open(os.path.join(path, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hs\n")
    with open(os.path.join(path, "deck.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=path, capture_output=True, text=True)
    # ngspice reports errors on both streams, among progress lines ended by \r
    text = (result.stdout + result.stderr).replace("\r", "\n")
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0 or failed.search(text):
        raise SystemExit(f"{bench}: ngspice failed in {name}, see {path}/run.log")
    return path, text


def read_echoes(text, names):
    """Values printed as `name = number`; every name must appear once, finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times")
        value = float(found[0])
        if not np.isfinite(value):
            raise ValueError(f"{name} is {found[0]}")
        values[name] = value
    return values


def crossings(t, v, level, rising):
    """Times where v crosses level in the given direction, interpolated."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    frac = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + frac * (t[index + 1] - t[index])


# ---------------------------------------------------------------- stepped sources

def pwl(points):
    return "PWL(" + " ".join(f"{t:.4e} {v:.6g}" for t, v in points) + ")"


def held(values, scale, slot, edge):
    """Levels value * scale, value i held from slot i on, with real edges."""
    points = [(0.0, scale * values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            start = index * slot
            points += [(start, scale * values[index - 1]), (start + edge, scale * values[index])]
    return points


def slot_clock(slots, slot, rise, fall, vdd, edge):
    """One clock pulse a slot, from rise to fall within it."""
    points = [(0.0, 0.0)]
    for index in range(slots):
        start = index * slot
        points += [(start + rise, 0.0), (start + rise + edge, vdd),
                   (start + fall, vdd), (start + fall + edge, 0.0)]
    return points


def transient_control(stop, step, data, probes):
    """Gear transient on a fixed largest step, written to data as columns."""
    return [
        ".options method=gear reltol=1e-3",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
        "linearize",
        f"wrdata {data} {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]


# ---------------------------------------------------------------- operating point

def operating_point_text(text, data):
    """The deck without bypass and without its .save, finding its operating
    point only and printing every vector to data.

    Under bypass an operating point can need gmin stepping, and such a point
    can be false (a fast lane deck's had vref 0.31 V low), so the node voltages
    found here become the bypass deck's nodesets (with_nodesets).
    """
    head = text[:text.index(".control")].replace(" bypass=1", "")
    head = re.sub(r"^\.save .*\n", "", head, flags=re.MULTILINE)
    return head + "\n".join([".control", "set num_threads=1", "op", f"print all > {data}",
                              "quit", ".endc", ".end", ""])


def run_bypassed(folder, name, lines, bench, failed=FAILED):
    """Run a deck whose .options hold bypass=1, as run_deck does, after
    finding its operating point without bypass in folder/name_op.

    A deck whose operating point still needs stepping under bypass fails.
    """
    text = "\n".join(lines)
    if " bypass=1" not in text:
        raise SystemExit(f"{bench}: deck {name} holds no bypass=1")
    point = os.path.join(folder, name + "_op", "op.txt")
    run_deck(folder, name + "_op", operating_point_text(text, point).split("\n"), bench, failed)
    path, log = run_deck(folder, name, with_nodesets(text, point).split("\n"), bench, failed)
    if STEPPING.search(log):
        raise SystemExit(f"{bench}: the operating point of {name} needed stepping under bypass, "
                         f"see {path}/run.log")
    return path, log


def with_nodesets(text, path):
    """The deck with a .nodeset for every circuit node printed in path."""
    if not os.path.isfile(path):
        raise SystemExit(f"spicerun.py: ngspice wrote no {path}")
    nodesets = []
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
            if match and "#" not in match.group(1):
                nodesets.append(f".nodeset v({match.group(1)})={float(match.group(2)):.6e}")
    if len(nodesets) < 10:
        raise SystemExit(f"spicerun.py: {path} holds {len(nodesets)} node voltages")
    at = text.index(".control")
    return text[:at] + "\n".join(nodesets) + "\n" + text[at:]
