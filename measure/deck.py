"""Decks for own runs of ngspice: includes under $ROOT are read in, since d_cosim's arguments are not expanded."""
import os
import re

INCLUDE = re.compile(r'^\s*\.include\s+"?\$ROOT/([^"\s]+)"?\s*$', re.IGNORECASE)


def inline(text, root, depth=0):
    if depth > 8:
        raise ValueError("includes nested more than 8 deep")
    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        if found:
            with open(os.path.join(root, found.group(1))) as handle:
                lines.append(inline(handle.read(), root, depth + 1))
        else:
            lines.append(line.replace("$ROOT", root))
    return "\n".join(lines)
