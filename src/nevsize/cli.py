# -----------------------------------------------------------------------------
# cli.py  the nevsize command
# -----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from . import check, comparator, corners, fit, kit, netlist, params, predict, resistor, sizer, spice, tables

# exit status of 'nevsize size' when a binding limit is missed
NOT_MET = 3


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


def command_tables(arguments) -> None:
    grid = tables.Grid(
        temp=arguments.temp or tables.TEMPERATURE,
        length=arguments.length or tables.LENGTH,
        width=arguments.width or tables.WIDTH,
        vsb=arguments.vsb or tables.VSB,
        vds=arguments.vds or tables.VDS,
        vgs=tables.vgs_axis(*(arguments.vgs or tables.VGS)))
    written = tables.generate(arguments.device or tables.DEVICES, arguments.corner or kit.PROCESS_CORNERS,
                              grid, arguments.output, workers=arguments.workers,
                              kit_name=arguments.kit, work=arguments.work)
    for path in written:
        print(f"nevsize: wrote {path}")


def command_fit(arguments) -> None:
    content = fit.run(arguments.tables, arguments.output, arguments.kit, arguments.seed,
                      arguments.samples, arguments.work, arguments.workers)
    for device, entry in content["pelgrom"].items():
        print(f"nevsize: {device:16s} A_VT {entry['a_vt_mv_um']:6.2f} mV um   "
              f"A_beta {entry['a_beta_pct_um']:6.3f} % um")
    print(f"nevsize: wrote {arguments.output}")


def command_resistor(arguments) -> None:
    content = resistor.run(arguments.output, arguments.kit, arguments.work, arguments.workers)
    print(f"nevsize: {resistor.MODEL}  {content['typical']['body_ohm_um'][1]:.5g} ohm/um at 27 degC   "
          f"A_R {content['mismatch']['a_r_pct_um']:.4g} % um")
    print(f"nevsize: wrote {arguments.output}")


def command_plot(arguments) -> None:
    for path in fit.plot(arguments.tables, arguments.fit, arguments.output):
        print(f"nevsize: wrote {path}")


def command_check(arguments) -> int:
    passed = check.run_check(arguments.cases, workers=arguments.workers, raw=arguments.raw, work=arguments.work,
                             report=arguments.report, limits=arguments.limits,
                             comparator_raw=arguments.comparator_raw)
    return 0 if passed else 1


def command_size(arguments) -> int:
    spec = sizer.read_spec(arguments.spec)
    result = sizer.size(spec, arguments.tables, log=lambda line: print(f"nevsize: {line}"),
                        limits=arguments.limits)
    sized = sizer.size_comparator(spec, result.values, arguments.tables, log=lambda line: print(f"nevsize: {line}"),
                                  limits=arguments.limits)
    command = "nevsize size" + (f" {arguments.spec}" if arguments.spec != sizer.DEFAULT_SPEC else "")
    # the comparator's file goes beside median3's unless named
    comparator_output = arguments.comparator_output or Path(arguments.output).with_name("defect_cmp.spice")
    for path in sizer.write(result, arguments.output, arguments.report, command, sized, comparator_output):
        print(f"nevsize: wrote {path}")
    for condition in result.conditions + sized.conditions:
        if not condition.met:
            print(f"nevsize: not met: {condition.name}: {condition.value:.4g} {condition.unit} "
                  f"against {condition.limit:.4g} {condition.unit}")
    return NOT_MET if sizer.missed(result.conditions + sized.conditions) else 0


def command_predict(arguments) -> None:
    spec = sizer.read_spec(arguments.spec)
    arguments.params = arguments.params or f"design/params/{arguments.block}.spice"
    values = params.read(arguments.params)
    found = corners.read(arguments.limits)
    if arguments.corner not in found:
        raise corners.CornerError(f"unknown corner '{arguments.corner}': the corners of {arguments.limits} "
                                  f"are {', '.join(found)}")
    if arguments.block == "defect_cmp":
        median = params.read(arguments.median_params)
        figures = comparator.predict_comparator(values, spec, found[arguments.corner], predict.data(arguments.tables),
                                                median["w_nbias"], median["l_tail"],
                                                resistor.read(str(Path(arguments.tables) / Path(resistor.OUTPUT).name)))
    else:
        figures = predict.predict(values, spec, found[arguments.corner], predict.data(arguments.tables))
    print(f"nevsize: predictions for {arguments.params} at {arguments.corner}")
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name:22s} {value:.4g}")
        elif name != "corner":
            print(f"{name:22s} {value}")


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

    sweep = commands.add_parser("tables", help="gm/ID tables of the g5v0d10v5 devices")
    sweep.add_argument("--device", nargs="+", choices=tables.DEVICES, help="devices (default: both)")
    sweep.add_argument("--corner", nargs="+", choices=kit.PROCESS_CORNERS, help="process corners (default: all)")
    sweep.add_argument("--workers", type=int, default=2, help="ngspice runs at a time (default 2)")
    sweep.add_argument("-o", "--output", default="tables", help="output folder (default tables)")
    sweep.add_argument("--kit", default=None, help="kit name (default: $PDK or sky130A)")
    sweep.add_argument("--work", default=None, help="folder for the runs (default: a new one under the system temporary folder)")
    sweep.add_argument("--temp", nargs="+", type=float, help="temperatures in degC, for a reduced grid")
    sweep.add_argument("--length", nargs="+", type=float, help="lengths in um, for a reduced grid")
    sweep.add_argument("--width", nargs="+", type=float, help="widths in um, for a reduced grid")
    sweep.add_argument("--vsb", nargs="+", type=float, help="|VSB| values in V, for a reduced grid")
    sweep.add_argument("--vds", nargs="+", type=float, help="|VDS| values in V, for a reduced grid")
    sweep.add_argument("--vgs", nargs=3, type=float, metavar=("START", "STOP", "STEP"),
                       help="|VGS| sweep in V, for a reduced grid")
    sweep.set_defaults(run=command_tables)

    fitting = commands.add_parser("fit", help="slope factor, I0 and Pelgrom coefficients")
    fitting.add_argument("--tables", default="tables", help="folder of the gm/ID tables (default tables)")
    fitting.add_argument("-o", "--output", default="tables/fit.toml", help="fit file to write")
    fitting.add_argument("--kit", default=None, help="kit name (default: $PDK or sky130A)")
    fitting.add_argument("--seed", type=int, default=fit.MC_SEED, help=f"Monte Carlo seed (default {fit.MC_SEED})")
    fitting.add_argument("--samples", type=int, default=fit.MC_SAMPLES,
                         help=f"mismatch pairs per area (default {fit.MC_SAMPLES})")
    fitting.add_argument("--workers", type=int, default=2, help="ngspice runs at a time (default 2)")
    fitting.add_argument("--work", default=None, help="folder for the runs (default: nevsize-fit under the system temporary folder)")
    fitting.set_defaults(run=command_fit)

    resisting = commands.add_parser("resistor", help="body, ends and mismatch of the xhigh poly resistor")
    resisting.add_argument("-o", "--output", default=resistor.OUTPUT, help=f"data file to write (default {resistor.OUTPUT})")
    resisting.add_argument("--kit", default=None, help="kit name (default: $PDK or sky130A)")
    resisting.add_argument("--workers", type=int, default=2, help="ngspice runs at a time (default 2)")
    resisting.add_argument("--work", default=None, help="folder for the runs (default: a new one under the system temporary folder)")
    resisting.set_defaults(run=command_resistor)

    plots = commands.add_parser("plot", help="gm/ID and slope-factor plots as PNG")
    plots.add_argument("--tables", default="tables", help="folder of the gm/ID tables (default tables)")
    plots.add_argument("--fit", default="tables/fit.toml", help="fit file (default tables/fit.toml)")
    plots.add_argument("-o", "--output", default="build/plots", help="output folder (default build/plots)")
    plots.set_defaults(run=command_plot)

    compared = commands.add_parser("check", help="predictions of the sized cases against ngspice")
    compared.add_argument("cases", nargs="*", help=f"case files (default: every *.toml under {check.CASES})")
    compared.add_argument("--workers", type=int, default=2, help="ngspice runs at a time (default 2)")
    compared.add_argument("--raw", default=check.RAW, help=f"raw median3 netlist from xschem (default {check.RAW})")
    compared.add_argument("--comparator-raw", default=check.CMP_RAW,
                          help=f"raw defect_cmp netlist from xschem (default {check.CMP_RAW})")
    compared.add_argument("--work", default=None, help="folder for the runs (default: a new one under the system temporary folder)")
    compared.add_argument("--report", default=None, help="markdown file for the table, shares and misses")
    compared.add_argument("--limits", default=corners.LIMITS,
                          help=f"limits file with the corners (default {corners.LIMITS})")
    compared.set_defaults(run=command_check)

    sizing = commands.add_parser(
        "size", help="size median3 from a specification",
        epilog=f"Exit status {NOT_MET} when the sized design misses a binding limit of the specification; "
               "the parameter file and the report are written all the same. Stretch goals (tie error) "
               "do not count. Exit status 0 when every binding limit is met, 1 on an error.")
    sizing.add_argument("spec", nargs="?", default=sizer.DEFAULT_SPEC,
                        help=f"specification file (default {sizer.DEFAULT_SPEC})")
    sizing.add_argument("--tables", default="tables", help="folder of the gm/ID tables and fit.toml (default tables)")
    sizing.add_argument("-o", "--output", default="design/params/median3.spice", help="parameter file to write")
    sizing.add_argument("--comparator-output", default=None,
                        help="parameter file of defect_cmp to write (default: defect_cmp.spice beside the -o file)")
    sizing.add_argument("--report", default="build/size/report.md", help="report to write")
    sizing.add_argument("--limits", default=corners.LIMITS,
                        help=f"limits file with the corners (default {corners.LIMITS})")
    sizing.set_defaults(run=command_size)

    predicting = commands.add_parser("predict", help="predicted figures of a sized median3")
    predicting.add_argument("--corner", default="tt", help="corner of the limits file (default tt)")
    predicting.add_argument("--limits", default=corners.LIMITS,
                            help=f"limits file with the corners (default {corners.LIMITS})")
    predicting.add_argument("--block", default="median3", choices=("median3", "defect_cmp"),
                            help="block to predict (default median3)")
    predicting.add_argument("--params", default=None,
                            help="parameter file (default design/params/BLOCK.spice)")
    predicting.add_argument("--median-params", default="design/params/median3.spice",
                            help="median3 parameter file, whose NBIAS diode biases defect_cmp")
    predicting.add_argument("--spec", default=sizer.DEFAULT_SPEC, help=f"specification (default {sizer.DEFAULT_SPEC})")
    predicting.add_argument("--tables", default="tables", help="folder of the gm/ID tables and fit.toml (default tables)")
    predicting.set_defaults(run=command_predict)

    arguments = parser.parse_args(argv)
    try:
        status = arguments.run(arguments)
    except (kit.KitError, params.ParamError, netlist.NetlistError, spice.SpiceError,
            tables.TableError, fit.FitError, check.CheckError, sizer.SizeError,
            predict.PredictError, corners.CornerError, resistor.ResistorError,
            comparator.ComparatorError) as error:
        print(f"nevsize: error: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
