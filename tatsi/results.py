"""The README's results table, from a sign-off run's own files.

    python3 -m tatsi.results build/signoff/tatsi [build/signoff/outstage ...]

Reads each run's spec/values.csv (row, where, value, unit, netlist) and report.json (each row's
status), and the rows' limits from the configurations in signoff/; prints one Markdown line a
row: the limit, the least and greatest value at each corner, what the value was simulated on,
the model's figure where it gives one (the pulse mean at code 16 into 20 and 100 kOhm, from the
model bench's logs in the first run), and the status signoff gave. Raises SystemExit on a missing or unreadable file.
"""
import csv
import json
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")


def specs():
    """{row: its [[spec]] table} from every configuration in signoff/ and the files it includes."""
    out = {}

    def read(path):
        with open(os.path.join(ROOT, path), "rb") as f:
            cfg = tomllib.load(f)
        inc = cfg.get("include")
        for p in [inc] if isinstance(inc, str) else (inc or []):
            read(p)
        for s in cfg.get("spec", []):
            out[s["name"]] = s

    for name in sorted(os.listdir(os.path.join(ROOT, "signoff"))):
        if name.endswith(".toml") and not name.endswith(".limits.toml"):
            read(os.path.join("signoff", name))
    return out


def limits():
    """{row: (min, max, unit, stretch)} from every configuration and the files it includes."""
    return {n: (s.get("min"), s.get("max"), s.get("unit", ""), s.get("stretch", False))
            for n, s in specs().items()}


def limit_text(lo, hi, unit):
    u = f" {unit}" if unit else ""
    if lo is not None and hi is not None:
        return f"{lo:g}..{hi:g}{u}" if lo != hi else f"{lo:g}{u}"
    if lo is not None:
        return f">= {lo:g}{u}"
    if hi is not None:
        return f"<= {hi:g}{u}"
    return "reported"


def span(values):
    lo, hi = min(values), max(values)
    return f"{lo:.4g}" if abs(hi - lo) <= 1e-12 * max(1.0, abs(hi)) else f"{lo:.4g}..{hi:.4g}"


def rows(run_dir):
    """[(row, {corner: [values]}, netlists, status)] in the run's own order."""
    vpath = os.path.join(run_dir, "spec", "values.csv")
    rpath = os.path.join(run_dir, "report.json")
    for p in (vpath, rpath):
        if not os.path.isfile(p):
            raise SystemExit(f"results: no {p}")
    with open(rpath) as f:
        report = json.load(f)
    status = {it["name"]: it["status"] for it in report["checks"]["spec"]["items"]}
    order, vals, nets = [], {}, {}
    with open(vpath, newline="") as f:
        for r in csv.DictReader(f):
            name = r["row"]
            if name not in vals:
                order.append(name)
                vals[name], nets[name] = {}, set()
            corner = r["where"].split()[0]
            try:
                vals[name].setdefault(corner, []).append(float(r["value"]))
            except ValueError:
                raise SystemExit(f"results: {vpath}: {name} {r['where']}: {r['value']!r}") from None
            nets[name].add(r["netlist"])
    return [(n, vals[n], sorted(nets[n]), status.get(n, "?")) for n in order]


# rows whose figure the model also gives: the pulse mean at code 16 into 20 and 100 kOhm
MODEL_ROWS = ("function_typical", "function_corners", "imean_typical_code")
_MODEL_FIG = ("imean_model_20k_ua", "imean_model_100k_ua")


def model_values(run_dir):
    """{corner: [model's pulse mean at 20 and 100 kOhm]} from the model bench's logs in the run;
    {} where the run has no model bench. Raises SystemExit on a log without those figures."""
    base = os.path.join(run_dir, "spec", "model")
    out = {}
    if not os.path.isdir(base):
        return out
    for c in CORNERS:
        log = os.path.join(base, c, "command.log")
        if not os.path.isfile(log):
            continue
        with open(log) as f:
            text = f.read()
        vals = []
        for name in _MODEL_FIG:
            hit = [ln for ln in text.splitlines() if ln.startswith(name + " = ")]
            if not hit:
                raise SystemExit(f"results: {log}: no {name}")
            vals.append(float(hit[-1].split("=")[1]))
        out[c] = vals
    return out


def model_cell(name, mvals):
    if name not in MODEL_ROWS or not mvals:
        return "-"
    return "; ".join(f"{span(mvals[c])}" if c in mvals else "-" for c in CORNERS)


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    lim = limits()
    mvals = model_values(argv[1])
    print("| row | limit | tt | ss_cold | ff_hot | on | model (tt; ss_cold; ff_hot) | status |")
    print("|---|---|---|---|---|---|---|---|")
    for run_dir in argv[1:]:
        for name, by_corner, nets, st in rows(run_dir):
            lo, hi, unit, stretch = lim.get(name, (None, None, "", False))
            cells = [span(by_corner[c]) if c in by_corner else "-" for c in CORNERS]
            st = f"{st} (stretch)" if stretch else st
            on = "model" if name.startswith("model_") else ", ".join(nets)
            on = "RTL, gates" if on == "configured" else on      # the logic and its flow
            print(f"| {name} | {limit_text(lo, hi, unit)} | " + " | ".join(cells)
                  + f" | {on} | {model_cell(name, mvals)} | {st} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
