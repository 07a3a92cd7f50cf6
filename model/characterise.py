#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.data import MeasError, read_table  # noqa: E402
from meas.figures import bandpass  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "model"))
import codemap  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "ccta.osdi")
CODE = 26                     # the 1 MHz, Q = 1 code on both DACs
IB_PIN = 5e-6                 # IB2 and IB3 from the bias block
TAIL_SWEEP = (0.5e-6, 250e-6)  # past the top code, where the Q search takes one tail
TAIL_STEPS = 80
FIT_RANGE = (0.6e-6, 100e-6)   # codes 1 to 127 with margin
EVEN_STEP = 20e-3              # input step of the even-order sweep, clear of the solver tolerance
EVEN_TAIL_STEPS = 16           # coarser than the Gm sweep, because every point needs gmin stepping at ff_hot
SECANT_STEPS = 12
Q_TOLERANCE = 1e-3


class BenchError(Exception):
    pass


# DECK RUNNER

def run_deck(folder, name, text, outputs):
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    result = subprocess.run(["ngspice", "-b", path, "-o", log], cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                            stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text_log = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in text_log.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "singular matrix" in line.lower() \
                or "simulation(s) aborted" in line.lower() or "timestep too small" in line.lower():
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    tables = {}
    for output in outputs:
        file = os.path.join(folder, output)
        if not os.path.isfile(file):
            raise BenchError(f"{name}: {output} was not written, see {log}")
        tables[output] = read_table(file)
    return tables


def read_values(path):
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) % 2:
        raise BenchError(f"{path}: odd number of fields")
    values = {}
    for name, value in zip(fields[0::2], fields[1::2]):
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"{path}: {name} is not a number ({value})") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{path}: {name} is not finite")
    return values


def control(body, osdi=False):
    lines = [".control"]
    if osdi:
        lines.append(f"pre_osdi {OSDI}")
    lines += ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", body.strip(), ".endc", ".end", ""]
    return "\n".join(lines)


# FILTER DECKS

def filter_deck(title, core_lines, parameters, osdi):
    include = "\n".join(f".include {ROOT}/spice/{name}.spice" for name in ("splitter", "idac", "bias"))
    return f"""kulbiquad model: {title}
.include {os.environ['SIGNOFF_HEADER']}
{include}
{core_lines}
.include {ROOT}/spice/filter.spice
.param en1=0 en2=1 en3=0 code1={CODE} code2={CODE} {parameters}
VDD vdd 0 {{vdd}}
.include {ROOT}/benches/fixture.inc
.include {ROOT}/benches/static.inc
ISIG in cm dc 0 ac 1
""" + control("""
op
let is1 = i(v.xdut.xcore.vpis1)
let is2 = i(v.xdut.xcore.vpis2)
echo "vcm $&v(xdut.vcm) va $&v(xdut.xcore.a) vb $&v(xdut.xcore.b) vout $&v(out) vx1 $&v(xdut.x1) vx2 $&v(xdut.x2) is1 $&is1 is2 $&is2" > NAME_op.txt
ac dec 100 100k 10meg
let hr = real(i(vout))
let hi = imag(i(vout))
wrdata NAME_ac.txt hr hi
""", osdi)


def model_core(params_file):
    pins = "VCM X1 XS1 ZP1 ON1 X2 XS2 ON2 ZP2 ZN2 OUT CA CB IS1 IS2 IB2 IB3 EN3 PDA CLAMP VDD VSS"
    return "\n".join([f".include {ROOT}/model/core_model.spice", f".include {params_file}",
                      f".subckt core {pins}", f"XMODEL {pins} core_model", ".ends core"])


def run_filter(folder, name, title, core_lines, parameters="", osdi=False):
    text = filter_deck(title, core_lines, parameters, osdi).replace("NAME_", name + "_")
    tables = run_deck(folder, name, text, [name + "_ac.txt"])
    table = tables[name + "_ac.txt"]
    gain = table["hr"] + 1j * table["hi"]
    try:
        f0, q, gain_db = bandpass(table["frequency"], gain)
    except MeasError as error:
        raise BenchError(f"{name}: {error}") from None
    return f0, q, gain_db, read_values(os.path.join(folder, name + "_op.txt"))


# OPEN-LOOP CHARACTERISATION

def ac_probe(source, name, f0, signals, sweep="lin 3 1k"):
    """One AC run driven from a single source, written to one file."""
    lines = [f"alter @{source}[acmag] = 1", f"ac {sweep} {f0}"]
    lines += [f"let {vector} = {expression}" for vector, expression in signals]
    lines += [f"wrdata {name} {' '.join(vector for vector, _ in signals)}",
              f"alter @{source}[acmag] = 0"]
    return "\n".join(lines)


def port_admittance(source, f0, transfer=None):
    signals = [("yr", f"-real(i({source}))"), ("yi", f"-imag(i({source}))")]
    if transfer:
        signals += [("tr", f"-real(i({transfer}))"), ("ti", f"-imag(i({transfer}))")]
    return ac_probe(source, f"y_{source[1:]}.txt", f0, signals)


def x_impedance(source, node, copy, f0):
    signals = [("zr", f"real(v({node}))"), ("zi", f"imag(v({node}))"),
               ("hr", f"real(i({copy}))"), ("hi", f"imag(i({copy}))")]
    return ac_probe(source, f"z_{node}.txt", f0, signals)


def tail_sweeps(ota):
    """Gm and even-order sweeps of one OTA, its tail stepped evenly in log IS."""
    low, high = (math.log(current) for current in TAIL_SWEEP)
    lines = []
    for steps, inputs, name, vectors in (
            (TAIL_STEPS, "-2m 2m 4m", "gm", [("ion", f"i(von{ota})"), ("vis", f"v(is{ota})")]),
            (EVEN_TAIL_STEPS, f"{-EVEN_STEP} {EVEN_STEP} {EVEN_STEP}", "even", [("ion", f"i(von{ota})")])):
        lines.append(f"dc VCTL{ota} {low:.6f} {high:.6f} {(high - low) / steps:.6f} VZP{ota} {inputs}")
        lines += [f"let {vector} = {expression}" for vector, expression in vectors]
        lines.append(f"wrdata {name}{ota}.txt {' '.join(vector for vector, _ in vectors)}")
    return "\n".join(lines)


def characterise_deck(op, f0):
    tails = "\n".join([tail_sweeps(1), tail_sweeps(2)])
    ports = "\n".join([port_admittance("vzp1", f0, "von1"), port_admittance("von1", f0),
                       port_admittance("vzp2", f0, "von2"), port_admittance("vzn2", f0),
                       port_admittance("vout", f0), port_admittance("von2", f0),
                       x_impedance("ix2", "x2", "vzn2", f0)])
    x_one = x_impedance("ix1", "x1", "vzp1", f0)
    return f"""kulbiquad model: open-loop characterisation of both conveyors of the core
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.param vcm={op['vcm']} vout={op['vout']} is1={op['is1']} is2={op['is2']} en3=0
VDD vdd 0 {{vdd}}
VVCM vcm 0 {{vcm}}
IIB2 vdd ib2 {IB_PIN}
IIB3 vdd ib3 {IB_PIN}
VPDA pda 0 0
VCLAMP clamp 0 0
VEN3 en3 0 {{en3*vdd}}
VCA ca 0 {{vcm}}
VCB cb 0 {{vcm}}

* CCTA1
* X1 is left to the conveyor alone, with a leak for when EN3 turns it off.
IX1 0 x1 dc 0 ac 0
RX1 x1 vcm 1G
VZP1 zp1 zq1 dc 0 ac 0
VQ1 zq1 0 {{vcm}}
VON1 on1 0 dc {{vcm}} ac 0
* The tail is an exponential of its control, so one linear DC sweep steps it evenly in log IS.
VCTL1 ctl1 0 {math.log(op['is1']):.6f}
BTAIL1 is1 0 I=exp(v(ctl1))

* CCTA2
IX2 0 x2 dc 0 ac 0
VZP2 zp2 zq2 dc 0 ac 0
VQ2 zq2 0 {{vcm}}
VZN2 zn2 0 dc {{vcm}} ac 0
VOUT out 0 dc {{vout}} ac 0
VON2 on2 0 dc {{vcm}} ac 0
VCTL2 ctl2 0 {math.log(op['is2']):.6f}
BTAIL2 is2 0 I=exp(v(ctl2))

XCORE vcm x1 x1 zp1 on1 x2 x2 on2 zp2 zn2 out ca cb is1 is2 ib2 ib3 en3 pda clamp vdd 0 core
""" + control(f"""
op

* GM AGAINST THE TAIL
{tails}

* OTA LINEAR RANGE
dc VZP1 -0.4 0.4 0.01
let ion = i(von1)
wrdata range1.txt ion
dc VZP2 -0.4 0.4 0.01
let ion = i(von2)
wrdata range2.txt ion

* CCTA2 COPIES AND X PORT
dc IX2 -16u 12u 0.25u
let izp = i(vzp2)
let izn = i(vzn2)
let izn2 = i(vout)
let vx = v(x2) - v(vcm)
wrdata copies2.txt izp izn izn2 vx

* PORT ADMITTANCES, CONVEYOR OF CCTA1 OFF
{ports}

* CCTA1 CONVEYOR, EN3 SET
alterparam en3=1
reset
op
dc IX1 -16u 12u 0.25u
let izp = i(vzp1)
let vx = v(x1) - v(vcm)
wrdata copies1.txt izp vx
{x_one}
""")


CHARACTERISE_OUTPUTS = ["gm1.txt", "gm2.txt", "even1.txt", "even2.txt", "range1.txt", "range2.txt", "copies1.txt", "copies2.txt",
                        "y_zp1.txt", "y_on1.txt", "y_zp2.txt", "y_zn2.txt", "y_out.txt", "y_on2.txt",
                        "z_x1.txt", "z_x2.txt"]


def admittance(table):
    """Admittance at 1 kHz and at f0, as complex numbers."""
    values = table["yr"] + 1j * table["yi"]
    if len(values) != 3:
        raise BenchError(f"admittance table has {len(values)} points, not 3")
    return values[0], values[-1]


def fit_gm(table):
    scale = table[next(iter(table))]
    half = len(scale) // 2
    if len(scale) != 2 * half or half < 10:
        raise BenchError("Gm sweep does not have two equal halves")
    if not np.allclose(scale[:half], scale[half:]):
        raise BenchError("Gm sweep halves are not at the same tail currents")
    tail = np.exp(scale[:half])
    current = table["ion"]
    # The first half is at ZP 2 mV below Y (vd = +2 mV), the second 2 mV above.
    gm = (current[:half] - current[half:]) / 4e-3
    if np.any(gm <= 0):
        raise BenchError("Gm is not positive over the whole tail sweep")
    # Weak inversion, square law, degeneration and a high-current term, fitted
    # for relative error on the code range. Beyond it the form is extrapolated
    # and its error logged.
    chosen = (tail >= FIT_RANGE[0]) & (tail <= FIT_RANGE[1])
    basis = np.column_stack([1 / tail, 1 / np.sqrt(tail), np.ones_like(tail), np.sqrt(tail)])
    terms = np.linalg.lstsq(basis[chosen] * gm[chosen, None], np.ones(int(chosen.sum())), rcond=None)[0]
    fitted = 1 / np.maximum(basis @ terms, 100)
    if np.any(fitted <= 0):
        raise BenchError("fitted Gm is not positive over the tail sweep")
    error = float(np.max(np.abs(fitted[chosen] / gm[chosen] - 1)))
    beyond = float(np.max(np.abs(fitted / gm - 1)))
    voltage = 0.5 * (table["vis"][:half] + table["vis"][half:])
    rtail, vtail = np.polyfit(tail[chosen], voltage[chosen], 1)
    return {"gm_a": terms[0], "gm_b": terms[1], "gm_r": terms[2], "gm_c": terms[3], "vtail": vtail, "rtail": -rtail}, (error, beyond), tail, gm


def fit_even(table):
    scale = table[next(iter(table))]
    third = len(scale) // 3
    if len(scale) != 3 * third or third < 10:
        raise BenchError("even-order sweep does not have three equal parts")
    if not (np.allclose(scale[:third], scale[third:2 * third]) and np.allclose(scale[:third], scale[2 * third:])):
        raise BenchError("even-order sweep parts are not at the same tail currents")
    tail = np.exp(scale[:third])
    # ZP steps up, so the first part is at vd = +EVEN_STEP and the last at -EVEN_STEP.
    high, rest, low = np.reshape(table["ion"], (3, third))
    slope = (high - low) / (2 * EVEN_STEP)
    if np.any(slope <= 0):
        raise BenchError("even-order sweep has a Gm that is not positive")
    h2 = (high + low - 2 * rest) / (2 * EVEN_STEP ** 2) / slope
    # Same kind of form as 1/Gm, fitted for absolute error because h2 changes
    # sign near code 15.
    chosen = (tail >= FIT_RANGE[0]) & (tail <= FIT_RANGE[1])
    basis = np.column_stack([1 / np.sqrt(tail), np.ones_like(tail), np.sqrt(tail), tail])
    scales = np.max(np.abs(basis[chosen]), axis=0)
    terms = np.linalg.lstsq(basis[chosen] / scales, h2[chosen], rcond=None)[0] / scales
    fitted = basis @ terms
    error = float(np.max(np.abs(fitted[chosen] - h2[chosen])))
    top = float(np.interp(math.log(FIT_RANGE[1]), np.log(tail), h2))
    return {"h2_a": terms[0], "h2_b": terms[1], "h2_c": terms[2], "h2_d": terms[3]}, error, top


def fit_range(table, tail, gm):
    scale = table[next(iter(table))]
    current = table["ion"]
    rest = float(np.interp(0.0, scale, current))
    saturated = 0.5 * (abs(current[0] - rest) + abs(current[-1] - rest))
    return {"kvl": saturated / tail, "vos": -rest / gm}


def fit_copies(table, names):
    scale = table[next(iter(table))]
    near = np.abs(scale) <= 2e-6
    values = {}
    for column, name in names:
        slope, offset = np.polyfit(scale[near], table[column][near], 1)
        values["alpha_" + name] = slope
        values["e" + name] = offset
    slope, offset = np.polyfit(scale[near], table["vx"][near], 1)
    values["rx"] = slope
    values["vox"] = offset
    # Class-A limit: the copy that follows I_X furthest stops at -ib times its gain.
    column, name = names[0]
    floor = (table[column][0] - values["e" + name]) / values["alpha_" + name]
    values["ib"] = -floor
    return values


def lag(transfer, omega):
    """Time constant of the single pole that gives the phase lag of a transfer."""
    if transfer.real <= 0:
        raise BenchError("transfer at f0 is not in phase with its DC value")
    return -math.atan2(transfer.imag, transfer.real) / omega


def characterise(folder, op, f0):
    tables = run_deck(folder, "characterise", characterise_deck(op, f0), CHARACTERISE_OUTPUTS)
    omega = 2 * math.pi * f0
    fits = {}
    one, two = {}, {}

    values, error, tail, gm = fit_gm(tables["gm1.txt"])
    one.update(values)
    fits["gm1_fit_error"], fits["gm1_error_to_250u"] = error
    one.update(fit_range(tables["range1.txt"], op["is1"], float(np.interp(op["is1"], tail, gm))))
    values, fits["h2_1_fit_error"], fits["h2_1_at_100u"] = fit_even(tables["even1.txt"])
    one.update(values)
    values, error, tail, gm = fit_gm(tables["gm2.txt"])
    two.update(values)
    fits["gm2_fit_error"], fits["gm2_error_to_250u"] = error
    two.update(fit_range(tables["range2.txt"], op["is2"], float(np.interp(op["is2"], tail, gm))))
    values, fits["h2_2_fit_error"], fits["h2_2_at_100u"] = fit_even(tables["even2.txt"])
    two.update(values)

    two.update(fit_copies(tables["copies2.txt"], [("izn", "zn"), ("izp", "zp"), ("izn2", "zn2")]))
    one.update(fit_copies(tables["copies1.txt"], [("izp", "zp")]))
    one.update({"alpha_zn": 0.0, "alpha_zn2": 0.0, "ezn": 0.0, "ezn2": 0.0})

    for target, port, table in [(one, "zp", "y_zp1.txt"), (one, "o", "y_on1.txt"),
                                (two, "zp", "y_zp2.txt"), (two, "zn", "y_zn2.txt"),
                                (two, "zn2", "y_out.txt"), (two, "o", "y_on2.txt")]:
        low, high = admittance(tables[table])
        target["g" + port] = low.real
        target["c" + port] = high.imag / omega
    # Excess phase at f0 as a single pole: the OTA's transfer with its output
    # held, and the copy that closes the loop against I_X.
    for target, table in [(one, "y_zp1.txt"), (two, "y_zp2.txt")]:
        transfer = tables[table]["tr"][-1] + 1j * tables[table]["ti"][-1]
        target["tp"] = lag(transfer, omega)
    for target, table, copy in [(one, "z_x1.txt", "alpha_zp"), (two, "z_x2.txt", "alpha_zn")]:
        impedance = tables[table]["zr"] + 1j * tables[table]["zi"]
        if len(impedance) != 3:
            raise BenchError(f"{table} has {len(impedance)} points, not 3")
        target["rx_ac"] = impedance[0].real
        target["lx"] = impedance[-1].imag / omega
        transfer = tables[table]["hr"][-1] + 1j * tables[table]["hi"][-1]
        target["tz"] = lag(transfer / target[copy], omega)
    return one, two, fits


# MODEL CARDS

CARD_KEYS = ["rx", "lx", "vox", "ib", "alpha_zp", "alpha_zn", "alpha_zn2", "gzp", "gzn", "gzn2",
             "czp", "czn", "czn2", "ezp", "ezn", "ezn2", "gm_a", "gm_b", "gm_r", "gm_c", "h2_a", "h2_b", "h2_c",
             "h2_d", "kvl", "vos", "go", "co",
             "vtail", "rtail", "tp", "tz"]
NON_NEGATIVE = ["tp", "tz", "lx", "gzp", "gzn", "gzn2", "czp", "czn", "czn2", "go", "co"]


def card(name, values, vdd):
    fields = []
    for key in CARD_KEYS:
        value = values.get(key, 0.0)
        if key in NON_NEGATIVE:
            value = max(value, 0.0)
        fields.append(f"{key}={value:.6g}")
    fields.append(f"ven={vdd / 2:.6g}")
    return f".model {name} ccta " + " ".join(fields)


def write_params(path, one, two, extra, vdd):
    lines = [card("ccta1_model", one, vdd), card("ccta2_model", two, vdd)]
    lines += [f".param {key}={value:.6g}" for key, value in extra.items()]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# NODE ADMITTANCES AT F0

def admittance_deck(core_lines, op, f0, osdi):
    probes = "\n".join(
        ac_probe(source, f"NAME_{node}.txt", f0,
                 [(f"a{node}r", "-real(i(va))"), (f"a{node}i", "-imag(i(va))"),
                  (f"b{node}r", "-real(i(vb))"), (f"b{node}i", "-imag(i(vb))")], sweep=f"lin 1 {f0}")
        for source, node in (("va", "a"), ("vb", "b")))
    return f"""kulbiquad model: admittance of the integrating nodes A and B at f0
.include {os.environ['SIGNOFF_HEADER']}
{core_lines}
.param vcm={op['vcm']} vout={op['vout']} va={op['va']} vb={op['vb']} is1={op['is1']} is2={op['is2']}
VDD vdd 0 {{vdd}}
VVCM vcm 0 {{vcm}}
IIB2 vdd ib2 {IB_PIN}
IIB3 vdd ib3 {IB_PIN}
VPDA pda 0 0
VCLAMP clamp 0 0
VEN3 en3 0 0
VA a 0 dc {{va}} ac 0
VB b 0 dc {{vb}} ac 0
VOUT out 0 {{vout}}
RX1 x1 vcm 1G
ITAIL1 is1 0 {{is1}}
ITAIL2 is2 0 {{is2}}
XCORE vcm x1 x1 b a x2 x2 x2 a b out a b is1 is2 ib2 ib3 en3 pda clamp vdd 0 core
""" + control(f"""
op
{probes}
""", osdi)


def node_matrix(folder, name, core_lines, op, f0, osdi):
    text = admittance_deck(core_lines, op, f0, osdi).replace("NAME_", name + "_")
    tables = run_deck(folder, name, text, [name + "_a.txt", name + "_b.txt"])
    a, b = tables[name + "_a.txt"], tables[name + "_b.txt"]
    return np.array([[a["aar"][0] + 1j * a["aai"][0], b["abr"][0] + 1j * b["abi"][0]],
                     [a["bar"][0] + 1j * a["bai"][0], b["bbr"][0] + 1j * b["bbi"][0]]])


def extra_admittance(transistor, model, f0):
    omega = 2 * math.pi * f0
    difference = transistor - model
    cxba = -0.5 * (difference[0, 1] + difference[1, 0]).imag / omega
    return {"cxa": difference[0, 0].imag / omega - cxba, "gxa": difference[0, 0].real,
            "cxb": difference[1, 1].imag / omega - cxba, "gxb": difference[1, 1].real,
            "cxba": cxba}


# Q SHIFT AT CONSTANT IS1 IS2

def q_at_ratio(folder, index, op, product, log_ratio):
    ratio = math.exp(log_ratio)
    name = f"qshift_{index}"
    body = "\n".join([f"alterparam ist1={math.sqrt(product * ratio):.6g}",
                      f"alterparam ist2={math.sqrt(product / ratio):.6g}", "reset",
                      "ac dec 100 100k 10meg", "let hr = real(i(vout))", "let hi = imag(i(vout))",
                      f"wrdata {name}.txt hr hi"])
    try:
        codemap.run(folder, name, codemap.deck(folder, {"op.vcm": op["vcm"], "op.vout": op["vout"]}, body,
                                                os.environ["SIGNOFF_HEADER"]),
                     [name + ".txt"])
    except codemap.MapError as error:
        raise BenchError(str(error)) from None
    table = read_table(os.path.join(folder, name + ".txt"))
    f0, q, _ = bandpass(table["frequency"], table["hr"] + 1j * table["hi"])
    return f0, q


def solve_q(folder, label, op, product, target, start):
    """Count-limited secant on the log of IS1/IS2 for a given Q."""
    points = []
    for step, log_ratio in enumerate(start):
        f0, q = q_at_ratio(folder, f"{label}_{step}", op, product, log_ratio)
        points.append((log_ratio, math.log(q / target), f0, q))
    for step in range(len(start), SECANT_STEPS):
        (x0, g0, _, _), (x1, g1, f1, q1) = points[-2], points[-1]
        if abs(q1 - target) < Q_TOLERANCE:
            return f1, q1, x1
        if g1 == g0:
            break
        x2 = x1 - g1 * (x1 - x0) / (g1 - g0)
        f0, q = q_at_ratio(folder, f"{label}_{step}", op, product, x2)
        points.append((x2, math.log(q / target), f0, q))
    x, _, f0, q = points[-1]
    if abs(q - target) >= Q_TOLERANCE:
        return None
    return f0, q, x


def qshift(folder, op, diagnostics):
    """The model core alone, as in the code map, with ideal tails and input."""
    product = op["is1"] * op["is2"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        low = pool.submit(solve_q, folder, "q1", op, product, 1.0, [0.0, 0.1])
        high = pool.submit(solve_q, folder, "q2", op, product, 2.0, [0.0, math.log(10.0)])
        low, high = low.result(), high.result()
    if low is None or high is None:
        diagnostics.write("qshift: the secant did not reach Q = 1 and Q = 2 within its step count\n")
        return None
    diagnostics.write(f"qshift: Q {low[1]:.4f} at IS1/IS2 {math.exp(low[2]):.4f}, f0 {low[0] / 1e3:.2f} kHz; "
                      f"Q {high[1]:.4f} at IS1/IS2 {math.exp(high[2]):.4f}, f0 {high[0] / 1e3:.2f} kHz\n")
    return abs(high[0] / low[0] - 1) * 100


# BENCH

def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            print(f"model: {key} is not set", file=sys.stderr)
            return 2
    if not os.path.isfile(OSDI):
        print(f"model: {OSDI} is missing, run make build", file=sys.stderr)
        return 2
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    params_file = os.path.join(folder, "model_params.spice")
    bare_file = os.path.join(folder, "model_params_bare.spice")
    diagnostics = open(os.path.join(folder, "model_bench.log"), "w")

    try:
        # TRANSISTOR FILTER
        transistor_core = f".include {os.environ['SIGNOFF_NETLIST']}"
        f0_tr, q_tr, gain_tr, op = run_filter(folder, "filter_tr", "transistor filter at the 1 MHz code",
                                              transistor_core)
        diagnostics.write(f"transistor: f0 {f0_tr / 1e3:.3f} kHz, Q {q_tr:.4f}, gain {gain_tr:.3f} dB, op {op}\n")

        # OPEN-LOOP CHARACTERISATION
        one, two, fits = characterise(folder, op, f0_tr)
        zero = {"cxa": 0.0, "gxa": 0.0, "cxb": 0.0, "gxb": 0.0, "cxba": 0.0}
        write_params(bare_file, one, two, zero, vdd)

        # NODE ADMITTANCES, TRANSISTOR AND BARE MODEL
        with ThreadPoolExecutor(max_workers=2) as pool:
            transistor = pool.submit(node_matrix, folder, "nodes_tr",
                                     f".include {os.environ['SIGNOFF_NETLIST']}", op, f0_tr, False)
            bare = pool.submit(node_matrix, folder, "nodes_model", model_core(bare_file), op, f0_tr, True)
            transistor, bare = transistor.result(), bare.result()
        extra = extra_admittance(transistor, bare, f0_tr)
        write_params(params_file, one, two, extra, vdd)

        # MODEL FILTER, AND WITHOUT THE EXTRA ADMITTANCES FOR THE RECORD
        with ThreadPoolExecutor(max_workers=2) as pool:
            model = pool.submit(run_filter, folder, "filter_model", "model filter at the 1 MHz code",
                                model_core(params_file), osdi=True)
            bare = pool.submit(run_filter, folder, "filter_bare", "model filter without extra admittances",
                               model_core(bare_file), osdi=True)
            f0_model, q_model, gain_model, _ = model.result()
            f0_bare = bare.result()[0]
        diagnostics.write(f"model without extra admittances: f0 {f0_bare / 1e3:.3f} kHz\n")
        diagnostics.write(f"model: f0 {f0_model / 1e3:.3f} kHz, Q {q_model:.4f}, gain {gain_model:.3f} dB\n")
    except (BenchError, MeasError, KeyError, ValueError) as error:
        diagnostics.write(f"error: {error}\n")
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Q SHIFT
    # A stretch figure, so a failure here is logged and leaves the figure out.
    try:
        shift = qshift(folder, op, diagnostics)
    except (BenchError, MeasError, KeyError, ValueError) as error:
        diagnostics.write(f"qshift: {error}\n")
        shift = None

    # PARAMETERS
    with open(os.path.join(folder, "model_params.txt"), "w") as handle:
        handle.write(f"corner {os.environ['SIGNOFF_CORNER']}\n")
        for label, values in (("ccta1", one), ("ccta2", two)):
            for key in CARD_KEYS + ["rx_ac"]:
                if key in values:
                    handle.write(f"{label}.{key} {values[key]:.6g}\n")
        for key, value in list(extra.items()) + list(fits.items()):
            handle.write(f"{key} {value:.6g}\n")
        for key in ("vcm", "va", "vb", "vout", "is1", "is2"):
            handle.write(f"op.{key} {op[key]:.6g}\n")
        handle.write(f"transistor.f0_khz {f0_tr / 1e3:.6g}\ntransistor.q {q_tr:.6g}\n"
                     f"transistor.gain_db {gain_tr:.6g}\nmodel.f0_khz {f0_model / 1e3:.6g}\n"
                     f"model.q {q_model:.6g}\nmodel.gain_db {gain_model:.6g}\n"
                     f"model_bare.f0_khz {f0_bare / 1e3:.6g}\n")

    print(f"f0_model_khz = {f0_model / 1e3:.6g}")
    print(f"f0_err_pct = {abs(f0_model / f0_tr - 1) * 100:.6g}")
    print(f"q_model = {q_model:.6g}")
    if shift is not None:
        print(f"qshift_pct = {shift:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
