"""Linear phase-domain loop in continuous time.

The pump delivers its charge once a reference period, so the real loop is sampled, and the sampling acts as
a delay of about half a period (2 ns at 250 MHz). While the closed-loop bandwidth stays under f_ref / 40
(6.25 MHz), the crossover stays under 5 MHz and that delay costs under 4 degrees of phase margin, so the
continuous-time loop below stands for the sampled one.
"""

import math

import control
import numpy as np
from scipy.optimize import minimize_scalar


def impedance(r1, c1, c2):
    """Filter impedance Z(s) of R1 + C1 in series with C2 in shunt (ohm)."""
    if r1 <= 0 or c1 <= 0 or c2 < 0:
        raise ValueError("r1 and c1 must be positive and c2 not negative")
    ctotal = c1 + c2
    tau_pole = r1 * c1 * c2 / ctotal
    return control.tf([r1 * c1, 1.0], [ctotal * tau_pole, ctotal, 0.0])


def open_loop(icp_a, kvco_hz_v, n, r1, c1, c2):
    """Loop gain Icp / (2 pi) Z(s) 2 pi Kvco / (N s)."""
    if icp_a <= 0 or kvco_hz_v <= 0 or n <= 0:
        raise ValueError("icp, kvco and n must be positive")
    detector = icp_a / (2 * math.pi)
    oscillator = control.tf([2 * math.pi * kvco_hz_v], [n, 0.0])
    return detector * impedance(r1, c1, c2) * oscillator


def closed_loop(icp_a, kvco_hz_v, n, r1, c1, c2):
    """Output phase over N from reference phase, unity at DC."""
    return control.feedback(open_loop(icp_a, kvco_hz_v, n, r1, c1, c2), 1)


def bandwidth_hz(icp_a, kvco_hz_v, n, r1, c1, c2):
    """Frequency at which the closed loop falls to half its DC power (-3.01 dB)."""
    loop = closed_loop(icp_a, kvco_hz_v, n, r1, c1, c2)
    omega = control.bandwidth(loop, dbdrop=-10 * math.log10(2))
    if not np.isfinite(omega):
        raise ArithmeticError("closed loop has no -3 dB point")
    return float(omega) / (2 * math.pi)


def _magnitude_db(loop, omega):
    return 20 * math.log10(abs(complex(loop(1j * omega))))


def peaking_db(icp_a, kvco_hz_v, n, r1, c1, c2):
    """Largest closed-loop gain above its DC value (dB)."""
    loop = closed_loop(icp_a, kvco_hz_v, n, r1, c1, c2)
    omega_3db = 2 * math.pi * bandwidth_hz(icp_a, kvco_hz_v, n, r1, c1, c2)
    grid = np.logspace(math.log10(omega_3db) - 3, math.log10(omega_3db), 400)
    magnitude = 20 * np.log10(np.abs(loop(1j * grid)))
    best = int(np.argmax(magnitude))
    low = grid[max(best - 1, 0)]
    high = grid[min(best + 1, grid.size - 1)]
    refined = minimize_scalar(lambda w: -_magnitude_db(loop, w), bounds=(low, high), method="bounded",
                              options={"xatol": low * 1e-9})
    peak = max(magnitude[best], -refined.fun)
    return float(max(peak, 0.0))
