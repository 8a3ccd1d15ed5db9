"""Device benches, short form, at tt/ss/ff and 27/85 C: what the hand analysis
rests on. The physics checks can fail if a bench or the model library changes;
the quoted values are the ones docs/hand_analysis.md section 0 uses."""
import pytest

from umtile import devices, tech


@pytest.fixture(scope="module")
def dev():
    p = devices.run("short")
    assert not p["failures"], p["failures"]
    return p


def _m(p, bench, corner, temp, **params):
    for r in p["records"]:
        if r["bench"] == f"devices/{bench}.sp" and r["corner"] == corner and r["temp"] == temp \
                and all(r["params"].get(k) == v for k, v in params.items()) \
                and ("VDS" not in r["params"] or "VDS" in params):
            return r["measures"]
    raise KeyError((bench, corner, temp, params))


def test_skewed_sections_named_by_measurement(dev):
    assert dev["skew"] == {"sf": "fast n / slow p", "fs": "slow n / fast p"}
    for c, name in dev["skew"].items():
        assert tech.MEASURED_NAME[c].startswith(name)


@pytest.mark.parametrize("d", ["nfet", "pfet"])
def test_leakage_physics(dev, d):
    for L in devices.lengths("short"):
        hot, cold = _m(dev, f"{d}_idvg", "tt", 85.0, L=L), _m(dev, f"{d}_idvg", "tt", 27.0, L=L)
        assert hot["ioff"] > 3 * cold["ioff"]
        ich = [hot["ioff"]] + [hot[f"ich_m0p{k}"] for k in range(1, 7)]
        assert all(a > b for a, b in zip(ich, ich[1:]) if b > devices.FLOOR)
    # ff leaks more than tt, tt more than ss (the nfet at min length)
    i = {c: _m(dev, "nfet_idvg", c, 85.0, L=0.15)["ioff"] for c in ("ss", "tt", "ff")}
    assert i["ff"] > i["tt"] > i["ss"]


def test_values_quoted_in_hand_analysis(dev):
    n = _m(dev, "nfet_idvg", "ff", 85.0, L=0.15)
    assert n["ioff"] == pytest.approx(39.2e-12, rel=0.03)
    assert n["ich_m0p3"] == pytest.approx(118e-15, rel=0.05)
    lvt = _m(dev, "nfet_idvg", "ff", 85.0, L=0.15, VDS=1.2)
    assert lvt["lvt_ioff"] == pytest.approx(164e-12, rel=0.03)
    assert lvt["lvt_ich_m0p3"] == pytest.approx(0.301e-12, rel=0.05)
    j = _m(dev, "junction", "tt", 85.0)
    assert j["jn_area"] == pytest.approx(0.835e-12, rel=0.03)
    assert j["jn_perim"] == pytest.approx(0.181e-12, rel=0.03)
    m = _m(dev, "mim", "tt", 27.0)
    assert m["ca_ff_um2"] == pytest.approx(2.00, rel=0.03)
    r = _m(dev, "res_xhigh", "tt", 27.0)
    assert r["rsh_ohm_sq"] == pytest.approx(2582, rel=0.03)


def test_report_renders(dev):
    text = devices.report(dev)
    assert "nfet_01v8" in text and "Junction" in text and "Failures" not in text
