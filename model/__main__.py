# ==============================================================================
# __main__.py   Command line of the model
# ==============================================================================

import sys

from . import bench


def main(arguments):
    commands = {"bench": bench.main}
    try:
        from . import records
        commands.update(records.COMMANDS)
    except ImportError:
        pass
    if not arguments or arguments[0] not in commands:
        print(f"usage: python3 -m model {{{'|'.join(commands)}}} [options]", file=sys.stderr)
        return 2
    return commands[arguments[0]](arguments[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
