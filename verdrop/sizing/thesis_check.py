# Thesis equations against ngspice

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from verdrop.sizing import response as rsp
from verdrop.sizing import thesis
from verdrop.sizing.ac import run_ac, run_pz

# The project's own small-signal point, not the thesis's: a turn-on state of the current amplifier
# with F1 = F2 = 8 and 40 native fingers at IL = 20 uA and CL = 300 pF. The values are of the order
# the tt sweeps of 'python -m verdrop.sizing.devices' give for these devices (0.53 mS for the pass
# array at 20 uA, for one); they were set by hand and are not read from the sweeps.
CHECK_POINT = {
    "gm0": 2e-6, "RG": 500e6, "CG": 10e-12, "beta": 0.5,
    "gm1": 0.5e-3, "Req": 60e3, "CL": 300e-12,
    "gm2": 12e-6, "gm3": 96e-6, "RAt": 2.5e6, "CA": 60e-15,
    "gm4": 70e-6, "gm5": 560e-6, "RBt": 250e3, "CB": 130e-15,
}

# Exact forms must agree to rounding. The approximate ones are held to what they can give at the
# check point and still fail at a factor of 2 in gain, which moves the margin by about 20 degrees:
# 3.37 fed with the crossing of 3.17 reads 5.9 degrees low there, because 3.17 puts the crossing
# 12% high.
TOLERANCE = {
    "exact_db": 0.05, "exact_deg": 0.5, "exact_roots": 0.01, "exact_ugf": 0.01, "exact_pm": 0.5,
    "approx_dc": 0.15, "approx_roots": 0.15, "approx_ugf": 0.25, "approx_pm": 8.0, "design_pm": 5.0,
}


@dataclass
class Comparison:
    name: str
    figures: dict = field(default_factory=dict)
    errors: dict = field(default_factory=dict)
    limits: dict = field(default_factory=dict)

    @property
    def passed(self):
        return all(self.errors[key] <= self.limits[key] for key in self.limits)

    def report(self):
        parts = [f"{key} = {value:.4g}" for key, value in self.figures.items()]
        parts += [f"{key} error {self.errors[key]:.3g} (limit {self.limits[key]:g})" for key in self.limits]
        text = f"{self.name}: " + ", ".join(parts) + (" PASS" if self.passed else " FAIL")
        print(text, flush=True)
        return text


def check(comparison, key, error, limit):
    comparison.errors[key] = error
    comparison.limits[key] = limit


# controlled-source netlists of appendix B.6

def type3_netlist(v, injection="a"):
    """Type III loop with the drain of M1 on a 1 ohm sense resistor, so the loop is cut there.

    injection 'a' drives i_x into the gate of M2, 'vo' drives the output node.
    """
    lines = [
        f"ra a 0 {v['RAt']:.6g}",
        f"rm2 a 0 {1 / v['gm2']:.6g}",
        f"ca a 0 {v['CA']:.6g}",
        f"gm3 b 0 a 0 {v['gm3']:.6g}",
        f"rm4 b vo {1 / v['gm4']:.6g}",
        f"rb b vo {v['RBt']:.6g}",
        f"cb b vo {v['CB']:.6g}",
        f"gm5 0 vo b vo {v['gm5']:.6g}",
        f"cl vo 0 {v['CL']:.6g}",
        f"req vo 0 {v['Req']:.6g}",
        f"efb fb 0 vo 0 {v['beta']:.6g}",
        f"gm0 g 0 fb 0 {v['gm0']:.6g}",
        f"rg g 0 {v['RG']:.6g}",
        f"cg g 0 {v['CG']:.6g}",
        f"gm1 d1 vo g vo {v['gm1']:.6g}",
        "rsense d1 0 1",
    ]
    if injection == "a":
        lines.append("ix 0 a dc 0 ac 1")
    else:
        # drop both mirrors so that only H_I remains
        lines = [line for line in lines if line.split()[0] not in ("ra", "rm2", "ca", "gm3", "gm5", "rm4", "rb", "cb")]
        lines.append("ix 0 vo dc 0 ac 1")
    return lines


def mirror1_netlist(v):
    return [f"ra a 0 {v['RAt']:.6g}", f"rm2 a 0 {1 / v['gm2']:.6g}", f"ca a 0 {v['CA']:.6g}",
            f"gm3 out 0 a 0 {v['gm3']:.6g}", "rout out 0 1", "ix 0 a dc 0 ac 1"]


def mirror2_netlist(v):
    """Mirror 2 fed with i_M3 at B; the output node is held by a 1 ohm resistor."""
    return [f"rm4 b vo {1 / v['gm4']:.6g}", f"rb b vo {v['RBt']:.6g}", f"cb b vo {v['CB']:.6g}",
            f"gm5 0 vo b vo {v['gm5']:.6g}", "rout vo 0 1", "ix 0 b dc 0 ac 1"]


def voltage_loop_netlist(beta_value, gm_value, rg_value, cg_value):
    return ["vin vo 0 dc 0 ac 1", f"efb fb 0 vo 0 {beta_value:.6g}", f"gm0 g 0 fb 0 {gm_value:.6g}",
            f"rg g 0 {rg_value:.6g}", f"cg g 0 {cg_value:.6g}"]


# comparisons, one for each expression

def loop_spice(values, workdir):
    """Return ratio T = -i_y / i_x of the cut loop; i_y = -i_M1 is V(d1) over the 1 ohm."""
    freq, out = run_ac("* thesis Type III current loop", type3_netlist(values), {"t": "-v(d1)"},
                       Path(workdir) / "loop")
    return freq, out["t"]


def compare_loop(values, workdir, expression=None):
    """B.150 against the cut loop in ngspice: magnitude, phase, unity gain, margin and poles."""
    expression = thesis.return_ratio() if expression is None else expression
    freq, spice = loop_spice(values, workdir)
    model = thesis.response(expression, values, freq)
    result = Comparison("B.150 current loop gain")
    db, deg = rsp.worst_difference(freq, model, spice)
    check(result, "magnitude_db", db, TOLERANCE["exact_db"])
    check(result, "phase_deg", deg, TOLERANCE["exact_deg"])
    crossing_model = rsp.last_falling_crossing(freq, model)
    crossing_spice = rsp.last_falling_crossing(freq, spice)
    if crossing_model is None or crossing_spice is None:
        check(result, "crossing", 1.0, 0.0)
    else:
        result.figures.update(ugf_hz=crossing_spice["ugf_hz"], pm_deg=crossing_spice["pm_deg"])
        check(result, "ugf", rsp.ratio_error(crossing_model["ugf_hz"], crossing_spice["ugf_hz"]),
              TOLERANCE["exact_ugf"])
        check(result, "pm_deg", abs(crossing_model["pm_deg"] - crossing_spice["pm_deg"]), TOLERANCE["exact_pm"])
    poles_spice, _ = run_pz("* thesis Type III poles", type3_netlist(values), ("a", "0"), ("d1", "0"), "cur",
                            Path(workdir) / "loop_pz")
    poles_model, _ = thesis.roots(expression, values)
    result.figures["poles"] = len(poles_spice)
    try:
        check(result, "poles", rsp.match_roots(poles_model, poles_spice), TOLERANCE["exact_roots"])
    except rsp.ResponseError:
        check(result, "poles", 1.0, 0.0)
    result.figures["dc_gain"] = abs(spice[0])
    return result


def compare_h_i(values, workdir, expression=None):
    """Equation 3.25 and its poles and zero 3.13 to 3.15 against ngspice."""
    expression = thesis.h_i() if expression is None else expression
    netlist = type3_netlist(values, injection="vo")
    freq, out = run_ac("* H_I of the thesis", netlist, {"h": "-v(d1)"}, Path(workdir) / "h_i")
    spice = -out["h"]
    model = thesis.response(expression, values, freq)
    result = Comparison("3.25 H_I")
    db, deg = rsp.worst_difference(freq, model, spice)
    check(result, "magnitude_db", db, TOLERANCE["exact_db"])
    check(result, "phase_deg", deg, TOLERANCE["exact_deg"])
    poles, zeros = run_pz("* H_I poles", netlist, ("0", "vo"), ("d1", "0"), "cur", Path(workdir) / "h_i_pz")
    approx_poles = [thesis.evaluate(thesis.pole_p1(), values), thesis.evaluate(thesis.pole_p2(), values)]
    approx_zero = thesis.evaluate(thesis.zero_z1(), values)
    result.figures.update(p1=approx_poles[0], p2=approx_poles[1], z1=approx_zero)
    check(result, "p1_p2", rsp.match_roots(approx_poles, poles), TOLERANCE["approx_roots"])
    check(result, "z1", rsp.match_roots([approx_zero], zeros), TOLERANCE["exact_roots"])
    return result


def compare_mirror1(values, workdir, pole=None):
    """Mirror-1 pole, B.131 and 3.28, against ngspice pz; gain against the DC point."""
    poles, _ = run_pz("* thesis mirror 1", mirror1_netlist(values), ("0", "a"), ("out", "0"), "cur",
                      Path(workdir) / "mirror1")
    exact = thesis.evaluate(thesis.pole_p3_exact(), values) if pole is None else pole
    approx = thesis.evaluate(thesis.pole_p3(), values)
    result = Comparison("B.131 and 3.28 mirror-1 pole")
    result.figures.update(p3_spice=poles[0].real, p3_exact=exact, p3_approx=approx)
    check(result, "p3_exact", rsp.match_roots([exact], poles), TOLERANCE["exact_roots"])
    check(result, "p3_approx", rsp.match_roots([approx], poles), TOLERANCE["approx_roots"])
    return result


def compare_mirror2(values, workdir, pole=None, zero=None):
    """Mirror-2 pole 3.35 and zero 3.36 against ngspice pz."""
    poles, zeros = run_pz("* thesis mirror 2", mirror2_netlist(values), ("0", "b"), ("vo", "0"), "cur",
                          Path(workdir) / "mirror2")
    pole = thesis.evaluate(thesis.pole_p4_exact(), values) if pole is None else pole
    zero = thesis.evaluate(thesis.zero_z2_exact(), values) if zero is None else zero
    result = Comparison("3.35 and 3.36 mirror-2 pole and zero")
    result.figures.update(p4_spice=poles[0].real, z2_spice=zeros[0].real if zeros else float("nan"),
                          p4_approx=thesis.evaluate(thesis.pole_p4(), values),
                          z2_approx=thesis.evaluate(thesis.zero_z2(), values))
    check(result, "p4", rsp.match_roots([pole], poles), TOLERANCE["exact_roots"])
    try:
        check(result, "z2", rsp.match_roots([zero], zeros), TOLERANCE["exact_roots"])
    except rsp.ResponseError:
        check(result, "z2", 1.0, 0.0)
    check(result, "p4_approx", rsp.match_roots([result.figures["p4_approx"]], poles), TOLERANCE["approx_roots"])
    check(result, "z2_approx", rsp.match_roots([result.figures["z2_approx"]], zeros), TOLERANCE["approx_roots"])
    return result


def compare_dc(values, workdir):
    """DC gain 3.32, both forms, against the cut loop at 1 Hz."""
    freq, spice = loop_spice(values, workdir)
    measured = abs(spice[0])
    result = Comparison("3.32 DC current gain")
    exact = thesis.evaluate(thesis.dc_gain_exact(), values)
    with_one = thesis.evaluate(thesis.dc_gain_with_one(), values)
    ratio = thesis.evaluate(thesis.dc_gain_ratio(), values)
    result.figures.update(spice=measured, b154_exact=exact, with_one=with_one, ratio_form=ratio)
    check(result, "exact", rsp.ratio_error(exact, measured), TOLERANCE["exact_roots"])
    check(result, "with_one", rsp.ratio_error(with_one, measured), TOLERANCE["approx_dc"])
    check(result, "ratio_form", rsp.ratio_error(ratio, measured), TOLERANCE["approx_dc"])
    return result


def approximate_margin(values):
    """Unity gain 3.17 and margin 3.37 from the pole approximations."""
    l_dc = thesis.evaluate(thesis.dc_gain_exact(), values)
    p1, z1, p2 = (thesis.evaluate(f(), values) for f in (thesis.pole_p1, thesis.zero_z1, thesis.pole_p2))
    p3 = thesis.evaluate(thesis.pole_p3_exact(), values)
    p4 = thesis.evaluate(thesis.pole_p4_exact(), values)
    omega_u = thesis.unity_gain(l_dc, p1, z1, p2)
    return omega_u, thesis.phase_margin(omega_u, p3, p4)


def compare_margin(values, workdir, omega_u=None, margin=None):
    """Equations 3.17 and 3.37 against the crossing that ngspice gives."""
    freq, spice = loop_spice(values, workdir)
    crossing = rsp.last_falling_crossing(freq, spice)
    predicted_u, predicted_pm = approximate_margin(values)
    omega_u = predicted_u if omega_u is None else omega_u
    margin = predicted_pm if margin is None else margin
    result = Comparison("3.17 and 3.37 unity gain and margin")
    if crossing is None:
        check(result, "crossing", 1.0, 0.0)
        return result
    result.figures.update(ugf_spice_hz=crossing["ugf_hz"], ugf_model_hz=omega_u / (2 * math.pi),
                          pm_spice=crossing["pm_deg"], pm_model=margin)
    check(result, "ugf", rsp.ratio_error(omega_u / (2 * math.pi), crossing["ugf_hz"]), TOLERANCE["approx_ugf"])
    check(result, "pm_deg", abs(margin - crossing["pm_deg"]), TOLERANCE["approx_pm"])
    return result


def designed_point(values, printed=False):
    """Scale g_m3 so that the DC gain meets 3.38 (or 3.39, printed or corrected)."""
    v = dict(values)
    p1, z1, p2 = (thesis.evaluate(f(), v) for f in (thesis.pole_p1, thesis.zero_z1, thesis.pole_p2))
    if printed is None:
        target = thesis.design_gain(p1, z1, p2, thesis.evaluate(thesis.pole_p3(), v),
                                    thesis.evaluate(thesis.pole_p4(), v))
    else:
        target = thesis.design_gain_devices(v, printed=printed)
    v["gm3"] *= target / thesis.evaluate(thesis.dc_gain_exact(), v)
    return v, target


def compare_design(values, workdir, printed=None):
    """Margin in ngspice of a loop whose DC gain is set by the 60 degree design equation."""
    v, target = designed_point(values, printed)
    name = {None: "3.38", False: "3.39 corrected", True: "3.39 as printed"}[printed]
    freq, spice = loop_spice(v, Path(workdir) / name.replace(" ", "_"))
    crossing = rsp.last_falling_crossing(freq, spice)
    result = Comparison(f"{name} 60 degree design equation")
    if crossing is None:
        check(result, "crossing", 1.0, 0.0)
        return result
    result.figures.update(l_dc=target, ugf_hz=crossing["ugf_hz"], pm_deg=crossing["pm_deg"])
    check(result, "pm_deg", abs(crossing["pm_deg"] - 60.0), TOLERANCE["design_pm"])
    return result


def compare_adaptive_bias(workdir, bias_ref=2e-6, biases=(0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6), law=None,
                          beta_value=0.5, gm_ref=20e-6, rg_ref=50e6, cg_value=2e-12):
    """Equation 3.71 with the bias laws of section 3.7.2, at five EA bias currents, in ngspice."""
    law = thesis.adaptive_bias if law is None else law
    result = Comparison("3.71 adaptive bias")
    worst_db, worst_pole, worst_ugf = 0.0, 0.0, 0.0
    for bias in biases:
        gm_value, rg_value = law(gm_ref, rg_ref, bias_ref, bias)
        tag = f"{bias * 1e6:g}u"
        freq, out = run_ac(f"* EA at {tag}", voltage_loop_netlist(beta_value, gm_value, rg_value, cg_value),
                           {"lv": "-v(g)"}, Path(workdir) / f"ea_{tag}")
        spice = out["lv"]

        # the expression uses the laws themselves, so a wrong law in the netlist shows here
        gm_expected, rg_expected = thesis.adaptive_bias(gm_ref, rg_ref, bias_ref, bias)
        dc = thesis.voltage_loop_dc(beta_value, gm_expected, rg_expected)
        pole_hz = 1.0 / (2 * math.pi * rg_expected * cg_value)
        ugf_hz = beta_value * gm_expected / (2 * math.pi * cg_value)
        crossing = rsp.last_falling_crossing(freq, spice)
        worst_db = max(worst_db, abs(20 * math.log10(dc) - rsp.dc_gain_db(spice)))
        gain = np.abs(spice)
        measured_pole = float(np.interp(3.0103, -20 * np.log10(gain / gain[0]), freq))
        worst_pole = max(worst_pole, rsp.ratio_error(pole_hz, measured_pole))
        worst_ugf = max(worst_ugf, rsp.ratio_error(ugf_hz, crossing["ugf_hz"]) if crossing else 1.0)
        result.figures[f"dc_db_{tag}"] = rsp.dc_gain_db(spice)
    check(result, "dc_db", worst_db, TOLERANCE["exact_db"] * 2)
    check(result, "pole", worst_pole, 0.02)
    check(result, "ugf", worst_ugf, 0.02)
    return result
