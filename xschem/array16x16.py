import argparse
from pathlib import Path

from snipcell.blocks import array16x16


def main(argv=None):
    parser = argparse.ArgumentParser(description="type out the netlist of the whole array from its tiling")
    parser.add_argument("bitcell", type=Path, help="xschem's netlist of bitcell6t")
    parser.add_argument("precharge", type=Path, help="xschem's netlist of precharge")
    parser.add_argument("writedriver", type=Path, help="xschem's netlist of writedriver")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    texts = {"precharge": args.precharge.read_text(), "writedriver": args.writedriver.read_text()}
    text = array16x16.netlist(array16x16.tiling(), args.bitcell.read_text(), texts)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)


if __name__ == "__main__":
    main()
