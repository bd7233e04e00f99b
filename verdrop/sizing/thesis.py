# Type III current amplifier of the thesis

"""Equations of Compact and Scalable Capacitorless Linear Voltage Regulator, chapter 3 and
appendix B.6, as sympy expressions.

Two printed forms are not used as they stand. Equation 3.31 prints the mirror-1 bracket as
1 + s(C_A + g_m3) R_A,tot, which adds a capacitance to a conductance, so the bracket of B.150,
1 + (s C_A + g_m2) R_A,tot, is used. Equations 3.27 and 3.34 fold 1/g_m into R_A,tot and R_B,tot,
but B.150 carries g_m2 and g_m4 in its brackets as well, so R_A,tot = R_A || r_o2 and
R_B,tot = R_B || r_o4 as in B.155 and B.156.
"""

import math

import numpy as np
import sympy

s = sympy.Symbol("s")

NAMES = ["gm0", "RG", "CG", "beta", "gm1", "Req", "CL", "gm2", "gm3", "RAt", "CA", "gm4", "gm5",
         "RBt", "CB"]
SYMBOLS = {name: sympy.Symbol(name, positive=True) for name in NAMES}
gm0, RG, CG, beta, gm1, Req, CL = (SYMBOLS[name] for name in NAMES[:7])
gm2, gm3, RAt, CA, gm4, gm5, RBt, CB = (SYMBOLS[name] for name in NAMES[7:])


# loop gain, equations 3.25 and B.150

def h_i():
    """Voltage-loop part of the current loop, equation 3.25."""
    av = gm0 * RG
    number = beta * av * gm1 * Req + (1 + s * CG * RG) * gm1 * Req
    return number / ((1 + s * CG * RG) * (1 + s * CL * Req + gm1 * Req) + beta * av * gm1 * Req)


def mirrors():
    """Current gain of the two mirrors from the gate of M2 to the output, B.149 over -i_x."""
    number = gm3 * RAt * (1 + (s * CB + gm4 + gm5) * RBt)
    return number / ((1 + (s * CA + gm2) * RAt) * (1 + (s * CB + gm4) * RBt))


def loop_gain():
    """L(s) = i_y / i_x of B.150, negative at DC for negative feedback."""
    return -h_i() * mirrors()


def return_ratio():
    """T = -L, positive at DC, the form the margin is read from."""
    return -loop_gain()


# DC gain, equations 3.32 and B.154

def dc_gain_exact():
    return sympy.simplify(return_ratio().subs(s, 0))


def dc_gain_with_one():
    return gm3 / gm2 * (1 + gm5 / gm4)


def dc_gain_ratio():
    return gm3 / gm2 * gm5 / gm4


# poles and zeros in rad/s, negative real parts

def pole_p1():
    """Dominant pole, equation 3.13."""
    return -beta * gm0 * gm1 * Req / (CG * (1 + gm1 * Req))


def zero_z1():
    """Equation 3.14."""
    return -(1 + beta * gm0 * RG) / (CG * RG)


def pole_p2():
    """Output pole, equation 3.15."""
    return -(gm1 * Req + 1) / (CL * Req)


def pole_p3_exact():
    """Mirror-1 pole, B.131."""
    return -(1 + gm2 * RAt) / (CA * RAt)


def pole_p3():
    """Equation 3.28."""
    return -gm2 / CA


def pole_p4_exact():
    """Mirror-2 pole, the root of 1 + (s C_B + g_m4) R_B,tot."""
    return -(1 + gm4 * RBt) / (CB * RBt)


def pole_p4():
    """Equation 3.35."""
    return -gm4 / CB


def zero_z2_exact():
    """Equation 3.36, first form."""
    return -((gm4 + gm5) * RBt + 1) / (CB * RBt)


def zero_z2():
    """Equation 3.36, second form."""
    return -(gm4 + gm5) / CB


# unity gain and margin, equations 3.17 and 3.37

def unity_gain(l_dc, p1, z1, p2):
    """Equation 3.17 with the Type III DC gain, in rad/s."""
    return abs(l_dc * p1 * p2 / z1)


def phase_margin(omega_u, p3, p4):
    """Equation 3.37, in degrees."""
    return 90.0 - math.degrees(math.atan(omega_u / abs(p3))) - math.degrees(math.atan(omega_u / abs(p4)))


# 60 degree design equation, 3.38 and 3.39

def design_gain(p1, z1, p2, p3, p4):
    """DC gain for 60 degrees, equation 3.38."""
    p3, p4 = abs(p3), abs(p4)
    return 1.0 / math.sqrt(3.0) / abs(p2) * (p3 * p4 / (p3 + p4)) * abs(z1 / p1)


def design_gain_devices(values, printed=False):
    """Equation 3.39 from device values.

    As printed, 3.39 has g_m2 C_A + g_m4 C_B in its denominator. Substituting 3.28 and 3.35 into
    3.38 gives g_m2 C_B + g_m4 C_A, which is the form used unless printed is set.
    """
    v = values
    if printed:
        mirror = v["gm2"] * v["gm4"] / (v["gm2"] * v["CA"] + v["gm4"] * v["CB"])
    else:
        mirror = v["gm2"] * v["gm4"] / (v["gm2"] * v["CB"] + v["gm4"] * v["CA"])
    p1 = evaluate(pole_p1(), v)
    z1 = evaluate(zero_z1(), v)
    return 1.0 / math.sqrt(3.0) * v["CL"] / v["gm1"] * mirror * abs(z1 / p1)


# adaptive bias, equation 3.71

def voltage_loop_dc(beta_value, gm_value, rg_value):
    """L_V,DC = beta g_m R_G, equation 3.71."""
    return beta_value * gm_value * rg_value


def adaptive_bias(gm_ref, rg_ref, bias_ref, bias):
    """g_m and R_G at another bias, with g_m following the square root of it and R_G its inverse."""
    ratio = bias / bias_ref
    return gm_ref * math.sqrt(ratio), rg_ref / ratio


# numeric helpers

def substitute(expression, values):
    missing = [name for name in NAMES if SYMBOLS[name] in expression.free_symbols and name not in values]
    if missing:
        raise KeyError(f"no value for {', '.join(missing)}")
    return expression.subs({SYMBOLS[name]: values[name] for name in NAMES if name in values})


def evaluate(expression, values):
    return complex(substitute(expression, values).evalf()).real


def response(expression, values, freq):
    """Complex values of an s-domain expression on a grid in Hz."""
    function = sympy.lambdify(s, substitute(expression, values), "numpy")
    return np.asarray(function(2j * np.pi * np.asarray(freq)), dtype=complex) * np.ones(len(freq))


def roots(expression, values):
    """Poles and zeros of a rational expression in s, in rad/s."""
    number, denominator = sympy.fraction(sympy.together(substitute(expression, values)))
    poles = np.roots([complex(c) for c in sympy.Poly(sympy.expand(denominator), s).all_coeffs()])
    zeros_poly = sympy.Poly(sympy.expand(number), s)
    zeros = np.roots([complex(c) for c in zeros_poly.all_coeffs()]) if zeros_poly.degree() > 0 else []
    return list(poles), list(zeros)
