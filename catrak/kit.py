"""Kit cells for the benches: a run-time copy of ASAP7 standard cells' netlists.

Two of the kit's netlists are read. Signoff takes the kit's SPICE netlist (.sp, extracted from the
layout) for benches of kind models; the lane's TX clock buffer (and the characterisation's TX
clock, which must match it) comes from there: `extract(..., sp_cells=[cell])` writes it as the
subcircuit `<cell>_sp` (SP_SUFFIX) with its ports in the schematic netlist's order (A VDD VSS Y for a
buffer), so that a deck names the netlist it takes and its pins stay where the .cdl cell has them.
The other kit cells come from the schematic netlist (.cdl): fifteen of the extracted buffers
held at a constant input took about 25 Newton iterations per time step in ngspice 45 and
stalled the lane (see notes/lane-kit-buffer-pex.md).

The kit names devices M..., while ngspice reaches the BSIM-CMG OSDI model only through instances
whose names begin with N: the copy renames each device line M<x> to NM<x>, and drops layout
comments and parameters ($X=..., $w=..., $layer=...) and the W= instance parameter, which the OSDI
BSIM-CMG does not take (width is set by nfin). An extracted cell comes with the parasitic
subcircuits it calls (PM_<cell>%...). The copy is written into the run folder, never into the
project.
"""
import os
import re

KIT_NETLIST = os.path.join("asap7", "netlist", "asap7sc7p5t_28_R.cdl")
KIT_NETLIST_SP = os.path.join("asap7", "netlist", "asap7sc7p5t_28_R.sp")
SP_SUFFIX = "_sp"


class KitError(RuntimeError):
    pass


def kit_netlist_path(kind="cdl"):
    """The kit's schematic netlist (kind "cdl") or its SPICE netlist (kind "sp")."""
    rel = {"cdl": KIT_NETLIST, "sp": KIT_NETLIST_SP}.get(kind)
    if rel is None:
        raise KitError(f"no kit netlist of kind {kind!r} (cdl or sp)")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    p = os.path.join(root, rel)
    if not os.path.isfile(p):
        raise KitError(f"kit netlist not found: {p}")
    return p


def _blocks(text):
    blocks, cur, name = {}, None, None
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            name = line.split()[1]
            cur = [line]
        elif cur is not None:
            cur.append(line)
            if low.startswith(".ends"):
                blocks[name] = cur
                cur, name = None, None
    return blocks


def _clean(line):
    line = re.sub(r"\$\S*", "", line).rstrip()
    if re.match(r"^[Mm]\w*\s", line):
        line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
    return line


def _ports(header):
    return header.split()[2:]


def _cell_lines(blocks, cell, where, name=None):
    """The cell's lines (its parasitic subcircuits first), cleaned; `name` renames the cell's own
    .subckt line (its pins as given there)."""
    if cell not in blocks:
        raise KitError(f"kit cell {cell} not in the kit netlist {where}")
    names = [n for n in blocks if n.startswith(f"PM_{cell}%")] + [cell]
    out = []
    for n in names:
        for i, line in enumerate(blocks[n]):
            if n == cell and i == 0 and name is not None:
                out.append(name)
                continue
            line = _clean(line)
            if line.strip() == "+":
                continue  # a continuation that held only layout parameters
            out.append(line)
    return out


def extract(cells, path=None, sp_cells=(), sp_path=None):
    """Return SPICE text of kit cells: `cells` from the schematic netlist (.cdl, their kit names),
    `sp_cells` from the SPICE netlist (.sp) as <cell>_sp with the .cdl cell's port order, each
    with the parasitic subcircuits it calls. KitError if a cell or netlist is missing or an
    extracted cell's pins differ from its schematic's."""
    with open(path or kit_netlist_path("cdl")) as f:
        blocks = _blocks(f.read())
    out = ["* Run-time copy of kit cells (devices renamed M -> NM for the OSDI model)"]
    for cell in cells:
        out += _cell_lines(blocks, cell, "(.cdl)")
    if sp_cells:
        with open(sp_path or kit_netlist_path("sp")) as f:
            sp_blocks = _blocks(f.read())
        for cell in sp_cells:
            if cell not in blocks:
                raise KitError(f"kit cell {cell} not in the kit netlist (.cdl) that gives its pins")
            if cell not in sp_blocks:
                raise KitError(f"kit cell {cell} not in the kit netlist (.sp)")
            pins = _ports(blocks[cell][0])
            sp_pins = _ports(sp_blocks[cell][0])
            if sorted(p.lower() for p in pins) != sorted(p.lower() for p in sp_pins):
                raise KitError(f"kit cell {cell}: .sp pins {sp_pins} are not the .cdl pins {pins}")
            out.append(f"* {cell} from the kit's SPICE netlist (.sp), pins in the .cdl order")
            out += _cell_lines(sp_blocks, cell, "(.sp)",
                               name=f".subckt {cell}{SP_SUFFIX} " + " ".join(pins))
    return "\n".join(out) + "\n"
