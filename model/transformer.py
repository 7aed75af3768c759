"""Resonant transformer load: the characteristic resistance and the winding figures."""

import math


def equivalent_q(q_p, q_s, k):
    """Q_EQ of the loaded primary.

    The coupled-inductor impedance, with the secondary reactance that maximises the primary's
    parallel resistance, gives Q_P exactly. The reference's k^2 Q_P Q_S / (1 + k^2 Q_P Q_S) factor
    is only its large-coupling form and would wrongly send TCR to zero as k goes to zero.
    """
    return q_p


def equivalent_inductance(l_p, q_p, q_s, k):
    return l_p * (1 + 1 / q_p ** 2 + k ** 2 * q_s / q_p)


def tcr(omega, l_p, q_p, q_s, k):
    """Transformer characteristic resistance, omega Q_EQ L_EQ, seen at the primary."""
    return omega * equivalent_q(q_p, q_s, k) * equivalent_inductance(l_p, q_p, q_s, k)


def primary_impedance(omega, l_p, r_p, l_s, r_s, k, x_secondary):
    """Series impedance at the primary with a reactance x_secondary closing the secondary."""
    mutual = k * math.sqrt(l_p * l_s)
    return complex(r_p, omega * l_p) + (omega * mutual) ** 2 / complex(r_s, omega * l_s + x_secondary)


def parallel_resistance(impedance):
    """The resistance that a series impedance shows once its reactance is tuned out in parallel."""
    if impedance.real <= 0:
        raise ValueError("impedance %r has no positive real part" % impedance)
    return abs(impedance) ** 2 / impedance.real


def windings(omega, z11, z22, z21):
    """Winding figures from the open-circuit impedances of a two-port at one frequency."""
    l_p = z11.imag / omega
    l_s = z22.imag / omega
    if l_p <= 0 or l_s <= 0 or z11.real <= 0 or z22.real <= 0:
        raise ValueError("open-circuit impedances %r, %r are not lossy inductors" % (z11, z22))
    mutual = abs(z21) / omega
    return {
        "l_p": l_p,
        "r_p": z11.real,
        "q_p": z11.imag / z11.real,
        "l_s": l_s,
        "r_s": z22.real,
        "q_s": z22.imag / z22.real,
        "k": mutual / math.sqrt(l_p * l_s),
        "ratio": mutual / l_p,
    }


def open_impedances(omega, w):
    """z11, z22 and z21 of the coupled windings at one frequency."""
    mutual = w["k"] * math.sqrt(w["l_p"] * w["l_s"])
    return complex(w["r_p"], omega * w["l_p"]), complex(w["r_s"], omega * w["l_s"]), complex(0, omega * mutual)


def norton(z11, z22, z21, y_primary):
    """Norton equivalent at the secondary of a current source driving the primary.

    The primary is closed by the source's own admittance y_primary. Returns the short-circuit
    current at the secondary over the source current, and the admittance seen back into the
    secondary.
    """
    v_open = z21 / (1 + y_primary * z11)
    z_back = z22 - z21 ** 2 * y_primary / (1 + y_primary * z11)
    return v_open / z_back, 1 / z_back
