"""S-parameters of resistive tee and bridged-tee attenuator sections."""

from __future__ import annotations

import numpy as np

Z0_OHM = 50.0


def y_to_s(y, z0: float = Z0_OHM) -> np.ndarray:
    identity = np.eye(len(y))
    zy = z0 * np.asarray(y, dtype=complex)
    return (identity - zy) @ np.linalg.inv(identity + zy)


def abcd_to_s(abcd, z0: float = Z0_OHM) -> np.ndarray:
    (a, b), (c, d) = np.asarray(abcd, dtype=complex)
    denominator = a + b / z0 + c * z0 + d
    return np.array(
        [
            [a + b / z0 - c * z0 - d, 2.0 * (a * d - b * c)],
            [2.0, -a + b / z0 - c * z0 + d],
        ]
    ) / denominator


def bridged_tee_s(r1: float, r2: float, r3: float = Z0_OHM, z0: float = Z0_OHM) -> np.ndarray:
    """Bridged tee: r3 from each port to the centre, r2 centre to ground, r1 across the ports."""
    g1, g2, g3 = 1.0 / r1, 1.0 / r2, 1.0 / r3
    # nodes: port 1, port 2, centre
    y = np.array(
        [
            [g1 + g3, -g1, -g3],
            [-g1, g1 + g3, -g3],
            [-g3, -g3, 2.0 * g3 + g2],
        ]
    )
    # eliminate the centre node
    y_ports = y[:2, :2] - np.outer(y[:2, 2], y[2, :2]) / y[2, 2]
    return y_to_s(y_ports, z0)


def tee_s(r_series: float, r_shunt: float, z0: float = Z0_OHM) -> np.ndarray:
    series = np.array([[1.0, r_series], [0.0, 1.0]])
    shunt = np.array([[1.0, 0.0], [1.0 / r_shunt, 1.0]])
    return abcd_to_s(series @ shunt @ series, z0)


def bridged_tee_s21(r1: float, z0: float = Z0_OHM) -> float:
    """Closed form for a matched bridged tee (r1*r2 = z0**2, r3 = z0)."""
    # Lumped-Element Circuits, section 12.2.3, Table 12.3 (I. Bahl, Lumped
    # Elements for RF and Microwave Circuits, chapter 12).
    return z0 / (z0 + r1)


def bridged_tee_values(attenuation_db: float, z0: float = Z0_OHM) -> tuple[float, float]:
    """First sizing of a matched bridged tee: (r1, r2) for an attenuation in dB."""
    # Lumped-Element Circuits, section 12.2.3, Table 12.3.
    r1 = z0 * (10.0 ** (attenuation_db / 20.0) - 1.0)
    return r1, z0**2 / r1
