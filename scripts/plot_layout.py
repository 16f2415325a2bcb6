"""docs/logic_layout.png: the routed logic as the flow left it (its 6_final.gds), rendered with
KLayout's Python module, with the run that made it (command, commit, figures from the run folder's
run.txt, which catrak.flow writes) printed under the die in the picture.

    $PYTHON_EXE scripts/plot_layout.py [--run build/flow] [--out docs/logic_layout.png]

$PYTHON_EXE is the Python that has the klayout module. Fails when the GDS or run.txt is missing.
"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PALETTE = [0x1f77b4, 0xd62728, 0x2ca02c, 0x9467bd, 0xff7f0e, 0x8c564b]
COLOUR_NAMES = ["blue", "red", "green", "purple", "orange", "brown"]


def caption_lines(run_txt):
    """The run's command, commit line and figures from run.txt."""
    with open(run_txt) as f:
        lines = [ln.rstrip("\n") for ln in f if ln.strip()]
    cmd = [ln for ln in lines if ln.startswith("# command:")]
    head = [ln for ln in lines if ln.startswith("# top ")]
    figs = [ln for ln in lines if " = " in ln and not ln.startswith("#")]
    if not cmd or not head or len(figs) != 6:
        raise SystemExit(f"plot_layout: {run_txt} lacks the command, run line or six figures")
    return [cmd[0][2:], head[0][2:], ", ".join(figs)]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=os.path.join(ROOT, "build", "flow"))
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "logic_layout.png"))
    ap.add_argument("--px", type=int, default=900, help="width of the picture in pixels")
    ap.add_argument("--layers", default="M3,M4,M5,M6,M7",
                    help="the layers shown (drawing), by their names in the platform's layer "
                         "properties; the cells' own layers and the fill hide the routing")
    args = ap.parse_args(argv)
    gds = os.path.join(args.run, "results", "asap7", "catrak", "base", "6_final.gds")
    run_txt = os.path.join(args.run, "run.txt")
    for p in (gds, run_txt):
        if not os.path.isfile(p):
            raise SystemExit(f"plot_layout: missing {p}")
    lyp = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "asap7", "KLayout",
                       "asap7.lyp")
    text = caption_lines(run_txt)
    names = [x.strip() for x in args.layers.split(",") if x.strip()]
    text.append("layers shown (drawing): " + ", ".join(
        f"{n} {COLOUR_NAMES[k % len(PALETTE)]}" for k, n in enumerate(names)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(gds, True)
    layout = view.cellview(idx).layout()
    top = layout.top_cell()
    box = top.dbbox()
    # the caption as polygons under the die, on a layer of its own
    gen = db.TextGenerator.default_generator()
    h = box.width() / 70.0
    cap = layout.layer(1000, 0, "caption")
    for k, line in enumerate(text):
        reg = gen.text(line, layout.dbu, h)
        reg.move(db.Vector(int(box.left / layout.dbu), int((box.bottom - (k + 1.6) * 1.6 * h)
                                                          / layout.dbu)))
        top.shapes(cap).insert(reg)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.add_missing_layers()
    # show only the named routing layers' drawing and the caption
    want = set(names)
    shown = set()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        name = node.name.split()
        key = name[3] if len(name) >= 5 and name[4] == "drawing" else None   # "30 / 0 M3 drawing"
        vis = key in want or node.source_layer == 1000
        node.visible = vis
        if vis and key:
            # solid, in a colour of its own, so that the routing reads at this scale
            node.dither_pattern = 0
            node.fill_color = node.frame_color = PALETTE[names.index(key) % len(PALETTE)]
        if vis and key:
            shown.add(key)
        it.next()
    if shown != want:
        raise SystemExit(f"plot_layout: layers {sorted(want - shown)} not in the layer properties")
    view.max_hier()
    view.zoom_fit()
    full = top.dbbox()
    px_h = int(args.px * full.height() / max(full.width(), 1e-9)) + 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    view.save_image(args.out, args.px, px_h)
    print(f"plot_layout: {args.out} ({args.px} x {px_h} px) from {gds}")
    for line in text:
        print(f"plot_layout: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
