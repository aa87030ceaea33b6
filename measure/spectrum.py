"""Effective number of bits from a coherent record."""

import math

import numpy as np


def sinad_db(record, cycles):
    """Signal to noise and distortion of a coherently sampled sine, in dB.

    cycles is the number of whole input periods in the record, prime to its length, so the tone falls in one
    bin and every other bin but dc is noise or distortion.
    """
    record = np.asarray(record, dtype=float)
    count = len(record)
    if record.ndim != 1 or count < 8:
        raise ValueError(f"a record of {count} samples is too short")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record has values that are not finite")
    if not 0 < cycles < count / 2 or math.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not a coherent record")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    power[1:(count + 1) // 2] *= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ValueError("the record holds no tone at its input frequency")
    strongest = int(np.argmax(power[1:])) + 1
    if strongest != cycles:
        raise ValueError(f"the largest bin is {strongest}, not the input tone at bin {cycles}")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def enob(record, cycles):
    return (sinad_db(record, cycles) - 1.76) / 6.02


def power_dbfs(codes):
    """One-sided power spectrum in dB against a full-scale sine of the 7-bit code range, dc left out."""
    values = np.asarray(codes, dtype=float) - 63.5
    amplitude = np.abs(np.fft.rfft(values)) / len(values) * 2
    return 20 * np.log10(np.maximum(amplitude[1:], 1e-9) / 64)


def folded_phase(count, cycles):
    """Phase of each sample of a coherent record within one period of its sine, in periods from 0 to 1."""
    if count < 1 or math.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not a coherent record")
    return (np.arange(count) * cycles % count) / count
