"""Eupra channel: conversion gain, IF response, compression, IIP3 and offset from block figures."""

import math
from dataclasses import dataclass

import numpy as np

from . import transformer

R_SOURCE = 50.0
ONE_DB = 10 ** (-1 / 20)


@dataclass
class Blocks:
    """Block figures at one corner; every current and voltage is differential."""

    f_lo: float
    a_in: float              # gate voltage over available port voltage
    vi_volts: np.ndarray     # v-i static curve: gate voltage
    vi_amps: np.ndarray      #   and drain current, drains held
    g_m: float               # v-i transconductance at f_lo into a short (S)
    y_vi: complex            # v-i output admittance at f_lo, drain mim included (S)
    load: dict               # winding figures of the load transformer
    y_shunt: complex         # coupling mims: admittance across the secondary
    z_coupling: complex      #   and series impedance on to the mixer port
    r_port: float            # mixer port with the switches off: parallel resistance
    c_port: float            #   and capacitance
    r_on: float              # one mixer switch (ohm)
    z_t: float               # tia transresistance at low frequency (ohm)
    z_in: float              # tia input resistance at low frequency (ohm)
    r_f: float
    c_f: float
    c_in: float              # capacitance across the ota inputs
    gbw: float               # ota gain-bandwidth (Hz)
    tia_amplitudes: np.ndarray = None  # held tia, if tone into the ota inputs: current amplitude
    tia_gains: np.ndarray = None       #   and output fundamental over it (ohm)


def slope(x, y):
    """Small-signal slope of a static curve: the linear term of a fifth-order polynomial fitted
    within a quarter of its span either side of the origin."""
    x = np.asarray(x)
    y = np.asarray(y)
    reach = 0.25 * min(-x[0], x[-1])
    inside = np.abs(x) <= reach
    if reach <= 0 or np.count_nonzero(inside) < 12:
        raise ValueError("the curve does not span its origin with twelve points")
    return float(np.polynomial.polynomial.polyfit(x[inside] / reach, y[inside], 5)[1] / reach)


def describing_gain(x, y, amplitude, points=512):
    """Fundamental of y(amplitude sin theta), over the amplitude, from a static curve y(x).

    The curve is taken about its own origin, so a dc offset of y drops out of the fundamental.
    """
    x = np.asarray(x)
    y = np.asarray(y)
    if amplitude <= 0:
        raise ValueError("amplitude %r is not positive" % amplitude)
    if amplitude > min(-x[0], x[-1]):
        raise ValueError("amplitude %.4g runs off the curve (%.4g to %.4g)" % (amplitude, x[0], x[-1]))
    theta = 2 * math.pi * (np.arange(points) + 0.5) / points
    values = np.interp(amplitude * np.sin(theta), x, y)
    return 2 / points * float(np.sum(values * np.sin(theta))) / amplitude


def odd_coefficients(x, y, reach):
    """a1 and a3 of an odd polynomial fitted to a static curve within +/- reach."""
    x = np.asarray(x)
    y = np.asarray(y) - np.interp(0.0, x, y)
    inside = np.abs(x) <= reach
    if np.count_nonzero(inside) < 8:
        raise ValueError("too few points within %.4g of the origin" % reach)
    basis = np.vstack([x[inside], x[inside] ** 3, x[inside] ** 5]).T
    (a1, a3, _), *_ = np.linalg.lstsq(basis, y[inside], rcond=None)
    return a1, a3


def available_amplitude(p_dbm):
    return math.sqrt(2 * R_SOURCE * 1e-3 * 10 ** (p_dbm / 10))


def available_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * R_SOURCE) / 1e-3)


class Channel:
    """The channel as a chain: input network, v-i stage, load, mixer and tia."""

    def __init__(self, blocks):
        self.blocks = blocks
        omega = 2 * math.pi * blocks.f_lo
        load = blocks.load
        self.tcr = transformer.tcr(omega, load["l_p"], load["q_p"], load["q_s"], load["k"])

        # norton equivalent of the v-i stage and the load at the secondary, then through the
        # coupling mims to the mixer port
        z11, z22, z21 = transformer.open_impedances(omega, load)
        i_secondary, y_secondary = transformer.norton(z11, z22, z21, blocks.y_vi)
        y_secondary += blocks.y_shunt
        z_port = 1 / y_secondary + blocks.z_coupling
        self.i_norton = i_secondary / (y_secondary * z_port)
        self.y_norton = 1 / z_port
        self.tcr_mix = 1 / self.y_norton.real

        self.r_mix = 2 * blocks.r_on
        self.share = abs(1 / (1 + self.r_mix * self.y_norton))
        self.h_load = abs(self.i_norton) * self.share

        # The switches carry the port capacitance from one ota input to the other every half
        # lo cycle, which adds 4 f_lo c_port of conductance beside the resistive term.
        conductance = math.pi ** 2 / 8 / blocks.r_port + 4 * blocks.f_lo * blocks.c_port
        self.z_bb = 2 * blocks.r_on + 1 / conductance
        self.s_bb = self.z_bb / (self.z_bb + blocks.z_in)
        self.g_m = blocks.g_m
        self.z_t = abs(blocks.z_t)
        self.mixer = 2 / math.pi

        # the static curve gives the v-i stage's shape, the lo-frequency run its value
        self.vi_scale = self.g_m / slope(blocks.vi_volts, blocks.vi_amps)

    @property
    def tia_scale(self):
        """The tia tone's describing gain scaled to the .ac transresistance."""
        b = self.blocks
        if b.tia_amplitudes is None or b.tia_gains is None:
            raise ValueError("no tia tone, so no large-signal figure")
        return self.z_t / b.tia_gains[0]

    # small signal

    def terms(self):
        """Each stage's factor of the zero-if gain, in chain order."""
        return {
            "a_in": self.blocks.a_in,
            "gm": self.g_m,
            "load": abs(self.i_norton),
            "share": self.share,
            "mixer": self.mixer,
            "zt": self.z_t,
            "sbb": self.s_bb,
        }

    def conversion_gain(self):
        """Zero-IF voltage gain, IF over available port voltage."""
        return math.prod(self.terms().values())

    def transresistance(self, f, z_source):
        """Differential tia transresistance against frequency, source impedance z_source."""
        b = self.blocks
        omega = 2 * math.pi * f
        z_f = 2 * b.r_f / (1 + 1j * omega * b.r_f * b.c_f)
        z_s = 1 / (1 / z_source + 1j * omega * b.c_in)
        loop = b.gbw / (1j * f) * z_s / (z_s + z_f)
        return z_f * loop / (1 + loop)

    def gain_against_if(self, f):
        """Conversion gain at an IF f with the lo running, so the ota sees z_bb."""
        return self.conversion_gain() * abs(self.transresistance(f, self.z_bb)
                                            / self.transresistance(1e3, self.z_bb))

    # large signal

    def gain_at(self, p_dbm):
        """Conversion gain for one tone of available power p_dbm at an IF inside the band."""
        b = self.blocks
        scale = self.tia_scale
        amplitude = available_amplitude(p_dbm)
        v_gate = b.a_in * amplitude
        i_vi = self.vi_scale * describing_gain(b.vi_volts, b.vi_amps, v_gate) * v_gate
        i_bb = self.mixer * self.h_load * i_vi
        v_out = tia_gain(b.tia_amplitudes, b.tia_gains, i_bb) * i_bb * scale
        return abs(v_out) * self.s_bb / amplitude

    def compression_point(self, start=-60.0, step=0.5):
        """Available input power (dBm) at which the gain has fallen 1 dB."""
        small = self.gain_at(start)

        def fallen(p):
            try:
                return self.gain_at(p) <= ONE_DB * small
            except ValueError as error:
                raise ValueError("no 1 dB point before the curves end: %s" % error)

        low = start
        while not fallen(low + step):
            low += step
        high = low + step
        while high - low > 1e-4:
            middle = (low + high) / 2
            if fallen(middle):
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def block_compression(self):
        """Each block's own 1 dB point referred to the available input power (dBm), or None
        where its measurements end first (a v-i stage that only expands)."""
        b = self.blocks
        points = {"vi": one_db_amplitude(b.vi_volts, b.vi_amps, b.a_in)}
        to_tia = b.a_in * self.g_m * self.mixer * self.h_load
        gains = np.asarray(b.tia_gains) * self.tia_scale / self.z_t
        fallen = np.nonzero(gains <= ONE_DB)[0]
        if len(fallen) == 0 or fallen[0] == 0:
            points["tia"] = None
        else:
            k = fallen[0]
            share = (ONE_DB - gains[k - 1]) / (gains[k] - gains[k - 1])
            log_amplitude = (math.log(b.tia_amplitudes[k - 1])
                             + share * math.log(b.tia_amplitudes[k] / b.tia_amplitudes[k - 1]))
            points["tia"] = available_dbm(math.exp(log_amplitude) / to_tia)
        return points

    def vi_gain_change(self, p_dbm):
        """The v-i stage's large-signal gain over its small-signal gain at one input power."""
        b = self.blocks
        v_gate = b.a_in * available_amplitude(p_dbm)
        return self.vi_scale * describing_gain(b.vi_volts, b.vi_amps, v_gate) / self.g_m

    def intercept_point(self):
        """IIP3 in dBm from the cubic terms of the v-i curve and of the tia's describing gain,
        cascaded."""
        b = self.blocks
        reach_vi = 0.25 * min(-b.vi_volts[0], b.vi_volts[-1])
        a1, a3 = self.vi_scale * np.array(odd_coefficients(b.vi_volts, b.vi_amps, reach_vi))
        t1, t3 = tia_cubic(b.tia_amplitudes, np.asarray(b.tia_gains) * self.tia_scale)
        link = self.mixer * self.h_load
        c1 = b.a_in * a1 * link * t1
        c3 = b.a_in ** 3 * a3 * link * t1 + (b.a_in * a1 * link) ** 3 * t3
        if c3 == 0:
            raise ValueError("no cubic term")
        return available_dbm(math.sqrt(4 / 3 * abs(c1 / c3)))


def tia_gain(amplitudes, gains, amplitude):
    """The tia's describing gain at one amplitude, interpolated in log amplitude."""
    if amplitude > amplitudes[-1]:
        raise ValueError("amplitude %.4g runs past the tone's last step (%.4g)"
                         % (amplitude, amplitudes[-1]))
    if amplitude <= amplitudes[0]:
        return gains[0]
    return float(np.interp(math.log(amplitude), np.log(amplitudes), gains))


def tia_cubic(amplitudes, gains):
    """b1 and b3 of the tia from its describing gain, b1 + 3/4 b3 A^2, over the steps compressed
    by less than 0.5 dB."""
    amplitudes = np.asarray(amplitudes)
    gains = np.asarray(gains)
    inside = gains >= gains[0] * 10 ** (-0.5 / 20)
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than three tone steps below 0.5 dB of compression")
    slope_a2, b1 = np.polyfit(amplitudes[inside] ** 2, gains[inside], 1)
    return b1, 4 / 3 * slope_a2


def one_db_amplitude(x, y, scale):
    """Available input power at which a block's describing gain has fallen 1 dB, or None."""
    small = slope(x, y)
    end = min(-x[0], x[-1]) / scale
    amplitude = 1e-5 / scale
    while amplitude * 1.002 < end:
        amplitude *= 1.002
        if describing_gain(x, y, scale * amplitude) / small <= ONE_DB:
            return available_dbm(amplitude)
    return None


def offset(code, step, half_scale):
    """Output offset at a trim code: the half-scale offset plus whole dac steps."""
    if not 0 <= code <= 31:
        raise ValueError("code %r is outside 0 to 31" % code)
    return half_scale + (code - 16) * step
