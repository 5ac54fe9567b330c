"""Parasitic R and C extraction with Magic (extresist) into a netlist the same benches simulate.

Magic rather than klayout-pex: it runs on the machine's Python (klayout-pex wants 3.12),
extracts the kit's device names and parameters that ngspice's kit models take directly, and
takes about a second for the op-amp.  Extraction output stays under build/<block>/pex/, one folder
per block: an extraction clears its own folder and no other.

The extraction is R+C or it is an error: each step of the Magic script (gds read, extract, ext2sim,
extresist, ext2spice) writes a marker to Magic's log once its product exists, and the first step
without one is named in the error.  There is no capacitance-only fallback and no wall-clock limit
(Magic runs with stdin closed and the script ends with `quit -noprompt`); the wall time is printed.

One thing Magic writes is not a circuit node: the body of a poly resistor.  Magic's ihp-sg13g2 tech
makes the resistor layer (`pres` for rppd) its own node, the "gate" of the `rsubcircuit` device, and
keeps it in the capacitance rules, so the body's capacitance to the substrate and to the metal above it
lands on a node no device connects (ext2spice marks it **FLOATING; the tech file's own comment says
the capacitance "should be split between the two terminals").  The body is the resistor: its real nets
are the resistor's two ends.  `resolve_resistor_bodies` moves each body capacitance half onto each end
(the pi model), reading which node is a body from Magic's own device record (.res.ext), never from the
FLOATING marker.  No element is added that the layout lacks; `check_netlist` rejects a netlist in which
any node is still reached only through capacitors.

Two ports on one net (a short in the layout, e.g. a strap across Rz joining n2 and nz) are extracted
too.  Magic's `extract` names the net after one of its ports and writes each other port label on it as
`equiv "<net>" "<port>"`; its extresist then died of SIGSEGV on such a layout (Magic 8.3.629, measured
on the op-amp with Rz shorted: ports nz and n2).  With one of the two labels removed it extracts.  So
after `extract all` the script reads the .ext it wrote, turns every port but the one the net is named
after back into a plain label (`port <name> remove`: the label and the layout stay), says so in the
log ("estrim ports on one net: nz n2") and extracts again; the netlist then has one pin for that net,
named after the port kept, and `ports_on_one_net` in the result lists the ports of each such net.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import time
from collections import Counter
from pathlib import Path

from .. import BUILD, EstrimError
from .. import pdk

# The steps of the script, in order; the log line "estrim step done: <step>" marks each one.
STEPS = ("gds read", "extract", "ext2sim", "extresist", "ext2spice")

SCRIPT = """proc estrim_done {step product} {
    if {[file exists $product] && [file size $product] > 0} {
        puts "estrim step done: $step"
    } else {
        puts "estrim step failed: $step: Magic wrote no $product"
        quit -noprompt
    }
}
proc estrim_one_port_per_net {ext} {
    set f [open $ext r]
    set ports {}
    set nets {}
    while {[gets $f line] >= 0} {
        if {[regexp {^port "([^"]+)"} $line -> name]} {
            lappend ports $name
        } elseif {[regexp {^equiv "([^"]+)" "([^"]+)"} $line -> net name]} {
            dict lappend nets $net $name
        }
    }
    close $f
    set removed 0
    dict for {net names} $nets {
        set on {}
        foreach n [linsert $names 0 $net] {
            if {[lsearch -exact $ports $n] >= 0 && [lsearch -exact $on $n] < 0} {lappend on $n}
        }
        if {[llength $on] > 1} {
            puts "estrim ports on one net: [join $on { }]"
            foreach n [lrange $on 1 end] {
                port $n remove
                incr removed
            }
        }
    }
    if {$removed} {
        file delete $ext
        select top cell
        extract all
    }
}
gds read @GDS@
if {[lsearch -exact [cellname list allcells] @TOP@] < 0} {
    puts "estrim step failed: gds read: no cell @TOP@ in @GDS@"
    quit -noprompt
}
puts "estrim step done: gds read"
load @TOP@
flatten @TOP@_flat
load @TOP@_flat
select top cell
extract path .
extract all
estrim_done extract @TOP@_flat.ext
estrim_one_port_per_net @TOP@_flat.ext
estrim_done extract @TOP@_flat.ext
ext2sim labels on
ext2sim
estrim_done ext2sim @TOP@_flat.sim
extresist tolerance 10
extresist all
estrim_done extresist @TOP@_flat.res.ext
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o @TOP@_magic.spice
estrim_done ext2spice @TOP@_magic.spice
quit -noprompt
"""

# Kit devices an extracted netlist may hold (subcircuit instances, X...): nothing else is a device.
KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh", "cap_cmim")
# Layers that make a bipolar for Magic's ihp-sg13g2 tech (TRANS, EmWind, EmWiHV): Magic as installed
# leaves every npn13G2 emitter unconnected (its emitter contact layer is in neither the tech's contact
# nor its connect section), so a layout holding one would extract into a wrong netlist.
HBT_LAYERS = {(26, 0): "TRANS", (33, 0): "EmWind", (156, 0): "EmWiHV"}


def hbt_reason(gds: Path) -> str | None:
    """Why Magic cannot extract this layout (it holds an npn13G2), or None."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cells = sorted({c.name for c in ly.each_cell() if c.name.lower().startswith("npn13g2")})
    if cells:
        return f"it holds npn13G2 (cell {cells[0]})"
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        if key in HBT_LAYERS and any(not c.shapes(li).is_empty() for c in ly.each_cell()):
            return f"it holds bipolar layer {HBT_LAYERS[key]} {key[0]}/{key[1]} (npn13G2)"
    return None


def _value(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumk]?)", tok.strip().lower())
    if not m:
        raise EstrimError(f"extracted netlist: cannot read the value {tok!r}")
    return float(m.group(1)) * {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
                                "k": 1e3, "meg": 1e6}[m.group(2)]


# Magic's resistor device record (.ext and .res.ext): `device rsubckt <model> llx lly urx ury [k=v ...]
# "<substrate>" "<body>" len attrs "<end 1>" len attrs "<end 2>" len attrs`, attrs a number or "a,b".
_NUM = r"-?\d+"
_ATTRS = r"(?:-?\d+(?:,-?\d+)*)"
RESISTOR_RECORD = re.compile(
    rf'^device rsubckt (?P<model>\S+) {_NUM} {_NUM} {_NUM} {_NUM}(?: [^\s"=]+=[^\s"]+)* +'
    rf'"(?P<sub>[^"\s]+)" "(?P<body>[^"\s]+)" {_NUM} {_ATTRS} '
    rf'"(?P<end1>[^"\s]+)" {_NUM} {_ATTRS} "(?P<end2>[^"\s]+)" {_NUM} {_ATTRS}\s*$')


def resistor_bodies(res_ext: str, source: str = "Magic's device records") -> dict[str, tuple[str, str]]:
    """{body node: (end 1, end 2)} for every resistor device (`device rsubckt`) in Magic's .res.ext / .ext
    (RESISTOR_RECORD).  A record of any other form, or whose body is one of its own ends, is one
    EstrimError naming `source` and the line: it is never skipped."""
    out = {}
    for i, line in enumerate(res_ext.splitlines(), 1):
        if line.split()[:2] != ["device", "rsubckt"]:
            continue
        m = RESISTOR_RECORD.match(line)
        if not m or m["body"] in (m["end1"], m["end2"], m["sub"]):
            raise EstrimError(f"{source}, line {i}: resistor record not understood (expected 'device rsubckt "
                              f"<model> llx lly urx ury [k=v ...] \"sub\" \"body\" len attrs \"end1\" len attrs "
                              f"\"end2\" len attrs' with a body apart from its ends): {line.strip()[:160]}")
        out[m["body"]] = (m["end1"], m["end2"])
    return out


def resolve_resistor_bodies(text: str, bodies: dict[str, tuple[str, str]]) -> tuple[str, int]:
    """Every capacitor on a resistor body becomes two of half its value, one on each end of the resistor.
    Returns the netlist and how many capacitors were moved."""
    out, moved = [], 0
    for line in text.splitlines():
        tok = line.split()
        if line.startswith("C") and len(tok) >= 4 and (tok[1] in bodies or tok[2] in bodies):
            a, b = tok[1], tok[2]
            half = _value(tok[3]) / 2
            ends_a = bodies.get(a, (a, a))
            ends_b = bodies.get(b, (b, b))
            for k, (na, nb) in enumerate(zip(ends_a, ends_b)):
                if na != nb:
                    out.append(f"{tok[0]}_{k + 1} {na} {nb} {half:.6g}")
            moved += 1
            continue
        out.append(line)
    return "\n".join(out) + "\n", moved


def device_counts(text: str) -> Counter:
    """Kit devices of a netlist by model: X instances (extracted) or the CDL's M/R/C/Q lines, each
    counted m times, and a MOS ng times (Magic extracts every gate finger as one device)."""
    n = Counter()
    for line in join_lines(text).splitlines():
        tok = line.split()
        if not tok or tok[0][0].upper() not in "XMRCQ" or tok[0].startswith("*"):
            continue
        model = next((t for t in tok[1:] if "=" not in t and (t in KIT_DEVICES or t.lower().startswith("npn13g2"))),
                     None)
        if model is None:
            continue
        m = next((int(float(t.split("=")[1])) for t in tok if t.lower().startswith("m=")), 1)
        ng = next((int(float(t.split("=")[1])) for t in tok if t.lower().startswith("ng=")), 1)
        n[model] += m * ng
    return n


def join_lines(text: str) -> str:
    """SPICE continuation lines (a leading '+') joined onto the line they continue."""
    return re.sub(r"\n\+", " ", text)


def ports(text: str, subckt: str) -> list[str]:
    m = re.search(rf"^\.subckt {re.escape(subckt)} (.*)$", join_lines(text), re.M | re.I)
    if not m:
        raise EstrimError(f"extracted netlist holds no subcircuit {subckt}")
    return m.group(1).split()


def _net(node: str) -> str:
    """The layout net a node of Magic's extresist output belongs to: `n2.t10` and `n2.n3` are on `n2`."""
    return node.split(".")[0]


def check_netlist(text: str, subckt: str, expected: Counter | dict | None = None) -> list[str]:
    """What is wrong with an extracted netlist (empty list: nothing).  It must be R+C (resistors and
    capacitors both present), hold only kit devices (X instances of KIT_DEVICES, by type as many as
    `expected`, the CDL's count), parasitic resistors only within one net (no tie from a node to a
    rail or another net) and no other element, and no floating node: every node reaches a pin of the
    subcircuit through resistors and device terminals, not through capacitors alone."""
    problems = []
    text = join_lines(text)
    m = re.search(rf"^\.subckt {re.escape(subckt)} (.*)$", text, re.M | re.I)
    if not m:
        return [f"no subcircuit {subckt}"]
    pins = m.group(1).split()
    end = text.lower().find(".ends", m.end())
    if end < 0:
        return [f"subcircuit {subckt} has no .ends: the netlist is cut short"]
    body = text[m.end():end]
    parent: dict[str, str] = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    def join(nodes):
        roots = [find(n) for n in nodes]
        for r in roots[1:]:
            parent[r] = roots[0]

    n_r = n_c = 0
    for line in body.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if "**FLOATING" in line:
            problems.append(f"node marked FLOATING by Magic: {line.strip()}")
        tok = line.split("$")[0].split()
        if not tok:
            continue
        kind = tok[0][0].upper()
        if kind in "RC" and len(tok) < 4:
            problems.append(f"{tok[0]}: line not understood (two nodes and a value expected): {line.strip()[:120]}")
            continue
        if kind == "X":
            nodes = [t for t in tok[1:] if "=" not in t]
            model = nodes.pop() if nodes else "?"
            if model not in KIT_DEVICES:
                problems.append(f"{tok[0]}: {model} is not a kit device ({', '.join(KIT_DEVICES)})")
            join(nodes)
        elif kind == "R":
            n_r += 1
            a, b, v = tok[1], tok[2], _value(tok[3])
            if _net(a) != _net(b):
                problems.append(f"{tok[0]}: resistor between two nets {a} and {b} (a tie the layout lacks)")
            if not 0 < v < 1e6:
                problems.append(f"{tok[0]}: {tok[3]} Ohm is no wire resistance")
            join((a, b))
        elif kind == "C":
            n_c += 1
            if _value(tok[3]) < 0:
                problems.append(f"{tok[0]}: capacitance {tok[3]} is negative")
            find(tok[1]), find(tok[2])
        else:
            problems.append(f"{tok[0]}: element {kind} is neither an extracted parasitic nor a kit device")
    if not n_r or not n_c:
        problems.append(f"not an R+C netlist: {n_r} resistors, {n_c} capacitors")
    reached = {find(p) for p in pins}
    floating = sorted(n for n in parent if find(n) not in reached)
    if floating:
        problems.append(f"{len(floating)} node(s) reach no pin but through capacitors (floating): "
                        f"{', '.join(floating[:5])}")
    if expected is not None:
        got = device_counts(body)
        want = Counter({k: v for k, v in dict(expected).items() if v})
        if got != want:
            kinds = sorted(set(got) | set(want))
            problems.append("devices by type " + ", ".join(f"{k} {got.get(k, 0)}" for k in kinds)
                            + " against the CDL's " + ", ".join(f"{k} {want.get(k, 0)}" for k in kinds))
    return problems


def failed_step(log: str, returncode: int = 0) -> tuple[str, str] | None:
    """(step, reason) of the first step of STEPS Magic's log does not mark done, or None.  A step the
    script marks failed is named first (the re-extraction after keeping one port per net marks the
    extract step a second time)."""
    failed = re.search(r"^estrim step failed: (.+?): (.+?)\s*$", log, re.M)
    if failed:
        return failed.group(1), failed.group(2)
    done = set(re.findall(r"^estrim step done: (.+?)\s*$", log, re.M))
    for step in STEPS:
        if step not in done:
            err = [l.strip() for l in log.splitlines() if re.search(r"error|segmentation|abort", l, re.I)]
            if err:
                return step, err[-1]
            if returncode < 0:
                return step, f"Magic died of signal {-returncode} during it"
            return step, f"Magic stopped before it finished, exit code {returncode}"
    return None


def ports_on_one_net(ext: str) -> list[list[str]]:
    """Port names Magic's .ext puts on one net (`port` records joined by `equiv "<net>" "<name>"`), one
    list per net, in the order the script keeps them: the net's own name first when it is a port."""
    ports = re.findall(r'^port "([^"]+)"', ext, re.M)
    nets: dict[str, list[str]] = {}
    for net, name in re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext, re.M):
        nets.setdefault(net, [net]).append(name)
    out = []
    for names in nets.values():
        on = list(dict.fromkeys(n for n in names if n in ports))
        if len(on) > 1:
            out.append(on)
    return out


def extract(block: str, gds, top: str, expected: Counter | dict | None, script: str | None = None) -> dict:
    """Magic R+C extraction of `top` in `gds` into build/<block>/pex/ (that folder only is cleared).
    expected: the CDL's device count by model, held against the extracted one; without it (None or
    empty) there is no extraction, only an error naming the block.  script: the Magic script
    template (tests plant faults in it)."""
    gds = Path(gds)
    if not gds.is_file():
        raise EstrimError(f"no layout to extract: {gds} (run 'estrim layout {block}')")
    why = hbt_reason(gds)
    if why:
        raise EstrimError(f"Magic cannot extract {block}: {why}, and Magic's ihp-sg13g2 tech as installed leaves every "
                          f"npn13G2 emitter unconnected, so the netlist would be wrong")
    if not expected or not sum(dict(expected).values()):
        raise EstrimError(f"no CDL device count for '{block}': an extraction is held against its block's CDL "
                          f"(estrim/blocks/<block>/cdl.py, cdl_text()) and is not run without one")
    exe = shutil.which("magic")
    if exe is None:
        raise EstrimError("magic not found on PATH: install Magic for parasitic extraction")
    rc = pdk.kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    run_dir = (BUILD / block / "pex").resolve()
    if BUILD.resolve() not in run_dir.parents:
        raise EstrimError(f"extraction folder {run_dir} is not under {BUILD}")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    t0 = time.time()
    (run_dir / "ext.tcl").write_text((script or SCRIPT).replace("@GDS@", str(gds.resolve())).replace("@TOP@", top))
    log_path = run_dir / "magic.log"
    # Magic 8.3.629 crashes (SIGSEGV) with HOME unset (measured for the LEF): a HOME of its own here too
    home = run_dir / "home"
    home.mkdir()
    proc = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(rc), "ext.tcl"], cwd=run_dir,
                          env=pdk.sim_env() | {"HOME": str(home)}, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True)
    log = proc.stdout + proc.stderr
    log_path.write_text(log)
    bad = failed_step(log, proc.returncode)
    if bad:
        raise EstrimError(f"Magic R+C extraction of {block} failed at step '{bad[0]}' ({bad[1]}); log {log_path}")
    raw = run_dir / f"{top}_magic.spice"
    ext = run_dir / f"{top}_flat.ext"
    joined = [l.split(": ", 1)[1].split() for l in log.splitlines() if l.startswith("estrim ports on one net: ")]
    left = ports_on_one_net(ext.read_text())
    if left:
        raise EstrimError(f"Magic R+C extraction of {block}: ports {', '.join(' and '.join(p) for p in left)} are still "
                          f"one net in {ext} after the script kept one port per net; log {log_path}")
    # the body's ends as extresist names them (n2.t10) where it split the nets, else as extract did (n2)
    bodies = resistor_bodies(ext.read_text(), str(ext))
    res_ext = run_dir / f"{top}_flat.res.ext"
    bodies.update(resistor_bodies(res_ext.read_text(), str(res_ext)))
    text, moved = resolve_resistor_bodies(raw.read_text(), bodies)
    out = run_dir / f"{top}_pex.spice"
    out.write_text(text)
    subckt = f"{top}_flat"
    problems = check_netlist(text, subckt, expected)
    if problems:
        more = f"; {len(problems) - 5} more" if len(problems) > 5 else ""
        raise EstrimError(f"extracted netlist {out} rejected: {'; '.join(problems[:5])}{more}")
    info = {"netlist": str(out), "mode": "RC", "subckt": subckt, "ports": ports(text, subckt),
            "resistors": len(re.findall(r"^R", text, re.M)), "capacitors": len(re.findall(r"^C", text, re.M)),
            "devices": sum(device_counts(text).values()), "resistor_bodies": len(bodies),
            "body_caps_moved": moved, "ports_on_one_net": joined, "time_s": round(time.time() - t0, 2),
            "log": str(log_path)}
    (run_dir / "pex.json").write_text(json.dumps(info, indent=1) + "\n")
    return info
