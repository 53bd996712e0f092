#!/usr/bin/env python3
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

# DESIGN CHOICES
F_FS = 200e3          # Hz at Vin = 1.0 V (full_scale)
VIN_FS = 1.0          # V
R_UNITS = 32          # V-to-I resistor, units of l = 21 um
R_DEVICES = 8         # the same resistor as drawn, equal long devices
C_UNITS = 24          # timing capacitor, MiM units of 10 x 10 um
C_WIRING_F = 318.5e-15  # top-bot wiring of wool_mim_array's extraction (doc/primitives.md, run R2)
VREF2 = 0.40          # V, lower threshold
CODES = 64
I_PTAT = 0.44e-6      # A, dVBE / R1 at 27 C, tt
I_CTAT = 0.45e-6      # A, VBE / R2 at 27 C, tt
IW_MAX = 0.5e-6       # A, window current of the plan
IW_STEP = 50e-9       # A, Iw is a multiple of this

# Losses the trim range must absorb: the block rows' limits
DELAY_SHARE = 0.02    # 4 td f at Vin = 1.0 V (comp_share_fs)
RATIO_SHARE = 0.01    # mean copy ratio (v2i_ratio)
OFFSET_SHARE = 0.02   # comparator and PTAT op-amp offsets
DV_LO_MAX = 0.355     # V, lowest code at or below this (DR9)
DV_HI_MIN = 0.70      # V, highest code at or above this

# Block shares of the budget sums (signoff/wool.toml rows)
SHARE_DELAY_DIFF = 0.25    # %, comp_share_diff
SHARE_RATIO_DIFF = 0.10    # %, v2i_ratio_diff
SHARE_WINDOW_SUPPLY = 0.10  # %, ref_window_supply
SHARE_VTH_SUPPLY_MV = 0.15  # mV, comp_vth_supply, each comparator
SHARE_DELAY_SUPPLY = 0.10  # %, comp_share_supply
SHARE_RATIO_SUPPLY = 0.10  # %, v2i_ratio_supply
SHARE_WINDOW_TC = 0.50     # %, ref_window_tc
SHARE_DELAY_TEMP = 0.20    # %, comp_share_temp
LIMIT_TRIMMED = 1.0        # %, trimmed_accuracy and full_scale
LIMIT_SUPPLY = 0.5         # %, supply_sensitivity
LIMIT_DRIFT = 1.5          # %, drift

# Supply current of the blocks not drawn yet, A (their rows' limits)
I_COMP = 3e-6              # each comparator (comp_idd)
I_OPAMPS = 2e-6            # PTAT and V-to-I op-amps, 1 uA each
I_LOGIC = 0.5e-6
LIMIT_IDD_FF_HOT = 17.0    # uA, whole core at ff_hot

# Resistor partition, res_xhigh_po of one width
RES_W = 1.41          # um
GRID = 0.005          # um
L_LONG_MAX = 150.0    # um, longest device drawn
BODY_MIN = 10.0       # um, shortest long device
HEAD_SHARE_MAX = 0.02
STEP_MAX = 0.0140     # largest code step
STEP_SPREAD_MAX = 1e-4  # largest less least step, left by the grid
COUNT_MAX = 250       # resistor devices in the top
RSHEET = 2000.0       # ohm/sq at tt
HEAD_CHECK_TOL = 2e-4  # head model against the older set's ngspice run
LOOP_TOL_PCT = 1.0    # behavioural loop against the study


class SizingError(Exception):
    """An input that can't be used: the message names the file."""


# INPUTS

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
    for key in ("temps", "corners", "data", "r_unit_older_set_tt", "head_check_older_set_tt",
                "older_set", "card"):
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
    hc = ex["head_check_older_set_tt"]
    for name in ("r_short", "r_long"):
        v = hc.get(name) if isinstance(hc, dict) else None
        l_um = hc.get("l_um", {}).get(name) if isinstance(hc, dict) else None
        if not (isinstance(v, list) and len(v) == n and isinstance(l_um, (int, float))
                and all(isinstance(x, (int, float)) and math.isfinite(x) for x in v)):
            raise SizingError(f"{path}: head_check_older_set_tt[{name}] is not {n} numbers "
                              "with its l_um")
    o = ex["older_set"]
    if not (isinstance(o, dict) and all(isinstance(o.get(k), (int, float)) for k in ("tc1", "tc2", "tnom"))):
        raise SizingError(f"{path}: older_set has no numeric tc1, tc2 and tnom")
    for c, mset in ex["corners"].items():
        if mset not in ex["data"]:
            raise SizingError(f"{path}: corner {c} names model set {mset}, which has no data")
    return ex


# EQUATIONS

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
    span = float(np.max(np.abs(t)))
    # A flat quantity fits to rounding noise, which differs between machines
    tc1 = 0.0 if abs(c1 * span / c0) < 1e-12 else float(c1 / c0)
    tc2 = 0.0 if abs(c2 * span * span / c0) < 1e-12 else float(c2 / c0)
    return float(c0), tc1, tc2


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


def ongrid(l, how=round):
    return how(round(l / GRID, 6)) * GRID


def card_parts(l, w=RES_W):
    """Heads (both ends) and body of one res_xhigh_po at tt, in the sign-off's
    set: 188.2 / (weff + 1.41) a head, RSHEET (l - 0.0592) / weff the body."""
    weff = w - 0.056
    return 2 * 188.2 / (weff + 1.41), RSHEET * (l - 0.0592) / weff


def older_parts(l, w=RES_W):
    """End and body of the same device in the older set (res_xhigh_po__base):
    one end of rcon(w), no TC, and a body RSHEET l / w."""
    return -46.62 / (w * w) + 331.73 / w + 20.576, RSHEET * l / w


def devices_of(n):
    return "1 device" if n == 1 else f"{n} devices"


def r_of_l(l):
    return sum(card_parts(l))


def l_of_r(r):
    head, _ = card_parts(1.0)
    return (r - head) * (RES_W - 0.056) / RSHEET + 0.0592


def head_share(l):
    """The larger of the two sets' head shares (the older set's)."""
    return max(h / (h + b) for h, b in (card_parts(l), older_parts(l)))


def long_resistor(name, r_target, how=round):
    """Fewest equal devices of at most L_LONG_MAX, length solved on the grid."""
    n = max(1, math.ceil(r_target / r_of_l(L_LONG_MAX) - 1e-9))
    l = ongrid(l_of_r(r_target / n), how)
    return {"name": name, "count": n, "l_um": l}


def tap_string(r_c0, r_top, codes=CODES):
    """Tap segments in equal ratio from the string below code 0 to R_TOP, each
    one device; the last one rounded up so that the top tap reaches R_TOP."""
    q = (r_top / r_c0) ** (1.0 / (codes - 1))
    lengths, taps = [], [r_c0]
    for k in range(1, codes):
        how = math.ceil if k == codes - 1 else round
        lengths.append(ongrid(l_of_r(r_c0 * q ** k - taps[-1]), how))
        taps.append(taps[-1] + r_of_l(lengths[-1]))
    return q, lengths, taps


def device_ohm(dev):
    return dev["count"] * r_of_l(dev["l_um"])


def check_partition(devices, taps, lo_need, hi_need, iw):
    """Every limit of the partition; a SizingError lists what is broken."""
    bad = []
    if not taps[0] * iw <= lo_need:
        bad.append(f"the lowest code's window {taps[0] * iw:.5f} V lies above the "
                   f"{lo_need:.5f} V the range needs")
    if not taps[-1] * iw >= hi_need:
        bad.append(f"the highest code's window {taps[-1] * iw:.5f} V lies below the "
                   f"{hi_need:.5f} V the range needs")
    steps = [taps[k + 1] / taps[k] - 1 for k in range(len(taps) - 1)]
    if not max(steps) <= STEP_MAX:
        bad.append(f"a code step of {100 * max(steps):.4f} % is over {100 * STEP_MAX:.2f} %")
    if not max(steps) - min(steps) <= STEP_SPREAD_MAX:
        bad.append(f"the steps spread {100 * (max(steps) - min(steps)):.4f} %, over "
                   f"{100 * STEP_SPREAD_MAX:.2f} %")
    if not min(steps) > 0:
        bad.append("a code step is not positive")
    for dev in devices:
        if not head_share(dev["l_um"]) <= HEAD_SHARE_MAX:
            bad.append(f"{dev['name']}: head share {100 * head_share(dev['l_um']):.3f} % is over "
                       f"{100 * HEAD_SHARE_MAX:g} %")
        if dev.get("long") and not dev["l_um"] >= BODY_MIN:
            bad.append(f"{dev['name']}: l = {dev['l_um']:g} um is under {BODY_MIN:g} um")
    count = sum(dev["count"] for dev in devices)
    if not count <= COUNT_MAX:
        bad.append(f"{count} resistor devices, over {COUNT_MAX}")
    if bad:
        raise SizingError("partition: " + "; ".join(bad))
    return steps


def window_iw(dv_lo, dv_hi):
    """The largest Iw, a multiple of IW_STEP up to IW_MAX, whose lowest tap
    segment keeps its head share within HEAD_SHARE_MAX."""
    q = (dv_hi / dv_lo) ** (1.0 / (CODES - 1))
    iw = IW_MAX
    while iw > IW_STEP and head_share(l_of_r(dv_lo / iw * (q - 1))) > HEAD_SHARE_MAX * 0.98:
        iw -= IW_STEP
    return round(iw / IW_STEP) * IW_STEP


def device_r_rel(l, temps, model, ex):
    """R(T)/R(27) of one device of length L in MODEL: 'older' (end without
    TC, body with the older set's tc1 and tc2) or 'sim' (the sign-off's set:
    heads with the card's head TC, body flat)."""
    T = np.asarray(temps, float)
    if model == "older":
        o = ex["older_set"]
        head, body = older_parts(l)
        d = T - o["tnom"]
        r = head + body * (1 + o["tc1"] * d + o["tc2"] * d * d)
    else:
        c = ex["card"]
        head, body = card_parts(l)
        d = T - c["tnom"]
        r = head * (1 + c["head_tc1"] * d + c["head_tc2"] * d * d) + body
    return r / r[[float(t) for t in T].index(T27)]


def string_r_rel(devices, temps, model, ex):
    parts = card_parts if model == "sim" else older_parts
    total = sum(dev["count"] * sum(parts(dev["l_um"])) * device_r_rel(dev["l_um"], temps, model, ex)
                for dev in devices)
    return total / total[[float(t) for t in temps].index(T27)]


def head_share_error(temps, x, p, v, r1_rel, r2_rel, rs_rel):
    """Window V(T)/V(27) against the design's x p + (1 - x) v, as a share:
    Iw = aP dVBE / R1 + aC VBE / R2 into the string Rs, each with its own TC."""
    ideal = x * np.asarray(p) + (1 - x) * np.asarray(v)
    actual = (x * np.asarray(p) / r1_rel + (1 - x) * np.asarray(v) / r2_rel) * rs_rel
    return actual / ideal - 1


# THE STUDY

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

    # FULL SCALE
    R = R_UNITS * r27
    C_units = C_UNITS * c27
    C = C_units + C_WIRING_F
    I_fs = VIN_FS / R
    f_sym = eqs["eq5"].rhs
    dv_sym = sp.solve(sp.Eq(eqs["eq5"].lhs, f_sym), sp.Symbol("dV", positive=True))[0]
    dv_nom = float(dv_sym.subs({sp.Symbol("f", positive=True): F_FS,
                                sp.Symbol("I", positive=True): I_fs,
                                sp.Symbol("C", positive=True): C}))

    # TRIM RANGE
    # The trim is searched at each corner at its own temperature, so a code
    # must reach the window that corner needs there, in 27 C, tt volts of the
    # window, under the sign-off's flat R and under the applied TC alike.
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
                         "dv_v": float(dv_nom / (r_abs_k[i] * c_abs[i] * w_rel[i]))})
    lo_need = min(n["dv_v"] for n in need) * (1 - DELAY_SHARE - RATIO_SHARE - OFFSET_SHARE)
    hi_need = max(n["dv_v"] for n in need) * (1 + RATIO_SHARE + OFFSET_SHARE)
    dv_lo = min(DV_LO_MAX, lo_need)
    dv_hi = max(DV_HI_MIN, hi_need)

    # WINDOW CURRENTS
    iw = window_iw(dv_lo, dv_hi)
    ddt = ex["data"][tt]
    dvbe27 = at27(temps, ddt["dvbe"])
    vbe27 = at27(temps, vbe_at_core_current(temps, ddt["vbe1"], ddt["dvbe"], r_old, i_ratio))
    r1 = long_resistor("r1", dvbe27 / I_PTAT)
    r2 = long_resistor("r2", vbe27 / I_CTAT)
    R1, R2 = device_ohm(r1), device_ohm(r2)
    i_p = dvbe27 / R1
    i_c = vbe27 / R2
    aP = x * iw / i_p
    aC = (1 - x) * iw / i_c

    # VREF2
    # Flat: kC2 VBE + kP2 dVBE = 0.40 V with zero slope at 27 C.  Iw returns
    # through the Vref2 resistor Rv, so Rv (Iw + extra) = Vref2 with
    # kP2 = (aP + bP) Rv / R1 and kC2 = (aC + bC) Rv / R2; the extra current
    # is one branch only, the one that needs no negative share.
    _, _, pp, vp = window_x(r_old, tt)
    ksol = {k: float(v.subs({S["vbe"]: vbe27, S["dvbe"]: dvbe27, S["vbep"]: vp * vbe27,
                             S["dvbep"]: pp * dvbe27, S["vref2"]: VREF2}))
            for k, v in eqs["k"].items()}
    kC2, kP2 = ksol[S["kC"]], ksol[S["kP"]]
    if kC2 * R2 / (kP2 * R1 / aP) - aC >= 0:
        rv = long_resistor("rvref2", kP2 * R1 / aP)
        Rv = device_ohm(rv)
        bP, bC = 0.0, kC2 * R2 / Rv - aC
    else:
        rv = long_resistor("rvref2", kC2 * R2 / aC)
        Rv = device_ohm(rv)
        bP, bC = kP2 * R1 / Rv - aP, 0.0
    vref2_v = Rv * ((aP + bP) * i_p + (aC + bC) * i_c)

    # PARTITION
    rc0 = long_resistor("rc0", dv_lo / iw, how=math.floor)
    q, seg_l, taps = tap_string(device_ohm(rc0), dv_hi / iw)
    rvi = {"name": "rvi", "count": R_DEVICES, "l_um": ongrid(l_of_r(R / R_DEVICES))}
    longs = [dict(dev, long=True) for dev in (r1, r2, rv, rc0)]
    segments = [{"name": f"seg{k:02d}", "count": 1, "l_um": l} for k, l in enumerate(seg_l, 1)]
    devices = [rvi] + longs + segments
    steps = check_partition(devices, taps, dv_lo, dv_hi, iw)
    older_taps = np.cumsum([rc0["count"] * sum(older_parts(rc0["l_um"]))]
                           + [sum(older_parts(l)) for l in seg_l])
    older_steps = [older_taps[k + 1] / older_taps[k] - 1 for k in range(CODES - 1)]
    code_tt = int(np.argmin([abs(iw * t - dv_nom) for t in taps]))

    # HEAD SHARES
    # The ngspice run of the older set at two lengths holds the head model.
    hc = ex["head_check_older_set_tt"]
    head_check = {}
    for name in ("r_short", "r_long"):
        l_ = float(hc["l_um"][name])
        sim_rel = np.asarray(hc[name]) / at27(temps, hc[name])
        head_check[name] = {
            "l_um": l_,
            "r27_model_ohm": sum(older_parts(l_)), "r27_ngspice_ohm": at27(temps, hc[name]),
            "tc_error": float(np.max(np.abs(device_r_rel(l_, temps, "older", ex) - sim_rel)))}
    for name, h in head_check.items():
        r_err = abs(h["r27_model_ohm"] / h["r27_ngspice_ohm"] - 1)
        if not (r_err <= HEAD_CHECK_TOL and h["tc_error"] <= HEAD_CHECK_TOL):
            raise SizingError(f"head model: {name} (l = {h['l_um']:g} um) lies {100 * r_err:.4f} % "
                              f"and {100 * h['tc_error']:.4f} % (R(T)/R(27)) from the older set's "
                              f"ngspice run, more than {100 * HEAD_CHECK_TOL:g} %")
    codes_shown = (0, CODES // 2, CODES - 1)
    head_err = {}
    for model, r_model in (("older", r_old), ("sim", r_sim)):
        p, v, _, _ = window_x(r_model, tt)
        r1_rel = device_r_rel(r1["l_um"], temps, model, ex)
        r2_rel = device_r_rel(r2["l_um"], temps, model, ex)
        head_err[model] = {}
        for code in codes_shown:
            rs_rel = string_r_rel([rc0] + segments[:code], temps, model, ex)
            err = head_share_error(temps, x, p, v, r1_rel, r2_rel, rs_rel)
            head_err[model][str(code)] = 100 * worst([float(e) for e in err])

    # BUDGET SUMS
    # At the smallest window that each bench trims to: transfer and supply in
    # the sign-off's set, the own drift check under the applied TC.
    dv_small = {k: min(n["dv_v"] for n in need if n["tc_source"] == k) for k in ("sim", "older")}
    residual = max(abs(drift[c]["older"]["spec_worst_pct"]) for c in drift)
    head_worst = max(abs(e) for e in head_err["older"].values())
    sums = {
        "trimmed": {"limit_pct": LIMIT_TRIMMED, "window_v": dv_small["sim"], "terms": [
            ("half the largest code step", 50 * max(steps)),
            ("half the delay share's difference (comp_share_diff)", SHARE_DELAY_DIFF / 2),
            ("half the copy ratio's difference (v2i_ratio_diff)", SHARE_RATIO_DIFF / 2)]},
        "supply": {"limit_pct": LIMIT_SUPPLY, "window_v": dv_small["sim"], "terms": [
            ("window (ref_window_supply)", SHARE_WINDOW_SUPPLY),
            ("two comparator thresholds (comp_vth_supply)",
             100 * 2 * SHARE_VTH_SUPPLY_MV * 1e-3 / dv_small["sim"]),
            ("delay (comp_share_supply)", SHARE_DELAY_SUPPLY),
            ("copy ratio with the op-amp's offset (v2i_ratio_supply)", SHARE_RATIO_SUPPLY)]},
        "drift": {"limit_pct": LIMIT_DRIFT, "window_v": dv_small["older"], "terms": [
            ("the study's residual, worst corner", residual),
            ("window against 1/R (ref_window_tc)", SHARE_WINDOW_TC),
            ("delay spread (comp_share_temp)", SHARE_DELAY_TEMP),
            ("unequal head shares, worst code", head_worst)]},
    }
    for s_ in sums.values():
        s_["sum_pct"] = sum(t for _, t in s_["terms"])
        s_["terms"] = [{"term": n, "pct": t} for n, t in s_["terms"]]

    # SUPPLY
    # Each current at the corner's own temperature in the sign-off's set: the
    # PTAT current rises with T, the CTAT current falls.
    supply = []
    columns = {}
    for corner in ("tt", "ff_hot", "ss_cold"):
        mset = ex["corners"].get(corner)
        if mset is None:
            raise SizingError(f"the extraction has no corner {corner} for the supply budget")
        i = temps.index(corner_temp(limits, corner))
        dd = ex["data"][mset]
        r_c = np.asarray(dd["r_unit"]) / r27
        vb = vbe_at_core_current(temps, dd["vbe1"], dd["dvbe"], r_c / r_c[temps.index(T27)], i_ratio)
        ip_c = dd["dvbe"][i] / (R1 * r_c[i])
        ic_c = vb[i] / (R2 * r_c[i])
        columns[corner] = [3.5 * VIN_FS / (R * r_c[i]), 2 * ip_c, ic_c,
                           aP * ip_c + aC * ic_c, bP * ip_c + bC * ic_c,
                           2 * I_COMP, I_OPAMPS, I_LOGIC]
    items = ["V-to-I: driver and R, charge copy, sink feed, dump (3.5 I(FS))",
             "PTAT core, two branches", "CTAT branch VBE/R2", "window current Iw into the DAC string",
             "extra current into the Vref2 resistor",
             f"two comparators, {I_COMP * 1e6:g} uA each (comp_idd)",
             "PTAT and V-to-I op-amps (assumed)", "logic and buffers (assumed)"]
    for k, item in enumerate(items):
        supply.append({"item": item, **{f"{c}_ua": columns[c][k] * 1e6 for c in columns}})

    # PTAT OP-AMP OFFSET
    offset_pct_per_mv = 100 * x * 1e-3 / dvbe27

    # F(VIN) AT TT
    dv_code = iw * taps[code_tt]
    fvin = [(v, v / (2 * R * C * dv_code)) for v in [0.1 * k for k in range(1, 11)]]

    def device_row(dev):
        head, body = older_parts(dev["l_um"])
        return {**{k: dev[k] for k in ("name", "count", "l_um")}, "ohm_each": r_of_l(dev["l_um"]),
                "head_share": head_share(dev["l_um"]), "older_ohm_each": head + body}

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
                   "x_for_each_source": xs, "Iw_a": iw, "aP": aP, "aC": aC,
                   "R1_ohm": R1, "R2_ohm": R2, "I_ptat_a": i_p, "I_ctat_a": i_c,
                   "kC2": kC2, "kP2": kP2, "vref2_v": vref2_v, "Rvref2_ohm": Rv,
                   "bP": bP, "bC": bC, "I_vref2_a": vref2_v / Rv},
        "full_scale": {"R_units": R_UNITS, "R_ohm": R, "C_units": C_UNITS,
                       "C_f": C, "C_units_f": C_units, "I_fs_a": I_fs,
                       "dV_nominal_v": dv_nom, "code_tt": code_tt},
        "trim": {"need": need, "losses": {"delay": DELAY_SHARE, "ratio": RATIO_SHARE,
                                          "offset": OFFSET_SHARE},
                 "dv_low_v": dv_lo, "dv_high_v": dv_hi, "ratio_step": q - 1,
                 "lowest_v": iw * taps[0], "highest_v": iw * taps[-1],
                 "worst_step": max(steps), "least_step": min(steps),
                 "grid_step_error": max(abs(s_ - (q - 1)) for s_ in steps),
                 "older_set_worst_step": max(older_steps), "older_set_least_step": min(older_steps)},
        "partition": {"w_um": RES_W, "grid_um": GRID, "count": sum(dev["count"] for dev in devices),
                      "devices": [device_row(dev) for dev in devices],
                      "taps": [{"code": k, "ohm": t, "dv_v": iw * t,
                                "step": (steps[k - 1] if k else None)} for k, t in enumerate(taps)]},
        "head_share_tc_error_pct": head_err,
        "head_check": head_check,
        "budget_sums": sums,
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


# REPORT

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
    pa = d["partition"]
    devices = {dev["name"]: dev for dev in pa["devices"]}
    L = []
    add = L.append
    add("# Sizing study of wool_vco")
    add("")
    add(f"Generated by {GENERATOR.replace('make sizing', '`make sizing`', 1)}; do not edit. "
        "Every figure below is from that run (run S). It simulates the kit's models in ngspice "
        "with the sign-off's model set (`libs.tech/combined`) and, for the resistor, the older "
        "set (`libs.tech/ngspice`), from -40 to 125 C in 5 C steps, at the seven corners of "
        "`signoff/wool.limits.toml`.")
    add("")
    add("We follow \"A Design of CMOS VCO Using Bandgap Voltage Reference\", section II, "
        "eqs. (5) to (7), and section III, eqs. (11), (18) and (19), in WOOL's form:")
    add("")
    add("- f = I / (2 C dV) (5) and f = Vin / (2 R C dV) (6);")
    add("- Vref2 = kC2 VBE + kP2 dVBE (19) and Vref1 = Vref2 + dV(code) (18);")
    add("- dV(code) = Rs(code) Iw with Iw = aP dVBE / R1 + aC VBE / R2, and Rs(code) the "
        "string from Vref2 up to the tap.")
    add("")
    add("dVBE = VBE(1x) - VBE(8x) and VBE of the 1x device are taken at the PTAT core current "
        "dVBE / R1. With R1, R2 and the string all res_xhigh_po of one width, "
        "dV(T) / dV(27) = x p(T) + (1 - x) v(T), where p and v are dVBE and VBE against 27 C "
        "and x is the PTAT share of dV at 27 C. Temperature stability needs R(T) C(T) dV(T) "
        f"constant, and its slope condition, solved by sympy, gives x = {sp.sstr(equations()['x'])}.")
    add("")

    # TCS
    add("## Temperature coefficients (about 27 C)")
    add("")
    add("| quantity | source | TC1 (1/K) | TC2 (1/K2) |")
    add("|---|---|---:|---:|")
    for k, t in d["tc"].items():
        add(f"| R of a unit (w 1.41, l 21 um) | {t['about']} | {tcfmt(t['tc1'])} | {tcfmt(t['tc2'])} |")
    add(f"| C of a MiM unit (10 x 10 um) | sign-off's model set | {tcfmt(d['tc_c']['tc1'])} "
        f"| {tcfmt(d['tc_c']['tc2'])} |")
    add("")
    add("The sign-off's model set simulates the resistor body flat, because its body is a "
        "voltage-dependent resistor whose `.model` TC ngspice does not apply. The older set "
        "applies tc1 and tc2 on the instance. The card states a larger tc1, shown here at the "
        "nominal sheet resistance of 2 kOhm/sq (`doc/design_review.rst`, case 1). The MiM "
        "model has no TC.")
    rs_ = d["r_sim_tt"]
    add("")
    add(f"One unit in the sign-off's set is {rs_['m40_ohm']:.1f}, {rs_['t27_ohm']:.1f} and "
        f"{rs_['t125_ohm']:.1f} Ohm at -40, 27 and 125 C, a spread of {rs_['spread_pct']:.3f} %. "
        "The plan wrote about 0.03 %, while its own three values span 0.08 %. In the older set "
        f"R(125)/R(27) = {rs_['older_125_over_27']:.4f} and R(-40)/R(27) = "
        f"{rs_['older_m40_over_27']:.4f}.")
    add("")

    # WINDOW
    add("## The window")
    add("")
    add("| resistor TC cancelled | x (PTAT share of dV at 27 C) |")
    add("|---|---:|")
    for k, xv in w["x_for_each_source"].items():
        mark = " (chosen)" if k == w["tc_source"] else ""
        add(f"| {sources[k][0]}{mark} | {xv:.4f} |")
    add("")
    add("The default window cancels the TC that the kit applies, which is the older set's "
        "(`doc/design_review.rst`, case 1). x is set in layout by the mirror ratios aP and aC, "
        "so the card's window is one parameter change. The slope condition gives "
        f"x = {w['x_slope_condition']:.4f} but leaves the curvature. We choose "
        f"x = {w['x_ptat_share']:.4f}, whose worst error from -40 to 125 C at tt is least.")
    add("")
    add("| figure | value |")
    add("|---|---:|")
    add(f"| Iw | {w['Iw_a'] * 1e9:.0f} nA |")
    add(f"| R1 ({devices_of(devices['r1']['count'])} of l = {devices['r1']['l_um']:.3f} um) "
        f"| {w['R1_ohm'] / 1e3:.2f} kOhm |")
    add(f"| R2 ({devices_of(devices['r2']['count'])} of l = {devices['r2']['l_um']:.3f} um) "
        f"| {w['R2_ohm'] / 1e3:.2f} kOhm |")
    add(f"| PTAT core current dVBE/R1 at 27 C, tt | {w['I_ptat_a'] * 1e9:.1f} nA |")
    add(f"| CTAT current VBE/R2 at 27 C, tt | {w['I_ctat_a'] * 1e9:.1f} nA |")
    add(f"| aP (PTAT mirror ratio into Iw) | {w['aP']:.4f} |")
    add(f"| aC (CTAT mirror ratio into Iw) | {w['aC']:.4f} |")
    add(f"| Vref2 resistor ({devices_of(devices['rvref2']['count'])} of l = "
        f"{devices['rvref2']['l_um']:.3f} um) | {w['Rvref2_ohm'] / 1e3:.2f} kOhm |")
    add(f"| extra current into it, bP and bC | {w['bP']:.4f} and {w['bC']:.4f} "
        f"({(w['I_vref2_a'] - w['Iw_a']) * 1e9:.1f} nA) |")
    add(f"| Vref2 = kC2 VBE + kP2 dVBE | {w['vref2_v']:.4f} V (kC2 = {w['kC2']:.4f}, "
        f"kP2 = {w['kP2']:.4f}) |")
    add("")
    add("Iw returns to ground through the Vref2 resistor, so Iw sets part of Vref2. The rest "
        "comes from an extra copy of the CTAT branch that makes the sum flat at 27 C.")
    add("")
    add(f"Offset of the PTAT op-amp (DR7) moves the window by {d['offset_pct_per_mv']:.3f} % of f "
        "per mV (x / dVBE).")
    add("")

    # FULL SCALE
    add("## Full scale")
    add("")
    add("| figure | value |")
    add("|---|---:|")
    add(f"| R ({devices['rvi']['count']} devices of l = {devices['rvi']['l_um']:.3f} um, "
        f"{fs['R_units']} units of the study) | {fs['R_ohm'] / 1e3:.2f} kOhm |")
    add(f"| C = {fs['C_units']} units and their wiring | {fs['C_f'] * 1e12:.4f} pF "
        f"({fs['C_units_f'] * 1e12:.4f} pF of units) |")
    add(f"| I at Vin = 1.0 V | {fs['I_fs_a'] * 1e6:.4f} uA |")
    add(f"| dV for 200 kHz, eq. (5) | {fs['dV_nominal_v']:.4f} V |")
    add(f"| code nearest at tt | {fs['code_tt']} |")
    add("")

    # TRIM
    add("## Trim range and step")
    add("")
    add("Each corner is trimmed at its own temperature, so a code must reach the window that "
        "the corner needs there. The table gives it in 27 C, tt volts of the window, under the "
        "sign-off's flat R and under the applied TC.")
    add("")
    add("| corner | T (C) | resistor TC | dV needed (V) |")
    add("|---|---:|---|---:|")
    for n in tr["need"]:
        add(f"| {n['corner']} | {n['temp']:.0f} | {n['tc_source']} | {n['dv_v']:.4f} |")
    add("")
    lo = tr["losses"]
    add(f"The range adds the losses that the block rows allow: the delay share "
        f"({100 * lo['delay']:.0f} %, comp_share_fs) at the low end, the copy ratio "
        f"({100 * lo['ratio']:.0f} %, v2i_ratio) and the offsets ({100 * lo['offset']:.0f} %) at "
        f"both ends. It runs from {tr['dv_low_v']:.4f} to {tr['dv_high_v']:.4f} V. The plan's "
        "0.312 to 0.724 V (1.343 % a step) was worked out before the block rows set these "
        "losses.")
    add("")
    add("| figure | value |")
    add("|---|---:|")
    add(f"| lowest code | {tr['lowest_v']:.4f} V |")
    add(f"| highest code | {tr['highest_v']:.4f} V |")
    add(f"| step, equal ratio | {100 * tr['ratio_step']:.4f} % |")
    add(f"| largest and least step on the grid | {100 * tr['worst_step']:.4f} and "
        f"{100 * tr['least_step']:.4f} % |")
    add(f"| step error the {pa['grid_um'] * 1e3:.0f} nm grid leaves | {100 * tr['grid_step_error']:.4f} % |")
    add(f"| largest and least step in the older set | {100 * tr['older_set_worst_step']:.4f} and "
        f"{100 * tr['older_set_least_step']:.4f} % |")
    add("")
    add("The step is equal in the sign-off's set, whose heads are about 136 Ohm a device. "
        "The older set's device has one end of 232 Ohm and a body of 2000 l / w, so its steps "
        "differ a little, as the last row shows.")
    add("")

    # PARTITION
    add("## Resistor partition")
    add("")
    add(f"Every resistor of the core is a res_xhigh_po of w = {pa['w_um']:g} um, lengths on the "
        f"{pa['grid_um'] * 1e3:.0f} nm grid. R1, R2, the Vref2 resistor and the string below "
        f"code 0 are a few equal devices of at most {L_LONG_MAX:g} um. Each of the 63 tap "
        "segments is one device whose length is solved for an equal step. The top holds "
        f"{pa['count']} resistor devices.")
    add("")
    add("| device | count | l (um) | R each (Ohm) | head share | R each, older set (Ohm) |")
    add("|---|---:|---:|---:|---:|---:|")
    for dev in pa["devices"]:
        if not dev["name"].startswith("seg"):
            add(f"| {dev['name']} | {dev['count']} | {dev['l_um']:.3f} | {dev['ohm_each']:.1f} "
                f"| {100 * dev['head_share']:.3f} % | {dev['older_ohm_each']:.1f} |")
    add("")
    add("The head share is the larger of the two sets'. The shortest segment sets Iw: "
        f"{w['Iw_a'] * 1e9:.0f} nA is the largest multiple of {IW_STEP * 1e9:.0f} nA up to "
        f"{IW_MAX * 1e9:.0f} nA whose lowest segment keeps its head share within "
        f"{100 * HEAD_SHARE_MAX:g} %.")
    add("")
    add("| code | segment below | l (um) | head share | tap (kOhm) | dV (V) | step |")
    add("|---:|---|---:|---:|---:|---:|---:|")
    for tap in pa["taps"]:
        k = tap["code"]
        if k == 0:
            add(f"| 0 | rc0 | | | {tap['ohm'] / 1e3:.3f} | {tap['dv_v']:.5f} | |")
            continue
        seg = devices[f"seg{k:02d}"]
        add(f"| {k} | seg{k:02d} | {seg['l_um']:.3f} | {100 * seg['head_share']:.3f} % "
            f"| {tap['ohm'] / 1e3:.3f} | {tap['dv_v']:.5f} | {100 * tap['step']:.4f} % |")
    add("")
    add("The head model is checked against an ngspice run of the older set at two lengths:")
    add("")
    add("| device | l (um) | R(27), model (Ohm) | R(27), ngspice (Ohm) | R(T)/R(27), largest error |")
    add("|---|---:|---:|---:|---:|")
    for name, h in d["head_check"].items():
        add(f"| {name} | {h['l_um']:g} | {h['r27_model_ohm']:.1f} | {h['r27_ngspice_ohm']:.1f} "
            f"| {100 * h['tc_error']:.5f} % |")
    add("")
    add("Heads and body carry different TCs, so a device's TC depends on its head share, and "
        "R1, R2 and the string no longer cancel exactly. The window's TC error is the largest "
        "of V(T) / V(27) against x p + (1 - x) v over -40 to 125 C:")
    add("")
    he = d["head_share_tc_error_pct"]
    add("| code | older set | sign-off's set |")
    add("|---:|---:|---:|")
    for code in he["older"]:
        add(f"| {code} | {he['older'][code]:+.4f} % | {he['sim'][code]:+.4f} % |")
    add("")
    add("In the older set the end has no TC and the body has tc1 = -1.47e-3. In the "
        "sign-off's set the heads have tc1 = -4.3e-4 and the body is flat.")
    add("")

    # BUDGET SUMS
    add("## Budget sums")
    add("")
    add("Each sum takes the block rows' limits at the smallest window that its bench trims to "
        "(architecture, Block budgets).")
    add("")
    titles = {"trimmed": "trimmed_accuracy and full_scale", "supply": "supply_sensitivity",
              "drift": "drift"}
    for key, s_ in d["budget_sums"].items():
        add(f"**{titles[key]}**, at {s_['window_v']:.4f} V:")
        add("")
        add("| term | % of f |")
        add("|---|---:|")
        for t in s_["terms"]:
            add(f"| {t['term']} | {t['pct']:.3f} |")
        verdict = "within" if s_["sum_pct"] <= s_["limit_pct"] else "OVER"
        add(f"| **sum** ({verdict} the limit of {s_['limit_pct']:g} %) | **{s_['sum_pct']:.3f}** |")
        add("")

    # F(VIN)
    add("## f(Vin) at tt, 27 C, at the code nearest the trim")
    add("")
    add("| Vin (V) | f (kHz) |")
    add("|---:|---:|")
    for r in d["f_vin_tt"]:
        add(f"| {r['vin_v']:.1f} | {r['f_hz'] / 1e3:.3f} |")
    add("")

    # DRIFT
    add("## Predicted drift at Vin = 0.5 V")
    add("")
    add("The chosen window at every corner, with that corner's own VBE and dVBE, under each "
        "resistor TC. Each cell is the worst signed error over the drift row's temperatures "
        f"({', '.join(str(t) for t in SPEC_TEMPS)} C), and in brackets over the 5 C grid. The "
        "older set's and the card's TC shapes are taken as the same at every corner.")
    add("")
    add("| corner | older set's TC (chosen) | card's TC | sign-off's model set |")
    add("|---|---:|---:|---:|")
    for c, dd in d["drift"].items():
        cells = [f"{dd[k]['spec_worst_pct']:+.3f} % ({dd[k]['grid_worst_pct']:+.3f} %)"
                 for k in ("older", "card", "sim")]
        add(f"| {c} | " + " | ".join(cells) + " |")
    add("")
    add("![f(T) at tt under each resistor TC](sizing_drift.png)")
    add("")
    add("The sign-off's drift figure reads the third column, because its model set does not "
        "apply the resistor's TC. The drift row stays pending under its `tool:` row.")
    add("")

    # SUPPLY
    add("## Supply budget")
    add("")
    add("Each current is taken at the corner's own temperature, so the PTAT current rises "
        "at ff_hot (125 C) and the CTAT current falls.")
    add("")
    add("| item | tt (uA) | ff_hot (uA) | ss_cold (uA) |")
    add("|---|---:|---:|---:|")
    tot = [0.0, 0.0, 0.0]
    for r in d["supply_budget"]:
        add(f"| {r['item']} | {r['tt_ua']:.3f} | {r['ff_hot_ua']:.3f} | {r['ss_cold_ua']:.3f} |")
        tot = [tot[0] + r["tt_ua"], tot[1] + r["ff_hot_ua"], tot[2] + r["ss_cold_ua"]]
    add(f"| **total** (budget at ff_hot {LIMIT_IDD_FF_HOT:g} uA) | {tot[0]:.3f} | {tot[1]:.3f} "
        f"| {tot[2]:.3f} |")
    add("")
    add("V/R currents scale as 1/R at the corner and its temperature. The op-amp and logic "
        "rows are assumed until those blocks exist.")

    # LOOP
    if d.get("loop_check"):
        lc = d["loop_check"]
        add("")
        add("## Second simulation (`sizing/loop.py`)")
        add("")
        add("A transient of a behavioural relaxation loop at tt, 27 C, with the kit's "
            f"res_xhigh_po string ({R_UNITS} units) and MiM units ({C_UNITS}). The comparator, "
            "switches and current copies are ideal, which is allowed in this cross-check only. "
            f"Vin = {lc['vin_v']:.2f} V, dV = {lc['dv_v']:.3f} V.")
        add("")
        add("| figure | value |")
        add("|---|---:|")
        add(f"| f of the study (eq. (6), extracted R, MiM units' C) | {lc['f_study_hz'] / 1e3:.4f} kHz |")
        add(f"| f of the loop, edge count | {lc['f_loop_hz'] / 1e3:.4f} kHz |")
        add(f"| loop against the study | {lc['loop_vs_study_pct']:+.4f} % (within {LOOP_TOL_PCT:g} %) |")
        add(f"| loop against eq. (6) with its own R and C | {lc['loop_vs_its_eq6_pct']:+.2g} % |")
        add(f"| loop, edge count against 1/(tr + tf) | {lc['loop_twoway_pct']:+.2g} % |")
        add("")
        add("The loop shares the study's R and C models, so it checks the algebra and the "
            "measurement, not the circuit's own losses.")
    if paper_md:
        add("")
        add(paper_md.strip())
    add("")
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
    ap = argparse.ArgumentParser(description="sizing study of wool_vco: solve and report")
    ap.add_argument("--extract", default="build/sizing/extract.json")
    ap.add_argument("--limits", default="signoff/wool.limits.toml")
    ap.add_argument("--loop", default=None, help="JSON of the second simulation (sizing/loop.py)")
    ap.add_argument("--paper", action="store_true", help="add the paper cross-check (sizing/paper.py)")
    ap.add_argument("--design", default="sizing/design.json")
    ap.add_argument("--report", default="doc/sizing.md")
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
