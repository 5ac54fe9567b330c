"""Monte Carlo support: fixed-seed unit-sigma samples for the mismatch wrappers, and statistics."""
from __future__ import annotations

import numpy as np


def wrapper_samples(instances: list[str], n_runs: int, seed: int) -> list[dict]:
    """n_runs dicts {<inst>vt: N(0,1), <inst>u0: N(0,1)} from a fixed seed (numpy PCG64)."""
    rng = np.random.default_rng(seed)
    keys = [f"{i}{s}" for i in instances for s in ("vt", "u0")]
    draws = rng.standard_normal((n_runs, len(keys)))
    return [dict(zip(keys, row)) for row in draws]


def stats(values) -> dict:
    v = np.asarray(values, dtype=float)
    mu, sd = float(v.mean()), float(v.std(ddof=1))
    return {"n": int(v.size), "mean": mu, "sigma": sd, "abs_mean_plus_3sigma": abs(mu) + 3 * sd,
            "min": float(v.min()), "max": float(v.max())}
