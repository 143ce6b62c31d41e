import numpy as np

import common
import measure

DRIVER = "INVx2_ASAP7_75t_L"

N = 10
BAND = 0
RAMP_START = 0.1e-9
RAMP = 0.2e-9
RELEASE = 2.0e-9
FB_CYCLES = 2
TOLERANCE = 0.05
FORCE_RESISTOR = "200"
FILTER_SHUNT = "{1.5p*cscale}"
SLOWEST_RING = 5.0e9


def fb_ok(fb_rises, ring_rises, n, release, cycles=FB_CYCLES, tolerance=TOLERANCE):
    """1 when every fb period after release is n ring periods within tolerance, over at least cycles periods.

    Each fb period is judged against the ring's mean period inside it: from power-up the fixed share's filtered gate
    is still charging through the start bypass, and the ring slows by about a quarter over the run (startup bench,
    ff wire 1), so a mean over the whole run would misjudge a divider that counts right."""
    fb_rises, ring_rises = np.asarray(fb_rises, float), np.asarray(ring_rises, float)
    for edges in (fb_rises, ring_rises):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise measure.MeasureError("edge times are garbled")
    fb_rises = fb_rises[fb_rises > release]
    ring_rises = ring_rises[ring_rises > release]
    if fb_rises.size < cycles + 1 or ring_rises.size < 3:
        return 0
    for start, stop in zip(fb_rises[:-1], fb_rises[1:]):
        inside = ring_rises[(ring_rises >= start) & (ring_rises <= stop)]
        if inside.size < 3:
            return 0
        if abs((stop - start) * measure.frequency_of_edges(inside) / n - 1) > tolerance:
            return 0
    return 1


def deck(header, cells, bench_cells, stop, wave):
    """Power-up: vdd ramps from 0, rst and the forced control hold until the ring runs, then rst falls."""
    phases = " ".join(f"p{j}" for j in range(20))
    taps = " ".join(f"ph{i}" for i in range(10))
    root = common.ROOT
    lines = ["start-up bench", f".include {header}", f".include {cells}", bench_cells,
             f".include {root / 'spice' / 'ring.sp'}", f".include {root / 'spice' / 'phases.sp'}",
             f".include {root / 'spice' / 'mux.sp'}",
             f"vdd vdd 0 pwl(0 0 {RAMP_START:.4e} 0 {RAMP_START + RAMP:.4e} {{vdd}})", "vss vss 0 0",
             f"vforce force_source vss pwl(0 0 {RAMP_START:.4e} 0 {RAMP_START + RAMP:.4e} {{0.5*vdd}})",
             f"rforce force_source vctrl {FORCE_RESISTOR}",
             f"cfilter vctrl vss {FILTER_SHUNT}",
             common.logic_pwl("rst", "rst_source", [(0.0, 0), (RELEASE, 1)]),
             f"xrst vss vdd rst_source rst {DRIVER}",
             f"ven en_source vss 0",
             f"xen vss vdd en_source en {DRIVER}",
             "* fast high: the sequencer's start wait bypasses the fixed share's gate filter",
             f"vfast fast_source vss 0",
             f"xfast vss vdd fast_source fast {DRIVER}"]
    for name, level in common.segment_levels(BAND, 1.0).items():
        source = "0" if level else "vdd"
        lines += [f"v{name} {name}_source vss {source}", f"x{name} vss vdd {name}_source {name} {DRIVER}"]
    for bit in (4, 3, 2, 1, 0):
        level = "0" if N >> bit & 1 else "vdd"
        lines += [f"vn{bit} n_source{bit} vss {level}", f"xn{bit} vss vdd n_source{bit} n{bit} {DRIVER}",
                  f"xptr{bit} vss vdd vdd ptr{bit} {DRIVER}"]
    lines += ["xbias vdd vss en fast vctrl iref vbn vref_lo vref_mid vref_hi bias",
              "nref iref iref vss vss nmos_lvt l=20n nfin=8",
              f"xring vbn {common.segment_nets()} {taps} vdd vss ring",
              f"xphases {taps} {phases} vdd vss phases",
              f"xmux {phases} ptr4 ptr3 ptr2 ptr1 ptr0 load rst clk_div vdd vss mux",
              "xdiv clk_div n4 n3 n2 n1 n0 rst fb load vdd vss div",
              f"xfbload vss vdd fb fb_load {DRIVER}",
              common.OPTIONS,
              f".tran 2p {stop:.4e}",
              ".control", "run", f"wrdata {wave} v(ph0) v(fb) v(vctrl)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run():
    where = common.point()
    run_folder = common.folder("startup", where)
    for path in (common.ROOT / "spice" / name for name in ("ring.sp", "phases.sp", "mux.sp")):
        if not path.exists():
            raise common.BenchError(f"{path} is missing: the start-up bench needs the ring, phases and mux levels")
    header = common.header(where, run_folder)
    cells = common.netlist(run_folder, ["bias", "ring_stage", "ring_rails", "interp", "interp_even", "mux_slice", "mux_tree",
                                        "mux_control", "div"])
    bench_cells = common.kit_cells([DRIVER], run_folder, cells)
    # the first fb edge comes about 0.6 ns after release (sign-off run of commit 050ce48, every point), so three
    # quarters of a period's margin still leaves the last whole period about 1 ns inside the run at ss wire 2
    stop = RELEASE + (FB_CYCLES + 0.75) * N / SLOWEST_RING
    common.ngspice(deck(header, cells, bench_cells, stop, "startup.txt"), run_folder, "startup")
    try:
        time, values = measure.read_wrdata(run_folder / "startup.txt", ["ph0", "fb", "vctrl"])
        half = 0.5 * where.vdd
        ring_rises = measure.crossings(time, values["ph0"], half)
        ok = fb_ok(measure.crossings(time, values["fb"], half), ring_rises, N, RELEASE)
        running = ring_rises[ring_rises > RELEASE]
        ring = (running.size - 1) / (running[-1] - running[0]) if running.size > 2 else 0.0
    except measure.MeasureError as error:
        raise common.BenchError(f"startup: {error}") from None
    common.report("startup", {"fb_ok": ok, "ring_ghz": ring / 1e9})
