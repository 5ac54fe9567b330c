"""Two text checks on a rendered ngspice deck, shared by the tests that scan decks (no simulator aid
moves a figure; every analysis that follows another starts from a reset circuit)."""
import re

# options that move a figure: a conductance or capacitance from every node, or another gmin
# (gminsteps/srcsteps only choose how the operating point is found, not where it is)
AID = re.compile(r"^\s*\.?options?\b.*?\b(rshunt|cshunt|gshunt|gmin)\s*=\s*\S+", re.I | re.M)
ANALYSES = ("op", "dc", "ac", "tran", "noise", "tf", "sens", "pz", "disto")
LOOPS = ("while", "repeat", "dowhile", "foreach")


def aids(deck: str) -> list[str]:
    """The simulator-aid options a deck sets (node shunts, a changed gmin)."""
    return [m.group(0).strip() for m in AID.finditer(deck)]


def control_lines(deck: str) -> list[str]:
    m = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", deck, re.M | re.S | re.I)
    if not m:
        return []
    return [l.strip() for l in m.group(1).splitlines() if l.strip() and not l.strip().startswith("*")]


def several_analyses(deck: str) -> bool:
    """The session runs more than one analysis: several analysis lines, or one inside a loop."""
    words = [l.split()[0].lower() for l in control_lines(deck)]
    depth, looped = 0, False
    for w in words:
        if w in LOOPS:
            depth += 1
        elif w == "end":
            depth -= 1
        elif w in ANALYSES and depth:
            looped = True
    return looped or sum(w in ANALYSES for w in words) > 1


def unreset(deck: str) -> list[str]:
    """Analyses of a deck's control script that reuse the circuit of an earlier analysis without a
    `reset` in between: a later analysis in the script, or one inside a loop (which runs after its own
    previous pass) with no reset in the loop before it.  The first analysis of a session needs none."""
    out, since_last, seen, loops = [], False, False, []       # loops: reset seen since each open loop's start
    for l in control_lines(deck):
        w = l.split()[0].lower()
        if w in LOOPS:
            loops.append(False)
        elif w == "end" and loops:
            loops.pop()
        elif w == "reset":
            since_last = True
            loops = [True] * len(loops)
        elif w in ANALYSES:
            if (seen and not since_last) or (loops and not loops[-1]):
                out.append(l)
            seen, since_last = True, False
    return out
