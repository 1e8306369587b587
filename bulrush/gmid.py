"""gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice sweeps, and look-ups in them.

    python3 -m bulrush.gmid build [--out build/gmid]
    python3 -m bulrush.gmid lookup nfet --length 0.5 --gmid 22
"""

import argparse
import sys
from pathlib import Path

import numpy

from .kit import model_lines, run_ngspice

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0, 8.0)
WIDTH = 5.0
VDS = 0.9
STEP = 0.005
DEFAULT_OUT = Path("build/gmid")


def sweep_deck(device, lengths=LENGTHS, process="tt", temp=27):
    lines = [f"gm/ID sweep of {device}", *model_lines(process), f".temp {temp}", "vd d 0 0.9", "vg g 0 0", "vs s 0 1.8"]
    for index, length in enumerate(lengths):
        # source and drain of one finger, 0.29 um of diffusion each side
        area, perimeter = WIDTH * 0.29, 2 * (WIDTH + 0.29)
        junction = f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
        if device == "nfet":
            lines += [f"vam{index} d d{index} 0", f"xm{index} d{index} g 0 0 {DEVICES[device]} w={WIDTH} l={length} {junction}"]
        else:
            lines += [f"vam{index} d{index} d 0", f"xm{index} d{index} g s s {DEVICES[device]} w={WIDTH} l={length} {junction}"]
    currents = " ".join(f"i(vam{index})" for index in range(len(lengths)))
    lines += [".control"]
    for name, drain in (("a", VDS), ("b", VDS + 0.05)):
        level = drain if device == "nfet" else 1.8 - drain
        lines += [f"alter vd dc={level}"]
        if device == "nfet":
            lines += [f"dc vg 0 1.8 {STEP}", f"wrdata sweep_{name}.txt {currents}"]
        else:
            lines += [f"dc vg 1.8 0 -{STEP}", f"wrdata sweep_{name}.txt {currents}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def build(out=DEFAULT_OUT, process="tt", temp=27):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        folder = out / f"run_{device}"
        run_ngspice(sweep_deck(device, process=process, temp=temp), folder)
        first = numpy.loadtxt(folder / "sweep_a.txt")
        second = numpy.loadtxt(folder / "sweep_b.txt")
        vgs = numpy.round(first[:, 0] if device == "nfet" else 1.8 - first[:, 0], 6)
        for index, length in enumerate(LENGTHS):
            current = numpy.abs(first[:, 2 * index + 1])
            current_b = numpy.abs(second[:, 2 * index + 1])
            gm = numpy.gradient(current, vgs)
            gds = (current_b - current) / 0.05
            table = numpy.column_stack([vgs, current / WIDTH, gm / numpy.maximum(current, 1e-18), gm / numpy.maximum(gds, 1e-18)])
            header = f"made by bulrush.gmid from an ngspice sweep of {DEVICES[device]}, W {WIDTH} um, L {length} um, |vds| {VDS} V, {process}, {temp} C\nvgs_v id_per_um_a gm_over_id_per_v intrinsic_gain"
            numpy.savetxt(out / f"{device}_l{length:g}.txt", table, header=header, fmt="%.6e")
    return out


def load(device, length, folder=DEFAULT_OUT):
    path = Path(folder) / f"{device}_l{length:g}.txt"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run 'python3 -m bulrush.gmid build' first")
    table = numpy.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 4 or not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path} is not a gm/ID table")
    return table


def lookup(device, length, gm_over_id, folder=DEFAULT_OUT):
    """vgs, current density (A/um) and intrinsic gain at a gm/ID, on the falling side of the curve."""
    table = load(device, length, folder)
    live = table[table[:, 1] > 1e-13]
    peak = int(numpy.argmax(live[:, 2]))
    side = live[peak:]
    if not side[-1, 2] <= gm_over_id <= side[0, 2]:
        raise ValueError(f"gm/ID {gm_over_id} lies outside {side[-1, 2]:.1f} to {side[0, 2]:.1f} for {device} L {length}")
    order = numpy.argsort(side[:, 2])
    values = [numpy.interp(gm_over_id, side[order, 2], side[order, column]) for column in (0, 1, 3)]
    return {"vgs": values[0], "id_per_um": values[1], "intrinsic_gain": values[2]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bulrush.gmid")
    verbs = parser.add_subparsers(dest="verb", required=True)
    make = verbs.add_parser("build")
    make.add_argument("--out", default=str(DEFAULT_OUT))
    ask = verbs.add_parser("lookup")
    ask.add_argument("device", choices=sorted(DEVICES))
    ask.add_argument("--length", type=float, required=True)
    ask.add_argument("--gmid", type=float, required=True)
    ask.add_argument("--folder", default=str(DEFAULT_OUT))
    args = parser.parse_args(argv)
    if args.verb == "build":
        print(f"gm/ID tables in {build(args.out)}")
        return 0
    found = lookup(args.device, args.length, args.gmid, args.folder)
    print(f"{args.device} L {args.length:g} um at gm/ID {args.gmid:g}/V: vgs {found['vgs']:.3f} V, "
          f"ID/W {found['id_per_um'] * 1e9:.3f} nA/um, gm/gds {found['intrinsic_gain']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
