import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def read_counts(text, names):
    """Integer counts printed as 'name = N' by a simulation. Each name must be there exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", word):
            raise BenchError(f"{name} is '{word}', not a count")
        found[name] = int(word)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the simulation printed no {', '.join(missing)}")
    return found
