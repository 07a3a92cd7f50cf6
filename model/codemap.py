#!/usr/bin/env python3
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.data import MeasError, read_table  # noqa: E402
from meas.figures import bandpass, thd  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "ccta.osdi")
CORNERS = ["tt", "ss_cold", "ff_hot"]
CODE = 26
CODES = range(1, 128)
THD_LIMIT = -36.0
AMPLITUDES = [0.05e-6, 0.1e-6, 0.15e-6, 0.25e-6, 0.5e-6, 1e-6, 1.5e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6,
              7e-6, 8e-6, 10e-6, 13e-6, 16e-6, 20e-6, 30e-6, 50e-6]
SETTLE_PERIODS = 12
THD_PERIODS = 4
MAX_PARALLEL = 2
CHECK_CODES = [1, CODE, 127]
DATASHEET_AMPLITUDES = [0.25e-6, 0.5e-6, 1e-6, 2e-6, 5e-6, 8e-6]


class MapError(Exception):
    pass


def read_params(folder):
    values = {}
    with open(os.path.join(folder, "model_params.txt")) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 2:
                raise MapError(f"{folder}/model_params.txt: unparsed line '{line.strip()}'")
            values[fields[0]] = fields[1]
    for key in ("op.vcm", "op.vout", "op.is1", "op.ib2", "op.ib3", "transistor.f0_khz"):
        if key not in values:
            raise MapError(f"{folder}/model_params.txt: no {key}")
    return values


def deck(folder, params, body, header=None):
    return f"""kulbiquad codemap: model filter with ideal tails and an ideal input into node A
.include {header or os.path.join(folder, "header.spice")}
.include {ROOT}/model/core_model.spice
.include {folder}/model_params.spice
.param vcm={params['op.vcm']} vout={params['op.vout']} ist1=1u ist2=1u amp=0 freq=1meg
VDD vdd 0 {{vdd}}
VVCM vcm 0 {{vcm}}
IIB2 vdd ib2 {params['op.ib2']}
IIB3 vdd ib3 {params['op.ib3']}
VEN3 en3 0 0
VPDA pda 0 0
VCLAMP clamp 0 0
ITAIL1 is1 0 {{ist1}}
ITAIL2 is2 0 {{ist2}}
ISIG vcm a dc 0 ac 1 sin(0 {{amp}} {{freq}})
VOUT out 0 {{vout}}
XMODEL vcm x1 x1 b a x2 x2 x2 a b out a b is1 is2 ib2 ib3 en3 pda clamp vdd 0 core_model
.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


def run(folder, name, text, outputs):
    # Outputs of an earlier map in the same folder are removed first, so a
    # run that writes nothing can never pass for one that did.
    files = [os.path.join(folder, output) for output in outputs]
    for file in files:
        if os.path.exists(file):
            os.remove(file)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    result = subprocess.run(["ngspice", "-b", path, "-o", log], cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MapError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    with open(log, errors="replace") as handle:
        for line in handle:
            lower = line.strip().lower()
            if lower.startswith("error") or "singular matrix" in lower or "timestep too small" in lower:
                raise MapError(f"{name}: {line.strip()} (see {log})")
    for file in files:
        if not os.path.isfile(file):
            raise MapError(f"{name}: {os.path.basename(file)} was not written, see {log}")


# AC OVER CODE PAIRS

def code_pairs():
    """Q = 1 pairs, then pairs at about the same IS1 IS2 with code 1 above code 2."""
    pairs = [(code, code) for code in CODES]
    seen = set(pairs)
    for code in CODES:
        for code2 in range(code - 1, 0, -1):
            code1 = round(code * code / code2)
            if code1 > CODES[-1]:
                break
            if (code1, code2) not in seen:
                seen.add((code1, code2))
                pairs.append((code1, code2))
    return pairs


def ac_map(folder, params, pairs):
    unit = float(params["op.is1"]) / CODE
    lines = []
    for index, (code1, code2) in enumerate(pairs):
        lines += [f"alterparam ist1={code1 * unit:.6g}", f"alterparam ist2={code2 * unit:.6g}", "reset",
                  "ac dec 60 10k 30meg", "let hr = real(i(vout))", "let hi = imag(i(vout))",
                  f"wrdata ac_{index}.txt hr hi", "destroy all"]
    run(folder, "ac_map", deck(folder, params, "\n".join(lines)),
        [f"ac_{index}.txt" for index in range(len(pairs))])
    results = []
    for index, pair in enumerate(pairs):
        table = read_table(os.path.join(folder, f"ac_{index}.txt"))
        gain = table["hr"] + 1j * table["hi"]
        results.append(bandpass(table["frequency"], gain))
    return unit, results


# PERMITTED INPUT PEAK

def thd_curve(folder, params, code, unit, f0):
    lines = [f"alterparam ist1={code * unit:.6g}", f"alterparam ist2={code * unit:.6g}",
             f"alterparam freq={f0:.6g}"]
    step = 1 / (256 * f0)
    for index, amplitude in enumerate(AMPLITUDES):
        lines += [f"alterparam amp={amplitude:.6g}", "reset",
                  f"tran {step:.6g} {SETTLE_PERIODS / f0:.6g} 0 {step:.6g}",
                  "let iout = i(vout)", f"wrdata thd_{code}_{index}.txt iout", "destroy all"]
    run(folder, f"thd_{code}", deck(folder, params, "\n".join(lines)),
        [f"thd_{code}_{index}.txt" for index in range(len(AMPLITUDES))])
    curve = []
    for index in range(len(AMPLITUDES)):
        table = read_table(os.path.join(folder, f"thd_{code}_{index}.txt"))
        curve.append(thd(table["time"], table["iout"], f0, THD_PERIODS))
    return curve


def permitted_peak(curve):
    """Input peak where THD reaches the limit, interpolated on log amplitude.

    Zero when the smallest amplitude is already past the limit, None when the
    largest is still within it.
    """
    for index, value in enumerate(curve):
        if value > THD_LIMIT:
            if index == 0:
                return 0.0
            low, high = curve[index - 1], value
            share = (THD_LIMIT - low) / (high - low)
            return math.exp(math.log(AMPLITUDES[index - 1])
                            + share * (math.log(AMPLITUDES[index]) - math.log(AMPLITUDES[index - 1])))
    return None


def peak_text(curve):
    found = permitted_peak(curve)
    if found is None:
        return f">{AMPLITUDES[-1] * 1e6:.3g}"
    if found == 0.0:
        return f"<{AMPLITUDES[0] * 1e6:.3g}"
    return f"{found * 1e6:.3g}"


def corner_map(base, corner):
    folder = os.path.join(base, corner)
    params = read_params(folder)
    pairs = code_pairs()
    unit, results = ac_map(folder, params, pairs)
    by_pair = dict(zip(pairs, results))
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        curves = dict(zip(CODES, pool.map(
            lambda code: thd_curve(folder, params, code, unit, by_pair[(code, code)][0]), CODES)))
    rows = []
    for pair, (f0, q, gain_db) in zip(pairs, results):
        code1, code2 = pair
        if code1 != code2 and q > 2:
            continue
        peak = ""
        if code1 == code2:
            peak = peak_text(curves[code1])
        rows.append([corner, code1, code2, f"{f0 / 1e3:.5g}", f"{q:.4g}", f"{gain_db:.4g}", peak])
    five = AMPLITUDES.index(5e-6)
    checks = {"thd_127_5ua_db": curves[127][five]}
    return rows, checks


def thd_check(base, corner):
    """THD at the datasheet amplitudes for the check codes, against the transistor sweep."""
    folder = os.path.join(base, corner)
    params = read_params(folder)
    pairs = [(code, code) for code in CHECK_CODES]
    unit, results = ac_map(folder, params, pairs)
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        curves = list(pool.map(lambda item: thd_curve(folder, params, item[0], unit, item[1][0]),
                               zip(CHECK_CODES, results)))
    for code, (f0, _, _), curve in zip(CHECK_CODES, results, curves):
        values = " ".join(f"{curve[AMPLITUDES.index(amplitude)]:.1f}" for amplitude in DATASHEET_AMPLITUDES)
        peak = peak_text(curve)
        print(f"{corner} code {code}: f0 {f0 / 1e3:.5g} kHz, THD at "
              f"{'/'.join(f'{amplitude * 1e6:g}' for amplitude in DATASHEET_AMPLITUDES)} uA: {values} dB, "
              f"peak {peak} uA")


def main():
    arguments = sys.argv[1:]
    thd_only = "--thd" in arguments
    arguments = [argument for argument in arguments if argument != "--thd"]
    base = os.path.abspath(arguments[0] if arguments else os.path.join(ROOT, "build", "codemap"))
    corners = arguments[1:] or CORNERS
    if not os.path.isfile(OSDI):
        print(f"codemap: {OSDI} is missing, run make build", file=sys.stderr)
        return 2
    if thd_only:
        try:
            for corner in corners:
                thd_check(base, corner)
        except (MapError, MeasError, OSError, KeyError) as error:
            print(f"codemap: {error}", file=sys.stderr)
            return 1
        return 0
    rows, checks = [], {}
    try:
        for corner in corners:
            corner_rows, checks[corner] = corner_map(base, corner)
            rows += corner_rows
    except (MapError, MeasError, OSError, KeyError) as error:
        print(f"codemap: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(base, "codemap.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code1", "code2", "f0_khz", "q", "gain_db", "peak_ua"])
        writer.writerows(rows)
    for corner in corners:
        table = {(row[1], row[2]): row for row in rows if row[0] == corner}
        for code in (1, CODE, 127):
            _, _, _, f0, q, gain, peak = table[(code, code)]
            print(f"{corner} code {code}: f0 {f0} kHz, Q {q}, gain {gain} dB, peak {peak} uA")
        print(f"{corner} code 127: THD at 5 uA {checks[corner]['thd_127_5ua_db']:.1f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
