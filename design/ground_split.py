#!/usr/bin/env python3
import argparse
import hashlib
import re
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dewal.band import band_max, band_min, magnitude_db, require_step, value_at  # noqa: E402
from dewal.errors import InputError  # noqa: E402
from dewal.simulate import (  # noqa: E402
    SimulationError,
    check_extracted_core,
    corner_libraries,
    kit_paths,
    read_corners,
    run_ngspice,
    write_csv,
    write_spiceinit,
)
from dewal.stability import mu_load, mu_source  # noqa: E402
from dewal.touchstone import read_two_port  # noqa: E402

LIMITS = ROOT / "signoff" / "dewal.limits.toml"
CORE = ROOT / "build" / "signoff" / "dewal" / "netlists" / "dewal_core.spice"
OUT = ROOT / "build" / "ground_split"
MAX_JOBS = 3
OPTIONS = ".option seed=1 reltol=1e-4 method=gear"  # as the sign-off's corner header

CORE_PORTS = ("vdd", "vss", "rfin", "lg_in", "g1", "s1", "ld", "rfout", "lowg")
GROUND = "vss"
BUFFER_PIN = "vss_buf"
BAND_PIN = "band"
# The range block's feedback nets that the band block shares, core nets since the band came in
SWITCH_NETS = ("fa", "fb", "fc")


class GroundSplitError(ValueError):
    pass


# GROUND GROUPS
GROUPS = {
    "sink": "M4 sources, the buffer's current",
    "sink_bypass": "C_bn, the buffer's own vbn capacitor",
    "vbn_reference": "NMOS on vbn other than M4 (replica, vcas and vsf sinks, start-up) and the bias vbn capacitor",
    "vsf_reference": "the vsf capacitor",
    "range_switch": "switches, LOWG and BAND buffers and switch terminal resistors of the range and band blocks",
    "input_reference": "vb1 replica source, vb1 and vcas capacitors",
    "bias_generator": "beta multiplier NMOS and Rb",
    "body_m1": "M1 bodies",
    "body_m2": "M2 bodies",
    "body_m3": "M3 bodies",
    "body_m4": "M4 bodies",
    "body_other": "every other NMOS body and every resistor body",
    "wire": "the wires' substrate capacitance",
    "tie_dummy": "Magic's lumped substrate-tie diffusion, a device with every terminal on vss",
}
# Only one ground can carry the substrate ties, so these groups never part
TIE_GROUPS = ("body_m1", "body_m2", "body_m3", "body_m4", "body_other", "wire", "tie_dummy")

RESISTOR_MODELS = ("rppd", "rsil")
NODE_COUNTS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "rsil": 3, "cap_cmim": 2}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


@dataclass
class Element:
    name: str
    model: str  # "wire" for C and R lines
    nodes: list
    rest: list
    groups: dict = field(default_factory=dict)  # node index -> group


@dataclass
class Core:
    ports: list
    elements: list

    @property
    def has_buffer_pin(self):
        return BUFFER_PIN in self.ports

    def count(self):
        counts = {group: 0 for group in GROUPS}
        for element in self.elements:
            for group in element.groups.values():
                counts[group] += 1
        return counts


# NETLIST READING
def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnumk]?)", text.strip().lower())
    if not match:
        raise GroundSplitError(f"'{text}' is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def parameters(tokens):
    values = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        if equals:
            values[key.lower()] = value
    return values


def parse_element(line):
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind in "cr":
        if len(tokens) < 4:
            raise GroundSplitError(f"short line: {line}")
        return Element(tokens[0], "wire", tokens[1:3], tokens[3:])
    if kind != "x":
        raise GroundSplitError(f"unknown element: {line}")
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    model = tokens[first - 1].lower()
    if model not in NODE_COUNTS:
        raise GroundSplitError(f"unknown model {model}: {line}")
    nodes = tokens[1:first - 1]
    if len(nodes) != NODE_COUNTS[model]:
        raise GroundSplitError(f"{len(nodes)} nodes on a {model}, expected {NODE_COUNTS[model]}: {line}")
    return Element(tokens[0], model, nodes, tokens[first - 1:])


def read_core(path):
    path = Path(path)
    if not path.is_file():
        raise GroundSplitError(f"no extracted core at {path}")
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt dewal_core ")]
    if len(starts) != 1:
        raise GroundSplitError(f"{path}: expected one .subckt dewal_core, found {len(starts)}")
    start = starts[0]
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise GroundSplitError(f"{path}: dewal_core has no .ends")
    ports = [port.lower() for port in lines[start].split()[2:]]
    if tuple(ports) not in (CORE_PORTS, CORE_PORTS + (BUFFER_PIN,), CORE_PORTS + (BUFFER_PIN, BAND_PIN)):
        raise GroundSplitError(f"{path}: unexpected dewal_core ports: {' '.join(ports)}")

    elements = []
    for line in lines[start + 1:end]:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            raise GroundSplitError(f"{path}: continuation lines are not read: {line}")
        elements.append(parse_element(text))
    return Core(ports, elements)


def buffer_bypass_size(ip):
    """w and l of C_bn in the buffer's schematic, so that the extracted C_bn can be told from the bias's."""
    path = Path(ip) / "dewal_buffer.spice"
    if not path.is_file():
        raise GroundSplitError(f"no buffer schematic at {path}")
    for line in path.read_text().splitlines():
        tokens = line.split(";")[0].split()
        if tokens and tokens[0] == "XCbn":
            values = parameters(tokens)
            return number(values["w"]), number(values["l"])
    raise GroundSplitError(f"{path} has no XCbn")


# CLASSIFICATION
def same_size(values, size):
    try:
        found = (number(values["w"]), number(values["l"]))
    except KeyError:
        return False
    return all(abs(a - b) <= 1e-3 * b for a, b in zip(found, size))


def switch_net(node):
    return node.startswith(("xrange_", "xband_")) or node in SWITCH_NETS


def channel_group(element):
    drain, gate, source, _ = element.nodes
    sides = {drain, source}
    if gate == "vbn" and "xbuffer_s3" in sides:
        return "sink"
    if gate == "vbn":
        return "vbn_reference"
    if gate in ("lowg", BAND_PIN) or any(switch_net(node) for node in (drain, gate, source)):
        return "range_switch"
    if "xinput_r1" in sides:
        return "input_reference"
    if any(node.startswith("xbias_") for node in sides):
        return "bias_generator"
    return None


def body_group(element):
    drain, gate, source, _ = element.nodes
    sides = {drain, source}
    if gate == "g1" and "s1" in sides:
        return "body_m1"
    if gate == "vcas" and "d2" in sides:
        return "body_m2"
    if gate == "xbuffer_g3s":
        return "body_m3"
    if gate == "vbn" and "xbuffer_s3" in sides:
        return "body_m4"
    return "body_other"


def capacitor_group(element, bypass_size):
    plate = next(node for node in element.nodes if node != GROUND)
    if plate == "vbn":
        return "sink_bypass" if same_size(parameters(element.rest), bypass_size) else "vbn_reference"
    return {"vsf": "vsf_reference", "vb1": "input_reference", "vcas": "input_reference"}.get(plate)


def resistor_group(element):
    other = next(node for node in element.nodes[:2] if node != GROUND)
    if switch_net(other):
        return "range_switch"
    if other.startswith("xbias_"):
        return "bias_generator"
    return None


def classify_element(element, bypass_size):
    grounded = [index for index, node in enumerate(element.nodes) if node == GROUND]
    if not grounded:
        return
    model = element.model
    if model == "wire":
        if element.name[0].lower() != "c" or len(grounded) != 1:
            raise GroundSplitError(f"no ground group for {element.name} {' '.join(element.nodes)}")
        element.groups = {grounded[0]: "wire"}
        return

    if model == "sg13_lv_nmos":
        # Magic lumps the tie diffusion into this device. Its drain and source stay with its body,
        # because on another ground they would put the whole tie junction between the substrate and that ground.
        if grounded[:3] == [0, 1, 2]:
            element.groups = {index: "tie_dummy" for index in grounded}
            return
        groups = {}
        for index in grounded:
            groups[index] = body_group(element) if index == 3 else channel_group(element)
    elif model in RESISTOR_MODELS:
        groups = {index: "body_other" if index == 2 else resistor_group(element) for index in grounded}
    elif model == "cap_cmim" and len(grounded) == 1:
        groups = {grounded[0]: capacitor_group(element, bypass_size)}
    else:
        groups = {index: None for index in grounded}
    if None in groups.values():
        raise GroundSplitError(f"no ground group for {element.name} {' '.join(element.nodes)} {model}")
    element.groups = groups


def classify(core, bypass_size):
    for element in core.elements:
        classify_element(element, bypass_size)
    counts = core.count()
    if not core.has_buffer_pin:
        for group in ("sink", "sink_bypass"):
            if counts[group] == 0:
                raise GroundSplitError(f"no {group} terminal on vss ({GROUPS[group]})")
        if counts["sink_bypass"] != 1:
            raise GroundSplitError(f"{counts['sink_bypass']} capacitors on vbn match C_bn's size, expected one")
        return counts

    # The buffer's own pin must already carry M4's sources, C_bn and the decoupling
    for group in ("sink", "sink_bypass"):
        if counts[group]:
            raise GroundSplitError(f"{counts[group]} {group} terminals still on vss in a core with {BUFFER_PIN}")
    on_pin = [element for element in core.elements if BUFFER_PIN in element.nodes]
    checks = {
        "M4 sources": lambda element: element.model == "sg13_lv_nmos" and element.nodes[1] == "vbn"
        and "xbuffer_s3" in element.nodes[::2],
        "C_bn": lambda element: element.model == "cap_cmim" and "vbn" in element.nodes,
        "a decoupling capacitor from vdd": lambda element: element.model == "cap_cmim" and "vdd" in element.nodes,
    }
    for label, check in checks.items():
        if not any(check(element) for element in on_pin):
            raise GroundSplitError(f"no {label} on {BUFFER_PIN}")
    return counts


# REWRITING
def check_plan(plan, core):
    missing = sorted(set(GROUPS) - set(plan))
    extra = sorted(set(plan) - set(GROUPS))
    if missing or extra:
        raise GroundSplitError(f"plan lacks {missing or 'nothing'} and names unknown {extra or 'nothing'}")
    tie = {plan[group] for group in TIE_GROUPS}
    if len(tie) != 1:
        raise GroundSplitError(f"substrate-tie groups spread over grounds {sorted(tie)}")
    if core.has_buffer_pin and plan["sink"] != plan["sink_bypass"]:
        raise GroundSplitError(f"M4 and C_bn share {BUFFER_PIN} in this core, so one plan ground must take both")


def ground_port(ground):
    return f"gnd_{ground}"


def core_grounds(plan):
    return sorted(set(plan.values()))


def rewrite_core(core, plan, name="dewal_core_grounds"):
    """Every vss terminal moved to the port of its plan's ground. Those ports follow the core's own, less vss."""
    check_plan(plan, core)
    grounds = core_grounds(plan)
    ports = [port for port in core.ports if port != GROUND] + [ground_port(ground) for ground in grounds]
    lines = [f".subckt {name} {' '.join(ports)}"]
    for element in core.elements:
        nodes = list(element.nodes)
        for index, group in element.groups.items():
            nodes[index] = ground_port(plan[group])
        if GROUND in nodes:
            raise GroundSplitError(f"{element.name} keeps an unclassified vss terminal")
        lines.append(" ".join([element.name, *nodes, *element.rest]))
    lines.append(f".ends {name}")
    return lines, ports


def read_macro(ip):
    """The dewal subcircuit of the macro: its pins, its core instance and its other element lines."""
    path = Path(ip) / "dewal.spice"
    if not path.is_file():
        raise GroundSplitError(f"no macro at {path}")
    lines = path.read_text().splitlines()
    start = next((index for index, line in enumerate(lines) if line.lower().startswith(".subckt dewal ")), None)
    if start is None:
        raise GroundSplitError(f"{path} has no .subckt dewal")
    pins = lines[start].split()[2:]
    core_line, others = None, []
    for line in lines[start + 1:]:
        text = line.split(";")[0].strip()
        if text.lower().startswith(".ends"):
            break
        if not text or text.startswith("*"):
            continue
        if text.split()[-1] == "dewal_core":
            core_line = text
        else:
            others.append(text)
    else:
        raise GroundSplitError(f"{path}: dewal has no .ends")
    if core_line is None:
        raise GroundSplitError(f"{path}: dewal has no dewal_core instance")
    return pins, core_line, others


def rewrite_macro(ip, core_ports, plan, pads, name="dewal_grounds", core_name="dewal_core_grounds"):
    """The macro with its coils and pads as in ip/dewal.spice and one pin a ground.

    pads maps the pad's RF pin (RFIN, RFOUT) to the ground of its capacitance.
    """
    pins, core_line, others = read_macro(ip)
    if "VSS" not in pins:
        raise GroundSplitError("the macro has no VSS pin")
    nodes = core_line.split()[1:-1]
    if len(nodes) < len(CORE_PORTS):
        raise GroundSplitError(f"the macro's core instance has {len(nodes)} nodes: {core_line}")
    connection = dict(zip(CORE_PORTS + (BUFFER_PIN, BAND_PIN), nodes))
    connection[BUFFER_PIN] = ground_port(plan["sink"])
    for ground in core_grounds(plan):
        connection[ground_port(ground)] = ground_port(ground)

    grounds = sorted(set(core_grounds(plan)) | set(pads.values()))
    outer = [pin for pin in pins if pin not in ("VSS", "VSS_BUF")] + [ground_port(ground) for ground in grounds]
    lines = [f".subckt {name} {' '.join(outer)}",
             f"Xcore {' '.join(connection[port] for port in core_ports)} {core_name}"]
    for text in others:
        tokens = text.split()
        if "VSS" in tokens:
            pad = [pin for pin in pads if pin in tokens]
            if "cparasitic" not in [token.lower() for token in tokens]:
                raise GroundSplitError(f"an element other than a pad on VSS in the macro: {text}")
            if len(pad) != 1:
                raise GroundSplitError(f"a pad on VSS with no known RF pin: {text}")
            tokens = [ground_port(pads[pad[0]]) if token == "VSS" else token for token in tokens]
        lines.append(" ".join(tokens))
    lines.append(f".ends {name}")
    return lines, outer


# CASES
LEAD = (0.3e-9, 0.05)  # each ground pin's downbonds to the paddle
SUPPLY_LEAD = (1e-9, 0.2)
DECOUPLING = 30e-12
BUFFER_SPLIT = ("sink", "sink_bypass")
BIAS_MOVE = BUFFER_SPLIT + ("vbn_reference", "vsf_reference", "range_switch")


def tie_lead(henry):
    # The downbond's resistance scales with its length, as its inductance does
    return (henry, LEAD[1] * henry / LEAD[0])


@dataclass(frozen=True)
class Case:
    number: int
    description: str
    moved: tuple = ()  # groups on the buffer's ground, the rest on the tie ground
    leads: dict = field(default_factory=dict)  # ground -> (H, ohm), an ideal ground when absent
    supply_lead: tuple = None
    decoupling: float = 0.0  # F from VDD to the buffer's ground, or to the tie ground with one ground
    output_pad: str = "tie"

    def plan(self):
        plan = {group: "tie" for group in GROUPS}
        plan.update({group: "buffer" for group in self.moved})
        return plan

    def pads(self):
        return {"RFIN": "tie", "RFOUT": self.output_pad}


def split_case(number, description, tie, output_pad="tie"):
    return Case(number, description, BIAS_MOVE, {"tie": tie, "buffer": LEAD}, SUPPLY_LEAD, DECOUPLING, output_pad)


CASES = {case.number: case for case in (
    Case(1, "sp bench, every ground and VDD ideal"),
    Case(2, "package, one ground on 0.3 nH, no decoupling", (), {"tie": LEAD}, SUPPLY_LEAD),
    Case(3, "package, one ground on 0.3 nH, 30 pF from VDD", (), {"tie": LEAD}, SUPPLY_LEAD, DECOUPLING),
    Case(4, "buffer split (M4 and C_bn on 0.3 nH, 30 pF), tie ground ideal",
         BUFFER_SPLIT, {"buffer": LEAD}, SUPPLY_LEAD, DECOUPLING),
    Case(5, "buffer split, tie ground with bodies, wires and pads on 0.3 nH",
         BUFFER_SPLIT, {"tie": LEAD, "buffer": LEAD}, SUPPLY_LEAD, DECOUPLING),
    split_case(6, "as 5, vbn and vsf references and range switch on the buffer's ground", LEAD),
    split_case(7, "as 6, tie ground on 0.15 nH", tie_lead(0.15e-9)),
    split_case(8, "as 6, tie ground on 0.1 nH", tie_lead(0.1e-9)),
    split_case(9, "as 6, tie ground on 0.05 nH", tie_lead(0.05e-9)),
    split_case(10, "as 6, output pad capacitance on the buffer's ground", LEAD, output_pad="buffer"),
)}


# DECK
BOARD = {"RFIN": "RFIN", "RFOUT": "RFOUT", "VDD": "VDD", "VSS_RF": "0", "LOWG": "LOWG", "BAND": "BAND"}


def deck(case, corner_name, corner, models, core_path, has_buffer_pin, macro_pins):
    lines = [f"* Dewal ground split, case {case.number} ({case.description}), corner {corner_name}, "
             f"extracted core {core_path}"]
    lines += corner_libraries(models, corner)
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}", OPTIONS,
              ".include ind_q10.spice", ".include core.spice", ".include macro.spice", "", ".param lowg_on=0",
              ".param band_on=0", ""]

    lines.append("* SUPPLY")
    if case.supply_lead:
        inductance, resistance = case.supply_lead
        lines += ["Vdd supply 0 {vdd}", f"Lsupply supply supply_lead {inductance:g}",
                  f"Rsupply supply_lead VDD {resistance:g}"]
    else:
        lines.append("Vdd VDD 0 {vdd}")

    lines += ["", "* GROUND LEADS"]
    nodes = dict(BOARD)
    for pin in (pin for pin in macro_pins if pin not in BOARD):
        ground = pin.removeprefix("gnd_")
        if ground in case.leads:
            inductance, resistance = case.leads[ground]
            nodes[pin] = pin
            lines += [f"L{pin} {pin} {pin}_lead {inductance:g}", f"R{pin} {pin}_lead 0 {resistance:g}"]
        else:
            nodes[pin] = "0"

    # A core with its own pin carries its decoupling block, which the external capacitor stands in for
    if case.decoupling and not has_buffer_pin:
        ground = "buffer" if case.moved else "tie"
        lines += ["", "* DECOUPLING", f"Cdecouple VDD {nodes[ground_port(ground)]} {case.decoupling:g}"]

    lines += [
        "",
        "* RANGE AND BAND PINS",
        "Vlowg lowg_drive 0 {lowg_on*vdd}",
        "Rlowg lowg_drive LOWG 1k",
        "Vband band_drive 0 {band_on*vdd}",
        "Rband band_drive BAND 1k",
        "",
        "* DUT WITH 50 OHM PORTS, VSS_RF STRAIGHT TO THE BOARD",
        f"Xdut {' '.join(nodes[pin] for pin in macro_pins)} dewal_grounds",
        "V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50",
        "V2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50",
        "",
        ".control",
    ]
    for suffix in ("hi", "lo"):
        if suffix == "lo":
            lines += ["alterparam lowg_on=1", "reset"]
        lines += ["sp lin 399 0.1e9 20e9", "let Rbase = 50", f"wrs2p wide_{suffix}.s2p",
                  "sp lin 96 3.1e9 5e9", "let Rbase = 50", f"wrs2p band_{suffix}.s2p"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# FIGURES
BAND = (3.1e9, 5.0e9)
STABILITY_BAND = (0.1e9, 20e9)
SPOT = 4.0e9
BAND_STEP = 20e6
WIDE_STEP = 50e6
RECORDS = ("wide_hi.s2p", "band_hi.s2p", "wide_lo.s2p", "band_lo.s2p")


def merged(wide, band):
    """Both sweeps on one ascending grid, a point present in both kept once."""
    frequency = np.concatenate([wide.f, band.f])
    s = np.concatenate([wide.s, band.s])
    order = np.argsort(frequency, kind="stable")
    frequency, s = frequency[order], s[order]
    keep = np.concatenate([[True], np.diff(frequency) > 1e-9 * frequency[1:]])
    return frequency[keep], s[keep]


def range_figures(wide, band):
    try:
        require_step(band.f, BAND_STEP)
        require_step(wide.f, WIDE_STEP)
        s21 = magnitude_db(band.s[:, 1, 0])
        s11 = magnitude_db(band.s[:, 0, 0])
        frequency, s = merged(wide, band)
        mu = mu_load(s)
        lowest = band_min(frequency, mu, *STABILITY_BAND)
        return {
            "s21_min": band_min(band.f, s21, *BAND),
            "s11_max": band_max(band.f, s11, *BAND),
            "s21_spot": value_at(band.f, s21, SPOT, BAND_STEP),
            "mu_min": lowest,
            "mu_min_ghz": float(frequency[np.argmin(mu)] / 1e9),
            "mup_min": band_min(frequency, mu_source(s), *STABILITY_BAND),
        }
    except ValueError as error:
        raise GroundSplitError(str(error)) from error


def measure(folder):
    folder = Path(folder)
    result = {}
    for suffix in ("hi", "lo"):
        wide = read_two_port(folder / f"wide_{suffix}.s2p", *STABILITY_BAND)
        band = read_two_port(folder / f"band_{suffix}.s2p", *BAND)
        result[suffix] = range_figures(wide, band)
    high, low = result["hi"], result["lo"]
    return {
        "s21_hi_min_db": high["s21_min"],
        "s11_hi_max_db": high["s11_max"],
        "s11_lo_max_db": low["s11_max"],
        "step_4g_db": high["s21_spot"] - low["s21_spot"],
        "mu_hi_min": high["mu_min"],
        "mu_hi_min_ghz": high["mu_min_ghz"],
        "mu_lo_min": low["mu_min"],
        "mu_lo_min_ghz": low["mu_min_ghz"],
        "mup_hi_min": high["mup_min"],
        "mup_lo_min": low["mup_min"],
    }


# RUNS
CSV_COLUMNS = ("case", "corner", "s21_hi_min_db", "s11_hi_max_db", "s11_lo_max_db", "step_4g_db",
               "mu_hi_min", "mu_hi_min_ghz", "mu_lo_min", "mu_lo_min_ghz", "mup_hi_min", "mup_lo_min",
               "description", "core")


def prepare(case, corner_name, corner, core, core_path, args, osdi, models):
    folder = args.out / corner_name / f"case_{case.number:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    plan = case.plan()
    core_lines, core_ports = rewrite_core(core, plan)
    macro_lines, macro_pins = rewrite_macro(args.ip, core_ports, plan, case.pads())
    unknown = [pin for pin in macro_pins if pin not in BOARD and not pin.startswith("gnd_")]
    if unknown:
        raise GroundSplitError(f"the macro has pins the package bench does not drive: {', '.join(unknown)}")
    idle = sorted(set(case.leads) - {pin.removeprefix("gnd_") for pin in macro_pins})
    if idle:
        raise GroundSplitError(f"case {case.number} gives a lead to {', '.join(idle)}, which carries nothing")

    shutil.copyfile(args.ip / "ind_q10.spice", folder / "ind_q10.spice")
    (folder / "core.spice").write_text("\n".join(core_lines) + "\n")
    (folder / "macro.spice").write_text("\n".join(macro_lines) + "\n")
    (folder / "run.sp").write_text(deck(case, corner_name, corner, models, core_path, core.has_buffer_pin,
                                        macro_pins))
    write_spiceinit(folder, osdi)
    return folder


def run_case(folder):
    run_ngspice(folder, "run.sp", records=RECORDS)
    return measure(folder)


def print_table(rows):
    print("| case | corner | S21 hi min (dB) | S11 hi max (dB) | S11 lo max (dB) | step 4 GHz (dB) "
          "| Mu hi min (at GHz) | Mu lo min (at GHz) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['case']} | {row['corner']} | {row['s21_hi_min_db']:.2f} | {row['s11_hi_max_db']:.2f} "
              f"| {row['s11_lo_max_db']:.2f} | {row['step_4g_db']:.2f} "
              f"| {row['mu_hi_min']:.3f} ({row['mu_hi_min_ghz']:.2f}) "
              f"| {row['mu_lo_min']:.3f} ({row['mu_lo_min_ghz']:.2f}) |")


def main():
    parser = argparse.ArgumentParser(description="Dewal's extracted core in the package with its grounds split")
    parser.add_argument("--corner", action="append", default=[], help="corner name from the limits file")
    parser.add_argument("--case", action="append", type=int, default=[],
                        help=f"case number, all of {min(CASES)} to {max(CASES)} by default")
    parser.add_argument("--jobs", type=int, default=2, help=f"ngspice runs at once, at most {MAX_JOBS}")
    parser.add_argument("--core", type=Path, default=CORE, help="extracted dewal_core netlist")
    parser.add_argument("--ip", type=Path, default=ROOT / "ip", help="folder with the macro's SPICE files")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for decks, runs and the CSV")
    parser.add_argument("--list", action="store_true", help="print the cases and the ground groups and stop")
    args = parser.parse_args()

    try:
        if args.list:
            for case in CASES.values():
                print(f"case {case.number:2d}: {case.description}")
            for group, text in GROUPS.items():
                print(f"group {group}: {text}")
            return 0
        if not args.corner:
            raise SimulationError("give at least one --corner")
        if not 1 <= args.jobs <= MAX_JOBS:
            raise SimulationError(f"--jobs must lie between 1 and {MAX_JOBS}")
        numbers = args.case or sorted(CASES)
        unknown = [str(number) for number in numbers if number not in CASES]
        if unknown:
            raise SimulationError(f"unknown case {', '.join(unknown)}")
        corners = read_corners(LIMITS)
        unknown = [name for name in args.corner if name not in corners]
        if unknown:
            raise SimulationError(f"unknown corner {', '.join(unknown)}, the limits file has {', '.join(corners)}")

        args.ip = args.ip.resolve()
        args.out = args.out.resolve()
        core_path = args.core.resolve()
        check_extracted_core(core_path)
        core = read_core(core_path)
        counts = classify(core, buffer_bypass_size(args.ip))
        digest = hashlib.sha256(core_path.read_bytes()).hexdigest()[:12]
        print(f"core {core_path} ({digest}), ports {' '.join(core.ports)}")
        print("ground terminals: " + ", ".join(f"{group} {count}" for group, count in counts.items() if count))
        if core.has_buffer_pin:
            print(f"the buffer split is in the core: {BUFFER_PIN} takes the buffer's ground, "
                  "and its decoupling block replaces the external 30 pF")

        osdi, models = kit_paths()
        jobs = [(CASES[number], name) for number in numbers for name in args.corner]
        folders = [prepare(case, name, corners[name], core, core_path, args, osdi, models) for case, name in jobs]

        started = time.monotonic()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run_case, folder) for folder in folders]
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        wall = time.monotonic() - started
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

        rows, failures = [], []
        for (case, name), folder, future in zip(jobs, folders, futures):
            try:
                figures = future.result()
            except (SimulationError, InputError, GroundSplitError) as error:
                failures.append(f"case {case.number} at {name}: {error}")
                continue
            rows.append({"case": str(case.number), "corner": name, **figures,
                         "description": case.description, "core": f"{core_path} ({digest})"})

        print_table(rows)
        print(f"{len(folders)} runs, {wall:.0f} s wall and {cpu:.0f} s of ngspice CPU with {args.jobs} job(s)")
        if failures:
            raise SimulationError("runs failed, no CSV written:\n  " + "\n  ".join(failures))
        args.out.mkdir(parents=True, exist_ok=True)
        csv_path = args.out / "ground_split.csv"
        write_csv(csv_path, CSV_COLUMNS, rows)
        print(f"figures written to {csv_path}")
    except (SimulationError, InputError, GroundSplitError, OSError) as error:
        print(f"ground_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
