# ------------------------------------------------------------------------------
# cli.py: the llascasizer command line
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from . import VARIANTS
from . import kit as kitmod
from . import sizes as sizemod


def _netlist(args):
    from . import netlist
    path = netlist.write(args.variant, Path(args.build) / args.variant)
    print(f"wrote {path}")


def _layout(args):
    from .layout import sca_cell
    path = sca_cell.write(args.variant, Path(args.build) / args.variant / "gds")
    print(f"wrote {path}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["decks"]:
        from . import decks
        try:
            return decks.main(argv[1:])
        except (kitmod.KitError, decks.DeckError) as error:
            print(f"llascasizer: {error}", file=sys.stderr)
            return 1

    parser = argparse.ArgumentParser(prog="llascasizer", epilog="llascasizer decks SOURCE OUT [DECK ...] runs ngspice decks")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action, about in (
        ("netlist", _netlist, "render the SPICE netlist of sca_cell"),
        ("layout", _layout, "draw the layout of sca_cell"),
    ):
        command = commands.add_parser(name, help=about)
        command.add_argument("--variant", choices=VARIANTS, required=True)
        command.add_argument("--build", default="build")
        command.set_defaults(action=action)
    args = parser.parse_args(argv)
    try:
        args.action(args)
    except (kitmod.KitError, sizemod.SizeError) as error:
        print(f"llascasizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
