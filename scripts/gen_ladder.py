#!/usr/bin/env python3
# ==========================================================================
# gen_ladder.py : types out the two rppd gain ladders of ls_core
# ==========================================================================
"""Print the ladder section of cells/ls_core.spice, or check that it is current.

Usage: gen_ladder.py            print the section
       gen_ladder.py --check    exit 1 if cells/ls_core.spice holds another one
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


def ladder(side, start, end, tap_prefix):
    lines = []
    node = start
    plan = strips()
    for index, (fraction, gain) in enumerate(plan, 1):
        ohm = fraction * unit_ohm()
        if index == 1:
            ohm -= SWITCH_OHM
        length = length_for(ohm)
        if index == len(plan):
            following = end
        elif gain is not None:
            following = f"{tap_prefix}{gain}"
        else:
            following = f"{side.lower()}{index}"
        note = f"{fraction:.5f} unit" if fraction < 1.0 or index == 1 else ""
        lines.append(f"XR{side}{index:02d} {node:<6} {following:<6} VSSA rppd "
                     f"w={WIDTH_UM:g}u l={length:.3f}u"
                     + (f"   $ {note}" if note else ""))
        node = following
    return lines


def section():
    lines = [BEGIN,
             f"* unit strip {UNIT_LENGTH_UM:g} um x {WIDTH_UM:g} um = "
             f"{unit_ohm():.1f} ohm, {UNITS} units a ladder",
             "* P and N strips interleave one by one in the layout rows.",
             "",
             "* ladder P, LP to REF"]
    lines += ladder("P", "LP", "REF", "tp")
    lines += ["", "* ladder N, LN to OUT"]
    lines += ladder("N", "LN", "OUT", "tn")
    lines += ["", "* dummies, one at each end of both rows"]
    for index in range(1, 5):
        lines.append(f"XRD{index} VSSA VSSA VSSA rppd w={WIDTH_UM:g}u "
                     f"l={UNIT_LENGTH_UM:g}u")
    lines.append(END)
    return "\n".join(lines) + "\n"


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
        print("gen_ladder: ladder section is current")
        return 0
    if sys.argv[1:]:
        print(__doc__)
        return 2
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
