import math


def figures(output, bench, corner):
    """The name=value pairs that signoff sim prints for one bench and corner, as text."""
    prefix = f"{bench} {corner}:"
    for line in output.splitlines():
        if not line.startswith(prefix):
            continue
        found = {}
        for pair in line[len(prefix):].split(","):
            name, equals, value = pair.strip().partition("=")
            if not equals or not name or not value:
                raise ValueError(f"cannot read {pair.strip()!r} in {line!r}")
            found[name] = value
        return found
    raise ValueError(f"no figures for {bench} at {corner} in the output")


def figure(found, name):
    if name not in found:
        raise ValueError(f"{name} is missing")
    try:
        value = float(found[name])
    except ValueError:
        raise ValueError(f"{name} = {found[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} = {found[name]!r} is not a number")
    return value
