"""Monte Carlo support: fixed-seed unit-sigma samples for the mismatch wrappers, and statistics."""
from __future__ import annotations

import numpy as np

from .. import EstrimError


def wrapper_samples(instances: list[str], n_runs: int, seed: int) -> list[dict]:
    """n_runs dicts {<inst>vt: N(0,1), <inst>u0: N(0,1)} from a fixed seed (numpy PCG64)."""
    rng = np.random.default_rng(seed)
    keys = [f"{i}{s}" for i in instances for s in ("vt", "u0")]
    draws = rng.standard_normal((n_runs, len(keys)))
    return [dict(zip(keys, row)) for row in draws]


def checked(values, asked: int, what: str) -> np.ndarray:
    """values as an array when there are exactly `asked` of them and each is a number; else an
    EstrimError naming what (block and corner), the samples got and the number asked."""
    v = np.asarray(values, dtype=float).ravel()
    finite = int(np.isfinite(v).sum())
    if v.size != asked or finite != asked:
        short = f", {v.size - finite} of them without a value" if finite != v.size else ""
        raise EstrimError(f"{what}: got {v.size} Monte Carlo samples{short}, asked for {asked}")
    return v


def stats(values) -> dict:
    v = np.asarray(values, dtype=float)
    mu, sd = float(v.mean()), float(v.std(ddof=1))
    return {"n": int(v.size), "mean": mu, "sigma": sd, "abs_mean_plus_3sigma": abs(mu) + 3 * sd,
            "min": float(v.min()), "max": float(v.max())}
