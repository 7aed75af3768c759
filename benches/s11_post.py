#!/usr/bin/env python3
import os
import sys

import numpy as np
import skrf

PORT_FILE = "s11_port.txt"
BAND_HZ = (2.40e9, 2.50e9)
REFERENCE_OHM = 50.0


class PortFileError(Exception):
    pass


def read_port(path):
    if not os.path.isfile(path):
        raise PortFileError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["frequency", "z_real", "z_imag"]:
        raise PortFileError(f"{path} has no 'frequency z_real z_imag' header")
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise PortFileError(f"{path} holds a value that is not a number: {error}")
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 3:
        raise PortFileError(f"{path} does not hold rows of three numbers")
    if not np.all(np.isfinite(table)):
        raise PortFileError(f"{path} holds a value that is not finite")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise PortFileError(f"{path} has frequencies out of order")
    if frequency[0] > BAND_HZ[0] * 1.0001 or frequency[-1] < BAND_HZ[1] * 0.9999:
        raise PortFileError(f"{path} does not cover 2.40 to 2.50 GHz")
    return frequency, table[:, 1] + 1j * table[:, 2]


def input_network(frequency, impedance):
    band = skrf.Frequency.from_f(frequency, unit="hz")
    return skrf.Network(frequency=band, z=impedance.reshape(-1, 1, 1), z0=REFERENCE_OHM)


def s11_max_db(frequency, impedance):
    network = input_network(frequency, impedance)
    inside = (frequency >= BAND_HZ[0] * 0.9999) & (frequency <= BAND_HZ[1] * 1.0001)
    return float(np.max(network.s_db[inside, 0, 0]))


def loaded_q(frequency, impedance):
    # slope of the port reactance against the source and port resistance
    centre = np.argmin(np.abs(frequency - 0.5 * sum(BAND_HZ)))
    slope = np.gradient(impedance.imag, frequency)[centre]
    return float(frequency[centre] * slope / (2 * (REFERENCE_OHM + impedance.real[centre])))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        frequency, impedance = read_port(os.path.join(folder, PORT_FILE))
    except PortFileError as error:
        print(f"s11_post: {error}", file=sys.stderr)
        return 1
    print(f"s11_max_db = {s11_max_db(frequency, impedance):.3f}")
    print(f"input_q = {abs(loaded_q(frequency, impedance)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
