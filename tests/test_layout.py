"""Latch-up rule LU.b on the drawn core, read for each part of N+ Activ.

The kit's rule: no portion of N+ Activ in PWell may lie more than 20 um from a pSD tie in
PWell. The kit's DRC deck, as signoff runs it, flags an N+ shape only when no part of it comes
within 20 um of a tie, so a long finger whose near end has a tie passes there with its far end
beyond reach. These tests measure the widest distance from any point of N+ Activ to its
nearest tie.
"""
import math
import os
import pathlib
import shutil
import subprocess

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMIT_UM = 20.0


def draw(root, folder):
    """Draws the core with the layout script under root, into folder."""
    gds = folder / "qvco_core.gds"
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    result = subprocess.run(["klayout", "-zz", "-r", "layout/qvco_core.py", "-rd", f"out={gds}"],
                            cwd=root, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, KLAYOUT_PATH=str(kit)))
    assert result.returncode == 0 and gds.exists(), result.stdout + result.stderr
    return gds


def regions(gds):
    """N+ Activ in PWell and the pSD ties in PWell, derived as the kit's deck derives them."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def layer(number, purpose=0):
        index = layout.find_layer(number, purpose)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    activ, psd, nsd_block, digisub = layer(1), layer(14), layer(7, 21), layer(60)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(top.bbox()) - layer(46, 21) - layer(31) - digisub_gap
    n_active = (activ - (psd + nsd_block)) & pwell
    ties = (activ & psd) & pwell
    return n_active.merged(), ties.merged(), layout.dbu


def beyond(n_active, ties, radius):
    """Parts of N+ Activ farther than radius (dbu) from every tie. The disc is inscribed in the
    circle, so a part just inside the radius may be reported, and none beyond it is missed."""
    angles = [2 * math.pi * k / 128 for k in range(128)]
    disc = db.Polygon([db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle)))
                       for angle in angles])
    return n_active - ties.minkowski_sum(disc)


def widest_um(gds):
    """The distance within which every part of N+ Activ has a tie, to 0.01 um."""
    n_active, ties, dbu = regions(gds)
    assert not n_active.is_empty() and not ties.is_empty()
    low, high = 0, round(2 * max(n_active.bbox().width(), n_active.bbox().height()))
    assert beyond(n_active, ties, high).is_empty()
    while high - low > 10:
        middle = (low + high) // 2
        if beyond(n_active, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def test_every_part_of_n_active_near_a_tie(tmp_path):
    widest = widest_um(draw(ROOT, tmp_path))
    print(f"widest = {widest:.2f} um")
    assert widest <= LIMIT_UM


def test_missing_far_tie_is_caught(tmp_path):
    copy = tmp_path / "copy"
    for part in ("layout", "tests/faults"):
        shutil.copytree(ROOT / part, copy / part)
    subprocess.run(["patch", "-p1", "-s", "-i", "tests/faults/far_tie_missing.patch"],
                   cwd=copy, check=True)
    widest = widest_um(draw(copy, tmp_path))
    print(f"widest without the far tie = {widest:.2f} um")
    assert widest > LIMIT_UM
