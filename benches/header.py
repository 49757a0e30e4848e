#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# header.py: SKY130 model header for one corner of the slice
# ---------------------------------------------------------------------------
"""Write the model header of a corner to stdout, for block benches run outside
signoff, and check a header that signoff wrote against what it set."""

import os
import re
import sys

# corners
CORNERS = {
    "typical":   ("tt", "nom", "typical", 1.80, 25),
    "slow":      ("ss", "high", "high", 1.71, 105),
    "fast":      ("ff", "low", "low", 1.89, -40),
}

# Crossings inside the specification's ranges, run outside sign-off
CROSSED = {
    "slow_cold":     ("ss", "high", "high", 1.71, -40),
    "fast_hot_low":  ("ff", "low", "low", 1.71, 105),
    "slow_rc_low":   ("ss", "low", "low", 1.71, 105),
    "fast_rc_high":  ("ff", "high", "high", 1.89, -40),
}


def header(corner: str, pdk_root: str) -> str:
    table = {**CORNERS, **CROSSED}
    if corner not in table:
        raise SystemExit(f"header.py: unknown corner '{corner}'")
    process, rescap, rescap_file, vdd, temp = table[corner]
    root = os.path.join(pdk_root, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(root):
        raise SystemExit(f"header.py: no combined models under {pdk_root}")
    cap = "nom" if rescap == "nom" else rescap
    lines = [
        f"* {corner}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {root}/continuous/parameters_fet_{process}.spice",
        f".include {root}/continuous/parameters_res_{rescap}.spice",
        f".include {root}/continuous/parameters_cap_{cap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {root}/continuous/models_{name}.spice")
    lines += [
        f".include {root}/corners/{process}.spice",
        f".include {root}/corners/{process}/specialized_cells.spice",
        f".include {root}/rescap/res_{rescap_file}__cap_{rescap_file}.spice",
        f".include {root}/rescap/res_{rescap_file}__cap_{rescap_file}__lin.spice",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def mismatch(text: str, process: str, temp: float, vdd: float) -> str:
    """What a header lacks of the process, temperature and supply, or "".

    Temperature and supply are compared as numbers, since a header may write
    -40 as -40.0.
    """
    for pattern in (rf"parameters_fet_{process}\.spice", rf"corners/{process}\.spice"):
        if not re.search(pattern, text):
            return f"no /{pattern}/"
    for name, pattern, wanted in (("temperature", r"^\.temp\s+(\S+)\s*$", temp),
                                  ("vdd", r"^\.param\s+vdd\s*=\s*(\S+)\s*$", vdd)):
        found = re.findall(pattern, text, re.MULTILINE)
        try:
            values = [float(value) for value in found]
        except ValueError:
            return f"a {name} that is no number: {found}"
        if len(values) != 1 or abs(values[0] - wanted) > 1e-9:
            return f"{name} {found} where {wanted:g} was set"
    return ""


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: header.py CORNER")
    sys.stdout.write(header(sys.argv[1], os.environ.get("PDK_ROOT", "")))
