#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py    parallel MOS fingers of an extraction into one device
# ----------------------------------------------------------------------------
"""Usage: tools/merge_fingers.py EXTRACTED MERGED

Reads a flat netlist that Magic extracted (one device a finger) and writes it
with every set of parallel fingers as one device. Fingers are parallel when
they have the same model, gate, bulk, w and l and join the same two nets at
drain and source, in either order. The merged device counts its fingers in m
and gives each copy the mean ad, as, pd and ps, with each diffusion's area and
perimeter kept on its own net. Every other line is copied unchanged.

The fingers go into m and not ng because the kit scales the outer fringe
capacitance (cfrw) by 1/ng. Four 2 um fingers as ng=4 have about a quarter
less gate capacitance than the four single fingers Magic writes, while m=4
gives the same currents and charges to every digit.

The merged text is checked against Magic's before it is written. Every group
of devices with the same model, drain and source nets (either order), gate,
bulk and l must keep its total width (w times m, summed), and every capacitor
line must be kept. A netlist that fails is not written, and a stale one is
removed.
"""
import re
import sys
from collections import Counter
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
PER_COPY = ("w", "l") + JUNCTION
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUFFIXES = (("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


# ============================================================================
# Values
# ============================================================================

def value(text):
    """A SPICE number with its scale suffix (2u, 0.38p, 1e-15, 5meg)."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SCALES[match.group(2)] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def spice_number(number):
    """A number with a scale suffix, to 9 significant digits."""
    if number == 0:
        return "0"
    for suffix, scale in SUFFIXES:
        if abs(number) >= scale * 0.9999995:
            return f"{number / scale:.9g}{suffix}"
    return f"{number:.9g}"


# ============================================================================
# Reading
# ============================================================================

def logical_lines(text):
    """Lines with '+' continuations joined, comments and blanks kept as they are."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1].lstrip().startswith("*") or not lines[-1].strip():
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def scoped_lines(text):
    """Each logical line with the subcircuit it stands in."""
    scope = ""
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(".subckt with no name")
            scope = words[1]
        yield scope, line
        if words and words[0].lower() == ".ends":
            scope = ""


def mos_device(line):
    """Name, nodes, model and parameters of a MOS instance line, or None."""
    tokens = line.split()
    if not tokens or tokens[0][0].lower() != "x":
        return None
    positional = [token for token in tokens[1:] if "=" not in token]
    if not positional or positional[-1].lower() not in MOS_MODELS:
        return None
    if len(positional) != 5:
        raise NetlistError(f"{tokens[0]}: expected four terminals and a model")
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            if not key or not text:
                raise NetlistError(f"{tokens[0]}: garbled parameter {token!r}")
            params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{tokens[0]}: no {key}")
    return {"name": tokens[0], "nodes": positional[:4], "model": positional[4].lower(),
            "params": params}


# ============================================================================
# Merging
# ============================================================================

def finger_key(device, scope):
    """Devices with equal keys are parallel copies of one transistor."""
    drain, gate, source, bulk = device["nodes"]
    params = device["params"]
    others = tuple(sorted((key, text) for key, text in params.items()
                          if key not in PER_COPY + ("m",)))
    return (scope, device["model"], gate, bulk, frozenset((drain, source)),
            round(value(params["w"]) * 1e15), round(value(params["l"]) * 1e15), others)


def merge(devices):
    """One device from parallel copies, with areas and perimeters kept on their nets."""
    first = devices[0]
    drain, gate, source, bulk = first["nodes"]
    total = {key: 0.0 for key in JUNCTION}
    given = set()
    copies = 0
    for device in devices:
        params = device["params"]
        multiplier = value(params.get("m", "1"))
        if multiplier <= 0 or multiplier != int(multiplier):
            raise NetlistError(f"{device['name']}: m is not a whole number")
        copies += int(multiplier)
        given |= set(JUNCTION) & set(params)

        # A copy drawn the other way round has its drain on the first copy's source.
        flipped = device["nodes"][0] != drain
        for key in JUNCTION:
            own = SWAPPED[key] if flipped else key
            total[key] += multiplier * value(params.get(own, "0"))

    params = dict(first["params"])
    params["m"] = str(copies)
    for key in JUNCTION:
        if key in given:
            params[key] = spice_number(total[key] / copies)
    order = ["w", "l", "ng", "m", "ad", "as", "pd", "ps"]
    order += [key for key in params if key not in order]
    fields = " ".join(f"{key}={params[key]}" for key in order if key in params)
    return f"{first['name']} {drain} {gate} {source} {bulk} {first['model']} {fields}"


def merge_netlist(text):
    """The netlist with its fingers merged, and the device counts before and after."""
    groups = {}
    slots = []
    for scope, line in scoped_lines(text):
        device = mos_device(line)
        if device is None:
            slots.append(line)
            continue
        key = finger_key(device, scope)
        if key not in groups:
            groups[key] = []
            slots.append(key)
        groups[key].append(device)
    if not groups:
        raise NetlistError("no MOS device found")

    out = [merge(groups[slot]) if isinstance(slot, tuple) else slot for slot in slots]
    before = sum(len(group) for group in groups.values())
    return "\n".join(out) + "\n", before, len(groups)


# ============================================================================
# Check
# ============================================================================

def total_widths(text):
    """Summed w times m of each group of model, nets and l."""
    totals = {}
    for scope, line in scoped_lines(text):
        device = mos_device(line)
        if device is None:
            continue
        drain, gate, source, bulk = device["nodes"]
        params = device["params"]
        multiplier = value(params.get("m", "1"))
        if multiplier <= 0:
            raise NetlistError(f"{device['name']}: m is not positive")
        group = (scope, device["model"], tuple(sorted((drain, source))), gate, bulk,
                 round(value(params["l"]) * 1e15))
        totals[group] = totals.get(group, 0.0) + value(params["w"]) * multiplier
    return totals


def capacitors(text):
    """Every capacitor line, by subcircuit, with its count."""
    return Counter((scope, " ".join(line.split())) for scope, line in scoped_lines(text)
                   if line.strip()[:1].lower() == "c")


def group_name(group):
    scope, model, (first, second), gate, bulk, length = group
    return (f"{scope or 'top level'}: {model} d/s {first},{second} g {gate} b {bulk} "
            f"l={spice_number(length * 1e-15)}")


def check_merge(extracted, merged):
    """Differences between Magic's netlist and the merged one, an empty list if none."""
    problems = []
    before, after = total_widths(extracted), total_widths(merged)
    for group in sorted(set(before) | set(after), key=group_name):
        if group not in after:
            problems.append(f"{group_name(group)}: missing from the merged netlist")
        elif group not in before:
            problems.append(f"{group_name(group)}: not in Magic's netlist")
        elif abs(after[group] - before[group]) > 1e-9 * before[group]:
            problems.append(f"{group_name(group)}: total width {spice_number(after[group])} "
                            f"against Magic's {spice_number(before[group])}")

    kept = capacitors(merged)
    for (scope, line), count in sorted(capacitors(extracted).items()):
        if kept[(scope, line)] < count:
            problems.append(f"{scope or 'top level'}: capacitor dropped: {line}")
    return problems


# ============================================================================
# Main
# ============================================================================

def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    source, target = Path(argv[0]), Path(argv[1])
    if not source.is_file():
        raise SystemExit(f"merge_fingers: {source} not found")
    extracted = source.read_text()
    try:
        text, before, after = merge_netlist(extracted)
        problems = check_merge(extracted, text)
    except NetlistError as error:
        problems = [str(error)]
    if problems:
        target.unlink(missing_ok=True)
        raise SystemExit("\n".join(f"merge_fingers: {source}: {problem}" for problem in problems))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge_fingers: {before} fingers into {after} devices, wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
