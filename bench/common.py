"""Corner, netlist and ngspice plumbing shared by the bench scripts."""

import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "spreadclock.limits.toml"
CONFIG = ROOT / "signoff" / "spreadclock.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "asap7" / "netlist" / "asap7sc7p5t_28_L.sp"
OSDI = [PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"]
KIT_CELL = re.compile(r"\w+_ASAP7_75t_L\b", re.I)


class BenchError(RuntimeError):
    pass


@dataclass
class Point:
    corner: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)
    seed: int = 1
    variant: str = ""

    @property
    def wire(self):
        return float(self.params.get("wire", 1))

    @property
    def tag(self):
        return f"{self.corner}_t{self.temp:g}_w{self.wire:g}{self.variant}"


def corners():
    with open(LIMITS, "rb") as stream:
        return {entry["name"]: entry for entry in tomllib.load(stream)["corner"]}


def point(argv=None):
    """The point to run: signoff's environment when it is set, else --corner, --temp and the corner's parameters
    (--wire, --cscale, ...) from argv."""
    if os.environ.get("SIGNOFF_HEADER"):
        entry = corners()[os.environ["SIGNOFF_CORNER"]]
        params = {name: float(os.environ.get("SIGNOFF_" + name.upper(), value)) for name, value in entry.get("params", {}).items()}
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        return Point(entry["name"], os.environ.get("SIGNOFF_PROCESS", entry["process"]), float(os.environ["SIGNOFF_VDD"]),
                     float(os.environ["SIGNOFF_TEMP"]), params, seed)
    argv = list(sys.argv[2:] if argv is None else argv)
    options = dict(zip(argv[::2], argv[1::2]))
    entry = corners()[options.get("--corner", "tt")]
    params = dict(entry.get("params", {}))
    variant = ""
    for name in params:
        if f"--{name}" in options:
            params[name] = float(options[f"--{name}"])
            variant += "" if name == "wire" else f"_{name}{params[name]:g}"
    return Point(entry["name"], entry["process"], float(entry["vdd"]), float(options.get("--temp", entry["temp"])), params,
                 variant=variant)


def option(name, default=None):
    """A by-hand option's value from argv, such as --plot PATH."""
    argv = sys.argv[2:]
    if name in argv:
        position = argv.index(name)
        if position + 1 >= len(argv):
            raise BenchError(f"{name} needs a value")
        return argv[position + 1]
    return default


def folder(bench, where):
    """signoff's run folder, or build/bench/BENCH/POINT for a run by hand."""
    if os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"])
    else:
        path = ROOT / "build" / "bench" / bench / where.tag
    path.mkdir(parents=True, exist_ok=True)
    return path


def header(where, run_folder):
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"])
    models = PDK_ROOT / "asap7" / "models" / "ngspice" / f"7nm_{where.process.upper()}.pm"
    lines = [f".include {models}", f".option seed={where.seed}", f".temp {where.temp:g}", f".param vdd={where.vdd}"]
    lines += [f".param {name}={value}" for name, value in where.params.items()]
    path = run_folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def _kit_subcircuits():
    if not KIT_CELLS.is_file():
        raise BenchError(f"{KIT_CELLS} is missing: the kit's cell netlist is needed")
    text = KIT_CELLS.read_text(errors="replace")
    parts = re.split(r"(?i)\n\.subckt\s", "\n" + text)[1:]
    return {part.split(None, 1)[0].lower(): ".subckt " + part.split("\n.ends", 1)[0] + "\n.ends\n" for part in parts}


def _for_ngspice(text):
    """Kit cells are written as M devices with W; BSIM-CMG in ngspice wants N devices and no W."""
    text = re.sub(r"[ \t]\$\w+=\S+", "", text)
    text = re.sub(r"(?m)^\+[ \t]*\n", "", text)
    text = re.sub(r"(?im)^M(\S+)(.*?)\sW=\S+", r"NM\1\2", text)
    return text


def _kit_texts(names, defined=""):
    """The kit cells named and every subcircuit they use, converted for ngspice and in name order, less the
    subcircuits that the netlist text defined already has."""
    have = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", defined)}
    kit, wanted = None, set()
    pending = [name.lower() for name in names]
    while pending:
        name = pending.pop()
        if name in wanted or name in have:
            continue
        kit = kit or _kit_subcircuits()
        if name not in kit:
            raise BenchError(f"{name} is not a cell of {KIT_CELLS}")
        wanted.add(name)
        # instance names such as x_PM_INVx2_ASAP7_75t_L match too and are skipped
        used = (match.group(0).lower() for match in re.finditer(r"PM_\w+%\w+|\w+_ASAP7_75t_L\b", kit[name], re.I))
        pending += [cell for cell in used if cell in kit]
    return {name: _for_ngspice(kit[name]) for name in sorted(wanted)}


def kit_cells(names, run_folder, netlist_path=None):
    """Write the kit cells that a bench places around its blocks, with the subcircuits they use and less those that
    the block netlist defines; the .include line for them, or "" when nothing is missing."""
    defined = Path(netlist_path).read_text(errors="replace") if netlist_path else ""
    texts = _kit_texts(names, defined)
    if not texts:
        return ""
    # a file for each set of cells, so that every deck kept in a run folder still includes the cells it ran with
    label = "_".join(re.sub(r"_asap7_75t_l$", "", name) for name in texts if not name.startswith("pm_"))
    path = Path(run_folder) / f"kit_{label}.spice"
    path.write_text("\n".join(texts.values()))
    return f".include {path}"


def netlist(run_folder, cells=None):
    """signoff's netlist, or the project's leaf netlists with the kit cells they use."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"])
    built = ROOT / "build" / "netlist"
    names = cells or leaf_cells()
    texts = []
    for name in names:
        path = built / f"{name}.spice"
        if not path.exists():
            raise BenchError(f"{path} is missing: run make netlists")
        texts.append(path.read_text())
    used = {match.group(0) for text in texts for match in KIT_CELL.finditer(text)}
    texts += _kit_texts(sorted(used)).values()
    path = run_folder / "cells.spice"
    path.write_text("\n".join(texts))
    return path


def leaf_cells():
    with open(CONFIG, "rb") as stream:
        return tomllib.load(stream)["library"]["cells"]


def spice_environment(run_folder):
    if os.environ.get("SPICE_USERINIT_DIR"):
        return dict(os.environ)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in OSDI + sorted((ROOT / "build" / "osdi").glob("*.osdi"))]
    (run_folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(run_folder))


ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|"
                   r"Too (few|many) parameters for subcircuit", re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)


def ngspice(deck, run_folder, name, measures=()):
    """Run one deck in batch mode and return its log. Any error, abort or failed measure raises BenchError."""
    path = run_folder / f"{name}.sp"
    log = run_folder / f"{name}.log"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=run_folder, env=spice_environment(run_folder),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    log.write_text(done.stdout)
    text = done.stdout
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode} on {path}; see {log}")
    if match := ERROR.search(text):
        raise BenchError(f"ngspice: {match.group(0).strip()} in {log}")
    failed = [a or b for a, b in FAILED.findall(text)]
    if failed:
        raise BenchError(f"measure {', '.join(failed)} failed in {log}")
    values = {key.lower(): float(value) for key, value in VALUE.findall(text)}
    missing = [m for m in measures if m.lower() not in values]
    if missing:
        raise BenchError(f"measure {', '.join(missing)} not printed in {log}")
    return text, values


def ngspice_klu_first(deck, run_folder, name):
    """Run a deck with KLU, and once more with the default solver where KLU's time step collapses."""
    # neither solver gets through every detector and pump deck: at tt and -40 C only the default one did, and at tt
    # and 25 C only KLU
    try:
        return ngspice(deck, run_folder, name)
    except BenchError:
        log = Path(run_folder) / f"{name}.log"
        if not log.exists() or "Timestep too small" not in log.read_text(errors="replace"):
            raise
    return ngspice(deck.replace("method=trap klu ", "method=trap "), run_folder, name)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report(bench, figures):
    """Print figures as signoff reads them, then the bench's CPU time."""
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    sys.stdout.flush()


def main(modes):
    """Dispatch `python3 bench/SCRIPT.py MODE [--corner C --temp T --wire W]`; exit non-zero on any failure."""
    if len(sys.argv) < 2 or sys.argv[1] not in modes:
        print(f"usage: {sys.argv[0]} {'|'.join(modes)} [--corner tt] [--temp 25] [--wire 1]", file=sys.stderr)
        sys.exit(2)
    try:
        modes[sys.argv[1]]()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


# KLU in place of ngspice's default Sparse 1.3 solver: on the loop's 2.5 ns probe at tt and at ff and -40 C it gave
# the same edges to 0.1 ps and took 20 to 25 % less CPU
OPTIONS = ".options method=trap klu"

# the ring's bank: band b switches segments 0 to b - 1 in, so band 0 is the fastest
SEGMENTS = 15


def segment_nets():
    """The ring's segment ports in subcircuit order, seg14 first."""
    return " ".join(f"seg{k}" for k in range(SEGMENTS - 1, -1, -1))


def segment_levels(band, vdd):
    """Each segment's level (V) for a band, as the controller's band_decode drives it."""
    if not 0 <= band <= SEGMENTS:
        raise BenchError(f"band {band} is outside 0 to {SEGMENTS}")
    return {f"seg{k}": (vdd if band > k else 0.0) for k in range(SEGMENTS)}


def segment_sources(band, vdd):
    """DC sources that hold the segments at a band."""
    return [f"Vseg{k} seg{k} 0 {level:g}" for k, level in
            ((int(name[3:]), level) for name, level in segment_levels(band, vdd).items())]

# a reference or control driver of plain devices; a kit cell's parasitic network collapses the time step
# at a driven edge when the run starts without an operating point
BENCH_INVERTER = """.subckt bench_inverter a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4
Np y a vdd vdd pmos_lvt l=20n nfin=4
.ends bench_inverter
"""


def logic_pwl(name, node, points, edge=10e-12):
    """A PWL source that moves between 0 and vdd with edges of edge; points are (time, level), level 0 or 1."""
    volts = {0: "0", 1: "{vdd}"}
    level = points[0][1]
    text = [f"0 {volts[level]}"]
    for when, new in points[1:]:
        if new != level:
            text += [f"{when:.6e} {volts[level]}", f"{when + edge:.6e} {volts[new]}"]
            level = new
    return f"v{name} {node} vss pwl({' '.join(text)})"


def smooth_logic(name, node, points, edge=10e-12):
    """A B source on node that moves between 0 and vdd like logic_pwl, crossing mid-rail edge / 2 after each change
    with a 10 to 90 % edge of edge, and that puts no breakpoint in the run; points are (time, level), level 0 or 1."""
    scale = edge / (2 * math.atanh(0.8))
    level = points[0][1]
    if level not in (0, 1):
        raise BenchError(f"{name}: level {level!r} is not 0 or 1")
    terms = [f"{level}"]
    for when, new in points[1:]:
        if new not in (0, 1):
            raise BenchError(f"{name}: level {new!r} is not 0 or 1")
        if new != level:
            terms.append(f"{'+' if new > level else '-'}0.5*(1+tanh((time-{when + edge / 2:.6e})/{scale:.6e}))")
            level = new
    return f"b{name} {node} vss v = {{vdd}}*({''.join(terms)})"


def smooth_clock(name, node, crossing, frequency, edge=20e-12):
    """A B source on node that falls through mid-rail at crossing and once a period after it, with a 10 to 90 % edge
    of edge and no breakpoints: tanh(k sin) rises from 10 to 90 % in 2 atanh(0.8) / (2 pi f k)."""
    steep = 2 * math.atanh(0.8) / (2 * math.pi * frequency * edge)
    return (f"b{name} {node} vss v = {{vdd}}/2*(1 + tanh({steep:.6g}*sin({2 * math.pi * frequency:.9g}*"
            f"(time - {crossing:.9g}) + {math.pi:.12g})))")
