"""The periphery's netlists: each flat block from its devices, and the decoder from two literal blocks and nine
row gates, all through the jinja2 templates."""

import dataclasses
from pathlib import Path

from .. import netlist as cell_netlists
from . import circuits

LITERAL_NETS = ("NEG", "ZERO", "POS", "NEGB", "ZEROB", "POSB")
COMPLEMENT = {-1: "NEGB", 0: "ZEROB", 1: "POSB"}
ADDRESS_TRITS = ("A0", "A1")


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    cell: str


def literal_net(trit, net):
    """The decoder's net of one literal of address trit 0 or 1, such as POSB1."""
    return f"{net}{trit}"


def decoder_instances():
    """The two literal blocks on A0 and A1, and the row gate of each row: the NOR of the complements of its two
    literals, so that row = 3(a0 + 1) + (a1 + 1) is high alone (the ternary CMOS memory thesis, Table 6.1)."""
    found = [Instance(f"xl{trit}", (address, *(literal_net(trit, net) for net in LITERAL_NETS), "VDD", "MID", "VSS"),
                      "trit_literals") for trit, address in enumerate(ADDRESS_TRITS)]
    for row in range(9):
        a0, a1 = row // 3 - 1, row % 3 - 1
        found.append(Instance(f"xrow{row}", (literal_net(0, COMPLEMENT[a0]), literal_net(1, COMPLEMENT[a1]),
                                             f"R{row}", "VDD", "VSS"), "decoder_row"))
    return found


DECODER_PORTS = ("A0", "A1", *(f"R{row}" for row in range(9)), "VDD", "MID", "VSS")


def render(folder=circuits.SIZINGS, source=None):
    """{cell: netlist text} of every block, from the sizing files in folder."""
    texts = {}
    for name in circuits.BLOCKS:
        block, sizes = circuits.load(name, folder)
        texts[name] = circuits.netlist(block, sizes, source or f"{Path(folder).as_posix()}/{name}.toml")
    template = cell_netlists.environment().get_template("assembly.spice.j2")
    parts = [strip_header(texts["trit_literals"]), strip_header(texts["decoder_row"])]
    texts["trit_decoder"] = template.render(
        source=source or f"{Path(folder).as_posix()}/trit_literals.toml and decoder_row.toml", name="trit_decoder",
        about="two address trits to nine one-hot row lines", parts=parts, ports=DECODER_PORTS,
        instances=decoder_instances())
    return texts


def strip_header(text):
    """A subcircuit's text without its comment lines."""
    return "\n".join(line for line in text.splitlines() if not line.startswith("*"))


def emit(out, folder=circuits.SIZINGS):
    written = []
    Path(out).mkdir(parents=True, exist_ok=True)
    for name, text in render(folder).items():
        path = Path(out) / f"{name}.spice"
        path.write_text(text)
        written.append(path)
    return written


def add_arguments(parser):
    parser.add_argument("--netlists", help="write every block's netlist into this folder")
    parser.add_argument("--benches", help="write the benches' decks into this folder")
    parser.add_argument("--sizings", default=str(circuits.SIZINGS),
                        help=f"the blocks' sizing files (default: {circuits.SIZINGS})")


def main(args):
    from . import benches

    if not args.netlists and not args.benches:
        raise circuits.BlockError("give --netlists, --benches or both")
    if args.netlists:
        for path in emit(args.netlists, args.sizings):
            print(f"wrote {path}")
    if args.benches:
        Path(args.benches).mkdir(parents=True, exist_ok=True)
        for name, text in benches.decks(args.sizings).items():
            path = Path(args.benches) / f"{name}.sp"
            path.write_text(text)
            print(f"wrote {path}")
    return 0
