"""Two-coil transformer from a differential port to 50 ohm: presented impedance, efficiency and bound."""

import numpy as np

FREQ = 28e9
Q = 12.0
K_WHOLE = 0.9
LOAD = 50.0


class BalunError(ValueError):
    pass


# NETWORK

def network(l_primary, l_secondary, k, c_secondary, c_port=0.0, q=Q, freq=FREQ, load=LOAD):
    """Impedance presented across the primary and the fraction of its power that reaches the load.

    The primary is the whole winding across the port (differential inductance), the secondary feeds
    the load with c_secondary across it, and c_port is a lossless differential capacitance across
    the port. Each coil has its series resistance omega L / q.
    """
    if not (l_primary > 0 and l_secondary > 0 and q > 0 and freq > 0 and load > 0):
        raise BalunError("inductances, Q, frequency and load must be positive")
    if not 0 <= k < 1 or c_secondary < 0 or c_port < 0:
        raise BalunError("k must lie in [0, 1) and the capacitances must not be negative")
    omega = 2 * np.pi * freq
    z_load = 1 / (1 / load + 1j * omega * c_secondary)
    r_primary, r_secondary = omega * l_primary / q, omega * l_secondary / q
    mutual = k * np.sqrt(l_primary * l_secondary)
    loop = r_secondary + 1j * omega * l_secondary + z_load
    z_coil = r_primary + 1j * omega * l_primary + (omega * mutual) ** 2 / loop

    # Per amp into the primary: the secondary current, then the load's share of it
    i_secondary = 1j * omega * mutual / loop
    v_load = i_secondary * z_load
    p_load = 0.5 * abs(v_load) ** 2 / load
    p_in = 0.5 * z_coil.real
    z_in = 1 / (1 / z_coil + 1j * omega * c_port)
    return z_in, p_load / p_in


# BOUND

def designs(z_target, c_port=0.0, k=K_WHOLE, q=Q, freq=FREQ, load=LOAD, points=4000):
    """Every two-coil network that presents z_target, one a primary inductance on a log grid.

    For a primary inductance, the secondary's reflected impedance fixes the secondary inductance
    (its loop must take the load's conductance) and the secondary capacitor. Rows with no real
    inductance or a negative capacitor are dropped. Returns arrays of l_primary, l_secondary,
    c_secondary and efficiency.
    """
    z_target = complex(z_target)
    if not z_target.real > 0:
        raise BalunError("the target impedance must have a positive real part")
    omega = 2 * np.pi * freq
    y_coil = 1 / z_target - 1j * omega * c_port
    if y_coil.real <= 0:
        raise BalunError("the port capacitance leaves no positive conductance")
    z_coil = 1 / y_coil
    l_primary = np.geomspace(10e-12, 10e-9, points)
    reflected = z_coil - omega * l_primary / q - 1j * omega * l_primary
    usable = reflected.real > 0
    # Secondary loop: r + j omega Ls + z_load = (omega M)^2 / reflected, M^2 = k^2 Lp Ls
    per_henry = omega**2 * k**2 * l_primary / np.where(usable, reflected, 1) - omega / q - 1j * omega
    y_per_henry = 1 / per_henry
    l_secondary = load * y_per_henry.real
    c_secondary = (y_per_henry.imag / np.where(l_secondary > 0, l_secondary, 1)) / omega
    keep = usable & (l_secondary > 0) & (c_secondary >= 0)
    result = {"l_primary": [], "l_secondary": [], "c_secondary": [], "efficiency": []}
    for lp, ls, cs in zip(l_primary[keep], l_secondary[keep], c_secondary[keep]):
        z_in, efficiency = network(lp, ls, k, cs, c_port, q, freq, load)
        if abs(z_in - z_target) > 1e-6 * abs(z_target):
            raise BalunError("a design does not present its target")
        for name, value in zip(result, (lp, ls, cs, efficiency)):
            result[name].append(value)
    return {name: np.array(values) for name, values in result.items()}


def bound(z_target, c_port=0.0, **options):
    """The highest efficiency of any two-coil network presenting z_target, and its design."""
    found = designs(z_target, c_port, **options)
    if found["efficiency"].size == 0:
        raise BalunError(f"no two-coil network presents {z_target}")
    best = int(np.argmax(found["efficiency"]))
    return {name: values[best] for name, values in found.items()}


def limit(k=K_WHOLE, q=Q):
    """Efficiency of a two-coil transformer at its optimum terminations, both coils of Q q."""
    x = (k * q) ** 2
    return x / (1 + np.sqrt(1 + x)) ** 2
