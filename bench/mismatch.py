"""Threshold mismatch written on every transistor of a deck: BSIM-CMG's instance parameter delvtrand, drawn per
instance of every subcircuit."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import common

# 15 mV for one finger, whatever its fin count; an instance of m parallel fingers draws one offset of
# SIGMA / sqrt(m), which to first order is the sum of m independent fingers
SIGMA = 15e-3
SEEDS = tuple(range(1, 21))

# in the kit's BSIM-CMG, delvtrand = +15 mV gives exactly the current of 15 mV more gate drive on nmos_lvt and
# pmos_lvt alike, so a positive draw lowers |Vth|
PARAMETER = "delvtrand"


@dataclass
class Device:
    path: str
    model: str
    fingers: int
    offset: float


@dataclass
class Subcircuit:
    name: str
    header: str
    body: list


def logical_lines(text):
    """Lines with continuations joined and comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise common.BenchError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read(paths, seen=None):
    """Text of netlist files, with every .include inside them read in place."""
    seen = set() if seen is None else seen
    texts = []
    for path in paths:
        path = Path(path).resolve()
        if path in seen:
            continue
        seen.add(path)
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise common.BenchError(f"can't read {path}: {error}") from None
        for line in text.splitlines():
            match = re.match(r"(?i)^\s*\.inc(?:lude)?\s+\"?([^\"\s]+)\"?", line)
            if match:
                included = Path(match.group(1))
                texts.append(read([included if included.is_absolute() else path.parent / included], seen))
            else:
                texts.append(line)
    return "\n".join(texts)


def subcircuits(text):
    """Subcircuits by lower-case name, and the lines outside them."""
    cells, outside, current = {}, [], None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise common.BenchError(f"subcircuit {current.name} is not closed before {line.split()[1]}")
            current = Subcircuit(line.split()[1].lower(), line, [])
        elif word == ".ends":
            if current is None:
                raise common.BenchError(".ends outside a subcircuit")
            if current.name in cells:
                raise common.BenchError(f"subcircuit {current.name} is defined twice")
            cells[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
        else:
            outside.append(line)
    if current is not None:
        raise common.BenchError(f"subcircuit {current.name} has no .ends")
    return cells, outside


def instance_cell(line):
    """Subcircuit name of an X line: its last word that is not a parameter."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if len(words) < 2:
        raise common.BenchError(f"instance without a subcircuit: {line}")
    return words[-1].lower()


def fingers(line):
    """m of a device line, 1 when it has none."""
    match = re.search(r"(?i)\sm\s*=\s*(\S+)", line)
    if not match:
        return 1
    try:
        value = float(match.group(1))
    except ValueError:
        raise common.BenchError(f"device multiplier is not a number: {line}") from None
    if value < 1 or value != int(value):
        raise common.BenchError(f"device multiplier is not a whole number of fingers: {line}")
    return int(value)


def finger_sigma(count, sigma=SIGMA):
    return sigma / np.sqrt(count)


class Flattener:
    """Writes each instance of a subcircuit that holds transistors as a copy of its own, so that every transistor of
    the deck carries its own delvtrand. Instance and node names stay those of the hierarchy, so saved states and
    probes of one deck fit every other."""

    def __init__(self, text):
        self.cells, outside = subcircuits(text)
        self.outside = [line for line in outside if not line.lower().startswith(".end")]
        self.holds = {}

    def holds_devices(self, name):
        if name not in self.cells:
            raise common.BenchError(f"no subcircuit {name}")
        if name not in self.holds:
            self.holds[name] = False
            body = self.cells[name].body
            self.holds[name] = any(line[0] in "NnMm" for line in body) or any(
                self.holds_devices(instance_cell(line)) for line in body if line[0] in "Xx")
        return self.holds[name]

    def expand(self, top, offset):
        """Deck text for the top-level lines top, with offset(path, fingers) written on every transistor, and the
        transistors in the order drawn."""
        devices, copies, lines = [], [], []
        for line in logical_lines("\n".join(top)):
            lines.append(self._line(line, "", offset, devices, copies))
        used = set()
        for line in [*lines, *(body for copy in copies for body in copy.splitlines())]:
            if line[:1] in "Xx":
                used.add(instance_cell(line))
        plain = []
        for name in sorted(used):
            if name in self.cells and not self.holds_devices(name):
                plain += self._plain(name, set())
        plain = list(dict.fromkeys(plain))
        return "\n".join([*self.outside, *plain, *copies, *lines, ""]), devices

    def _plain(self, name, seen):
        """A subcircuit without transistors and those it instantiates, as written."""
        if name in seen:
            return []
        seen.add(name)
        cell = self.cells[name]
        texts = []
        for line in cell.body:
            if line[:1] in "Xx" and instance_cell(line) in self.cells:
                texts += self._plain(instance_cell(line), seen)
        return texts + ["\n".join([cell.header, *cell.body, ".ends"])]

    def _line(self, line, prefix, offset, devices, copies):
        name = line.split()[0]
        kind = name[0].lower()
        if kind == "m":
            raise common.BenchError(f"an M device takes no BSIM-CMG instance parameter here: {line}")
        if kind == "n":
            if re.search(rf"(?i)\s{PARAMETER}\s*=", line):
                raise common.BenchError(f"device already carries {PARAMETER}: {line}")
            count = fingers(line)
            path = prefix + name.lower()
            value = float(offset(path, count))
            words = line.split()
            if len(words) < 6:
                raise common.BenchError(f"transistor line too short: {line}")
            devices.append(Device(path, words[5].lower(), count, value))
            return f"{line} {PARAMETER}={value:.6e}"
        if kind == "x":
            cell = instance_cell(line)
            if not self.holds_devices(cell):
                return line
            if re.search(r"(?i)\sm\s*=", line):
                raise common.BenchError(f"a multiplied instance can't take per-instance draws: {line}")
            path = prefix + name.lower()
            copy = f"{cell}__{path.replace('.', '__')}"
            body = [self._line(inner, path + ".", offset, devices, copies) for inner in self.cells[cell].body]
            header = self.cells[cell].header.split()
            copies.append("\n".join([" ".join([".subckt", copy, *header[2:]]), *body, f".ends {copy}"]))
            words = line.split()
            index = max(k for k, word in enumerate(words) if "=" not in word)
            words[index] = copy
            return " ".join(words)
        return line


def seeded(seed, sigma=SIGMA):
    """Offsets of one seed: one Gaussian draw for each transistor in deck order, sigma / sqrt(m) for m fingers."""
    rng = np.random.default_rng(seed)
    return lambda path, count: finger_sigma(count, sigma) * rng.standard_normal()


def nominal(path, count):
    return 0.0


def single(target, sigma=SIGMA):
    """One transistor at sigma / sqrt(m) of its own, every other at zero."""
    return lambda path, count: finger_sigma(count, sigma) if path == target else 0.0
