"""Catrak's datasheet, written from one sign-off run's own files (`make datasheet`).

    python3 -m catrak.datasheet RUN --out docs/datasheet.md [--commit C] [--command "make ..."]

RUN is the folder that `signoff run signoff/catrak.toml` (or `signoff sim`) wrote, build/signoff/catrak
by default: spec/values.csv and spec/table.md (signoff's tables "for datasheets"), report.json, and
each bench's run folder spec/BENCH/CORNER with the figures it printed (`name = number` lines in
command.log, the lane's figures.txt, its characterisation's char/fit.json and char_details.json, its
training's train/train.log and train/raw.json).

No figure is typed in here. Every number in the datasheet is read from those files (a figure that no
bench of the run printed is written "not printed by the run"); the prose comes from the project's
own sources (README.md, the cells' .subckt lines, rtl/ headers, signoff/pending, notes/assumed.txt,
the configuration's rows). The rows of table.md are matched to the configuration's [[spec]] rows by their `about` text.

It fails (exit 1, a message on stderr, no file written) when the run folder, values.csv or table.md
is missing or garbled, when a row of one is not in the other or in the configuration, or when a
file of the run that it reads cannot be parsed.
"""
import argparse
import csv
import hashlib
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
NOT_PRINTED = "not printed by the run"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class DatasheetError(RuntimeError):
    pass


# ---- reading the run ---------------------------------------------------------------------------

def read_values(path):
    """spec/values.csv -> {row: [{where, value, unit, netlist}, ...]} in the file's order."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (signoff writes it into the run's spec/ folder)")
    rows = list(csv.reader(io.StringIO(path.read_text())))
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: garbled: the first line is not {','.join(VALUES_HEADER)}")
    out = {}
    for n, r in enumerate(rows[1:], start=2):
        if not r:
            continue
        if len(r) != len(VALUES_HEADER) or not r[0] or not r[1]:
            raise DatasheetError(f"{path}:{n}: garbled: {','.join(r)!r}")
        try:
            v = float(r[2])
        except ValueError:
            raise DatasheetError(f"{path}:{n}: garbled: value {r[2]!r} is not a number") from None
        if not math.isfinite(v):
            raise DatasheetError(f"{path}:{n}: garbled: value {r[2]!r}")
        out.setdefault(r[0], []).append({"where": r[1], "value": r[2], "unit": r[3], "netlist": r[4]})
    if not out:
        raise DatasheetError(f"{path}: garbled: no rows")
    return out


def split_md_row(line):
    """One markdown table line -> its cells (a '\\|' inside a cell stays in the cell)."""
    s = line.strip()
    if not (s.startswith("|") and s.endswith("|")):
        return None
    cells = re.split(r"(?<!\\)\|", s[1:-1])
    return [c.strip().replace("\\|", "|") for c in cells]


def read_table(path):
    """spec/table.md -> list of {column: text} in the file's order."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (signoff writes it into the run's spec/ folder)")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 3 or split_md_row(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: garbled: the first line is not the table's header "
                             f"| {' | '.join(TABLE_HEADER)} |")
    if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1].strip()):
        raise DatasheetError(f"{path}: garbled: line 2 is not the header's rule")
    out = []
    for n, ln in enumerate(lines[2:], start=3):
        cells = split_md_row(ln)
        if cells is None or len(cells) != len(TABLE_HEADER) or not cells[0] or not cells[-1]:
            raise DatasheetError(f"{path}:{n}: garbled: {ln!r}")
        out.append(dict(zip(TABLE_HEADER, cells)))
    return out


def read_config(path):
    """The [[spec]] rows of a signoff configuration and the files it includes (relative to the
    project's root): [{name, about, figure, unit, stretch}] in signoff's order (included first)."""
    if not path.is_file():
        raise DatasheetError(f"{path}: configuration missing")
    try:
        cfg = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise DatasheetError(f"{path}: {e}") from None
    specs = []
    inc = cfg.get("include", [])
    for p in [inc] if isinstance(inc, str) else inc:
        specs += read_config(ROOT / p)
    for s in cfg.get("spec", []):
        specs.append({k: s.get(k) for k in ("name", "about", "figure", "unit")}
                     | {"stretch": bool(s.get("stretch", False))})
    return specs


def read_figures(path, strict):
    """`name = number` lines -> {name: text as printed}. strict: every line that is not blank and
    not a comment must be such a line (figures.txt); otherwise other lines (progress) are skipped."""
    out = {}
    for n, ln in enumerate(path.read_text().splitlines(), start=1):
        if not ln.strip() or ln.lstrip().startswith("#"):
            continue
        m = FIGURE_LINE.match(ln)
        if m:
            try:
                float(m.group(2))
            except ValueError:
                raise DatasheetError(f"{path}:{n}: garbled figure {ln!r}") from None
            out[m.group(1)] = m.group(2)
        elif strict:
            raise DatasheetError(f"{path}:{n}: garbled line {ln!r}")
    return out


def read_json(path):
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise DatasheetError(f"{path}: garbled: {e}") from None


def bench_folders(run, bench):
    """{folder name: path} of spec/BENCH/* (tt, ss, ff, ss_wirescale_2, ...)."""
    d = run / "spec" / bench
    return {p.name: p for p in sorted(d.iterdir()) if p.is_dir()} if d.is_dir() else {}


def bench_figures(run, bench):
    """{folder: {name: text}}: the lane's figures.txt, else the bench's command.log."""
    out = {}
    for name, p in bench_folders(run, bench).items():
        if (p / "figures.txt").is_file():
            out[name] = read_figures(p / "figures.txt", strict=True)
        elif (p / "command.log").is_file():
            out[name] = read_figures(p / "command.log", strict=False)
    return out


def dotted(d, key):
    """d['a']['b'] for key 'a.b'; a list index as a number ('trip_mv.16'); None where absent."""
    for k in key.split("."):
        if isinstance(d, list) and k.isdigit() and int(k) < len(d):
            d = d[int(k)]
        elif isinstance(d, dict) and k in d:
            d = d[k]
        else:
            return None
    return d


def provenance(run, commit):
    """What the run records of itself: report.json's verdict and checks, the dates in its logs, its
    inputs' hashes against the project's files; the commit where recorded (or as given)."""
    lines = []
    rep = run / "report.json"
    report = read_json(rep) if rep.is_file() else None
    rec = None
    if report is not None:
        for k in ("commit", "revision", "git", "sha"):
            if isinstance(report.get(k), str):
                rec = report[k]
    if rec:
        lines.append(f"- Commit: {rec} (report.json).")
    elif commit:
        lines.append(f"- Commit: {commit}, as given to `make datasheet` (RUN_COMMIT): neither "
                     "report.json nor the benches' logs record a commit.")
    else:
        lines.append("- Commit: not recorded: neither report.json nor the benches' logs record one "
                     "(`make datasheet RUN_COMMIT=...` names it).")
    stamps = sorted(set(re.findall(r'timestamp="([^"]+)"', "".join(
        p.read_text(errors="replace") for p in sorted((run / "spec").rglob("results.xml"))))))
    if stamps:
        lines.append(f"- Date: {stamps[0]} to {stamps[-1]}: the timestamps of the cocotb results in "
                     "its spec/ folders (the logic bench and the lanes' training), the only dates "
                     "the run records; they date the run, not its start or end.")
    else:
        lines.append("- Date: not recorded in the run's files.")
    if report is None:
        lines.append("- report.json: missing from the run folder (no verdict recorded).")
        return lines, None
    lines.append(f"- Verdict in report.json: SIGNOFF {report.get('verdict')} "
                 f"(release run: {'yes' if report.get('release') else 'no'}).")
    for name, c in report.get("checks", {}).items():
        if c.get("status") == "n/a":
            continue
        items = c.get("items", [])
        passed = sum(1 for i in items if i.get("status") == "pass")
        lines.append(f"- Check {name}: {c.get('status')}, {passed} of {len(items)} items passed, "
                     f"{c.get('seconds')} s.")
    inputs = report.get("inputs", {})
    if inputs:
        differ = [p for p, h in sorted(inputs.items()) if not (ROOT / p).is_file()
                  or hashlib.sha256((ROOT / p).read_bytes()).hexdigest() != h]
        if differ:
            lines.append(f"- Inputs: {len(differ)} of the {len(inputs)} files that report.json "
                         f"hashes differ from this project's (a change of a comment alone counts): "
                         f"{', '.join(differ)}.")
        else:
            lines.append(f"- Inputs: the {len(inputs)} files that report.json hashes (cells and "
                         "fault patches) are those of the project this file was generated in.")
    return lines, report


# ---- the rows ----------------------------------------------------------------------------------

def source_of(spec):
    """Where a row's figure comes from: the about's closing '(transistors)', '(model)', ... else
    the bench that prints it."""
    m = re.search(r"\(([^()]*)\)\s*$", spec["about"] or "")
    bench = (spec["figure"] or "").split(".")[0]
    if m and m.group(1) in ("transistors", "model", "channel model"):
        return m.group(1)
    return {"lane": "model against transistors (lane)", "logic": "logic (Icarus, cocotb)",
            "flow": "flow (OpenROAD)"}.get(bench, f"bench {bench}")


def join_rows(specs, table, values):
    """One entry a table.md row, with its spec and its values; fails on any row of one that the
    others do not hold."""
    by_about = {s["about"]: s for s in specs}
    rows, seen = [], set()
    for t in table:
        s = by_about.get(t["Row"])
        if s is None:
            raise DatasheetError(f"table.md row {t['Row']!r} is not a [[spec]] row of the configuration")
        seen.add(s["name"])
        vals = values.get(s["name"], [])
        if not vals and judged(t["Status"]):
            raise DatasheetError(f"values.csv has no value for row {s['name']}, which table.md gives "
                                 f"as {t['Status']!r}")
        rows.append({"spec": s, "table": t, "values": vals})
    for s in specs:
        if s["name"] not in seen:
            raise DatasheetError(f"table.md has no row for {s['name']} ({s['about']!r})")
    for k in values:
        if k not in seen:
            raise DatasheetError(f"values.csv row {k} is not a row of table.md")
    return rows


def margin(limit, value):
    """The margin of a figure against table.md's limit text ('at least X', 'at most X' or both:
    the smaller); '' for 'no limit'."""
    v, out = float(value), []
    for word, x in re.findall(r"at (least|most) (-?[0-9.eE+-]+)", limit):
        out.append(v - float(x) if word == "least" else float(x) - v)
    return f"{min(out):.4g}" if out else ""


def judged(status):
    """A status that signoff gives a figure it judged (met, measured or not met): such a row must
    have its values in values.csv. Other statuses (not measured, a bench that did not run) may not."""
    return re.match(r"(met|measured|not met)\b", status) is not None


def met(status):
    return status.startswith("met") or status.startswith("measured")


# ---- writing -----------------------------------------------------------------------------------

def md_table(header, rows):
    esc = lambda c: str(c).replace("|", "\\|")
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(esc(c) for c in r) + " |" for r in rows]
    return out


def num(v):
    """A figure from a json file, to 4 significant digits (fixed point); a printed figure stays as
    printed."""
    if v is None:
        return NOT_PRINTED
    if isinstance(v, bool):
        return str(int(v))
    if isinstance(v, int):
        return str(v)
    if isinstance(v, float):
        if v == 0 or not math.isfinite(v):
            return f"{v:g}"
        return f"{v:.{max(0, 3 - math.floor(math.log10(abs(v))))}f}"
    return str(v)


def readme_parts():
    """README.md's opening (what Catrak is) and its block diagram."""
    text = (ROOT / "README.md").read_text()
    m = re.match(r"# Catrak\n\n(.*?)\n## ", text, re.S)
    d = re.search(r"\n## Block diagram\n\n(```\n.*?\n```)\n", text, re.S)
    if not m or not d:
        raise DatasheetError("README.md: no opening paragraph or no '## Block diagram' code block")
    return m.group(1).strip(), d.group(1)


def readme_plots():
    """{docs/NAME.png: its README bullet} from README.md's '## Plots' section."""
    text = (ROOT / "README.md").read_text()
    m = re.search(r"\n## Plots\n(.*?)\n## ", text, re.S)
    out = {}
    if m:
        for item in re.split(r"\n- ", "\n" + m.group(1).strip()):
            for png in re.findall(r"`(docs/[\w.-]+\.png)`", item):
                out.setdefault(png, " ".join(item.split()))
    return out


def header_comment(path):
    """The leading // comment block of an SV file, as text."""
    out = []
    for ln in path.read_text().splitlines():
        if not ln.startswith("//"):
            break
        out.append(ln[3:] if ln.startswith("// ") else ln[2:])
    return "\n".join(out).strip()


def pins():
    rows = []
    for p in sorted((ROOT / "cells").glob("*.sp")):
        for ln in p.read_text().splitlines():
            if ln.lower().startswith(".subckt "):
                f = ln.split()
                rows.append((f"`{f[1]}`", f"cells/{p.name}", " ".join(f[2:])))
    return rows


def logic_pins(path):
    """The ports of the logic's top module: (name, direction, width, comment) from its port list."""
    rows = []
    for ln in path.read_text().splitlines():
        m = re.match(r"\s*(input|output|inout)\s+(?:wire|logic)?\s*(\[[^\]]+\])?\s*(\w+)\s*,?\s*"
                     r"(?://\s*(.*))?$", ln)
        if m:
            rows.append((f"`{m.group(3)}`", m.group(1), m.group(2) or "1 bit", m.group(4) or ""))
        elif rows and ln.strip().startswith(");"):
            break
    return rows


def pending_rows():
    out = []
    for ln in (ROOT / "signoff" / "pending").read_text().splitlines():
        if ln.strip() and not ln.startswith("#"):
            k, _, r = ln.partition("  ")
            out.append((k.strip(), r.strip()))
    return out


def assumed_rows(path=None):
    """notes/assumed.txt -> [(key, text)]: what the design assumes and does not simulate, one row
    a line (KEY, two spaces, text; lines starting with # are comments). A missing file, a line
    without its two-space separator or a key given twice fails."""
    path = Path(path) if path else ROOT / "notes" / "assumed.txt"
    if not path.is_file():
        raise DatasheetError(f"{path} missing")
    out, seen = [], set()
    for n, ln in enumerate(path.read_text().splitlines(), start=1):
        if not ln.strip() or ln.startswith("#"):
            continue
        k, sep, r = ln.partition("  ")
        if not sep or not k.strip() or " " in k.strip() or not r.strip():
            raise DatasheetError(f"{path}:{n}: not a row (KEY, two spaces, text)")
        if k in seen:
            raise DatasheetError(f"{path}:{n}: {k} given twice")
        seen.add(k)
        out.append((k.strip(), r.strip()))
    if not out:
        raise DatasheetError(f"{path}: no rows")
    return out


def corner_table(figs, keys, folders=CORNERS):
    """Rows (name, value at each folder) of printed figures; absent ones 'not printed by the run'."""
    return [[f"`{k}`"] + [figs.get(c, {}).get(k, NOT_PRINTED) for c in folders] for k in keys]


# Per-block characterisation: (block, label, where the figure is read). Sources: fit/details, the
# lane's char/fit.json and char/char_details.json; lane, sampler_mc, dline, pcpd, the bench's
# printed figures; dline_json, the dline bench's dline.json. A list index follows a dot.
BLOCKS = [
    ("tx_ser8", [("clk6g pin to dout, rising (ps)", "fit:tx.clk_to_dout_ps"),
                 ("clk6g pin to dout, falling (ps)", "fit:tx.clk_to_dout_fall_ps"),
                 ("clk6g high time at the TX deck (ps; the UI is half the period)", "fit:tx.clk_high_ps"),
                 ("spread of the dout crossings (ps)", "details:tx.spread_ps"),
                 ("lane: clk6g to dout (ps)", "lane:tx_clk_to_dout_ps"),
                 ("lane: word launch after clk1g5, least (ps)", "lane:launch_after_clk1g5_min_ps"),
                 ("lane: word launch after clk1g5, most (ps)", "lane:launch_after_clk1g5_max_ps")]),
    ("tx_dqs", [("lane TX deck: strobe dout minus data dout, rising (ps)", "lane:dqs_tx_minus_dq_tx_dout_rise_ps"),
                ("the same, falling (ps)", "lane:dqs_tx_minus_dq_tx_dout_fall_ps"),
                ("the same at the pad, worst (ps)", "lane:dqs_tx_minus_dq_tx_worst_ps")]),
    ("tx_drv", [("clk6g pin to pad, rising (ps)", "fit:tx.clk_to_pad_ps"),
                ("clk6g pin to pad, falling (ps)", "fit:tx.clk_to_pad_fall_ps"),
                ("pad mid-swing level (mV)", "details:tx.pad_mid_mv")]),
    ("rx_term", [("settled high level at the receiver pad (mV)", "fit:pulse.pad_high_mv"),
                 ("settled low level at the receiver pad (mV)", "fit:pulse.pad_low_mv")]),
    ("rx_amp", [("gain (outp - outn) / (in - vref)", "fit:amp.gain"),
                ("offset sigma at the input, from one input device's threshold shift (mV)",
                 "fit:amp.offset_sigma_in_mv"),
                ("offset sigma at the output, the same times the gain (mV)", "fit:amp.offset_sigma_out_mv"),
                ("vref (mV)", "fit:amp.vref_mv"),
                ("settled high at outp - outn (mV)", "fit:pulse.high_mv"),
                ("settled low at outp - outn (mV)", "fit:pulse.low_mv"),
                ("linearity of the pulse (%)", "fit:pulse.linearity_pct")]),
    ("rx_sa", [("clk to q, the larger of q rise and q fall (ps)", "fit:sampler.clk_to_q_ps"),
               ("trip point at trim code 0 (mV)", "fit:sampler.trip_mv.0"),
               ("trip point at trim code 8 (mV)", "fit:sampler.trip_mv.8"),
               ("trip point at trim code 15 (mV)", "fit:sampler.trip_mv.15"),
               ("trip point at trim code 16 (mV)", "fit:sampler.trip_mv.16"),
               ("trip point at trim code 17 (mV)", "fit:sampler.trip_mv.17"),
               ("trip point at trim code 24 (mV)", "fit:sampler.trip_mv.24"),
               ("trip point at trim code 31 (mV)", "fit:sampler.trip_mv.31"),
               ("mismatch run: samples", "sampler_mc:samples"),
               ("mismatch run: raw offset sigma (mV)", "sampler_mc:offset_raw_sigma_mv"),
               ("mismatch run: largest raw offset (mV)", "sampler_mc:offset_raw_max_mv"),
               ("mismatch run: worst trimmed offset (mV)", "sampler_mc:offset_trimmed_mv"),
               ("mismatch run: mean trimmed offset (mV)", "sampler_mc:offset_trimmed_mean_mv"),
               ("mismatch run: least trim code found", "sampler_mc:trim_code_min"),
               ("mismatch run: greatest trim code found", "sampler_mc:trim_code_max"),
               ("mismatch run: trim fails", "sampler_mc:trim_fails")]),
    ("rx_dmx4", []),
    ("dqs_buf", [("strobe: dqs_buf's clock after the strobe's TX dout (ps)", "details:strobe.dqs_clk_minus_douts_ps"),
                 ("strobe: TIE peak to peak at cki, neighbours quiet (ps)", "fit:jitter.dqs_tie_pp_ps"),
                 ("slicer (detector bench): delay, rising (ps)", "pcpd:slicer_rise_ps"),
                 ("slicer (detector bench): delay, falling (ps)", "pcpd:slicer_fall_ps")]),
    ("rx_dline", [("delay at code 0 (ps)", "dline:delay_first_ps"),
                  ("delay at code 127 (ps)", "dline:delay_last_ps"),
                  ("range (ps)", "dline:range_ps"),
                  ("largest step (ps)", "dline:step_max_ps"),
                  ("code of the largest step", "dline:step_max_at_code"),
                  ("smallest step (ps)", "dline:step_min_ps"),
                  ("reversals", "dline:reversals"),
                  ("dqs_q - dqs_i (ps)", "dline:q_minus_i_ps"),
                  ("dqs_q - dqs_i spread over the codes (ps)", "dline:q_minus_i_spread_ps"),
                  ] + [(f"sweep: delay at code {k} (ps)", f"dline_json:delay_ps.{k}")
                       for k in (1, 31, 32, 40, 63, 64, 65, 96)]),
    ("dqs_dist", [("cki after dqs_i (ps)", "details:strobe.cki_minus_dqs_i_ps"),
                  ("ckib after cki (ps; half a period is one UI)", "details:strobe.ckib_minus_cki_ps"),
                  ("ckq after cki (ps)", "details:strobe.ckq_minus_cki_ps"),
                  ("cki duty error: high less half the period (ps)", "details:strobe.cki_duty_err_ps")]),
    ("rx_pcpd", [("gain (mV/ps)", "pcpd:gain_mv_per_ps"),
                 ("null, rising edges (ps)", "pcpd:null_ps"),
                 ("null, falling edges (ps)", "pcpd:null_fall_ps"),
                 ("cal code 0 against 8 (ps)", "pcpd:cal_c0_ps"),
                 ("cal code 15 against 8 (ps)", "pcpd:cal_c15_ps"),
                 ("offset sigma (ps)", "pcpd:offset_sigma_ps"),
                 ("window (ps)", "pcpd:window_ps"),
                 ("energy a cycle (fJ)", "pcpd:energy_fj_per_cycle"),
                 ("votes' cal steps against v(cm) - v(cp), worst (ps)", "pcpd:vote_cal_err_ps"),
                 ("d0 missed / took / checked windows", "pcpd:d0_missed/d0_took/d0_checked")]),
    ("rx_rstfan (the sixteen bits' reset release; rstfan bench)",
     [("dividers' removal, worst of 32 (ps)", "rstfan:removal_min_ps"),
      ("dividers' recovery, worst of 32 (ps)", "rstfan:recovery_min_ps"),
      ("request hold at a bit's rx_rstsync, worst of 16 (ps)", "rstfan:rq_hold_min_ps"),
      ("request setup at a bit's rx_rstsync, worst of 16 (ps)", "rstfan:rq_setup_min_ps"),
      ("strobe edges before the release (every bit)", "rstfan:release_edge"),
      ("distinct release edges over the sixteen bits", "rstfan:release_edges"),
      ("ckib skew over the sixteen bits (ps)", "rstfan:ckib_skew_ps"),
      ("failed checks", "rstfan:rstfan_fail")]),
    ("lc_dff, lc_latch, lc_mux2", []),
    ("ch_line3mm, ch_end (bench subcircuits: the channel model)",
     [("loss at 6 GHz, 40 ohm to 50 ohm, against DC (dB)", "channel:loss_db"),
      ("R over omega L at 6 GHz", "channel:r_over_wl"),
      ("DC resistance (ohm)", "channel:r_dc_ohm"),
      ("pulse against the inverse FFT of the ac transfer (%)", "channel:pulse_mismatch_pct"),
      ("6 GHz: the neighbour's TX-end pad against the source (dB)", "channel:next_db"),
      ("6 GHz: the neighbour's RX-end pad against the source (dB)", "channel:fext_db"),
      ("6 GHz: the driven line's RX pad against the source (dB)", "channel:thru_db")]),
]


def block_value(src, corner, sources):
    kind, _, key = src.partition(":")
    d = sources.get(kind, {}).get(corner)
    if d is None:
        return NOT_PRINTED
    if "/" in key:
        return " / ".join(block_value(f"{kind}:{k}", corner, sources) for k in key.split("/"))
    return num(dotted(d, key)) if kind in ("fit", "details", "dline_json") else d.get(key, NOT_PRINTED)


def write(run, out, config, commit=None, command=None):
    run = Path(run)
    if not run.is_dir():
        raise DatasheetError(f"{run}: the run folder is missing")
    values = read_values(run / "spec" / "values.csv")
    table = read_table(run / "spec" / "table.md")
    specs = read_config(Path(config))
    rows = join_rows(specs, table, values)
    prov, report = provenance(run, commit)
    intro, diagram = readme_parts()
    lane = bench_figures(run, "lane")
    model = bench_figures(run, "model")
    figs = {b: bench_figures(run, b) for b in ("sampler_mc", "dline", "pcpd", "channel", "logic",
                                               "rstfan")}
    fit, details, train = {}, {}, {}
    for c, p in bench_folders(run, "lane").items():
        if (p / "char" / "fit.json").is_file():
            fit[c] = read_json(p / "char" / "fit.json")
        if (p / "char" / "char_details.json").is_file():
            details[c] = read_json(p / "char" / "char_details.json")
        if (p / "train" / "train.log").is_file():
            train[c] = read_figures(p / "train" / "train.log", strict=True)
    L = []
    w = L.append
    cmd = command or "python3 -m catrak.datasheet " + " ".join(sys.argv[1:])
    w("# Catrak: datasheet")
    w("")
    w(f"Generated by `{cmd}` (catrak/datasheet.py) from the sign-off run in `{run}`; do not edit by "
      "hand: every figure below is read from that run's files (spec/values.csv, spec/table.md and "
      "the benches' printed figures in spec/BENCH/CORNER/), the text from the project's sources. "
      "A figure that no bench of the run printed is written \"not printed by the run\".")
    w("")
    w("The run:")
    L.extend(prov)
    w("")
    w("## What Catrak is")
    w("")
    w(intro)
    w("")
    w("## Block diagram")
    w("")
    w(diagram)
    w("")
    w("## Pins")
    w("")
    w("Each block's ports, from its `.subckt` line (one block a file under `cells/`):")
    w("")
    L.extend(md_table(["block", "file", "ports"], pins()))
    w("")
    w("The logic's ports (rtl/catrak_logic.sv, the top module; 750 MHz):")
    w("")
    L.extend(md_table(["port", "direction", "width", "what it carries"],
                      logic_pins(ROOT / "rtl" / "catrak_logic.sv")))
    w("")
    w("## Modes and registers")
    w("")
    w("The logic's register block (from the header of rtl/catrak_regs.sv):")
    w("")
    w("```")
    w(header_comment(ROOT / "rtl" / "catrak_regs.sv"))
    w("```")
    w("")

    # the electrical table
    w("## Electrical table")
    w("")
    w("Every row of the specification as the run judged it: limit, figure at each corner (a row "
      "judged at one corner only has that one), the source of the figure, the bench whose run "
      "folder (spec/BENCH/CORNER of the run) printed it, and signoff's status. Figures are "
      "pre-layout: \"schematic\" in values.csv is the transistor netlist, \"configured\" a model "
      "or bench with no netlist of its own.")
    w("")
    tab = []
    for r in rows:
        s, t = r["spec"], r["table"]
        at = {v["where"]: v["value"] for v in r["values"]}
        other = "; ".join(f"{k}: {v}" for k, v in at.items() if k not in CORNERS)
        tab.append([s["name"] + (" (stretch)" if s["stretch"] else ""), t["Row"], t["Limit"],
                    t["Unit"]] + [at.get(c, "") for c in CORNERS]
                   + [other, source_of(s), (s["figure"] or "").split(".")[0], t["Status"]])
    L.extend(md_table(["row", "about", "limit", "unit", "tt", "ss", "ff", "other", "source",
                       "bench", "status"], tab))
    w("")

    # the model's estimate and its assumptions
    w("## The model's eye, budgets and their assumptions")
    w("")
    keys = ["eye_height_mv", "eye_width_ui", "timing_margin_ui", "vbud_margin_mv", "tbud_margin_ps",
            "tbud_margin_ui", "ber_log10_at_centre", "model_dqs_tie_pp_ps", "model_lock_error_ps",
            "placement_ps"]
    L.extend(md_table(["figure (model bench)"] + list(CORNERS), corner_table(model, keys)))
    w("")
    w("The model bench's margin above takes the model's own strobe TIE (model_dqs_tie_pp_ps: the "
      "characterisation's quiet strobe deck plus the strobe line's crosstalk from its two coupled "
      "neighbours through dqs_buf, model/strobe.py) and its own lock error at the trained codes "
      "(model_lock_error_ps). Beside it, the same 1e-12 timing margin with the lane's own terms "
      "(lane bench: cki's time-interval error measured with the fifteen neighbours switching, "
      "catrak/strobe_jitter.py, and the lane's measured lock error where "
      "timing_margin_lock_from_lane is 1):")
    w("")
    keys = ["timing_margin_ui", "timing_margin_dj_pp_ps", "model_timing_margin_ui",
            "timing_margin_lock_from_lane", "model_dqs_tie_pp_ps", "dqs_lane_tie_pp_ps",
            "dqs_lane_tie_rms_ps", "dqs_lane_tie_uncorr_pp_ps", "dqs_lane_pairs", "lock_error_ps",
            "model_lock_error_ps"]
    L.extend(md_table(["figure (lane bench)"] + list(CORNERS), corner_table(lane, keys)))
    w("")
    assumed = {}
    for c in CORNERS:
        p = run / "spec" / "model" / c / "command.log"
        if p.is_file():
            block = p.read_text().split("# BER estimate assumes")
            for ln in (block[1].splitlines()[1:] if len(block) > 1 else []):
                if not ln.startswith("# |"):
                    break
                f = [x.strip() for x in ln[2:].strip().strip("|").split("|")]
                if len(f) >= 4 and f[0] != "name" and not set(f[0]) <= set("-:"):
                    assumed.setdefault(f[0], {"unit": f[2], "source": f[3]})[c] = f[1]
    if assumed:
        w("The BER estimate's noise and jitter, as the model bench printed them (a rate from the "
          "model is an estimate; ngspice's devices are silent in transient):")
        w("")
        L.extend(md_table(["term", "unit"] + list(CORNERS) + ["source (tt)"],
                          [[k, a["unit"]] + [a.get(c, NOT_PRINTED) for c in CORNERS] + [a["source"]]
                           for k, a in assumed.items()]))
    else:
        w(f"The BER estimate's assumptions: {NOT_PRINTED}.")
    w("")

    # energy
    w("## Energy by block")
    w("")
    from catrak.lane import ENERGY, SOURCE_BLOCK
    w("The lane's energy lines (`energy_SOURCE_pj`: pJ a compared bit drawn from each block's own "
      "supply source, as printed) and the weight the energy row gives each (1/16 for the strobe "
      "path that sixteen bits share); weighted = printed x weight.")
    w("")
    erows, tot = [], {c: 0.0 for c in CORNERS}
    for src, wt, _ in ENERGY:
        r = [f"`{src}`", SOURCE_BLOCK.get(src, ""), "1" if wt == 1 else "1/16"]
        for c in CORNERS:
            v = lane.get(c, {}).get(f"energy_{src}_pj")
            r.append(v if v is not None else NOT_PRINTED)
            if v is not None:
                tot[c] += float(v) * wt
        r += [f"{float(x) * wt:.4f}" if x != NOT_PRINTED else "" for x in r[3:6]]
        erows.append(r)
    erows.append(["sum", "", ""] + [""] * 3 + [f"{tot[c]:.4f}" if c in lane else "" for c in CORNERS])
    erows.append(["`energy_pj_per_bit` (printed)", "", ""] + [""] * 3
                 + [lane.get(c, {}).get("energy_pj_per_bit", NOT_PRINTED) for c in CORNERS])
    L.extend(md_table(["source", "block", "weight", "tt", "ss", "ff", "weighted tt", "weighted ss",
                       "weighted ff"], erows))
    w("")

    # training and tracking
    w("## Training")
    w("")
    w("The sequence (from the header of rtl/train_seq.sv):")
    w("")
    w("```")
    w(header_comment(ROOT / "rtl" / "train_seq.sv"))
    w("```")
    w("")
    w("As the lane's training printed it at each corner (the logic on the model of that corner's "
      "characterisation; codes of bit 0, the lane's own bit; train/train.log):")
    w("")
    tkeys = list(dict.fromkeys(k for c in train for k in train[c]))
    L.extend(md_table(["figure"] + list(CORNERS), corner_table(train, tkeys)))
    w("")
    tos = {}
    for c, p in bench_folders(run, "lane").items():
        if c in CORNERS and (p / "train" / "raw.json").is_file():
            tos[c] = read_json(p / "train" / "raw.json").get("timeouts", {})
    if tos:
        w("The steps' time-out counts the training ran with (750 MHz cycles, train/raw.json):")
        w("")
        steps = list(dict.fromkeys(k for c in tos for k in tos[c]))
        L.extend(md_table(["step"] + list(CORNERS),
                          [[k] + [num(tos.get(c, {}).get(k)) for c in CORNERS] for k in steps]))
        w("")
    w("## Tracking loop")
    w("")
    w("The accumulator (from the header of rtl/track_acc.sv):")
    w("")
    w("```")
    w(header_comment(ROOT / "rtl" / "track_acc.sv"))
    w("```")
    w("")
    w("The model's supply-ramp run at each corner (model bench):")
    w("")
    keys = ["thr", "loop_latency_cycles", "ramp_pct_per_us", "start_code", "track_error_ui",
            "track_off_error_ui", "track_code_span_rise", "track_code_span_fall", "track_error_bit0_ui"]
    L.extend(md_table(["figure"] + list(CORNERS), corner_table(model, keys)))
    w("")
    w("- The loop's speed (model bench, model/tracking.py slew_limit): a bang-bang loop has no "
      "linear bandwidth; it follows a drift up to its slew limit, one delay-line step each "
      "`track_cycles_per_step` cycles of 750 MHz when every qualified vote of the sixteen "
      "detectors goes one way, and a sine skew of 0.1 UI peak up to `track_bw_mhz_01ui`:")
    w("")
    keys = ["track_cycles_per_step", "track_step_ps", "track_slew_ps_per_us", "track_bw_mhz_01ui"]
    L.extend(md_table(["figure"] + list(CORNERS), corner_table(model, keys)))
    w("")
    w(f"- The range of skew it follows: {NOT_PRINTED} as such. The loop steps the delay-line code "
      "between 0 and 127, so it can follow the skew that the delay line spans from the trained code "
      "to either end:")
    w("")
    srows = []
    for c in CORNERS:
        d = dotted(fit.get(c, {}), "dline.delay_ps")
        code = lane.get(c, {}).get("dline_code")
        if isinstance(d, list) and len(d) == 128 and code is not None and code.isdigit():
            k = int(code)
            srows.append([c, code, f"{d[k] - d[0]:.1f}", f"{d[127] - d[k]:.1f}",
                          figs["dline"].get(c, {}).get("range_ps", NOT_PRINTED)])
        else:
            srows.append([c, code or NOT_PRINTED, NOT_PRINTED, NOT_PRINTED,
                          figs["dline"].get(c, {}).get("range_ps", NOT_PRINTED)])
    L.extend(md_table(["corner", "trained code (lane)", "delay below it to code 0 (ps)",
                       "delay above it to code 127 (ps)", "range, dline bench (ps)"], srows))
    w("")
    w("(The delays are the characterisation's dline.delay_ps, char/fit.json of the lane.)")
    w("")

    # doubled wire loads
    w("## Every wire load doubled (ss_wirescale_2)")
    w("")
    wl = [k for k in lane if k not in CORNERS]
    if wl:
        keys = ["errors", "bits", "eye_height_mv", "eye_width_ui", "lock_error_ps",
                "lock_error_dv_ps", "energy_pj_per_bit", "dline_code", "trim_e", "trim_o", "cal"]
        w("The lane at ss with every estimated wire load doubled, beside the lane at ss "
          "(printed figures; the rows' limits are in the electrical table, wl2_*):")
        w("")
        L.extend(md_table(["figure", "ss"] + wl, corner_table(lane, keys, ["ss"] + wl)))
        w("")
        mrows = []
        for r in rows:
            if r["spec"]["name"].startswith("wl2_") and r["values"]:
                v = r["values"][0]
                mrows.append([r["spec"]["name"], r["table"]["Limit"], v["where"], v["value"],
                              margin(r["table"]["Limit"], v["value"]), r["table"]["Unit"],
                              r["table"]["Status"]])
        if mrows:
            w("Their margins (the figure less an 'at least' limit, or an 'at most' limit less the "
              "figure):")
            w("")
            L.extend(md_table(["row", "limit", "where", "figure", "margin", "unit", "status"], mrows))
            w("")
    else:
        w("The run has no lane with doubled wire loads.")
        w("")

    # word alignment
    w("## Word alignment")
    w("")
    w("The lane's printed figures of how its words were put together: the comparison's own "
      "interleave of the two demuxes' bits (`errors`, `bits`, `runN_merge_*`, `runN_latency_bits`) "
      "and the RTL last 2:1's words (`rtl_*`, `runN_rtl_*`), as the run printed them:")
    w("")
    pat = re.compile(r"(^|_)(rtl|merge|latency|words?|align|alignment|slips?|frame|framing|fifo|"
                     r"crossing|divider|div)(_|$)")
    wkeys = ["errors", "bits"] + list(dict.fromkeys(k for c in lane for k in lane[c] if pat.search(k)))
    folders = [c for c in CORNERS if c in lane] + wl
    if lane:
        L.extend(md_table(["figure"] + folders, corner_table(lane, wkeys, folders)))
    else:
        w(f"The lane's figures: {NOT_PRINTED}.")
    w("")

    # the flow
    w("## The flow and its layout")
    w("")
    frows = [r for r in rows if (r["spec"]["figure"] or "").startswith("flow.")]
    if frows and any(r["values"] for r in frows):
        L.extend(md_table(["row", "about", "limit", "figure", "unit", "status"],
                          [[r["spec"]["name"], r["table"]["Row"], r["table"]["Limit"],
                            "; ".join(f"{v['where']}: {v['value']}" for v in r["values"]) or "",
                            r["table"]["Unit"], r["table"]["Status"]] for r in frows]))
    else:
        w("The run has no flow figures: "
          + ", ".join(f"{r['spec']['name']} ({r['table']['Status']})" for r in frows) + "."
          if frows else "The configuration has no flow rows.")
    w("")
    lay = ROOT / "docs" / "logic_layout.png"
    if lay.is_file():
        w("![the routed logic](logic_layout.png)")
        w("")
        w(readme_plots().get("docs/logic_layout.png",      # the README's bullet names the file
                             "`docs/logic_layout.png`: the README names no run for it."))
    else:
        w("No layout plot: docs/logic_layout.png is not in the project.")
    w("")

    # per-block characterisation
    w("## Per-block characterisation")
    w("")
    w("Each block's figures as the run measured them in its lane's load: `fit` and `details` are the "
      "lane's characterisation (spec/lane/CORNER/char/fit.json and char_details.json, "
      "catrak.characterise), `lane`, `sampler_mc`, `dline`, `pcpd` and `rstfan` the figures those benches "
      "printed at the corner (`channel`: the channel bench, at tt only), `dline_json` the dline bench's sweep (spec/dline/CORNER/dline.json: "
      "dqs_i's rising edge at each code). Topology, sizes and the interface contract are in each cell's header. "
      "Energy by block: the section above.")
    w("")
    dline_json = {c: read_json(p / "dline.json") for c, p in bench_folders(run, "dline").items()
                  if (p / "dline.json").is_file()}
    sources = {"fit": fit, "details": details, "lane": lane, "sampler_mc": figs["sampler_mc"],
               "dline": figs["dline"], "dline_json": dline_json, "pcpd": figs["pcpd"],
               "channel": figs["channel"], "rstfan": figs["rstfan"]}
    for block, items in BLOCKS:
        w(f"### {block}")
        w("")
        if not items:
            w("No figure of its own in the run (its energy is in the energy table)."
              if block == "rx_dmx4" else
              "Leaf cells of tx_ser8, tx_dqs and rx_dmx4: no figure of their own in the run.")
            w("")
            continue
        L.extend(md_table(["figure", "read from"] + list(CORNERS),
                          [[lab, f"`{src}`"] + [block_value(src, c, sources) for c in CORNERS]
                           for lab, src in items]))
        w("")

    # plots
    w("## Plots")
    w("")
    w("The plots under docs/ and what README.md says of each (the script that drew it and the run "
      "it drew; each plot names its run in its title):")
    w("")
    described, done = readme_plots(), set()
    for p in sorted((ROOT / "docs").glob("*.png")):
        key = f"docs/{p.name}"
        item = described.get(key, f"`{key}`: the README names no run for it.")
        if item not in done:
            w(f"- {item}")
            done.add(item)
    w("")

    # disclosures
    w("## Assumed and not simulated")
    w("")
    w("What the design assumes, and what no bench simulates, with its figures and their runs "
      "(notes/assumed.txt, one row each; these are no open items, and no row of the run's table "
      "reads them):")
    w("")
    L.extend(md_table(["key", "what and why"], assumed_rows()))
    w("")

    # not met
    w("## What is not met")
    w("")
    unmet = [r for r in rows if not met(r["table"]["Status"])]
    if unmet:
        w("Rows of the run's table that are not met:")
        w("")
        L.extend(md_table(["row", "about", "limit", "status"],
                          [[r["spec"]["name"], r["table"]["Row"], r["table"]["Limit"],
                            r["table"]["Status"]] for r in unmet]))
    else:
        w("Every row of the run's table is met.")
    w("")
    w("What is not met or not built (signoff/pending, one row each):")
    w("")
    L.extend(md_table(["key", "reason"], pending_rows()))
    w("")
    text = "\n".join(L)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    return text


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run", help="the sign-off run's folder (build/signoff/catrak)")
    ap.add_argument("--out", default="docs/datasheet.md")
    ap.add_argument("--config", default=str(ROOT / "signoff" / "catrak.toml"),
                    help="the signoff configuration whose [[spec]] rows the run judged")
    ap.add_argument("--commit", default=None, help="the run's commit, where the run records none")
    ap.add_argument("--command", default=None, help="the command to name in the file")
    a = ap.parse_args(argv)
    try:
        write(a.run, a.out, a.config, commit=a.commit, command=a.command)
    except (DatasheetError, OSError) as e:
        print(f"make datasheet: {e}", file=sys.stderr)
        return 1
    print(f"make datasheet: wrote {a.out} from {a.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
