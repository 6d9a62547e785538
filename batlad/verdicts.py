import math


class VerdictError(ValueError):
    pass


def item(name, value, limit, unit):
    """One judged figure: passes when |value| <= limit."""
    return {"name": name, "value": float(value), "limit": limit, "unit": unit,
            "pass": bool(abs(value) <= limit)}


def worst(items):
    """The item furthest past (or nearest to) its limit."""
    if not items:
        raise VerdictError("no items to judge")
    return max(items, key=lambda it: abs(it["value"]) / it["limit"] if math.isfinite(it["value"]) else math.inf)


def verdict(it, listed):
    """Word for one judged item; a listed miss is named as such."""
    if it["name"] in listed:
        return "pass (listed miss passes now)" if it["pass"] else "MISS (listed)"
    return "pass" if it["pass"] else "FAIL"


def failed(items, listed):
    """Failed items that are not listed misses."""
    return [it for it in items if not it["pass"] and it["name"] not in listed]
