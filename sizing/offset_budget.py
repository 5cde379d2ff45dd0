#!/usr/bin/env python3
"""Offset sensitivity budget of the stretcher at tt_27C_1v80, device by device."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gavrel import benchpost, measure  # noqa: E402
from gavrel.measure import MeasureError  # noqa: E402

CONFIG = "signoff/gavrel.toml"
BENCH = "mismatch"
CORNER = "tt_27C_1v80"
EXTRACTED = Path("build/extracted/gavrel_core.spice")
OUT = Path("build/offset_budget")
BLOCKS = {"gavrel_bias": "bias", "gavrel_core": "core", "gavrel_comparator": "comparator"}
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")

# Channel B's generator in the bias drives nothing in the one-channel stretcher, so its
# devices are left out, and a gate source in the generator's subcircuit moves channel A alone.
IDLE_SCOPE = ("xchannel_b",)
IDLE_SHARED = {"gavrel_bias_channel"}

STEP = 1e-3
RELTOL = 1e-6
SAMPLES = 200
PARALLEL = 3
AGREEMENT = 0.15

# Units 1 to 40 each feed a steering pair, so their nets mark the 40-member groups.
# Unit 41 is the sink reference and stands alone.
STEERED = re.compile(r"^unit([1-9]|[1-3][0-9]|40)$")

# The armed state: AZ_INV has opened and CHARGE has not risen yet.
ARMED_TIME = 69e-9

# A device that carries less than this in the armed state (an open switch, or a closed
# one with no current) is taken at the middle of its edge for the Monte Carlo run.
IDLE_CURRENT = 1e-9

UNCOVERED = ("the kit buffers of the bench (CHARGE, DISCHARGE, AZ_PRE, AZ_INV, TRIP), "
             "the MIM capacitors, and terms that are not linear in one device")


class BudgetError(Exception):
    pass


# SPICE text

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?\w*", text.strip().lower())
    if not match:
        raise BudgetError(f"not a SPICE number: {text}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18, None: 1.0}[match[2]]
    return float(match[1]) * scale


def subckt_spans(lines):
    """{name: (first line, .ends line)} of every subcircuit in a list of logical lines."""
    spans, name, start = {}, None, 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name, start = words[1].lower(), index
        elif keyword == ".ends" and name:
            spans[name] = (start, index)
            name = None
    return spans


def instance_fields(line):
    """(nodes, cell, parameters) of an x or m line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() not in "xm":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    parameters = [word for word in words[1:] if "=" in word]
    if len(positional) < 2:
        return None
    return positional[:-1], positional[-1], parameters


class Netlist:
    """The run's cells file and deck, with the subcircuits of both in one table."""

    def __init__(self, cells_text, deck_text):
        self.cells = logical_lines(cells_text)
        self.spans = subckt_spans(self.cells)
        deck = logical_lines(deck_text)
        deck_spans = subckt_spans(deck)

        # The deck repeats the comparator's inner subcircuits after its include, and ngspice
        # keeps the first definition. Drop the repeats so that edits to the cells file count.
        keep = [True] * len(deck)
        for name, (start, end) in deck_spans.items():
            if name in self.spans:
                keep[start:end + 1] = [False] * (end + 1 - start)
        self.deck = [line for line, kept in zip(deck, keep) if kept]
        self.deck_spans = subckt_spans(self.deck)

    def body(self, name):
        if name in self.spans:
            start, end = self.spans[name]
            return self.cells, start, end
        start, end = self.deck_spans[name]
        return self.deck, start, end

    def ports(self, name):
        lines, start, _ = self.body(name)
        return [word.lower() for word in lines[start].split()[2:] if "=" not in word]

    def known(self, cell):
        return cell.lower() in self.spans or cell.lower() in self.deck_spans

    def replace_subckt(self, name, text):
        lines = logical_lines(text)
        spans = subckt_spans(lines)
        if name not in spans:
            raise BudgetError(f"no .subckt {name} in the extracted netlist")
        start, end = spans[name]
        new = lines[start:end + 1]
        if [word.lower() for word in new[0].split()[2:]] != self.ports(name):
            raise BudgetError(f"the extracted {name} has ports {new[0].split()[2:]}, "
                              f"not the schematic's {self.ports(name)}")
        old_start, old_end = self.spans[name]
        self.cells[old_start:old_end + 1] = new
        self.spans = subckt_spans(self.cells)


class Device:
    def __init__(self, block, subckt, scope, index, name, nodes, model, parameters):
        self.block, self.subckt, self.scope = block, subckt, scope
        self.lines = [index]
        self.names = [name]
        self.drain, self.gate, self.source, self.bulk = nodes[0][1], nodes[1][1], nodes[2][1], nodes[3][1]
        self.top = [node[0] for node in nodes]
        self.model = model
        self.parameters = [parameters]
        values = {word.split("=")[0].lower(): word.split("=")[1] for word in parameters}
        self.length = spice_number(values.get("l", "1"))
        self.width = spice_number(values.get("w", "1")) * spice_number(values.get("m", "1"))

    def uniform(self):
        sizes = {tuple(spice_number(word.split("=")[1]) for word in sorted(words)
                       if word.split("=")[0].lower() in ("w", "l", "m")) for words in self.parameters}
        return len(sizes) == 1

    def merge(self, other):
        self.lines += other.lines
        self.names += other.names
        self.parameters += other.parameters
        self.width += other.width

    def parallel_key(self):
        return (self.block, self.subckt, self.scope, self.model, round(self.length, 3),
                self.gate, frozenset((self.drain, self.source)), self.bulk)

    def group_key(self):
        drain, gate, source = (re.sub(STEERED, "unit*", net) for net in (self.drain, self.gate, self.source))
        return (self.block, self.model, round(self.length, 3), round(self.width, 3), len(self.lines),
                gate, frozenset((drain, source)))

    def member(self):
        for net in (self.drain, self.gate, self.source):
            match = STEERED.match(net)
            if match:
                return int(match[1])
        return 0

    def label(self):
        return f"{self.drain} {self.gate} {self.source}"


def collect_devices(netlist):
    """Every MOS device inside the three blocks, with block-local and deck-level net names."""
    devices, uses = [], {}

    def walk(cell, lines, indices, prefix, netmap, block, local_prefix):
        for index in indices:
            fields = instance_fields(lines[index])
            if fields is None:
                continue
            nodes, child, parameters = fields
            child = child.lower()
            name = lines[index].split()[0].lower()

            def resolve(net):
                net = net.lower()
                if net in netmap:
                    return netmap[net]
                if net in ("0", "gnd"):
                    return ("0", net)
                return (".".join(prefix + [net]), "/".join(local_prefix + [net]))

            mapped = [resolve(node) for node in nodes]
            if MOS.match(child):
                if block and len(mapped) == 4:
                    devices.append(Device(block, cell, tuple(local_prefix), index, name, mapped, child, parameters))
                continue
            if not netlist.known(child):
                continue
            ports = netlist.ports(child)
            if len(ports) != len(mapped):
                raise BudgetError(f"{name} gives {len(mapped)} nodes to {child} of {len(ports)} ports")
            if block:
                uses[child] = uses.get(child, 0) + 1
                inner_block, inner_prefix = block, local_prefix + [name]
            elif child in BLOCKS:
                inner_block, inner_prefix = BLOCKS[child], []
                mapped = [(top, port) for (top, _), port in zip(mapped, ports)]
            else:
                inner_block, inner_prefix = None, []
            child_lines, start, end = netlist.body(child)
            walk(child, child_lines, range(start + 1, end), prefix + [name], dict(zip(ports, mapped)),
                 inner_block, inner_prefix)

    inside = set()
    for start, end in netlist.deck_spans.values():
        inside.update(range(start, end + 1))
    walk(None, netlist.deck, [index for index in range(len(netlist.deck)) if index not in inside], [], {}, None, [])

    found = {device.block for device in devices}
    for block in BLOCKS.values():
        if block not in found:
            raise BudgetError(f"the deck holds no device of the {block}")
    return devices, sorted(cell for cell, count in uses.items() if count > 1)


def merge_parallel(devices):
    merged = {}
    for device in devices:
        key = device.parallel_key()
        if key in merged:
            merged[key].merge(device)
        else:
            merged[key] = device
    return [device for device in merged.values() if device.drain != device.source]


class Entry:
    def __init__(self, members):
        members = sorted(members, key=lambda device: device.member())
        self.members = members
        self.device = members[0]
        self.checks = [members[-1]] if len(members) > 1 else []
        self.count = len(members)

    def label(self):
        device = self.device
        if self.count == 1:
            return device.label()
        nets = [re.sub(STEERED, f"unit1..{self.count}", net) for net in (device.drain, device.gate, device.source)]
        return " ".join(nets)


def build_entries(devices):
    groups = {}
    for device in devices:
        groups.setdefault(device.group_key(), []).append(device)
    entries = []
    for members in groups.values():
        if len(members) > 1 and not all(device.member() for device in members):
            entries.extend(Entry([device]) for device in members)
        else:
            entries.append(Entry(members))
    order = {block: index for index, block in enumerate(["core", "comparator", "bias"])}
    return sorted(entries, key=lambda entry: (order[entry.device.block], entry.device.names[0]))


# Runs

def run_ngspice(folder, deck_name="run.sp"):
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise BudgetError(f"ngspice failed in {folder}: {detail}")


def run_all(pool, folders):
    futures = [pool.submit(run_ngspice, folder) for folder in folders]
    try:
        for future in futures:
            future.result()
    except BudgetError:
        for future in futures:
            future.cancel()
        raise


def prepare(folder, netlist, cells, spiceinit, deck=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    (folder / "run.sp").write_text("\n".join(deck if deck is not None else netlist.deck) + "\n")
    shutil.copy(spiceinit, folder / ".spiceinit")


def shifted_cells(netlist, device, shift):
    cells = list(netlist.cells)
    gate = cells[device.lines[0]].split()[2]
    for index in device.lines:
        words = cells[index].split()
        words[2] = "budget_gate"
        cells[index] = " ".join(words)
    _, end = netlist.spans[device.subckt]
    cells.insert(end, f"vbudget budget_gate {gate} {shift:.6g}")
    return cells


def offset_of(folder, vdd):
    os.environ["SIGNOFF_VDD"] = str(vdd)
    try:
        intervals, durations = benchpost.stretch_runs(folder)
        if len(intervals) != 2:
            raise MeasureError(f"expected two intervals, found {len(intervals)}")
        return measure.offset_input_ps(intervals, durations)
    except MeasureError as error:
        raise BudgetError(f"no offset from {folder}: {error}") from None


def read_raw(path):
    """Last point of an ASCII raw file as {vector name: value}."""
    if not path.is_file():
        raise BudgetError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables"))
    at = lines.index("Variables:")
    names = [lines[at + 1 + index].split()[1].lower() for index in range(count)]
    values = " ".join(lines[lines.index("Values:") + 1:]).split()
    width = count + 1
    if len(values) < width or len(values) % width:
        raise BudgetError(f"{path} is cut short")
    last = values[-width:]
    names = [re.sub(r"^i\((.*)\)$", r"\1#branch", re.sub(r"^v\((.*)\)$", r"\1", name)) for name in names]
    return dict(zip(names, (float(value) for value in last[1:])))


def tighten(deck):
    """The deck with RELTOL in its .option line."""
    lines = []
    for line in deck:
        if line.lower().startswith(".option"):
            if re.search(r"reltol=\S+", line, re.IGNORECASE):
                line = re.sub(r"reltol=\S+", f"reltol={RELTOL:g}", line, flags=re.IGNORECASE)
            else:
                line += f" reltol={RELTOL:g}"
        lines.append(line)
    return lines


def header_lines(netlist, mismatch):
    header = []
    for line in netlist.deck:
        if line.lower().startswith(".include cells.spice"):
            break
        if line.startswith(".param MC_MM_SWITCH"):
            line = f".param MC_MM_SWITCH={int(mismatch)}"
        header.append(line)
    if not any(line.startswith(".param MC_MM_SWITCH") for line in header):
        raise BudgetError("the run's deck sets no MC_MM_SWITCH before its cells")
    return header


def armed_state(netlist, devices, spiceinit, folder):
    nets = sorted({net for device in devices for net in device.top if net != "0"})
    deck = []
    for line in netlist.deck:
        if line.strip().lower() == ".control":
            break
        deck.append(line)
    deck += [".control", "set num_threads=1", "set filetype=ascii",
             "save " + " ".join(nets),
             f"tran 20p {ARMED_TIME:.6g} {ARMED_TIME - 1e-9:.6g} 1n",
             "write armed.raw", ".endc", ".end"]
    prepare(folder, netlist, netlist.cells, spiceinit, deck)
    run_ngspice(folder)
    voltages = read_raw(folder / "armed.raw")
    missing = [net for net in nets if net not in voltages]
    if missing:
        raise BudgetError(f"the armed-state run lacks {missing[:5]}")
    voltages["0"] = 0.0
    return voltages


# Monte Carlo of single devices

def device_deck(header, cases, copies, shift=0.0):
    """Each case is (model, parameters, parallel count, terminals); copies of each in one deck."""
    lines = ["* single-device runs", *header[1:]]
    for case_index, (model, parameters, parallel, terminals) in enumerate(cases):
        drain, gate, source, bulk = terminals
        lines += [f"vd{case_index} d{case_index} 0 {drain:.6g}",
                  f"vg{case_index} g{case_index} 0 {gate + shift:.6g}",
                  f"vs{case_index} s{case_index} 0 {source:.6g}",
                  f"vb{case_index} b{case_index} 0 {bulk:.6g}"]
        for copy in range(copies):
            lines.append(f"vi{case_index}_{copy} d{case_index} n{case_index}_{copy} 0")
            for finger in range(parallel):
                lines.append(f"xm{case_index}_{copy}_{finger} n{case_index}_{copy} g{case_index} "
                             f"s{case_index} b{case_index} {model} {' '.join(parameters)}")
    lines += [".control", "set num_threads=1", "set filetype=ascii", "op", "write devices.raw",
              ".endc", ".end"]
    return lines


def device_currents(raw, cases, copies):
    currents = np.zeros((len(cases), copies))
    for case_index in range(len(cases)):
        for copy in range(copies):
            name = f"vi{case_index}_{copy}#branch"
            if name not in raw:
                raise BudgetError(f"no current {name} in the single-device run")
            currents[case_index, copy] = raw[name]
    return currents


def gate_sigmas(netlist, devices, voltages, vdd, spiceinit, folder, pool):
    """{device id: (sigma of the equivalent gate voltage in V, where it was biased)}."""
    nominal, mismatch = header_lines(netlist, False), header_lines(netlist, True)

    # Parallel fingers of one size draw independent thresholds, so K of them have 1/sqrt(K) of
    # one finger's sigma. One finger then stands for all, which keeps the 40-finger cascodes of
    # the extracted core from making the deck forty times larger.
    def case_of(device, terminals):
        parallel = 1 if device.uniform() else len(device.lines)
        return (device.model, tuple(device.parameters[0]), parallel,
                tuple(round(value, 4) for value in terminals))

    def scale(device):
        return math.sqrt(len(device.lines)) if device.uniform() else 1.0

    def edge_case(case):
        drain, gate, source, bulk = case[3]
        swing = vdd / 2 if case[0].startswith("sky130_fd_pr__nfet") else -vdd / 2
        return case[:3] + ((round(source + swing, 4), round(source + swing, 4), source, bulk),)

    def nominal_run(cases, name):
        runs = []
        for shift, suffix in ((-STEP / 2, "low"), (STEP / 2, "high")):
            run = folder / f"{name}_{suffix}"
            prepare(run, netlist, [], spiceinit, device_deck(nominal, cases, 1, shift))
            runs.append(run)
        run_all(pool, runs)
        low, high = (device_currents(read_raw(run / "devices.raw"), cases, 1)[:, 0] for run in runs)
        return (low + high) / 2, np.abs(high - low) / STEP

    armed = {id(device): case_of(device, [voltages[net] for net in device.top]) for device in devices}
    armed_cases = sorted(set(armed.values()))
    current, _ = nominal_run(armed_cases, "armed")
    idle = {case for case, value in zip(armed_cases, current) if abs(value) < IDLE_CURRENT}
    final = {key: (edge_case(case), "edge") if case in idle else (case, "armed") for key, case in armed.items()}

    cases = sorted({case for case, _ in final.values()})
    _, gm = nominal_run(cases, "nominal")
    runs = []
    for number in range(PARALLEL):
        chunk = cases[number::PARALLEL]
        if chunk:
            run = folder / f"mismatch_{number}"
            prepare(run, netlist, [], spiceinit, device_deck(mismatch, chunk, SAMPLES))
            runs.append((run, chunk))
    run_all(pool, [run for run, _ in runs])
    spread = {}
    for run, chunk in runs:
        currents = device_currents(read_raw(run / "devices.raw"), chunk, SAMPLES)
        spread.update({case: np.std(row, ddof=1) for case, row in zip(chunk, currents)})
    sigma = {}
    for case, case_gm in zip(cases, gm):
        if not case_gm > 0:
            raise BudgetError(f"no gm for {case[0]} at {case[3]}")
        sigma[case] = spread[case] / case_gm
    by_key = {id(device): device for device in devices}
    return {key: (sigma[case] / scale(by_key[key]), where) for key, (case, where) in final.items()}


# Budget

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--view", choices=["schematic", "extracted"], default="schematic",
                        help="take the core from its schematic or from " + str(EXTRACTED))
    parser.add_argument("--reference", type=Path,
                        help="a signoff sim folder of the 30-sample mismatch run to compare with "
                             "(without it, the run is made)")
    arguments = parser.parse_args()
    os.chdir(ROOT)

    try:
        budget(arguments)
    except BudgetError as error:
        print(f"offset budget failed: {error}", file=sys.stderr)
        return 1
    return 0


def budget(arguments):
    if arguments.view == "extracted" and not EXTRACTED.is_file():
        raise BudgetError(f"no {EXTRACTED}: run signoff extract signoff/core.toml gavrel_core first")
    out = OUT / arguments.view
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    # nominal run, whose deck every run below starts from
    nominal = out / "nominal"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", "0",
               "--schematic", "--out", str(nominal)]
    result = subprocess.run(command, capture_output=True, text=True)
    (out / "nominal.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BudgetError(f"{' '.join(command)} failed, see {out / 'nominal.log'}")
    match = re.search(r"offset_ps=([-0-9.e+]+)", result.stdout)
    if not match:
        raise BudgetError(f"the nominal run printed no offset_ps, see {out / 'nominal.log'}")
    run_folder = nominal / "spec" / BENCH / CORNER
    spiceinit = nominal / "spice" / ".spiceinit"
    for path in (run_folder / "run.sp", run_folder / "cells.spice", spiceinit):
        if not path.is_file():
            raise BudgetError(f"the nominal run left no {path}")
    netlist = Netlist((run_folder / "cells.spice").read_text(), (run_folder / "run.sp").read_text())

    # At the deck's reltol of 1e-4 the offset jumps by up to 2 ps whenever a shift moves an
    # edge against the time steps, and still by 0.15 ps at 1e-5. The smallest devices have
    # sigmas of 60 mV, so that noise alone would make 7 ps terms. 1e-6 keeps it near 0.01 ps
    # at twice the run time.
    netlist.deck = tighten(netlist.deck)
    vdd_match = re.search(r"^\.param vdd=([0-9.]+)", (run_folder / "run.sp").read_text(), re.MULTILINE)
    if not vdd_match:
        raise BudgetError(f"{run_folder / 'run.sp'} sets no vdd")
    vdd = float(vdd_match[1])

    if arguments.view == "extracted":
        netlist.replace_subckt("gavrel_core", EXTRACTED.read_text())

    devices, repeated = collect_devices(netlist)
    devices = [device for device in devices if device.scope[:1] != IDLE_SCOPE]
    devices = merge_parallel(devices)
    entries = build_entries(devices)
    inside = {device.subckt for device in devices}
    shared = sorted(set(repeated) & inside - IDLE_SHARED)
    if shared:
        raise BudgetError(f"subcircuits {shared} are placed more than once, so one gate source would shift them all")
    print(f"{len(devices)} devices in {len(entries)} terms, core {arguments.view}")

    with ThreadPoolExecutor(PARALLEL) as pool:
        voltages = armed_state(netlist, devices, spiceinit, out / "armed")
        shifted = [device for entry in entries for device in [entry.device, *entry.checks]]
        sigmas = gate_sigmas(netlist, shifted, voltages, vdd, spiceinit, out / "devices", pool)

        # one pair of runs, +1 mV and -1 mV, for each representative and check member
        jobs = []
        for number, entry in enumerate(entries):
            for role, device in [("term", entry.device)] + [("check", check) for check in entry.checks]:
                folders = []
                for shift, suffix in ((STEP, "plus"), (-STEP, "minus")):
                    folder = out / "runs" / f"{number:03d}_{role}_{suffix}"
                    prepare(folder, netlist, shifted_cells(netlist, device, shift), spiceinit)
                    folders.append(folder)
                jobs.append((entry, role, device, folders))
        folders = [folder for job in jobs for folder in job[3]]
        print(f"{len(folders)} runs of the {BENCH} deck, {PARALLEL} at a time")
        run_all(pool, folders)

    sensitivity = {}
    for entry, role, device, (plus, minus) in jobs:
        sensitivity[id(device)] = (offset_of(plus, vdd) - offset_of(minus, vdd)) / (2 * STEP * 1e3)

    rows = []
    for entry in entries:
        device = entry.device
        sigma, where = sigmas[id(device)]
        slope = sensitivity[id(device)]
        rows.append({
            "block": device.block,
            "instance": instance_name(device),
            "nets": entry.label(),
            "model": device.model.replace("sky130_fd_pr__", ""),
            "w": device.width, "l": device.length,
            "count": entry.count,
            "ps_per_mv": slope,
            "sigma_mv": sigma * 1e3,
            "bias": where,
            "contribution_ps": abs(slope) * sigma * 1e3 * math.sqrt(entry.count),
            "checks": [sensitivity[id(check)] for check in entry.checks],
            "check_nets": [check.label() for check in entry.checks],
        })
    total = math.sqrt(sum(row["contribution_ps"] ** 2 for row in rows))

    report(rows, total, out, arguments, float(match[1]))


def instance_name(device):
    name = "/".join(device.scope + (device.names[0],))
    return name if len(device.names) == 1 else f"{name} and {len(device.names) - 1} more"


def reference_sigma(arguments, out):
    folder = arguments.reference
    if folder is None:
        folder = out / "reference"
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "-j", str(PARALLEL), "--out", str(folder)]
        if arguments.view == "schematic":
            command.append("--schematic")
        result = subprocess.run(command, capture_output=True, text=True)
        (out / "reference.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BudgetError(f"{' '.join(command)} failed, see {out / 'reference.log'}")
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise BudgetError(f"no {values}")
    with values.open() as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "offset_mismatch":
                return float(row["value"]), row["netlist"], folder
    raise BudgetError(f"{values} holds no offset_mismatch row")


def report(rows, total, out, arguments, nominal_offset):
    reference, _, folder = reference_sigma(arguments, out)
    ordered = sorted(rows, key=lambda row: -row["contribution_ps"])
    lines = [f"Offset sensitivity budget, {CORNER}, core {arguments.view}",
             f"nominal offset {nominal_offset:.2f} ps (schematic core), gate step +-{STEP * 1e3:.0f} mV, "
             f"{SAMPLES} Monte Carlo samples per device",
             "",
             f"{'block':<10} {'instance':<26} {'drain gate source':<44} {'N':>3} {'ps/mV':>8} "
             f"{'sigma mV':>9} {'ps':>7} {'share':>6}"]
    for row in ordered:
        share = (row["contribution_ps"] / total) ** 2 * 100 if total else 0.0
        lines.append(f"{row['block']:<10} {row['instance']:<26} {row['nets']:<44} {row['count']:>3} "
                     f"{row['ps_per_mv']:>8.3f} {row['sigma_mv']:>9.3f} {row['contribution_ps']:>7.2f} "
                     f"{share:>5.1f}%")
    lines += ["", f"root sum of squares {total:.2f} ps",
              f"30-sample sigma      {reference:.2f} ps ({folder})"]
    ratio = total / reference - 1
    if abs(ratio) <= AGREEMENT:
        lines.append(f"the budget is {ratio * 100:+.1f} % from the 30-sample figure")
    else:
        lines.append(f"the budget is {ratio * 100:+.1f} % from the 30-sample figure, outside "
                     f"{AGREEMENT * 100:.0f} %. It leaves out {UNCOVERED}.")
    lines += ["", "Groups, each from one member; the check member was shifted the same way:"]
    for row in ordered:
        for nets, value in zip(row["check_nets"], row["checks"]):
            lines.append(f"  {row['nets']:<44} {row['ps_per_mv']:>8.3f} ps/mV, {nets}: {value:.3f} ps/mV")
    text = "\n".join(lines) + "\n"
    print(text)
    (out / "budget.txt").write_text(text)

    with (out / "budget.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "instance", "drain_gate_source", "model", "w_um", "l_um", "count",
                         "ps_per_mv", "sigma_mv", "bias", "contribution_ps", "check_ps_per_mv"])
        for row in ordered:
            writer.writerow([row["block"], row["instance"], row["nets"], row["model"], f"{row['w']:.4g}",
                             f"{row['l']:.4g}", row["count"], f"{row['ps_per_mv']:.4f}",
                             f"{row['sigma_mv']:.4f}", row["bias"], f"{row['contribution_ps']:.4f}",
                             " ".join(f"{value:.4f}" for value in row["checks"])])


if __name__ == "__main__":
    sys.exit(main())
