# ============================================================================
# flatten.py : inline a deck's project includes, with $ROOT set
# ============================================================================
import os
import re
import sys

root = os.path.realpath(sys.argv[2])


def lines(path, seen=()):
    text = open(path).read().replace("${ROOT}", root).replace("$ROOT", root)
    for line in text.split("\n"):
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            name = os.path.join(os.path.dirname(path), match[1])
            name = os.path.realpath(name)
            if name.startswith(root + "/"):
                if name not in seen:
                    yield f"* {line.strip()}"
                    yield from lines(name, (*seen, name))
                continue
        yield line


print("\n".join(lines(os.path.realpath(sys.argv[1]))))
