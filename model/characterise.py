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

OSDI = os.path.join(ROOT, "build", "model", "ccta.osdi")
CODE = 26                      # the 1 MHz, Q = 1 code on both DACs
CHECK_CODES = [1, 2, 127]      # codes near 250 kHz and the top code, both DACs alike
QSHIFT_PAIRS = [(12, 12), (16, 9), (18, 8), (24, 6), (36, 4), (48, 3), (72, 2)]  # IS1 IS2 held at 144 units squared
TAIL_SWEEP = (0.5e-6, 250e-6)
TAIL_STEPS = 40
FIT_RANGE = (0.6e-6, 100e-6)   # codes 1 to 127 with margin
EVEN_STEP = 20e-3              # input step of the even-order sweep, clear of the solver tolerance
EVEN_TAIL_STEPS = 16           # coarser than the Gm sweep, because every point needs gmin stepping at ff_hot
RANGE_STEP = 0.4               # input of the large-signal sweep
AC_TAILS = 12                  # tails of the output conductance and pole runs, over the fit range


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

def filter_deck(title, core_lines, pairs, osdi):
    """The ac bench's deck, run at each code pair in turn; the operating point at the first."""
    include = "\n".join(f".include {ROOT}/spice/{name}.spice" for name in ("splitter", "idac", "bias"))
    code1, code2 = pairs[0]
    runs = []
    for index, (first, second) in enumerate(pairs):
        if index:
            runs += [f"alterparam code1={first}", f"alterparam code2={second}", "reset"]
        runs += ["ac dec 100 10k 10meg", "let hr = real(i(vout))", "let hi = imag(i(vout))",
                 f"wrdata NAME_ac{index}.txt hr hi", "destroy all"]
    return f"""kulbiquad model: {title}
.include {os.environ['SIGNOFF_HEADER']}
{include}
{core_lines}
.include {ROOT}/spice/filter.spice
.param en1=0 en2=1 en3=0 code1={code1} code2={code2} fine1=0 fine2=0
VDD vdd 0 {{vdd}}
.include {ROOT}/benches/fixture.inc
.include {ROOT}/benches/static.inc
ISIG in cm dc 0 ac 1
""" + control("""
op
let is1 = i(v.xdut.xcore.vpis1)
let is2 = i(v.xdut.xcore.vpis2)
let ib2 = i(v.xdut.xcore.vpib2)
let ib3 = i(v.xdut.xcore.vpib3)
echo "vcm $&v(xdut.vcm) va $&v(xdut.xcore.a) vb $&v(xdut.xcore.b) vout $&v(out) vx1 $&v(xdut.x1) vx2 $&v(xdut.x2) is1 $&is1 is2 $&is2 ib2 $&ib2 ib3 $&ib3" > NAME_op.txt
destroy all
""" + "\n".join(runs), osdi)


def model_core(params_file):
    pins = "VCM X1 XS1 ZP1 ON1 X2 XS2 ON2 ZP2 ZN2 OUT CA CB IS1 IS2 IB2 IB3 EN3 PDA CLAMP VDD VSS"
    return "\n".join([f".include {ROOT}/model/core_model.spice", f".include {params_file}",
                      f".subckt core {pins}", f"XMODEL {pins} core_model", ".ends core"])


def run_filter(folder, name, title, core_lines, pairs, osdi=False):
    """f0, Q and gain at f0 of each code pair, and the operating point of the first."""
    text = filter_deck(title, core_lines, pairs, osdi).replace("NAME_", name + "_")
    outputs = [f"{name}_ac{index}.txt" for index in range(len(pairs))]
    tables = run_deck(folder, name, text, outputs)
    results = []
    for output, pair in zip(outputs, pairs):
        table = tables[output]
        try:
            results.append(bandpass(table["frequency"], table["hr"] + 1j * table["hi"]))
        except MeasError as error:
            raise BenchError(f"{name}, codes {pair}: {error}") from None
    return results, read_values(os.path.join(folder, name + "_op.txt"))


# OPEN-LOOP CHARACTERISATION

def ac_probe(source, name, f0, signals, sweep="lin 3 1k"):
    """One AC run driven from a single source, written to one file."""
    lines = [f"alter @{source}[acmag] = 1", f"ac {sweep} {f0}"]
    lines += [f"let {vector} = {expression}" for vector, expression in signals]
    lines += [f"wrdata {name} {' '.join(vector for vector, _ in signals)}",
              f"alter @{source}[acmag] = 0"]
    return "\n".join(lines)


def port_admittance(source, f0):
    signals = [("yr", f"-real(i({source}))"), ("yi", f"-imag(i({source}))")]
    return ac_probe(source, f"y_{source[1:]}.txt", f0, signals)


def x_impedance(source, node, copy, f0, zp_copy=None):
    signals = [("zr", f"real(v({node}))"), ("zi", f"imag(v({node}))"),
               ("hr", f"real(i({copy}))"), ("hi", f"imag(i({copy}))")]
    if zp_copy:
        signals += [("zpr", f"real(i({zp_copy}))"), ("zpi", f"imag(i({zp_copy}))")]
    return ac_probe(source, f"z_{node}.txt", f0, signals)


def tail_sweeps(ota):
    """Gm, even-order and large-signal sweeps of one OTA, its tail stepped evenly in log IS."""
    low, high = (math.log(current) for current in TAIL_SWEEP)
    lines = []
    for steps, inputs, name, vectors in (
            (TAIL_STEPS, "-2m 2m 4m", "gm", [("ion", f"i(von{ota})"), ("vis", f"v(is{ota})")]),
            (EVEN_TAIL_STEPS, f"{-EVEN_STEP} {EVEN_STEP} {EVEN_STEP}", "even", [("ion", f"i(von{ota})")]),
            (EVEN_TAIL_STEPS, f"{-RANGE_STEP} {RANGE_STEP} {2 * RANGE_STEP}", "range", [("ion", f"i(von{ota})")])):
        lines.append(f"dc VCTL{ota} {low:.6f} {high:.6f} {(high - low) / steps:.6f} VZP{ota} {inputs}")
        lines += [f"let {vector} = {expression}" for vector, expression in vectors]
        lines.append(f"wrdata {name}{ota}.txt {' '.join(vector for vector, _ in vectors)}")
    return "\n".join(lines)


def ac_tails():
    return np.geomspace(FIT_RANGE[0], FIT_RANGE[1], AC_TAILS)


def tail_ac():
    """OTA transfer and output admittance of both OTAs at each tail of the AC runs."""
    lines = []
    for index, tail in enumerate(ac_tails()):
        lines += [f"alter @vctl1[dc] = {math.log(tail):.6f}", f"alter @vctl2[dc] = {math.log(tail):.6f}"]
        for source, name in (("vzp", "otf"), ("von", "oty")):
            lines += [f"alter @{source}1[acmag] = 1", f"alter @{source}2[acmag] = 1", "ac dec 10 1k 10meg",
                      "let y1r = -real(i(von1))", "let y1i = -imag(i(von1))",
                      "let y2r = -real(i(von2))", "let y2i = -imag(i(von2))",
                      "let f1r = real(i(vzp1))", "let f1i = imag(i(vzp1))",
                      "let f2r = real(i(vzp2))", "let f2i = imag(i(vzp2))",
                      f"wrdata {name}_{index}.txt y1r y1i y2r y2i f1r f1i f2r f2i", "destroy all",
                      f"alter @{source}1[acmag] = 0", f"alter @{source}2[acmag] = 0"]
    return "\n".join(lines)


def characterise_deck(op, f0):
    tails = "\n".join([tail_sweeps(1), tail_sweeps(2)])
    ports = "\n".join([port_admittance("vzp1", f0), port_admittance("vzp2", f0), port_admittance("vzn2", f0),
                       port_admittance("vout", f0), x_impedance("ix2", "x2", "vzn2", f0, "vzp2")])
    x_one = x_impedance("ix1", "x1", "vzp1", f0)
    return f"""kulbiquad model: open-loop characterisation of both conveyors of the core
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.param vcm={op['vcm']} vout={op['vout']} is1={op['is1']} is2={op['is2']}
VDD vdd 0 {{vdd}}
VVCM vcm 0 {{vcm}}
IIB2 vdd ib2 {op['ib2']:.6g}
IIB3 vdd ib3 {op['ib3']:.6g}
VPDA pda 0 0
VCLAMP clamp 0 0
VEN3 en3 0 0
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

* GM, EVEN ORDER AND LARGE SIGNAL AGAINST THE TAIL
{tails}

* CCTA2 COPIES AND X PORT
dc IX2 -16u 12u 0.5u
let izp = i(vzp2)
let izn = i(vzn2)
let izn2 = i(vout)
let vx = v(x2) - v(vcm)
wrdata copies2.txt izp izn izn2 vx

* PORT ADMITTANCES, CONVEYOR OF CCTA1 OFF
{ports}

* OTA TRANSFER AND OUTPUT ADMITTANCE AGAINST THE TAIL
{tail_ac()}
alter @vctl1[dc] = {math.log(op['is1']):.6f}
alter @vctl2[dc] = {math.log(op['is2']):.6f}

* CCTA1 CONVEYOR, EN3 SET
alter @ven3[dc] = {os.environ['SIGNOFF_VDD']}
op
dc IX1 -16u 12u 0.5u
let izp = i(vzp1)
let vx = v(x1) - v(vcm)
wrdata copies1.txt izp vx
{x_one}
""")


CHARACTERISE_OUTPUTS = (["gm1.txt", "gm2.txt", "even1.txt", "even2.txt", "range1.txt", "range2.txt",
                         "copies1.txt", "copies2.txt", "y_zp1.txt", "y_zp2.txt", "y_zn2.txt", "y_out.txt",
                         "z_x1.txt", "z_x2.txt"]
                        + [f"{name}_{index}.txt" for name in ("otf", "oty") for index in range(AC_TAILS)])


def admittance(table):
    """Admittance at 1 kHz and at f0, as complex numbers."""
    values = table["yr"] + 1j * table["yi"]
    if len(values) != 3:
        raise BenchError(f"admittance table has {len(values)} points, not 3")
    return values[0], values[-1]


def relative_fit(basis, values, chosen):
    """Least squares of values on the basis columns, for relative error over the chosen points."""
    terms = np.linalg.lstsq(basis[chosen] / values[chosen, None], np.ones(int(chosen.sum())), rcond=None)[0]
    fitted = basis @ terms
    return terms, fitted, float(np.max(np.abs(fitted[chosen] / values[chosen] - 1)))


def fit_gm(table):
    """Gm terms, then the tail, Gm, output at zero input and IS pin voltage of each point."""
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
    terms, resistance, error = relative_fit(basis, 1 / gm, chosen)
    fitted = 1 / np.maximum(resistance, 100)
    if np.any(fitted <= 0):
        raise BenchError("fitted Gm is not positive over the tail sweep")
    beyond = float(np.max(np.abs(fitted / gm - 1)))
    rest = 0.5 * (current[:half] + current[half:])
    voltage = 0.5 * (table["vis"][:half] + table["vis"][half:])
    values = {"gm_a": terms[0], "gm_b": terms[1], "gm_r": terms[2], "gm_c": terms[3]}
    return values, (error, beyond), {"tail": tail, "gm": gm, "rest": rest, "voltage": voltage}


def fit_tail_voltage(sweep):
    """IS pin voltage: the half tails' gate-source voltage below Y, from weak inversion to the square law."""
    tail, voltage = sweep["tail"], sweep["voltage"]
    chosen = (tail >= FIT_RANGE[0]) & (tail <= FIT_RANGE[1])
    if chosen.sum() < 8:
        raise BenchError("IS pin sweep has fewer than 8 points on the code range")
    if np.any(np.diff(voltage[chosen]) >= 0):
        raise BenchError("IS pin voltage does not fall as the tail rises")
    basis = np.column_stack([np.ones_like(tail), -np.log(tail / 1e-6), -np.sqrt(tail), -tail])
    terms = np.linalg.lstsq(basis[chosen], voltage[chosen], rcond=None)[0]
    error = float(np.max(np.abs(basis[chosen] @ terms - voltage[chosen])))
    return {"vis_0": terms[0], "vis_n": terms[1], "vis_s": terms[2], "vis_r": terms[3]}, error


def fit_offset(sweep):
    """Output imbalance at zero input against the tail, fitted for error in input offset."""
    tail, gm, rest = sweep["tail"], sweep["gm"], sweep["rest"]
    chosen = (tail >= FIT_RANGE[0]) & (tail <= FIT_RANGE[1])
    imbalance = -rest
    basis = np.column_stack([np.ones_like(tail), np.sqrt(tail), tail, tail * tail])
    scales = np.max(np.abs(basis[chosen] / gm[chosen, None]), axis=0)
    terms = np.linalg.lstsq(basis[chosen] / gm[chosen, None] / scales, imbalance[chosen] / gm[chosen],
                            rcond=None)[0] / scales
    error = float(np.max(np.abs((basis[chosen] @ terms - imbalance[chosen]) / gm[chosen])))
    return {"io_a": terms[0], "io_b": terms[1], "io_c": terms[2], "io_d": terms[3]}, error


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


def fit_range(table):
    """kvl against the tail: the odd part of the output at +-RANGE_STEP over IS.

    Where RANGE_STEP steers the whole tail this is the saturated output. At
    high tails it steers less than the whole tail, and kvl falls with it.
    """
    scale = table[next(iter(table))]
    half = len(scale) // 2
    if len(scale) != 2 * half or half < 8:
        raise BenchError("large-signal sweep does not have two equal halves")
    if not np.allclose(scale[:half], scale[half:]):
        raise BenchError("large-signal sweep halves are not at the same tail currents")
    tail = np.exp(scale[:half])
    # ZP steps up, so the first half is at vd = +RANGE_STEP.
    kvl = 0.5 * (table["ion"][:half] - table["ion"][half:]) / tail
    if np.any(kvl <= 0):
        raise BenchError("large-signal output is not positive at every tail")
    chosen = (tail >= FIT_RANGE[0]) & (tail <= FIT_RANGE[1])
    basis = np.column_stack([np.ones_like(tail), np.sqrt(tail), tail])
    terms, _, error = relative_fit(basis, kvl, chosen)
    return {"kvl_a": terms[0], "kvl_b": terms[1], "kvl_c": terms[2]}, error, kvl


def fit_output(tails, transfers, admittances, feedthroughs, frequencies, f0_op, tail_op):
    """go, the mirror pole tp and the ZP to ON capacitance against the tail.

    Each list holds one row per tail of the complex response at frequencies:
    the OTA transfer with ON held, the ON admittance with ZP held, and the
    current into ZP for the same ON drive. The feedthrough is taken out of the
    transfer, as the model carries it as a capacitance of its own. The pole
    is read at f0_op Gm(IS)/Gm(IS_op), where the equal-code filter sits, and
    go at the lowest frequency.
    """
    tails = np.asarray(tails)
    if not (len(transfers) == len(admittances) == len(feedthroughs) == len(tails)) or len(tails) < 5:
        raise BenchError("output runs do not cover the tails")
    gm = np.array([row[0].real for row in transfers])
    if np.any(gm <= 0):
        raise BenchError("OTA transfer is not positive at the lowest frequency")
    gm_op = float(np.exp(np.interp(math.log(tail_op), np.log(tails), np.log(gm))))
    log_frequency = np.log(frequencies)
    poles, conductance, capacitance, feedthrough = [], [], [], []
    for tail, transfer, admittance_row, coupling, conductance_low in zip(
            tails, transfers, admittances, feedthroughs, gm):
        frequency = f0_op * conductance_low / gm_op
        omega = 2 * math.pi * frequency
        if not frequencies[0] < frequency < frequencies[-1]:
            raise BenchError(f"filter f0 at {tail:.3g} A is outside the AC sweep")
        # The single-pole lag at each frequency is interpolated, which is
        # exact for one pole where the phase is not.
        above = int(np.searchsorted(frequencies, frequency))
        near = slice(above - 1, above + 1)
        own = transfer[near] + 1j * coupling[near].imag
        if np.any(own.real <= 0):
            raise BenchError("OTA transfer is not in phase with its DC value")
        lags = -own.imag / own.real / (2 * np.pi * frequencies[near])
        poles.append(float(np.interp(math.log(frequency), log_frequency[near], lags)))
        conductance.append(admittance_row[0].real)
        capacitance.append(np.interp(math.log(frequency), log_frequency, admittance_row.imag) / omega)
        feedthrough.append(np.interp(math.log(frequency), log_frequency, coupling.imag) / omega)
    poles, conductance = np.array(poles), np.array(conductance)
    if np.any(poles <= 0) or np.any(conductance <= 0):
        raise BenchError("OTA pole or output conductance is not positive at every tail")
    chosen = np.ones(len(tails), dtype=bool)
    go_terms, _, go_error = relative_fit(
        np.column_stack([tails, np.sqrt(tails), np.ones_like(tails), tails * tails]), conductance, chosen)
    tp_terms, _, tp_error = relative_fit(
        np.column_stack([1 / tails, 1 / np.sqrt(tails), np.ones_like(tails), tails]), poles, chosen)

    def at_op(values):
        return float(np.interp(math.log(tail_op), np.log(tails), values))

    cf = at_op(feedthrough)
    values = {"go_a": go_terms[0], "go_b": go_terms[1], "go_c": go_terms[2], "go_d": go_terms[3],
              "tp_a": tp_terms[0], "tp_b": tp_terms[1], "tp_c": tp_terms[2], "tp_d": tp_terms[3],
              "cf": cf, "co": at_op(capacitance) - cf}
    return values, go_error, tp_error, {"tail": tails, "go": conductance, "tp": poles}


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


def loop_inductance(impedance, omega):
    """L and its parallel R that give the X impedance above its DC value at one frequency."""
    if impedance.imag <= 0:
        raise BenchError("X impedance is not inductive at f0")
    magnitude = abs(impedance) ** 2
    resistance = magnitude / impedance.real if impedance.real > 0 else 1e9
    return magnitude / (impedance.imag * omega), min(resistance, 1e9)


def lag(transfer, omega):
    """Time constant of the single pole that gives the phase lag of a transfer."""
    if transfer.real <= 0:
        raise BenchError("transfer at f0 is not in phase with its DC value")
    return -math.atan2(transfer.imag, transfer.real) / omega


def ac_rows(tables, name, column):
    rows = []
    for index in range(AC_TAILS):
        table = tables[f"{name}_{index}.txt"]
        rows.append(table[column + "r"] + 1j * table[column + "i"])
    frequencies = tables[f"{name}_0.txt"]["frequency"]
    if any(len(row) != len(frequencies) for row in rows):
        raise BenchError(f"{name} runs do not share one frequency sweep")
    return rows, frequencies


def characterise(folder, op, f0):
    tables = run_deck(folder, "characterise", characterise_deck(op, f0), CHARACTERISE_OUTPUTS)
    omega = 2 * math.pi * f0
    fits = {}
    one, two = {}, {}

    # TRANSCONDUCTORS
    for label, target, tail_op in (("1", one, op["is1"]), ("2", two, op["is2"])):
        values, error, sweep = fit_gm(tables[f"gm{label}.txt"])
        target.update(values)
        fits[f"gm{label}_fit_error"], fits[f"gm{label}_error_to_250u"] = error
        values, fits[f"vis{label}_fit_error_v"] = fit_tail_voltage(sweep)
        target.update(values)
        values, fits[f"vos{label}_fit_error_v"] = fit_offset(sweep)
        target.update(values)
        values, fits[f"kvl{label}_fit_error"], _ = fit_range(tables[f"range{label}.txt"])
        target.update(values)
        values, fits[f"h2_{label}_fit_error"], fits[f"h2_{label}_at_100u"] = fit_even(tables[f"even{label}.txt"])
        target.update(values)
        transfers, frequencies = ac_rows(tables, "otf", f"y{label}")
        admittances, _ = ac_rows(tables, "oty", f"y{label}")
        feedthroughs, _ = ac_rows(tables, "oty", f"f{label}")
        values, fits[f"go{label}_fit_error"], fits[f"tp{label}_fit_error"], points = fit_output(
            ac_tails(), transfers, admittances, feedthroughs, frequencies, f0, tail_op)
        target.update(values)
        for tail, conductance, pole in zip(points["tail"], points["go"], points["tp"]):
            fits[f"ccta{label}.go_at_{tail * 1e6:.3g}u"] = conductance
            fits[f"ccta{label}.tp_at_{tail * 1e6:.3g}u"] = pole

    # CONVEYORS
    two.update(fit_copies(tables["copies2.txt"], [("izn", "zn"), ("izp", "zp"), ("izn2", "zn2")]))
    one.update(fit_copies(tables["copies1.txt"], [("izp", "zp")]))
    one.update({"alpha_zn": 0.0, "alpha_zn2": 0.0, "ezn": 0.0, "ezn2": 0.0, "gzn": 0.0, "gzn2": 0.0,
                "czn": 0.0, "czn2": 0.0})
    for target, port, table in [(one, "zp", "y_zp1.txt"), (two, "zp", "y_zp2.txt"),
                                (two, "zn", "y_zn2.txt"), (two, "zn2", "y_out.txt")]:
        low, high = admittance(tables[table])
        target["g" + port] = low.real
        target["c" + port] = high.imag / omega
    # The ZP pins were measured with ON held, so their capacitance holds the
    # feedthrough that the model carries apart.
    for target in (one, two):
        target["czp"] -= target["cf"]
    # Excess phase of the copy that closes each loop against I_X, as a single pole at f0.
    for target, table, copy in [(one, "z_x1.txt", "alpha_zp"), (two, "z_x2.txt", "alpha_zn")]:
        impedance = tables[table]["zr"] + 1j * tables[table]["zi"]
        if len(impedance) != 3:
            raise BenchError(f"{table} has {len(impedance)} points, not 3")
        target["rx_ac"] = impedance[0].real
        target["lx"], target["rxp"] = loop_inductance(impedance[-1] - target["rx_ac"], omega)
        transfer = tables[table]["hr"][-1] + 1j * tables[table]["hi"][-1]
        target["tz"] = lag(transfer / target[copy], omega)
    # ccta2's ZP copy runs through the PMOS inversion mirror as well, so it
    # lags its ZN copies. The damping loop of node A closes through it.
    one["tzp"] = 0.0
    transfer = tables["z_x2.txt"]["zpr"][-1] + 1j * tables["z_x2.txt"]["zpi"][-1]
    two["tzp"] = lag(transfer / two["alpha_zp"], omega) - two["tz"]
    return one, two, fits


# MODEL CARDS

CARD_KEYS = ["rx", "lx", "rxp", "vox", "ib", "alpha_zp", "alpha_zn", "alpha_zn2", "gzp", "gzn", "gzn2",
             "czp", "czn", "czn2", "ezp", "ezn", "ezn2", "gm_a", "gm_b", "gm_r", "gm_c", "h2_a", "h2_b", "h2_c",
             "h2_d", "kvl_a", "kvl_b", "kvl_c", "io_a", "io_b", "io_c", "io_d", "go_a", "go_b", "go_c", "go_d", "co", "cf",
             "tp_a", "tp_b", "tp_c", "tp_d", "vis_0", "vis_n", "vis_s", "vis_r", "tz", "tzp"]
NON_NEGATIVE = ["tz", "tzp", "lx", "gzp", "gzn", "gzn2", "czp", "czn", "czn2", "co", "cf"]


def card(name, values, vdd):
    fields = []
    for key in CARD_KEYS:
        if key not in values:
            raise BenchError(f"{name}: no {key} from the characterisation")
        value = values[key]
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


def output_conductance(values, tail):
    return max(values["go_a"] * tail + values["go_b"] * math.sqrt(tail) + values["go_c"]
               + values["go_d"] * tail * tail, 0.0)


# NODE ADMITTANCES AT F0

def admittance_deck(op, f0):
    signals = []
    for node in ("a", "b", "c"):
        signals += [(f"{node}r", f"-real(i(v{node}))"), (f"{node}i", f"-imag(i(v{node}))")]
    probes = "\n".join(ac_probe(f"v{node}", f"nodes_{node}.txt", f0, signals, sweep=f"lin 1 {f0}")
                       for node in ("a", "b", "c"))
    units = "\n".join(f"XC{index} c 0 sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75" for index in range(8))
    return f"""kulbiquad model: admittance of the integrating nodes A and B at f0
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.param vcm={op['vcm']} vout={op['vout']} va={op['va']} vb={op['vb']} vx2={op['vx2']}
VDD vdd 0 {{vdd}}
VVCM vcm 0 {{vcm}}
IIB2 vdd ib2 {op['ib2']:.6g}
IIB3 vdd ib3 {op['ib3']:.6g}
VPDA pda 0 0
VCLAMP clamp 0 0
VEN3 en3 0 0
VOUT out 0 {{vout}}
RX1 x1 vcm 1G
ITAIL1 is1 0 {op['is1']:.6g}
ITAIL2 is2 0 {op['is2']:.6g}

* NODES
* A and B are driven in turn with the other held. ON2 is held at the X2
* voltage apart from X2, so the damping loop through ccta2's conveyor is open
* and neither node sees a transconductance of its own.
VA a 0 dc {{va}} ac 0
VB b 0 dc {{vb}} ac 0
VON2 on2 0 dc {{vx2}} ac 0
IX2 0 x2 dc 0
RX2 x2 vcm 1G
XCORE vcm x1 x1 b a x2 x2 on2 a b out a b is1 is2 ib2 ib3 en3 pda clamp vdd 0 core

* ONE INTEGRATING CAPACITOR, AS IN THE MODEL CORE
VC c 0 dc {{vcm}} ac 0
{units}
""" + control(f"""
op
{probes}
""")


def node_matrix(folder, op, f0):
    """Admittances of A and B at f0 with every terminal held, and of one capacitor of eight units."""
    tables = run_deck(folder, "nodes", admittance_deck(op, f0), ["nodes_a.txt", "nodes_b.txt", "nodes_c.txt"])

    def value(drive, sense):
        table = tables[f"nodes_{drive}.txt"]
        return complex(table[sense + "r"][0], table[sense + "i"][0])

    matrix = np.array([[value("a", "a"), value("b", "a")], [value("a", "b"), value("b", "b")]])
    return matrix, value("c", "c")


def extra_admittance(matrix, capacitor, one, two, op, f0):
    """Node admittances not carried by the pins of either CCTA model or by the capacitors.

    matrix[i][j] is the current into node i for 1 V at node j. With the loops
    open, the current into B from A is coupling alone, so it gives the B to A
    capacitance, less ccta1's own ZP to ON capacitance. The pin admittances of
    the cards, with go at the operating tail, and the capacitor are taken off
    the node's own admittance.
    """
    omega = 2 * math.pi * f0
    if capacitor.imag <= 0:
        raise BenchError("integrating capacitor does not read as a capacitance")
    cxba = -matrix[1, 0].imag / omega - one["cf"]
    own_a = (output_conductance(one, op["is1"]) + two["gzp"]
             + 1j * omega * (one["co"] + one["cf"] + two["czp"] + two["cf"])) + capacitor
    own_b = one["gzp"] + two["gzn"] + 1j * omega * (one["czp"] + one["cf"] + two["czn"]) + capacitor
    extra_a = matrix[0, 0] - own_a
    extra_b = matrix[1, 1] - own_b
    return {"cxa": extra_a.imag / omega - cxba, "gxa": extra_a.real,
            "cxb": extra_b.imag / omega - cxba, "gxb": extra_b.real, "cxba": cxba}


# Q SHIFT AT CONSTANT IS1 IS2

def qshift(results):
    """f0 shift from the equal-code pair to Q = 2, or to the highest Q that the pairs reach.

    results hold (f0, Q) of QSHIFT_PAIRS in order. Q = 2 is interpolated on
    log Q between the two pairs that straddle it, never beyond the last pair.
    """
    if len(results) < 2:
        raise BenchError("Q shift needs at least two code pairs")
    f0_base = results[0][0]
    for (f0_low, q_low), (f0_high, q_high) in zip(results, results[1:]):
        if q_high <= q_low:
            raise BenchError("Q does not rise along the code pairs")
        if q_high >= 2:
            share = (math.log(2) - math.log(q_low)) / (math.log(q_high) - math.log(q_low))
            f0 = math.exp(math.log(f0_low) + share * (math.log(f0_high) - math.log(f0_low)))
            return abs(f0 / f0_base - 1) * 100, 2.0
    f0, q = results[-1]
    return abs(f0 / f0_base - 1) * 100, q


def error_pct(model, transistor):
    return abs(model / transistor - 1) * 100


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
    diagnostics = open(os.path.join(folder, "model_bench.log"), "w")
    transistor_core = f".include {os.environ['SIGNOFF_NETLIST']}"
    codes = [(CODE, CODE)] + [(code, code) for code in CHECK_CODES]

    try:
        # TRANSISTOR FILTER AT THE 1 MHZ CODE
        (main_tr,), op = run_filter(folder, "filter_tr", "transistor filter at the 1 MHz code",
                                    transistor_core, codes[:1])
        diagnostics.write(f"transistor: f0 {main_tr[0] / 1e3:.3f} kHz, Q {main_tr[1]:.4f}, "
                          f"gain {main_tr[2]:.3f} dB, op {op}\n")

        # CHARACTERISATION, TRANSISTOR CHECK CODES AND NODE ADMITTANCES
        def codes_and_nodes():
            results, _ = run_filter(folder, "filter_tr_codes", "transistor filter at the check codes",
                                    transistor_core, codes[1:])
            return results, node_matrix(folder, op, main_tr[0])

        with ThreadPoolExecutor(max_workers=2) as pool:
            characterised = pool.submit(characterise, folder, op, main_tr[0])
            checked = pool.submit(codes_and_nodes)
            one, two, fits = characterised.result()
            checks_tr, (matrix, capacitor) = checked.result()
        transistor = [main_tr] + checks_tr
        extra = extra_admittance(matrix, capacitor, one, two, op, main_tr[0])
        diagnostics.write(f"node matrix at f0 (S): {matrix.tolist()}, capacitor {capacitor}\n")
        write_params(params_file, one, two, extra, vdd)

        # MODEL FILTER AT THE SAME CODES, AND ON THE Q SHIFT PAIRS
        with ThreadPoolExecutor(max_workers=2) as pool:
            model = pool.submit(run_filter, folder, "filter_model", "model filter at the check codes",
                                model_core(params_file), codes, True)
            pairs = pool.submit(run_filter, folder, "filter_qshift", "model filter at constant IS1 IS2",
                                model_core(params_file), QSHIFT_PAIRS, True)
            model, _ = model.result()
            # A stretch figure, so a failure here is logged and leaves only its figures out.
            try:
                shifted, _ = pairs.result()
                for pair, (f0, q, _) in zip(QSHIFT_PAIRS, shifted):
                    diagnostics.write(f"qshift codes {pair}: model f0 {f0 / 1e3:.3f} kHz, Q {q:.4f}\n")
                shift = qshift([(f0, q) for f0, q, _ in shifted])
            except (BenchError, MeasError, KeyError, ValueError) as error:
                diagnostics.write(f"qshift: {error}\n")
                shift = None
        for (code, _), (f0_t, q_t, gain_t), (f0_m, q_m, gain_m) in zip(codes, transistor, model):
            diagnostics.write(f"code {code}: transistor f0 {f0_t / 1e3:.3f} kHz, Q {q_t:.4f}, gain {gain_t:.3f} dB; "
                              f"model f0 {f0_m / 1e3:.3f} kHz, Q {q_m:.4f}, gain {gain_m:.3f} dB\n")
    except (BenchError, MeasError, KeyError, ValueError) as error:
        diagnostics.write(f"error: {error}\n")
        print(f"model: {error}", file=sys.stderr)
        return 1

    # PARAMETERS
    with open(os.path.join(folder, "model_params.txt"), "w") as handle:
        handle.write(f"corner {os.environ['SIGNOFF_CORNER']}\n")
        for label, values in (("ccta1", one), ("ccta2", two)):
            for key in CARD_KEYS + ["rx_ac"]:
                if key in values:
                    handle.write(f"{label}.{key} {values[key]:.6g}\n")
        for key, value in list(extra.items()) + list(fits.items()):
            handle.write(f"{key} {value:.6g}\n")
        for key in ("vcm", "va", "vb", "vout", "vx2", "is1", "is2", "ib2", "ib3"):
            handle.write(f"op.{key} {op[key]:.6g}\n")
        for (code, _), (f0_t, q_t, gain_t), (f0_m, q_m, gain_m) in zip(codes, transistor, model):
            handle.write(f"transistor.c{code}.f0_khz {f0_t / 1e3:.6g}\ntransistor.c{code}.q {q_t:.6g}\n"
                         f"model.c{code}.f0_khz {f0_m / 1e3:.6g}\nmodel.c{code}.q {q_m:.6g}\n")
        handle.write(f"transistor.f0_khz {main_tr[0] / 1e3:.6g}\ntransistor.q {main_tr[1]:.6g}\n"
                     f"transistor.gain_db {main_tr[2]:.6g}\nmodel.f0_khz {model[0][0] / 1e3:.6g}\n"
                     f"model.q {model[0][1]:.6g}\nmodel.gain_db {model[0][2]:.6g}\n")

    print(f"f0_model_khz = {model[0][0] / 1e3:.6g}")
    print(f"f0_err_pct = {error_pct(model[0][0], main_tr[0]):.6g}")
    print(f"q_model = {model[0][1]:.6g}")
    print(f"q_err_pct = {error_pct(model[0][1], main_tr[1]):.6g}")
    for (code, _), (f0_t, q_t, _), (f0_m, q_m, _) in list(zip(codes, transistor, model))[1:]:
        print(f"f0_err_c{code}_pct = {error_pct(f0_m, f0_t):.6g}")
        print(f"q_err_c{code}_pct = {error_pct(q_m, q_t):.6g}")
    if shift is not None:
        print(f"qshift_pct = {shift[0]:.6g}")
        print(f"qshift_q_reached = {shift[1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
