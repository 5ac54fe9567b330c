"""The trim algorithm: from a measured untrimmed offset, the signed code that minimises the
residual, and the fuse pattern that programs it (sign/magnitude, see size.py)."""
from __future__ import annotations

import math

from ... import EstrimError

FULL = 31


def code_to_bits(code: int) -> list[int]:
    """Signed code -31..31 -> [t0..t5].  Positive codes shift the offset up (sign bit 0)."""
    if not isinstance(code, int) or abs(code) > FULL:
        raise EstrimError(f"trim code {code!r} outside -{FULL}..{FULL}")
    mag = abs(code)
    neg = code < 0
    return [(mag >> k) & 1 for k in range(5)] + [1 if neg and mag else 0]


def bits_to_code(bits: list[int]) -> int:
    if len(bits) != 6 or any(b not in (0, 1) for b in bits):
        raise EstrimError(f"fuse pattern {bits!r}: want six 0/1 values t0..t5")
    mag = sum(b << k for k, b in enumerate(bits[:5]))
    return -mag if bits[5] else mag


def pattern(bits: list[int]) -> str:
    """Fuse pattern as a string t5..t0 (MSB first), '1' = blow."""
    return "".join(str(b) for b in reversed(bits))


def best_code(vos_mV: float, transfer: dict[int, float] | float) -> int:
    """The code whose shift best cancels vos_mV.

    transfer: either the LSB in mV (ideal binary DAC) or {code: offset shift in mV} measured on the
    nominal DAC at the trim corner (its real steps, INL included)."""
    if vos_mV is None or not math.isfinite(vos_mV):
        raise EstrimError(f"untrimmed offset {vos_mV!r} is not a number")
    if not isinstance(transfer, dict):
        if not transfer > 0:
            raise EstrimError(f"LSB {transfer!r} mV must be positive")
        transfer = {k: k * transfer for k in range(-FULL, FULL + 1)}
    return min(transfer, key=lambda k: (abs(vos_mV + transfer[k]), abs(k)))


def trim(vos_mV: float, transfer) -> dict:
    k = best_code(vos_mV, transfer)
    bits = code_to_bits(k)
    return {"code": k, "bits": bits, "pattern": pattern(bits)}
