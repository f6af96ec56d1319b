# ==============================================================================
# __main__.py   Command line of the model
# ==============================================================================

import sys

from . import bench, records


def main(arguments):
    commands = {"bench": bench.main, **records.COMMANDS}
    if not arguments or arguments[0] not in commands:
        print(f"usage: python3 -m model {{{'|'.join(commands)}}} [options]", file=sys.stderr)
        return 2
    try:
        return commands[arguments[0]](arguments[1:])
    except (OSError, ValueError) as error:
        print(f"model {arguments[0]}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
