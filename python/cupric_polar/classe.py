"""Class E with a finite DC-feed coil, ideal switch at 50% duty, sinusoidal output current."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

F0 = 1.95e9  # Band I centre, the default carrier
STEPS = 400  # intervals of a half period, even for Simpson's rule


@dataclass
class Constants:
    """Normalised to Vdd = 1, R = 1 and omega = 1."""

    q: float
    k_p: float  # Pout R / Vdd^2
    k_c: float  # omega C1 R
    k_x: float  # X / R
    k_l: float  # omega Lf / R, infinite at q = 0
    drain_peak: float  # / Vdd
    switch_peak: float  # / (Vdd / R)
    loss_factor: float  # switch rms current squared over Pout, times R
    dc_current: float  # / (Vdd / R)


@dataclass
class Network:
    r_load: float
    vdd: float
    pout: float
    c1: float
    x: float
    lf: float
    lo: float  # L-match shunt coil at 50 ohm
    c0: float  # series capacitor, with ls
    ls: float


def integral(values, theta):
    """Simpson's rule on an even number of equal intervals."""
    weights = np.ones(len(theta))
    weights[1:-1:2], weights[2:-1:2] = 4, 2
    return float(weights @ values) * (theta[1] - theta[0]) / 3


def expm(matrix):
    """Matrix exponential by scaling and squaring a Taylor series."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result, term = np.eye(len(matrix)), np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def off_state(q, c1, a, b):
    """Drain voltage and feed current over the off half period, pi to 2 pi.

    The state is [v, i_feed, sin, cos, 1]. The output current a sin + b cos is carried
    by the two oscillator states, so one exact step matrix serves every step.
    """
    lf_inverse = q * q * c1
    matrix = np.zeros((5, 5))
    matrix[0, 1], matrix[0, 2], matrix[0, 3] = 1 / c1, -a / c1, -b / c1
    matrix[1, 0], matrix[1, 4] = -lf_inverse, lf_inverse
    matrix[2, 3], matrix[3, 2] = 1.0, -1.0
    step = expm(matrix * math.pi / STEPS)

    # switch opens at pi with v = 0 and i_feed(0) = b
    state = np.array([0.0, b + math.pi * lf_inverse, 0.0, -1.0, 1.0])
    states = np.empty((STEPS + 1, 5))
    states[0] = state
    for index in range(STEPS):
        state = step @ state
        states[index + 1] = state
    return states


def residuals(q, unknowns):
    c1, x, a, b = unknowns
    states = off_state(q, c1, a, b)
    theta = np.linspace(math.pi, 2 * math.pi, STEPS + 1)
    v = states[:, 0]
    v_sin = integral(v * np.sin(theta), theta) / math.pi
    v_cos = integral(v * np.cos(theta), theta) / math.pi

    # zero voltage and slope at turn-on; for q = 0 the feed current is constant, so the mean drain voltage closes the set
    closing = integral(v, theta) / (2 * math.pi) - 1 if q == 0 else states[-1, 1] - b
    return np.array([v[-1], closing, v_sin - (a - x * b), v_cos - (b + x * a)])


def solve_point(q, guess, iterations=40):
    unknowns = np.array(guess, dtype=float)
    for _ in range(iterations):
        error = residuals(q, unknowns)
        if np.max(np.abs(error)) < 1e-10:
            return unknowns
        jacobian = np.empty((4, 4))
        for column in range(4):
            delta = 1e-7 * max(1.0, abs(unknowns[column]))
            moved = unknowns.copy()
            moved[column] += delta
            jacobian[:, column] = (residuals(q, moved) - error) / delta
        unknowns = unknowns - np.linalg.solve(jacobian, error)
    raise ArithmeticError(f"class E solution did not converge at q = {q}")


def constants(q):
    """Solve from the choke case up to q, since Newton needs a near guess past q = 1."""
    if not isinstance(q, (int, float)) or not math.isfinite(q) or not 0 <= q <= 1.6:
        raise ValueError(f"q must be a number from 0 to 1.6, not {q!r}")
    guess = [0.1836, 1.1525, 0.5781, 0.9301]
    for point in np.linspace(0, q, max(2, int(q / 0.1) + 2)):
        guess = solve_point(float(point), guess)
    c1, x, a, b = guess

    # switch current while on, 0 to pi
    theta = np.linspace(0, math.pi, STEPS + 1)
    lf_inverse = q * q * c1
    switch = b + theta * lf_inverse - a * np.sin(theta) - b * np.cos(theta)
    power = (a * a + b * b) / 2
    states = off_state(q, c1, a, b)
    return Constants(q=q, k_p=power, k_c=c1, k_x=x, k_l=math.inf if q == 0 else 1 / lf_inverse,
                     drain_peak=float(states[:, 0].max()), switch_peak=float(switch.max()),
                     loss_factor=float(integral(switch ** 2, theta) / (2 * math.pi) / power),
                     dc_current=power)


def network(q, r_load, vdd, ls=1e-9, r_out=50.0, frequency=F0):
    """Element values, with a high-pass L-match (series C, shunt coil at r_out) from r_load."""
    if not r_load > 0 or not vdd > 0 or not ls >= 0 or not r_out > r_load:
        raise ValueError("need r_load > 0, vdd > 0, ls >= 0 and r_out > r_load")
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"the carrier frequency must be a positive number of Hz, not {frequency!r}")
    omega = 2 * math.pi * frequency
    found = constants(q)
    quality = math.sqrt(r_out / r_load - 1)
    series = found.k_x * r_load - quality * r_load  # excess reactance less the match's series capacitor
    if omega * ls - series <= 0:
        raise ValueError(f"ls = {ls:g} H leaves no capacitor for the series branch")
    return Network(r_load=r_load, vdd=vdd, pout=found.k_p * vdd ** 2 / r_load, c1=found.k_c / (omega * r_load),
                   x=found.k_x * r_load, lf=math.inf if q == 0 else found.k_l * r_load / omega,
                   lo=r_out / (quality * omega), c0=1 / (omega * (omega * ls - series)), ls=ls)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Finite-feed class E constants and element values.")
    parser.add_argument("--q", type=float, required=True)
    parser.add_argument("--rload", type=float, default=35.0, help="ohm")
    parser.add_argument("--vdd", type=float, default=1.0, help="V")
    parser.add_argument("--ls", type=float, default=1e-9, help="series coil, H")
    parser.add_argument("--frequency", type=float, default=F0, help="carrier, Hz")
    options = parser.parse_args(argv)
    try:
        found = constants(options.q)
        values = network(options.q, options.rload, options.vdd, options.ls, frequency=options.frequency)
    except (ValueError, ArithmeticError) as error:
        sys.exit(f"classe: {error}")

    print(f"carrier_mhz = {options.frequency / 1e6:.6g}")
    print(f"q = {found.q:.4g}")
    for name in ("k_p", "k_c", "k_x", "k_l", "drain_peak", "switch_peak", "loss_factor"):
        print(f"{name} = {getattr(found, name):.4f}")
    print(f"pout_mw = {values.pout * 1e3:.2f}")
    print(f"pout_dbm = {10 * math.log10(values.pout * 1e3):.2f}")
    print(f"c1_pf = {values.c1 * 1e12:.3f}")
    print(f"x_ohm = {values.x:.2f}")
    print(f"lf_nh = {values.lf * 1e9:.3f}")
    print(f"lo_nh = {values.lo * 1e9:.3f}")
    print(f"c0_pf = {values.c0 * 1e12:.3f}")
    print(f"ls_nh = {values.ls * 1e9:.3f}")


if __name__ == "__main__":
    main()
