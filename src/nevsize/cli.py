# -----------------------------------------------------------------------------
# cli.py  the nevsize command
# -----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from . import kit, netlist, params


def command_netlist(arguments) -> None:
    for raw in arguments.raw:
        output = Path(arguments.output) / Path(raw).name
        netlist.build(raw, arguments.params, output)
        print(f"nevsize: wrote {output}")


def command_params(arguments) -> None:
    values = params.read(arguments.params)
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(params.tcl(values, arguments.params))
    print(f"nevsize: wrote {output}")


def command_kit(arguments) -> None:
    found = kit.kit(arguments.kit)
    print(f"{found.name} {found.root}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="nevsize", description="weak-inversion sizing on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)

    numeric = commands.add_parser("netlist", help="numeric netlists from xschem output")
    numeric.add_argument("raw", nargs="+", help="netlists written by xschem")
    numeric.add_argument("-p", "--params", required=True, help="parameter file (.param lines)")
    numeric.add_argument("-o", "--output", default="build/netlist", help="output folder")
    numeric.set_defaults(run=command_netlist)

    layout = commands.add_parser("params", help="Tcl copy of a parameter file for Magic")
    layout.add_argument("params", help="parameter file (.param lines)")
    layout.add_argument("-o", "--output", required=True, help="Tcl file to write")
    layout.set_defaults(run=command_params)

    where = commands.add_parser("kit", help="locate the PDK")
    where.add_argument("--kit", default=None, help="kit name (default: $PDK or sky130A)")
    where.set_defaults(run=command_kit)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (kit.KitError, params.ParamError, netlist.NetlistError) as error:
        print(f"nevsize: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
