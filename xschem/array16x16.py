import argparse
from pathlib import Path

from snipcell.blocks import array16x16


def main(argv=None):
    parser = argparse.ArgumentParser(description="type out the netlist of the array core from its tiling")
    parser.add_argument("bitcell", type=Path, help="xschem's netlist of bitcell6t")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    text = array16x16.netlist(array16x16.tiling(), args.bitcell.read_text())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)


if __name__ == "__main__":
    main()
