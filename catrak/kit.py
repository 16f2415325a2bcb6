"""Kit cells for the benches: a run-time copy of an ASAP7 standard cell's netlist.

The benches take the kit's schematic netlist (.cdl; ports A VDD VSS Y for a buffer). Its extracted
.sp twin was tried first: fifteen of its buffers held at a constant input took about 25 Newton
iterations per time step in ngspice 45 and stalled the lane (see notes/lane-kit-buffer-pex.md).
The kit names devices M..., while ngspice reaches the BSIM-CMG OSDI model only through instances
whose names begin with N: the copy renames each device line M<x> to NM<x>, and drops layout comments
($X=...) and the W= instance parameter, which the OSDI BSIM-CMG does not take (width is set by nfin).
The copy is written into the run folder, never into the project.
"""
import os
import re

KIT_NETLIST = os.path.join("asap7", "netlist", "asap7sc7p5t_28_R.cdl")


class KitError(RuntimeError):
    pass


def kit_netlist_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    p = os.path.join(root, KIT_NETLIST)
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


def extract(cells, path=None):
    """Return SPICE text of the given kit cells (with any parasitic subcircuits they call)."""
    with open(path or kit_netlist_path()) as f:
        blocks = _blocks(f.read())
    out = ["* Run-time copy of kit cells (devices renamed M -> NM for the OSDI model)"]
    for cell in cells:
        if cell not in blocks:
            raise KitError(f"kit cell {cell} not in the kit netlist")
        names = [n for n in blocks if n.startswith(f"PM_{cell}%")] + [cell]
        for n in names:
            for line in blocks[n]:
                line = re.sub(r"\$\S*", "", line).rstrip()
                if re.match(r"^[Mm]\w*\s", line, re.I):
                    line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
                out.append(line)
    return "\n".join(out) + "\n"
