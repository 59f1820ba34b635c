"""The picks of a worst, least or greatest value that a report states or a
check judges, where no table of the Liberty makes them: each goes through
one of these, so that min for max, or a sign lost, shows in
tests/test_extremes.py (unequal inputs in both orders).  A pick from
nothing, or over a value that is missing, is an error: never a zero."""
import math

from .errors import LinkMullerError


def _values(items, what, key):
    items = list(items)
    if not items:
        raise LinkMullerError(f"{what}: nothing to pick from")
    for it in items:
        v = key(it)
        if v is None or (isinstance(v, float) and math.isnan(v)):
            raise LinkMullerError(f"{what}: no value in {it!r}")
    return items


def _lead(item):
    return item[0] if isinstance(item, tuple) else item


def greatest(items, what="greatest"):
    """The largest item: a number, or a tuple led by one (its value, then
    what it names; equal values fall to the names' order)."""
    return max(_values(items, what, _lead))


def least(items, what="least"):
    """The smallest item, as greatest()."""
    return min(_values(items, what, _lead))


def farthest(items, key=_lead, what="farthest"):
    """The item whose key (a signed error) is largest in magnitude; the first
    of equals."""
    return max(_values(items, what, key), key=lambda it: abs(key(it)))
