"""Benches of the hold-level loop (pump + level detector + oscillator).

    python -m umtile.periph.hold_loop [--form short|long]

Writes the schematic netlist build/periph/hold_schematic.spice and the spec
points periph/hold_level (V, the least negative level over the measured
window), periph/pump_ripple (mV p-p) and periph/loop_current (nA) at tt/ss/ff
and 27/85 C. Schematic only: layout is not done.

Status (issue 5, open): the loop does NOT regulate yet. The starved ring
oscillator's decode outputs sit near 0.8 V instead of swinging rail to rail,
so the divider stays half on and the pump barely runs; the one 30 us run at
tt, 85 C left VNEG near +0.65 V. Nothing here is signed off and no spec
figure comes from it until a bench shows regulation.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from umtile import sim
from umtile.periph import level_detector, osc, pump

CORNERS = ("tt", "ss", "ff")
TEMPS = (27.0, 85.0)


def schematic_netlist() -> Path:
    p = sim.BUILD / "periph" / "hold_schematic.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(osc.netlist() + pump.netlist() + level_detector.netlist())
    return p


def loop_job(corner="tt", temp=27.0, form="short", **params) -> sim.Job:
    return sim.Job("pump/loop.sp", corner, temp, form, params=params,
                   includes=[str(schematic_netlist())], tag="schematic")


def run(form: str = "short") -> dict:
    jobs = [loop_job(c, t, form) for c in CORNERS for t in TEMPS]
    res = sim.run_many(jobs)
    out = {"hold": [], "ripple": [], "current": [], "fails": [r.error for r in res if not r.ok]}
    for r in res:
        if not r.ok:
            continue
        base = {"corner": r.job.corner, "temp": r.job.temp, "view": "schematic"}
        out["hold"].append(dict(base, value=r.measures["vneg_max"]))
        out["ripple"].append(dict(base, value=r.measures["ripple_mv"]))
        out["current"].append(dict(base, value=r.measures["iavg_na"]))
    sim.merge_points("periph/hold_level", "schematic", out["hold"])
    sim.merge_points("periph/pump_ripple", "schematic", out["ripple"])
    sim.merge_points("periph/loop_current", "schematic", out["current"])
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--form", default="short", choices=("short", "long"))
    a = ap.parse_args(argv)
    out = run(a.form)
    for k in ("hold", "ripple", "current"):
        for p in out[k]:
            print(k, p["corner"], p["temp"], round(p["value"], 4))
    for f in out["fails"]:
        print("FAIL", f)
    return 1 if out["fails"] else 0


if __name__ == "__main__":
    sys.exit(main())
