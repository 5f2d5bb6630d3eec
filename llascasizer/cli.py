# ------------------------------------------------------------------------------
# cli.py: the llascasizer command line
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from . import ToolError


def _sizes_path(args):
    """The sizes file named by --sizes, else BUILD/VARIANT/sizes.json."""
    from . import sizes
    return Path(args.sizes) if args.sizes else sizes.json_path(args.variant, args.build)


def _variant(text):
    """A variant's name from the command line; any name that a specification file may carry."""
    from . import spec as specmod
    if not specmod.VARIANT_NAME.fullmatch(text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a name of letters, digits, '_' and '-'")
    return text


def _netlist(args):
    from . import netlist
    sizes_path = _sizes_path(args)

    # the hand sizes of specs/hand/ hold the cell only; a sizes.json holds the
    # blocks too, and its benches take the specification file's levels and wiring
    spec = None
    if sizes_path.suffix == ".json":
        from . import spec as specmod
        spec = specmod.load(args.spec or Path("specs") / f"{args.variant}.toml", netlist.ROOT)
        if spec.variant != args.variant:
            raise ToolError(f"{spec.path} is the specification of {spec.variant}, not of {args.variant}")

    path = netlist.write(args.variant, Path(args.build) / args.variant, sizes_path=sizes_path)
    print(f"wrote {path}")
    if spec is not None:
        for path in netlist.write_blocks(args.variant, Path(args.build) / args.variant, sizes_path=sizes_path):
            print(f"wrote {path}")
        for path in netlist.write_benches(spec, Path(args.build) / args.variant):
            print(f"wrote {path}")


def _layout(args):
    from .layout import sca_cell
    path = sca_cell.write(args.variant, Path(args.build) / args.variant / "gds", sizes_path=_sizes_path(args))
    print(f"wrote {path}")


# commands with parsers of their own, and the module that runs each
PROGRAMS = {
    "size": ("sizer", "specs/VARIANT.toml sizes sca_cell, write_amp and ret_buf"),
    "decks": ("decks", "SOURCE OUT [DECK ...] runs ngspice decks"),
    "tables": ("tables", "[--corner C] builds the gm/ID tables"),
    "prediction": ("prediction", "compares the gm/ID lookups with fresh operating points"),
    "switchcheck": ("switchcheck", "compares the switch model with a simulation of the cell at ss"),
    "writecheck": ("writecheck", "compares the write-path predictions with the benches"),
    "plot": ("plots", "[--corner C] OUT.png plots the gm/ID tables"),
    "loopgain": ("loopgain", "FILE --name NAME prints the phase margin of a loop-gain run"),
}


def _program(name, argv):
    import importlib
    module = importlib.import_module(f".{PROGRAMS[name][0]}", __package__)
    try:
        return module.main(argv)
    except ToolError as error:
        print(f"llascasizer: {error}", file=sys.stderr)
        return 1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] and argv[0] in PROGRAMS:
        return _program(argv[0], argv[1:])

    epilog = "; ".join(f"llascasizer {name} {about}" for name, (_, about) in PROGRAMS.items())
    parser = argparse.ArgumentParser(prog="llascasizer", epilog=epilog)
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action, about in (
        ("netlist", _netlist, "render the SPICE netlists of sca_cell, write_amp and ret_buf"),
        ("layout", _layout, "draw the layout of sca_cell"),
    ):
        command = commands.add_parser(name, help=about)
        command.add_argument("--variant", type=_variant, required=True,
                             help="any variant that has a specification file, specs/VARIANT.toml or --spec")
        command.add_argument("--sizes", metavar="PATH",
                             help="sizes.json or hand TOML file (default: BUILD/VARIANT/sizes.json)")
        command.add_argument("--build", default="build", metavar="BUILD",
                             help="output folder, VARIANT/ below it (default: build)")
        command.add_argument("--spec", metavar="PATH",
                             help="specification file of the benches' levels and wiring (default: specs/VARIANT.toml)")
        command.set_defaults(action=action)
    args = parser.parse_args(argv)
    try:
        args.action(args)
    except ToolError as error:
        print(f"llascasizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
