"""Device sizes written into xschem schematics by instance name."""

import argparse
import json
import re
import sys
from pathlib import Path

_INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]*)\} [^{]*\{(?P<body>[^}]*)\}", re.M)


class SchematicError(RuntimeError):
    pass


def _format_um(value):
    if not value > 0:
        raise SchematicError(f"not a size: {value!r}")
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def set_sizes(text, sizes):
    """Sets w= and l= of the named MOS instances; every name must be found exactly once."""
    found = set()

    def rewrite(match):
        body = match.group("body")
        name = re.search(r"(?:^|\s)name=(\S+)", body)
        if not name or name.group(1) not in sizes:
            return match.group(0)
        instance = name.group(1)
        if instance in found:
            raise SchematicError(f"instance {instance} appears twice")
        found.add(instance)
        new = body
        for key in ("w", "l"):
            new, count = re.subn(rf"(^|\s){key}=\S+", rf"\g<1>{key}={_format_um(sizes[instance][key])}", new)
            if count != 1:
                raise SchematicError(f"instance {instance} has {count} {key}= entries")
        return match.group(0).replace(body, new)

    text = _INSTANCE.sub(rewrite, text)
    missing = sorted(set(sizes) - found)
    if missing:
        raise SchematicError(f"no instance {', '.join(missing)} in the schematic")
    return text


def apply(sizing, folder):
    """Writes the sizes of sizing.json into CELL.sch for every cell it names."""
    cells = json.loads(Path(sizing).read_text())["cells"]
    written = []
    for cell, sizes in cells.items():
        path = Path(folder) / f"{cell}.sch"
        if not path.is_file():
            raise SchematicError(f"no schematic {path}")
        text = path.read_text()
        new = set_sizes(text, sizes)
        if new != text:
            path.write_text(new)
            written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes sizing.json's device sizes into the schematics.")
    parser.add_argument("sizing")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        for path in apply(args.sizing, args.folder):
            print(f"sized {path}")
    except (OSError, KeyError, ValueError, SchematicError) as error:
        print(f"xschem sizes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
