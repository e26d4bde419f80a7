"""Parameter keys of the primitives, checked before anything is named or drawn."""

from crocus.primitives.shapes import number
from crocus.tech import LayoutError


def checked(owner, params, required, optional=(), sizes=()):
    """params itself, once every key is known to owner, every required key is given and every size is a number."""
    known = (*required, *optional)
    if not isinstance(params, dict):
        raise LayoutError(f"{owner} takes its parameters ({', '.join(known)}) as a dict, not {params!r}")
    for key, value in params.items():
        if key not in known:
            raise LayoutError(f"{owner} has no parameter {key!r} (given as {value!r}), it takes {listed(known)}")
    for key in required:
        if key not in params:
            raise LayoutError(f"{owner} needs the parameter {key!r}, it takes {listed(known)}")
    for key in sizes:
        if key in params:
            number(params[key], key)
    return params


def listed(words):
    """Words as an English list: a, b and c."""
    words = list(words)
    return ", ".join(words[:-1]) + f" and {words[-1]}" if len(words) > 1 else words[0]
