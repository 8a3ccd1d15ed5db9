"""Small helpers shared by the tests."""
import shutil
from pathlib import Path


def fresh_dir(d: Path) -> Path:
    """An empty folder for one test's output (under build/, safe under xdist)."""
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def assert_drc_clean(gds, cell, outdir, record: bool = False) -> None:
    """0 errors in Magic drc(full) and KLayout sky130A_mr (feol, beol, offgrid);
    ``record``: a sign-off of a real block, kept in the sign-off ledger."""
    from umtile.signoff.drc import klayout_drc, magic_drc
    rm = magic_drc(gds, cell, outdir, record=record)
    assert rm.count == 0, rm.summary()
    rk = klayout_drc(gds, cell, outdir, feol=True, beol=True, offgrid=True, record=record)
    assert rk.count == 0, rk.summary()
