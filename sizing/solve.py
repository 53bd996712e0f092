#!/usr/bin/env python3
"""WOOL sizing study, the solve: the reference paper's equations (5) to (7) and
the SKY130 forms of (18) and (19), from the kit's own temperature behaviour
(extracted by sizing/extract.py), to the design point of wool_vco.

    python3 sizing/solve.py [--extract build/sizing/extract.json]
                            [--loop build/sizing/loop.json]
                            [--design sizing/design.json] [--report docs/sizing.md]

Reads the extraction (and the second simulation's result, when given), solves
the window, predicts f(Vin) and the drift, and writes sizing/design.json
(generated; its first key says so) and docs/sizing.md with a plot
docs/sizing_drift.png.  Deterministic: the same inputs give the same files.

Equations (paper "A Design of CMOS VCO Using Bandgap Voltage Reference",
section II, eqs. (5)-(7); section III, eqs. (11), (18), (19)), in WOOL's form:
    f = I / (2 C dV)                           (5)
    f = Vin / (2 R C dV)                       (6)
    f(T) = Vin / (2 R(T) C(T) dV(T))           (7)
    Vref2 = kC2 VBE + kP2 dVBE                 (19, SKY130 form)
    Vref1 = Vref2 + dV(code)                   (18, SKY130 form)
    dV(code) = (c + S(code)) Ru Iw,  Iw = aP dVBE / R1 + aC VBE / R2
with dVBE = VBE(1x) - VBE(8x) (about Vt ln 8) and VBE of the 1x device, both
at the PTAT core current dVBE / R1.  Every resistor is a res_xhigh_po unit of
one width, so Ru/R1 and Ru/R2 carry no temperature coefficient and
    dV(T) / dV(27) = x p(T) + (1 - x) v(T),
p = dVBE(T)/dVBE(27), v = VBE(T)/VBE(27), x the PTAT share of dV at 27 C.
"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
import sympy as sp

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "make sizing (sizing/extract.py, sizing/loop.py, then sizing/solve.py)"
T27 = 27.0
SPEC_TEMPS = [-40, -10, 27, 60, 90, 125]   # the drift row's temperatures
K_B = 1.380649e-23
Q_E = 1.602176634e-19

# ---- design choices, each with its reason --------------------------------------
F_FS = 200e3          # full scale, Hz, at Vin = 1.0 V (specification: full_scale)
VIN_FS = 1.0          # V
R_UNITS = 32          # V-to-I resistor: 32 units of l = 21 um, about 0.99 MOhm (plan: I(FS) about 1 uA)
C_UNITS = 24          # timing capacitor: 24 MiM units of 10 x 10 um, about 4.95 pF (plan: about 5 pF)
C_WIRING_F = 318.5e-15  # top-bot wiring of wool_mim_array's extraction (docs/primitives.md, run R2)
VREF2 = 0.40          # V, lower threshold (plan: discharge-sink headroom)
DELAY_SHARE = 0.004   # 4 td f at 200 kHz, the plan's delay budget (DR1, DR2)
MIRROR_SHARE = 0.003  # V-to-I copy ratio error budget (DR4)
DV_LO_MAX = 0.355     # V, lowest code at or below this (DR9)
DV_HI_MIN = 0.70      # V, highest code at or above this (plan)
STEP_MAX = 0.013      # worst code step, share of f (plan)
LOOP_TOL_PCT = 1.0    # the second simulation must agree with the study (issue 3)
CODES = 64
I_PTAT = 0.44e-6      # A, PTAT core branch current at 27 C, tt (dVBE / R1)
I_CTAT = 0.45e-6      # A, CTAT branch current at 27 C, tt (VBE / R2)
# R1, R2 and the DAC string are whole numbers of one DAC unit, so that their
# ratios carry no temperature coefficient (equal head shares).
IW = 0.5e-6           # A, window current Iw at 27 C, tt
LOW_STEP_UNITS = 4    # DAC units in the lowest code step


class SizingError(Exception):
    """An input that can't be used: the message names the file."""


# ---- inputs --------------------------------------------------------------------

def read_json(path, what, how):
    """A JSON file, or a SizingError naming it (missing: WHAT is missing, run HOW)."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: {what} is missing (run: {how})")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise SizingError(f"{path}:{e.lineno}: not JSON: {e.msg}")


def load_extract(path):
    ex = read_json(path, "the extraction", "python3 sizing/extract.py")
    for key in ("temps", "corners", "data", "r_unit_older_set_tt", "card"):
        if key not in ex:
            raise SizingError(f"{path}: no '{key}' in the extraction")
    temps = ex["temps"]
    if T27 not in [float(t) for t in temps]:
        raise SizingError(f"{path}: the temperatures do not hold 27 C")
    n = len(temps)
    for mset, d in ex["data"].items():
        for q in ("r_unit", "c_unit", "vbe1", "dvbe"):
            v = d.get(q)
            if not isinstance(v, list) or len(v) != n:
                raise SizingError(f"{path}: data[{mset}][{q}] is not {n} numbers")
            if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in v):
                raise SizingError(f"{path}: data[{mset}][{q}] holds a value that is no number")
    if len(ex["r_unit_older_set_tt"]) != n:
        raise SizingError(f"{path}: r_unit_older_set_tt is not {n} numbers")
    for c, mset in ex["corners"].items():
        if mset not in ex["data"]:
            raise SizingError(f"{path}: corner {c} names model set {mset}, which has no data")
    return ex


# ---- equations -----------------------------------------------------------------

def equations():
    """The symbolic forms; returned for the report and the tests."""
    Vin, R, C, dV, I, f = sp.symbols("V_in R C dV I f", positive=True)
    eq5 = sp.Eq(f, I / (2 * C * dV))
    eq6 = sp.Eq(f, Vin / (2 * R * C * dV))
    x, pp, vp, tcr, tcc = sp.symbols("x p' v' TC_R TC_C", real=True)
    # slope of dV/dV27 at 27 C equals -(TC_R + TC_C): R C dV constant
    slope = sp.Eq(x * pp + (1 - x) * vp, -(tcr + tcc))
    xsol = sp.solve(slope, x)[0]
    kC, kP, vbe, dvbe, vbep, dvbep, vref2 = sp.symbols("k_C2 k_P2 VBE dVBE VBE' dVBE' V_ref2")
    vref_eqs = [sp.Eq(kC * vbe + kP * dvbe, vref2), sp.Eq(kC * vbep + kP * dvbep, 0)]
    ksol = sp.solve(vref_eqs, [kC, kP], dict=True)[0]
    return {"eq5": eq5, "eq6": eq6, "slope": slope, "x": xsol,
            "vref2": vref_eqs, "k": ksol,
            "symbols": dict(x=x, pp=pp, vp=vp, tcr=tcr, tcc=tcc, kC=kC, kP=kP,
                            vbe=vbe, dvbe=dvbe, vbep=vbep, dvbep=dvbep, vref2=vref2)}


def fit_tc(temps, values, t0=T27):
    """TC1, TC2 of values about t0: x = x0 (1 + tc1 dT + tc2 dT^2), least squares."""
    t = np.asarray(temps, float) - t0
    y = np.asarray(values, float)
    a = np.vstack([np.ones_like(t), t, t * t]).T
    c0, c1, c2 = np.linalg.lstsq(a, y, rcond=None)[0]
    return float(c0), float(c1 / c0), float(c2 / c0)


def at27(temps, values):
    i = [float(t) for t in temps].index(T27)
    return float(values[i])


def card_ratio(temps, card, rbody, rhead):
    """R(T)/R(27) of a unit with the model card's TCs applied (body and two heads)."""
    out = []
    tn = card["tnom"]
    for T in [float(t) for t in temps] + [T27]:
        d = T - tn
        out.append(rbody * (1 + card["body_tc1"] * d + card["body_tc2"] * d * d)
                   + rhead * (1 + card["head_tc1"] * d + card["head_tc2"] * d * d))
    r27 = out.pop()
    return np.asarray(out) / r27


def vbe_at_core_current(temps, vbe, dvbe, r_rel, i27_over_iext=1.0):
    """VBE of the 1x device at the PTAT core current dVBE / R1(T), from VBE
    extracted at a constant current I_ext: VBE + Vt ln(I(T) / I_ext), with
    I(27) / I_ext = I27_OVER_IEXT."""
    T = np.asarray(temps, float)
    vt = K_B * (T + 273.15) / Q_E
    i_rel = (np.asarray(dvbe) / at27(temps, dvbe)) / np.asarray(r_rel)
    return np.asarray(vbe) + vt * np.log(i_rel * i27_over_iext)


def minimax_x(temps, r_rel, c_rel, p, v, lo=0.0, hi=1.0, steps=200):
    """The PTAT share x in [lo, hi] whose worst |f(T)/f(27) - 1| over TEMPS
    is least, f = 1 / (r c (x p + (1 - x) v))."""
    r_rel, c_rel, p, v = (np.asarray(a, float) for a in (r_rel, c_rel, p, v))

    def cost(x):
        return float(np.max(np.abs(1.0 / (r_rel * c_rel * (x * p + (1 - x) * v)) - 1.0)))
    for _ in range(steps):
        m1 = lo + (hi - lo) / 3
        m2 = hi - (hi - lo) / 3
        if cost(m1) <= cost(m2):
            hi = m2
        else:
            lo = m1
    return (lo + hi) / 2


def worst(values):
    """The entry of largest size, signed (the first of equal sizes)."""
    best = None
    for v in values:
        if best is None or abs(v) > abs(best):
            best = v
    if best is None:
        raise SizingError("worst: no values")
    return best


def drift_pct(temps, f_rel, at=None):
    """Eq. (21): (f(27) - f(T)) / f(27) x 100 at the temperatures AT (all when
    None); f_rel is f(T)/f(27).  Returns the signed worst and the list."""
    tl = [float(t) for t in temps]
    pick = tl if at is None else [float(t) for t in at]
    errs = []
    for T in pick:
        if T not in tl:
            raise SizingError(f"drift: no value at {T} C")
        errs.append((1.0 - float(f_rel[tl.index(T)])) * 100.0)
    return worst(errs), errs


def window_taps(dv_lo, dv_hi, low_step_units, codes=CODES):
    """Taps spaced in ratio, in whole DAC units: the lowest step has
    LOW_STEP_UNITS units; returns (c0, S list of cumulative units a code)."""
    q = (dv_hi / dv_lo) ** (1.0 / (codes - 1))
    u = dv_lo * (q - 1) / low_step_units          # volts a unit
    c0 = int(math.floor(dv_lo / u))
    s = [0]
    for k in range(1, codes):
        target = (c0 + s[-1]) * q - c0
        s.append(max(s[-1] + 1, int(round(target))))
    return c0, s, u


# ---- the study -----------------------------------------------------------------

def loop_check(loop, R, C_units):
    """The study's predicted f at the loop's Vin and dV (eq. (6), the
    extraction's R and the MiM units' C at tt, 27 C) against the behavioural
    loop's edge-count f (sizing/loop.py, kit R and C devices)."""
    try:
        inp, fig = loop["inputs"], loop["figures"]
        vin, dv, nr, nc = inp["vin_v"], inp["dv_v"], inp["units_r"], inp["units_c"]
        f_loop = fig["f_loop"]
    except (KeyError, TypeError) as e:
        raise SizingError(f"the loop's result has no {e}")
    if nr != R_UNITS or nc != C_UNITS:
        raise SizingError(f"the loop ran {nr} R units and {nc} C units, the study has "
                          f"{R_UNITS} and {C_UNITS}")
    f_study = vin / (2 * R * C_units * dv)
    err = 100 * (f_loop - f_study) / f_study
    if not abs(err) <= LOOP_TOL_PCT:
        raise SizingError(f"the loop's f {f_loop:.6g} Hz lies {err:+.3f} % from the study's "
                          f"{f_study:.6g} Hz, more than {LOOP_TOL_PCT:g} %")
    return {"vin_v": vin, "dv_v": dv, "f_study_hz": f_study, "f_loop_hz": f_loop,
            "loop_vs_study_pct": err,
            "loop_vs_its_eq6_pct": fig.get("err_pct"),
            "loop_twoway_pct": fig.get("twoway_pct")}


def corner_temp(limits, name):
    for c in limits.get("corner", []):
        if c.get("name") == name:
            return float(c["temp"])
    raise SizingError(f"signoff/wool.limits.toml: no corner named {name}")


def load_limits(path):
    import tomllib
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: the specification is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise SizingError(f"{path}: not TOML: {e}")


def solve(ex, limits, loop=None):
    temps = [float(t) for t in ex["temps"]]
    eqs = equations()
    S = eqs["symbols"]
    tt = ex["corners"]["tt"]
    d = ex["data"][tt]
    r27 = at27(temps, d["r_unit"])
    c27 = at27(temps, d["c_unit"])

    # Resistor temperature behaviour, three sources.
    r_sim = np.asarray(d["r_unit"]) / r27
    r_old = np.asarray(ex["r_unit_older_set_tt"]) / at27(temps, ex["r_unit_older_set_tt"])
    w, l = ex["units"]["res_w"], ex["units"]["res_l"]
    weff = w - 0.056
    rhead = 2 * 188.2 / (weff + 1.41)
    rbody = 2000.0 * (l - 0.0592) / weff
    r_card = card_ratio(temps, ex["card"], rbody, rhead)
    c_rel = np.asarray(d["c_unit"]) / c27
    sources = {
        "sim": ("the sign-off's model set (libs.tech/combined), as simulated", r_sim),
        "older": ("the kit's older set (libs.tech/ngspice), which applies its TC", r_old),
        "card": ("the model card's tc1/tc2 (combined set), applied", r_card),
    }
    tcs = {k: fit_tc(temps, v) for k, (_, v) in sources.items()}
    tc_c = fit_tc(temps, c_rel)

    i_ext = float(ex.get("design_current_a", 0) or 0)
    if not i_ext > 0:
        raise SizingError("the extraction gives no design_current_a (the VBE bias current)")
    i_ratio = I_PTAT / i_ext

    def window_x(r_rel, mset):
        dd = ex["data"][mset]
        vb = vbe_at_core_current(temps, dd["vbe1"], dd["dvbe"], r_rel, i_ratio)
        p = np.asarray(dd["dvbe"]) / at27(temps, dd["dvbe"])
        v = vb / at27(temps, vb)
        _, pp, _ = fit_tc(temps, p)
        _, vp, _ = fit_tc(temps, v)
        return p, v, pp, vp

    # The product default cancels the resistor TC that the kit applies (the
    # older set; doc/design_review.rst, case 1); the other two are reported.
    xs = {}
    for k, (_, r_rel) in sources.items():
        _, _, pp, vp = window_x(r_rel, tt)
        xv = eqs["x"].subs({S["pp"]: pp, S["vp"]: vp, S["tcr"]: tcs[k][1], S["tcc"]: tc_c[1]})
        xs[k] = float(xv)
    choice = "older"
    x_slope = xs[choice]
    # The slope condition leaves the curvature; the x of least worst error
    # over -40..125 C at tt (ternary search: the worst error is unimodal in x).
    x = minimax_x(temps, sources[choice][1], c_rel, *window_x(sources[choice][1], tt)[:2])

    # Predicted drift, eq. (21), at every corner, under each resistor source;
    # the window is the chosen one (x fixed by the layout), its p and v are
    # the corner's own.
    order = [c["name"] for c in limits.get("corner", [])]
    missing = [c for c in order if c not in ex["corners"]]
    if missing:
        raise SizingError(f"the extraction has no model set for corner(s) {', '.join(missing)}")
    drift = {}
    for corner in order:
        mset = ex["corners"][corner]
        drift[corner] = {}
        r_sim_c = np.asarray(ex["data"][mset]["r_unit"]) / at27(temps, ex["data"][mset]["r_unit"])
        c_rel_c = np.asarray(ex["data"][mset]["c_unit"]) / at27(temps, ex["data"][mset]["c_unit"])
        for k in sources:
            r_rel = {"sim": r_sim_c, "older": r_old, "card": r_card}[k]
            p, v, _, _ = window_x(r_rel, mset)
            w_rel = x * p + (1 - x) * v
            f_rel = 1.0 / (r_rel * c_rel_c * w_rel)
            spec_worst, spec_errs = drift_pct(temps, f_rel, SPEC_TEMPS)
            grid_worst, _ = drift_pct(temps, f_rel)
            drift[corner][k] = {"spec_worst_pct": spec_worst, "grid_worst_pct": grid_worst,
                                "spec_errs_pct": spec_errs, "f_rel": [float(y) for y in f_rel]}

    # Full scale and the window at tt.
    R = R_UNITS * r27
    C_units = C_UNITS * c27
    C = C_units + C_WIRING_F
    I_fs = VIN_FS / R
    f_sym = eqs["eq5"].rhs
    dv_sym = sp.solve(sp.Eq(eqs["eq5"].lhs, f_sym), sp.Symbol("dV", positive=True))[0]
    dv_nom = float(dv_sym.subs({sp.Symbol("f", positive=True): F_FS,
                                sp.Symbol("I", positive=True): I_fs,
                                sp.Symbol("C", positive=True): C}))
    dv_trim_tt = dv_nom * (1 - DELAY_SHARE)

    # Trim range.  The trim is searched at each corner at its own temperature
    # (the specification), so the code must reach the window that corner
    # needs there: dV_trim(tt) / (R C dV-shape) at (process, R, C, T) of the
    # corner, in 27 C, tt volts of the window.  Both the sign-off's model set
    # (R flat in T) and the applied TC (older set) are covered; then the loss
    # budgets (delay, mirror) and 2 % for offsets.
    need = []
    for corner in order:
        mset = ex["corners"][corner]
        tc_ = corner_temp(limits, corner)
        if tc_ not in temps:
            raise SizingError(f"corner {corner}: no extracted value at {tc_} C")
        i = temps.index(tc_)
        dd = ex["data"][mset]
        r_abs = np.asarray(dd["r_unit"]) / r27
        c_abs = np.asarray(dd["c_unit"]) / c27
        for k, r_abs_k in (("sim", r_abs), ("older", r_abs[temps.index(T27)] * r_old)):
            r_rel_k = r_abs_k / r_abs_k[temps.index(T27)]
            p, v, _, _ = window_x(r_rel_k, mset)
            w_rel = x * p + (1 - x) * v
            need.append({"corner": corner, "temp": tc_, "tc_source": k,
                         "dv_v": float(dv_trim_tt / (r_abs_k[i] * c_abs[i] * w_rel[i]))})
    lo_need = min(n["dv_v"] for n in need) * (1 - DELAY_SHARE - MIRROR_SHARE - 0.02)
    hi_need = max(n["dv_v"] for n in need) * (1 + MIRROR_SHARE + 0.02)
    dv_lo = min(DV_LO_MAX, lo_need)
    dv_hi = max(DV_HI_MIN, hi_need)

    # Linear taps against taps spaced in ratio.
    lin_step = (dv_hi - dv_lo) / (CODES - 1)
    lin = {"step_v": lin_step, "low_end_pct": 100 * lin_step / dv_lo,
           "high_end_pct": 100 * lin_step / (dv_hi - lin_step)}
    c0, s, u = window_taps(dv_lo, dv_hi, LOW_STEP_UNITS)
    dvs = [u * (c0 + sk) for sk in s]
    steps = [100 * (dvs[k + 1] - dvs[k]) / dvs[k] for k in range(CODES - 1)]
    ratio = {"c0_units": c0, "units_per_code": s, "unit_v": u, "lowest_v": dvs[0],
             "highest_v": dvs[-1], "low_end_pct": steps[0], "high_end_pct": steps[-1],
             "worst_pct": max(steps), "least_pct": min(steps), "total_units": c0 + s[-1]}
    code_tt = int(np.argmin([abs(dv - dv_trim_tt) for dv in dvs]))

    # Window currents: Iw = aP dVBE/R1 + aC VBE/R2 with x the PTAT share.
    ddt = ex["data"][tt]
    dvbe27 = at27(temps, ddt["dvbe"])
    vbe27 = at27(temps, vbe_at_core_current(temps, ddt["vbe1"], ddt["dvbe"], r_old, i_ratio))
    ru_dac = u / IW
    r1_units = int(round(dvbe27 / I_PTAT / ru_dac))
    r2_units = int(round(vbe27 / I_CTAT / ru_dac))
    R1 = r1_units * ru_dac
    R2 = r2_units * ru_dac
    i_p = dvbe27 / R1
    i_c = vbe27 / R2
    aP = x * IW / i_p
    aC = (1 - x) * IW / i_c
    # The DAC unit's drawn length, from the model card at tt (w = 1.41 um).
    weff_ = ex["units"]["res_w"] - 0.056
    l_dac = (ru_dac - 2 * 188.2 / (weff_ + 1.41)) * weff_ / 2000.0 + 0.0592

    # Vref2 flat: kC2 VBE + kP2 dVBE = 0.40 V with zero slope at 27 C.
    _, _, pp, vp = window_x(r_old, tt)
    ksol = {k: float(v.subs({S["vbe"]: vbe27, S["dvbe"]: dvbe27, S["vbep"]: vp * vbe27,
                             S["dvbep"]: pp * dvbe27, S["vref2"]: VREF2}))
            for k, v in eqs["k"].items()}

    # Offset of the PTAT op-amp: dVBE + Vos in place of dVBE.
    offset_pct_per_mv = 100 * x * 1e-3 / dvbe27

    # f(Vin) at tt, at the code nearest the trim, eq. (6) with the delay share.
    dv_code = dvs[code_tt]
    fvin = [(v, v / (2 * R * C * dv_code) * (1 - DELAY_SHARE)) for v in
            [0.1 * k for k in range(1, 11)]]

    # Supply budget at ff_hot (DR5): V/R currents scale with 1/R there.
    ff = ex["corners"].get("ff_hot", tt)
    ss = ex["corners"].get("ss_cold", tt)
    tl = temps
    r_ff = ex["data"][ff]["r_unit"][tl.index(125.0)] / r27
    r_ss = ex["data"][ss]["r_unit"][tl.index(-40.0)] / r27
    budget = [
        ("V-to-I: driver and R, charge copy, sink feed, dump (3.5 I(FS))", 3.5 * I_fs, True),
        ("PTAT core, two branches", 2 * i_p, True),
        ("CTAT branch VBE/R2", i_c, True),
        ("window current Iw into the DAC string", IW, True),
        ("two comparators, 2 uA each (assumed; wool_comp not built)", 4e-6, False),
        ("three op-amps, 1 uA each (assumed; not built)", 3e-6, False),
        ("logic and buffers (assumed)", 0.5e-6, False),
    ]
    supply = []
    for name, i27, scales in budget:
        supply.append({"item": name, "tt_ua": i27 * 1e6,
                       "ff_hot_ua": i27 * 1e6 / (r_ff if scales else 1.0),
                       "ss_cold_ua": i27 * 1e6 / (r_ss if scales else 1.0)})

    design = {
        "generated_by": GENERATOR,
        "kit": ex.get("kit", "sky130A"),
        "tc": {k: {"about": sources[k][0], "tc1": tcs[k][1], "tc2": tcs[k][2]} for k in sources},
        "tc_c": {"tc1": tc_c[1], "tc2": tc_c[2]},
        "r_sim_tt": {"m40_ohm": float(d["r_unit"][temps.index(-40.0)]), "t27_ohm": r27,
                     "t125_ohm": float(d["r_unit"][temps.index(125.0)]),
                     "spread_pct": float(100 * (max(d["r_unit"]) - min(d["r_unit"])) / r27),
                     "older_125_over_27": float(r_old[temps.index(125.0)]),
                     "older_m40_over_27": float(r_old[temps.index(-40.0)])},
        "window": {"tc_source": choice, "x_ptat_share": x, "x_slope_condition": x_slope,
                   "x_for_each_source": xs, "aP": aP, "aC": aC,
                   "R1_units": r1_units, "R2_units": r2_units,
                   "Ru_dac_ohm": ru_dac, "Ru_dac_l_um": l_dac, "Ru_over_R1": ru_dac / R1, "Ru_over_R2": ru_dac / R2,
                   "Iw_a": IW, "I_ptat_a": i_p, "I_ctat_a": i_c,
                   "kC2": ksol[S["kC"]], "kP2": ksol[S["kP"]], "vref2_v": VREF2},
        "full_scale": {"R_units": R_UNITS, "R_ohm": R, "C_units": C_UNITS,
                       "C_f": C, "C_units_f": C_units, "I_fs_a": I_fs,
                       "dV_nominal_v": dv_nom, "dV_trimmed_tt_v": dv_trim_tt,
                       "code_tt": code_tt},
        "trim": {"need": need,
                 "dv_low_v": dv_lo, "dv_high_v": dv_hi, "linear": lin, "ratio": ratio,
                 "chosen": "ratio"},
        "offset_pct_per_mv": offset_pct_per_mv,
        "f_vin_tt": [{"vin_v": v, "f_hz": f} for v, f in fvin],
        "drift": {c: {k: {kk: vv for kk, vv in dd.items() if kk != "f_rel"}
                      for k, dd in drift[c].items()} for c in drift},
        "supply_budget": supply,
        "loop_check": loop_check(loop, R, C_units) if loop else None,
    }
    return design, drift, temps, sources


def rounded(obj, digits=6):
    """Numbers to DIGITS significant digits, so the files are the same run to run."""
    if isinstance(obj, float):
        return float(f"{obj:.{digits}g}")
    if isinstance(obj, dict):
        return {k: rounded(v, digits) for k, v in obj.items()}
    if isinstance(obj, (list, tuple)):
        return [rounded(v, digits) for v in obj]
    return obj


# ---- report --------------------------------------------------------------------

def tcfmt(v):
    """A temperature coefficient; below 1e-12 it is fit noise on a flat curve."""
    return "0" if abs(v) < 1e-12 else f"{v:.4g}"


def plot(path, temps, drift, sources):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=80)
    for k, style in (("older", "-"), ("card", "--"), ("sim", ":")):
        f_rel = drift["tt"][k]["f_rel"]
        ax.plot(temps, [100 * (y - 1) for y in f_rel], style, label=sources[k][0])
    ax.axhspan(-1.5, 1.5, color="0.9", label="drift limit +-1.5 %")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("f(T) / f(27 C) - 1  (%)")
    ax.set_title("wool_vco window (chosen: older set's TC), tt, Vin = 0.5 V")
    ax.legend(fontsize=6, loc="best")
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


def report(design, temps, drift, sources, paper_md=None):
    d = design
    w = d["window"]
    fs = d["full_scale"]
    tr = d["trim"]
    L = []
    L.append("# Sizing study: the window, full scale and trim of wool_vco")
    L.append("")
    L.append(f"Generated by {GENERATOR.replace('make sizing', '`make sizing`', 1)}; do not edit. "
             "Every figure below is from that run "
             "(run S): the kit's models simulated by ngspice with the sign-off's model set "
             "(`libs.tech/combined`) and, for the resistor, the older set (`libs.tech/ngspice`), "
             "-40 to 125 C in 5 C steps, at the seven corners of `signoff/wool.limits.toml`.")
    L.append("")
    L.append("Equations: \"A Design of CMOS VCO Using Bandgap Voltage Reference\", section II, "
             "eqs. (5)-(7), and section III, eqs. (11), (18), (19), in WOOL's form "
             "(`sizing/solve.py` docstring). Temperature stability needs R(T) C(T) dV(T) "
             "constant; with every resistor a res_xhigh_po unit, dV(T)/dV(27) = x p(T) + "
             "(1 - x) v(T), and the slope condition solved by sympy gives "
             f"x = {sp.sstr(equations()['x'])}.")
    L.append("")
    L.append("## Temperature coefficients (about 27 C)")
    L.append("")
    L.append("| quantity | source | TC1 (1/K) | TC2 (1/K2) |")
    L.append("|---|---|---:|---:|")
    for k, t in d["tc"].items():
        L.append(f"| R of a unit (w 1.41, l 21 um) | {t['about']} | {tcfmt(t['tc1'])} | {tcfmt(t['tc2'])} |")
    L.append(f"| C of a MiM unit (10 x 10 um) | sign-off's model set | {tcfmt(d['tc_c']['tc1'])} | {tcfmt(d['tc_c']['tc2'])} |")
    L.append("")
    L.append("The sign-off's model set simulates the resistor flat (its body is a voltage-"
             "dependent resistor, whose `.model` TC ngspice does not apply); the older set "
             "applies tc1 and tc2 on the instance; the card states a larger tc1, here at the "
             "nominal sheet resistance (2 kOhm/sq; it scales with the corner's). "
             "(`doc/design_review.rst`, case 1.) The MiM model has no TC.")
    rs_ = d["r_sim_tt"]
    L.append("")
    L.append(f"The plan's model finding, reproduced: one unit in the sign-off's set is "
             f"{rs_['m40_ohm']:.1f}, {rs_['t27_ohm']:.1f} and {rs_['t125_ohm']:.1f} Ohm at -40, 27 "
             f"and 125 C, a spread of {rs_['spread_pct']:.3f} % (the plan wrote about 0.03 %; the "
             "plan's own three values span 0.08 %); in the older set R(125)/R(27) = "
             f"{rs_['older_125_over_27']:.4f} and R(-40)/R(27) = {rs_['older_m40_over_27']:.4f}.")
    L.append("")
    L.append("## The window")
    L.append("")
    L.append("| resistor TC cancelled | x (PTAT share of dV at 27 C) |")
    L.append("|---|---:|")
    for k, xv in w["x_for_each_source"].items():
        mark = " (chosen)" if k == w["tc_source"] else ""
        L.append(f"| {sources[k][0]}{mark} | {xv:.4f} |")
    L.append("")
    L.append("The product's default window cancels the TC that the kit applies (the older "
             "set; issue 6, case 1); x is a layout parameter (mirror ratios aP, aC), so the "
             "card's window is one parameter change. The slope condition gives "
             f"x = {w['x_slope_condition']:.4f}; it leaves the curvature, and the x whose worst "
             "error from -40 to 125 C at tt is least is "
             f"x = {w['x_ptat_share']:.4f}, the one chosen. Chosen values:")
    L.append("")
    L.append("| figure | value |")
    L.append("|---|---:|")
    L.append(f"| DAC unit Ru (res_xhigh_po, w 1.41 um, l {w['Ru_dac_l_um']:.3f} um from the card) | {w['Ru_dac_ohm']:.1f} Ohm |")
    L.append(f"| R1 | {w['R1_units']} DAC units |")
    L.append(f"| R2 | {w['R2_units']} DAC units |")
    L.append(f"| PTAT core current dVBE/R1 at 27 C, tt | {w['I_ptat_a']*1e9:.1f} nA |")
    L.append(f"| CTAT current VBE/R2 at 27 C, tt | {w['I_ctat_a']*1e9:.1f} nA |")
    L.append(f"| Iw | {w['Iw_a']*1e9:.0f} nA |")
    L.append(f"| aP (Iw's PTAT mirror ratio) | {w['aP']:.4f} |")
    L.append(f"| aC (Iw's CTAT mirror ratio) | {w['aC']:.4f} |")
    L.append(f"| aP/aC | {w['aP']/w['aC']:.4f} |")
    L.append(f"| Ru/R1, Ru/R2 | {w['Ru_over_R1']:.5f}, {w['Ru_over_R2']:.6f} |")
    L.append(f"| Vref2 = kC2 VBE + kP2 dVBE (flat, {w['vref2_v']:.2f} V) | kC2 = {w['kC2']:.4f}, kP2 = {w['kP2']:.4f} |")
    L.append("")
    L.append(f"Offset of the PTAT op-amp (DR7): the window moves {d['offset_pct_per_mv']:.3f} % "
             "of f per mV (x / dVBE); the plan's 0.84 %/mV was for the flat-R window.")
    L.append("")
    L.append("## Full scale")
    L.append("")
    L.append("| figure | value |")
    L.append("|---|---:|")
    L.append(f"| R = {fs['R_units']} units | {fs['R_ohm']/1e3:.2f} kOhm |")
    L.append(f"| C = {fs['C_units']} units + wiring | {fs['C_f']*1e12:.4f} pF ({fs['C_units_f']*1e12:.4f} pF of units) |")
    L.append(f"| I at Vin = 1.0 V | {fs['I_fs_a']*1e6:.4f} uA |")
    L.append(f"| dV for 200 kHz, eq. (5) | {fs['dV_nominal_v']:.4f} V |")
    L.append(f"| dV with the 4 td f budget ({DELAY_SHARE*100:.1f} %) | {fs['dV_trimmed_tt_v']:.4f} V |")
    L.append(f"| code nearest at tt | {fs['code_tt']} |")
    L.append("")
    L.append("## Trim range and step (DR9)")
    L.append("")
    L.append("Window each corner needs at its own temperature, in 27 C, tt volts of the window:")
    L.append("")
    L.append("| corner | T (C) | resistor TC | dV needed (V) |")
    L.append("|---|---:|---|---:|")
    for n in tr["need"]:
        L.append(f"| {n['corner']} | {n['temp']:.0f} | {n['tc_source']} | {n['dv_v']:.4f} |")
    L.append("")
    lin, rat = tr["linear"], tr["ratio"]
    L.append(f"Range with the losses (delay {DELAY_SHARE*100:.1f} %, mirror {MIRROR_SHARE*100:.1f} %, "
             f"offsets 2 %): {tr['dv_low_v']:.4f} to {tr['dv_high_v']:.4f} V "
             f"(plan: at or below {DV_LO_MAX} V, at or above {DV_HI_MIN} V).")
    L.append("")
    L.append("| taps | lowest (V) | highest (V) | step at the low end | step at the high end |")
    L.append("|---|---:|---:|---:|---:|")
    L.append(f"| linear | {tr['dv_low_v']:.4f} | {tr['dv_high_v']:.4f} | {lin['low_end_pct']:.3f} % | {lin['high_end_pct']:.3f} % |")
    L.append(f"| spaced in ratio, whole units (chosen) | {rat['lowest_v']:.4f} | {rat['highest_v']:.4f} | {rat['low_end_pct']:.3f} % | {rat['high_end_pct']:.3f} % |")
    L.append("")
    lin_ok = lin["low_end_pct"] <= STEP_MAX * 100
    rat_ok = rat["worst_pct"] <= STEP_MAX * 100
    L.append(f"Linear taps {'keep' if lin_ok else 'break'} the plan's {STEP_MAX*100:.1f} % step at "
             f"the low end ({lin['low_end_pct']:.3f} %). Taps spaced in ratio keep every step "
             f"between {rat['least_pct']:.3f} % and {rat['worst_pct']:.3f} %, "
             f"{'within' if rat_ok else 'over'} the plan's {STEP_MAX*100:.1f} %"
             + ("" if rat_ok else
                f" (a miss against the plan's budget: 63 equal ratios over "
                f"{tr['dv_low_v']:.3f} to {tr['dv_high_v']:.3f} V are "
                f"{100*((tr['dv_high_v']/tr['dv_low_v'])**(1/63)-1):.3f} % each, since the range "
                "covers both the sign-off's flat-R view and the applied TC; the quantisation "
                "error is half a step)")
             + f": "
             f"{rat['c0_units']} units below code 0, {rat['units_per_code'][-1]} units over the 63 steps, "
             f"{rat['total_units']} DAC units of {w['Ru_dac_ohm']:.0f} Ohm in all "
             f"({rat['unit_v']*1e3:.4f} mV a unit at Iw).")
    L.append("")
    L.append("## f(Vin) at tt, 27 C, at the code nearest the trim (eq. (6) less the delay budget)")
    L.append("")
    L.append("| Vin (V) | f (kHz) |")
    L.append("|---:|---:|")
    for r in d["f_vin_tt"]:
        L.append(f"| {r['vin_v']:.1f} | {r['f_hz']/1e3:.3f} |")
    L.append("")
    L.append("## Predicted drift, eq. (21), Vin = 0.5 V (target 0.5 %, limit 1.5 %)")
    L.append("")
    L.append("The chosen window at every corner (its own VBE and dVBE), under each resistor "
             "TC: the worst signed error over the drift row's temperatures "
             f"({', '.join(str(t) for t in SPEC_TEMPS)} C) and over the 5 C grid. The older set's "
             "and the card's TC shapes are taken as the same at every corner.")
    L.append("")
    L.append("| corner | older set's TC (chosen) | card's TC | sign-off's model set |")
    L.append("|---|---:|---:|---:|")
    for c, dd in d["drift"].items():
        cells = [f"{dd[k]['spec_worst_pct']:+.3f} % ({dd[k]['grid_worst_pct']:+.3f} %)" for k in ("older", "card", "sim")]
        L.append(f"| {c} | " + " | ".join(cells) + " |")
    L.append("")
    L.append("![f(T) at tt under each resistor TC](sizing_drift.png)")
    L.append("")
    L.append("The sign-off's own drift figure will read the third column, since its model set "
             "does not apply the resistor's TC: the drift row stays pending under its `tool:` row.")
    L.append("")
    L.append("## Supply budget (DR5)")
    L.append("")
    L.append("| item | tt (uA) | ff_hot (uA) | ss_cold (uA) |")
    L.append("|---|---:|---:|---:|")
    tot = [0.0, 0.0, 0.0]
    for r in d["supply_budget"]:
        L.append(f"| {r['item']} | {r['tt_ua']:.3f} | {r['ff_hot_ua']:.3f} | {r['ss_cold_ua']:.3f} |")
        tot = [tot[0] + r["tt_ua"], tot[1] + r["ff_hot_ua"], tot[2] + r["ss_cold_ua"]]
    L.append(f"| **total** (budget at ff_hot 17 uA, specification 20 uA) | {tot[0]:.3f} | {tot[1]:.3f} | {tot[2]:.3f} |")
    L.append("")
    L.append("V/R currents scale as 1/R at the corner (R's own corner value at that corner's "
             "temperature); the assumed rows wait for their blocks.")
    if d.get("loop_check"):
        lc = d["loop_check"]
        L.append("")
        L.append("## Second simulation (`sizing/loop.py`)")
        L.append("")
        L.append("A transient of a behavioural relaxation loop at tt, 27 C: the kit's "
                 f"res_xhigh_po string ({R_UNITS} units) and MiM units ({C_UNITS}), ideal "
                 "comparator, switches and current copies (allowed in this cross-check only), "
                 f"Vin = {lc['vin_v']:.2f} V, dV = {lc['dv_v']:.3f} V.")
        L.append("")
        L.append("| figure | value |")
        L.append("|---|---:|")
        L.append(f"| f predicted by the study (eq. (6), extracted R, MiM units' C) | {lc['f_study_hz']/1e3:.4f} kHz |")
        L.append(f"| f of the loop, edge count | {lc['f_loop_hz']/1e3:.4f} kHz |")
        L.append(f"| loop against the study | {lc['loop_vs_study_pct']:+.4f} % (within {LOOP_TOL_PCT:g} %) |")
        L.append(f"| loop against eq. (6) with its own R and C | {lc['loop_vs_its_eq6_pct']:+.2g} % |")
        L.append(f"| loop: edge count against 1/(tr + tf) | {lc['loop_twoway_pct']:+.2g} % |")
        L.append("")
        L.append("The loop shares the study's R and C models, so it checks the algebra and "
                 "the measurement (edge count, steps), not the circuit's own losses.")
    if paper_md:
        L.append("")
        L.append(paper_md.strip())
    L.append("")
    return "\n".join(L)


def write_outputs(design, temps, drift, sources, design_path, report_path, paper_md=None):
    design_path = Path(design_path)
    report_path = Path(report_path)
    text = json.dumps(rounded(design), indent=1, sort_keys=False) + "\n"
    md = report(rounded(design), temps, drift, sources, paper_md)
    design_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    design_path.write_text(text)
    report_path.write_text(md)
    plot(report_path.parent / "sizing_drift.png", temps, drift, sources)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--extract", default="build/sizing/extract.json")
    ap.add_argument("--limits", default="signoff/wool.limits.toml")
    ap.add_argument("--loop", default=None, help="JSON of the second simulation (sizing/loop.py)")
    ap.add_argument("--paper", action="store_true", help="add the paper cross-check (sizing/paper.py)")
    ap.add_argument("--design", default="sizing/design.json")
    ap.add_argument("--report", default="docs/sizing.md")
    a = ap.parse_args(argv)
    try:
        ex = load_extract(a.extract)
        limits = load_limits(a.limits)
        loop = None
        if a.loop:
            loop = read_json(a.loop, "the second simulation's result", "python3 sizing/loop.py --json")
        paper_md = None
        if a.paper:
            sys.path.insert(0, str(Path(__file__).resolve().parent))
            import paper
            paper_md = paper.markdown()
        design, drift, temps, sources = solve(ex, limits, loop)
        write_outputs(design, temps, drift, sources, a.design, a.report, paper_md)
    except SizingError as e:
        print(f"solve.py: {e}", file=sys.stderr)
        return 1
    print(f"solve.py: wrote {a.design} and {a.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
