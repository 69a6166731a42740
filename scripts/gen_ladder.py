#!/usr/bin/env python3
# ==========================================================================
# gen_ladder.py : types out the two rppd gain ladders of ls_core
# ==========================================================================
"""Print the ladder section of cells/ls_core.spice, or check that it is current.

Usage: gen_ladder.py            print the section
       gen_ladder.py --check    exit 1 if cells/ls_core.spice holds another one,
                                or if its tap fractions are off
"""
import pathlib
import sys

# --------------------------------------------------------------------------
# Strip geometry
# --------------------------------------------------------------------------
# rppd at w = 2 um reads R = HEAD + SHEET * l (res_typ, fitted from an
# operating point of l = 5, 10, 35 and 70 um); HEAD is the two contacts.
WIDTH_UM = 2.0
HEAD_OHM = 35.3
SHEET_OHM_PER_UM = 129.22
UNIT_LENGTH_UM = 70.0
UNITS = 33

# The rppd PCell draws l unsnapped, so every length goes onto the 5 nm grid
# (at most 0.33 ohm a strip).
GRID_UM = 0.005

# Typical on-resistance of the input switch Sn at V_cm 0 V (ls_tmux, tt),
# taken off the first strip so that pin-to-tap resistance is one unit.
SWITCH_OHM = 4.0

# REF is driven through 1 kohm (the bench's source), which lies in series
# with ladder P alone. Ladder N gets a strip of the same value at its OUT end,
# and the top partial strip of both ladders gives it up, so that each ladder
# spans 33 units from pin to source.
BALANCE_OHM = 1000.0

# The gain-32 input resistor is GROUP strings of GROUP strips in parallel,
# one unit less the switch share with a third of a single strip's mismatch.
GROUP = 3
STRINGS = "ABC"

# Largest relative tap-fraction error that --check accepts. The 5 nm grid
# alone leaves up to 4e-5 on the gain-32 tap, whose span is a single unit.
FRACTION_TOLERANCE = 1e-4

GAINS = (32, 16, 8, 4)
BEGIN = "* ---- ladders: typed out by scripts/gen_ladder.py, do not edit ----"
END = "* ---- end of ladders ----"


def unit_ohm():
    return HEAD_OHM + SHEET_OHM_PER_UM * UNIT_LENGTH_UM


def length_for(ohm):
    """Strip length in um that gives ohm, head resistance included."""
    length = (ohm - HEAD_OHM) / SHEET_OHM_PER_UM
    if length < 2.0:
        raise ValueError(f"strip of {ohm:.1f} ohm is shorter than 2 um")
    return round(length / GRID_UM) * GRID_UM


def strips():
    """Return [(fraction of a unit, tap name or None)] from the input end."""
    taps = sorted((UNITS / (gain + 1), gain) for gain in GAINS)
    result = []
    position = 0.0
    for where, gain in taps + [(float(UNITS), None)]:
        span = where - position
        full = int(span + 1e-9)
        part = span - full
        for index in range(full):
            last = index == full - 1 and part < 1e-9
            result.append((1.0, gain if last else None))
        if part > 1e-9:
            result.append((part, gain))
        position = where
    return result


def strip_line(name, node, following, length, note=""):
    return (f"{name:<5} {node:<6} {following:<6} VSSA rppd w={WIDTH_UM:g}u l={length:.3f}u"
            + (f"   $ {note}" if note else ""))


def input_group(side, start, end):
    """GROUP strings of GROUP strips from start to end, named by string and place."""
    length = length_for(unit_ohm() - SWITCH_OHM)
    lines = []
    for string in STRINGS[:GROUP]:
        node = start
        for place in range(1, GROUP + 1):
            following = end if place == GROUP else f"{side.lower()}01{string.lower()}{place}"
            lines.append(strip_line(f"XR{side}01{string}{place}", node, following, length,
                                    "1.00000 unit less the switch"))
            node = following
    return lines


def ladder(side, start, end, tap_prefix):
    lines = []
    node = start
    plan = strips()
    for index, (fraction, gain) in enumerate(plan, 1):
        last = index == len(plan)
        if last:
            following = f"{side.lower()}{index}" if side == "N" else end
        elif gain is not None:
            following = f"{tap_prefix}{gain}"
        else:
            following = f"{side.lower()}{index}"
        if index == 1:
            lines += input_group(side, node, following)
            node = following
            continue
        ohm = fraction * unit_ohm()
        note = f"{fraction:.5f} unit" if fraction < 1.0 or last else ""
        if last:
            ohm -= BALANCE_OHM
            note += f" less {BALANCE_OHM / 1000:g} kohm"
        lines.append(strip_line(f"XR{side}{index:02d}", node, following, length_for(ohm), note))
        node = following
    if side == "N":
        lines.append(strip_line("XRNB", node, end, length_for(BALANCE_OHM),
                                f"balance for REF's {BALANCE_OHM / 1000:g} kohm source"))
    return lines


def section():
    lines = [BEGIN,
             f"* unit strip {UNIT_LENGTH_UM:g} um x {WIDTH_UM:g} um = "
             f"{unit_ohm():.1f} ohm, {UNITS} units a ladder",
             "* P and N strips interleave one by one in the layout row.",
             "* XRP01* and XRN01* are the gain-32 input groups, three strings of three.",
             "",
             "* ladder P, LP to REF"]
    lines += ladder("P", "LP", "REF", "tp")
    lines += ["", "* ladder N, LN to OUT"]
    lines += ladder("N", "LN", "OUT", "tn")
    lines += ["", "* dummies, two at each end of the row, and ladder P's place of XRNB"]
    for index in range(1, 5):
        lines.append(f"XRD{index} VSSA VSSA VSSA rppd w={WIDTH_UM:g}u "
                     f"l={UNIT_LENGTH_UM:g}u")
    lines.append(f"XRDB VSSA VSSA VSSA rppd w={WIDTH_UM:g}u l={length_for(BALANCE_OHM):.3f}u"
                 "   $ same as XRNB")
    lines.append(END)
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Tap fractions of a typed section
# --------------------------------------------------------------------------
def resistors(text):
    """[(name, node, node, ohm)] of every rppd strip in text, from its typed length."""
    result = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].startswith("XR") or fields[4] != "rppd":
            continue
        length = float(fields[6].removeprefix("l=").removesuffix("u"))
        result.append((fields[0], fields[1], fields[2], HEAD_OHM + SHEET_OHM_PER_UM * length))
    return result


def node_voltages(branches, fixed):
    """Nodal solution of a resistor network with the nodes in fixed held at their voltages."""
    free = sorted({node for _, a, b, _ in branches for node in (a, b)} - set(fixed))
    index = {node: k for k, node in enumerate(free)}
    size = len(free)
    matrix = [[0.0] * (size + 1) for _ in range(size)]
    for _, a, b, ohm in branches:
        for here, there in ((a, b), (b, a)):
            if here not in index:
                continue
            row = matrix[index[here]]
            row[index[here]] += 1.0 / ohm
            if there in index:
                row[index[there]] -= 1.0 / ohm
            else:
                row[size] += fixed[there] / ohm
    for column in range(size):
        pivot = max(range(column, size), key=lambda k: abs(matrix[k][column]))
        if abs(matrix[pivot][column]) < 1e-15:
            raise ValueError(f"node {free[column]} floats")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for k in range(size):
            if k != column and matrix[k][column]:
                scale = matrix[k][column] / matrix[column][column]
                matrix[k] = [x - scale * y for x, y in zip(matrix[k], matrix[column])]
    voltages = dict(fixed)
    voltages.update({node: matrix[index[node]][size] / matrix[index[node]][index[node]]
                     for node in free})
    return voltages


def tap_fractions(text):
    """{(side, gain): fraction} from the input pin (switch included) to the far source."""
    strips_of = resistors(text)
    fractions = {}
    for side, start, end, tap in (("P", "LP", "REF", "tp"), ("N", "LN", "OUT", "tn")):
        branches = [item for item in strips_of if item[0].startswith(f"XR{side}")]
        branches.append(("switch", "pin", start, SWITCH_OHM))
        far = end
        if side == "P":
            branches.append(("source", end, "source", BALANCE_OHM))
            far = "source"
        voltages = node_voltages(branches, {"pin": 0.0, far: 1.0})
        for gain in GAINS:
            if f"{tap}{gain}" not in voltages:
                raise ValueError(f"ladder {side} has no tap {tap}{gain}")
            fractions[(side, gain)] = voltages[f"{tap}{gain}"]
    return fractions


def fraction_errors(text):
    """Messages for every tap whose fraction is off 1 / (gain + 1)."""
    errors = []
    for (side, gain), fraction in sorted(tap_fractions(text).items()):
        error = fraction * (gain + 1) - 1.0
        if abs(error) > FRACTION_TOLERANCE:
            errors.append(f"ladder {side} gain {gain}: fraction {fraction:.7f}, "
                          f"{error * 100:+.4f}% off 1/{gain + 1}")
    return errors


def main():
    text = section()
    if sys.argv[1:] == ["--check"]:
        cell = pathlib.Path(__file__).resolve().parent.parent / "cells" / "ls_core.spice"
        body = cell.read_text()
        if BEGIN not in body or END not in body:
            print("gen_ladder: no ladder section in", cell)
            return 1
        held = body[body.index(BEGIN):body.index(END) + len(END)] + "\n"
        if held != text:
            print("gen_ladder: ladder section of", cell, "is out of date")
            return 1
        errors = fraction_errors(held)
        for error in errors:
            print("gen_ladder:", error)
        if errors:
            return 1
        print("gen_ladder: ladder section is current, tap fractions within "
              f"{FRACTION_TOLERANCE:g} of 1/(gain + 1)")
        return 0
    if sys.argv[1:]:
        print(__doc__)
        return 2
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
