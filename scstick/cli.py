# ---------------------------------------------------------------------------
# cli.py      scstick command line
# ---------------------------------------------------------------------------

import argparse
import sys

COMMANDS = ("net", "stick", "check", "char", "seu", "synth")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="scstick")
    parser.add_argument("command", choices=COMMANDS)
    parser.add_argument("args", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)

    if args.command == "net":
        from scstick import netlist
        return netlist.main(args.args)
    if args.command == "check":
        from scstick import check
        return check.main(args.args)
    if args.command == "char":
        from scstick import char
        return char.main(args.args)
    if args.command == "seu":
        from scstick import seu
        return seu.main(args.args)
    if args.command == "stick":
        from scstick import layout
        return layout.main(args.args)

    print(f"scstick {args.command}: not built yet", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
