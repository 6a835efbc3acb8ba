"""The storage-node capacitor C_X two ways: as Magic extracts it, and with its fingers priced by
the kit's OpenRCX tables. Prints the ratio that derates each SN-to-VDD capacitor to the second.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ..gaincell import params as gain_params
from ..gaincell.tile import gc_tile
from .extracted import ExtractedError, capacitance, read
from .openrcx import RcxError, lateral

# Each layer's fingers sit between VDD neighbours, over and under the layers named
HEADINGS = {
    "Metal1": "Metal 1 OVER 0",
    "Metal4": "Metal 4 OVER 3 UNDER 5",
    "Metal5": "Metal 5 OVER 4 UNDER 6",
}


class CapacitorError(RuntimeError):
    """An extracted tile or a drawn tile that gives no usable C_X."""


def sn_to_vdd(text, sn="sn", plate="VDD"):
    """Sum of the extracted capacitors between SN and the plate, in fF."""
    try:
        return capacitance(text, sn, plate)
    except ExtractedError as error:
        raise CapacitorError(f"extracted tile: {error}") from None


def estimate(netlist, cell_params):
    """C_X as extracted, its lateral part by Magic's rule and by OpenRCX, and the derating ratio."""
    tile = gc_tile(_layout(), cell_params)
    fingers = lateral({name: (sn, vdd, HEADINGS[name]) for name, (sn, vdd) in tile.capacitor.items()})
    extracted = sn_to_vdd(read(netlist))
    magic, openrcx = fingers["total"]["magic_ff"], fingers["total"]["openrcx_ff"]
    if magic >= extracted:
        raise CapacitorError(f"Magic's rule gives {magic:.3f} fF for the fingers alone, more than the "
                             f"{extracted:.3f} fF extracted between SN and VDD: the netlist is not of this tile")
    derated = extracted - magic + openrcx
    return {"extracted_ff": extracted, "magic_lateral_ff": magic, "openrcx_lateral_ff": openrcx,
            "openrcx_ff": derated, "ratio": derated / extracted, "layers": fingers}


def _layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arnica_cells.study.capacitor", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, default=Path("build/extracted/gc_tile.spice"))
    parser.add_argument("--params", type=Path, default=gain_params.DEFAULT)
    parser.add_argument("--ratio-file", type=Path, help="also write the ratio alone to this file")
    arguments = parser.parse_args(argv)
    try:
        figures = estimate(arguments.netlist, gain_params.load(arguments.params))
    except (CapacitorError, ExtractedError, RcxError, gain_params.ParameterError) as error:
        print(f"capacitor: {error}", file=sys.stderr)
        return 1
    print("| Layer | Facing length um | Magic fF | OpenRCX fF |")
    print("|---|---|---|---|")
    for name, layer in figures["layers"].items():
        print(f"| {name} | {layer['length_um']:.2f} | {layer['magic_ff']:.3f} | {layer['openrcx_ff']:.3f} |")
    print(f"\nC_X as extracted {figures['extracted_ff']:.3f} fF, with the fingers by OpenRCX "
          f"{figures['openrcx_ff']:.3f} fF, ratio {figures['ratio']:.4f}")
    if arguments.ratio_file:
        arguments.ratio_file.parent.mkdir(parents=True, exist_ok=True)
        arguments.ratio_file.write_text(f"{figures['ratio']:.4f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
