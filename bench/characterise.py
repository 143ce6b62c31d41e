"""Block measurements that the model bench fits the loop model to: bias taps, pump current, detector reset pulse,
forced settling, filter values and the loaded ring's tuning over bands and control voltage."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import common
import measure

sys.path.insert(0, str(common.ROOT))
from loopmodel import figures, params  # noqa: E402

WINDOW_LOW = 0.18
WINDOW_HEADROOM = 0.19
PUMP_CODE = 32
PUMP_SETTLE = 12e-9
PUMP_HOLD = 30e-9
PUMP_STEP = 100e-12
EDGE = 20e-12
FORCE_STOP = 400e-9
FORCE_BAND = 2e-3
FINE_STEP = 20e-12
RESET_PERIOD = 4e-9
RESET_CYCLES = 3
SURVEY_BANDS = (0, 4, 8, 12, 15)
BANDS = 16
REF_HZ = 250e6
REGS = common.ROOT / "rtl" / "regs.sv"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# the gates that each mux input drives in its select slice (input inverter 1/1 fins, the enable latch's pmos clock
# 0/2 and keeper clock 1/0, gating stage 2/2) as one inverter of their summed fins with their summed wire load: the
# same gate load in two devices, where the whole mux's 900 devices would triple the bench's CPU time for a load of
# 9 fins a phase
MUX_INPUT = """.subckt mux_input_load p vdd vss
Nn_inputs loaded p vss vss nmos_lvt l=20n nfin=4
Np_inputs loaded p vdd vdd pmos_lvt l=20n nfin=5
Cloaded loaded vss {0.45f*wire}
.ends mux_input_load
"""


def window(vdd):
    return WINDOW_LOW, vdd - WINDOW_HEADROOM


def spice_number(text):
    """A SPICE number with its scale suffix: 5k, 1.5p, 2meg, 90e-12."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*", text.lower())
    if not match:
        raise measure.MeasureError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subckt(netlist_path, name):
    """Ports and body lines of one subcircuit in a netlist."""
    text = Path(netlist_path).read_text(errors="replace")
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise measure.MeasureError(f"no subcircuit {name} in {netlist_path}")
    ports = [port for port in match.group(1).split() if "=" not in port]
    return [port.lower() for port in ports], match.group(2).splitlines()


def instance(name, cell, ports, nets):
    """An instance line that connects each port by name; every port must have a net."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise common.BenchError(f"{cell}: no bench net for port {', '.join(missing)}")
    return f"X{name} {' '.join(nets[port] for port in ports)} {cell}"


def filter_values(netlist_path, rscale, cscale):
    """R1, C1 and C2 of lf at the corner: R1 from vctrl to the zero node, C1 from there to vss, C2 across vctrl."""
    ports, body = subckt(netlist_path, "lf")
    scaled = re.compile(r"(?i)^([RC]\w*)\s+(\S+)\s+(\S+)\s+\{\s*([^*}]+?)\s*\*\s*(rscale|cscale)\s*\}")
    parts = []
    for line in body:
        if match := scaled.match(line.strip()):
            name, plus, minus, value, scale = match.groups()
            parts.append((name[0].upper(), {plus.lower(), minus.lower()}, spice_number(value)))
    r1 = [value for kind, nodes, value in parts if kind == "R" and "vctrl" in nodes and "vss" not in nodes]
    if len(r1) != 1:
        raise measure.MeasureError(f"lf has {len(r1)} resistors from vctrl, not one")
    zero = next(nodes - {"vctrl"} for kind, nodes, value in parts if kind == "R" and "vctrl" in nodes).pop()
    c1 = [value for kind, nodes, value in parts if kind == "C" and nodes == {zero, "vss"}]
    c2 = [value for kind, nodes, value in parts if kind == "C" and nodes == {"vctrl", "vss"}]
    if len(c1) != 1 or len(c2) != 1:
        raise measure.MeasureError("lf has no single C1 from the zero node and C2 across vctrl")
    return r1[0] * rscale, c1[0] * cscale, c2[0] * cscale


def held_currents(time, current, starts, hold):
    """Mean current over the second half of each held level."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise measure.MeasureError("held currents need equal finite arrays")
    means = []
    for start in starts:
        inside = (time >= start + hold / 2) & (time <= start + hold)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"no samples in the level held from {start:g} s")
        means.append(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return np.array(means)


def pulse_widths(time, value, level):
    """Widths of the high pulses of value that start and end inside the waveform."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if not widths:
        raise measure.MeasureError("no whole pulse")
    return np.array(widths)


def settle_time(time, value, target, band, start=0.0):
    """First time after which value stays within band of target, or None."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise measure.MeasureError("settling needs equal finite arrays")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - target) > band))[0]
    if outside.size == 0:
        return float(time[after][0] - start)
    if outside[-1] == time.size - 1:
        return None
    return float(time[outside[-1] + 1] - start)


def converged(run_folder, name, variants):
    """Run the first deck of variants that converges. The pump's force amplifiers and the detector's set loop
    leave some corners without an operating point for one solver or start, so each deck comes as an operating
    point with KLU, then with the default solver, then from a supply ramp without one."""
    failures = []
    for deck in variants:
        try:
            return common.ngspice(deck, run_folder, name)
        except common.BenchError as error:
            failures.append(str(error))
    raise common.BenchError(f"{name}: no variant converged: " + "; ".join(failures))


def starts(text, fine_step=None):
    """The starts of one deck, whose supply, solver and start lines read @SUPPLY@, @SOLVER@ and @START@, and whose
    maximum step reads @STEP@: an operating point with KLU, then with the default solver, then a supply ramp without
    one, and last that ramp at fine_step when it is given."""
    ramp = [("@SUPPLY@", "Vdd vdd 0 pwl(0 0 1n {vdd})"), ("@SOLVER@", "method=trap"), ("@START@", "uic")]
    steady = [("@SUPPLY@", "Vdd vdd 0 {vdd}"), ("@START@", "")]
    plans = [steady + [("@SOLVER@", "method=trap klu")], steady + [("@SOLVER@", "method=trap")], ramp]
    if fine_step is not None:
        plans.append(ramp + [("@STEP@", f"{fine_step:g}")])
    variants = []
    for marks in plans:
        deck = text
        for mark, value in marks:
            deck = deck.replace(mark, value)
        variants.append(deck)
    return variants


def _pump_nets(netlist_path, code, force="vss"):
    ports, _ = subckt(netlist_path, "cp")
    nets = {port: port for port in ports}
    nets.update({f"icp{bit}": "vdd" if code >> bit & 1 else "vss" for bit in range(6)})
    nets.update({"en": "vdd", "force_lo": "vss", "force_mid": "vss", "force_hi": "vss"})
    nets.update({"vzero": "vzero_node"})
    return ports, nets


def bias_deck(where, run_folder, vctrl):
    """The bias cell alone at a control voltage with the fixed share's filter in (fast low, as after the start):
    its operating point, printed."""
    netlist = common.netlist(run_folder, ["bias"])
    return "\n".join(["bias operating point", f".include {common.header(where, run_folder)}", f".include {netlist}",
                      "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ven en 0 {vdd}", f"Vctrl vctrl 0 {vctrl:.6g}",
                      "Xbias vdd vss en vss vctrl iref vbn vref_lo vref_mid vref_hi bias",
                      "Npump_diode iref iref vss vss nmos_lvt l=40n nfin=4",
                      ".options method=trap", ".control", "op", "print all", ".endc", ".end", ""])


def node_voltages(text):
    """Node voltages that an op's print all wrote, branch currents left out."""
    values = {}
    for name, value in re.findall(r"(?m)^\s*([\w.#%]+)\s*=\s*([-+]?\d\.\d+e[-+]\d+)\s*$", text):
        if "#" not in name:
            values[name.lower()] = float(value)
    if not values:
        raise common.BenchError("the bias cell's operating point printed no node voltage")
    return values


def bias_op(where, run_folder, vctrl):
    """Node voltages of the bias cell alone at its operating point, run in a folder of its own so that the bench's
    cells.spice stays whole."""
    folder = run_folder / "bias_op"
    folder.mkdir(exist_ok=True)
    text, _ = common.ngspice(bias_deck(where, folder, vctrl), folder, "bias_op")
    return node_voltages(text)


def filter_start(where, run_folder, instance="xbias"):
    """An .ic line that starts the fixed share's filtered gate at its operating point. Its filter settles in tens of
    microseconds, so a deck that starts with uic and the filter in (fast low) needs it; the fixed share does not
    depend on vctrl, so the window's middle serves every setting."""
    nodes = bias_op(where, run_folder, 0.5 * where.vdd)
    if "xbias.fixed_gate" not in nodes:
        raise common.BenchError("the bias cell's operating point has no fixed_gate node")
    return f".ic v({instance}.fixed_gate)={nodes['xbias.fixed_gate']:.6g}"


def pump_start(where, run_folder, vctrl, code, prefix):
    """.ic lines that start the pump's own nodes at its operating point with vctrl held and the detector idle, for
    the pump instance at prefix. From uic with only its dummy and legs set, the dummy buffer's own nodes started at 0 V and
    the dummy sagged 80 mV under vctrl for nanoseconds (tt wire 1)."""
    folder = run_folder / "pump_op"
    folder.mkdir(exist_ok=True)
    cells = common.netlist(folder, ["bias", "cp"])
    ports, nets = _pump_nets(cells, code)
    nets["vzero"] = "vctrl"
    lines = ["pump operating point", f".include {common.header(where, folder)}", f".include {cells}",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vctrl vctrl 0 {vctrl:.6g}",
             "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
             "Xbias vdd vss vdd vss vctrl iref vbn vref_lo vref_mid vref_hi bias",
             instance("cp", "cp", ports, nets),
             ".options method=trap", ".control", "op", "print all", ".endc", ".end", ""]
    text, _ = common.ngspice("\n".join(lines), folder, "pump_op")
    return pump_lines(node_voltages(text), prefix)


def pump_lines(nodes, prefix):
    """.ic lines for the pump's own nodes (those under xcp.) of an operating point, moved under prefix."""
    own = {name[len("xcp."):]: value for name, value in nodes.items() if name.startswith("xcp.")}
    if "dummy" not in own:
        raise common.BenchError("the pump's operating point has no dummy node")
    return [f".ic v({prefix}.{name})={value:.6g}" for name, value in sorted(own.items())]


def pump(where, run_folder, code=PUMP_CODE):
    """Unit current, up/down mismatch and the bias taps, with iref from the bias cell and vctrl held at the window's
    ends and middle."""
    cells = common.netlist(run_folder, ["bias", "cp"])
    low, high = window(where.vdd)
    # the pump starts at mid-window, as the controller forces it, then visits the ends
    levels = np.array([(low + high) / 2, low, high])
    holds = PUMP_SETTLE + PUMP_HOLD * np.arange(levels.size)
    stop = holds[-1] + PUMP_HOLD
    points = " ".join(f"{start:.6g} {v:.4f} {start + PUMP_HOLD - EDGE:.6g} {v:.4f}" for start, v in zip(holds, levels))
    ports, nets = _pump_nets(cells, code)
    nets["vzero"] = "vctrl"
    currents, taps = {}, {}
    for side in ("up", "down"):
        up, down = (1, 0) if side == "up" else (0, 1)
        lines = [
            f"pump unit {side}",
            f".include {common.header(where, run_folder)}",
            f".include {cells}",
            "@SUPPLY@", "Vss vss 0 0",
            f"Vup up_source 0 {{{up}*vdd}}", "Rup up_source up 1k",
            f"Vupb upb_source 0 {{{1 - up}*vdd}}", "Rupb upb_source upb 1k",
            f"Vdn dn_source 0 {{{down}*vdd}}", "Rdn dn_source dn 1k",
            f"Vdnb dnb_source 0 {{{1 - down}*vdd}}", "Rdnb dnb_source dnb 1k",
            f"Vhold vctrl 0 PWL(0 {levels[0]:.4f} {points})",
            "Xbias vdd vss vdd vdd vctrl iref vbn vref_lo vref_mid vref_hi bias",
            instance("cp", "cp", ports, nets),
            # held levels need no fine step: 100 ps gave the same unit current to 3e-5 and the same mismatch and taps
            # as 20 ps at tt, ss and ff (by hand) for a quarter of the CPU
            ".options @SOLVER@ abstol=1e-10 gmin=1e-10 itl1=1000 itl6=1000",
            f".tran {PUMP_STEP:g} {stop:.6g} 0 @STEP@ @START@",
            ".control", "run", "wrdata pump.txt i(vhold) v(vref_lo) v(vref_mid) v(vref_hi)", ".endc", ".end", ""]
        # at tt and -40 C the time step collapses at node up on the control's step to the window's top from an
        # operating point, and in the supply ramp at 100 ps, so the ramp is tried last at a 20 ps step
        variants = starts("\n".join(lines), FINE_STEP)
        converged(run_folder, f"pump_{side}", [text.replace("@STEP@", f"{PUMP_STEP:g}") for text in variants])
        time, columns = measure.read_wrdata(run_folder / "pump.txt", ["i", "lo", "mid", "hi"])
        currents[side] = held_currents(time, columns["i"], holds, PUMP_HOLD - EDGE)
        taps = {name: float(columns[name][-1]) for name in ("lo", "mid", "hi")}
    up, down = currents["up"], -currents["down"]
    if np.any(up <= 0) or np.any(down <= 0):
        raise common.BenchError(f"pump currents have the wrong sign: up {currents['up']}, down {currents['down']}")
    return {"i_unit": float(np.mean((up + down) / 2) / code), "mismatch": float(np.max(np.abs(up / down - 1)) *
            np.sign((up / down - 1)[np.argmax(np.abs(up / down - 1))])), "vref_lo": taps["lo"],
            "vref_mid": taps["mid"], "vref_hi": taps["hi"], "levels": levels, "up": up, "down": down}


def reset_pulse(where, run_folder):
    """The detector's reset pulse: width of the up and down pulses with ref and fb rising together."""
    cells = common.netlist(run_folder, ["pfd"])
    kit = common.kit_cells(["INVx2_ASAP7_75t_L"], run_folder, cells)
    first = 1e-9
    stop = first + RESET_CYCLES * RESET_PERIOD
    pulse = f"pulse({{vdd}} 0 {first:g} {EDGE:g} {EDGE:g} {RESET_PERIOD / 2 - EDGE:g} {RESET_PERIOD:g})"
    deck = "\n".join([
        "detector reset pulse",
        f".include {common.header(where, run_folder)}",
        f".include {cells}", kit,
        "@SUPPLY@", "Vss vss 0 0",
        f"Vref ref_source 0 {pulse}", "Xref vss vdd ref_source ref INVx2_ASAP7_75t_L",
        f"Vfb fb_source 0 {pulse}", "Xfb vss vdd fb_source fb INVx2_ASAP7_75t_L",
        "Xpfd ref fb up upb dn dnb vdd vss pfd",
        f"Cup up vss {{0.15f*wire}}", f"Cdn dn vss {{0.15f*wire}}",
        # the detector's flops and their set gate form a loop that the operating point can't always resolve
        ".nodeset v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}",
        ".options @SOLVER@",
        f".tran 1p {stop:.6g} 0 2p @START@",
        ".control", "run", "wrdata reset.txt v(up) v(dn)", ".endc", ".end", ""])
    converged(run_folder, "reset", starts(deck))
    time, columns = measure.read_wrdata(run_folder / "reset.txt", ["up", "dn"])
    widths = np.concatenate([pulse_widths(time, columns[name], where.vdd / 2) for name in ("up", "dn")])
    return float(np.median(widths))


def force_settling(where, run_folder):
    """Time for vctrl and the filter's zero node to come within FORCE_BAND of vref_mid under force_mid, from the
    window's bottom, and the time constant that gives."""
    cells = common.netlist(run_folder, ["bias", "cp", "lf"])
    ports, nets = _pump_nets(cells, PUMP_CODE)
    nets["force_mid"] = "vdd"
    lf_ports, _ = subckt(cells, "lf")
    zero = "vzero_node"
    lf_nets = {"vctrl": "vctrl", "vss": "vss", "vzero": zero}
    low, _ = window(where.vdd)
    deck = "\n".join([
        "forced level settling",
        f".include {common.header(where, run_folder)}",
        f".include {cells}",
        "@SUPPLY@", "Vss vss 0 0",
        "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
        "Xbias vdd vss vdd vdd vctrl iref vbn vref_lo vref_mid vref_hi bias",
        instance("cp", "cp", ports, nets),
        instance("lf", "lf", lf_ports, lf_nets),
        f".ic v(vctrl)={low:.4f} v({zero})={low:.4f}",
        ".options @SOLVER@ abstol=1e-10 gmin=1e-10 itl1=1000 itl6=1000",
        f".tran 50p {FORCE_STOP:g} 0 @STEP@ @START@",
        ".control", "run", f"wrdata force.txt v(vctrl) v({zero}) v(vref_mid)", ".endc", ".end", ""])
    # at ff and -40 C only the ramp at a 20 ps step gets past the force amplifiers' start
    converged(run_folder, "force", [text.replace("@STEP@", "200p") for text in starts(deck, FINE_STEP)])
    time, columns = measure.read_wrdata(run_folder / "force.txt", ["vctrl", "zero", "mid"])
    target = float(columns["mid"][-1])
    times = [settle_time(time, columns[name], target, FORCE_BAND) for name in ("vctrl", "zero")]
    if any(t is None for t in times):
        raise common.BenchError(f"forced level not within {FORCE_BAND * 1e3:g} mV of vref_mid in {FORCE_STOP * 1e9:g} ns")
    settle = max(times)
    start = abs(low - target)
    return settle, settle / np.log(start / FORCE_BAND)


# ring tuning transient
PHASES = 10
SETTING_EDGE = 50e-12
WARMUP = 3.5e-9
# at 0.3 ns, and 0.7 ns after a switch of bank bit 2 or 3, single readings still sat up to 2.2 % (typically 0.4 %)
# from the settled ones (ss 125 C wire 1), enough to swing the tuning's slope near vref_lo by a factor of two from
# one band to the next; twice that settling reads the same bandwidth as 2.4 cycles a segment at 0.78 of the CPU
SETTLE = 0.6e-9
BIG_STEP_SETTLE = 2e-9
BANK_SETTLE = 0.8e-9
CYCLES = 1.2
# against a 0.5 ps step, 3 ps reads the five-fold ring's band 0 at the window's top 0.38 % (tt, 25 C) and 0.66 %
# (ff, -40 C) low and band 15 within 0.41 %, at wire 1 (make ring-convergence); 2 ps reads within 0.23 % for up to
# 1.4 times the CPU, which this bench's budget has no room for
MAX_STEP = 3e-12
STAND_IN_LOADS = 5


# the slow corner's ring runs at 0.92 of the guess at band 15 and the window's bottom (ss, 125 C, wire 2), and the
# others run at least this much faster at every band and temperature, with 10 % to spare
SPEED = {"ss": 0.8, "tt": 1.08, "ff": 1.2}


def expected_frequency(band, vctrl, speed=1.0):
    """A low guess of the loaded ring (0.6 of tt at speed 1), used only to size each segment."""
    share = (vctrl - WINDOW_LOW) / 0.33
    low, high = 3.3e9 / 1.085 ** band, 4.4e9 / 1.085 ** band
    return speed * (low + (high - low) * share)


def segment_length(band, vctrl, previous=None, speed=1.0):
    """Settling, then the periods measured. Every segment settles 0.6 ns, 0.8 ns more for every four bank segments
    switched beyond the first, and 2 ns more after a large control step. From band 0 to band 15 at once the period
    still drifted 7 % over the 0.8 ns that a single step of more than one segment had (ff -40 C wire 1)."""
    settle = SETTLE
    if previous is not None:
        old_band, old_vctrl = previous
        settle += BIG_STEP_SETTLE if abs(vctrl - old_vctrl) > 0.05 else 0.0
        settle += BANK_SETTLE * math.ceil((abs(band - old_band) - 1) / 4) if abs(band - old_band) > 1 else 0.0
    return settle + CYCLES / expected_frequency(band, vctrl, speed)


def real_loads():
    """The phase interpolators as tap load, once they netlist."""
    needed = [common.ROOT / "spice" / "phases.sp", common.ROOT / "xschem" / "interp.sch",
              common.ROOT / "xschem" / "interp_even.sch"]
    if not all(path.exists() for path in needed):
        return False
    if os.environ.get("SIGNOFF_NETLIST"):
        return True
    return all((common.ROOT / "build" / "netlist" / f"{cell}.spice").exists() for cell in ("interp", "interp_even"))


def setting_pwl(name, node, levels, starts):
    """Levels held from each start, the first one from time 0."""
    points = [f"0 {levels[0]}"]
    for level, before, start in zip(levels[1:], levels[:-1], starts[1:]):
        points.append(f"{start:.6g} {before}")
        points.append(f"{start + SETTING_EDGE:.6g} {level}")
    # a source resistance keeps the step from collapsing where a switch edge meets a ring edge
    return f"V{name} {node}_source 0 pwl({' '.join(points)})\nR{name} {node}_source {node} 1k"


def ring_deck(where, run_folder, settings, name, max_step=MAX_STEP):
    """One transient that walks through (band, vctrl) settings, with the segments' start and stop times."""
    header = common.header(where, run_folder)
    loaded = real_loads()
    netlist = common.netlist(run_folder, ["bias", "ring_stage", "ring_rails", "interp", "interp_even"] if loaded else
                             ["bias", "ring_stage", "ring_rails"])
    kit = common.kit_cells(["INVx2_ASAP7_75t_L"] + ([] if loaded else ["INVx1_ASAP7_75t_L"]), run_folder, netlist)

    # segment edges on whole picoseconds, because at ff and -40 C the time step collapsed at a band edge off that grid
    starts, stop, previous = [], WARMUP, None
    for band, vctrl in settings:
        starts.append(stop)
        stop = round(stop + segment_length(band, vctrl, previous, SPEED.get(where.process, 1.0)), 12)
        previous = (band, vctrl)

    vdd = where.vdd
    lines = [f"ring bench {name}", f".include {header}", f".include {netlist}", kit,
             f".include {common.ROOT / 'spice' / 'ring.sp'}"]
    if loaded:
        lines.append(f".include {common.ROOT / 'spice' / 'phases.sp'}")
    phases = " ".join(f"ph{i}" for i in range(PHASES))
    lines += ["", "* supply and controls",
              f"Vdd vdd 0 pwl(0 0 200p {vdd})", "Vss vss 0 0", "Ven en vss {vdd}",
              setting_pwl("ctrl", "vctrl", [f"{v:.6g}" for _, v in settings], starts)]
    for segment in range(common.SEGMENTS):
        levels = [f"{common.segment_levels(band, vdd)[f'seg{segment}']:g}" for band, _ in settings]
        lines.append(setting_pwl(f"seg{segment}", f"seg{segment}", levels, starts))

    lines += ["", "* bias, ring and the pump's diode as iref load",
              "Xbias vdd vss en vss vctrl iref vbn vref_lo vref_mid vref_hi bias",
              "Npump_diode iref iref vss vss nmos_lvt l=40n nfin=4",
              f"Xring vbn {common.segment_nets()} {phases} vdd vss ring"]
    lines += ["", "* tap loads"]
    if loaded:
        points = " ".join(f"p{j}" for j in range(2 * PHASES))
        lines.append(f"Xphases {phases} {points} vdd vss phases")
        lines.append(MUX_INPUT)
        lines += [f"Xmux_input{j} p{j} vdd vss mux_input_load" for j in range(2 * PHASES)]
    else:
        for i in range(PHASES):
            for k in range(STAND_IN_LOADS):
                lines.append(f"Xload{i}_{k} vss vdd ph{i} load{i}_{k} INVx1_ASAP7_75t_L")
                lines.append(f"Cload{i}_{k} load{i}_{k} vss {{0.15f*wire}}")
    lines += ["", ".ic v(ph0)=0 v(ph5)=0.3", filter_start(where, run_folder), common.OPTIONS,
              f".tran 1p {stop:.6g} 0 {max_step:g} uic", ".control", "run",
              f"wrdata {name}.data " + " ".join(f"v(ph{i})" for i in range(PHASES)), ".endc", ".end", ""]
    return "\n".join(lines), starts + [stop]


def simulate_ring(where, run_folder, settings, name, max_step=MAX_STEP):
    """Frequencies (Hz) of each (band, vctrl) setting, and the worst phase spacing error as a share of T/10."""
    text, bounds = ring_deck(where, run_folder, settings, name, max_step)
    common.ngspice(text, run_folder, name)
    try:
        time, waves = measure.read_wrdata(run_folder / f"{name}.data", [f"ph{i}" for i in range(PHASES)])
        frequencies, spacing = [], []
        for (band, vctrl), stop in zip(settings, bounds[1:]):
            start = stop - CYCLES / expected_frequency(band, vctrl, SPEED.get(where.process, 1.0))
            edges = [segment_edges(time, waves[f"ph{i}"], where.vdd / 2, start, stop) for i in range(PHASES)]
            frequencies.append(tap_frequency(edges))
            spacing.append(phase_spacing_error(edges, 1 / frequencies[-1]))
    except measure.MeasureError as error:
        raise common.BenchError(f"{name}: {error}") from None
    return np.array(frequencies), max(spacing)


def segment_edges(time, value, level, start, stop):
    edges = measure.crossings(time, value, level, "rise")
    return edges[(edges >= start) & (edges < stop)]


def tap_frequency(edges):
    """Frequency from the ten taps' rising edges: a period holds ten of them, so one period and a tap suffice."""
    if len(edges) != PHASES:
        raise measure.MeasureError(f"tap frequency needs {PHASES} edge lists")
    every = np.sort(np.concatenate([np.asarray(tap, float) for tap in edges]))
    if every.size < PHASES + 1:
        raise measure.MeasureError(f"only {every.size} tap edges in a segment: less than one period")
    gaps = np.diff(every)
    if not np.all(gaps > 0):
        raise measure.MeasureError("two taps rise at the same time")
    spread = np.ptp(gaps) / np.mean(gaps)
    if spread > 0.5:
        raise measure.MeasureError(f"tap spacing varies by {100 * spread:.0f} %: not a ten-phase ring")
    return (every.size - 1) / (PHASES * (every[-1] - every[0]))


def phase_spacing_error(edges, period):
    """Worst |lag - T/10| / (T/10) of ph[i+1] behind ph[i], ph0 behind ph9 included."""
    if len(edges) != PHASES or not period > 0:
        raise measure.MeasureError(f"phase spacing needs {PHASES} edge lists and a period")
    step = period / PHASES
    worst = 0.0
    for i in range(PHASES):
        lags = measure.lag(edges[i], edges[(i + 1) % PHASES], period)
        lags = np.where(lags > period - step / 2, lags - period, lags)
        worst = max(worst, float(np.max(np.abs(lags - step)) / step))
    return worst


def ring_tuning(where, run_folder, band, vctrls):
    """Loaded ring frequencies (Hz) of one band at the given control voltages."""
    frequencies, _ = simulate_ring(where, run_folder, [(band, v) for v in vctrls], f"tuning_b{band}")
    return frequencies


def top_frequency(where, run_folder):
    """Loaded ring frequency (Hz) at band 0 with the control at the top of the window."""
    return float(ring_tuning(where, run_folder, 0, [window(where.vdd)[1]])[0])


def survey_settings(taps, vdd, bands=SURVEY_BANDS):
    """Settings in run order: every band at each control voltage, the bands walked back and forth, so that the
    control steps only three times; the voltages are the window's ends and the calibration taps."""
    low, high = window(vdd)
    voltages = [low, taps[0], taps[2], high]
    settings = []
    for k, v in enumerate(voltages):
        settings += [(band, v) for band in (bands if k % 2 == 0 else bands[::-1])]
    return settings, np.array(voltages)


def tuning_grid(settings, frequencies, bands, voltages):
    """frequencies[i, j] of bands[i] at voltages[j] from the survey's run order."""
    if len(settings) != len(frequencies):
        raise measure.MeasureError("one frequency for each survey setting")
    table = {(band, round(v, 6)): f for (band, v), f in zip(settings, frequencies)}
    try:
        return np.array([[table[(band, round(v, 6))] for v in voltages] for band in bands], float)
    except KeyError as missing:
        raise measure.MeasureError(f"survey has no frequency for {missing}") from None


def ring_survey(where, run_folder, taps, bands=SURVEY_BANDS):
    """Loaded ring frequencies over bands and control voltages, in one transient of the ring bench's deck."""
    settings, voltages = survey_settings(taps, where.vdd, bands)
    frequencies, _ = simulate_ring(where, run_folder, settings, "survey")
    return np.array(bands), voltages, tuning_grid(settings, frequencies, bands, voltages)


def band_ends(where, run_folder, vctrl):
    """Loaded ring frequencies (Hz) of the fastest and the slowest band at one control voltage, in one transient."""
    frequencies, _ = simulate_ring(where, run_folder, [(0, vctrl), (BANDS - 1, vctrl)], "band_ends")
    return float(frequencies[0]), float(frequencies[-1])


# The bank's periods do not step evenly: band b's share of the period from band 0 to band 15 follows
# a x + (1 - a) x^2 with x = b / 15. The model bench's survey (bands 0, 4, 8 and 12 between 0 and 15, at the window's
# ends and the calibration taps) read 0.19 to 0.22 at band 4, 0.44 to 0.47 at band 8 and 0.73 to 0.76 at band 12 at
# tt, ss and ff with wire 1 and 2 (sign-off run of commit 050ce48); a = 0.687 gives 0.21, 0.46 and 0.75.
BANK_LINEAR_SHARE = 0.687


def band_share(code, bands=BANDS):
    """Band code's share of the period step from band 0 to the last band."""
    x = np.asarray(code, float) / (bands - 1)
    return BANK_LINEAR_SHARE * x + (1 - BANK_LINEAR_SHARE) * x * x


def predict_band(first, last, target, bands=BANDS):
    """Band nearest target, from the frequencies of band 0 (first, the fastest) and the last band at one control
    voltage, on the bank's period curve band_share."""
    if not (np.isfinite(first) and np.isfinite(last)) or first <= 0 or last <= 0 or first <= last:
        raise measure.MeasureError(f"band ends at {first:g} and {last:g} Hz: band 0 must be the faster")
    share = float(np.clip((1 / target - 1 / first) / (1 / last - 1 / first), 0.0, 1.0))
    a = BANK_LINEAR_SHARE
    x = (-a + np.sqrt(a * a + 4 * (1 - a) * share)) / (2 * (1 - a))
    return int(np.clip(np.rint(x * (bands - 1)), 0, bands - 1))


def cal_gain(path=REGS):
    """Reset value of the calibration gain register, from the RTL."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise common.BenchError(f"can't read {path}: {error}") from None
    match = re.search(r"\bCalGainReset\s*=\s*16'd(\d+)\s*;", text)
    if not match:
        raise common.BenchError(f"no CalGainReset in {path}")
    return int(match.group(1))


def loop_corner(where, run_folder, tuning, pump, t_reset=None, tau_force=None):
    """The loop model's corner at the point: the ring's tuning, the pump's unit current, mismatch and taps, and the
    filter's values from its netlist. t_reset and tau_force stay None where they were not measured."""
    r1, c1, c2 = filter_values(common.netlist(run_folder, ["lf"]), where.params.get("rscale", 1.0),
                               where.params.get("cscale", 1.0))
    low, high = window(where.vdd)
    return params.Corner(where.vdd, tuning, pump["i_unit"], r1, c1, c2, t_reset, pump["mismatch"], pump["vref_lo"],
                         pump["vref_mid"], pump["vref_hi"], low, high, tau_force, cal_gain=cal_gain(), f_ref=REF_HZ)


def block_fits(where, run_folder, tau_force=None):
    """The loop model's corner from the block benches at the point (pump, detector reset pulse, the ring survey and
    the filter), as the bandwidth and peaking rows take it, with the pump figures and the survey's grid."""
    pump_figures = pump(where, run_folder)
    reset = reset_pulse(where, run_folder)
    taps = (pump_figures["vref_lo"], pump_figures["vref_mid"], pump_figures["vref_hi"])
    bands, vctrls, freqs = ring_survey(where, run_folder, taps)
    tuning = params.Tuning(bands, vctrls, freqs)
    corner = loop_corner(where, run_folder, tuning, pump_figures, reset, tau_force)
    return corner, pump_figures, (bands, vctrls, freqs)


def loop_figures(corner):
    """Least and greatest bandwidth, greatest peaking and the calibrated pump codes over every band and N, after
    the controller's search and calibration."""
    bw_min, bw_max, peaking, code_min, code_max = figures.bandwidth_sweep(corner)
    return {"bw_min_mhz": bw_min / 1e6, "bw_max_mhz": bw_max / 1e6, "peaking_db": peaking, "icp_min": code_min,
            "icp_max": code_max}


def lock_point(settings, frequencies, target):
    """Control voltage of target on a quadratic through three (vctrl, frequency) points of one band, and the slope
    (Hz/V) there."""
    vctrls = np.array([v for _, v in settings], float)
    frequencies = np.asarray(frequencies, float)
    if vctrls.size != 3 or frequencies.shape != (3,) or np.any(np.diff(vctrls) <= 0):
        raise measure.MeasureError("the lock point needs three rising control voltages with a frequency each")
    if np.any(np.diff(frequencies) <= 0):
        raise measure.MeasureError("frequency does not rise with the control voltage")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise measure.MeasureError(f"{target / 1e9:g} GHz lies outside {frequencies[0] / 1e9:.3f} to "
                                   f"{frequencies[-1] / 1e9:.3f} GHz")
    curve = np.polynomial.Polynomial.fit(vctrls, frequencies, 2)
    roots = [r.real for r in (curve - target).roots() if abs(r.imag) < 1e-12 and vctrls[0] <= r.real <= vctrls[-1]]
    if len(roots) != 1:
        raise measure.MeasureError("no single crossing of the target between the points")
    return float(roots[0]), float(curve.deriv()(roots[0]))


def lock_setting(where, run_folder, taps, target, ratio):
    """Band, control voltage and ring gain (Hz/V) of target on the loaded ring, and the pump code that the
    controller's calibration gives on that band: the band predicted from the band ends at vref_mid, stepped once if
    target lies outside its span between vref_lo and vref_hi, and the lock point on a quadratic through the three
    taps."""
    from loopmodel import calibration

    try:
        band = predict_band(*band_ends(where, run_folder, taps[1]), target)
        settings = [(band, taps[0]), (band, taps[1]), (band, taps[2])]
        frequencies, _ = simulate_ring(where, run_folder, settings, "tuning")
        if not frequencies[0] <= target <= frequencies[-1]:
            band += 1 if frequencies[0] > target else -1
            settings = [(band, v) for _, v in settings]
            frequencies, _ = simulate_ring(where, run_folder, settings, "tuning")
        vlock, kvco = lock_point(settings, frequencies, target)
    except measure.MeasureError as error:
        raise common.BenchError(f"lock point: {error}") from None
    counts = [calibration.count(f, ratio, calibration.CAL_CYCLES, REF_HZ) for f in (frequencies[0], frequencies[-1])]
    if counts[1] <= counts[0]:
        raise common.BenchError(f"band {band}: no count difference between the calibration taps")
    return band, vlock, kvco, calibration.icp_code(cal_gain(), counts[1] - counts[0])
