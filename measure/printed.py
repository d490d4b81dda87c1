import math
import re
from pathlib import Path


class PrintedError(Exception):
    pass


def figures(path, names):
    """Each named figure, printed exactly once as a finite number in the log."""
    path = Path(path)
    if not path.is_file():
        raise PrintedError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S*)", text)
        if len(values) != 1:
            raise PrintedError(f"{path}: {name} was printed {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise PrintedError(f"{path}: {name} = {values[0]} is not a number") from None
        if not math.isfinite(found[name]):
            raise PrintedError(f"{path}: {name} is not finite")
    return found
