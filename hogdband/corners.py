"""The locked corners, and the worst-corner pick over simulation records.

A record is a dict describing one corner point and its figures, e.g.
{"corner": "slow", "vdd": 2.375, "temp": 85, "s21_140_db": 17.2}.
"""
import math
import tomllib
from numbers import Real
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "hogdband.toml"


def locked_corners(config=CONFIG):
    """The [[corner]] tables of the locked limits that the sign-off configuration includes
    (signoff/hogdband.toml's include), in their order."""
    conf = tomllib.loads(Path(config).read_text())
    return tomllib.loads((ROOT / conf["include"]).read_text())["corner"]


def worst(records, key, sense):
    """The record with the worst value of records[i][key].

    sense 'min': the figure has a lower bound, the worst is the smallest;
    sense 'max': an upper bound, the worst is the largest.
    Ties go to the smallest (corner, vdd, temp), then to the rest of the record,
    so the pick never depends on input order. A record without the figure, with
    a NaN or non-numeric one, or without corner, vdd and temp, raises ValueError:
    a check that cannot run fails.
    """
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    records = list(records)
    if not records:
        raise ValueError(f"no records to pick the worst {key} from")
    for r in records:
        for name in (key, "corner", "vdd", "temp"):
            if name not in r:
                raise ValueError(f"record {r} has no {name!r}")
        v = r[key]
        if isinstance(v, bool) or not isinstance(v, Real) or math.isnan(v):
            raise ValueError(f"record {r}: {key} = {v!r} is not a number")
    sign = 1 if sense == "min" else -1

    def order(r):
        rest = sorted((k, repr(v)) for k, v in r.items())
        return (sign * r[key], str(r["corner"]), r["vdd"], r["temp"], rest)

    return min(records, key=order)
