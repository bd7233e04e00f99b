# Rest point and small-signal values of the folded regulator

from dataclasses import dataclass, replace

VOUT = 1.2
EDGE_S = 100e-9

# res_xhigh_po at 1,700 instead of 2,000 ohm per square at the low corner; 0.87 of the
# nominal current at the high one
RESISTOR_FACTOR = {None: 1.0, "low": 0.85, "high": 1.0 / 0.87}

# parasitics not in the device sweeps: routing and drains at each node, and the field
# capacitance of res_xhigh_po (0.35 um wide, about 6 fF per MOhm), half at each end
WIRING_F = {"a": 5e-15, "b": 8e-15, "sd": 5e-15, "p": 150e-15, "g": 10e-15}
RESISTOR_F_PER_OHM = 6e-21


@dataclass
class Proposal:
    """Design choices of the regulator, the one input of the model besides the device sweeps."""
    pass_fingers: int = 40
    f1: int = 8
    f2: int = 8
    ia0: float = 0.8e-6
    ra: float = 2.0e6
    rb: float = 1.6e6
    rdiv: float = 1.2e6
    beta: float = 0.5
    sensor_fingers: int = 2
    ms1_fingers: int = 4
    pulldown_ratio: float = 0.01
    cp_added: float = 0.0
    rz: float = 300e3
    cz: float = 5e-12
    leak_replica: float = 0.0
    ea_gain_factor: float = 10.0
    mirror2: str = "punit_svt"
    ea_tail: float = 0.2e-6
    ea_input_fingers: int = 1
    cg: float = 10e-12
    bias_current: float = 1.0e-6
    floor_reference: float = 0.5e-6

    # fixed sink of P beside MS3, in nlong fingers, and IA0 split over plong fingers
    rest_sink: float = 0.0
    rest_sink_fingers: int = 0
    ia0_fingers: int = 1

    def at(self, **changes):
        return replace(self, **changes)


class RestPointError(Exception):
    """A rest point that cannot be found for the proposal at a corner."""


def solve_voltage(sweep, fingers, resistor, current, vmax=None):
    """Gate voltage at which fingers of a diode plus a shunt resistor take a current."""
    low, high = float(sweep.vgs[0]), float(sweep.vgs[-1]) if vmax is None else vmax
    low = max(low, 0.0)

    def taken(voltage):
        return fingers * sweep.at_vgs(voltage)["id"] + (voltage / resistor if resistor else 0.0)

    if current <= taken(low):
        return low
    if current > taken(high):
        raise RestPointError(f"{sweep.name}: {current:.3g} A needs more than {high:.2f} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if taken(middle) < current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def chain(op, proposal, corner, sensor_current):
    """Currents and voltages of the current amplifier for a given sensor current."""
    factor = RESISTOR_FACTOR[corner.get("res")]
    ra, rb = proposal.ra * factor, proposal.rb * factor
    ia0 = proposal.ia0 / factor
    nunit, punit = op["nunit"], op[proposal.mirror2]
    into_a = max(ia0 - sensor_current, 0.0)
    va = solve_voltage(nunit, 2, ra, into_a)
    m2 = 2 * nunit.at_vgs(va)["id"]
    m3 = 2 * proposal.f1 * nunit.at_vgs(va)["id"]
    vb = solve_voltage(punit, 2, rb, m3)
    m4 = 2 * punit.at_vgs(vb)["id"]
    m5 = 2 * proposal.f2 * punit.at_vgs(vb)["id"]

    # a copy of M5 with its gate at VIN leaks into an NMOS mirror that sinks from P
    replica = proposal.leak_replica * 2 * proposal.f2 * punit.at_vgs(0.0)["id"]
    return {"ia0": ia0, "ra": ra, "rb": rb, "va": va, "vsg4": vb, "m2": m2, "m3": m3, "m4": m4, "m5": m5,
            "replica": replica, "m5_net": m5 - replica, "into_a": into_a}


def rest_point(op, proposal, corner):
    """The sensor current at which M5 supplies exactly the pull-down MS3 sinks from P."""
    rest_sink = proposal.rest_sink / resistor_factor(corner)

    def excess(current):
        return chain(op, proposal, corner, current)["m5_net"] - proposal.pulldown_ratio * current - rest_sink

    low, high = 0.0, chain(op, proposal, corner, 0.0)["ia0"]

    # a leaking M5 can hold P up past IA0, so the bracket widens until the pull-down wins
    for _ in range(40):
        if excess(high) < 0:
            break
        high *= 2
    else:
        raise RestPointError(f"{corner['name']}: no rest point below {high:.3g} A")
    if excess(low) <= 0:
        raise RestPointError(f"{corner['name']}: M5 cannot supply the pull-down even with A fully driven")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    current = 0.5 * (low + high)
    point = chain(op, proposal, corner, current)
    point["sensor"] = current
    point["ms3"] = proposal.pulldown_ratio * current
    point["rest_sink"] = rest_sink
    return point


def resistor_factor(corner):
    return RESISTOR_FACTOR[corner.get("res")]


def pass_point(op, proposal, corner, load, rest):
    """Operating point of one pass finger carrying its share of the load, divider and sensor."""
    factor = resistor_factor(corner)
    total = load + VOUT / (proposal.rdiv * factor) + rest["sensor"]
    finger = op["native"].at_current(total / proposal.pass_fingers)
    finger["total"] = total
    finger["vp"] = VOUT + finger["vgs"]
    return finger


def ea_values(op, proposal, corner):
    factor = resistor_factor(corner)
    tail = proposal.ea_tail / factor
    side = tail / 2
    gm = proposal.ea_input_fingers * op["psense"].at_current(side / proposal.ea_input_fingers)["gm"]
    rg = proposal.ea_gain_factor / (op["nlong"].at_current(side)["gds"] + op["plong"].at_current(side)["gds"])
    return {"tail": tail, "GmEA": gm, "RG": rg}


def small_signal(op, proposal, corner, load, cload):
    """Values of the folded netlist at one corner, load and load capacitance."""
    rest = rest_point(op, proposal, corner)
    factor = resistor_factor(corner)
    nunit, punit, psense = op["nunit"], op[proposal.mirror2], op["psense"]
    m2 = nunit.at_vgs(rest["va"])
    m4 = punit.at_vgs(rest["vsg4"])
    sensor = psense.at_current(rest["sensor"] / proposal.sensor_fingers)
    vsd = solve_voltage(nunit, proposal.ms1_fingers, None, rest["sensor"])
    ms1 = nunit.at_vgs(vsd)
    finger = pass_point(op, proposal, corner, load, rest)
    ea = ea_values(op, proposal, corner)
    n = proposal.pass_fingers
    ia0_source = op["plong"].at_current(rest["ia0"] / proposal.ia0_fingers)
    sink = {"gds": 0.0, "cgd": 0.0}
    if proposal.rest_sink_fingers:
        sink = op["nlong"].at_current(rest["rest_sink"] / proposal.rest_sink_fingers)
    ra_cap = RESISTOR_F_PER_OHM * rest["ra"] / 2
    rb_cap = RESISTOR_F_PER_OHM * rest["rb"] / 2
    ms1_total = proposal.ms1_fingers * ms1["gm"]
    values = {
        "CL": cload, "gload": 0.0, "Rdiv": proposal.rdiv * factor, "beta": proposal.beta,
        "gmN": n * finger["gm"], "gmbN": n * finger["gmbs"], "gdsN": n * finger["gds"],
        "CgsN": n * finger["cgs"], "CgdN": n * finger["cgd"],
        "Cp": WIRING_F["p"] + proposal.cp_added + 2 * proposal.f2 * m4["cgd"]
        + proposal.rest_sink_fingers * sink["cgd"],
        "gP": 2 * proposal.f2 * m4["gds"] + proposal.pulldown_ratio * proposal.ms1_fingers * ms1["gds"]
        + proposal.rest_sink_fingers * sink["gds"],
        "Rz": proposal.rz, "Cz": proposal.cz,
        "gm5": 2 * proposal.f2 * m4["gm"], "Cgd5": 2 * proposal.f2 * m4["cgd"],
        "gB": 1.0 / rest["rb"] + 2 * m4["gds"] + 2 * proposal.f1 * m2["gds"], "gm4": 2 * m4["gm"],
        "CB": 2 * (1 + proposal.f2) * m4["cgg"] + WIRING_F["b"] + rb_cap,
        "gm3": 2 * proposal.f1 * m2["gm"],
        "gA": 1.0 / rest["ra"] + 2 * m2["gds"],
        "gAdrv": proposal.ms1_fingers * ms1["gds"] + proposal.ia0_fingers * ia0_source["gds"],
        "gm2": 2 * m2["gm"],
        "CA": 2 * (1 + proposal.f1) * m2["cgg"] + WIRING_F["a"] + ra_cap,
        "gms": proposal.sensor_fingers * sensor["gm"], "gdss": proposal.sensor_fingers * sensor["gds"],
        "Cgss": proposal.sensor_fingers * sensor["cgs"],
        "gms1": ms1_total + proposal.ms1_fingers * ms1["gds"],
        "Csd": 2 * proposal.ms1_fingers * ms1["cgg"] + proposal.sensor_fingers * sensor["cgd"] + WIRING_F["sd"],
        "gms2": ms1_total, "gms3": proposal.pulldown_ratio * ms1_total,
        "GmEA": ea["GmEA"], "RG": ea["RG"], "CG": proposal.cg,
    }
    return values, {"rest": rest, "pass": finger, "ea": ea, "vsd": vsd, "sensor_vsg": sensor["vgs"]}


def turn_on_current(op, proposal, corner):
    """Largest M5 current, with the sensor off and all of IA0 into A, and F1 F2 (IA0 - I_TH,A)."""
    full = chain(op, proposal, corner, 0.0)
    threshold = full["va"] / full["ra"]
    return {"m5_max": full["m5_net"], "formula": proposal.f1 * proposal.f2 * (full["ia0"] - threshold),
            "ith_a": threshold, "va_on": full["va"]}


def quiescent(op, proposal, corner):
    """Supply current at IL = 0, split by branch."""
    rest = rest_point(op, proposal, corner)
    factor = resistor_factor(corner)
    ea = ea_values(op, proposal, corner)
    lines = {
        "divider": VOUT / (proposal.rdiv * factor),
        "sensor": rest["sensor"],
        "ia0": rest["ia0"],
        "mirror_b": rest["m3"],
        "m5": rest["m5"],
        "leak_replica": rest["replica"],
        "ea": ea["tail"],
        "bias": proposal.bias_current / factor,
        "floor_reference": proposal.floor_reference / factor,
    }
    lines["total"] = sum(lines.values())
    return lines
