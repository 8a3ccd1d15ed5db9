"""Device characterisation: runs benches/devices over corners and temperatures.

    python -m umtile.devices [--form short|long] [--report docs/device_report.md]

Writes build/results/devices.json; with --report also a Markdown table that
docs/hand_analysis.md quotes. The short form is what CI runs.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from umtile import sim

TEMPS = (27.0, 85.0)
CORNERS = ("tt", "ss", "ff")
RULE_MV_DEC = 100.0  # the brief's 0.1 V per decade subthreshold rule


def lengths(form: str) -> tuple:
    return (0.15, 0.25, 0.5, 1.0) if form == "long" else (0.15, 0.5)


def jobs(form: str) -> list[sim.Job]:
    js = []
    for c in CORNERS:
        for t in TEMPS:
            for dev in ("nfet", "pfet"):
                for L in lengths(form):
                    js.append(sim.Job(f"devices/{dev}_idvg.sp", c, t, form, params={"W": 1, "L": L}))
            js.append(sim.Job("devices/junction.sp", c, t, form))
            js.append(sim.Job("devices/mim.sp", c, t, form))
            js.append(sim.Job("devices/res_xhigh.sp", c, t, form))
    # the storage node's drain bias: a '1' of about 1.2 V over a bit line at 0 V
    for c in CORNERS:
        js.append(sim.Job("devices/nfet_idvg.sp", c, 85.0, form, params={"W": 1, "L": 0.15, "VDS": 1.2}))
    # the skewed sections, to name them by what they do
    for c in ("sf", "fs"):
        for dev in ("nfet", "pfet"):
            js.append(sim.Job(f"devices/{dev}_idvg.sp", c, 27.0, form, params={"W": 1, "L": 0.15}))
    return js


def record(r: sim.Result) -> dict:
    return {"bench": r.job.bench, "corner": r.job.corner, "temp": r.job.temp,
            "params": r.job.params, "ok": r.ok, "measures": r.measures,
            "error": r.error, "seconds": round(r.seconds, 2)}


def skew_names(recs: list[dict]) -> dict:
    """Which way each skewed section moves the nfet and pfet, from idsat at 27 C."""
    def idsat(dev, c):
        for x in recs:
            if x["ok"] and x["bench"] == f"devices/{dev}_idvg.sp" and x["corner"] == c \
                    and x["temp"] == 27.0 and x["params"].get("L") == 0.15 and "VDS" not in x["params"]:
                return x["measures"]["idsat"]
        return None
    out = {}
    for c in ("sf", "fs"):
        n, p, n0, p0 = idsat("nfet", c), idsat("pfet", c), idsat("nfet", "tt"), idsat("pfet", "tt")
        if None in (n, p, n0, p0):
            continue
        out[c] = ("fast" if n > n0 else "slow") + " n / " + ("fast" if p > p0 else "slow") + " p"
    return out


def run(form: str = "short") -> dict:
    t0 = time.time()
    res = sim.run_many(jobs(form))
    recs = [record(r) for r in res]
    payload = {"form": form, "records": recs, "skew": skew_names(recs),
               "failures": [r.error for r in res if not r.ok],
               "seconds": round(time.time() - t0, 1)}
    sim.save("devices", payload)
    return payload


FLOOR = 1e-17  # A: below this a channel current is numerical noise


def _fmt(v, unit=""):
    if v is None:
        return "—"
    if abs(v) < FLOOR:
        return "<1e-17"
    return f"{v:.3g}{unit}"


def report(payload: dict) -> str:
    recs = [r for r in payload["records"] if r["ok"]]
    L = []
    L.append("# Device characterisation (measured)\n")
    L.append(f"Made by `python -m umtile.devices --form {payload['form']} --report docs/device_report.md` "
             "from the benches in benches/devices with `libs.tech/combined/sky130.lib.spice`. "
             "Currents are channel currents read at the source (A), W = 1 um; "
             "Vth at 100 nA x W/L; SS between Ith/1000 and Ith/10; "
             "SS0 is the slope between Vgs = 0 and -0.1 V (pfet: +0.1 V), where the 0.1 V/decade rule is used.\n")
    L.append(f"Skewed sections, measured (idsat at 27 C against tt): "
             + ", ".join(f"`{k}` = {v}" for k, v in payload["skew"].items()) + ".\n")
    for dev in ("nfet", "pfet"):
        L.append(f"\n## {dev}_01v8\n")
        L.append("| corner | T (C) | L (um) | Vth (V) | SS (mV/dec) | SS0 (mV/dec) | rule 100 mV/dec | Ioff Vgs=0 | I at -0.1 | -0.2 | -0.3 | -0.4 | -0.5 | -0.6 | Idsat |")
        L.append("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
        for r in sorted((r for r in recs if r["bench"] == f"devices/{dev}_idvg.sp"
                         and "VDS" not in r["params"]),
                        key=lambda r: (r["corner"], r["temp"], r["params"]["L"])):
            m = r["measures"]
            ss0 = m.get("ss0_mvdec")
            holds = "unresolved" if ss0 is None else ("holds" if ss0 <= RULE_MV_DEC else "does not hold")
            L.append(f"| {r['corner']} | {r['temp']:g} | {r['params']['L']} | {m['vth']:.3f} | "
                     f"{m['ss_mvdec']:.1f} | {_fmt(ss0)} | {holds} | " +
                     " | ".join(_fmt(m[k]) for k in ("ioff", "ich_m0p1", "ich_m0p2", "ich_m0p3",
                                                    "ich_m0p4", "ich_m0p5", "ich_m0p6", "idsat")) + " |")
    L.append("\n## nfet_01v8_lvt (the gain cell's write device)\n")
    L.append("| corner | T (C) | L (um) | Vth (V) | SS0 (mV/dec) | Ioff Vgs=0 | I at -0.1 | -0.2 | -0.3 | -0.4 | Idsat |")
    L.append("|---|---|---|---|---|---|---|---|---|---|---|")
    for r in sorted((r for r in recs if r["bench"] == "devices/nfet_idvg.sp"),
                    key=lambda r: (r["params"].get("VDS", 1.8), r["corner"], r["temp"], r["params"]["L"])):
        m = r["measures"]
        vds = f" (Vds {r['params']['VDS']} V)" if "VDS" in r["params"] else ""
        L.append(f"| {r['corner']}{vds} | {r['temp']:g} | {r['params']['L']} | {m['lvt_vth']:.3f} | "
                 f"{_fmt(m.get('lvt_ss0_mvdec'))} | " +
                 " | ".join(_fmt(m[k]) for k in ("lvt_ioff", "lvt_ich_m0p1", "lvt_ich_m0p2",
                                                "lvt_ich_m0p3", "lvt_ich_m0p4", "lvt_idsat")) + " |")
    L.append("\n## Junction leakage at 1.8 V reverse bias\n")
    L.append("| corner | T (C) | n+/p area (A/um2) | n+/p perimeter (A/um) | p+/nw area (A/um2) | p+/nw perimeter (A/um) | n+ drain 10 um2 / 20 um (A) |")
    L.append("|---|---|---|---|---|---|---|")
    for r in sorted((r for r in recs if r["bench"] == "devices/junction.sp"), key=lambda r: (r["corner"], r["temp"])):
        m = r["measures"]
        L.append(f"| {r['corner']} | {r['temp']:g} | " + " | ".join(_fmt(m[k]) for k in
                 ("jn_area", "jn_perim", "jp_area", "jp_perim", "ijn_dev")) + " |")
    L.append("\n## cap_mim_m3_1 and res_xhigh_po\n")
    L.append("| corner | T (C) | MIM area (fF/um2) | MIM perimeter (fF/um) | MIM 10x10 whole (fF/um2) | xhigh_po Rsh (ohm/sq, W=0.35) | end R (ohm) |")
    L.append("|---|---|---|---|---|---|---|")
    keyed = {}
    for r in recs:
        keyed.setdefault((r["corner"], r["temp"]), {})[r["bench"]] = r["measures"]
    for (c, t), d in sorted(keyed.items()):
        m, s = d.get("devices/mim.sp"), d.get("devices/res_xhigh.sp")
        if not m or not s:
            continue
        L.append(f"| {c} | {t:g} | {m['ca_ff_um2']:.3f} | {m['cp_ff_um']:.3f} | {m['cs_ff_um2']:.3f} | "
                 f"{s['rsh_ohm_sq']:.0f} | {s['rend_ohm']:.0f} |")
    if payload["failures"]:
        L.append("\n## Failures\n")
        L += [f"- {f}" for f in payload["failures"]]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", choices=("short", "long"), default="short")
    ap.add_argument("--report", type=Path)
    a = ap.parse_args(argv)
    payload = run(a.form)
    print(f"devices: {len(payload['records'])} decks in {payload['seconds']} s, "
          f"{len(payload['failures'])} failed; skew {payload['skew']}")
    for f in payload["failures"]:
        print("FAILED:", f)
    if a.report:
        a.report.write_text(report(payload))
        print(f"wrote {a.report}")
    return 1 if payload["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
