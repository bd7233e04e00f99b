# Quick checks of the compiled regulator netlist

from verdrop.spice import ROOT, SimulationError, model_library, run

CORE = ROOT / "designs" / "ldo" / "verdrop_ldo_core.spice"
LOAD = ROOT / "designs" / "primitives" / "verdrop_cload.spice"
VREF = 0.6

# Newton from the all-zero guess can land on a false point with FB hundreds of volts off,
# because of the voltage term in the res_xhigh_po body, and gmin stepping landed there too at
# tt, 1.6 V and 5 mA. Skip both and take the op from source stepping with each Newton step held
# to 10 V a node, as the dc bench does.
OPTIONS = ".options reltol=1e-5 abstol=1e-13 gmin=1e-15 noopiter gminsteps=0 nodedamping=1"


def header(corner, vin, core=CORE):
    return [f"* verdrop_ldo_core at {corner['name']}",
            f".lib {model_library()} {corner['process']}",
            f".temp {corner['temp']}",
            f".include {core}",
            f".include {LOAD}",
            "xldo vin vout vss vref vout vout verdrop_ldo_core",
            "vss vss 0 0",
            f"vin vin 0 {vin}",
            f"vref vref 0 {VREF}",
            OPTIONS]


def dc_point(corner, vin, load, workdir, core=CORE):
    """VOUT, the supply current less the load, and the inner nodes at one dc point."""
    # the load returns to ground, so the core's VSS current is Iq measured a second way
    lines = header(corner, vin, core) + [
        f"iload vout 0 {load}",
        ".control",
        "op",
        "let vout_v = v(vout)",
        f"let iq_ua = -i(vin)*1e6 - {load * 1e6}",
        "let iq_vss_ua = i(vss)*1e6",
        "let p_v = v(xldo.p)",
        "let fb_v = v(xldo.fb)",
        "let z_v = v(xldo.z)",
        "print vout_v iq_ua iq_vss_ua p_v fb_v z_v",
        ".endc",
        ".end"]
    values = run("\n".join(lines) + "\n", workdir, ["vout_v", "iq_ua", "iq_vss_ua", "p_v", "fb_v", "z_v"],
                 timeout=300)
    if not true_point(values, vin):
        raise SimulationError(f"{corner['name']}: false dc point, FB at {values['fb_v']:.4g} V, "
                              f"P - Z = {values['p_v'] - values['z_v']:.3g} V")
    return values


def true_point(values, vin, lead_mv=1.0):
    """A true dc point has FB between the rails and no current in the lead network (P equal to Z)."""
    try:
        fb, p, z = (float(values[name]) for name in ("fb_v", "p_v", "z_v"))
    except (KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"cannot judge the dc point {values!r}") from error
    if fb != fb or p != p or z != z:
        raise SimulationError(f"cannot judge the dc point {values!r}")
    return 0.0 <= fb <= vin and abs(p - z) <= lead_mv * 1e-3


def kick(corner, vin, load, cload, workdir, core=CORE, step=5e-9, stop=12e-6):
    """Peak-to-peak VOUT in a late window after a load step of 1% plus 10 uA."""
    size = load * 0.01 + 10e-6
    start = 1e-6
    window = (stop - 4e-6, stop)
    lines = header(corner, vin, core) + [
        f"xload vout 0 verdrop_cload cload={cload}",
        f"iload vout 0 pwl 0 {load} {start} {load} {start + 10e-9} {load + size}",
        ".control",
        f"tran {step} {stop} 0 {step}",
        f"meas tran vmax max v(vout) from={window[0]} to={window[1]}",
        f"meas tran vmin min v(vout) from={window[0]} to={window[1]}",
        "let ripple_mv = (vmax - vmin)*1e3",
        "print ripple_mv",
        ".endc",
        ".end"]
    return run("\n".join(lines) + "\n", workdir, ["ripple_mv"], timeout=600)["ripple_mv"]


def settled(ripple_mv, band_mv):
    """True when the late ripple lies inside the band; a figure that is not a number cannot be judged."""
    if not isinstance(ripple_mv, (int, float)) or ripple_mv != ripple_mv or ripple_mv < 0 or band_mv <= 0:
        raise ValueError(f"cannot judge a ripple of {ripple_mv!r} mV against {band_mv!r} mV")
    return ripple_mv <= band_mv

