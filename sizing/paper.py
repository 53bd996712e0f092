#!/usr/bin/env python3
"""The reference paper's own numbers against its own equations (sizing study,
cross-check 1 of issue 3).

    python3 sizing/paper.py        # prints a markdown section

Reference: "A Design of CMOS VCO Using Bandgap Voltage Reference" (Choi,
2003; in Korean, title translated).  Read from it:

  section III, Table 1 (transistor widths, all L = 0.5 um; resistors):
      MP1 = 5.0 um, MP2 = 0.5 um        n  = MP1/MP2  = 10
      MN3 = 0.5 um, MN7 = 1.3 um        a1 = MN7/MN3  = 2.6
      MN11 = 1.3 um                     a2 = MN11/MN3 = 2.6
      R1 = 1000 kOhm, R2 = 9600 kOhm, R3 = 5000 kOhm
  section III, Table 2: R5 = 100 kOhm, C1 = 155 pF
  section III, equations
      (11) I1    = Vt ln n / R1
      (18) Vref1 = |2 Vthp| + (R2/R1) Vt a1 ln n      (first form: |2 Vthp| + R2 I3)
      (19) Vref2 = |Vthp|   + (R3/R1) Vt a2 ln n
      (20) f     = Vin / (2 R5 C1 (Vref1 - Vref2))     (the form of eq. (6), section II)
  section IV (simulation results): Vref1 = 3.6 V, Vref2 = 1.9 V, I1 = 140 nA;
      f = 19.8 kHz at Vin = 1.5 V and 37.5 kHz at Vin = 3.0 V (Fig. 6);
      13 kHz at 1 V to 40 kHz at 3.25 V (Fig. 7); the temperature error is
      referred to 25 C (eq. (21)), so Vt is taken at 25 C = 298.15 K.

The equations are sympy expressions in symbols; the numbers come from
substituting the table values.  check() returns every figure in a dict (SI
units), markdown() writes the section.  Nothing here runs a simulator.
"""
import sys

import sympy as sp

# ---- constants and the paper's values ----------------------------------------

K_B = 1.380649e-23          # J/K, exact (SI 2019)
Q_E = 1.602176634e-19       # C, exact (SI 2019)
T_ROOM = 298.15             # K: 25 C, the paper's reference temperature (section IV)

# Table 1 (section III): widths in um (every L is 0.5 um), resistors in ohms
TABLE1 = {"W_MP1": 5.0, "W_MP2": 0.5, "W_MN3": 0.5, "W_MN7": 1.3, "W_MN11": 1.3,
          "R1": 1000e3, "R2": 9600e3, "R3": 5000e3}
# Table 2 (section III)
TABLE2 = {"R5": 100e3, "C1": 155e-12}
# Stated results (section IV)
STATED = {"Vref1": 3.6, "Vref2": 1.9, "I1": 140e-9,
          "f": {1.5: 19.8e3, 3.0: 37.5e3},          # Fig. 6
          "f_range": {1.0: 13e3, 3.25: 40e3}}       # Fig. 7, text of section IV

# ---- the equations (sympy) ---------------------------------------------------

k, q, T = sp.symbols("k q T", positive=True)
n, a1, a2 = sp.symbols("n alpha1 alpha2", positive=True)
R1, R2, R3, R5, C1 = sp.symbols("R1 R2 R3 R5 C1", positive=True)
Vthp = sp.symbols("Vthp_abs", positive=True)        # |Vthp|
I1s, Vin, dV = sp.symbols("I1 V_IN dV", positive=True)

VT = k * T / q                                       # thermal voltage
EQ11 = VT * sp.log(n) / R1                           # (11) I1
PTAT18 = (R2 / R1) * VT * a1 * sp.log(n)             # (18) PTAT term, = R2 I3 = R2 a1 I1
PTAT19 = (R3 / R1) * VT * a2 * sp.log(n)             # (19) PTAT term
EQ18 = 2 * Vthp + PTAT18                             # (18) Vref1
EQ19 = Vthp + PTAT19                                 # (19) Vref2
EQ20 = Vin / (2 * R5 * C1 * dV)                      # (20) = (6)


def table_values():
    """The symbol substitutions of Table 1 (n, a1, a2 as width ratios)."""
    t = TABLE1
    return {k: K_B, q: Q_E, T: T_ROOM,
            n: sp.Rational(str(t["W_MP1"])) / sp.Rational(str(t["W_MP2"])),
            a1: sp.Rational(str(t["W_MN7"])) / sp.Rational(str(t["W_MN3"])),
            a2: sp.Rational(str(t["W_MN11"])) / sp.Rational(str(t["W_MN3"])),
            R1: t["R1"], R2: t["R2"], R3: t["R3"]}


def _num(expr, subs):
    value = sp.N(expr.subs(subs), 15)
    if not value.is_real or not value.is_number:
        raise ValueError(f"{expr} does not evaluate to a real number: {value}")
    return float(value)


def _solve_one(equation, symbol):
    roots = sp.solve(equation, symbol)
    if len(roots) != 1:
        raise ValueError(f"{equation}: expected one root for {symbol}, got {roots}")
    return roots[0]


def check():
    """Every figure of the hand check, in SI units."""
    s = table_values()
    v1, v2, i1_stated = STATED["Vref1"], STATED["Vref2"], STATED["I1"]
    r = {"vt": _num(VT, s), "n": float(s[n]), "a1": float(s[a1]), "a2": float(s[a2])}
    r["i1"] = _num(EQ11, s)
    r["i1_ratio"] = i1_stated / r["i1"]                 # stated / eq. (11)
    r["ptat18"] = _num(PTAT18, s)
    r["ptat19"] = _num(PTAT19, s)
    # |Vthp| that each statement needs, solved from the symbolic forms
    r["vthp18"] = _num(_solve_one(sp.Eq(EQ18, v1), Vthp), s)
    r["vthp19"] = _num(_solve_one(sp.Eq(EQ19, v2), Vthp), s)
    r["vthp_diff"] = _num(_solve_one(sp.Eq(EQ18 - EQ19, v1 - v2), Vthp), s)
    vth = [r["vthp18"], r["vthp19"], r["vthp_diff"]]
    r["vthp_spread"] = max(vth) - min(vth)
    # the stated I1 put into (18) and (19) in their first form (R2 I3, I3 = a1 I1)
    r["ptat18_at_i1"] = _num(R2 * a1 * I1s, {**s, I1s: i1_stated})
    r["ptat19_at_i1"] = _num(R3 * a2 * I1s, {**s, I1s: i1_stated})
    r["vthp18_at_i1"] = _num(_solve_one(sp.Eq(2 * Vthp + R2 * a1 * I1s, v1), Vthp),
                             {**s, I1s: i1_stated})
    r["vthp19_at_i1"] = _num(_solve_one(sp.Eq(Vthp + R3 * a2 * I1s, v2), Vthp),
                             {**s, I1s: i1_stated})
    # what (11) would need to give the stated I1: n with R1 kept, R1 with n kept
    r["n_for_i1"] = _num(_solve_one(sp.Eq(EQ11, I1s), n), {**s, I1s: i1_stated})
    r["r1_for_i1"] = _num(_solve_one(sp.Eq(EQ11, I1s), R1), {**s, I1s: i1_stated})
    # eq. (20) with Table 2 and the stated window
    f_subs = {R5: TABLE2["R5"], C1: TABLE2["C1"], dV: v1 - v2}
    r["f20"] = {}
    for vin, f_paper in list(STATED["f"].items()) + list(STATED["f_range"].items()):
        f_eq = _num(EQ20, {**f_subs, Vin: vin})
        dv_implied = _num(_solve_one(sp.Eq(EQ20, f_paper), dV),
                          {R5: TABLE2["R5"], C1: TABLE2["C1"], Vin: vin})
        r["f20"][vin] = {"f_eq": f_eq, "f_paper": f_paper, "ratio": f_paper / f_eq,
                         "dv_implied": dv_implied}
    f15, f30 = STATED["f"][1.5], STATED["f"][3.0]
    r["f_paper_ratio_3v_1v5"] = f30 / f15            # eq. (20) says 2 exactly
    return r


def markdown(r=None):
    r = r or check()
    vt_mv = r["vt"] * 1e3
    f20 = r["f20"]
    lines = [
        "## The reference paper's numbers against its own equations",
        "",
        "Generated by `python3 sizing/paper.py` (sympy; no simulation). Source: "
        "\"A Design of CMOS VCO Using Bandgap Voltage Reference\" (Choi, 2003; "
        "title translated from Korean), section III (Table 1, Table 2, eqs. (11), "
        "(18)-(20)) and section IV (stated results). Table 1 read as: MP1 = 5.0 um, "
        "MP2 = 0.5 um, MN3 = 0.5 um, MN7 = MN11 = 1.3 um (all L = 0.5 um), so "
        f"n = {r['n']:g}, a1 = {r['a1']:g}, a2 = {r['a2']:g}; R1 = 1000 kOhm, "
        "R2 = 9600 kOhm, R3 = 5000 kOhm. Table 2: R5 = 100 kOhm, C1 = 155 pF. "
        f"Vt = kT/q at 25 C (298.15 K) = {vt_mv:.4f} mV.",
        "",
        "| quantity | from the equations | stated (section IV) | note |",
        "|---|---:|---:|---|",
        f"| I1, eq. (11) = Vt ln n / R1 | {r['i1'] * 1e9:.2f} nA | 140 nA | "
        f"stated / eq. = {r['i1_ratio']:.3f} |",
        f"| PTAT term of (18), (R2/R1) Vt a1 ln n | {r['ptat18']:.4f} V | - | with I1 = 140 nA: "
        f"R2 a1 I1 = {r['ptat18_at_i1']:.4f} V |",
        f"| PTAT term of (19), (R3/R1) Vt a2 ln n | {r['ptat19']:.4f} V | - | with I1 = 140 nA: "
        f"R3 a2 I1 = {r['ptat19_at_i1']:.4f} V |",
        f"| \\|Vthp\\| that (18) needs for Vref1 = 3.6 V | {r['vthp18']:.4f} V | - | "
        f"with I1 = 140 nA: {r['vthp18_at_i1']:.4f} V |",
        f"| \\|Vthp\\| that (19) needs for Vref2 = 1.9 V | {r['vthp19']:.4f} V | - | "
        f"with I1 = 140 nA: {r['vthp19_at_i1']:.4f} V |",
        f"| \\|Vthp\\| that (18) - (19) needs for Vref1 - Vref2 = 1.7 V | {r['vthp_diff']:.4f} V "
        f"| - | spread of the three: {r['vthp_spread'] * 1e3:.0f} mV |",
    ]
    for vin in sorted(f20):
        e = f20[vin]
        fig = "Fig. 6" if vin in STATED["f"] else "Fig. 7, range end"
        lines.append(
            f"| f, eq. (20) at Vin = {vin:g} V, dV = 1.7 V | {e['f_eq'] / 1e3:.2f} kHz | "
            f"{e['f_paper'] / 1e3:g} kHz ({fig}) | stated / eq. = {e['ratio']:.4f}; "
            f"the stated f needs dV = {e['dv_implied']:.3f} V |")
    lines += [
        "",
        "Where the paper's numbers do not follow its equations:",
        "",
        f"- The three \\|Vthp\\| disagree: (18) alone needs {r['vthp18']:.3f} V, (19) alone "
        f"{r['vthp19']:.3f} V, their difference {r['vthp_diff']:.3f} V (spread "
        f"{r['vthp_spread'] * 1e3:.0f} mV). One \\|Vthp\\| cannot give both stated references "
        "with the Table 1 values.",
        f"- The stated I1 = 140 nA is {r['i1_ratio']:.2f} times what eq. (11) gives "
        f"({r['i1'] * 1e9:.2f} nA). (11) would need n = {r['n_for_i1']:.0f} (not 10) or "
        f"R1 = {r['r1_for_i1'] / 1e3:.0f} kOhm (not 1000 kOhm). With I1 = 140 nA the PTAT "
        f"term of (18) is R2 a1 I1 = {r['ptat18_at_i1']:.3f} V, which leaves "
        f"2 \\|Vthp\\| = {2 * r['vthp18_at_i1']:.3f} V of the stated 3.6 V (and (19) "
        f"leaves \\|Vthp\\| = {r['vthp19_at_i1']:.3f} V of 1.9 V): far below any PMOS "
        "threshold, so the stated I1 and the stated references cannot both hold in (18)-(19).",
        f"- Eq. (20) with Table 2 and the stated window gives {f20[1.5]['f_eq'] / 1e3:.2f} kHz "
        f"at 1.5 V and {f20[3.0]['f_eq'] / 1e3:.2f} kHz at 3.0 V; the paper reports 19.8 and "
        f"37.5 kHz (ratios {f20[1.5]['ratio']:.3f} and {f20[3.0]['ratio']:.3f}), about 30 % "
        "low, although section IV says simulation and calculation differ by less than 5 % "
        "from 1 V to 3.25 V. The stated f would need a window of "
        f"{f20[1.5]['dv_implied']:.2f} to {f20[3.0]['dv_implied']:.2f} V, not 1.7 V. Nor "
        f"is the stated f proportional to Vin: f(3.0 V) / f(1.5 V) = "
        f"{r['f_paper_ratio_3v_1v5']:.3f}, where (20) gives 2.",
    ]
    return "\n".join(lines)


def main(argv=None):
    try:
        text = markdown()
    except (ValueError, TypeError) as e:
        print(f"sizing/paper.py: {e}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
