"""Run one block bench (bench/tb_BLOCK.sp) at a corner, so that any ngspice error fails the run.

    python3 -m catrak.blockbench tb_rx_sa --corner tt [--with FILE ...]

The run folder is build/blocks/BENCH/CORNER. It gets the corner header (header.spice, from the
locked corners), the kit buffers (kit.spice) and .spiceinit (one thread, the kit's OSDI model);
--with copies more files the deck includes (for tb_rx_pcpd, its case.sp). The deck's lines are
printed. The run fails (exit 2) when ngspice exits non-zero or its log shows an error line: a
`meas` that finds nothing prints such a line, so no figure is echoed from a stale value.
"""
import argparse
import os
import shutil
import sys

from . import kit, spice


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", help="deck name under bench/, without .sp (e.g. tb_rx_sa)")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--with", dest="extra", action="append", default=[],
                    help="a file to copy into the run folder")
    args = ap.parse_args(argv)
    deck = os.path.join(spice.ROOT, "bench", args.bench + ".sp")
    if not os.path.isfile(deck):
        raise spice.SpiceError(f"no bench {deck}")
    htext, _, _ = spice.header_text(args.corner)     # a bad corner leaves no folder
    run_dir = os.path.join(spice.ROOT, "build", "blocks", args.bench, args.corner)
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, "header.spice"), "w") as f:
        f.write(htext)
    with open(os.path.join(run_dir, "kit.spice"), "w") as f:
        f.write(kit.extract(["BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]))
    for x in args.extra:
        shutil.copy(x, run_dir)
    log, cpu = spice.run(deck, run_dir, timeout_s=3 * 3600)
    for ln in log.splitlines():
        if ln.split()[:1] and ln.split()[0] in ("RESULT", "RESULT_DIST", "RES", "BIT", "WORD",
                                                "CIN", "ENE"):
            print(ln)
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, kit.KitError) as err:
        print(f"blockbench: {err}", file=sys.stderr)
        sys.exit(2)
