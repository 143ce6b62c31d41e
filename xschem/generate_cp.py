import sys

UNIT_FINS = 3
REF_FINS = 40
TG_FINS = [1, 1, 1, 1, 2, 4]
FORCE_PAIR = 80
FORCE_TAIL = 160
FORCE_SWITCH_Z = 96
FORCE_SWITCH_V = 16
LSRC = "40n"

items = []   # (kind, name, pins, params, comment)


def n(name, d, g, s, nfin, l="20n", note=None):
    items.append(("n", name, (d, g, s, "vss"), dict(l=l, nfin=nfin), note))


def p(name, d, g, s, nfin, l="20n", note=None):
    items.append(("p", name, (d, g, s, "vdd"), dict(l=l, nfin=nfin), note))


def inv(name, a, y, nfin=1):
    p("NP" + name, y, a, "vdd", nfin)
    n("N" + name, y, a, "vss", nfin)


def tg(name, a, b, gate, gate_n, nfin, note=None):
    n("N" + name, a, gate, b, nfin, note=note)
    p("NP" + name, a, gate_n, b, nfin)


# reference and enable
n("Nref", "iref", "iref", "vss", REF_FINS, LSRC, f"nfin={REF_FINS} against {UNIT_FINS} a unit: Iunit = 3/40 of iref, 0.75 uA at 10 uA")
inv("en_n", "en", "en_n")

for k in range(6):
    units = 1 << k
    tgf = TG_FINS[k]
    # select
    n(f"Nsel{k}", f"select{k}", "en", f"icp{k}", 1, note="select logic is one fin, its lines are static" if k == 0 else None)
    p(f"NPsel{k}", f"select{k}", "en_n", f"icp{k}", 1)
    n(f"Nsel{k}_off", f"select{k}", "en_n", "vss", 1)
    inv(f"off{k}", f"select{k}", f"off{k}")
    inv(f"on{k}", f"off{k}", f"on{k}")
    # source gates
    tg(f"gn{k}", "iref", f"gn{k}", f"on{k}", f"off{k}", 1)
    n(f"Nno{k}", f"gn{k}", f"off{k}", "vss", 1)
    tg(f"gp{k}", "vbp", f"gp{k}", f"on{k}", f"off{k}", 1)
    p(f"NPpo{k}", f"gp{k}", f"on{k}", "vdd", 1)
    n(f"Nsink{k}", f"sink{k}", f"gn{k}", "vss", UNIT_FINS * units, LSRC,
      "l=40n: lower output conductance than l=20n, so the unit holds over the window" if k == 0 else None)
    p(f"NPsrc{k}", f"source{k}", f"gp{k}", "vdd", UNIT_FINS * units, LSRC)
    # switch drive gated by select
    note = "an unselected leg parks its switches on the dummy side" if k == 0 else None
    tg(f"drive_dn{k}", "dn", f"dn{k}", f"on{k}", f"off{k}", tgf, note)
    n(f"Ndrive_dn{k}_off", f"dn{k}", f"off{k}", "vss", 1)
    tg(f"drive_up{k}", "up", f"up{k}", f"on{k}", f"off{k}", tgf)
    n(f"Ndrive_up{k}_off", f"up{k}", f"off{k}", "vss", 1)
    tg(f"drive_dnb{k}", "dnb", f"dnb{k}", f"on{k}", f"off{k}", tgf)
    p(f"NPdrive_dnb{k}_off", f"dnb{k}", f"on{k}", "vdd", 1)
    tg(f"drive_upb{k}", "upb", f"upb{k}", f"on{k}", f"off{k}", tgf)
    p(f"NPdrive_upb{k}_off", f"upb{k}", f"on{k}", "vdd", 1)
    # switches
    n(f"Ndn{k}", "vctrl", f"dn{k}", f"sink{k}", units, note="one switch fin a unit, as in the replica" if k == 0 else None)
    n(f"Ndd{k}", "dummy", f"dnb{k}", f"sink{k}", units)
    p(f"NPup{k}", "vctrl", f"upb{k}", f"source{k}", units)
    p(f"NPud{k}", "dummy", f"up{k}", f"source{k}", units)

# replica and error amplifier
n("Nrep", "replica_sink", "iref", "vss", 4 * UNIT_FINS, LSRC, "four units, same fin density and switch share as a leg")
n("Nrepsw", "replica", "vdd", "replica_sink", 4)
p("NPrep", "replica_source", "vbp", "vdd", 4 * UNIT_FINS, LSRC)
p("NPrepsw", "replica", "vss", "replica_source", 4)
n("Nerr1", "error", "replica", "degenerate1", 4)
n("Nerr2", "vbp", "vctrl", "degenerate2", 4)
p("NPerr1", "error", "error", "vdd", 12)
p("NPerr2", "vbp", "error", "vdd", 12)

# dummy buffer
n("Nbuf_tail", "buf_tail_n", "iref", "vss", 64, LSRC, "16 uA a tail: at 4 uA the parked force outputs pulled the dummy 14 mV off vctrl")
n("Nbuf_in", "buf_mirror_p", "vctrl", "buf_tail_n", 8, LSRC)
n("Nbuf_fb", "dummy", "dummy", "buf_tail_n", 8, LSRC)
p("NPbuf_diode", "buf_mirror_p", "buf_mirror_p", "vdd", 8, LSRC)
p("NPbuf_mirror", "dummy", "buf_mirror_p", "vdd", 8, LSRC)
n("Nbuf_bias", "buf_bias_p", "iref", "vss", 16, LSRC, "pmos pair covers the low end of the window, nmos pair the high end")
p("NPbuf_bias", "buf_bias_p", "buf_bias_p", "vdd", 16, LSRC)
p("NPbuf_tail", "buf_tail_p", "buf_bias_p", "vdd", 64, LSRC)
p("NPbuf_in", "buf_mirror_n", "vctrl", "buf_tail_p", 8, LSRC)
p("NPbuf_fb", "dummy", "dummy", "buf_tail_p", 8, LSRC)
n("Nbuf_diode", "buf_mirror_n", "buf_mirror_n", "vss", 8, LSRC)
n("Nbuf_mirror", "dummy", "buf_mirror_n", "vss", 8, LSRC)

# force selection
for name in ("lo", "mid", "hi"):
    inv(f"force_{name}_n", f"force_{name}", f"force_{name}_n", 1)
    tg(f"tap_{name}", f"vref_{name}", "force_in", f"force_{name}", f"force_{name}_n", 2)
p("NPany1", "any1", "force_lo", "vdd", 2)
p("NPany2", "any2", "force_mid", "any1", 2)
p("NPany3", "force_idle", "force_hi", "any2", 2)
n("Nany1", "force_idle", "force_lo", "vss", 1)
n("Nany2", "force_idle", "force_mid", "vss", 1)
n("Nany3", "force_idle", "force_hi", "vss", 1)
inv("force_any", "force_idle", "force_any", 2)
n("Nforce_in_off", "force_in", "force_idle", "vss", 1)

# force buffer bias, on only while forcing
n("Nfbias", "fbias_en", "iref", "vss", REF_FINS, LSRC)
n("Nfbias_en", "fbias_p", "force_any", "fbias_en", 2)
p("NPfbias", "fbias_p", "fbias_p", "vdd", 4, "40n", note="10 uA at 2.5 uA a fin, the density of every force amplifier device")
p("NPfbias_off", "fbias_p", "force_any", "vdd", 1)
p("NPfbias_n", "fbias_n", "fbias_p", "vdd", 4, "40n")
n("Nfbias_n", "fbias_n", "fbias_n", "vss", 4, "40n")
n("Nfbias_off", "fbias_n", "force_idle", "vss", 1)

# low tap amplifier: pmos pair, nmos output that pulls down hard from the top of the window
tg("low_bias", "fbias_p", "low_bias_p", "force_lo", "force_lo_n", 1)
p("NPlow_bias_off", "low_bias_p", "force_lo", "vdd", 1)
p("NPlow_tail", "low_tail", "low_bias_p", "vdd", 16, "40n")
p("NPlow_fb", "low_diode", "vzero", "low_tail", 16, "40n", note="feedback from the zero node, so c1 alone sets the dominant pole")
p("NPlow_tap", "low_x", "force_in", "low_tail", 16, "40n")
n("Nlow_diode", "low_diode", "low_diode", "vss", 8, "40n")
n("Nlow_mirror", "low_x", "low_diode", "vss", 8, "40n")
n("Nlow_x_off", "low_x", "force_lo_n", "vss", 1)
n("Nlow_out", "force_bus", "low_x", "vss", 160, "40n", note="nfin=160: same density as the mirror, so the first stage has no systematic offset")
p("NPlow_load", "force_bus", "low_bias_p", "vdd", 160, "40n")

# mid and high tap amplifier: nmos pair, pmos output that pulls up hard from the bottom
p("NPhigh_idle1", "high_idle1", "force_mid", "vdd", 1)
p("NPhigh_idle2", "high_idle", "force_hi", "high_idle1", 1)
n("Nhigh_idle1", "high_idle", "force_mid", "vss", 1)
n("Nhigh_idle2", "high_idle", "force_hi", "vss", 1)
inv("high_on", "high_idle", "high_on", 1)
tg("high_bias", "fbias_n", "high_bias_n", "high_on", "high_idle", 1)
n("Nhigh_bias_off", "high_bias_n", "high_idle", "vss", 1)
n("Nhigh_tail", "high_tail", "high_bias_n", "vss", 16, "40n")
n("Nhigh_fb", "high_diode", "vzero", "high_tail", 16, "40n")
n("Nhigh_tap", "high_x", "force_in", "high_tail", 16, "40n")
p("NPhigh_diode", "high_diode", "high_diode", "vdd", 8, "40n")
p("NPhigh_mirror", "high_x", "high_diode", "vdd", 8, "40n")
p("NPhigh_x_off", "high_x", "high_on", "vdd", 1)
p("NPhigh_out", "force_bus", "high_x", "vdd", 160, "40n")
n("Nhigh_load", "force_bus", "high_bias_n", "vss", 160, "40n")

# force switches; the idle bus follows the dummy, so the off switches see no voltage across them
tg("force_zero", "vzero", "force_bus", "force_any", "force_idle", FORCE_SWITCH_Z, f"nfin={FORCE_SWITCH_Z}: keeps the switch a small share of the settling of c1")
tg("force_ctrl", "vctrl", "force_bus", "force_any", "force_idle", FORCE_SWITCH_V)
tg("force_park", "dummy", "force_bus", "force_idle", "force_any", 2)

caps = [("Cvbp", "vbp", "vdd", "0.1p"), ("Cdummy", "dummy", "vss", "0.5p")]
resistors = [("Rerr1", "degenerate1", "vss", "7.5k"), ("Rerr2", "degenerate2", "vss", "7.5k")]
cap_notes = {"Cdummy": "absorbs the steered pulses"}

ports = [("up", "ipin"), ("upb", "ipin"), ("dn", "ipin"), ("dnb", "ipin"), ("vctrl", "iopin"), ("vzero", "iopin"),
         ("iref", "iopin")] + [(f"icp{k}", "ipin") for k in range(5, -1, -1)] + \
        [("en", "ipin"), ("force_lo", "ipin"), ("force_mid", "ipin"), ("force_hi", "ipin"), ("vref_lo", "iopin"),
         ("vref_mid", "iopin"), ("vref_hi", "iopin"), ("vdd", "iopin"), ("vss", "iopin")]
port_names = {name for name, _ in ports}

lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {written by xschem/generate_cp.py: edit the script, not this file} -300 -300 0 0 0.3 0.3 {}"]
label = 0


def lab(x, y, net, flip):
    global label
    label += 1
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label} lab={net}}}"


nets = []
slot = 0
for kind, name, (d, g, s, b), params, note in items:
    x, y = 400 * (slot % 6), 300 * (slot // 6)
    slot += 1
    sym = "nfet_lvt.sym" if kind == "n" else "pfet_lvt.sym"
    lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} l={params['l']} nfin={params['nfin']}}}")
    lines.append(lab(x + 20, y - 30, d, 1))
    lines.append(lab(x - 20, y, g, 0))
    lines.append(lab(x + 20, y + 30, s, 1))
    lines.append(lab(x + 20, y, b, 1))
    if note:
        lines.append(f"T {{{note}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
    nets += [d, g, s]
for name, a, b, value in caps + resistors:
    x, y = 400 * (slot % 6), 300 * (slot // 6)
    slot += 1
    sym = "capa.sym" if name.startswith("C") else "res.sym"
    scale = "cscale" if name.startswith("C") else "rscale"
    lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} value=\"\\{{{value}*{scale}\\}}\" m=1}}")
    lines.append(lab(x, y - 30, a, 0))
    lines.append(lab(x, y + 30, b, 0))
    if name in cap_notes:
        lines.append(f"T {{{cap_notes[name]}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
    nets += [a, b]

local = []
for net in nets:
    if net not in port_names and net not in local:
        local.append(net)
base = 300 * (slot // 6 + 1)
for k, net in enumerate(local):
    x, y = 200 * (k % 10), base + 150 * (k // 10)
    lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=CW{k + 1} value=\"\\{{0.15f*wire\\}}\" m=1}}")
    lines.append(lab(x, y - 30, net, 0))
    lines.append(lab(x, y + 30, "vss", 0))
base += 150 * (len(local) // 10 + 2)
for k, (name, kind) in enumerate(ports):
    lines.append(f"C {{{kind}.sym}} -300 {base + 30 * k} 0 0 {{name=p{k + 1} lab={name}}}")
open(sys.argv[1] if len(sys.argv) > 1 else "xschem/cp.sch", "w").write("\n".join(lines) + "\n")
