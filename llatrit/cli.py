"""The llatrit command."""

import argparse
import sys

from . import area, beside, bench, compare, datasheet, kit, netlist, predict, prove, search_settings, sizer, sizing, study
from . import summary, tables
from .blocks import circuits, loads, netlists as block_netlists, report as block_report, size as sizer_of_blocks


def _netlist(args):
    out = args.out or f"cells/{sizing.load(args.sizing).name}"
    for path in netlist.emit(args.sizing, out, args.bodies, args.suffix, args.block):
        print(f"wrote {path}")
    return 0


def _kit(args):
    kit.check(*args.tools)
    print(f"kit: {kit.pdk_root()} has libs.tech/{' and '.join(args.tools)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="llatrit", description="sizing of balanced-ternary SRAM on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, help):
        return commands.add_parser(name, help=help, description=f"{help[0].upper()}{help[1:]}.")

    emit = command("netlist", help="emit trit_buffer.spice and trit_cell.spice from a sizing")
    emit.add_argument("sizing", help="a sizing file, such as sizing/first.toml")
    emit.add_argument("--out", help="folder for the netlists (default: cells/NAME, NAME the sizing's name)")
    emit.add_argument("--bodies", help="also write trit_buffer with each of the eight body choices into this folder")
    emit.add_argument("--suffix", default="", help="end the cells' names with this, as in trit_cell_stacked")
    emit.add_argument("--block", help="also write trit_tile_block and trit_tiling, the 3 x 3 block and 9 x 9 "
                      "tiling of dense tiles, into this folder")
    emit.set_defaults(run=_netlist)

    found = command("kit", help="check that PDK_ROOT holds the kit's folders that the flow uses")
    found.add_argument("tools", nargs="*", default=["ngspice", "klayout"],
                       help="folders under the kit's libs.tech (default: ngspice klayout)")
    found.set_defaults(run=_kit)

    sweep = command("tables", help="sweep the hv devices in ngspice into build/tables")
    sweep.add_argument("--grid", choices=sorted(tables.GRIDS), default="full", help="the full grid, or the small one of the unit tests")
    sweep.add_argument("--process", action="append", help="only this process corner (may be repeated)")
    sweep.add_argument("--out", default="build/tables", help="folder for the tables (default: build/tables)")
    sweep.add_argument("--cores", type=int, default=1, help="ngspice runs at once, one thread each (default: 1)")
    sweep.set_defaults(run=tables.main)

    check = command("predict", help="hold the equations' trip points to ngspice over the committed cases")
    check.add_argument("--cases", default=predict.CASES, help=f"case list (default: {predict.CASES})")
    check.add_argument("--tables", default="build/tables", help="folder of the device tables (default: build/tables)")
    check.add_argument("--work", default="build/runs/predict", help="run folders of the workers")
    check.add_argument("--cores", type=int, default=1, help="ngspice runs at once, one thread each (default: 1)")
    check.add_argument("--plot", help="also draw predicted against measured into this PNG")
    check.add_argument("--draw", type=int, metavar="COUNT", help="draw COUNT sizings into the case list instead")
    check.add_argument("--seed", type=int, default=20261223, help="seed of --draw")
    check.set_defaults(run=predict.main)

    size = command("area", help="the cell's area from the floorplan that the layout generator draws")
    size.add_argument("sizing", help="a sizing file, such as sizing/first.toml")
    size.add_argument("--drawn", help="the drawn.toml of make layout, to set the model beside the drawn cell")
    size.add_argument("--tiling", help="the drawn_blocks.toml of make layout, to set the area per trit beside the "
                                       "drawn 9 x 9 tiling")
    size.set_defaults(run=area.main)

    side = command("compare", help="the signed-off variants side by side, from the last sign-off runs")
    side.add_argument("variants", nargs="+", help="variants, such as first sized")
    side.add_argument("--runs", default="build/signoff", help="folder of the signoff runs (default: build/signoff)")
    side.add_argument("--hot", default="build/hot", help="folder of the 125 C leak runs (default: build/hot)")
    side.set_defaults(run=compare.main)

    chosen = command("size", help="search the sizes on the equations, prove the sizing found and write its record")
    sizer.add_arguments(chosen)
    chosen.set_defaults(run=sizer.main)

    figures = command("beside", help="predicted margins and currents beside signoff sim, over the committed cases")
    beside.add_arguments(figures)
    figures.set_defaults(run=beside.main)

    summed = command("summary", help="a proven sizing's record, area, proof, netlists and layout, "
                                                 "with which make size ends")
    summary.add_arguments(summed)
    summed.set_defaults(run=summary.main)

    proof = command("prove", help="prove a sizing with signoff sim and write its record beside it")
    prove.add_arguments(proof)
    proof.set_defaults(run=prove.main)

    timing = command("bench", help="time one candidate's evaluation on the equations at every corner point")
    bench.add_arguments(timing)
    timing.set_defaults(run=bench.main)

    side_by_side = command("study", help="the sizer beside optuna on ngspice alone, over the seeds of the settings")
    study.add_arguments(side_by_side)
    side_by_side.set_defaults(run=study.main)

    loaded = command("loads", help="write the select lines' load for the periphery's benches from the RC-extracted "
                                   "9 x 9 tiling")
    loads.add_arguments(loaded)
    loaded.set_defaults(run=loads.main)

    blocks = command("blocks", help="write the periphery blocks' netlists and the decks of their benches")
    block_netlists.add_arguments(blocks)
    blocks.set_defaults(run=block_netlists.main)

    periphery = command("periphery", help="size the row periphery on ngspice for the committed cell and write "
                                           "sizing/blocks with its record")
    sizer_of_blocks.add_arguments(periphery)
    periphery.set_defaults(run=sizer_of_blocks.main)

    block_figures = command("figures", help="doc/periphery_figures.md of the row periphery from its last sign-off "
                                            "run and make periphery-studies")
    block_report.add_arguments(block_figures)
    block_figures.set_defaults(run=block_report.main)

    sheet = command("datasheet", help="doc/datasheet.md of trit_cell from the last signoff run, with "
                                                  "its plots, Monte Carlo, crossings, area and rule margins")
    datasheet.add_arguments(sheet)
    sheet.set_defaults(run=datasheet.main)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (sizing.SizingError, tables.TableError, area.AreaError, compare.CompareError, search_settings.SearchError,
            prove.ProofError, study.StudyError, kit.KitError, summary.SummaryError,
            datasheet.DatasheetError, circuits.BlockError, sizer_of_blocks.SizeError, loads.LoadError,
            block_report.ReportError) as error:
        print(f"llatrit: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
